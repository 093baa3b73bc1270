# =============================================================================
# test_termination.py    termination deck, printed lines and settling
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from lairrx import linktable, netlist, termination
from lairrx.decks import finish
from lairrx.spice import Corner, SpiceError

VDD_CMOS = 1.2
TRIP = 26                   # first code decided 0
LOCATED = 26                # first code with a latch input at or below zero
START = LOCATED - termination.WINDOW_BELOW
WINDOW = range(START, START + termination.WINDOW_CODES)


@pytest.fixture
def corner(tmp_path):
    return Corner(name="tt", header=Path("/kit/header.spice"), netlist=Path("/kit/cells.spice"),
                  vdd=2.5, vdd_cmos=VDD_CMOS, temp=27.0, folder=tmp_path)


def locate_line(code):
    return f"locate {code} {0.017 * (LOCATED - 0.5 - code):.6g}"


def leg_line(code):
    return f"leg {code} {62.0 - 0.4 * code:.4f} {62.1 - 0.4 * code:.4f} {8.6 + 0.02 * code:.4f} 5.04788E+07 8.0008E+09"


def decision_line(code, trip=TRIP):
    high = code < trip
    cmp, outa, outb = (1.2, 0.002, 1.198) if high else (0.0001, 1.19, 0.03)
    step = code - START
    return f"decision {code} {cmp} {outa} {outb} {(termination.sample_time(step) + 20e-12) * 1e9:.6g}"


def run_log(skip=None, replace=None, bisected=(31, 15, 23, 27, 25, 26)):
    lines = ["Note: Simulation executed from .control section", "trim0 = 0"]
    lines += [locate_line(code) for code in bisected]
    lines.append(f"window {START}")
    for code in WINDOW:
        lines.append(leg_line(code))
        lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    lines += [decision_line(code) for code in WINDOW]
    if skip:
        lines.remove(skip)
    if replace:
        lines = [replace[1] if line == replace[0] else line for line in lines]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Printed lines
# -----------------------------------------------------------------------------
def test_lines_parse_to_legs_and_decisions():
    trip, start, leg_rows, decision_rows = termination.parse_lines(run_log())
    assert (trip, start) == (LOCATED, START)
    measured = termination.legs(leg_rows, start)
    window = termination.decisions(decision_rows, start, VDD_CMOS)
    assert sorted(measured["term_p_ohm"]) == list(WINDOW)
    assert measured["term_p_ohm"][25] == pytest.approx(52.0)
    assert measured["term_n_ohm"][25] == pytest.approx(52.1)
    assert measured["rl_min_db"][28] == pytest.approx(9.16)
    cmp = termination.decision_table(start, window)
    assert cmp == [1] * TRIP + [0] * (64 - TRIP)


def test_window_is_kept_inside_the_range():
    assert termination.window_start(26) == 23
    assert termination.window_start(1) == 0
    assert termination.window_start(64) == 64 - termination.WINDOW_CODES
    assert termination.window_start(0) == 0


def test_bisection_must_end_on_neighbours():
    with pytest.raises(SpiceError, match="not neighbours"):
        termination.parse_lines(run_log(bisected=(31, 15, 23, 27)))
    # a sign that is not monotonic in the code
    text = run_log().replace(locate_line(15), "locate 15 -0.2")
    with pytest.raises(SpiceError, match="not neighbours"):
        termination.parse_lines(text)


def test_window_must_follow_the_bisection():
    text = run_log().replace(f"window {START}", f"window {START + 1}")
    with pytest.raises(SpiceError, match="not at 23"):
        termination.parse_lines(text)
    text = run_log() + f"window {START}\n"
    with pytest.raises(SpiceError, match="2 window lines"):
        termination.parse_lines(text)


def test_missing_leg_line_fails():
    with pytest.raises(SpiceError, match="leg lines for TRIM"):
        termination.parse_lines(run_log(skip=leg_line(27)))


def test_missing_decision_line_fails():
    with pytest.raises(SpiceError, match="decision lines for TRIM"):
        termination.parse_lines(run_log(skip=decision_line(26)))


def test_no_locate_line_fails():
    text = "\n".join(line for line in run_log().splitlines() if not line.startswith("locate"))
    with pytest.raises(SpiceError, match="no locate line"):
        termination.parse_lines(text)


