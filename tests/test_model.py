# =============================================================================
# test_model.py    pulse response, DFE and statistical eye
# =============================================================================

import numpy as np
import pytest

from lairrx.measure import inner_eye_height
from lairrx.model import (choose_codes, cursors, dfe_output, eye_phase, h1_ratio, jitter_slope, lms_codes,
                          peak_distortion_phase, pulse_response, q_factor, statistical_eye,
                          statistical_opening)
from lairrx.prbs import prbs7

UI = 62.5e-12
RISE = 25e-12
PS = 1e-12
NOISE_AT_1E12 = 2 * q_factor(1e-12) * 1.5


def single_pole_pulse(t, tau, amplitude=1.0):
    """Exact response of exp(-t/tau) to the bit: linear edges of RISE, width UI."""
    def ramp_response(x):
        x = np.maximum(x, 0.0)
        return x - tau * (1.0 - np.exp(-x / tau))
    edges = ramp_response(t) - ramp_response(t - RISE) - ramp_response(t - UI) + ramp_response(t - UI - RISE)
    return amplitude * edges / RISE


def grid(top=256e9, step=10e6, start=0.0):
    return np.arange(start, top + step / 2, step)


# -----------------------------------------------------------------------------
# pulse response
# -----------------------------------------------------------------------------

def test_ideal_channel_gives_the_bit():
    f = grid()
    t, p = pulse_response(f, np.ones(f.size), UI, 32, 128, RISE, amplitude=400.0)
    values, main = cursors(t, p, UI, peak_distortion_phase(t, p, UI))
    assert main == 2 and values.size == 23
    assert values[main] == pytest.approx(400.0, rel=2e-3)
    assert np.abs(np.delete(values, main)).max() < 0.5


def test_delay_moves_the_pulse_later():
    delay = 1.23e-9
    f = grid(100e9)
    t, p = pulse_response(f, np.exp(-2j * np.pi * f * delay), UI, 32, 128, RISE, amplitude=400.0)
    middle = delay + (UI + RISE) / 2
    values, main = cursors(t, p, UI, middle)
    assert values[main] == pytest.approx(400.0, rel=5e-3)
    assert np.abs(np.delete(values, main)).max() < 2.0
    assert delay + RISE <= peak_distortion_phase(t, p, UI) <= delay + UI


def test_single_pole_matches_its_exponential():
    tau = 1 / (2 * np.pi * 4e9)
    f = grid()
    t, p = pulse_response(f, 1 / (1 + 1j * f / 4e9), UI, 32, 256, RISE)
    assert np.abs(p - single_pole_pulse(t, tau)).max() < 1e-3

    phase = peak_distortion_phase(t, p, UI)
    values, main = cursors(t, p, UI, phase)
    assert values == pytest.approx(single_pole_pulse(phase + np.arange(-2, 21) * UI, tau), abs=1e-3)
    tail = values[main + 2 : main + 6]
    assert tail[1:] / tail[:-1] == pytest.approx(np.exp(-UI / tau), rel=1e-3)


def test_coupling_zero_at_dc_is_not_spread_over_the_record():
    # 100 nF into 100 ohm puts the coupling corner at 16 kHz, far below the FFT step
    f = grid()
    low_pass = 1 / (1 + 1j * f / 4e9)
    coupling = 1j * f / 16e3 / (1 + 1j * f / 16e3)
    t, direct = pulse_response(f, low_pass, UI, 32, 128, RISE)
    _, coupled = pulse_response(f, low_pass * coupling, UI, 32, 128, RISE)
    assert coupled[0] == pytest.approx(0.0, abs=1e-4)
    assert np.abs(coupled - direct).max() < 1e-4


