# =============================================================================
# test_measure.py    known-answer tests of the lane measurements
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from lairrx.measure import (align_bits, count_errors, crossings, energy_per_bit_pj, inner_eye_height,
                            mean_level, mean_power, sample_at, setup_hold_margins)
from lairrx.prbs import prbs7
from lairrx.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# -----------------------------------------------------------------------------
# crossings and samples
# -----------------------------------------------------------------------------

def triangle():
    """0 V at 0, 1 V at 10 ps, -1 V at 30 ps, 1 V at 50 ps."""
    return np.array([0, 10, 30, 50]) * PS, np.array([0.0, 1.0, -1.0, 1.0])


def test_crossings_of_a_triangle():
    t, v = triangle()
    assert crossings(t, v, 0.5, +1) == pytest.approx([5 * PS, 45 * PS])
    assert crossings(t, v, 0.5, -1) == pytest.approx([15 * PS])
    assert crossings(t, v, 0.5) == pytest.approx([5 * PS, 15 * PS, 45 * PS])
    assert crossings(t, v, -0.5, -1) == pytest.approx([25 * PS])


def test_crossings_of_a_sine():
    period = 125 * PS
    t = np.linspace(0, 4 * period, 4001)
    v = 0.3 * np.sin(2 * np.pi * t / period + 0.4)
    rising = crossings(t, v, 0.0, +1)
    falling = crossings(t, v, 0.0, -1)
    first_rise = (2 * np.pi - 0.4) / (2 * np.pi) * period
    assert rising == pytest.approx(first_rise + np.arange(4) * period, abs=0.01 * PS)
    assert falling == pytest.approx(first_rise - period / 2 + np.arange(4) * period, abs=0.01 * PS)


def test_sample_at_interpolates():
    t, v = triangle()
    assert sample_at(t, v, [2.5 * PS, 20 * PS, 45 * PS]) == pytest.approx([0.25, 0.0, 0.5])


def test_sample_outside_the_trace_fails():
    t, v = triangle()
    with pytest.raises(ValueError, match="outside"):
        sample_at(t, v, [60 * PS])


def test_unequal_trace_fails():
    with pytest.raises(ValueError, match="equal"):
        crossings(np.arange(4.0), np.arange(3.0))


# -----------------------------------------------------------------------------
# eye and bits
# -----------------------------------------------------------------------------

def test_inner_eye_height():
    bits = np.array([1, 0, 1, 1, 0, 0])
    assert inner_eye_height([0.20, -0.10, 0.15, 0.30, -0.05, -0.25], bits) == pytest.approx(0.20)
    assert inner_eye_height([0.20, -0.10, -0.06, 0.30, -0.05, -0.25], bits) == pytest.approx(-0.01)


@pytest.mark.parametrize("bits", [[1, 1, 1], [0, 0, 0]])
def test_inner_eye_needs_both_classes(bits):
    with pytest.raises(ValueError, match="both"):
        inner_eye_height([0.1, 0.2, 0.3], bits)


def test_align_finds_shift_and_errors():
    sent = prbs7(600)
    received = sent[37 : 37 + 400].copy()
    received[[10, 200, 399]] ^= 1
    assert align_bits(received, sent, 100) == (37, 3, 400)


def test_align_counts_an_inverted_stream_as_errors():
    sent = prbs7(600)
    received = 1 - sent[37 : 37 + 400]
    shift, errors, compared = align_bits(received, sent, 100)
    assert compared == 400
    assert errors > 150


def test_align_needs_enough_sent_bits():
    with pytest.raises(ValueError, match="cannot cover"):
        align_bits(prbs7(100), prbs7(150), 60)


