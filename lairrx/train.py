# =============================================================================
# train.py    block measurements, link model and training at one corner
# =============================================================================
import math
import os
import re
import sys
import time
import traceback
from dataclasses import dataclass, field

import numpy as np

from lairrx import blocks, decks, linkmodel, linktable, model, spice, termination, waveform
from lairrx.decks import UI
from lairrx.spice import ROOT, SpiceError

GHF_CODES      = linktable.SEARCH_GHF
GLF_TRAINED    = 7          # the cursors are measured with GLF at its maximum
AC_PER_DECADE  = 20         # agrees with 40 a decade within 0.1 mV on every cursor
AC_START       = 10e6
WORD           = 64 * UI
HARNESS        = ROOT / "build" / "logic" / "harness"
HARNESS_SEED   = 1
HARNESS_LIMIT  = 1_000_000  # word clocks, ten times the specification's training limit
TABLE_SOURCE   = "schematic"
TRIM_RESET     = 32

# -----------------------------------------------------------------------------
# Code-to-data delay, analog part
# -----------------------------------------------------------------------------
# From a code change at the logic's pins to the first word whose every bit was
# decided with the new code:
#   DAC settling            measured at the corner (blocks.measure_dacs)
#   DEMUX_RETIME            demux_1to4 holds each group of four 125 ps bits
#                           until the rising CK2 edge, one 500 ps period
#   CAPTURE_SAMPLE          capture8 samples mid-bit of the 500 ps line behind
#                           the PH tree, 250 ps planned at ss_hot (Lair-rx
#                           architecture, section 6.5)
#   RETIME_READ             word_retime reads flops 4 to 7 on the next PH0
#   WORD                    the word's oldest bit leads its newest by 64 UI
DEMUX_RETIME   = 500e-12
CAPTURE_SAMPLE = 250e-12 + 250e-12
RETIME_READ    = 500e-12

HARNESS_LINE   = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
HARNESS_NAMES  = ("fw_status", "word_clocks", "trim", "ghf", "glf", "h1", "dlev", "ofse", "ofso", "ofsr")
FW_STATUS      = {0: "trained", 1: "trim time-out", 2: "CTLE time-out",
                  3: "CTLE eye closed at every candidate", 4: "LMS time-out",
                  5: "PRBS time-out (no lock)", 6: "PRBS errors",
                  7: "LMS code left at its top", 8: "offset time-out"}


class TrainingError(RuntimeError):
    pass


@dataclass
class TrainResult:
    corner: str
    codes: decks.Codes
    cursors: np.ndarray
    main: int
    opening_mv: float
    h1_mv: float
    h1_ratio: float
    settled_frac: float
    clock_path_s: float
    word_clocks: int
    figures: dict = field(default_factory=dict)
    fw_status: int = 0
    pulse: dict = field(default_factory=dict)
    closed: list = field(default_factory=list)
    dac_mv: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Block measurements
# -----------------------------------------------------------------------------
def falling_code(cmp, otherwise=TRIM_RESET):
    """First TRIM code after a 1 at which the comparator does not decide 1, where the trim engine ends.

    An untrimmable replica has none; the AC run then takes the register's reset
    value and the harness reports the trim time-out.
    """
    for code in range(1, len(cmp)):
        if cmp[code - 1] == 1 and cmp[code] != 1:
            return code
    return otherwise


def timed(cpu, name, measure, *args, **kwargs):
    """Run one block measurement and book its ngspice CPU seconds under name."""
    before = spice.cpu_seconds()
    result = measure(*args, **kwargs)
    cpu[name] = spice.cpu_seconds() - before
    return result


def measure_blocks(corner, clock_path=True):
    """Every block figure of the model and the link table, on transistors at this corner.

    The termination, CTLE and clock-path runs and the DAC and dfe runs are two
    chains that share no result, so they run side by side.
    """
    cpu = {}
    measured = {"cpu": cpu}

    def front_end():
        measured["term"] = timed(cpu, "term", termination.measure_termination, corner)
        if len(measured["term"]["cmp"]) != linktable.CODES:
            raise SpiceError("the termination run gave no decision at every TRIM code")
        codes = decks.Codes(trim=falling_code(measured["term"]["cmp"]), glf=GLF_TRAINED, h1=0)
        measured["ac_codes"] = codes
        measured["responses"] = timed(cpu, "ac", blocks.measure_ac, corner, codes, GHF_CODES,
                                      AC_PER_DECADE, AC_START)
        if clock_path:
            measured["clock_path_s"] = timed(cpu, "clock", blocks.measure_clock_path, corner, codes)

    def core():
        measured["dac"] = timed(cpu, "dac", blocks.measure_dacs, corner)
        measured["dfe"] = timed(cpu, "dfe", blocks.measure_dfe, corner, h1_sign=measured["dac"]["h1_mv"][-1])

    spice.in_parallel(front_end, core)
    return measured