def test_inverting_chain_with_a_sparse_low_end():
    delay = 0.8e-9
    f = grid(100e9, step=25e6, start=500e6)
    h = -np.exp(-2j * np.pi * f * delay)
    t, p = pulse_response(f, h, UI, 32, 128, RISE, amplitude=1.0)
    values, main = cursors(t, p, UI, delay + (UI + RISE) / 2)
    assert values[main] == pytest.approx(-1.0, rel=5e-3)
    assert np.abs(np.delete(values, main)).max() < 0.01


def test_short_response_fails():
    f = grid(10e9)
    with pytest.raises(ValueError, match="bit rate"):
        pulse_response(f, np.ones(f.size), UI, 32, 128, RISE)


def test_unordered_frequency_fails():
    f = grid(40e9)[::-1]
    with pytest.raises(ValueError, match="increase"):
        pulse_response(f, np.ones(f.size), UI, 32, 128, RISE)


# -----------------------------------------------------------------------------
# cursors and phase
# -----------------------------------------------------------------------------

def record(points_ps, values, n_ui=32, samples_per_ui=32):
    t = np.arange(n_ui * samples_per_ui) * UI / samples_per_ui
    return t, np.interp(t, np.array(points_ps) * PS, values)


def test_cursors_interpolate_and_wrap():
    # the record is 2000 ps, so the pre-cursors at -12.5 and -75 ps read 1987.5 and 1925 ps
    t, p = record([0, 100, 300, 1800, 2000], [0.0, 1.0, 0.0, 0.0, 1.0])
    values, main = cursors(t, p, UI, 50 * PS)
    assert main == 2
    assert values[:4] == pytest.approx([0.625, 0.9375, 0.5, 0.9375])


def test_best_phase_leaves_h1_to_the_dfe():
    # flat-topped main cursor with a large h1 that only a later phase would shrink
    t, p = record([0, 70, 100, 130, 162.5, 177.5, 192.5, 1000],
                  [0, 0, 1.0, 0.97, 0.5, 0.5, 0.0, 0.0])
    assert peak_distortion_phase(t, p, UI) == pytest.approx(100 * PS, abs=2 * UI / 32)


def test_jitter_slope_is_root_sum_square():
    # 5 mV/ps rising through the main cursor, -5 mV/ps falling through h1
    t, p = record([0, 90, 110, 152.5, 172.5, 1000], [0, 0, 100.0, 100.0, 0, 0])
    assert jitter_slope(t, p, UI, 100 * PS) == pytest.approx(5 * np.sqrt(2), rel=1e-6)


def test_h1_ratio():
    assert h1_ratio(np.array([1.0, -2.0, 150.0, 45.0, 5.0]), 2) == pytest.approx(0.3)


# -----------------------------------------------------------------------------
# DFE
# -----------------------------------------------------------------------------

def test_settled_dfe_removes_h1_exactly():
    bits = prbs7(127)
    values = np.array([0.0, 0.0, 100.0, 30.0, 0.0])
    y = dfe_output(bits, values, h1_mv=30.0, settled_frac=1.0)
    assert np.array_equal(y, 100.0 * (2.0 * bits - 1))


def test_half_settled_step_leaves_d_k_minus_3():
    # y[k] = 100 d[k] - 30 d[k-1] - 10 d[k-3], worked by hand around the wrap
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1])
    y = dfe_output(bits, np.array([0.0, 0.0, 100.0]), h1_mv=40.0, settled_frac=0.75)
    assert y == pytest.approx([60, -120, -80, 120, 80, 80, -140, 120])
    # d[k-2] in place of d[k-3] would give 80 at bit 0


def test_half_settled_residual_on_prbs():
    bits = prbs7(254)
    d = 2.0 * bits - 1
    y = dfe_output(bits, np.array([0.0, 0.0, 100.0, 30.0]), h1_mv=30.0, settled_frac=0.5)
    assert y == pytest.approx(100 * d + 15 * np.roll(d, 1) - 15 * np.roll(d, 3))
    assert not np.allclose(y, 100 * d + 15 * np.roll(d, 1) - 15 * np.roll(d, 2))


