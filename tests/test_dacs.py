# =============================================================================
# test_dacs.py    h1 and DLEV DAC levels and settling
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from lairrx import blocks, netlist
from lairrx.spice import Corner, SpiceError

H1_STEP = 1.9e-3             # V a code at the summer output
DLEV_STEP = 4.7e-3
GAIN = 0.6                   # error preamp


def dlev_sweep(levels, step=blocks.PATH_STEP):
    """Summer output and preamp output along the DLEV path, the summer's gain taken as 1."""
    points = blocks.dac_path()
    parameter = np.arange(0.0, points[-1][0] + step / 2, step)
    _, dlev, inputs = blocks.on_path(points, parameter)
    threshold = np.interp(dlev, np.arange(64), levels)
    return parameter, inputs, GAIN * np.tanh((inputs - threshold) / 0.5) / np.tanh(1 / 0.5), points


# -----------------------------------------------------------------------------
# DLEV crossing
# -----------------------------------------------------------------------------
def test_crossing_of_a_straight_preamp():
    y = np.array([-0.02, 0.12, 0.26, 0.40])
    level, slope = blocks.dlev_level(y, GAIN * (y - 0.19))
    assert level == pytest.approx(0.19, abs=1e-9) and slope == pytest.approx(GAIN)


def test_crossing_of_a_bent_preamp_uses_its_curve():
    y = np.array([-0.02, 0.12, 0.26, 0.40])
    z = np.tanh((y - 0.22) / 0.5)
    level, _ = blocks.dlev_level(y, z)
    assert level == pytest.approx(0.22, abs=1e-4)
    assert abs(0.12 + (0.26 - 0.12) * -z[1] / (z[2] - z[1]) - 0.22) > 5 * abs(level - 0.22)


@pytest.mark.parametrize("z", [[-0.3, -0.2, -0.1, -0.05], [0.1, -0.1, 0.1, 0.2], [0.3, 0.2, 0.1, -0.1]])
def test_no_single_upward_crossing_fails(z):
    with pytest.raises(SpiceError, match="does not cross once"):
        blocks.dlev_level([-0.02, 0.12, 0.26, 0.40], z)


# -----------------------------------------------------------------------------
# Levels from the sweeps
# -----------------------------------------------------------------------------
def test_levels_along_the_path():
    codes = np.arange(64)
    levels = DLEV_STEP * codes + 1e-3 * np.sin(codes)
    parameter, y, z, points = dlev_sweep(levels)
    h1_sweep = np.round(np.arange(0, 63.01, 0.1), 9)
    h1_y = -0.002 - H1_STEP * h1_sweep
    h1_mv, dlev_mv, gain = blocks.dac_levels(h1_sweep, h1_y, parameter, y, z, points)
    assert h1_mv == pytest.approx(1e3 * H1_STEP * codes, abs=1e-6)
    # inputs 0.2 V apart leave up to 1.75 mV on this preamp, bent harder than the real one
    assert dlev_mv == pytest.approx(1e3 * levels, abs=2.0)
    assert gain == pytest.approx(GAIN * 2 / np.tanh(2), rel=0.05)


def test_a_short_h1_sweep_fails():
    parameter, y, z, points = dlev_sweep(DLEV_STEP * np.arange(64))
    h1_sweep = np.arange(0, 62.95, 0.1)
    with pytest.raises(SpiceError, match="code 63"):
        blocks.dac_levels(h1_sweep, -H1_STEP * h1_sweep, parameter, y, z, points)


def test_a_short_dlev_sweep_fails():
    parameter, y, z, points = dlev_sweep(DLEV_STEP * np.arange(64))
    keep = parameter < points[-1][0] - 10
    h1_sweep = np.round(np.arange(0, 63.01, 0.1), 9)
    with pytest.raises(SpiceError, match="misses code"):
        blocks.dac_levels(h1_sweep, -H1_STEP * h1_sweep, parameter[keep], y[keep], z[keep], points)


def test_a_dlev_level_beyond_the_inputs_fails():
    parameter, y, z, points = dlev_sweep(0.65 / 63 * np.arange(64))
    h1_sweep = np.round(np.arange(0, 63.01, 0.1), 9)
    with pytest.raises(SpiceError, match="DLEV code 5[0-9]"):
        blocks.dac_levels(h1_sweep, -H1_STEP * h1_sweep, parameter, y, z, points)


