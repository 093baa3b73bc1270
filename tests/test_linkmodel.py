# =============================================================================
# test_linkmodel.py    pulse responses, cursors and statistical opening
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from lairrx import linkmodel, model
from lairrx.model import isi_distribution, q_factor, statistical_eye, statistical_opening

UI = 62.5e-12
RISE = 25e-12
AMPLITUDE = 400.0            # mV, half the driver's swing
DELAY = 1.1e-9
DACS = (120.0 / 63, 300.0 / 63, 1.0)     # h1 and DLEV DAC steps (mV), settled fraction


def flat(freq):
    return np.ones(freq.shape, dtype=complex)


def delayed(freq):
    return np.exp(-2j * np.pi * freq * DELAY)


def response(gain=1.0, pole_hz=None, sign=1.0):
    """Pad, CTLE and summer responses whose product is a gain and an optional pole."""
    freq = np.logspace(7, np.log10(80e9), 200)
    chain = np.full(freq.shape, sign * gain, dtype=complex)
    if pole_hz:
        chain = chain / (1 + 1j * freq / pole_hz)
    return {"freq": freq, "pad": np.full(freq.shape, 0.5 + 0j), "ctle": chain / 0.5,
            "summer": np.ones(freq.shape, dtype=complex)}


def single_pole_pulse(t, tau, amplitude):
    def ramp(x):
        x = np.maximum(x, 0.0)
        return x - tau * (1.0 - np.exp(-x / tau))
    return amplitude * (ramp(t) - ramp(t - RISE) - ramp(t - UI) + ramp(t - UI - RISE)) / RISE


# -----------------------------------------------------------------------------
# Pulse responses
# -----------------------------------------------------------------------------
def test_chain_is_the_product_of_the_blocks_and_the_channel():
    freq = np.array([1e9, 2e9, 4e9])
    blocks = {"freq": np.array([1e9, 4e9]), "pad": np.array([0.5, 0.5]),
              "ctle": np.array([2.0, 2.0]), "summer": np.array([3.0, 3.0])}
    channel = np.array([0.5, 0.25j, -0.1])
    assert linkmodel.chain_response(freq, blocks, channel) == pytest.approx(3.0 * channel)


def test_a_flat_chain_gives_the_bit_as_main_cursor():
    (pulse,) = linkmodel.code_pulses({0: response()}, *DACS, s21=delayed).values()
    cursors, main = pulse["cursors"], pulse["main"]
    assert main == linkmodel.PRE and len(cursors) == linkmodel.PRE + linkmodel.POST + 1
    assert cursors[main] == pytest.approx(AMPLITUDE, rel=1e-2)
    assert np.abs(np.delete(cursors, main)).max() < 4.0
    assert DELAY + RISE <= pulse["phase"] <= DELAY + UI


def test_single_pole_cursors_and_gain():
    pole = 4e9
    (pulse,) = linkmodel.code_pulses({5: response(gain=0.5, pole_hz=pole)}, *DACS, s21=delayed).values()
    tau = 1 / (2 * np.pi * pole)
    instants = pulse["phase"] - DELAY + (np.arange(len(pulse["cursors"])) - pulse["main"]) * UI
    expected = single_pole_pulse(instants, tau, 0.5 * AMPLITUDE)
    assert pulse["cursors"] == pytest.approx(expected, abs=0.3)
    assert pulse["cursors"][pulse["main"] + 1] / pulse["cursors"][pulse["main"]] == pytest.approx(
        expected[pulse["main"] + 1] / expected[pulse["main"]], rel=0.01)


def test_each_code_keeps_its_own_response():
    pulses = linkmodel.code_pulses({3: response(gain=0.25), 11: response(gain=0.75)}, *DACS, s21=delayed)
    assert pulses[3]["cursors"][2] == pytest.approx(100.0, rel=1e-2)
    assert pulses[11]["cursors"][2] == pytest.approx(300.0, rel=1e-2)


def test_an_inverted_chain_fails():
    with pytest.raises(ValueError, match="positive peak"):
        linkmodel.code_pulses({0: response(sign=-1.0)}, *DACS, s21=delayed)


def test_no_response_fails():
    with pytest.raises(ValueError, match="no measured response"):
        linkmodel.code_pulses({}, *DACS, s21=delayed)


# -----------------------------------------------------------------------------
# Statistical opening
# -----------------------------------------------------------------------------
def cursors(*values, main=2):
    row = np.zeros(main + 6)
    row[main:main + len(values)] = values
    return row


def test_isi_distribution_of_two_cursors():
    levels, probability = isi_distribution([1.0, -2.5], 0.5)
    kept = probability > 0
    assert list(levels[kept]) == [-3.5, -1.5, 1.5, 3.5]
    assert probability[kept] == pytest.approx([0.25] * 4)


def test_isi_distribution_splits_between_grid_points():
    levels, probability = isi_distribution([0.25], 0.5)
    assert dict(zip(levels[probability > 0], probability[probability > 0])) == pytest.approx(
        {-0.5: 0.25, 0.0: 0.5, 0.5: 0.25})


def test_clean_cursor_opens_by_the_noise_alone():
    opening = statistical_opening(cursors(100.0), 2, 0.0, 1.0, noise_rms_mv=1.5, rj_rms_ps=0.0)
    assert opening == pytest.approx(2 * (100.0 - q_factor(1e-12) * 1.5), abs=0.01)


