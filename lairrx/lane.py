# =============================================================================
# lane.py    transistor lane at one corner, PRBS7 through the channel
# =============================================================================
import sys
import time
import traceback

import numpy as np

from lairrx import decks, figures, measure, model, netlist, prbs, spice, train, waveform
from lairrx.decks import CLOCK_EDGE, PATTERN_START, UI
from lairrx.spice import SpiceError

LANE_STOP = 31e-9           # 334 bits compared at tt, 254 needed
VCE_SNAPSHOTS = 8           # npn13G2 tables over the compared window


def sampling_delay(phase_s, clock_delay_s, earliest=decks.CLOCK_START):
    """Bench clock delay, from earliest on, that puts a rising CK8 crossing at the model's sampling phase."""
    period = 2 * UI
    target = PATTERN_START + phase_s - clock_delay_s - CLOCK_EDGE / 2
    return earliest + float(np.mod(target - earliest, period))


# -----------------------------------------------------------------------------
# Transistor lane
# -----------------------------------------------------------------------------
def start_levels(corner, subcircuits):
    """Operating point of the bias nets held through the start, and VTERM for the driver."""
    lines, held = decks.bias_operating_point_deck(corner, subcircuits)
    log = spice.run(decks.finish(lines), corner.folder / "bias", "bias")
    values = waveform.read_ngspice_values(log)
    levels = {}
    for net, name in held.items():
        if f"v({name})" not in values:
            raise SpiceError(f"the bias operating point printed no v({name})")
        levels[net] = values[f"v({name})"]
    return levels, values["v(xterm.vterm)"]


def run_lane(corner, subcircuits, codes, bits, clock_delay_s, stop_s):
    levels, common = start_levels(corner, subcircuits)
    vectors = figures.lane_vectors()
    out = corner.folder / "lane"
    out.mkdir(parents=True, exist_ok=True)
    snapshots = [decks.SETTLED] + list(np.linspace(decks.SETTLED + 1.5e-9, stop_s - UI, VCE_SNAPSHOTS))
    lines = decks.lane_deck(corner, subcircuits, codes, bits, clock_delay_s, stop_s, levels,
                            common, vectors, out / "lane.txt", snapshots)
    before = spice.child_cpu_seconds()
    log = spice.run(decks.finish(lines), out, "lane")
    cpu = spice.child_cpu_seconds() - before
    return log, waveform.read_wrdata(out / "lane.txt", vectors), common, cpu


def main():
    corner = spice.Corner.from_environment()
    subcircuits = netlist.read_circuits()

    trained = train.train(corner)
    codes = trained.codes
    measured = spice.child_cpu_seconds()

    bits = prbs.prbs7(int((LANE_STOP - PATTERN_START) / UI) + 1)
    delay = sampling_delay(codes.phase_s, trained.clock_path_s)
    started = time.time()
    log, data, common, lane_seconds = run_lane(corner, subcircuits, codes, bits, delay, LANE_STOP)
    figures_, device, (sent_index, eye_values) = figures.lane_figures(corner, data, bits, log)

    period = prbs.prbs7(127)
    model_values = model.dfe_output(period, trained.cursors, trained.h1_mv, trained.settled_frac,
                                    main_index=trained.main)[sent_index % 127]
    model_eye = measure.inner_eye_height(model_values, bits[sent_index])
    figures_["model_eye_mv"] = model_eye
    figures_["model_error_pct"] = (abs(model_eye - figures_["eye_height_mv"])
                                   / abs(figures_["eye_height_mv"]) * 100)
    figures_["model_opening_mv"] = trained.opening_mv
    figures_["h1_ratio"] = trained.h1_ratio
    figures_["settled_frac"] = trained.settled_frac
    figures_["h1_dac_mv"] = trained.h1_mv
    figures_["training_word_clocks"] = trained.word_clocks
    figures_["clock_path_ps"] = trained.clock_path_s * 1e12
    figures_["sampling_phase_ps"] = codes.phase_s * 1e12
    figures_["driver_common_v"] = common
    for name in ("trim", "ghf", "glf", "h1", "dlev"):
        figures_[f"{name}_code"] = getattr(codes, name)
    simulated = int(round((LANE_STOP - PATTERN_START) / UI))
    figures_["bits_simulated"] = simulated
    figures_["cpu_s_per_bit"] = lane_seconds / (LANE_STOP / UI)
    figures_["wall_s"] = time.time() - started
    figures_["block_cpu_s"] = measured

    print(f"lane at {corner.name}: transistors, PRBS7 through the emitted channel, "
          f"{simulated} bits driven, {LANE_STOP * 1e9:.1f} ns simulated")
    print("start aids (bench elements, all released before data reaches the pads): supplies and "
          f"IREF ramped over {decks.SUPPLY_RAMP * 1e9:.1f} ns, bias nets held through kit NMOS "
          f"switches opened {decks.HOLD_RELEASE * 1e9:.1f} to {decks.HOLD_OPEN * 1e9:.1f} ns, "
          f"latch kicks {decks.KICK_START * 1e9:.1f} to {decks.KICK_STOP * 1e9:.1f} ns, clock from "
          f"{decks.CLOCK_START * 1e9:.1f} ns, pattern from {PATTERN_START * 1e9:.1f} ns at the driver")
    for key, text in codes.source.items():
        print(f"{key} code source: {text}")
    print("model_eye_mv, model_opening_mv and h1_ratio come from the model; every other figure "
          "from the transistor lane (schematic)")
    print(f"largest npn13G2 Vce of the settled lane before data: {device}")
    for name, value in figures_.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, train.TrainingError, waveform.WaveformError, OSError, KeyError,
            ValueError) as error:
        traceback.print_exc()
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
