# =============================================================================
# test_lane.py    lane bench measurements on known inputs
# =============================================================================
import numpy as np
import pytest

from lairrx import lane, prbs
from lairrx.spice import SpiceError

SHOW_TABLE = """\
 VBIC: Vertical Bipolar Inter-Company Model
     device q.xlane.xctle.xq1.qnpn13g2 q.xlane.xdfe.xq2.qnpn13g2 q.xdrv.xq1.qnpn13g2
      model xlane.xctle.xq1:npn xlane.xdfe.xq2:npn xdrv.xq1:npn
        vbe              0.850000              0.900000              0.800000
        vbc             -0.300000             -0.200000             -2.000000
 VBIC: Vertical Bipolar Inter-Company Model
     device q.xlane.xclk.xq3.qnpn13g2
      model xlane.xclk.xq3:npn
        vbe              0.880000
        vbc             -0.400000
"""


# -----------------------------------------------------------------------------
# Largest Vce
# -----------------------------------------------------------------------------
def test_max_vce_picks_the_largest_lane_device():
    vce, device = lane.max_vce(SHOW_TABLE)
    assert vce == pytest.approx(1.28)
    assert device == "q.xlane.xclk.xq3.qnpn13g2"


def test_max_vce_ignores_devices_outside_the_lane():
    # the bench device has 2.8 V but is not part of the lane
    vce, _ = lane.max_vce(SHOW_TABLE)
    assert vce < 2.0


def test_max_vce_in_either_order():
    swapped = SHOW_TABLE.replace("-0.300000", "-0.900000").replace("-0.400000", "-0.100000")
    vce, device = lane.max_vce(swapped)
    assert vce == pytest.approx(1.75)
    assert device == "q.xlane.xctle.xq1.qnpn13g2"


def test_max_vce_garbled_table_fails():
    garbled = SHOW_TABLE.replace("0.900000", "")
    with pytest.raises(SpiceError):
        lane.max_vce(garbled)


def test_max_vce_without_lane_devices_fails():
    with pytest.raises(SpiceError):
        lane.max_vce("no table here\n")


# -----------------------------------------------------------------------------
# Bit alignment
# -----------------------------------------------------------------------------
def test_aligned_compare_finds_latency_and_errors():
    sent = prbs.prbs7(300)
    latency = 37
    received = np.concatenate([np.ones(latency, dtype=np.uint8), sent])[:280].copy()
    received[100] ^= 1
    received[200] ^= 1
    shift, errors, compared, _ = lane.aligned_compare(received, sent, 16, 100)
    assert shift == latency
    assert errors == 2
    assert compared == 280 - latency - 16


def test_aligned_compare_never_matches_an_inverted_stream():
    sent = prbs.prbs7(300)
    received = 1 - sent[:250]
    _, errors, compared, _ = lane.aligned_compare(received, sent, 16, 0)
    assert errors == compared


def test_aligned_compare_with_nothing_to_compare_fails():
    with pytest.raises(SpiceError):
        lane.aligned_compare(np.zeros(10, dtype=np.uint8), prbs.prbs7(20), 30, 5)


# -----------------------------------------------------------------------------
# Bench clock delay
# -----------------------------------------------------------------------------
def test_sampling_delay_puts_the_ck8_edge_on_the_phase():
    phase, clock_path = 1.5e-9, 20e-12
    delay = lane.sampling_delay(phase, clock_path)
    edge = delay + lane.CLOCK_EDGE / 2 + clock_path
    offset = np.mod(edge - (lane.PATTERN_START + phase), 2 * lane.UI)
    assert min(offset, 2 * lane.UI - offset) == pytest.approx(0.0, abs=1e-15)
    assert 0.0 <= delay < 2 * lane.UI