def test_one_residual_cursor_takes_half_the_tail():
    # P = 0.5 Phi((v - 80) / s) + 0.5 Phi((v - 120) / s); the first term alone holds 1e-12
    opening = statistical_opening(cursors(100.0, 0.0, 20.0), 2, 0.0, 1.0, noise_rms_mv=1.5,
                                  rj_rms_ps=0.0)
    assert opening == pytest.approx(2 * (80.0 - q_factor(2e-12) * 1.5), abs=0.01)


def test_sign_of_a_residual_does_not_matter_and_h1_is_cancelled():
    up = statistical_opening(cursors(100.0, 30.0, 20.0), 2, 30.0, 1.0, rj_rms_ps=0.0)
    down = statistical_opening(cursors(100.0, 30.0, -20.0), 2, 30.0, 1.0, rj_rms_ps=0.0)
    assert up == pytest.approx(down, abs=0.01)
    assert up == pytest.approx(2 * (80.0 - q_factor(2e-12) * 1.5), abs=0.01)


def test_unsettled_h1_lands_on_the_third_cursor():
    # f = 0.75 leaves 7.5 mV of h1 on d[k-1] undone and puts 7.5 mV on d[k-3]
    opening = statistical_opening(cursors(100.0, 30.0), 2, 30.0, 0.75, rj_rms_ps=0.0)
    worst = 100.0 - 7.5 - 7.5
    assert 2 * (worst - q_factor(1e-12) * 1.5) < opening < 2 * (100.0 - q_factor(1e-12) * 1.5)
    assert opening == pytest.approx(statistical_opening(cursors(100.0, 7.5, 0.0, -7.5), 2, 0.0, 1.0,
                                                        rj_rms_ps=0.0), abs=0.02)


def test_jitter_adds_to_the_noise():
    quiet = statistical_opening(cursors(100.0), 2, 0.0, 1.0, noise_rms_mv=1.5, rj_rms_ps=0.0)
    shaken = statistical_opening(cursors(100.0), 2, 0.0, 1.0, noise_rms_mv=1.5, rj_rms_ps=0.5,
                                 slope_mv_per_ps=4.0)
    assert quiet - shaken == pytest.approx(2 * q_factor(1e-12) * (np.hypot(1.5, 2.0) - 1.5), abs=0.01)


def test_statistical_opening_is_never_below_the_worst_case():
    rng = np.random.default_rng(7)
    row = cursors(120.0, *rng.normal(0.0, 6.0, 5))
    worst = statistical_eye(row, 2, 0.0, 1.0, rj_rms_ps=0.0)
    opening = statistical_opening(row, 2, 0.0, 1.0, rj_rms_ps=0.0)
    assert worst - 0.05 <= opening <= 2 * (120.0 - q_factor(1e-12) * 1.5)


def test_closed_eye_is_negative():
    assert statistical_opening(cursors(10.0, 0.0, 30.0), 2, 0.0, 1.0, rj_rms_ps=0.0) < 0


def test_statistical_opening_needs_noise_and_a_slope():
    with pytest.raises(ValueError, match="slope"):
        statistical_opening(cursors(100.0), 2, 0.0, 1.0, rj_rms_ps=0.5)
    with pytest.raises(ValueError, match="noise"):
        statistical_opening(cursors(100.0), 2, 0.0, 1.0, noise_rms_mv=0.0, rj_rms_ps=0.0)


# -----------------------------------------------------------------------------
# Model's own choice
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(3, 15), (15, 3)])
def test_build_model_takes_the_cleaner_code_in_any_order(order, monkeypatch):
    monkeypatch.setattr(linkmodel, "channel_s21", delayed)
    shapes = {3: response(pole_hz=3e9), 15: response(pole_hz=12e9)}
    _, choice = linkmodel.build_model({code: shapes[code] for code in order}, 2.0, 5.0, 1.0)
    assert choice["ctle"] == 15


# -----------------------------------------------------------------------------
# Sampling phase on a lossy channel
# -----------------------------------------------------------------------------
def lossy_record():
    """The 24 dB pulse of tests/cases on the model's record, zero beyond its stored window."""
    stored = np.loadtxt(Path(__file__).parent / "cases" / "lossy_pulse.txt")
    dt = UI / linkmodel.SAMPLES_PER_UI
    t = stored[0, 0] * 1e-12 + np.arange(linkmodel.SAMPLES_PER_UI * linkmodel.RECORD_UI) * dt
    p = np.zeros(t.size)
    p[: len(stored)] = stored[:, 1]
    return t, p


def test_a_lossy_channel_is_sampled_near_its_peak_not_on_the_baseline():
    t, p = lossy_record()
    peak = t[np.argmax(p)]
    near = np.abs(t - peak) < UI / 2
    k = np.arange(-2, 21)
    table = np.interp(t[near][:, None] + k * UI, t, p)
    distortion = table[:, 2] - (np.abs(table).sum(axis=1) - np.abs(table[:, 2]) - np.abs(table[:, 3]))
    assert distortion.max() < 0
    early = model.peak_distortion_phase(t, p, UI)
    assert abs(np.interp(early, t, p)) < 1.0

    choice = model.eye_phase(t, p, UI, *DACS, linkmodel.PRE, linkmodel.POST)
    assert abs(choice["phase"] - peak) < UI / 2
    assert np.interp(choice["phase"], t, p) > 0.9 * p.max()
    assert choice["closed"] and choice["opening_mv"] < 0
