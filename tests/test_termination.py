# =============================================================================
# test_termination.py    termination deck, printed lines and settling
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from lairrx import netlist, termination
from lairrx.decks import finish
from lairrx.spice import Corner, SpiceError

VDD_CMOS = 1.2
TRIM_POINT = 26


@pytest.fixture
def corner(tmp_path):
    return Corner(name="tt", header=Path("/kit/header.spice"), netlist=Path("/kit/cells.spice"),
                  vdd=2.5, vdd_cmos=VDD_CMOS, temp=27.0, folder=tmp_path)


def leg_line(code):
    return f"leg {code} {62.0 - 0.4 * code:.4f} {62.1 - 0.4 * code:.4f} {8.6 + 0.02 * code:.4f} 5.04788E+07 8.0008E+09"


def decision_line(code):
    high = code < TRIM_POINT
    cmp, outa, outb = (1.2, 0.002, 1.198) if high else (0.0001, 1.19, 0.03)
    return f"decision {code} {cmp} {outa} {outb} {(termination.sample_time(code) + 20e-12) * 1e9:.6g}"


def run_log(skip=None, replace=None):
    lines = ["Note: Simulation executed from .control section", "trim0 = 0"]
    for code in range(termination.CODES):
        lines.append(leg_line(code))
        lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    lines += [decision_line(code) for code in range(termination.CODES)]
    if skip:
        lines.remove(skip)
    if replace:
        lines = [replace[1] if line == replace[0] else line for line in lines]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Printed lines
# -----------------------------------------------------------------------------
def test_lines_parse_to_legs_and_decisions():
    leg_rows, decision_rows = termination.parse_lines(run_log())
    term_p, term_n, rl_min = termination.legs(leg_rows)
    cmp = termination.decisions(decision_rows, VDD_CMOS)
    assert len(term_p) == len(term_n) == len(rl_min) == len(cmp) == 64
    assert term_p[10] == pytest.approx(58.0)
    assert term_n[10] == pytest.approx(58.1)
    assert rl_min[50] == pytest.approx(9.6)
    assert cmp[:TRIM_POINT] == [1] * TRIM_POINT
    assert cmp[TRIM_POINT:] == [0] * (64 - TRIM_POINT)


def test_missing_leg_line_fails():
    with pytest.raises(SpiceError, match="no leg line for TRIM 17"):
        termination.parse_lines(run_log(skip=leg_line(17)))


def test_missing_decision_line_fails():
    with pytest.raises(SpiceError, match="no decision line for TRIM 26"):
        termination.parse_lines(run_log(skip=decision_line(26)))


def test_garbled_lines_fail():
    garbled = leg_line(5).replace("60.0000", "60.0e")
    with pytest.raises(SpiceError, match="garbled"):
        termination.parse_lines(run_log(replace=(leg_line(5), garbled)))
    short = " ".join(decision_line(8).split()[:4])
    with pytest.raises(SpiceError, match="garbled"):
        termination.parse_lines(run_log(replace=(decision_line(8), short)))
    with pytest.raises(SpiceError, match="not finite"):
        termination.parse_lines(run_log(replace=(leg_line(9), leg_line(9).replace("58.4000", "nan"))))


def test_code_without_an_operating_point_fails():
    # ngspice leaves the echo's values empty when the AC operating point is lost
    with pytest.raises(SpiceError, match="garbled line: leg 45"):
        termination.parse_lines(run_log(replace=(leg_line(45), "leg 45     ")))


def test_repeated_line_fails():
    text = run_log() + decision_line(3) + "\n"
    with pytest.raises(SpiceError, match="out of turn"):
        termination.parse_lines(text)


def test_sweep_that_misses_8_ghz_fails():
    rows, _ = termination.parse_lines(run_log(replace=(leg_line(4), leg_line(4).replace("8.0008E+09", "7.9433E+09"))))
    with pytest.raises(SpiceError, match="ends at"):
        termination.legs(rows)