# -----------------------------------------------------------------------------
# Link table
# -----------------------------------------------------------------------------
def latency_words(dac_settle_s):
    """Words from a code change to the first word decided wholly with it, rounded up."""
    delay = dac_settle_s + DEMUX_RETIME + CAPTURE_SAMPLE + RETIME_READ + WORD
    return math.ceil(delay / WORD - 1e-9)


def trim_settle_words(term):
    """Words after a TRIM change before the replica settles, from the comparator run.

    The harness holds one count for TRIM and TRIMEN changes. It takes the code's
    settling (3 ns at most), because the copies' settling after TRIMEN (up to
    131 ns) would hold every decision of an engine that steps every 24 words;
    the engine waits 64 words after TRIMEN for that.
    """
    return math.ceil(term["code_settle_ns"] * 1e-9 / WORD - 1e-9)


def settled_fraction(measured):
    # an overshooting step reads a little above 1; the model takes it as settled
    return min(max(float(measured["dfe"]["settled_frac"]), 0.0), 1.0)


def model_pulses(measured):
    """Each GHF code's pulse, at the phase of its widest eye with h1 and DLEV trained there."""
    return linkmodel.code_pulses(measured["responses"], measured["dac"]["h1_mv"],
                                 measured["dac"]["dlev_mv"], settled_fraction(measured))


def closed_eyes(pulses):
    """One line for each code whose model eye is closed at every phase of its main lobe."""
    return [f"model eye closed at every phase for GHF {code}: widest opening {pulse['phase_opening_mv']:.1f} mV "
            f"at {pulse['phase'] * 1e12:.1f} ps" for code, pulse in sorted(pulses.items()) if pulse["closed"]]


def link_table(corner, measured, pulses):
    table = linktable.LinkTable(
        corner=corner.name, source=TABLE_SOURCE,
        settled_frac=settled_fraction(measured),
        noise_mv=linkmodel.NOISE_RMS_MV,
        latency_words=latency_words(measured["dac"]["settle_s"]),
        trim_settle_words=trim_settle_words(measured["term"]),
        cmp=list(measured["term"]["cmp"]),
        h1_mv=[float(value) for value in measured["dac"]["h1_mv"]],
        dlev_mv=[float(value) for value in measured["dac"]["dlev_mv"]])
    for code, pulse in pulses.items():
        table.cursors[code] = linktable.Cursors(pulse["main"], [float(c) for c in pulse["cursors"]])
    return table


# -----------------------------------------------------------------------------
# Harness
# -----------------------------------------------------------------------------
def read_harness(text):
    """The harness's name = value lines; each required name must be there once, as an integer."""
    values = {}
    for line in text.splitlines():
        match = HARNESS_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise TrainingError(f"the harness printed {name} twice")
        values[name] = value
    result = {}
    for name in HARNESS_NAMES:
        if name not in values:
            raise TrainingError(f"the harness printed no {name}")
        if not re.fullmatch(r"[+-]?\d+", values[name]):
            raise TrainingError(f"the harness printed {name} = {values[name]}, not an integer")
        result[name] = int(values[name])
    return result


def run_harness(table_path, trace_path, harness=HARNESS, seed=HARNESS_SEED, limit=HARNESS_LIMIT, run="train"):
    """RTL and firmware on the link table, from reset until the firmware returns."""
    if not harness.is_file():
        raise TrainingError(f"{harness} is missing; build it with make harness")
    command = [str(harness), "--table", str(table_path), "--seed", str(seed),
               "--trace", str(trace_path), "--limit", str(limit), "--run", run]
    returncode, stdout, stderr = spice.call(command)
    log = stdout + stderr
    (table_path.parent / "harness.log").write_text(log)
    if returncode != 0:
        last = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise TrainingError(f"the harness exited {returncode}: {last}")
    return read_harness(stdout)


def firmware_verdict(status):
    return f"fw_status {status} ({FW_STATUS.get(status, 'unknown code')})"


def check_codes(values):
    """The codes the logic left must lie where the model holds cursors and levels."""
    if values["glf"] != GLF_TRAINED:
        raise TrainingError(f"training left GLF at {values['glf']}; the model holds cursors "
                            f"at GLF {GLF_TRAINED} only")
    for name, top in (("trim", 63), ("ghf", 15), ("h1", 63), ("dlev", 63)):
        if not 0 <= values[name] <= top:
            raise TrainingError(f"the harness gave {name} {values[name]}, outside 0 to {top}")


