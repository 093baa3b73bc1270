# =============================================================================
# lane.py    transistor lane at one corner, PRBS7 through the channel
# =============================================================================
import os
import re
import sys
import time
import traceback

import numpy as np

from lairrx import decks, figures, linkmodel, measure, model, netlist, prbs, spice, train, waveform
from lairrx.decks import CLOCK_EDGE, PATTERN_START, UI
from lairrx.spice import SpiceError

LANE_STOP = 39e-9           # 334 bits compared at tt, 254 needed

# training figures of the error path, printed as the train bench gives them
TRAINED_FIGURES = ("dlev_top_mv", "main_cursor_max_mv", "dlev_top_over_main", "preamp_gain",
                   "dac_settle_ns", "dac_cpu_s", "dfe_cpu_s")
VCE_SNAPSHOTS = 8           # npn13G2 tables over the compared window
TIMESTEP_STOP = "Timestep too small"
SOURCE_FORMS  = {"smooth": "the bench driver and clock as B sources with raised-cosine edges",
                 "pwl": "the bench driver and clock as PWL and PULSE sources"}

# DFE core bias nets held through the start. VC is set by a kit resistor
# divider, whose gates and MIM charge with a time constant of tens of ns, and
# the DLEV bias chain charges its MIM from one 100 uA copy. Left free, VC held
# the h1 DAC 45 mV short of its level at the first compared bits at ss_hot.
# The offset DACs' bias loop (OA to VZO) is held whole, so that the release
# deck loads each of its nets with every device of the loop at its level.
CORE_HELD_NETS = ("vc", "npl", "npc", "vcl", "vbl",
                  "oa", "of", "ow", "ot", "vro", "vrr", "vho", "vzo")
KIT_CELLS      = ("rhigh", "rppd", "rsil") + decks.MIM_CELLS + decks.MOS_CELLS

# Each offset DAC pulls exactly one of its sign gates down at either sign,
# and the other charges to VHO through 200 kohm over tens of ns, drawing VHO
# down as it does. Both gates of every DAC are held with the loop, at the
# positive sign's levels (GA at VHO, GB pulled down), swapped for a negative
# code.
OFFSET_DAC_CELL = "dfe_ofsdac"

# Phase scan only: the bench clock is moved from the chosen phase while the
# codes stay as trained there. Sign-off never sets it.
PHASE_OFFSET_VARIABLE = "LAIRRX_PHASE_OFFSET_PS"


def phase_offset():
    """Bench clock offset from the chosen phase, in s, from the environment (0 when unset)."""
    text = os.environ.get(PHASE_OFFSET_VARIABLE, "").strip()
    if not text:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{PHASE_OFFSET_VARIABLE} = {text!r} is not a number of ps") from None
    if not abs(value) < round(UI * 1e12, 6):
        raise ValueError(f"{PHASE_OFFSET_VARIABLE} = {value} ps is a whole UI or more")
    return value * 1e-12


def sampling_delay(phase_s, clock_delay_s, earliest=decks.CLOCK_START):
    """Bench clock delay, from earliest on, that puts a rising CK8 crossing at the model's sampling phase."""
    period = 2 * UI
    target = PATTERN_START + phase_s - clock_delay_s - CLOCK_EDGE / 2
    return earliest + float(np.mod(target - earliest, period))


# -----------------------------------------------------------------------------
# Transistor lane
# -----------------------------------------------------------------------------
def operating_levels(corner, lines, name, nodes):
    """Each lane net's level from an operating-point deck; nodes maps the lane net to the deck's node."""
    log = spice.run(decks.finish(lines), corner.folder / name, name)
    values = waveform.read_ngspice_values(log)
    levels = {}
    for net, node in nodes.items():
        if f"v({node})" not in values:
            raise SpiceError(f"the {name} operating point printed no v({node})")
        levels[net] = values[f"v({node})"]
    return levels, values


def start_levels(corner, subcircuits):
    """Operating point of the bias nets held through the start, and VTERM for the driver."""
    lines, held = decks.bias_operating_point_deck(corner, subcircuits)
    levels, values = operating_levels(corner, lines, "bias", held)
    return levels, values["v(xterm.vterm)"]


# -----------------------------------------------------------------------------
# Hold levels
# -----------------------------------------------------------------------------
# An opening switch leaves charge on its net, 8 mV on IBDFE and up to 35 mV on
# VC at ss_hot. IBDFE, VC and the bias block's own loop then take tens of ns to
# recover, which spans the compared window. Each hold level is therefore set
# so that the net sits at its operating point 1 ns after the switches open,
# found on a deck of the bias block, term and every held net's input network,
# started and released exactly as the lane is.
RELEASE_PASSES    = 6
RELEASE_SETTLED   = 1e-9      # after HOLD_OPEN, where each net is compared
RELEASE_TOLERANCE = 0.1e-3    # V