def test_path_visits_every_code_at_every_input_once():
    points = blocks.dac_path()
    parameter = np.arange(0.0, points[-1][0] + 0.25, blocks.PATH_STEP)
    _, dlev, inputs = blocks.on_path(points, parameter)
    for level in blocks.DLEV_INPUTS:
        hits = dlev[np.abs(inputs - level) < 1e-12]
        assert sorted(np.round(hits[np.isclose(hits, np.round(hits))]).astype(int)) == list(range(64))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_dac_deck_keeps_no_latch_and_holds_both_flops_at_one(tmp_path):
    corner = Corner(name="tt", header=Path("/kit/h.spice"), netlist=Path("/kit/c.spice"),
                    vdd=2.5, vdd_cmos=1.2, temp=27.0, folder=tmp_path)
    lines = blocks.dac_deck(corner, netlist.read_circuits(), tmp_path)
    assert not [line for line in lines if line.split()[-1:] in (["dfe_sampler"], ["dfe_latch"])]
    assert "VFLOP2 dop 0 {vdd}" in lines and "VFLOP3 don 0 {vdd-0.3}" in lines
    assert any(line.startswith("xhe_core xdfe.sep xdfe.sen dop don h10") for line in lines)
    assert any(line.startswith("xdl0_core xdfe.zl dl0") for line in lines)


def test_dac_deck_holds_every_hbt_thermal_node_at_ambient(tmp_path):
    corner = Corner(name="tt", header=Path("/kit/h.spice"), netlist=Path("/kit/c.spice"),
                    vdd=2.5, vdd_cmos=1.2, temp=27.0, folder=tmp_path)
    for lines in (blocks.dac_deck(corner, netlist.read_circuits(), tmp_path),
                  blocks.settle_deck(corner, netlist.read_circuits(), [(32, 16, 0.0)], tmp_path)):
        held = [word for line in lines if line.startswith(".nodeset") and "xdfe.vbl" not in line
                for word in line.split()[1:] if word.endswith(".t)=0")]
        # the offset DACs and their bias are left out, with no nodeset of theirs
        assert not any(line.lower().startswith(("xof", "xom1", "xora", "xohc")) for line in lines)
        assert not any("xdfe.vro" in line or "xof" in line for line in lines)
        assert ".nodeset v(xdfe.npl)=0.65 v(xdfe.npc)=1.2 v(xdfe.vcl)=1.5 v(xdfe.vbl)=0.5" in lines
        assert len(held) == 20 and all(word.endswith(".t)=0") for word in held)
        assert "v(xse_core.xqa0.t)=0" in held and "v(xep_core.xqb1.t)=0" in held
        assert "v(xho_core.xqa.t)=0" in held


def test_thermal_nodesets_without_an_hbt_fail():
    subcircuits = netlist.read_circuits()
    nets = ["zl"] + [f"dl{bit}" for bit in range(6)] + ["ib", "vc", "0"]
    with pytest.raises(SpiceError, match="no npn13G2"):
        blocks.thermal_nodesets(subcircuits, [netlist.Instance("xdl_core", nets, "dfe_idac", {})])


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def test_settling_of_an_exponential():
    tau, start = 2e-9, 24e-9
    t = np.linspace(0, 48e-9, 48001)
    v = np.where(t < start, 0.0, 1.0 - np.exp(-(t - start) / tau))
    assert blocks.settling_time(t, v, start, 47.9e-9, 0.01) == pytest.approx(tau * np.log(100), rel=2e-3)


def test_settling_run_that_ends_early_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(SpiceError, match="ends at"):
        blocks.settling_time(t, np.zeros_like(t), 2e-9, 12e-9, 0.01)


def test_slowest_step_sets_the_settling_and_a_creeping_one_fails():
    hold = blocks.SETTLE_HOLD
    t = np.linspace(0, 5 * hold, 50001)
    steps = blocks.settle_steps(DLEV_STEP * 1e3 * np.arange(64))
    h1_mv, dlev_mv = 1e3 * H1_STEP * np.arange(64), 1e3 * DLEV_STEP * np.arange(64)

    def trace(taus):
        v = np.zeros_like(t)
        for index, tau in enumerate(taus):
            start = (index + 1) * hold
            v += 0.1 * (-1) ** index * (1 - np.exp(-np.clip(t - start, 0.0, None) / tau))
        return v

    z = trace([1e-9, 3e-9, 1e-12, 1e-12])
    y = trace([1e-12, 1e-12, 2e-9, 0.5e-9])
    # z tolerance: half of 4.7 mV times the gain of 0.6, against a 100 mV step
    slowest = blocks.dac_settling(t, y, z, steps, h1_mv, dlev_mv, GAIN)
    assert slowest == pytest.approx(3e-9 * np.log(0.1 / (DLEV_STEP / 2 * GAIN)), rel=0.02)
    with pytest.raises(SpiceError, match="still outside"):
        blocks.dac_settling(t, trace([1e-12, 1e-12, 8e-9, 1e-12]), z, steps, h1_mv, dlev_mv, GAIN)
