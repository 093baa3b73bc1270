# =============================================================================
# test_train.py    train bench: link table, harness, trained figures, trace
# =============================================================================
import stat
from pathlib import Path

import numpy as np
import pytest

from lairrx import decks, linktable, train, traceplot
from lairrx.spice import Corner

HARNESS_OUTPUT = """harness: table tt, seed 1
fw_status = 0
word_clocks = 52113
trim = 27
ghf = 11
glf = 7
h1 = 19
dlev = 41
ofse = 3
ofso = 66
ofsr = 0
ctle_edge0 = 12
"""


@pytest.fixture
def corner(tmp_path):
    return Corner(name="tt", header=Path("/kit/header.spice"), netlist=Path("/kit/cells.spice"),
                  vdd=2.5, vdd_cmos=1.2, temp=27.0, folder=tmp_path)


def fake_harness(folder, text, status=0):
    """A stand-in harness executable that prints text and exits with status."""
    path = folder / "harness"
    body = text.replace("'", "'\\''")
    path.write_text(f"#!/bin/sh\nprintf '%s' '{body}'\nexit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def measured(settled=0.93, codes=range(64)):
    levels = np.arange(64, dtype=float)
    term = {"cmp": [1] * 30 + [0] * 34,
            "term_p_ohm": {code: 40.0 + 0.5 * levels[code] for code in codes},
            "term_n_ohm": {code: 60.0 - 0.25 * levels[code] for code in codes},
            "rl_min_db": {code: 5.0 + 0.1 * levels[code] for code in codes},
            "settle_ns": 131.0, "code_settle_ns": 7.0, "located_trip": 30, "window_start": 27,
            "metastable": [], "resolve_ns": 0.9, "cpu_s": 40.0}
    return {"term": term, "dfe": {"settled_frac": settled},
            "dac": {"h1_mv": 1.9 * levels, "dlev_mv": 4.7 * levels, "settle_s": 7e-9,
                    "preamp_gain": 1.15}}


def pulses():
    return {code: {"main": 2, "cursors": np.array([1.0, -2.0, 150.0 + code, 45.0, 5.0]),
                   "phase": 3.7e-9 + code * 1e-12, "slope": 3.0, "phase_opening_mv": -12.0 if code == 3 else 250.0 - code,
                   "closed": code == 3, "phase_h1": 24, "phase_dlev": 33, "peak_distortion_phase": 3.69e-9}
            for code in (3, 7, 11, 15)}


# -----------------------------------------------------------------------------
# Link table
# -----------------------------------------------------------------------------
def test_trim_code_is_where_the_comparator_first_falls():
    assert train.falling_code([1] * 27 + [0] * 37) == 27
    assert train.falling_code([0] * 3 + [1] * 30 + [0] * 31) == 33


def test_a_metastable_trip_code_is_where_the_trim_ends():
    assert train.falling_code([1] * 27 + [linktable.EITHER] + [0] * 36) == 27


def test_a_comparator_that_never_falls_leaves_the_reset_code():
    assert train.falling_code([1] * 64) == 32
    assert train.falling_code([0] * 64) == 32
    assert train.falling_code([0] * 10 + [1] * 54) == 32


def test_latency_counts_the_word_and_rounds_up():
    # 0 + 1.5 ns + 4 ns is 1.375 words; 10.7 + 5.5 ns is 4.05 words
    assert train.latency_words(0.0) == 2
    assert train.latency_words(10.7e-9) == 5
    assert train.latency_words(2.5e-9) == 2


def test_trim_settle_words_from_the_comparator_run():
    assert train.trim_settle_words({"code_settle_ns": 7.0, "settle_ns": 131.0}) == 2
    assert train.trim_settle_words({"code_settle_ns": 8.0, "settle_ns": 131.0}) == 2
    assert train.trim_settle_words({"code_settle_ns": 8.5, "settle_ns": 8.5}) == 3
    with pytest.raises(KeyError):
        train.trim_settle_words({"cmp": [1] * 64})


def test_link_table_round_trip(corner, tmp_path):
    table = train.link_table(corner, measured(), pulses())
    path = tmp_path / "link.table"
    linktable.write(path, table)
    back = linktable.read(path)
    assert back.latency_words == 4 and back.trim_settle_words == 2
    assert back.cmp[29] == 1 and back.cmp[30] == 0
    assert back.h1_mv[10] == pytest.approx(19.0) and back.dlev_mv[10] == pytest.approx(47.0)
    assert sorted(back.cursors) == [3, 7, 11, 15]
    assert back.cursors[11].values[2] == pytest.approx(161.0) and back.cursors[11].main == 2
    assert back.settled_frac == pytest.approx(0.93)


def test_a_settled_fraction_over_one_is_held_at_one(corner):
    assert train.link_table(corner, measured(settled=1.004), pulses()).settled_frac == 1.0


# -----------------------------------------------------------------------------
# Harness
# -----------------------------------------------------------------------------
def test_harness_lines_are_read():
    values = train.read_harness(HARNESS_OUTPUT)
    assert values == {"fw_status": 0, "word_clocks": 52113, "trim": 27, "ghf": 11, "glf": 7,
                      "h1": 19, "dlev": 41, "ofse": 3, "ofso": 66, "ofsr": 0}


@pytest.mark.parametrize("text, message", [
    (HARNESS_OUTPUT.replace("h1 = 19\n", ""), "no h1"),
    (HARNESS_OUTPUT.replace("dlev = 41", "dlev = 4x"), "not an integer"),
    (HARNESS_OUTPUT + "trim = 28\n", "twice"),
    ("", "no fw_status"),
])
def test_garbled_harness_output_fails(text, message):
    with pytest.raises(train.TrainingError, match=message):
        train.read_harness(text)


def test_a_failing_harness_run_fails(tmp_path):
    harness = fake_harness(tmp_path, "harness: cannot read the table\n", status=2)
    with pytest.raises(train.TrainingError, match="exited 2"):
        train.run_harness(tmp_path / "link.table", tmp_path / "trace.csv", harness=harness)


def test_a_missing_harness_fails(tmp_path):
    with pytest.raises(train.TrainingError, match="missing"):
        train.run_harness(tmp_path / "link.table", tmp_path / "trace.csv", harness=tmp_path / "none")


def test_training_off_the_measured_glf_fails():
    values = train.read_harness(HARNESS_OUTPUT.replace("glf = 7", "glf = 4"))
    with pytest.raises(train.TrainingError, match="GLF"):
        train.check_codes(values)


def test_a_code_outside_its_range_fails():
    values = train.read_harness(HARNESS_OUTPUT.replace("dlev = 41", "dlev = 64"))
    with pytest.raises(train.TrainingError, match="dlev 64"):
        train.check_codes(values)


# -----------------------------------------------------------------------------
# Trained figures
# -----------------------------------------------------------------------------
def test_term_figures_are_taken_at_the_trained_code():
    term = measured()["term"]
    assert train.trained_term(term, 27) == {"term_p_ohm": 53.5, "term_n_ohm": 53.25,
                                            "rl_min_db": pytest.approx(7.7)}
    assert train.trained_term(term, 3) == {"term_p_ohm": 41.5, "term_n_ohm": 59.25,
                                           "rl_min_db": pytest.approx(5.3)}


def test_a_trained_code_without_legs_fails():
    term = measured(codes=range(27, 34))["term"]
    assert train.trained_term(term, 33)["term_p_ohm"] == 56.5
    with pytest.raises(train.TrainingError, match="left TRIM 26, and the legs were measured at TRIM 27 to 33"):
        train.trained_term(term, 26)


def bench(monkeypatch, tmp_path, text, status=0):
    monkeypatch.setattr(train, "measure_blocks",
                        lambda corner, clock_path=True: {**measured(), "ac_codes": decks.Codes(trim=30),
                                                         "clock_path_s": 8e-12, "responses": {}})
    monkeypatch.setattr(train.linkmodel, "code_pulses", lambda responses, *dacs: pulses())
    monkeypatch.setattr(train, "HARNESS", fake_harness(tmp_path, text, status))
    monkeypatch.setattr(train.run_harness, "__defaults__",
                        (train.HARNESS, train.HARNESS_SEED, train.HARNESS_LIMIT, "train"))


def test_train_takes_the_codes_the_logic_found(corner, monkeypatch, tmp_path):
    bench(monkeypatch, tmp_path, HARNESS_OUTPUT)
    result = train.train(corner)
    assert (result.codes.trim, result.codes.ghf, result.codes.h1, result.codes.dlev) == (27, 11, 19, 41)
    assert [result.figures[f"{name}_code"] for name in ("ofse", "ofso", "ofsr")] == [3, -2, 0]
    assert result.h1_mv == pytest.approx(36.1)
    assert result.h1_ratio == pytest.approx(45.0 / 161.0)
    assert result.figures["term_p_ohm"] == 53.5 and result.figures["term_n_ohm"] == 53.25
    assert result.figures["word_clocks"] == 52113
    assert result.codes.phase_s == pytest.approx(3.711e-9)
    assert result.figures["sampling_phase_ps"] == pytest.approx(3711.0)
    assert result.figures["phase_opening_mv"] == 239.0
    assert result.closed == ["model eye closed at every phase for GHF 3: widest opening -12.0 mV at 3703.0 ps"]
    # residual 45 - 0.93 * 36.1 on d[k-1] and 0.07 * 36.1 on d[k-3] against a 161 mV main cursor;
    # the worst case is 2 (139.05 - 7.03 sigma) with sigma = hypot(1.5, 3 * 0.5)
    assert 248.2 < result.opening_mv < 252.0
    assert linktable.read(corner.folder / "link.table").corner == "tt"


def test_training_off_the_measured_ghf_codes_fails(corner, monkeypatch, tmp_path):
    bench(monkeypatch, tmp_path, HARNESS_OUTPUT.replace("ghf = 11", "ghf = 10"))
    with pytest.raises(train.TrainingError, match="GHF 10, where no cursors were measured"):
        train.train(corner)


def test_a_failing_harness_fails_the_bench(corner, monkeypatch, tmp_path):
    bench(monkeypatch, tmp_path, "verilator: assertion failed\n", status=3)
    with pytest.raises(train.TrainingError, match="exited 3"):
        train.train(corner)


def test_a_firmware_error_gives_figures_at_the_codes_left(corner, monkeypatch, tmp_path):
    bench(monkeypatch, tmp_path, HARNESS_OUTPUT.replace("fw_status = 0", "fw_status = 3"))
    result = train.train(corner)
    assert result.fw_status == 3 and result.figures["fw_status"] == 3
    assert "word_clocks" not in result.figures
    assert result.codes.h1 == 19 and "CTLE eye closed" in result.codes.source["h1"]
    assert 248.2 < result.figures["opening_mv"] < 252.0
    with pytest.raises(train.TrainingError, match="fw_status 3 .CTLE eye closed"):
        train.require_trained(result)


def test_a_trained_result_is_required_by_the_lane(corner, monkeypatch, tmp_path):
    bench(monkeypatch, tmp_path, HARNESS_OUTPUT)
    result = train.train(corner)
    assert train.require_trained(result) is result


# -----------------------------------------------------------------------------
# Mismatch sample
# -----------------------------------------------------------------------------
def test_a_sample_runs_the_trim_engine_on_its_own_decisions(corner, monkeypatch, tmp_path):
    term = {**measured(codes=range(27, 34))["term"], "cmp": [1] * 29 + [linktable.EITHER] + [0] * 34}
    monkeypatch.setattr(train.termination, "measure_termination", lambda corner: term)
    calls = []

    def harness(table_path, trace_path, run="train"):
        calls.append(run)
        table = linktable.read(table_path)
        assert isinstance(table, linktable.TrimTable) and table.cmp == term["cmp"]
        return train.read_harness(HARNESS_OUTPUT.replace("trim = 27", "trim = 30"))
    monkeypatch.setattr(train, "run_harness", harness)
    monkeypatch.setattr(train.blocks, "measure_ac", lambda *args: pytest.fail("a sample ran the AC"))
    figures = train.train_trim(corner)
    assert calls == ["trim"]
    assert figures["trim_code"] == 30 and figures["term_p_ohm"] == 55.0 and figures["term_n_ohm"] == 52.5
    assert figures["located_trip_code"] == 30 and figures["metastable_codes"] == 0
    assert "opening_mv" not in figures and "word_clocks" not in figures


def test_a_sample_trimmed_outside_its_legs_fails(corner, monkeypatch, tmp_path):
    term = measured(codes=range(27, 34))["term"]
    monkeypatch.setattr(train.termination, "measure_termination", lambda corner: term)
    monkeypatch.setattr(train, "run_harness",
                        lambda *args, **kwargs: train.read_harness(HARNESS_OUTPUT.replace("trim = 27", "trim = 63")))
    with pytest.raises(train.TrainingError, match="left TRIM 63"):
        train.train_trim(corner)


# -----------------------------------------------------------------------------
# Trace
# -----------------------------------------------------------------------------
TRACE = "word_clock,trim,ghf,glf,h1,dlev\n0,32,8,4,32,32\n40,31,8,4,32,32\n900,27,15,7,20,41\n"


def test_trace_is_read(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE)
    trace = traceplot.read_trace(path)
    assert list(trace["word_clock"]) == [0, 40, 900]
    assert list(trace["trim"]) == [32, 31, 27] and list(trace["ghf"]) == [8, 8, 15]


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("word_clock,trim,ghf,glf,h1,dlev\n", "no code change"),
    (TRACE + "950,27,15,7\n", "whole numbers"),
    (TRACE + "800,27,15,7,20,41\n", "backwards"),
    (TRACE + "950,64,15,7,20,41\n", "above 63"),
])
def test_garbled_trace_fails(tmp_path, text, message):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(traceplot.TraceError, match=message):
        traceplot.read_trace(path)


def test_trace_plot_is_written(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE)
    assert traceplot.main([str(path), str(tmp_path / "trace.png")]) == 0
    assert (tmp_path / "trace.png").stat().st_size > 1000
    assert traceplot.main([str(tmp_path / "none.csv"), str(tmp_path / "none.png")]) == 1
