# =============================================================================
# lane.py    transistor lane at one corner, PRBS7 through the channel
# =============================================================================
import sys
import time
import traceback

import numpy as np

from lairrx import blocks, decks, figures, measure, model, netlist, prbs, spice, waveform
from lairrx.decks import CLOCK_EDGE, DRIVER_EDGE, DRIVER_SWING, PATTERN_START, UI
from lairrx.spice import ROOT, SpiceError

LANE_STOP = 33e-9           # at least 254 bits compared after start-up and latency
VCE_SNAPSHOTS = 8           # npn13G2 tables over the compared window
NOISE_RMS_MV = 1.5
RJ_RMS_PS = 0.5
BER = 1e-12


# -----------------------------------------------------------------------------
# First-cut pulse-response model
# -----------------------------------------------------------------------------
def chain_response(freq, response, channel_s21):
    """Channel, pad, CTLE and summer on one uniform grid."""
    chain = response["pad"] * response["ctle"] * response["summer"]
    magnitude = np.interp(freq, response["freq"], np.abs(chain), left=np.abs(chain[0]), right=0.0)
    phase = np.interp(freq, response["freq"], np.unwrap(np.angle(chain)))
    return channel_s21 * magnitude * np.exp(1j * phase)


def build_model(responses, h1_mv_per_code, dlev_mv_per_code, settled_frac):
    sys.path.insert(0, str(ROOT / "channel"))
    import channel as channel_model

    freq = np.arange(0.0, 80e9, 10e6)
    s21 = channel_model.s21(freq)
    candidates, cursors_by_code, slopes = {}, {}, {}
    for code, response in responses.items():
        h = chain_response(freq, response, s21)
        t, p = model.pulse_response(freq, h, UI, 32, 1024, DRIVER_EDGE,
                                    amplitude=DRIVER_SWING / 2 * 1e3)
        phase = model.best_phase(t, p, UI)
        taps, main = model.cursors(t, p, UI, phase, post=40)
        slope = model.jitter_slope(t, p, UI, phase)
        candidates[code] = {"t": t, "p": p, "phase": phase, "cursors": taps, "main": main,
                            "slope": slope}
        cursors_by_code[code], slopes[code] = taps, slope
    main = next(iter(candidates.values()))["main"]
    choice = model.choose_codes(cursors_by_code, main, h1_mv_per_code, dlev_mv_per_code,
                                settled_frac, slopes_mv_per_ps=slopes,
                                noise_rms_mv=NOISE_RMS_MV, rj_rms_ps=RJ_RMS_PS, ber=BER)
    return candidates, choice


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
    codes = decks.Codes()

    codes.trim, _ = blocks.measure_trim(corner)
    codes.source["trim"] = "replica comparator decisions at every TRIM code"

    dfe_values = blocks.measure_dfe(corner)
    settled = dfe_values["settled_frac"]
    ghf_candidates = (3, 7, 11, 15)
    responses = blocks.measure_ac(corner, codes, ghf_candidates)

    # full-scale DAC figures taken as linear; code 63 sits about 7% under 63 unit steps
    h1_mv_per_code = dfe_values["h1_step_mv"] / 63
    dlev_mv_per_code = dfe_values["dlev_mv"] / 63
    candidates, choice = build_model(responses, h1_mv_per_code, dlev_mv_per_code, settled)
    codes.ghf, codes.h1, codes.dlev = choice["ctle"], choice["h1"], choice["dlev"]
    codes.phase_s = candidates[codes.ghf]["phase"]
    codes.source["ctle"] = "first-cut model, largest statistical opening of four GHF codes"
    codes.source["h1"] = "first-cut model, nearest the h1 cursor"
    codes.source["dlev"] = "first-cut model, nearest the main cursor"
    clock_path = blocks.measure_clock_path(corner, codes)
    measured = spice.child_cpu_seconds()

    bits = prbs.prbs7(int((LANE_STOP - PATTERN_START) / UI) + 1)
    delay = sampling_delay(codes.phase_s, clock_path)
    started = time.time()
    log, data, common, lane_seconds = run_lane(corner, subcircuits, codes, bits, delay, LANE_STOP)
    figures_, device, (sent_index, eye_values) = figures.lane_figures(corner, data, bits, log)

    chosen = candidates[codes.ghf]
    period = prbs.prbs7(127)
    model_values = model.dfe_output(period, chosen["cursors"], choice["h1_mv"], settled,
                                    main_index=chosen["main"])[sent_index % 127]
    model_eye = measure.inner_eye_height(model_values, bits[sent_index])
    figures_["model_eye_mv"] = model_eye
    figures_["model_error_pct"] = (abs(model_eye - figures_["eye_height_mv"])
                                   / abs(figures_["eye_height_mv"]) * 100)
    figures_["model_opening_mv"] = choice["opening_mv"]
    figures_["h1_ratio"] = model.h1_ratio(chosen["cursors"], chosen["main"])
    figures_["settled_frac"] = settled
    figures_["h1_mv_per_code"] = h1_mv_per_code
    figures_["clock_path_ps"] = clock_path * 1e12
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
    print(f"largest npn13G2 Vce of the settled lane before data: {device}")
    for name, value in figures_.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, waveform.WaveformError, OSError, KeyError, ValueError) as error:
        traceback.print_exc()
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
