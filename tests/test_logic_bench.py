# =============================================================================
# test_logic_bench.py    logic bench parts that need no RTL
# =============================================================================

import subprocess

import pytest

from lairrx import linktable, logic_bench
from lairrx.logic_bench import ROOT, BenchError

UNIT = ROOT / "build" / "logic" / "harness_unit"

REPORT = """\
fw_status = 1
word_clocks = 2035
trim = 63
trimen = 0
ghf = 8
glf = 4
h1 = 32
dlev = 32
ofse = 4
ofso = 69
ofsr = 3
ofs_word_clocks = 635
ofs_result = 7
status = 16386
ctle_result = 8
ctle_edge0 = 0
ctle_edge1 = 0
ctle_edge2 = 0
ctle_edge3 = 0
prbs_errors = 0
prbs_bits = 0
injected = 0
cycles = 2040
"""


@pytest.fixture(scope="module")
def normal():
    return linktable.read(logic_bench.CASES / "logic_normal.table")


@pytest.fixture(scope="module")
def ctle():
    return linktable.read(logic_bench.CASES / "logic_ctle.table")


def fake_harness(tmp_path, text, code=0):
    script = tmp_path / "harness"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\necho 'stopped' >&2\nexit {code}\n")
    script.chmod(0o755)
    return script


# -----------------------------------------------------------------------------
# report parsing
# -----------------------------------------------------------------------------

def test_report_values():
    report = logic_bench.parse_report(REPORT)
    assert report["trim"] == 63
    assert report["status"] == logic_bench.OFS_DONE | logic_bench.TRIM_TIMEOUT
    assert report.mismatches == []


def test_register_report_keeps_mismatches():
    text = REPORT.replace("fw_status = 1\n", "mismatch: H1 at reset read 0x00000000, expected 0x00000020\n"
                                              "regs_checked = 197\nregs_errors = 1\n")
    report = logic_bench.parse_report(text, "regs")
    assert report.mismatches == ["H1 at reset read 0x00000000, expected 0x00000020"]


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("trim = 63", "trim = -3"), "unreadable"),
    (REPORT.replace("trim = 63", "trim: 63"), "unreadable"),
    (REPORT + "trim = 63\n", "twice"),
    (REPORT.replace("prbs_bits = 0\n", ""), "no prbs_bits"),
    ("", "no word_clocks"),
])
def test_garbled_report(text, message):
    with pytest.raises(BenchError, match=message):
        logic_bench.parse_report(text)


def test_mismatch_count_must_agree():
    text = REPORT.replace("fw_status = 1\n", "regs_checked = 197\nregs_errors = 2\n")
    with pytest.raises(BenchError, match="counted 2 mismatches and listed 0"):
        logic_bench.parse_report(text, "regs")


# -----------------------------------------------------------------------------
# expected codes from the committed tables
# -----------------------------------------------------------------------------

def test_normal_table_codes(normal):
    # 44.8 mV h1 over 0.93 settled at 1.905 mV a code, 149.2 mV main at 4.762 mV a code
    assert logic_bench.ideal_h1_code(normal, 11) == 25
    assert logic_bench.ideal_dlev_code(normal, 11) == 31
    assert logic_bench.inner_bottom(normal, 11, 25) == pytest.approx(134.152, abs=1e-3)
    assert [logic_bench.known_edge(normal, g) for g in logic_bench.CANDIDATES] == [18, 24, 28, 25]
    assert logic_bench.widest_candidate(normal) == 11
    assert logic_bench.first_zero(normal) == 26


def test_h1_residual_sign(normal):
    # too much h1 or too little both close the eye
    best = logic_bench.inner_bottom(normal, 11, 25)
    assert logic_bench.inner_bottom(normal, 11, 35) < best - 15
    assert logic_bench.inner_bottom(normal, 11, 15) < best - 15


def test_ctle_table_edges(ctle):
    assert logic_bench.widest_candidate(ctle) == 7
    assert [logic_bench.known_edge(ctle, g) for g in logic_bench.CANDIDATES] == [23, 27, 23, 17]
    assert ctle.latency_words == 6


def test_offset_codes_are_sign_and_magnitude():
    assert logic_bench.signed_code(0x4D) == -13
    assert logic_bench.signed_code(0x0D) == 13
    assert logic_bench.signed_code(0x40) == 0
    assert logic_bench.signed_code(0x7F) == -63
    with pytest.raises(BenchError, match="not 7 bits"):
        logic_bench.signed_code(0x80)


