import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from operating_point import (  # noqa: E402
    BEGIN,
    END,
    OperatingPointError,
    closure,
    device_at,
    elements,
    labels,
    margins,
    orient,
    on_supply,
    overdrive,
    requests,
    supply_by_block,
    top_instances,
    values,
    wanted,
    worst,
)

NFET = "msky130_fd_pr__nfet_01v8_lvt"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
SWITCH = "msky130_fd_pr__nfet_01v8"

# A cut-down `listing e` in ngspice's layout: one title card, kit devices as m. elements, models that are skipped.
LISTING = f"""
Circuit: obetra ac_listing

	obetra ac_listing

     1 : obetra ac_listing
  8054 : vsupply vdd 0    1.800000000000000e+00
  8059 : ii0 vdd i0    8.000000000000000e-07
  8064 : vcsel0 cs0 0    1.800000000000000e+00
  3773 : r.xdut.xvl.xra1.x0.rhead vdd xdut.xvl.ra1 xdut.xvl.xra1.x0:rhead_model w=   4.8e-01     l=1
  3935 : c.xdut.xvl.xra1.x0.xc0.c0 vdd 0 c=    3.5e-15     m=    5.0e-01
  2497 : m.xdut.xbm.xn01.{SWITCH} i0 i0 0 0 xdut.xbm.xn01:nshort_model l=    4.0e+00     w=    1.0e+00     m=    1.0e+00
  2963 : m.xdut.xbm.xp01.{PFET} xdut.pi0 xdut.pi0 vdd vdd xdut.xbm.xp01:plowvt_model l=    4.0e+00     w=    2.0e+00
  2963 : m.xdut.xs1.xgain.xp2.{PFET} xdut.xs1.xgain.n2 xdut.xs1.xgain.n4 vdd vdd xdut.xs1.xgain.xp2:plowvt_model l=2 w=2
  2497 : m.xdut.xs1.xgain.xm2a.{NFET} xdut.xs1.xgain.n2 xdut.c1 xdut.xs1.xgain.s xdut.xs1.xgain.s xdut.xs1.xgain.xm2a:lvt l=7 w=0.6
  2497 : m.xdut.xs1.xgain.xm4a.{NFET} xdut.xs1.xgain.n4 xdut.xs1.xgain.b xdut.vl xdut.vl xdut.xs1.xgain.xm4a:lvt l=7 w=0.6
  2497 : m.xdut.xs1.xcap.xm1.{SWITCH} xdut.xs1.xcap.plate0a cs0 xdut.xs1.ct 0 xdut.xs1.xcap.xm1:nshort l=0.5 w=1
  2497 : m.xdut.xs1.xbias.xnu1.{SWITCH} xdut.xs1.xbias.su xdut.xs1.xbias.su xdut.c1 0 xdut.xs1.xbias.xnu1:nshort l=1 w=1
  2497 : m.xdut.xs1.xbias.xnu2.{SWITCH} xdut.xs1.xbias.su xdut.c1 xdut.vl 0 xdut.xs1.xbias.xnu2:nshort l=0.5 w=10
  2497 : m.xdut.xom.xdummy.{SWITCH} xdut.ilp xdut.xom.g xdut.ilp 0 xdut.xom.xdummy:nshort l=1 w=1
  2603 : .model xdut.xbm.xn01:nshort_model.26 nmos level=54 lmin=4e-6 lmax=8e-6 vth0=0.5096 kt1=-0.
"""

DEVICES = {  # name without the kit's model, and that model
    "m.xdut.xbm.xn01": SWITCH,
    "m.xdut.xbm.xp01": PFET,
    "m.xdut.xs1.xgain.xp2": PFET,
    "m.xdut.xs1.xgain.xm2a": NFET,
    "m.xdut.xs1.xgain.xm4a": NFET,
    "m.xdut.xs1.xcap.xm1": SWITCH,
    "m.xdut.xs1.xbias.xnu1": SWITCH,
    "m.xdut.xs1.xbias.xnu2": SWITCH,
    "m.xdut.xom.xdummy": SWITCH,
}


def full(short):
    return f"{short}.{DEVICES[short]}"