def release_levels(corner, subcircuits, targets):
    """Hold levels that leave every held net at its target after the release, and the residual (V)."""
    instant = decks.HOLD_OPEN + RELEASE_SETTLED
    levels = dict(targets)
    for index in range(RELEASE_PASSES):
        name = f"release{index}"
        wave = corner.folder / name / "release.txt"
        lines, vectors = decks.release_deck(corner, subcircuits, levels, instant + 0.1e-9, wave,
                                            tied=unit_drains(subcircuits))
        spice.run(decks.finish(lines), corner.folder / name, "release")
        data = waveform.read_wrdata(wave, list(vectors.values()))
        after = {net: float(np.interp(instant, data["time"], data[vectors[net]])) for net in targets}
        residual = max(abs(after[net] - targets[net]) for net in targets)
        if residual < RELEASE_TOLERANCE or index + 1 == RELEASE_PASSES:
            return levels, residual
        levels = {net: levels[net] + targets[net] - after[net] for net in targets}


def lane_core(subcircuits):
    """The lane's dfe_core instance."""
    core = next((i for i in subcircuits["lane"].instances if i.cell == "dfe_core"), None)
    if core is None:
        raise SpiceError("the lane holds no dfe_core")
    return core


def sign_gates(subcircuits):
    """Each offset DAC of the DFE core as (instance, its code's name, lane nets of GA and GB)."""
    core = lane_core(subcircuits)
    cell = subcircuits[OFFSET_DAC_CELL]
    gates = []
    for dac in (i for i in subcircuits["dfe_core"].instances if i.cell == OFFSET_DAC_CELL):
        sign = dict(zip(cell.ports, dac.nets))["d6"]
        gates.append((dac, sign[:-1], f"xlane.{core.name}.{dac.name}.ga", f"xlane.{core.name}.{dac.name}.gb"))
    if not gates:
        raise SpiceError(f"dfe_core holds no {OFFSET_DAC_CELL}")
    return gates


def sign_gate_loads(subcircuits):
    """Each offset DAC's kit devices on its pulled-down sign gate GB, GA at VH.

    The cascode on GB, whose gate alone is on it, is left out. Returns
    (name, core nets, cell, parameters) of each, GB named after its DAC.
    """
    cell = subcircuits[OFFSET_DAC_CELL]
    loads = []
    for dac, _, _, _ in sign_gates(subcircuits):
        ports = dict(zip(cell.ports, dac.nets))
        ports.update({"ga": ports["vh"], "gb": f"{dac.name}_gb"})
        for device in cell.instances:
            if device.cell in KIT_CELLS and "gb" in device.nets and set(device.nets) <= set(ports):
                loads.append((f"{dac.name}_{device.name}", [ports[net] for net in device.nets],
                              device.cell, device.params))
    if not any("vh" in device.nets and "gb" in device.nets for device in cell.instances):
        raise SpiceError(f"{OFFSET_DAC_CELL} holds no sign gate resistor from VH to GB")
    return loads


def unit_drains(subcircuits):
    """Lane nets of the offset DAC units' drains, below their switches.

    A cell that is off leaves its units' drains at VSS, where their gates load
    VRO and VRR with their whole channel. On the release deck's rest node they
    carried a third less gate charge, and the hold levels it found left VRO
    0.9 mV high at the release in the tt lane.
    """
    core = lane_core(subcircuits)
    cell = subcircuits[OFFSET_DAC_CELL]
    units = {device.nets[0] for device in cell.instances if device.cell in KIT_CELLS
             and device.nets[1:2] == ["vr"] and device.nets[0] not in cell.ports + ["x"]}
    return [f"xlane.{core.name}.{dac.name}.{net}" for dac, _, _, _ in sign_gates(subcircuits)
            for net in sorted(units)]


def signed_gate_levels(subcircuits, levels, codes):
    """The hold levels with GA and GB swapped for each offset DAC on a negative code."""
    levels = dict(levels)
    for _, bus, ga, gb in sign_gates(subcircuits):
        if getattr(codes, bus) < 0:
            levels[ga], levels[gb] = levels[gb], levels[ga]
    return levels