def test_garbled_lines_fail():
    garbled = leg_line(25).replace("52.0000", "52.0e")
    with pytest.raises(SpiceError, match="garbled"):
        termination.parse_lines(run_log(replace=(leg_line(25), garbled)))
    short = " ".join(decision_line(24).split()[:4])
    with pytest.raises(SpiceError, match="garbled"):
        termination.parse_lines(run_log(replace=(decision_line(24), short)))
    with pytest.raises(SpiceError, match="not finite"):
        termination.parse_lines(run_log(replace=(leg_line(26), leg_line(26).replace("51.6000", "nan"))))
    with pytest.raises(SpiceError, match="garbled"):
        termination.parse_lines(run_log(replace=(locate_line(27), "locate 27 ")))


def test_code_without_an_operating_point_fails():
    # ngspice leaves the echo's values empty when the AC operating point is lost
    with pytest.raises(SpiceError, match="garbled line: leg 27"):
        termination.parse_lines(run_log(replace=(leg_line(27), "leg 27     ")))


def test_repeated_line_fails():
    text = run_log() + decision_line(24) + "\n"
    with pytest.raises(SpiceError, match="out of turn"):
        termination.parse_lines(text)


def test_sweep_that_misses_8_ghz_fails():
    _, start, rows, _ = termination.parse_lines(
        run_log(replace=(leg_line(24), leg_line(24).replace("8.0008E+09", "7.9433E+09"))))
    with pytest.raises(SpiceError, match="ends at"):
        termination.legs(rows, start)


def rows_of(log=None):
    _, _, _, rows = termination.parse_lines(log or run_log())
    return rows


def test_unresolved_away_from_the_trip_fails():
    rows = rows_of()
    rows[5] = [0.6, 1.19, 0.03, rows[5][3]]
    with pytest.raises(SpiceError, match="not resolved at TRIM 28, which is not its trip code"):
        termination.decisions(rows, START, VDD_CMOS)
    rows = rows_of()
    rows[0] = [1.2, 1.19, 0.03, rows[0][3]]
    with pytest.raises(SpiceError, match="not resolved at TRIM 23"):
        termination.decisions(rows, START, VDD_CMOS)
    rows = rows_of()
    rows[2] = [rows[2][0], rows[2][1], rows[2][2], (termination.code_start(2) + 1e-9) * 1e9]
    with pytest.raises(SpiceError, match="read at"):
        termination.decisions(rows, START, VDD_CMOS)


def test_unresolved_at_the_trip_is_metastable():
    rows = rows_of()
    rows[3] = [0.61, 0.634, 0.619, rows[3][3]]      # TRIM 26, between a 1 and a 0
    window = termination.decisions(rows, START, VDD_CMOS)
    assert window == [1, 1, 1, linktable.EITHER, 0, 0, 0]
    cmp = termination.decision_table(START, window)
    assert cmp[25:28] == [1, linktable.EITHER, 0]


def test_decisions_must_change_once_inside_the_window():
    with pytest.raises(SpiceError, match="decides 1 at TRIM 27 above a 0 at TRIM 26"):
        termination.decision_table(START, [1, 1, 1, 0, 1, 0, 0])
    with pytest.raises(SpiceError, match="outside the window 23 to 29"):
        termination.decision_table(START, [1] * 7)
    with pytest.raises(SpiceError, match="outside the window 23 to 29"):
        termination.decision_table(START, [0] * 7)


def test_untrimmable_replica_at_either_end():
    assert termination.decision_table(0, [0] * 7) == [0] * 64
    assert termination.decision_table(57, [1] * 7) == [1] * 64


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def test_settle_time_of_an_exponential():
    tau = 2e-9
    t = np.linspace(0.0, 40e-9, 40001)
    x = 0.1 * np.exp(-t / tau) + 0.5
    found = termination.settle_time(t, x, 0.0, 40e-9, 0.5, 1e-3)
    assert found == pytest.approx(tau * math.log(100), abs=5e-12)


def test_settle_time_counts_a_late_glitch():
    t = np.linspace(0.0, 10e-9, 10001)
    x = np.where((t > 6e-9) & (t < 6.5e-9), -0.05, 0.0)
    assert termination.settle_time(t, x, 1e-9, 10e-9, 0.0, 0.01) == pytest.approx(5.5e-9, abs=2e-12)


def test_resolve_time_known_answer():
    code = 5
    edge = termination.clock_edge(code) + termination.LOGIC_EDGE / 2
    t = np.linspace(edge - 1e-9, termination.code_start(code + 1), 20001)
    after = np.clip((t - edge) / 1e-9, 0.0, 1.0)
    outa = VDD_CMOS * (1 - after)
    outb = np.full_like(t, VDD_CMOS)
    cmp = np.where(t > edge + 1.2e-9, VDD_CMOS, 0.0)
    found = termination.resolve_time(t, cmp, outa, outb, code, VDD_CMOS)
    assert found == pytest.approx(1.2e-9, abs=2e-12)
    late = np.where(t > termination.sample_time(code) + 1e-12, VDD_CMOS, 0.0)
    with pytest.raises(SpiceError, match="not resolved at window step 5"):
        termination.resolve_time(t, late, outa, outb, code, VDD_CMOS)