def test_cursor_order_post_and_pre():
    bits = prbs7(127)
    d = 2.0 * bits - 1
    y = dfe_output(bits, np.array([0.0, 7.0, 100.0, 30.0]), h1_mv=0.0, settled_frac=1.0)
    assert y == pytest.approx(100 * d + 30 * np.roll(d, 1) + 7 * np.roll(d, -1))


# -----------------------------------------------------------------------------
# statistical eye
# -----------------------------------------------------------------------------

def test_q_at_1e12():
    assert q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_clean_pulse_opening():
    # levels of +-a give a full eye of 2a before noise
    values = np.array([0.0, 0.0, 150.0, 0.0, 0.0])
    opening = statistical_eye(values, 2, 0.0, 1.0, rj_rms_ps=0.0)
    assert opening == pytest.approx(300.0 - 2 * 7.034 * 1.5, abs=0.01)


def test_opening_with_residual_isi():
    # r1 = 30 - 0.8 x 30, r3 = -0.2 x 30, so the ISI is 4 + 6 + 5 + 6 = 21 mV
    values = np.array([0.0, 4.0, 100.0, 30.0, -5.0])
    opening = statistical_eye(values, 2, 30.0, 0.8, rj_rms_ps=0.0)
    assert opening == pytest.approx(2 * (100 - 21) - NOISE_AT_1E12)


def test_jitter_adds_in_quadrature():
    values = np.array([0.0, 0.0, 150.0])
    opening = statistical_eye(values, 2, 0.0, 1.0, rj_rms_ps=0.5, slope_mv_per_ps=3.0)
    assert opening == pytest.approx(300 - 2 * q_factor(1e-12) * np.hypot(1.5, 1.5))


def test_closed_eye_is_negative():
    values = np.array([30.0, -40.0, 100.0, 60.0, 20.0])
    assert statistical_eye(values, 2, 0.0, 1.0, rj_rms_ps=0.0) < 0


def test_jitter_without_slope_fails():
    with pytest.raises(ValueError, match="slope"):
        statistical_eye(np.array([0.0, 0.0, 150.0]), 2, 0.0, 1.0)


def test_worst_case_matches_the_prbs7_inner_eye():
    # PRBS7 holds every pattern of the five bits that these cursors span
    values = np.array([0.0, -3.0, 100.0, 20.0, -8.0, 5.0])
    bits = prbs7(127)
    y = dfe_output(bits, values, 20.0, 0.9)
    worst = statistical_eye(values, 2, 20.0, 0.9, noise_rms_mv=0.0, rj_rms_ps=0.0)
    assert inner_eye_height(y, bits) == pytest.approx(worst)


# -----------------------------------------------------------------------------
# code choice
# -----------------------------------------------------------------------------

CANDIDATES = {
    "a": np.array([0.0, 8.0, 152.0, 44.0, 10.0]),   # opening 2 (152 - 18)
    "b": np.array([0.0, 2.0, 130.0, 30.0, 2.0]),    # opening 2 (130 - 4)
    "c": np.array([0.0, 15.0, 170.0, 60.0, 30.0]),  # opening 2 (170 - 45)
}


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"], ["b", "a", "c"]])
def test_widest_ctle_code_in_any_order(order):
    candidates = {code: CANDIDATES[code] for code in order}
    slopes = {code: 2.0 for code in order}
    codes = choose_codes(candidates, 2, 2.0, 5.0, 1.0, slopes_mv_per_ps=slopes)
    assert codes["ctle"] == "a"
    assert (codes["h1"], codes["dlev"]) == (22, 30)
    assert codes["opening_mv"] == pytest.approx(2 * (152 - 18) - 2 * q_factor(1e-12) * np.hypot(1.5, 1.0))
    assert codes["h1_ratio"] == pytest.approx(44 / 152)