def test_unresolved_or_inconsistent_comparator_fails():
    _, rows = termination.parse_lines(run_log())
    rows[30] = [0.6, 1.19, 0.03, rows[30][3]]
    with pytest.raises(SpiceError, match="not resolved at TRIM 30"):
        termination.decisions(rows, VDD_CMOS)
    _, rows = termination.parse_lines(run_log())
    rows[31] = [0.0, 0.8, 0.5, rows[31][3]]
    with pytest.raises(SpiceError, match="not resolved at TRIM 31"):
        termination.decisions(rows, VDD_CMOS)
    _, rows = termination.parse_lines(run_log())
    rows[3] = [1.2, 1.19, 0.03, rows[3][3]]
    with pytest.raises(SpiceError, match="not resolved at TRIM 3"):
        termination.decisions(rows, VDD_CMOS)
    _, rows = termination.parse_lines(run_log())
    rows[12] = [rows[12][0], rows[12][1], rows[12][2], (termination.code_start(12) + 1e-9) * 1e9]
    with pytest.raises(SpiceError, match="read at"):
        termination.decisions(rows, VDD_CMOS)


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
    with pytest.raises(SpiceError, match="not resolved at TRIM 5"):
        termination.resolve_time(t, late, outa, outb, code, VDD_CMOS)


def synthetic_input(enable_tau, code_tau, gain=0.017):
    """Latch input that settles exponentially after TRIMEN and after every code."""
    t = np.arange(0.0, termination.stop_time(), 10e-12)
    level = lambda code: gain * (TRIM_POINT - 0.5 - code)
    d = np.full_like(t, 0.0)
    enable = (t >= termination.ENABLE_AT) & (t < termination.code_start(0))
    d[enable] = level(termination.START_CODE) * (1 - np.exp(-(t[enable] - termination.ENABLE_AT) / enable_tau))
    for code in range(termination.CODES):
        span = (t >= termination.code_start(code)) & (t < termination.code_start(code + 1))
        before = level(termination.START_CODE if code == 0 else code - 1)
        d[span] = level(code) + (before - level(code)) * np.exp(-(t[span] - termination.code_start(code)) / code_tau)
    return t, d


def test_settling_known_answer():
    cmp = [1] * TRIM_POINT + [0] * (64 - TRIM_POINT)
    t, d = synthetic_input(20e-9, 0.3e-9)
    enable, codes = termination.settling(t, d, cmp)
    step_band = termination.STEP_FRACTION * 0.017
    assert enable == pytest.approx(20e-9 * math.log(0.017 * 6.5 / step_band), abs=0.2e-9)
    # next to the trip point the band is half the code's own level of 8.5 mV
    assert codes[TRIM_POINT] == pytest.approx(0.3e-9 * math.log(4), abs=20e-12)
    assert max(codes) == pytest.approx(codes[TRIM_POINT])
    assert codes[10] == 0.0


def test_slow_settling_fails():
    cmp = [1] * TRIM_POINT + [0] * (64 - TRIM_POINT)
    t, d = synthetic_input(20e-9, 3.5e-9)
    with pytest.raises(SpiceError, match=r"after TRIM \d+ is applied"):
        termination.settling(t, d, cmp)
    t, d = synthetic_input(60e-9, 0.3e-9)
    with pytest.raises(SpiceError, match="after TRIMEN"):
        termination.settling(t, d, cmp)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_deck_runs_every_code_once(corner):
    lines = termination.termination_deck(corner, netlist.read_circuits(), "wave.txt")
    text = finish(lines)
    assert text.count("\ntran ") == 1
    assert text.count("ac dec") == 1
    assert text.count('echo "decision ') == 64
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    instances = [line.split()[0] for line in lines if line.upper().startswith("X")]
    assert instances[:4] == ["xbias", "xpadp", "xpadn", "xterm"]
    assert {"xctle", "xwpadp", "xwpadn", "xwctp", "xwctn"} <= set(instances)


def test_trim_pins_follow_the_sweep(corner):
    points = {}
    for line in termination.logic_sources(VDD_CMOS):
        if line.startswith("VTRIM") and not line.startswith("VTRIMEN"):
            pairs = line.split("PWL(")[1].rstrip(")").split()
            points[line.split()[0]] = (np.array(pairs[0::2], float), np.array(pairs[1::2], float))
    for code in (0, 13, 31, 32, 63):
        at = termination.clock_edge(code)
        value = sum(int(np.interp(at, *points[f"VTRIM{bit}"]) > VDD_CMOS / 2) << bit for bit in range(6))
        assert value == code
    before = sum(int(points[f"VTRIM{bit}"][1][0] > VDD_CMOS / 2) << bit for bit in range(6))
    assert before == termination.START_CODE


def test_ac_loop_on_sparse_and_transient_on_klu(corner):
    lines = termination.termination_deck(corner, netlist.read_circuits(), "wave.txt")
    options = next(line for line in lines if line.startswith(".option")).split()
    assert "sparse" in options and "klu" not in options
    ac = next(index for index, line in enumerate(lines) if line.strip().startswith("ac dec"))
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.count("option klu") == 1
    assert ac < lines.index("option klu") < tran