def synthetic_input(enable_tau, code_tau, gain=0.017):
    """Latch input that settles exponentially after TRIMEN and after every window code."""
    t = np.arange(0.0, termination.stop_time(), 10e-12)
    level = lambda code: gain * (TRIP - 0.5 - code)
    d = np.full_like(t, 0.0)
    enable = (t >= termination.ENABLE_AT) & (t < termination.code_start(0))
    d[enable] = level(START) * (1 - np.exp(-(t[enable] - termination.ENABLE_AT) / enable_tau))
    for step, code in enumerate(WINDOW):
        span = (t >= termination.code_start(step)) & (t < termination.code_start(step + 1))
        before = level(START if step == 0 else code - 1)
        d[span] = level(code) + (before - level(code)) * np.exp(-(t[span] - termination.code_start(step)) / code_tau)
    return t, d


def test_settling_known_answer():
    t, d = synthetic_input(20e-9, 0.3e-9)
    enable, codes = termination.settling(t, d, START)
    step_band = termination.STEP_FRACTION * 0.017
    assert enable == pytest.approx(20e-9 * math.log(0.017 * 2.5 / step_band), abs=0.2e-9)
    # at the trip code the band is half the code's own level of 8.5 mV
    assert codes[TRIP - START] == pytest.approx(0.3e-9 * math.log(4), abs=20e-12)
    assert max(codes) == pytest.approx(codes[TRIP - START])
    # TRIMEN rises with the first window code applied
    assert codes[0] == 0.0


def test_slow_settling_fails():
    t, d = synthetic_input(20e-9, 3.5e-9)
    with pytest.raises(SpiceError, match=r"after TRIM \d+ is applied"):
        termination.settling(t, d, START)
    t, d = synthetic_input(60e-9, 0.3e-9)
    with pytest.raises(SpiceError, match="after TRIMEN"):
        termination.settling(t, d, START)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_deck_runs_the_window_once(corner):
    lines = termination.termination_deck(corner, netlist.read_circuits(), "wave.txt")
    text = finish(lines)
    assert text.count("\ntran ") == 1
    assert text.count("ac dec") == 1
    assert text.count('echo "decision ') == termination.WINDOW_CODES
    assert text.count("  op\n") == 1 and 'echo "locate ' in text
    assert "alterparam trim_start = $&start" in text
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    instances = [line.split()[0] for line in lines if line.upper().startswith("X")]
    assert instances[:4] == ["xbias", "xpadp", "xpadn", "xterm"]
    assert {"xctle", "xwpadp", "xwpadn", "xwctp", "xwctn"} <= set(instances)


def pin_levels(lines, trim_start):
    """Each TRIM source's PWL with its expressions evaluated for one trim_start."""
    def trim_bit(code, bit):
        return VDD_CMOS * ((code >> bit) & 1)
    points = {}
    for line in lines:
        if line.startswith("VTRIM") and not line.startswith("VTRIMEN"):
            fields = line.split("PWL(")[1].rstrip(")").replace(", ", ",").split()
            times = np.array(fields[0::2], float)
            values = np.array([eval(text.strip("{}"), {"trim_bit": trim_bit, "trim_start": trim_start})
                               for text in fields[1::2]], float)
            points[line.split()[0]] = (times, values)
    return points


@pytest.mark.parametrize("trim_start", [0, 23, 29, 57])
def test_trim_pins_step_through_the_window(trim_start):
    points = pin_levels(termination.logic_sources(VDD_CMOS), trim_start)
    for step in range(termination.WINDOW_CODES):
        at = termination.clock_edge(step)
        value = sum(int(np.interp(at, *points[f"VTRIM{bit}"]) > VDD_CMOS / 2) << bit for bit in range(6))
        assert value == trim_start + step
    before = sum(int(points[f"VTRIM{bit}"][1][0] > VDD_CMOS / 2) << bit for bit in range(6))
    assert before == trim_start


def test_bisection_and_ac_on_sparse_and_transient_on_klu(corner):
    lines = termination.termination_deck(corner, netlist.read_circuits(), "wave.txt")
    options = next(line for line in lines if line.startswith(".option")).split()
    assert "sparse" in options and "klu" not in options
    op = lines.index("  op")
    ac = next(index for index, line in enumerate(lines) if line.strip().startswith("ac dec"))
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.count("option klu") == 1
    assert op < ac < lines.index("reset") < lines.index("option klu") < tran