def test_count_errors():
    assert count_errors([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    with pytest.raises(ValueError):
        count_errors([1, 0, 1], [1, 0])


# -----------------------------------------------------------------------------
# levels and energy
# -----------------------------------------------------------------------------

def test_mean_level_of_a_ramp_between_samples():
    t = np.linspace(0, 100 * PS, 11)
    v = 2.0 * t / (100 * PS) - 0.5
    assert mean_level(t, v, 13 * PS, 57 * PS) == pytest.approx(2.0 * 0.35 - 0.5)


def test_mean_level_of_a_sine_with_offset():
    period = 125 * PS
    t = np.linspace(0, 10 * period, 5001)
    v = 0.012 + 0.4 * np.sin(2 * np.pi * t / period)
    assert mean_level(t, v, 2 * period, 8 * period) == pytest.approx(0.012, abs=1e-6)


def test_energy_of_constant_supplies():
    t = np.linspace(0, 1e-9, 101)
    currents = {"vcc": np.full(t.size, 10e-3), "vdd": np.full(t.size, 5e-3)}
    energy = energy_per_bit_pj(t, currents, {"vcc": 2.5, "vdd": 1.2}, 0.2e-9, 0.8e-9, 16e9)
    assert energy == pytest.approx((25e-3 + 6e-3) / 16e9 * 1e12)


def test_energy_of_a_ramp_current_in_a_window():
    t = np.linspace(0, 1e-9, 11)
    current = 20e-3 * t / 1e-9
    assert mean_power(t, current, 2.5, 0.25e-9, 0.75e-9) == pytest.approx(2.5 * 10e-3)
    assert mean_power(t, current, np.full(t.size, 2.5), 0.0, 0.5e-9) == pytest.approx(2.5 * 5e-3)


def test_energy_from_ngspice_rc_charge():
    # 1 kohm and 10 fF charged by a 1 ps ramp to 1 V: the ramp delivers
    # C V^2 (1/2 - (tau^2 - tau (r + tau) e^(-r/tau)) / r^2) and the flat top
    # C V^2 tau (1 - e^(-r/tau)) / r, 9.837 fJ in all
    tau, ramp, cv2 = 10e-12, 1e-12, 10e-15
    decay = np.exp(-ramp / tau)
    drawn = cv2 * (0.5 - (tau**2 - tau * (ramp + tau) * decay) / ramp**2 + tau * (1 - decay) / ramp)

    wave = read_wrdata(CASES / "rc_tran.txt", ["v(in)", "i(v1)"])
    t = wave["time"]
    energy = energy_per_bit_pj(t, {"v1": -wave["i(v1)"]}, {"v1": wave["v(in)"]}, 0.0, t[-1], 1.0 / t[-1])
    assert energy == pytest.approx(drawn * 1e12, rel=0.005)

    with pytest.raises(ValueError, match="current drawn"):
        energy_per_bit_pj(t, {"v1": wave["i(v1)"]}, {"v1": wave["v(in)"]}, 0.0, t[-1], 1.0 / t[-1])


@pytest.mark.parametrize("window", [(-1e-12, 0.5e-9), (0.2e-9, 1.1e-9), (0.5e-9, 0.4e-9)])
def test_window_outside_the_data_fails(window):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="window"):
        energy_per_bit_pj(t, {"vcc": np.ones(11)}, {"vcc": 2.5}, *window, 16e9)


# -----------------------------------------------------------------------------
# setup and hold
# -----------------------------------------------------------------------------

DATA_EDGES = np.array([0.0, 100.0, 200.0, 300.0]) * PS


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_setup_hold_worst_in_either_order(order):
    # setups 60, 70, 40 ps and holds 40, 30, 60 ps
    clock = np.array([60.0, 170.0, 240.0])[order] * PS
    setup, hold = setup_hold_margins(DATA_EDGES[order], clock)
    assert setup == pytest.approx(40 * PS)
    assert hold == pytest.approx(30 * PS)


def test_setup_hold_worst_first_or_last():
    setup, hold = setup_hold_margins(DATA_EDGES, np.array([10.0, 180.0]) * PS)
    assert (setup, hold) == pytest.approx((10 * PS, 20 * PS))
    setup, hold = setup_hold_margins(DATA_EDGES, np.array([180.0, 10.0]) * PS)
    assert (setup, hold) == pytest.approx((10 * PS, 20 * PS))


def test_data_edge_on_the_clock_edge_is_zero_setup():
    setup, hold = setup_hold_margins(DATA_EDGES, np.array([100.0, 260.0]) * PS)
    assert (setup, hold) == pytest.approx((0.0, 40 * PS))


def test_clock_outside_the_data_sets_no_margin():
    setup, hold = setup_hold_margins(DATA_EDGES, np.array([-50.0, 150.0, 350.0]) * PS)
    assert (setup, hold) == pytest.approx((50 * PS, 50 * PS))


def test_setup_hold_without_data_fails():
    with pytest.raises(ValueError, match="data edges"):
        setup_hold_margins([], [10 * PS])
