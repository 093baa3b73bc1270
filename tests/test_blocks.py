# =============================================================================
# test_blocks.py    front-end decks and the clock-path figure, without ngspice
# =============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from lairrx import blocks, decks, netlist
from lairrx.decks import UI
from lairrx.spice import Corner, SpiceError

PS = 1e-12
HELD = [("dep", "den"), ("xdfe.omp", "xdfe.omn"), ("ep", "en")]


@pytest.fixture(scope="module")
def subcircuits():
    return netlist.read_circuits()


@pytest.fixture
def corner(tmp_path):
    return Corner(name="tt", header=Path("/kit/header.spice"), netlist=Path("/kit/cells.spice"),
                  vdd=2.5, vdd_cmos=1.2, temp=27.0, folder=tmp_path)


@pytest.fixture
def front(corner, subcircuits):
    return blocks.front_deck(corner, "* front", subcircuits, decks.Codes())


def element(lines, prefix):
    return [line for line in lines if line.upper().startswith(prefix)]


# -----------------------------------------------------------------------------
# Latches
# -----------------------------------------------------------------------------
def test_every_dfe_latch_is_found(subcircuits):
    core = next(i for i in subcircuits["lane"].instances if i.cell == "dfe_core")
    outputs = blocks.latches(subcircuits, core)
    assert len(outputs) == 6
    assert {qp for qp, _, _ in outputs} == {"xdfe.emp", "dep", "xdfe.omp", "dop", "xdfe.rmp", "ep"}


def test_holding_latches_are_those_clocked_by_ck8p(front):
    _, held = front
    assert held == HELD


def test_every_holding_latch_is_tied_from_qn_to_its_resolved_level(front):
    lines, held = front
    switches = element(lines, "XSTEER")
    assert [line.split()[1:6] for line in switches] == [[qn, "steer", "steerl", "0", "sg13_hv_nmos"]
                                                        for _, qn in held]
    (level,) = [line for line in lines if line.split()[0] == "VSTEERL"]
    assert level.split()[1:] == ["steerl", "0", "{vdd-0.3}"]


def test_steering_lets_go_in_a_transient(front):
    lines, _ = front
    (gate,) = [line for line in lines if line.split()[0] == "VSTEER"]
    assert gate.endswith(f"PWL(0 {{vdd+2.0}} {blocks.STEER_RELEASE:.3e} 0)")
    assert blocks.STEER_RELEASE < blocks.CLOCK_DELAY


# -----------------------------------------------------------------------------
# Front deck
# -----------------------------------------------------------------------------
def test_front_deck_passes_the_net_name_check(front):
    lines, _ = front
    assert decks.finish(lines)


def test_blocks_take_the_lane_nets_and_supplies(front):
    lines, _ = front
    (core,) = [line for line in lines if line.startswith("xdfe ")]
    assert core.split()[1:5] == ["ctlep", "ctlen", "ck8p", "ck8n"]
    assert core.split()[-4:] == ["vcc", "vcmos", "0", "dfe_core"]
    assert not [line for line in lines if line.split()[-1:] in (["bias"], ["demux_1to4"], ["cml_div2"])]


def test_the_lane_wire_loads_come_along(front):
    lines, _ = front
    assert "xwck8p ck8p 0 cparasitic c=30f" in lines
    assert "xwdep dep 0 cparasitic c=15f" in lines
    assert not [line for line in lines if line.startswith("xwl0 ")]


def test_each_block_ib_pin_gets_100_microamperes_and_iref_is_gone(front):
    lines, _ = front
    sources = element(lines, "IBIAS")
    assert sorted(line.split()[2] for line in sources) == ["ibclk", "ibctle", "ibdfe", "ibterm"]
    assert all(line.split()[1] == "vcc" and float(line.split()[3]) == 1e-4 for line in sources)
    assert not element(lines, "IREF")
    assert not [line for line in lines if "nmos" in line and not line.startswith("XSTEER")]


def test_the_offset_dacs_start_near_their_levels(front, subcircuits):
    lines, _ = front
    words = [word for line in lines if line.startswith(".nodeset") for word in line.split()[1:]]
    for dac in ("xofe", "xofo", "xofr"):
        assert f"v(xdfe.{dac}.ga)=1.59" in words and f"v(xdfe.{dac}.gb)=0.0" in words
    assert "v(xdfe.vro)=0.6" in words


def test_offset_nodesets_without_an_offset_dac_fail(subcircuits):
    core = subcircuits["dfe_core"]
    bare = dict(subcircuits, dfe_core=netlist.Subcircuit(core.name, core.ports, [
        instance for instance in core.instances if instance.cell != blocks.OFFSET_DAC_CELL]))
    with pytest.raises(SpiceError, match="holds no dfe_ofsdac"):
        blocks.offset_dac_nodesets(bare, "xdfe")


def test_ac_deck_runs_every_ghf_code_after_an_operating_point_check(corner, subcircuits, tmp_path):
    lines, held = blocks.ac_deck(corner, subcircuits, decks.Codes(), (3, 15), tmp_path)
    text = "\n".join(lines)
    assert text.count("ac dec 40 1e6 80e9") == 2
    assert "alter vghf3 dc = 0.0" in text and "alter vghf3 dc = 1.2" in text
    assert re.search(r"^op$", text, re.MULTILINE)
    assert [f"print held{index}" in text for index in range(len(held))] == [True] * len(held)
    assert f"wrdata {tmp_path}/ac_15.txt hpad hctle hsum" in text


