# =============================================================================
# test_offset.py    offset calibration: engine walk, thresholds, parsing
# =============================================================================
import pytest

from lairrx import decks, offset, waveform

# -----------------------------------------------------------------------------
# Sign-magnitude codes
# -----------------------------------------------------------------------------
def test_offset_register_round_trip():
    assert decks.offset_register(5) == 5
    assert decks.offset_register(-5) == 64 + 5
    assert decks.offset_register(-63) == 127
    assert decks.offset_register(0) == 0
    for value in range(-63, 64):
        assert decks.offset_value(decks.offset_register(value)) == value
    assert decks.offset_value(64) == 0                 # negative zero reads 0


def test_offset_register_refuses_out_of_range():
    with pytest.raises(ValueError):
        decks.offset_register(64)
    with pytest.raises(ValueError):
        decks.offset_value(128)


# -----------------------------------------------------------------------------
# Engine walk
# -----------------------------------------------------------------------------
def test_walk_from_a_decided_one_finds_the_held_one_edge_first():
    # down from a 1 to the first 0 at -9, then up to the first 1 at -4
    assert offset.walk_edges(True, -9, -4) == (-4, -9)


def test_walk_from_a_decided_zero_finds_the_held_zero_edge_first():
    assert offset.walk_edges(False, 7, 2) == (7, 2)


def test_edge_times_alternate_between_halves():
    assert offset.edge_time(1) - offset.edge_time(0) == pytest.approx(offset.PERIOD)
    assert offset.edge_time(0, falling=True) - offset.edge_time(0) == pytest.approx(offset.PERIOD / 2)


def test_engine_lines_step_toward_the_side_shown_and_stop_at_the_mean():
    text = "\n".join(offset.engine_lines("e", "v(xdfe.emp) - v(xdfe.emn)"))
    assert "let e_code = e_code + 1 - 2 * high" in text
    assert "let e_code = floor((e_first + e_code + 1) / 2)" in text
    # ngspice's let reads > and < as redirection, so no comparison may use them
    assert ">" not in text.replace("->", "") and "<" not in text


# -----------------------------------------------------------------------------
# Engine rule and thresholds
# -----------------------------------------------------------------------------
def test_engine_code_is_the_mean_rounded_half_up():
    assert offset.engine_code(5, 1) == 3
    assert offset.engine_code(4, 1) == 3
    assert offset.engine_code(-1, -4) == -2
    assert offset.engine_code(1, 4) == offset.engine_code(4, 1)


def test_engine_code_ends_within_one_code_of_a_dead_band_middle():
    # a six-code band centred on -10
    assert abs(offset.engine_code(-7, -13) - (-10)) <= 1


def test_thresholds_straddle_zero_after_calibration():
    after_zero, after_one = offset.thresholds(6, 0, offset.engine_code(6, 0), 1.0)
    assert after_zero == pytest.approx(2.5) and after_one == pytest.approx(-2.5)
    # unequal step: the factor shows
    after_zero, after_one = offset.thresholds(6, 1, 4, 2.0)
    assert after_zero == pytest.approx(3.0) and after_one == pytest.approx(-5.0)


def test_before_calibration_gives_offset_and_split():
    offset_mv, split_mv = offset.before_calibration(12, 6, 0.9)
    assert offset_mv == pytest.approx(8.1) and split_mv == pytest.approx(4.5)
    offset_mv, split_mv = offset.before_calibration(-6, -12, 0.9)
    assert offset_mv == pytest.approx(-8.1) and split_mv == pytest.approx(4.5)


def test_farthest_keeps_the_sign_in_both_orders():
    assert offset.farthest([1.0, -3.0, 2.0]) == -3.0
    assert offset.farthest([-3.0, 4.0]) == 4.0
    assert offset.farthest([4.0, -3.0]) == 4.0
    with pytest.raises(offset.OffsetError):
        offset.farthest([])


