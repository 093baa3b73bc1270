# =============================================================================
# test_decks.py    lane deck sources on known values
# =============================================================================
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lairrx import decks, linktable, measure, netlist, prbs
from lairrx.spice import Corner, SpiceError
from lairrx.decks import (CLOCK_EDGE, DRIVER_EDGE, HOLD_OPEN, HOLD_RELEASE, KICK_START, KICK_STOP,
                          PATTERN_START, SETTLED, SUPPLY_RAMP, UI)

PS = 1e-12


def source(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def arguments(line, kind):
    """Words inside KIND(...) of a source line."""
    start = line.index(f"{kind}(") + len(kind) + 1
    return line[start:line.index(")", start)].split()


def pwl(line):
    """Times and values of a PWL source with plain numbers."""
    words = [float(word) for word in arguments(line, "PWL")]
    return np.array(words[0::2]), np.array(words[1::2])


def pulse(line, t):
    v1, v2, delay, rise, fall, width, period = (float(word) for word in arguments(line, "PULSE"))
    phase = np.mod(t - delay, period)
    value = np.interp(phase, [0, rise, rise + width, rise + width + fall, period], [v1, v2, v2, v1, v1])
    return np.where(t < delay, v1, value)


def b_source(line, t):
    """Value of a B source of time, its expression evaluated with numpy."""
    expression = line.split("V=", 1)[1]
    functions = {"cos": np.cos, "floor": np.floor, "min": np.minimum, "max": np.maximum, "time": t}
    return eval(expression, {"__builtins__": {}}, functions)


@pytest.fixture(scope="module")
def subcircuits():
    return netlist.read_circuits()


# -----------------------------------------------------------------------------
# Lane instance
# -----------------------------------------------------------------------------
def test_lane_instance_names_no_net_vdd(subcircuits):
    words = decks.lane_instance().split()
    ports = subcircuits["lane"].ports
    assert words[-1] == "lane" and len(words) == len(ports) + 2
    nets = dict(zip(ports, words[1:-1]))
    assert (nets["vcc"], nets["vdd"], nets["vss"]) == ("vcc", "vcmos", "0")
    assert (nets["data0"], nets["data63"], nets["ph0"], nets["h15"]) == ("data0", "data63", "ph0", "h15")
    assert "vdd" not in [word.lower() for word in words]
    netlist.check_net_names([decks.lane_instance()])


# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------
def test_driver_holds_the_mid_level_until_the_pattern():
    common = 1.1
    lines = decks.driver_sources([1, 0, 0, 1, 1, 0], common)
    p, n = pwl(source(lines, "VDRVp")), pwl(source(lines, "VDRVn"))
    before = [SUPPLY_RAMP / 2, SUPPLY_RAMP, PATTERN_START - 1 * PS]
    assert np.interp(before, *p) == pytest.approx([common / 2, common, common])
    assert np.interp(before, *n) == pytest.approx([common / 2, common, common])


def test_driver_swings_about_its_common_level():
    common = 1.1
    lines = decks.driver_sources([1, 0, 0, 1, 1, 0], common)
    p, n = pwl(source(lines, "VDRVp")), pwl(source(lines, "VDRVn"))
    middle = PATTERN_START + (np.arange(6) + 0.5) * UI
    assert np.interp(middle, *p) == pytest.approx([1.5, 0.7, 0.7, 1.5, 1.5, 0.7])
    assert np.interp(middle, *n) == pytest.approx([0.7, 1.5, 1.5, 0.7, 0.7, 1.5])

    # halfway through the first and second edges, then held after the last bit
    edges = [PATTERN_START + DRIVER_EDGE / 2, PATTERN_START + UI + DRIVER_EDGE / 2, 1e-6]
    assert np.interp(edges, *p) == pytest.approx([1.3, 1.1, 0.7])
    assert source(lines, "RDRVp").split()[1:] == ["drvsp", "drvp", "50.0"]


def test_smooth_driver_keeps_the_levels_and_crossings():
    common, bits = 1.1, prbs.prbs7(40)
    lines = decks.driver_sources(bits, common)
    smooth = [netlist.logical_lines(line)[0] for line in decks.smooth_driver_sources(bits, common)]
    assert pwl(source(smooth, "VDRVCM"))[1][-1] == pytest.approx(common)
    assert source(smooth, "BDRVp").split()[1:3] == ["drvsp", "drvcm"]
    assert source(smooth, "RDRVp").split()[1:] == ["drvsp", "drvp", "50.0"]

    t = np.arange(0.0, PATTERN_START + 41 * UI, 0.05 * PS)
    p, n = pwl(source(lines, "VDRVp")), pwl(source(lines, "VDRVn"))
    ramp = np.interp(t, *p) - np.interp(t, *n)
    wave = b_source(source(smooth, "BDRVp"), t) - b_source(source(smooth, "BDRVn"), t)
    middle = PATTERN_START + (np.arange(40) + 0.5) * UI
    assert np.interp(middle, t, wave) == pytest.approx(np.interp(middle, t, ramp), abs=1e-9)
    assert np.interp(PATTERN_START - 5 * PS, t, wave) == pytest.approx(0.0, abs=1e-12)
    for sense in (+1, -1):
        assert measure.crossings(t, wave, 0.0, sense) == pytest.approx(
            measure.crossings(t, ramp, 0.0, sense), abs=0.05 * PS)

    # the same 10 to 90% rise time as the 25 ps ramp
    edge = t[(t > PATTERN_START + 5.5 * UI) & (t < PATTERN_START + 6.5 * UI)]
    for trace in (ramp, wave):
        rise = np.interp(edge, t, trace)
        times = [measure.crossings(edge, rise, level, +1)[0] for level in (-0.64, 0.64)]
        assert times[1] - times[0] == pytest.approx(0.8 * DRIVER_EDGE, abs=0.1 * PS)


# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
def test_clock_rises_first_at_its_delay():
    delay = 5.53e-9
    lines = decks.clock_source(delay)
    t = np.arange(0.0, delay + 0.3e-9, 0.1 * PS)
    p, n = pulse(source(lines, "VCKp"), t), pulse(source(lines, "VCKn"), t)
    around = np.array([delay - PS, delay + CLOCK_EDGE + PS])
    assert pulse(source(lines, "VCKp"), around) == pytest.approx([-0.3, 0.3])
    assert pulse(source(lines, "VCKn"), around) == pytest.approx([0.3, -0.3])

    rising = measure.crossings(t, p - n, 0.0, +1)
    falling = measure.crossings(t, p - n, 0.0, -1)
    assert rising[:2] == pytest.approx([delay + 10 * PS, delay + 135 * PS], abs=0.1 * PS)
    assert falling[0] == pytest.approx(delay + 72.5 * PS, abs=0.1 * PS)
    assert source(lines, "VCKCM").split()[3] == "{vdd-0.4}"
    assert source(lines, "RCKp").split()[1:] == ["cksp", "ckinp", "50"]


def test_smooth_clock_keeps_the_crossings_of_the_pulse():
    delay = 5.53e-9
    t = np.arange(0.0, delay + 1.5e-9, 0.05 * PS)
    lines, smooth = decks.clock_source(delay), decks.smooth_clock_source(delay)
    assert source(smooth, "VCKCM") == source(lines, "VCKCM")
    assert source(smooth, "RCKn").split()[1:] == ["cksn", "ckinn", "50"]
    p, n = pulse(source(lines, "VCKp"), t), pulse(source(lines, "VCKn"), t)
    wave = b_source(source(smooth, "BCKp"), t)
    assert wave == pytest.approx(-b_source(source(smooth, "BCKn"), t))
    levels = np.interp([delay - 5 * PS, delay + 40 * PS, delay + 110 * PS], t, wave)
    assert levels == pytest.approx([-0.3, 0.3, -0.3])
    for sense in (+1, -1):
        assert measure.crossings(t, wave, 0.0, sense) == pytest.approx(
            measure.crossings(t, p - n, 0.0, sense), abs=0.05 * PS)


# -----------------------------------------------------------------------------
# Start aids
# -----------------------------------------------------------------------------
def test_start_aids_are_released_before_the_lane_settles():
    assert KICK_STOP <= HOLD_RELEASE < HOLD_OPEN <= decks.CLOCK_START < SETTLED


def test_hold_switches_open_by_hold_open():
    levels = {"xlane.ibterm": 0.812345, "xlane.ibctle": 0.79, "iref": 1.9}
    lines = decks.hold_sources(levels)
    for index, volts in enumerate(levels.values()):
        gate = arguments(source(lines, f"VHOLDG{index}"), "PWL")
        assert [float(word) for word in gate[0::2]] == pytest.approx([0.0, SUPPLY_RAMP, HOLD_RELEASE, HOLD_OPEN])
        assert gate[1:7:2] == ["0", "{vdd+1.3}", "{vdd+1.3}"]
        assert float(gate[7]) == pytest.approx(volts)

    switches = [line.split() for line in lines if line.startswith("XSW")]
    assert [words[1:5] for words in switches] == [["xlane.ibterm", "holdg0", "hold0", "0"],
                                                  ["xlane.ibctle", "holdg1", "hold1", "0"],
                                                  ["iref", "holdg2", "hold2", "0"]]
    assert {words[5] for words in switches} == {"sg13_hv_nmos"}
    assert pwl(source(lines, "VHOLD0"))[1][-1] == pytest.approx(0.812345)
    assert pwl(source(lines, "VHOLD2"))[1][-1] == pytest.approx(1.9)


def test_kicks_on_every_latch_and_the_counter(subcircuits):
    lines = decks.kick_sources(subcircuits)
    nets = [line.split()[1] for line in lines]
    peaks = [pwl(line)[1].max() for line in lines]

    # dfe_core: six flop latches; two dividers of 2 latches; two demux_1to4 of 15; demux_err of 6
    assert len(lines) == 6 + 2 * 2 + 2 * 15 + 6 + 8
    assert len(set(nets)) == len(nets)
    assert peaks.count(1.0e-3) == 6 and peaks.count(0.2e-3) == 40 and peaks.count(20e-6) == 8
    assert {"xlane.xdfe.emp", "xlane.dep", "xlane.xdiv1.op", "xlane.qe0p", "xlane.xph.q3"} <= set(nets)


def test_every_kick_ends_by_kick_stop(subcircuits):
    for line in decks.kick_sources(subcircuits):
        times, amps = pwl(line)
        assert times[-1] == pytest.approx(KICK_STOP)
        assert np.interp([0.0, KICK_START, KICK_STOP, KICK_STOP + 1e-9], times, amps) == pytest.approx(0.0)
        assert np.interp((KICK_START + KICK_STOP) / 2, times, amps) > 0


def test_hold_switch_width_follows_the_gate_area(subcircuits):
    widths = decks.hold_widths(subcircuits, ["xlane.ibdfe", "xlane.ibl0", "xlane.xbias.pc", "xlane.xdfe.vc",
                                             "xlane.ibdmxe", "xlane.xterm.vterm"])
    # IBDFE carries about 1,900 um2 of tail gates, PC 416 um2, IBL0 39.6 um2 and VC 39.6 um2 with
    # 5,329 um2 of MIM, IBDMXE about 92 um2 of gates and 100 um2 of MIM, and VTERM 10,000 um2 of MIM
    assert widths == pytest.approx({"xlane.ibdfe": 50.0, "xlane.ibl0": 1.3, "xlane.xbias.pc": 13.9,
                                    "xlane.xdfe.vc": 45.7, "xlane.ibdmxe": 3.9,
                                    "xlane.xterm.vterm": 50.0})
    lines = decks.hold_sources({"xlane.ibl0": 0.9, "xlane.xbias.pc": 0.2, "iref": 0.75},
                               {"xlane.ibl0": 1.3, "xlane.xbias.pc": 13.9})
    sizes = [line.split()[6:9] for line in lines if line.startswith("XSW")]
    assert sizes == [["w=1.30u", "l=0.45u", "ng=1"], ["w=13.90u", "l=0.45u", "ng=2"],
                     ["w=50.00u", "l=0.45u", "ng=5"]]


def test_release_deck_loads_every_held_net_with_its_input_network(subcircuits, tmp_path):
    corner = SimpleNamespace(name="tt", header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    levels = {"xlane.ibdfe": 0.56, "xlane.xbias.pg": 1.06, "iref": 0.75, "xlane.xdfe.vc": 1.62}
    lines, vectors = decks.release_deck(corner, subcircuits, levels, 6.6e-9, tmp_path / "w.txt")
    assert vectors == {"xlane.ibdfe": "v(ibdfe)", "xlane.xbias.pg": "v(xbias.pg)",
                       "iref": "v(iref)", "xlane.xdfe.vc": "v(xdfe_vc)"}
    inputs = [line.split() for line in lines if line.startswith("XIN")]
    # the DFE core's diode, 23 tail, DAC and mirror gates and the offset DACs' fixed copy on IBDFE, two
    # divider resistors, three cascodes and four MIM on VC
    assert sum("ibdfe" in words for words in inputs) == 25
    assert sum("xdfe_vc" in words for words in inputs) == 9
    assert not any(words[-1].startswith("xlane") for words in inputs)
    switches = [line.split()[1] for line in lines if line.startswith("XSW")]
    assert switches == ["ibdfe", "xbias.pg", "iref", "xdfe_vc"]
    assert any(line.startswith("tran ") and "6.6000e-09" in line for line in lines)


def test_release_deck_grounds_a_tied_terminal(subcircuits, tmp_path):
    corner = SimpleNamespace(name="tt", header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    levels = {"xlane.ibdfe": 0.56, "xlane.xdfe.vro": 0.59}
    tied = [f"xlane.xdfe.xofe.s{bit}" for bit in range(6)]
    lines, _ = decks.release_deck(corner, subcircuits, levels, 6.6e-9, tmp_path / "w.txt", tied=tied)
    units = [line.split()[1:6] for line in lines if line.startswith("XIN") and " w=1u l=2u " in line
             and line.split()[2] == "xdfe_vro"]
    # the even DAC's six units at ground, the odd DAC's six and the bias loop's XOMS on vrest
    assert units.count(["0", "xdfe_vro", "0", "0", "sg13_lv_nmos"]) == 6
    assert units.count(["vrest", "xdfe_vro", "0", "0", "sg13_lv_nmos"]) == 7


# -----------------------------------------------------------------------------
# Whole lane
# -----------------------------------------------------------------------------
def test_lane_deck_writes_the_integration_method(tmp_path):
    corner = Corner(name="tt", header=Path("/kit/h.spice"), netlist=Path("/kit/c.spice"),
                    vdd=2.5, vdd_cmos=1.2, temp=27.0, folder=tmp_path)
    subcircuits = netlist.read_circuits()
    bits = prbs.prbs7(40)
    arguments = (corner, subcircuits, decks.Codes(), bits, 5.6e-9, 8e-9, {"xlane.ibdfe": 0.55}, 1.63,
                 {tmp_path / "lane.txt": ["v(padp)"]}, [7e-9])
    assert decks.LANE_RUNS == (("trap", 5e-12, "smooth"), ("gear", 5e-12, "pwl"), ("trap", 4e-12, "pwl"))
    lines = decks.lane_deck(*arguments)
    assert ".option method=trap" in lines and lines.index(".option method=trap") < lines.index(".control")
    assert any(line.startswith("tran ") and line.endswith(" 0 5p uic") for line in lines)
    assert {"BDRVp", "BDRVn", "BCKp", "BCKn", "VDRVCM"} <= {line.split()[0] for line in lines}
    assert not any(line.startswith(("VDRVp", "VCKp")) for line in lines)
    decks.finish(lines)
    lines = decks.lane_deck(*arguments, run=("gear", 5e-12, "pwl"))
    assert ".option method=gear" in lines
    assert {"VDRVp", "VDRVn", "VCKp", "VCKn"} <= {line.split()[0] for line in lines}
    lines = decks.lane_deck(*arguments, run=("trap", 4e-12, "pwl"))
    assert any(line.startswith("tran ") and line.endswith(" 0 4p uic") for line in lines)
    assert not any(line.startswith("B") for line in lines)
    with pytest.raises(SpiceError, match="not one of"):
        decks.lane_deck(*arguments, run=("euler", 5e-12, "pwl"))


def test_offset_register_is_sign_and_magnitude():
    assert [decks.offset_register(value) for value in (0, 1, 63, -1, -63)] == [0, 1, 63, 65, 127]
    for value in (-5, 0, 17):
        assert linktable.offset_code(decks.offset_register(value)) == value
    with pytest.raises(SpiceError):
        decks.offset_register(64)
    with pytest.raises(SpiceError):
        decks.offset_register(-64)


def test_code_sources_drive_the_offset_buses_bit_by_bit():
    lines = decks.code_sources(decks.Codes(ofse=-3, ofso=5, ofsr=0))
    levels = {line.split()[1]: line.split()[3] for line in lines}
    assert [levels[f"ofse{bit}"] for bit in range(7)] == ["{vdd_cmos}", "{vdd_cmos}", "0", "0", "0", "0",
                                                          "{vdd_cmos}"]
    assert [levels[f"ofso{bit}"] for bit in range(7)] == ["{vdd_cmos}", "0", "{vdd_cmos}", "0", "0", "0", "0"]
    assert all(levels[f"ofsr{bit}"] == "0" for bit in range(7))