def test_clock_deck_records_the_holding_latches(corner, subcircuits, tmp_path):
    lines, held, vectors = blocks.clock_deck(corner, subcircuits, decks.Codes(), tmp_path)
    assert vectors[:4] == ["v(cksp)", "v(cksn)", "v(ck8p)", "v(ck8n)"]
    assert len(vectors) == 4 + 2 * len(held)
    assert element(lines, "IPAD")[0].split()[1:3] == ["padn", "padp"]


# -----------------------------------------------------------------------------
# Checks of a run
# -----------------------------------------------------------------------------
def test_a_transient_fallback_fails_the_run():
    with pytest.raises(SpiceError, match="no operating point"):
        blocks.check_operating_point("Note: Transient op started\n", "AC")
    blocks.check_operating_point("Note: Dynamic gmin stepping completed\n", "AC")


def test_a_balanced_latch_fails_the_run():
    with pytest.raises(SpiceError, match="dep"):
        blocks.check_held([0.002, 0.3, 0.3], HELD, "AC")
    with pytest.raises(SpiceError):
        blocks.check_held([None, 0.3, 0.3], HELD, "AC")
    blocks.check_held([0.25, 0.3, 0.28], HELD, "AC")


# -----------------------------------------------------------------------------
# Clock delay
# -----------------------------------------------------------------------------
def square(t, start, period=2 * UI, edge=20 * PS):
    """Differential clock of +-0.6 V, rising from `start`, with linear edges."""
    phase = np.mod(t - start, period)
    half = period / 2
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - half) / edge, 0, 1)
    level = np.where(phase < half, rising, 1 - falling)
    return np.where(t < start, -0.6, -0.6 + 1.2 * level)


def test_clock_delay_of_a_delayed_copy():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    delay = blocks.clock_delay(t, square(t, 0.1e-9), square(t, 0.1e-9 + 7 * PS))
    assert delay == pytest.approx(7 * PS, abs=0.05 * PS)


def test_clock_delay_past_half_a_period_stays_positive():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    delay = blocks.clock_delay(t, square(t, 0.1e-9), square(t, 0.1e-9 + 80 * PS))
    assert delay == pytest.approx(80 * PS, abs=0.05 * PS)


def test_clock_delay_that_drifts_fails():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    drift = square(t + 0.01 * (t - 0.6e-9).clip(0), 0.1e-9 + 7 * PS)
    with pytest.raises(SpiceError, match="not settled"):
        blocks.clock_delay(t, square(t, 0.1e-9), drift)


def test_clock_delay_without_ck8_fails():
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    with pytest.raises(SpiceError, match="0 rising CK8"):
        blocks.clock_delay(t, square(t, 0.1e-9), np.full_like(t, -0.3))


# -----------------------------------------------------------------------------
# dfe deck as the train bench runs it
# -----------------------------------------------------------------------------
def captured_dfe_deck(corner, monkeypatch, sign):
    decks_run = []

    def run(deck, folder, name):
        decks_run.append(deck)
        return "settled_frac = 0.98\nh1_step_mv = 118\ndlev_mv = 298\n"

    monkeypatch.setattr(blocks.spice, "run", run)
    values = blocks.measure_dfe(corner, h1_sign=sign)
    assert values["settled_frac"] == pytest.approx(0.98)
    return decks_run[0]


def test_the_h1_step_starts_from_the_committed_state(corner, monkeypatch):
    deck = captured_dfe_deck(corner, monkeypatch, 118.0)
    assert blocks.EVEN_AT_ONE in deck and blocks.EVEN_AT_ZERO not in deck


def test_a_reversed_h1_dac_starts_the_even_flop_at_zero(corner, monkeypatch):
    deck = captured_dfe_deck(corner, monkeypatch, -118.0)
    assert blocks.EVEN_AT_ZERO in deck and blocks.EVEN_AT_ONE not in deck
    assert "v(dop)={vdd} v(don)={vdd-0.3}" in deck


@pytest.mark.parametrize("kept, edited", [
    (blocks.OFFSET_SEARCH, blocks.NO_SEARCH),
    (blocks.OFFSET_DACS, blocks.NO_OFFSET_DACS),
    (blocks.SPLIT_CHECKS, blocks.NO_SPLITS),
    (blocks.POWER_UP, blocks.NO_POWER_UP),
], ids=["offset_search", "offset_dac_points", "split_ramp", "power_up"])
def test_the_copy_leaves_out_a_bench_only_step(corner, monkeypatch, kept, edited):
    deck = captured_dfe_deck(corner, monkeypatch, 118.0)
    assert edited in deck and kept not in deck
    assert (blocks.ROOT / "benches" / "dfe.sp").read_text().count(kept) == 1


def test_the_copy_returns_no_offset(corner, monkeypatch):
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name:
                        "settled_frac = 0.98\nh1_step_mv = 118\ndlev_mv = 298\noffset_mv = 0\n")
    assert set(blocks.measure_dfe(corner)) == set(blocks.TRAIN_FIGURES)


def test_an_edit_the_deck_does_not_hold_fails(corner, monkeypatch):
    monkeypatch.setattr(blocks, "EVEN_AT_ONE", "v(xdfe.absent)={vdd}")
    with pytest.raises(SpiceError, match="0 times"):
        blocks.measure_dfe(corner, h1_sign=-1.0)


def test_the_dac_deck_leaves_out_the_offset_dacs_and_their_bias_only(subcircuits):
    core = {instance.name: instance for instance in subcircuits["dfe_core"].instances}
    assert blocks.offset_instance(core["xofr"]) and blocks.offset_instance(core["xom1"])
    assert blocks.offset_instance(core["xora"]) and blocks.offset_instance(core["xohd"])
    assert not blocks.offset_instance(core["xom"]) and not blocks.offset_instance(core["xse"])
    assert not blocks.offset_instance(core["xmb"]) and not blocks.offset_instance(core["xdl0"])