def core_bias_deck(corner, subcircuits, ib_level):
    """The DFE core's bias devices alone, with its IB pin at ib_level (V).

    The bias devices are the core's own kit devices whose every terminal is a
    held net, IB or a supply. Their loads, the DAC gates, draw no current,
    apart from the offset DACs' sign gate resistors on VHO. Returns the deck
    lines and the deck node of each held lane net, the sign gates among them.
    """
    core = lane_core(subcircuits)
    allowed = set(CORE_HELD_NETS) | {"ib", "vcc", "vss"}
    devices = [(i.name, i.nets, i.cell, i.params) for i in subcircuits["dfe_core"].instances
               if i.cell in KIT_CELLS and set(i.nets) <= allowed]
    lines = decks.deck_head(corner, f"* DFE core bias nets at {corner.name}", iref=False)
    for net in CORE_HELD_NETS:
        if not any(net in nets for _, nets, _, _ in devices):
            raise SpiceError(f"dfe_core net {net} is on none of the core's bias devices")
    if not any("ib" in nets for _, nets, _, _ in devices):
        raise SpiceError("no bias device of dfe_core takes its IB pin")
    for name, nets, cell, values in devices + sign_gate_loads(subcircuits):
        params = " ".join(f"{key}={value}" for key, value in values.items())
        lines.append(f"{name}_core {' '.join(decks.top_nets(nets))} {cell} {params}".rstrip())
    lines.append(f"VIB ib 0 {ib_level:.6f}")
    held = {f"xlane.{core.name}.{net}": net for net in CORE_HELD_NETS}
    for dac, _, ga, gb in sign_gates(subcircuits):
        vh = dict(zip(subcircuits[OFFSET_DAC_CELL].ports, dac.nets))["vh"]
        held.update({ga: vh, gb: f"{dac.name}_gb"})
    lines += [".control", "op"] + [f"print v({node})" for node in dict.fromkeys(held.values())]
    return lines + [".endc", ".end"], held


def core_bias_levels(corner, subcircuits, bias_levels):
    """Operating point of each held bias net of the DFE core, keyed by its lane name.

    bias_levels holds the bias block's outputs, among them the core's IB net.
    """
    core = lane_core(subcircuits)
    pin = dict(zip(subcircuits["dfe_core"].ports, core.nets))["ib"]
    if f"xlane.{pin}" not in bias_levels:
        raise SpiceError(f"the bias operating point gave no level of the DFE core's IB net {pin}")
    lines, held = core_bias_deck(corner, subcircuits, bias_levels[f"xlane.{pin}"])
    levels, _ = operating_levels(corner, lines, "core", held)
    return levels


def lane_start(corner, subcircuits):
    """Hold levels of the start aids, from the release deck; no code enters it."""
    started = spice.cpu_seconds()
    targets, common = start_levels(corner, subcircuits)
    targets.update(core_bias_levels(corner, subcircuits, targets))
    levels, residual = release_levels(corner, subcircuits, targets)
    start = {"release_residual_mv": residual * 1e3, "start_cpu_s": spice.cpu_seconds() - started}
    return levels, common, start


def run_lane(corner, subcircuits, codes, bits, clock_delay_s, stop_s, levels, common):
    vectors = figures.lane_vectors()
    vectors += [f"v({net})" for net in levels if f"v({net})" not in vectors]
    thin = figures.thin_oxide_vectors(subcircuits, dict(zip(subcircuits["lane"].ports,
                                                            decks.lane_top_nets())))
    out = corner.folder / "lane"
    out.mkdir(parents=True, exist_ok=True)
    waves = {out / "lane.txt": vectors, out / "thin.txt": thin}
    snapshots = [decks.SETTLED] + list(np.linspace(PATTERN_START + 5e-9, stop_s - UI, VCE_SNAPSHOTS))

    # A lane can stop on "Timestep too small" after a NaN in the npn13G2
    # self-heating at one instant of one step sequence, with every node in
    # range, so the run is repeated with the next method, step and source form.
    stopped = []
    for index, run in enumerate(decks.LANE_RUNS):
        lines = decks.lane_deck(corner, subcircuits, codes, bits, clock_delay_s, stop_s, levels,
                                common, waves, snapshots, run)
        before = spice.cpu_seconds()
        try:
            log = spice.run(decks.finish(lines), out, "lane")
        except SpiceError as error:
            if TIMESTEP_STOP not in str(error) or run == decks.LANE_RUNS[-1]:
                raise
            stopped.append((run, str(error), spice.cpu_seconds() - before))
            log_file = out / "lane.log"
            if log_file.exists():
                log_file.rename(out / f"lane_run{index}.log")
            continue
        cpu = spice.cpu_seconds() - before
        break
    tables = [waveform.read_wrdata(path, table) for path, table in waves.items()]
    return log, tables, list(levels), thin, cpu, run, stopped