# Operating point of the listing: vds, vdsat and id of each device, in volts and amperes.
OPERATING = {
    "m.xdut.xbm.xn01": (0.72, 0.17, 0.8e-6),
    "m.xdut.xbm.xp01": (0.64, 0.18, 4.0e-6),
    "m.xdut.xs1.xgain.xp2": (0.60, 0.16, 2.0e-6),
    "m.xdut.xs1.xgain.xm2a": (0.25, 0.19, 0.6e-6),  # 60 mV, the worst held device
    "m.xdut.xs1.xgain.xm4a": (0.40, 0.21, 0.6e-6),
    "m.xdut.xs1.xcap.xm1": (0.0, 0.05, 0.0),
    "m.xdut.xs1.xbias.xnu1": (0.0, 0.05, 0.0),
    "m.xdut.xs1.xbias.xnu2": (0.001, 0.06, 1.2e-6),
    "m.xdut.xom.xdummy": (0.0, 0.04, 0.0),
}
OTHERS = {"ii0": ("current", 0.8e-6), "r.xdut.xvl.xra1.x0.rhead": ("i", 0.9e-6), "vsupply": ("i", -7.7e-6)}
SELECT = ("cs0", "cs1")
INSTANCES = {"xbm": "bias_mirror", "xvl": "vl_regulator", "xs1": "state_core", "xs2": "state_core", "xom": "output_mirror"}


def log_of(operating=OPERATING, others=OTHERS, extra=""):
    lines = ["Circuit: obetra ac", BEGIN]
    for short, numbers in operating.items():
        for parameter, number in zip(("vds", "vdsat", "id"), numbers):
            lines.append(f"@{full(short)}[{parameter}] = {number:.10e}")
    for name, (parameter, number) in others.items():
        lines.append(f"i({name}) = {number:.10e}" if name.startswith("v") else f"@{name}[{parameter}] = {number:.10e}")
    lines += [extra, END, "Doing analysis at TEMP = 27.000000"]
    return "\n".join(lines)


@pytest.fixture
def circuit():
    found = elements(LISTING)
    devices = [element for element in found if element.kind == "m"]
    supplied = on_supply(found, "vdd", "vsupply") + [element for element in found if element.name == "vsupply"]
    return found, devices, supplied


# LISTING
def test_listing_known_elements(circuit):
    found, devices, supplied = circuit
    names = [element.name for element in found]
    assert "obetra" not in " ".join(names)
    assert not any(name.startswith(".") for name in names)
    assert [device.name for device in devices] == [full(short) for short in DEVICES]
    assert [device.polarity for device in devices] == ["p" if model == PFET else "n" for model in DEVICES.values()]
    pfet = devices[1]
    assert pfet.nodes == ("xdut.pi0", "xdut.pi0", "vdd", "vdd")
    assert sorted(element.name for element in supplied) == ["c.xdut.xvl.xra1.x0.xc0.c0", "ii0", "r.xdut.xvl.xra1.x0.rhead", "vsupply"]


def test_listing_without_mos_fails():
    with pytest.raises(OperatingPointError, match="no MOS"):
        elements("     1 : title\n  10 : vsupply vdd 0 1.8\n")


def test_listing_with_short_line_fails():
    with pytest.raises(OperatingPointError, match="nodes"):
        elements(f"     1 : title\n  10 : m.x1.{NFET} d g s\n")


def test_listing_with_unknown_mos_fails():
    with pytest.raises(OperatingPointError, match="polarity"):
        elements("     1 : title\n  10 : m.x1.mymos d g s b model\n")


# VALUES
def test_requests_ask_for_every_key(circuit):
    _, devices, supplied = circuit
    text = requests(devices, supplied)
    assert f"print @{full('m.xdut.xs1.xgain.xm2a')}[vds] @{full('m.xdut.xs1.xgain.xm2a')}[vdsat] @{full('m.xdut.xs1.xgain.xm2a')}[id]" in text
    assert "print @ii0[current]" in text
    assert "print i(vsupply)" in text
    assert "c.xdut" not in text
    assert len(wanted(devices, supplied)) == 3 * len(DEVICES) + 3


# OVERDRIVE
def test_gated_devices_are_asked_for_vgs_and_vth(circuit):
    _, devices, supplied = circuit
    diode = device_at(devices, "xdut.xs1.xgain.xm4a")
    text = requests(devices, supplied, [diode])
    assert f"print @{diode.name}[vgs] @{diode.name}[vth]" in text
    assert len(wanted(devices, supplied, [diode])) == 3 * len(DEVICES) + 3 + 2
    extra = f"@{diode.name}[vgs] = 6.2e-01\n@{diode.name}[vth] = 4.5e-01"
    found = values(log_of(extra=extra), wanted(devices, supplied, [diode]))
    assert overdrive(found, diode) == pytest.approx(0.17)