def test_offset_middles_follow_the_even_code():
    table = linktable.read(logic_bench.CASES / "logic_offset.table")
    # 18.7 / 1.1, -14.6 / 1.1, and (22.0 - 17 x 1.1) / 1.1 once the even code is 17
    assert logic_bench.offset_middles(table, 17) == pytest.approx((17.0, -13.2727, 3.0), abs=1e-4)
    assert logic_bench.offset_middles(table, 0)[2] == pytest.approx(20.0)


def test_deadband_table_has_six_codes_of_split():
    table = linktable.read(logic_bench.CASES / "logic_deadband.table")
    assert [split / step for split, step in zip(table.split_mv, table.ofs_step_mv)] == pytest.approx([6.0] * 3)


def test_offset_checks_catch_a_far_code_and_minus_zero(normal):
    values = dict(logic_bench.parse_report(REPORT).values, ofse=0x40, ofso=69, ofsr=9)
    check = logic_bench.Checks("normal")
    assert logic_bench.check_offset_codes(check, normal, logic_bench.Report(values)) == [0, -5, 9]
    assert len(check.failed) == 3
    assert "OFSE against its middle 4.00 is 0" in check.failed[0]
    assert "OFSE written as -0" in check.failed[1]
    assert "OFSR against its middle 6.64 is 9" in check.failed[2]


def test_close_candidates_are_refused():
    table = linktable.read(logic_bench.CASES / "logic_normal.table")
    table.cursors[15] = table.cursors[11]
    with pytest.raises(BenchError, match="within a code"):
        logic_bench.widest_candidate(table)


def test_untrimmable_table_has_no_known_code():
    table = linktable.read(logic_bench.CASES / "logic_untrim_high.table")
    with pytest.raises(BenchError, match="never reads 0"):
        logic_bench.first_zero(table)


# -----------------------------------------------------------------------------
# harness runs
# -----------------------------------------------------------------------------

def test_missing_harness(tmp_path):
    with pytest.raises(BenchError, match="no harness"):
        logic_bench.run_harness(tmp_path / "none", tmp_path, "table", 1)


def test_failing_harness(tmp_path):
    harness = fake_harness(tmp_path, REPORT, code=1)
    with pytest.raises(BenchError, match="exited with 1: stopped"):
        logic_bench.run_harness(harness, tmp_path, "table", 1)


def test_harness_past_its_limit_is_a_failed_check(tmp_path):
    harness = fake_harness(tmp_path, "", code=3)
    with pytest.raises(logic_bench.NoReturn, match="did not return within 400000"):
        logic_bench.run_harness(harness, tmp_path, "table", 1)
    failed, _, timeout, broken, figures = logic_bench.run_cases(harness, tmp_path)
    assert len(failed) == 12 and broken == [] and timeout == 0 and figures == {}


def test_untrimmable_case_on_a_fake_harness(tmp_path):
    harness = fake_harness(tmp_path, REPORT)
    failed, _, timed_out = logic_bench.case_untrimmable(harness, tmp_path, "high", 63)
    assert failed == [] and timed_out

    harness = fake_harness(tmp_path, REPORT.replace("status = 16386", "status = 16385").replace("trim = 63", "trim = 40"))
    failed, _, timed_out = logic_bench.case_untrimmable(harness, tmp_path, "high", 63)
    assert not timed_out
    assert failed == ["untrimmable_high: STATUS is 16385, expected 16386",
                      "untrimmable_high: TRIM is 40, expected 63"]


def test_case_that_cannot_run_is_counted(tmp_path):
    failed, _, timeout, broken, _ = logic_bench.run_cases(tmp_path / "none", tmp_path)
    assert failed == [] and timeout == 0
    assert len(broken) == 12
    assert all("could not run (no harness" in line for line in broken)


