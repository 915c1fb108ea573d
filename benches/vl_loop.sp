vl_loop: VL regulator with the filter's VL load, loop gain by voltage injection at the sense gate
vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})
xreg vl sense vdd 0 vl_regulator

* LOOP BREAK
* The sense input is a gate, so a series source there breaks the loop with negligible loading.
vinj sense vl dc 0 ac 1
iinj 0 vl dc 0 ac 0

* FILTER LOAD
* Taken from an op and an AC run of the whole filter at the ac bench's tune point, with VL held at
* 0.40 V. At tt the loops source 42.9 uA into VL, and the admittance is -2.15 uS with 36 pF up to
* about 30 kHz, about 10 uS from 0.3 to 1 MHz, 0.85 pF from 1 to 6 MHz, and 0.35 pF with 35 to 50 uS
* above 20 MHz. At ff_hot (I0 = 1.64 uA, code 10) they source 48.6 uA, with +6.7 uS and 48 pF up to
* about 30 kHz and much the same admittance above 1 MHz. The network below stands for the tt load.
bload vdd vl i = 42.9u * v(vdd) / {vdd}
rnegative vl 0 -466k
rslow vl slow 100k
cslow slow 0 36p
cfast vl 0 0.35p
rhigh vl high 20k
chigh high 0 0.5p

.control
set num_threads=1
op
let vl_v = v(vl)
let supply_ua = abs(i(vsupply) + 42.9e-6) * 1e6
print vl_v
print supply_ua

ac dec 40 1 10g
let loop = -v(vl) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db=0
meas ac crossover_deg find loop_deg when loop_db=0
let pm_deg = 180 + crossover_deg

* The gain margin is taken from the largest loop gain wherever the phase is within 10 degrees of
* -180 (modulo 360), because at some corners the phase turns back short of -180 and a crossing measure
* would fail there. A gm_db of 400 means that the phase never comes that close.
let inverted = real(loop) lt 0 and abs(imag(loop)) le 0.176 * abs(real(loop))
let gm_db = -vecmax(loop_db * inverted - 400 * (1 - inverted))
print pm_deg
print gm_db

* CLOSED-LOOP OUTPUT IMPEDANCE
alter vinj acmag=0
alter iinj acmag=1
ac lin 1 10k 10k
let zout_ohm = mag(v(vl))
print zout_ohm

* SUPPLY RAMP
* The load current ramps with the supply, and VL must end where the operating point put it.
tran 0.05u 100u uic
meas tran vl_start_v find v(vl) at=100u
.endc
.end