def test_overdrive_of_each_polarity(circuit):
    _, devices, _ = circuit
    nfet, pfet = device_at(devices, "XDUT.XS1.XGAIN.XM2A"), device_at(devices, "xdut.xs1.xgain.xp2")
    found = {(nfet.name, "vgs"): 0.55, (nfet.name, "vth"): 0.40, (pfet.name, "vgs"): -0.90, (pfet.name, "vth"): -0.70}
    assert overdrive(found, nfet) == pytest.approx(0.15)
    assert overdrive(found, pfet) == pytest.approx(0.20)


@pytest.mark.parametrize("path", ["xdut.xs1.xgain.xm3", "xdut.xs1.xgain", ""])
def test_a_device_that_is_not_there_raises(circuit, path):
    _, devices, _ = circuit
    with pytest.raises(OperatingPointError):
        device_at(devices, path)


def test_two_devices_at_one_path_raise(circuit):
    _, devices, _ = circuit
    with pytest.raises(OperatingPointError, match="2 devices"):
        device_at(devices + devices[:1], short_name_of(devices[0]))


def short_name_of(device):
    return device.name.removeprefix("m.").rsplit(".", 1)[0]


def test_overdrive_without_values_raises(circuit):
    _, devices, _ = circuit
    nfet = device_at(devices, "xdut.xs1.xgain.xm2a")
    with pytest.raises(OperatingPointError):
        overdrive({(nfet.name, "vgs"): 0.55}, nfet)


def test_a_missing_vth_in_the_log_raises(circuit):
    _, devices, supplied = circuit
    diode = device_at(devices, "xdut.xs1.xgain.xm4a")
    with pytest.raises(OperatingPointError, match="no value"):
        values(log_of(extra=f"@{diode.name}[vgs] = 6.2e-01"), wanted(devices, supplied, [diode]))


def test_values_known_answer(circuit):
    _, devices, supplied = circuit
    found = values(log_of(), wanted(devices, supplied))
    assert found[(full("m.xdut.xs1.xgain.xm2a"), "vds")] == pytest.approx(0.25)
    assert found[(full("m.xdut.xbm.xp01"), "id")] == pytest.approx(4.0e-6)
    assert found[("vsupply", "i")] == pytest.approx(-7.7e-6)


def test_missing_value_fails(circuit):
    _, devices, supplied = circuit
    others = {name: value for name, value in OTHERS.items() if name != "ii0"}
    with pytest.raises(OperatingPointError, match="no value for 1 of"):
        values(log_of(others=others), wanted(devices, supplied))


def test_missing_device_fails(circuit):
    _, devices, supplied = circuit
    operating = {name: value for name, value in OPERATING.items() if name != "m.xdut.xs1.xgain.xm4a"}
    with pytest.raises(OperatingPointError, match="no value for 3 of"):
        values(log_of(operating=operating), wanted(devices, supplied))


@pytest.mark.parametrize(
    "extra",
    [
        "Warning: singular matrix",
        f"@{full('m.xdut.xbm.xn01')}[gm] = 1,2e-6",
        f"@{full('m.xdut.xbm.xn01')}[gm] = nan",
        f"@{full('m.xdut.xbm.xn01')}[vds] = 0.72",
    ],
    ids=["garbled line", "garbled number", "nan", "printed twice"],
)
def test_garbled_section_fails(circuit, extra):
    _, devices, supplied = circuit
    with pytest.raises(OperatingPointError):
        values(log_of(extra=extra), wanted(devices, supplied))


@pytest.mark.parametrize("log", ["no markers at all", f"{END}\n{BEGIN}", f"{BEGIN}\n{BEGIN}\n{END}"], ids=["missing", "reversed", "repeated"])
def test_missing_section_fails(circuit, log):
    _, devices, supplied = circuit
    with pytest.raises(OperatingPointError, match="section"):
        values(log, wanted(devices, supplied))


# HEADROOM
def test_headroom_known_answer(circuit):
    _, devices, supplied = circuit
    found = values(log_of(), wanted(devices, supplied))
    held, excluded = margins(devices, found, SELECT)
    name, margin = worst(held)
    assert name == full("m.xdut.xs1.xgain.xm2a")
    assert margin == pytest.approx(0.06, abs=1e-9)
    assert excluded == {
        "capacitor switch": [full("m.xdut.xs1.xcap.xm1")],
        "diode": [full("m.xdut.xbm.xn01"), full("m.xdut.xbm.xp01"), full("m.xdut.xs1.xbias.xnu1")],
        "start-up shunt": [full("m.xdut.xs1.xbias.xnu2")],
        "shorted dummy": [full("m.xdut.xom.xdummy")],
    }
    assert held[full("m.xdut.xs1.xgain.xp2")] == pytest.approx(0.44, abs=1e-9)


