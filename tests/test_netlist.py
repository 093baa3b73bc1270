# =============================================================================
# test_netlist.py    circuit hierarchy reader and net-name check
# =============================================================================
import pytest

from lairrx import netlist
from lairrx.spice import SpiceError

TWO_LEVELS = """\
* two levels, a port of each tied upward
.subckt leaf a b vss
XM1 a a n1 vss sg13_lv_nmos w=1u l=0.13u    $ diode-connected on a
XM2 b a n1 vss sg13_lv_nmos w=2u
+ l=0.13u
.ends leaf

.subckt pair in out ib vss
Xa ib mid vss leaf
Xb in out vss leaf
XR mid out vss rppd w=1u l=2u b=0
.ends pair
"""

DECK = [
    "* net-name check",
    "VCC vcc 0 {vdd}",
    "VDD vcmos 0 {vdd_cmos}",
    ".param vdd=2.5",
    "Xlane padp padn iref",
    "+ vcc vcmos 0 lane",
    ".control",
    "echo vdd",
    "print v(vcmos)",
    ".endc",
    ".end",
]


# -----------------------------------------------------------------------------
# Net names
# -----------------------------------------------------------------------------
def test_net_named_after_a_parameter_is_refused():
    deck = [line.replace("vcmos", "vdd") for line in DECK]
    with pytest.raises(SpiceError, match="net vdd is named after the parameter vdd"):
        netlist.check_net_names(deck)


def test_net_renamed_is_accepted():
    assert netlist.check_net_names(DECK) == DECK


def test_control_lines_are_not_checked():
    # "echo vdd" in the control section names no net
    deck = DECK[:7] + ["alter vdd dc = 1.2"] + DECK[7:]
    assert netlist.check_net_names(deck) == deck
    with pytest.raises(SpiceError, match="VDD"):
        netlist.check_net_names(DECK[:2] + ["R1 VDD 0 1k"])


# -----------------------------------------------------------------------------
# Hierarchy
# -----------------------------------------------------------------------------
def test_parse_reads_ports_instances_and_parameters():
    subcircuits = netlist.parse(TWO_LEVELS)
    assert set(subcircuits) == {"leaf", "pair"}
    assert subcircuits["pair"].ports == ["in", "out", "ib", "vss"]
    second = subcircuits["leaf"].instances[1]
    assert (second.name, second.nets, second.cell) == ("xm2", ["b", "a", "n1", "vss"], "sg13_lv_nmos")
    assert second.params == {"w": "2u", "l": "0.13u"}
    assert [i.name for i in subcircuits["pair"].instances] == ["xa", "xb", "xr"]


def test_walk_flattens_names_and_ties_ports_upward():
    subcircuits = netlist.parse(TWO_LEVELS)
    found = {path: names for path, _, names in
             netlist.walk(subcircuits, "pair", "xtop", {"in": "padp", "vss": "0"})}
    assert list(found) == ["xtop.xa", "xtop.xa.xm1", "xtop.xa.xm2", "xtop.xb", "xtop.xb.xm1",
                           "xtop.xb.xm2", "xtop.xr"]
    assert found["xtop.xa"] == ["xtop.ib", "xtop.mid", "0"]
    assert found["xtop.xa.xm2"] == ["xtop.mid", "xtop.ib", "xtop.xa.n1", "0"]
    assert found["xtop.xb.xm1"] == ["padp", "padp", "xtop.xb.n1", "0"]


def test_walk_refuses_a_port_count_mismatch():
    subcircuits = netlist.parse(TWO_LEVELS.replace("Xb in out vss leaf", "Xb in out leaf"))
    with pytest.raises(SpiceError, match="xtop.xb ties 2 nets to the 3 ports of leaf"):
        list(netlist.walk(subcircuits, "pair", "xtop", {}))


def test_pins_of_a_cell():
    subcircuits = netlist.parse(TWO_LEVELS)
    assert netlist.pins(subcircuits, "pair", "xtop", {"in": "padp"}, {"leaf"}, "a") == ["xtop.ib", "padp"]
    assert netlist.pins(subcircuits, "pair", "xtop", {}, {"leaf"}, "b") == ["xtop.mid", "xtop.out"]


def test_diode_loads_on_a_pin():
    subcircuits = netlist.parse(TWO_LEVELS)
    loads = netlist.diode_loads(subcircuits, "pair", "ib")
    assert [(block, device.name, device.params["w"]) for block, device in loads] == [("leaf", "xm1", "1u")]
    # out reaches leaf's b, which no diode-connected device holds
    assert netlist.diode_loads(subcircuits, "pair", "out") == []


def test_lane_hierarchy_from_the_circuits():
    subcircuits = netlist.read_circuits()
    paths = [path for path, _, _ in netlist.walk(subcircuits, "lane", "xlane", {})]
    assert "xlane.xdfe.xes" in paths and "xlane.xdmxr.xla3" in paths
    assert netlist.pins(subcircuits, "lane", "xlane", {}, {"dfe_latch"}, "qp") == [
        "xlane.dep", "xlane.dop", "xlane.ep"]
    assert netlist.pins(subcircuits, "lane", "xlane", {}, {"dfe_sampler"}, "qp") == [
        "xlane.xdfe.emp", "xlane.xdfe.omp", "xlane.xdfe.rmp"]


# -----------------------------------------------------------------------------
# Kit devices with their parameters
# -----------------------------------------------------------------------------
UNITS = """\
.subckt cell a vss units=3
XM1 a a vss vss sg13_lv_nmos w=4u l=0.5u m={units}
.ends cell

.subckt top a b vss
X1 a vss cell units=5
X2 b vss cell
.ends top
"""


def test_kit_devices_take_parameters_from_above_or_the_default():
    devices = list(netlist.kit_devices(netlist.parse(UNITS), "top", "x", {"vss": "0"}))
    assert [(path, names, params["m"]) for path, _, names, params in devices] == [
        ("x.x1.xm1", ["x.a", "x.a", "0", "0"], "5"),
        ("x.x2.xm1", ["x.b", "x.b", "0", "0"], "3")]


def test_kit_devices_work_out_a_product_of_parameters():
    text = UNITS.replace("m={units}", "m={4*units}")
    devices = list(netlist.kit_devices(netlist.parse(text), "top", "x", {"vss": "0"}))
    assert [params["m"] for _, _, _, params in devices] == ["20", "12"]


def test_kit_devices_refuse_an_expression_they_cannot_work_out():
    for expression in ("{4*width}", "{units+1}", "{2*}"):
        text = UNITS.replace("m={units}", f"m={expression}")
        with pytest.raises(SpiceError, match="takes"):
            list(netlist.kit_devices(netlist.parse(text), "top", "x", {}))


def test_kit_devices_refuse_a_parameter_nobody_sets():
    text = UNITS.replace(" units=3", "")
    with pytest.raises(SpiceError, match="units"):
        list(netlist.kit_devices(netlist.parse(text), "top", "x", {}))