def test_build_failure_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "BUILD", ("false",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert "harness build failed" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# bit model and C++ table reader, built without the RTL
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def unit():
    subprocess.run(["make", "-s", "-f", "harness/harness.mk", "harness-unit"], cwd=ROOT, check=True)
    return UNIT


def test_bit_model_known_answers(unit):
    result = subprocess.run([str(unit)], capture_output=True, text=True)
    assert result.stdout.strip().splitlines()[-1] == "failures = 0", result.stdout
    assert result.returncode == 0


def test_cpp_reader_reads_committed_table(unit):
    result = subprocess.run([str(unit), "read", str(logic_bench.CASES / "logic_normal.table")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split() == ["trim_only", "=", "0", "cmp_either", "=", "0", "cursors", "=", "16",
                                     "latency_words", "=", "6", "main_mv", "=", "120"]


def test_cpp_reader_reads_trim_table(unit, tmp_path):
    table = linktable.TrimTable(corner="tt", source="schematic", trim_settle_words=1,
                                cmp=[1] * 20 + [linktable.EITHER] + [0] * 43)
    linktable.write(tmp_path / "trim.table", table)
    result = subprocess.run([str(unit), "read", str(tmp_path / "trim.table")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.split() == ["trim_only", "=", "1", "cmp_either", "=", "1", "cursors", "=", "0"]

    path = tmp_path / "bad.table"
    path.write_text((tmp_path / "trim.table").read_text() + "cursors 3 0 1.0\n")
    result = subprocess.run([str(unit), "read", str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "'cursors' has no place in a trim table" in result.stdout


@pytest.mark.parametrize("keyword, line, message", [
    ("noise_mv", "noise_mv 1.5mV", "not a number"),
    ("latency_words", "latency_words 6.0", "not an integer"),
    ("latency_words", None, "missing latency_words"),
    ("cmp", "cmp " + " ".join(["2"] * 64), "other than 0, 1 and x"),
    ("dlev_mv", "dlev_mv " + " ".join(["1.0"] * 63), "64 values, got 63"),
    ("settled_frac", "settled_frac 0.9 0.95", "one value, got 2"),
    ("source", "source guess", "none of"),
    ("offset_mv", "offset_mv 1.0 2.0", "'offset_mv' takes 3 values"),
    ("split_mv", None, "missing split_mv"),
    ("split_mv", "split_mv 1.0 -0.5 0.0", "split_mv holds a negative value"),
    ("ofs_step_mv", "ofs_step_mv 1.0 0.0 1.0", "ofs_step_mv holds a value not above 0"),
])
def test_cpp_reader_refuses_what_python_refuses(unit, tmp_path, keyword, line, message):
    path = tmp_path / "bad.table"
    lines = (logic_bench.CASES / "logic_normal.table").read_text().splitlines()
    lines = [line if text.split()[:1] == [keyword] else text for text in lines]
    path.write_text("\n".join(text for text in lines if text is not None) + "\n")

    with pytest.raises(linktable.LinkTableError, match=message):
        linktable.read(path)
    result = subprocess.run([str(unit), "read", str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stdout


@pytest.mark.parametrize("extra, message", [
    ("noise_mv 2.0", "given twice"),
    ("offset_mv 1.0 2.0 3.0", "given twice"),
    ("offset_code 2.0", "unknown keyword"),
    ("cursors 11 1 1.0 2.0", "GHF 11 given twice"),
])
def test_cpp_reader_refuses_extra_lines(unit, tmp_path, extra, message):
    path = tmp_path / "bad.table"
    path.write_text((logic_bench.CASES / "logic_normal.table").read_text() + extra + "\n")
    result = subprocess.run([str(unit), "read", str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stdout


# -----------------------------------------------------------------------------
# firmware against a scripted register bus
# -----------------------------------------------------------------------------

def test_firmware_error_codes():
    subprocess.run(["make", "-s", "-f", "harness/harness.mk", "fw-unit"], cwd=ROOT, check=True)
    result = subprocess.run([str(ROOT / "build" / "logic" / "fw_unit")], capture_output=True, text=True)
    assert result.stdout.strip().splitlines()[-1] == "failures = 0", result.stdout
    assert result.returncode == 0


# -----------------------------------------------------------------------------
# trim engine alone on a trim table
# -----------------------------------------------------------------------------
def run_trim(tmp_path, cmp, seed, run="trim"):
    table = linktable.TrimTable(corner="tt", source="cases", trim_settle_words=1, cmp=cmp)
    linktable.write(tmp_path / "trim.table", table)
    return subprocess.run([str(logic_bench.HARNESS), "--table", str(tmp_path / "trim.table"), "--seed", str(seed),
                           "--run", run], capture_output=True, text=True)


def test_trim_run_ends_at_the_trip_code(tmp_path):
    result = run_trim(tmp_path, [1] * 21 + [0] * 43, 1)
    report = logic_bench.parse_report(result.stdout)
    assert result.returncode == 0 and report["fw_status"] == 0 and report["trim"] == 21


def test_trim_run_draws_a_metastable_trip_code(tmp_path):
    ends = set()
    for seed in range(1, 9):
        result = run_trim(tmp_path, [1] * 21 + [linktable.EITHER] + [0] * 42, seed)
        report = logic_bench.parse_report(result.stdout)
        assert result.returncode == 0 and report["fw_status"] == 0
        ends.add(report["trim"])
    assert ends == {21, 22}


def test_trim_table_runs_the_trim_engine_only(tmp_path):
    result = run_trim(tmp_path, [1] * 21 + [0] * 43, 1, run="train")
    assert result.returncode == 1
    assert "a trim table runs --run trim only" in result.stderr
