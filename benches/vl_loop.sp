vl_loop: VL regulator with the filter's VL load, loop gain by voltage injection at the sense gate
vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})
xreg vl sense vdd 0 vl_regulator

* LOOP BREAK
* The sense input is a gate, so a series source there breaks the loop with no loading error.
vinj sense vl dc 0 ac 1
iinj 0 vl dc 0 ac 0

* FILTER LOAD
* Taken from an op and an AC run of the whole filter at tt, at the ac bench's tune point, with VL held
* at 0.40 V. The loops source 42.9 uA into VL (41.9 uA at ff_hot). The admittance is -2.15 uS with
* 36 pF up to about 30 kHz (+7.7 uS and 35 pF at ff_hot), about 10 uS from 0.3 to 1 MHz, 0.85 pF
* from 1 to 6 MHz, and 0.35 pF with 35 to 50 uS above 20 MHz.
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
meas ac loop_180_db find loop_db when loop_deg=-180
let pm_deg = 180 + crossover_deg
let gm_db = -loop_180_db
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