def test_collapsed_device_still_counts(circuit):
    # A device in deep triode at the operating point is held by its role, so it sets the figure.
    _, devices, supplied = circuit
    operating = dict(OPERATING)
    operating["m.xdut.xs1.xgain.xm4a"] = (0.002, 0.21, 0.0)
    found = values(log_of(operating=operating), wanted(devices, supplied))
    name, margin = worst(margins(devices, found, SELECT)[0])
    assert name == full("m.xdut.xs1.xgain.xm4a")
    assert margin == pytest.approx(-0.208, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("values_ab", [(0.03, 0.08), (0.08, 0.03)])
def test_worst_in_both_orders(order, values_ab):
    by_name = dict(zip(("a", "b"), values_ab))
    picked = worst({name: by_name[name] for name in order})
    expected = min(by_name, key=by_name.get)
    assert picked == (expected, by_name[expected])


def test_worst_keeps_negative_margin():
    assert worst({"a": 0.02, "b": -0.1}) == ("b", -0.1)


@pytest.mark.parametrize("bad", [{}, {"a": float("nan")}, {"a": None}, {"a": "0.1"}], ids=["empty", "nan", "none", "text"])
def test_worst_of_bad_margins_fails(bad):
    with pytest.raises(OperatingPointError):
        worst(bad)


# SUPPLY CURRENT
def test_supply_known_answer(circuit):
    found_elements, devices, supplied = circuit
    found = values(log_of(), wanted(devices, supplied))
    blocks, total = supply_by_block(found_elements, found, "vdd", "vsupply", "xdut", INSTANCES, {"ii0"})
    # Both pfets draw from VDD into their drains: 4 uA in the bias mirror and 2 uA in the state.
    assert blocks == {
        "controls": pytest.approx(0.8e-6),
        "vl_regulator": pytest.approx(0.9e-6),
        "bias_mirror": pytest.approx(4.0e-6),
        "state1": pytest.approx(2.0e-6),
    }
    assert total == pytest.approx(7.7e-6)
    assert closure(blocks, total) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("supply", [-7.0e-6, -8.4e-6, 7.7e-6, 0.0], ids=["9 % low", "8 % high", "reversed", "zero"])
def test_supply_that_does_not_close_fails(circuit, supply):
    found_elements, devices, supplied = circuit
    found = values(log_of(others={**OTHERS, "vsupply": ("i", supply)}), wanted(devices, supplied))
    with pytest.raises(OperatingPointError):
        blocks, total = supply_by_block(found_elements, found, "vdd", "vsupply", "xdut", INSTANCES, {"ii0"})
        closure(blocks, total)


def test_closure_within_one_percent():
    assert closure({"a": 5.0e-6, "b": 5.05e-6}, 10e-6) == pytest.approx(0.005)
    with pytest.raises(OperatingPointError):
        closure({"a": 5.0e-6, "b": 5.2e-6}, 10e-6)


def test_unreadable_supply_element_fails(circuit):
    found_elements, devices, supplied = circuit
    found = values(log_of(), wanted(devices, supplied))
    extra = elements(LISTING + "  9000 : e.xdut.xbm.e1 vdd 0 xdut.pi0 0 1\n")
    with pytest.raises(OperatingPointError, match="cannot be read"):
        supply_by_block(extra, found, "vdd", "vsupply", "xdut", INSTANCES, {"ii0"})


# INSTANCES
def test_top_instances_and_labels():
    text = """* top
.subckt inner A B
XA A B other
.ends
.subckt obetra VIN VDD VSS
XBM I0 PI0 VDD VSS bias_mirror ; comment
XRP UP IBIN KP VL VDD VSS square_root
XRM UM IBIN2 KM VL VDD VSS square_root
XS1 C1 PI0 VL VDD VSS state_core
XS2 C2 PI0 VL VDD VSS state_core
CW1 C1 VSS 45f
XQ JA FB VL VDD VSS q_feedback W=1
.ends
"""
    instances = top_instances(text)
    assert instances == {"xbm": "bias_mirror", "xrp": "square_root", "xrm": "square_root", "xs1": "state_core", "xs2": "state_core", "xq": "q_feedback"}
    assert labels(instances) == {"xbm": "bias_mirror", "xrp": "input_root1", "xrm": "input_root2", "xs1": "state1", "xs2": "state2", "xq": "q_feedback"}


def test_top_instances_of_missing_cell_fails():
    with pytest.raises(OperatingPointError, match="no instances"):
        top_instances(".subckt other A\nXA A cell\n.ends\n")


# ORIENTATION
EXTRACTED = f"""
     1 : obetra ac_listing
  8054 : vsupply vdd 0    1.800000000000000e+00
  2957 : m.xdut.xs1.x25.{PFET} vdd xdut.pi0 xdut.xs1.xbias_det vdd xdut.xs1.x25:plowvt_model l=4 w=1
  2275 : m.xdut.xs1.x0.{NFET} xdut.xs1.xloss_s xdut.c1 xdut.xs1.xloss_n2 xdut.xs1.xloss_s xdut.xs1.x0:nlowvt_model l=7 w=0.6
  2491 : m.xdut.xs1.x2.{SWITCH} 0 xdut.xs1.xgain_n2 xdut.xs1.xgain_s 0 xdut.xs1.x2:nshort_model l=2 w=1
  2963 : m.xdut.xs1.x9.{PFET} xdut.c1 xdut.xs1.xbias_en xdut.xs1.xbias_su vdd xdut.xs1.x9:plowvt_model l=2 w=1
  2963 : m.xdut.xs1.x7.{PFET} xdut.xs1.xbias_su xdut.xs1.xbias_en xdut.c1 vdd xdut.xs1.x7:plowvt_model l=2 w=1
  2497 : m.xdut.xs1.x5.{SWITCH} xdut.c1 xdut.xs1.xbias_su xdut.xs1.xbias_su 0 xdut.xs1.x5:nshort_model l=1 w=1
"""
# Values as ngspice prints them for the listed order: vds turns sign on a backwards device, id does not.
EXTRACTED_VALUES = {
    "m.xdut.xs1.x25": (-1.21, 0.177, 0.33e-6),
    "m.xdut.xs1.x0": (-0.40, 0.19, 0.6e-6),
    "m.xdut.xs1.x2": (-0.33, 0.20, 4.2e-6),
    "m.xdut.xs1.x9": (0.52, 0.05, 1e-12),
    "m.xdut.xs1.x7": (-0.52, 0.05, 1e-12),
    "m.xdut.xs1.x5": (0.73, 0.05, 1e-15),  # a start-up diode, reverse biased in operation and listed backwards
}


def extracted_found(names):
    found = {}
    for device in names:
        model = PFET if device.name.split(".")[3] in ("x25", "x9", "x7") else NFET if device.name.split(".")[3] == "x0" else SWITCH
        assert device.name.endswith(model)
        for parameter, number in zip(("vds", "vdsat", "id"), EXTRACTED_VALUES[device.name.removesuffix("." + model)]):
            found[(device.name, parameter)] = number
    return found


def test_orient_turns_backwards_devices():
    listed = elements(EXTRACTED)
    devices = [element for element in listed if element.kind == "m"]
    turned, found = orient(listed, extracted_found(devices))
    nodes = {element.name.split(".")[3]: element.nodes for element in turned if element.kind == "m"}
    assert nodes["x25"] == ("xdut.xs1.xbias_det", "xdut.pi0", "vdd", "vdd")  # source on its body
    assert nodes["x0"] == ("xdut.xs1.xloss_n2", "xdut.c1", "xdut.xs1.xloss_s", "xdut.xs1.xloss_s")  # lvt well on its source
    assert nodes["x2"] == ("xdut.xs1.xgain_s", "xdut.xs1.xgain_n2", "0", "0")
    assert nodes["x9"] == nodes["x7"] == ("xdut.c1", "xdut.xs1.xbias_en", "xdut.xs1.xbias_su", "vdd")  # by vds
    assert nodes["x5"] == ("xdut.xs1.xbias_su", "xdut.xs1.xbias_su", "xdut.c1", "0")  # a diode keeps its gate on its drain
    by_name = {element.name.split(".")[3]: element.name for element in turned if element.kind == "m"}
    assert found[(by_name["x25"], "vds")] == pytest.approx(1.21)
    assert found[(by_name["x2"], "vds")] == pytest.approx(0.33)
    assert found[(by_name["x9"], "vds")] == found[(by_name["x7"], "vds")] == pytest.approx(0.52)
    assert found[(by_name["x25"], "id")] == pytest.approx(0.33e-6)


def test_orient_keeps_supply_current_positive():
    listed = elements(EXTRACTED)
    devices = [element for element in listed if element.kind == "m"]
    found = extracted_found(devices)
    found[("vsupply", "i")] = -0.33e-6
    turned, found = orient(listed, found)
    blocks, total = supply_by_block(turned, found, "vdd", "vsupply", "xdut", {"xs1": "state_core"}, set())
    assert blocks == {"state": pytest.approx(0.33e-6)}
    assert total == pytest.approx(0.33e-6)


def test_orient_without_vds_fails():
    listed = elements(EXTRACTED)
    with pytest.raises(KeyError):
        orient(listed, {})