# -----------------------------------------------------------------------------
# Parsing the deck's values
# -----------------------------------------------------------------------------
LOG = """
walk_e_code = {code_even}
walk_e_first = {first_even}
walk_e_second = {second_even}
walk_e_start = {start_even}
walk_e_done = 1
walk_e_steps = 12
walk_o_code = {code_odd}
walk_o_first = {first_odd}
walk_o_second = {second_odd}
walk_o_start = {start_odd}
walk_o_done = {done_odd}
walk_o_steps = 9
walk_r_code = {code_error}
walk_r_first = 10
walk_r_second = 8
walk_r_start = 0
walk_r_done = 1
walk_r_steps = 14
data_top_even = 0.060
data_top_odd = 0.058
data_top_error = 0.030
data_bottom_even = -0.060
data_bottom_odd = -0.058
data_bottom_error = -0.030
error_top_even = 0.0
error_top_odd = 0.0
error_top_error = 0.025
error_bottom_even = 0.0
error_bottom_odd = 0.0
error_bottom_error = -0.025
chain_even_3 = 0.0010
chain_odd_3 = -0.0020
chain_even_7 = 0.0015
chain_odd_7 = -0.0020
chain_even_11 = 0.0020
chain_odd_11 = -0.0010
chain_even_15 = 0.0030
chain_odd_15 = -0.0020
"""


def log_text(**changes):
    # even walks up from a 0 (6, then 1); odd walks down from a 1 (-5, then -2)
    fields = {"code_even": 4, "first_even": 6, "second_even": 1, "start_even": 0,
              "code_odd": -3, "first_odd": -5, "second_odd": -2, "start_odd": 1, "done_odd": 1,
              "code_error": 9}
    fields.update(changes)
    return LOG.format(**fields)


def test_reduce_known_answer():
    result = offset.reduce(waveform.read_ngspice_values(log_text()))
    step_even = 120.0 / 126
    assert result["steps_mv"]["even"] == pytest.approx(step_even)
    assert result["steps_mv"]["odd"] == pytest.approx(116.0 / 126)
    # error stage gain 0.5 from the summer output, so 50 mV of swing referred
    assert result["error_gain"] == pytest.approx(0.5)
    assert result["steps_mv"]["error"] == pytest.approx(100.0 / 126)
    assert result["ranges_mv"]["error"] == pytest.approx(50.0)
    assert result["codes"] == {"even": 4, "odd": -3, "error": 9}
    assert result["edges"]["odd"] == (-2, -5)
    assert result["split_mv"]["even"] == pytest.approx(4 * step_even)
    assert result["offset_mv"]["even"] == pytest.approx(3.5 * step_even)
    # the error offset is given with every code at 0, so the even code's share is added
    assert result["offset_mv"]["error"] == pytest.approx(9 * 100.0 / 126 + 4 * step_even)
    table = result["thresholds_mv"]["even"]
    assert table[3] == pytest.approx((1.5 * step_even, -2.5 * step_even))
    # the chain's offset rises by 2 mV at GHF 15, so the thresholds fall by as much
    assert table[15][0] == pytest.approx(1.5 * step_even - 2.0)
    odd = result["thresholds_mv"]["odd"][11]
    assert odd[0] == pytest.approx(0.5 * 116.0 / 126 - 1.0)
    assert result["ghf_shift_mv"] == pytest.approx({"even": 2.0, "odd": 1.0})


def test_figures_take_the_worst_threshold_and_step():
    result = offset.reduce(waveform.read_ngspice_values(log_text()))
    out = offset.figures(result)
    step_even = 120.0 / 126
    assert out["decision_even_mv"] == pytest.approx(-2.5 * step_even - 2.0)
    assert out["ofs_step_mv"] == pytest.approx(step_even)
    assert out["ofs_range_mv"] == pytest.approx(50.0)


def test_reduce_refuses_a_code_other_than_the_edges_give():
    with pytest.raises(offset.OffsetError):
        offset.reduce(waveform.read_ngspice_values(log_text(code_even=3)))


def test_reduce_refuses_a_decision_that_never_changed_twice():
    with pytest.raises(offset.OffsetError):
        offset.reduce(waveform.read_ngspice_values(log_text(done_odd=0)))


def test_reduce_refuses_a_missing_value():
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith("chain_odd_7"))
    with pytest.raises(offset.OffsetError):
        offset.reduce(waveform.read_ngspice_values(text))


def test_garbled_value_fails_to_parse():
    with pytest.raises(waveform.WaveformError):
        waveform.read_ngspice_values(log_text(first_even="nan(x)"))