def stop_instant(message):
    """Instant in s at which ngspice gave up its time step, from its message."""
    found = re.search(r"time = ([-+0-9.eE]+)", message)
    if not found:
        raise SpiceError(f"no stop instant in the ngspice message {message.splitlines()[0]!r}")
    return float(found.group(1))


def sampled_model(trained, offset_s):
    """The trained model's pulse at the bench clock's phase, with the codes fixed as trained."""
    moved = linkmodel.at_phase(trained.pulse, trained.codes.phase_s + offset_s)
    if not offset_s:
        return {"cursors": np.asarray(trained.cursors, dtype=float), "main": trained.main,
                "opening_mv": trained.opening_mv, "pulse": moved}
    return {"cursors": moved["cursors"], "main": moved["main"],
            "opening_mv": linkmodel.opening(moved, trained.h1_mv, trained.settled_frac),
            "pulse": moved}


def retrained_opening(trained, moved, h1_levels, dlev_levels):
    """Model eye at the moved phase had h1 and DLEV been trained there, and that h1 code."""
    h1_levels = np.asarray(h1_levels, dtype=float)
    h1_code, _ = model.lms_codes(moved["cursors"], moved["main"], h1_levels,
                                 np.asarray(dlev_levels, dtype=float), trained.settled_frac)
    return linkmodel.opening(moved, h1_levels[h1_code], trained.settled_frac), h1_code


def cursor_figures(trained, sampled, eye_values, bits, sent_index):
    """Main cursor, first pre-cursor and h1 residue of the transistor samples beside the model's."""
    fitted, main, _, rms = figures.fitted_cursors(eye_values, bits, sent_index)
    modelled, model_main = sampled["cursors"], sampled["main"]
    return {
        "lane_main_mv": fitted[main],
        "model_main_mv": modelled[model_main],
        "lane_pre_mv": fitted[main - 1],
        "model_pre_mv": modelled[model_main - 1],
        "lane_h1_residue_mv": fitted[main + 1],
        "model_h1_residue_mv": modelled[model_main + 1] - trained.settled_frac * trained.h1_mv,
        "lane_fit_rms_mv": rms,
        "lane_h1_start_mv": figures.h1_start_mv(eye_values, bits, sent_index),
    }