# -----------------------------------------------------------------------------
# Training at one corner
# -----------------------------------------------------------------------------
def trained_term(term, trim):
    """Both legs and the return loss at the trained TRIM code, from the same comparator run."""
    if trim not in term["term_p_ohm"]:
        measured = sorted(term["term_p_ohm"])
        raise TrainingError(f"the logic left TRIM {trim}, and the legs were measured at TRIM "
                            f"{measured[0]} to {measured[-1]} only")
    return {key: float(term[key][trim]) for key in ("term_p_ohm", "term_n_ohm", "rl_min_db")}


def term_figures(term):
    """How the termination run found the trip code."""
    return {"located_trip_code": term["located_trip"], "window_start_code": term["window_start"],
            "metastable_codes": len(term["metastable"]), "term_settle_ns": term["settle_ns"],
            "term_resolve_ns": term["resolve_ns"]}


def train(corner, clock_path=True):
    """Blocks, model, link table and training at this corner; returns the trained result."""
    cpu_start = time.process_time()
    cpu_before = spice.cpu_seconds()
    measured = measure_blocks(corner, clock_path)
    pulses = model_pulses(measured)
    table = link_table(corner, measured, pulses)
    table_path = corner.folder / "link.table"
    linktable.write(table_path, table, comment=[
        f"{corner.name}, {TABLE_SOURCE} block measurements and the channel's S21, lairrx.train"])
    blocks_cpu = sum(measured.get("cpu", {}).values())

    # A firmware error is a result, not a failed simulation: the figures are
    # then taken at the codes the logic left, and word_clocks is not given.
    values = run_harness(table_path, corner.folder / "trace.csv")
    check_codes(values)
    trained = values["fw_status"] == 0

    codes = decks.Codes(trim=values["trim"], ghf=values["ghf"], glf=values["glf"],
                        h1=values["h1"], dlev=values["dlev"],
                        **{name: linktable.offset_code(values[name]) for name in ("ofse", "ofso", "ofsr")})
    if codes.ghf not in pulses:
        raise TrainingError(f"training left GHF {codes.ghf}, where no cursors were measured "
                            f"(GHF {', '.join(str(code) for code in sorted(pulses))} only)")
    chosen = pulses[codes.ghf]
    codes.phase_s = chosen["phase"]
    source = "logic on the model (RTL and firmware under Verilator, trained at this corner)"
    if not trained:
        source = f"left by the logic on the model after {firmware_verdict(values['fw_status'])}"
    for key in ("trim", "ctle", "h1", "dlev", "offset"):
        codes.source[key] = source
    h1_mv = table.h1_mv[codes.h1]
    opening = linkmodel.opening(chosen, h1_mv, table.settled_frac)

    figures = {"opening_mv": opening}
    if trained:
        figures["word_clocks"] = values["word_clocks"]
    figures.update({"h1_ratio": model.h1_ratio(chosen["cursors"], chosen["main"]),
                    "trim_code": codes.trim, "ghf_code": codes.ghf, "glf_code": codes.glf,
                    "h1_code": codes.h1, "dlev_code": codes.dlev,
                    "ofse_code": codes.ofse, "ofso_code": codes.ofso, "ofsr_code": codes.ofsr})
    figures.update(trained_term(measured["term"], codes.trim))
    main_max = max(pulse["cursors"][pulse["main"]] for pulse in pulses.values())
    figures.update({
        "fw_status": values["fw_status"],
        "main_cursor_mv": chosen["cursors"][chosen["main"]],
        "h1_cursor_mv": chosen["cursors"][chosen["main"] + 1],
        "h1_dac_mv": h1_mv,
        "dlev_dac_mv": table.dlev_mv[codes.dlev],
        "dlev_top_mv": table.dlev_mv[-1],
        "main_cursor_max_mv": main_max,
        "dlev_top_over_main": table.dlev_mv[-1] / main_max,
        "preamp_gain": measured["dac"]["preamp_gain"],
        "settled_frac": table.settled_frac,
        "settled_frac_measured": float(measured["dfe"]["settled_frac"]),
        "sampling_phase_ps": codes.phase_s * 1e12,
        "phase_opening_mv": chosen["phase_opening_mv"],
        "phase_h1_code": chosen["phase_h1"],
        "phase_dlev_code": chosen["phase_dlev"],
        "peak_distortion_phase_ps": chosen["peak_distortion_phase"] * 1e12,
        "dac_settle_ns": measured["dac"]["settle_s"] * 1e9,
        "latency_words": table.latency_words,
        "trim_settle_words": table.trim_settle_words,
        "ac_trim_code": measured["ac_codes"].trim,
        **term_figures(measured["term"]),
        **{f"{name}_cpu_s": seconds for name, seconds in measured.get("cpu", {}).items()},
        "block_cpu_s": blocks_cpu,
        "cpu_s": spice.cpu_seconds() - cpu_before + time.process_time() - cpu_start,
    })
    if clock_path:
        figures["clock_path_ps"] = measured["clock_path_s"] * 1e12
    return TrainResult(corner=corner.name, codes=codes, cursors=chosen["cursors"],
                       main=chosen["main"], opening_mv=opening, h1_mv=h1_mv,
                       h1_ratio=figures["h1_ratio"], settled_frac=table.settled_frac,
                       clock_path_s=measured.get("clock_path_s", float("nan")),
                       word_clocks=values["word_clocks"], figures=figures,
                       fw_status=values["fw_status"], pulse=chosen,
                       closed=closed_eyes(pulses), dac_mv={"h1": table.h1_mv, "dlev": table.dlev_mv})