def test_measured_dac_levels():
    h1_levels = 1.5 * np.arange(64)
    codes = choose_codes({"a": CANDIDATES["a"]}, 2, h1_levels, 5.0, 1.0, rj_rms_ps=0.0)
    assert codes["h1"] == 29
    assert codes["h1_mv"] == pytest.approx(43.5)


def test_no_candidate_fails():
    with pytest.raises(ValueError, match="no CTLE code"):
        choose_codes({}, 2, 2.0, 5.0, 1.0)


# -----------------------------------------------------------------------------
# sampling phase by the trained eye
# -----------------------------------------------------------------------------
H1_STEP = 120.0 / 63
DLEV_STEP = 300.0 / 63


def choose_phase(t, p, settled_frac=1.0):
    return eye_phase(t, p, UI, H1_STEP, DLEV_STEP, settled_frac, post=8)


def test_a_symmetric_pulse_is_sampled_at_its_peak():
    t, p = record([0, 500, 560, 620, 1000], [0, 0, 200.0, 0, 0], samples_per_ui=64)
    choice = choose_phase(t, p)
    assert choice["phase"] == pytest.approx(560 * PS, abs=1.5 * PS)
    assert not choice["closed"] and choice["opening_mv"] > 300.0


def test_a_cancelled_h1_moves_the_phase_past_the_peak_distortion_rule():
    # The main lobe climbs slower than h2 from 100 ps, so the peak-distortion
    # rule stops there, where h1 still falls steeply. The DFE takes h1 out at
    # any phase, and from 110 ps h1 is flat and its jitter gone.
    t, p = record([0, 80, 100, 140, 162.5, 172.5, 202.5, 225, 265, 285, 1000],
                  [0, 0, 150.0, 186.0, 110.0, 60.0, 60.0, 20.0, 60.0, 0.0, 0.0], samples_per_ui=64)
    early = peak_distortion_phase(t, p, UI, post=8)
    choice = choose_phase(t, p)
    values, main = cursors(t, p, UI, early, post=8)
    h1_code, _ = lms_codes(values, main, H1_STEP * np.arange(64), DLEV_STEP * np.arange(64), 1.0)
    at_early = statistical_opening(values, main, H1_STEP * h1_code, 1.0,
                                   slope_mv_per_ps=jitter_slope(t, p, UI, early))
    assert early == pytest.approx(100 * PS, abs=2 * PS)
    assert choice["phase"] > early + 8 * PS
    assert choice["opening_mv"] > at_early + 10.0


def test_the_settled_fraction_sets_the_trained_h1():
    values = np.array([0.0, 0.0, 200.0, 57.0, 0.0])
    h1, dlev = lms_codes(values, 2, H1_STEP * np.arange(64), DLEV_STEP * np.arange(64), 0.95)
    assert h1 == round(60.0 / H1_STEP) and dlev == round(200.0 / DLEV_STEP)
    h1, _ = lms_codes(values, 2, H1_STEP * np.arange(64), DLEV_STEP * np.arange(64), 0.0)
    assert h1 == 63


def test_a_closed_eye_is_reported_closed():
    # ISI larger than the main cursor on every cursor the DFE cannot reach
    t, p = record([0, 100, 162.5, 225, 287.5, 350, 412.5, 475, 1000],
                  [0, 100.0, 90.0, 80.0, 70.0, 60.0, 50.0, 40.0, 0.0])
    choice = choose_phase(t, p)
    assert choice["closed"] and choice["opening_mv"] < 0
    assert choice["openings_mv"].max() == choice["opening_mv"]


def test_the_best_step_is_searched_again_in_tenths():
    t, p = record([0, 500, 560, 620, 1000], [0, 0, 200.0, 0, 0], samples_per_ui=64)
    choice = choose_phase(t, p)
    assert np.all(np.diff(choice["phases"]) >= 0)
    assert choice["opening_mv"] == choice["openings_mv"].max()
    steps = np.diff(choice["phases"])
    assert steps[steps > 0].min() == pytest.approx(0.1 * PS, rel=1e-3)