def main():
    corner = spice.Corner.from_environment()
    subcircuits = netlist.read_circuits()
    offset = phase_offset()

    def training():
        before = spice.cpu_seconds()
        result = train.require_trained(train.train(corner))
        return result, spice.cpu_seconds() - before

    # The release deck takes no code, so it runs beside training.
    (trained, measured), (levels, common, start) = spice.in_parallel(
        training, lambda: lane_start(corner, subcircuits))
    codes = trained.codes
    levels = signed_gate_levels(subcircuits, levels, codes)
    sampled = sampled_model(trained, offset)

    bits = prbs.prbs7(int((LANE_STOP - PATTERN_START) / UI) + 1)
    delay = sampling_delay(codes.phase_s + offset, trained.clock_path_s)
    started = time.time()
    log, (data, thin_table), held, thin, lane_seconds, run, stopped = run_lane(
        corner, subcircuits, codes, bits, delay, LANE_STOP, levels, common)
    dlev_mv = trained.figures["dlev_dac_mv"]
    figures_, device, (sent_index, eye_values), notes = figures.lane_figures(
        corner, data, bits, log, held, (thin_table, thin), dlev_mv)

    period = prbs.prbs7(127)
    model_values = model.dfe_output(period, sampled["cursors"], trained.h1_mv, trained.settled_frac,
                                    main_index=sampled["main"])[sent_index % 127]
    model_eye = measure.inner_eye_height(model_values, bits[sent_index])
    figures_["model_eye_mv"] = model_eye
    figures_["model_error_pct"] = (abs(model_eye - figures_["eye_height_mv"])
                                   / abs(figures_["eye_height_mv"]) * 100)
    figures_.update(cursor_figures(trained, sampled, eye_values, bits, sent_index))
    figures_["model_opening_mv"] = sampled["opening_mv"]
    figures_["model_opening_retrained_mv"], figures_["model_h1_retrained_code"] = retrained_opening(
        trained, sampled["pulse"], trained.dac_mv["h1"], trained.dac_mv["dlev"])
    figures_["h1_ratio"] = trained.h1_ratio
    for name in TRAINED_FIGURES:
        figures_[name] = trained.figures[name]
    figures_["settled_frac"] = trained.settled_frac
    figures_["h1_dac_mv"] = trained.h1_mv
    figures_["training_word_clocks"] = trained.word_clocks
    figures_["clock_path_ps"] = trained.clock_path_s * 1e12
    figures_["sampling_phase_ps"] = codes.phase_s * 1e12
    figures_["phase_offset_ps"] = offset * 1e12
    figures_["clock_phase_ps"] = (codes.phase_s + offset) * 1e12
    figures_["driver_common_v"] = common
    figures_.update(start)
    for name in ("trim", "ghf", "glf", "h1", "dlev", "ofse", "ofso", "ofsr"):
        figures_[f"{name}_code"] = getattr(codes, name)
    simulated = int(round((LANE_STOP - PATTERN_START) / UI))
    figures_["bits_simulated"] = simulated
    figures_["cpu_s_per_bit"] = lane_seconds / (LANE_STOP / UI)
    figures_["lane_run"] = decks.LANE_RUNS.index(run)
    figures_["earlier_runs_cpu_s"] = sum(cpu for _, _, cpu in stopped)
    figures_["wall_s"] = time.time() - started
    figures_["block_cpu_s"] = measured

    print(f"lane at {corner.name}: transistors, PRBS7 through the emitted channel, "
          f"{simulated} bits driven, {LANE_STOP * 1e9:.1f} ns simulated")
    print("start aids (bench elements, all released before data reaches the pads): supplies and "
          f"IREF ramped over {decks.SUPPLY_RAMP * 1e9:.1f} ns, bias nets and the DFE core's "
          f"{', '.join(name.upper() for name in CORE_HELD_NETS)} and offset DAC sign gates held through kit NMOS "
          "switches, at levels that leave "
          "each at its operating point once open (release deck, release_residual_mv), opened "
          f"{decks.HOLD_RELEASE * 1e9:.1f} to {decks.HOLD_OPEN * 1e9:.1f} ns, "
          f"latch kicks {decks.KICK_START * 1e9:.1f} to {decks.KICK_STOP * 1e9:.1f} ns, clock from "
          f"{decks.CLOCK_START * 1e9:.1f} ns, pattern from {PATTERN_START * 1e9:.1f} ns at the driver")
    for key, text in codes.source.items():
        print(f"{key} code source: {text}")
    for line in trained.closed:
        print(line)
    if offset:
        print(f"phase scan run, not a sign-off run: bench clock {offset * 1e12:+.1f} ps from the chosen "
              "phase (sampling_phase_ps) with the codes as trained there. The model_ figures are taken "
              "at the moved phase, and model_opening_retrained_mv with h1 and DLEV where LMS would "
              "settle there")
    print("model_eye_mv, model_opening_mv, h1_ratio and the model_ cursors come from the model; every "
          "other figure from the transistor lane (schematic), the lane_ cursors fitted to its summer samples")
    print(f"lane transient integrated by {run[0]} with a {run[1] * 1e12:g} ps largest step and "
          f"{SOURCE_FORMS[run[2]]} (lane_run {decks.LANE_RUNS.index(run)} of {len(decks.LANE_RUNS)}); "
          "cpu_s_per_bit is that run's, earlier_runs_cpu_s the CPU of the runs that ended early before it")
    for (method, step, form), message, _ in stopped:
        print(f"the run by {method} with a {step * 1e12:g} ps largest step and {SOURCE_FORMS[form]} "
              f"ended at {stop_instant(message) * 1e9:.3f} ns and was repeated")
    print(f"largest npn13G2 Vce of the settled lane before data: {device}")
    print("drift_ figures: largest minus smallest of each held net's mean over one word (64 UI), "
          "for every word from the first to the last compared summer sample "
          f"({notes['window'][0] * 1e9:.2f} to {notes['window'][1] * 1e9:.2f} ns), and the same of the "
          "DFE core's DAC bias nodes and of the pads' common mode (drift_pad_common_mv); ripple_ "
          "figures: peak to peak of each DAC bias node over that window; thin_vmax_v: "
          f"highest thin-oxide MOS net of xcap0 and xph ({len(thin)} nets) over that window, at "
          f"{notes['thin_vmax_node']}")
    print(f"error_wrong and error_compared: ERR[7:0] of the transistor lane against the sign of the even "
          f"summer sample less DLEV at code {codes.dlev} ({dlev_mv:.2f} mV, train bench DAC sweep), over "
          f"the samples more than {figures.ERROR_GUARD:g} mV from it")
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