def train_trim(corner):
    """Termination run and the RTL trim engine alone, for one mismatch sample.

    A sample bears only on the trimmed legs, so the CTLE, DAC, clock-path and
    dfe runs and the rest of training are left out. The trim engine runs
    under Verilator on the sample's own decisions.
    """
    cpu_start = time.process_time()
    term = termination.measure_termination(corner)
    table = linktable.TrimTable(corner=corner.name, source=TABLE_SOURCE,
                                trim_settle_words=trim_settle_words(term),
                                cmp=list(term["cmp"]))
    table_path = corner.folder / "trim.table"
    linktable.write(table_path, table, comment=[
        f"{corner.name} mismatch sample, {TABLE_SOURCE} comparator decisions, lairrx.train"])
    values = run_harness(table_path, corner.folder / "trace.csv", run="trim")
    figures = {"trim_code": values["trim"], "fw_status": values["fw_status"]}
    figures.update(trained_term(term, values["trim"]))
    figures.update(term_figures(term))
    figures["term_cpu_s"] = term["cpu_s"]
    figures["trim_word_clocks"] = values["word_clocks"]
    figures["cpu_s"] = spice.child_cpu_seconds() + time.process_time() - cpu_start
    return figures


def require_trained(result):
    if result.fw_status != 0:
        raise TrainingError(f"training failed at {result.corner}: {firmware_verdict(result.fw_status)}")
    return result


def main():
    corner = spice.Corner.from_environment()
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed:
        figures = train_trim(corner)
        print(f"train at {corner.name}, mismatch seed {seed}: termination decisions and legs in one ngspice "
              f"run ({TABLE_SOURCE}), the RTL trim engine under Verilator on those decisions")
        print("a mismatch sample bears only on the trimmed legs, so the CTLE, DAC, clock-path and dfe runs "
              "and the rest of training are skipped and their figures are not given")
        if figures["fw_status"] != 0:
            print(f"trim failed: {firmware_verdict(figures['fw_status'])}; the legs are taken at the code "
                  "the trim engine left")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    # the clock path sets only the lane's bench clock, so the train bench leaves it out
    result = train(corner, clock_path=False)
    print(f"train at {corner.name}: blocks on transistors ({TABLE_SOURCE}), link model from their "
          f"responses and the channel's S21, RTL and firmware under Verilator on the model")
    print("opening_mv and h1_ratio are model estimates: statistical eye at the summer output at 1e-12 "
          f"with {linkmodel.NOISE_RMS_MV} mV rms noise and {linkmodel.RJ_RMS_PS} ps rms random jitter, "
          "at the trained codes")
    print("term_p_ohm, term_n_ohm and rl_min_db are transistor figures at the trained TRIM code, "
          "from the comparator's own run; word_clocks and the codes come from the harness")
    print("ofse_code, ofso_code and ofsr_code are the offset engine's codes, which the lane applies; they "
          "are trained on the link table's offset terms, the writer's defaults (offset_terms_default)")
    print("sampling_phase_ps is the phase of the widest model eye at 1e-12 over the main lobe in "
          f"{linkmodel.PHASE_STEP * 1e12:.0f} ps steps, with h1 and DLEV where LMS settles at each phase; "
          "phase_opening_mv is that eye, phase_h1_code and phase_dlev_code those codes, and "
          "peak_distortion_phase_ps the untrained pulse's peak-distortion phase, for comparison only")
    for line in result.closed:
        print(line)
    if result.fw_status != 0:
        print(f"training failed: {firmware_verdict(result.fw_status)}; word_clocks is not given, "
              "and the other figures are taken at the codes the logic left")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrainingError as error:
        print(f"train failed, no trained figures: {error}")
        sys.exit(1)
    except (SpiceError, linktable.LinkTableError, waveform.WaveformError,
            OSError, KeyError, ValueError) as error:
        traceback.print_exc()
        print(f"train failed: {error}", file=sys.stderr)
        sys.exit(1)
