# =============================================================================
# offset.py    offset calibration and decision thresholds at idle
# =============================================================================
import math
import os
import sys
import time
import traceback

from lairrx import blocks, netlist, spice, waveform
from lairrx.decks import OFFSET_MAGNITUDE, UI, Codes, code_sources, deck_head, finish
from lairrx.spice import SpiceError

GHF_SEARCH     = (3, 7, 11, 15)     # codes the CTLE search tries, first one first
IDLE_CELLS     = ("rx_pad", "ctle", "dfe_core")
VTERM_DROP     = 0.9                # V below VCC, as term sets it
GLF_SEARCH     = 7
PERIOD         = 2 * UI
DECISIONS      = ("even", "odd", "error")
BUSES          = {"even": "ofse", "odd": "ofso", "error": "ofsr"}
KEYS           = {"even": "e", "odd": "o", "error": "r"}

# -----------------------------------------------------------------------------
# Engine steps in the transient
# -----------------------------------------------------------------------------
# The offset engine itself runs inside one transient, which stops READ_DELAY
# after a sampling edge, reads the decision on its sampler and writes the next
# code at once. Each code is held DWELL periods and its last decision read,
# because with one period the edges came out 1.5 codes wider on each side at tt
# from the DAC's settling. The error decision is read on its flop, ERROR_DELAY
# later. The walk costs DWELL periods for each code the engine visits, where up
# and down staircases over the whole range cost 254 periods.
CLOCK_START    = 90e-12
CLOCK_EDGE     = 20e-12
CK8_RISE       = CLOCK_START + CLOCK_EDGE / 2
FIRST_EDGE     = 4                  # periods before the first decision read
READ_DELAY     = 35e-12
DWELL          = 2                  # periods at each code
ERROR_DELAY    = 30e-12             # the error decision is read on its flop, later
STEP_LIMIT     = 140                # engine steps a phase before its time-out
MAX_STEP       = 5e-12
FULL_SCALE     = OFFSET_MAGNITUDE


class OffsetError(RuntimeError):
    pass


def edge_time(index, falling=False):
    """CK8 sampling edge of period index (rising for the even and error decisions)."""
    return CK8_RISE + index * PERIOD + (PERIOD / 2 if falling else 0.0)


# -----------------------------------------------------------------------------
# Engine rule
# -----------------------------------------------------------------------------
def walk_edges(start_high, first, second):
    """(up, down) edges from an engine walk.

    A walk that starts on a decided 1 steps down, so its first change is the
    edge after a held 1 (down) and its second the edge after a held 0 (up).
    """
    return (second, first) if start_high else (first, second)


def engine_code(up, down):
    """Offset engine's result: the mean of the two codes where the sign changed, a half rounded up."""
    return math.floor((up + down + 1) / 2)


def thresholds(up, down, code, step_mv):
    """Thresholds after a held 0 and after a held 1 at the summer output, with code set, in mV.

    A held 0 gives way between up - 1 and up, a held 1 between down and
    down + 1, so each edge is taken at the middle of its code step.
    """
    return (up - 0.5 - code) * step_mv, (down + 0.5 - code) * step_mv


def before_calibration(up, down, step_mv):
    """Offset and hysteresis split at code 0, in mV at the summer output."""
    return 0.5 * (up + down) * step_mv, (up - down - 1) * step_mv


def farthest(values):
    """The value farthest from zero, sign kept."""
    values = list(values)
    if not values:
        raise OffsetError("no threshold to judge")
    return max(values, key=abs)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def idle_deck(corner, title, subcircuits, codes):
    """Pads, CTLE and DFE core as wired and loaded in the lane, the pads idle at VTERM.

    The termination is its two 50 ohm legs to a VTERM source and the clock a
    bench source at CK8 levels, because term's replica arrays and the clock
    buffer bear on no decision at idle and cost most of the run.
    """
    kept, wires = blocks.front_instances(subcircuits)
    kept = [instance for instance in kept if instance.cell in IDLE_CELLS]
    nets = {net for instance in kept for net in instance.nets}
    wires = [wire for wire in wires if wire.nets[0] in nets]
    core = next(instance for instance in kept if instance.cell == "dfe_core")
    held = blocks.holding(blocks.latches(subcircuits, core))
    lines = deck_head(corner, title, iref=False)
    lines += code_sources(codes)
    lines += [f"VTERM vterm 0 {{vdd-{VTERM_DROP}}}",
              "XRTP vterm padp 0 rppd w=8u l=1.284u b=0",
              "XRTN vterm padn 0 rppd w=8u l=1.284u b=0"]
    period, high = f"{PERIOD:.4e}", f"{PERIOD / 2 - CLOCK_EDGE:.4e}"
    lines += [f"VCKP ckps 0 PULSE({{vdd-1.15}} {{vdd-0.85}} {CLOCK_START:.4e} {CLOCK_EDGE:.3e} "
              f"{CLOCK_EDGE:.3e} {high} {period})",
              f"VCKN ckns 0 PULSE({{vdd-0.85}} {{vdd-1.15}} {CLOCK_START:.4e} {CLOCK_EDGE:.3e} "
              f"{CLOCK_EDGE:.3e} {high} {period})",
              "XRCP ckps ck8p 0 rppd w=8u l=1.284u b=0",
              "XRCN ckns ck8n 0 rppd w=8u l=1.284u b=0"]
    lines += [blocks.instance_line(instance) for instance in kept + wires]
    lines += blocks.bias_sources(subcircuits, kept)
    lines += blocks.steering_sources(held)
    lines.append(".option gminfactor=3")
    return lines, held


def offset_deck(corner, subcircuits):
    codes = Codes(ghf=GHF_SEARCH[0], glf=GLF_SEARCH, h1=0, dlev=0)
    lines, _ = idle_deck(corner, f"* offset calibration at {corner.name}", subcircuits, codes)
    lines += [".option rshunt=1e9", ".nodeset v(ibdfe)=0.5"]
    lines += blocks.control_head()
    lines += [f"set vhi = {corner.vdd_cmos:.4f}"]

    # engine walks in one transient, even and odd together, then the error
    lines += [f"let {name}_{key} = {value}" for name in ("e", "o", "r")
              for key, value in (("code", 0), ("last", -1), ("changes", 0), ("first", 0),
                                 ("second", 0), ("start", -1), ("done", 0), ("steps", 0))]
    lines += ["let phase = 0", "let count = 0", f"let tread = {edge_time(FIRST_EDGE) + READ_DELAY:.6e}",
              'set tread = "$&tread"', "stop when time > $tread",
              f"tran 1p {edge_time(2 * DWELL * STEP_LIMIT + FIRST_EDGE + 4):.4e} 0 {MAX_STEP:.1e}"]
    lines += [f"while count lt {2 * STEP_LIMIT}",
              "  if phase lt 0.5"]
    lines += ["  " + line for line in engine_lines("e", "v(xdfe.emp) - v(xdfe.emn)")]
    lines += ["    " + line for line in resume_lines(PERIOD / 2)]
    lines += ["  " + line for line in engine_lines("o", "v(xdfe.omp) - v(xdfe.omn)")]
    lines += ["    if (e_done gt 0.5) & (o_done gt 0.5)",
              "      let phase = 1",
              f"      let tread = tread + {ERROR_DELAY:.6e}",
              "    end"]
    lines += ["    " + line for line in resume_lines((DWELL - 0.5) * PERIOD)]
    lines += ["  else"]
    lines += ["  " + line for line in engine_lines("r", "v(ep) - v(en)")]
    lines += ["    if r_done gt 0.5", "      break", "    end"]
    lines += ["    " + line for line in resume_lines(DWELL * PERIOD)]
    lines += ["  end", "  let count = count + 1", "end"]
    for name in ("e", "o", "r"):
        for key in ("code", "first", "second", "start", "done", "steps"):
            lines.append(f'echo "walk_{name}_{key} = $&{name}_{key}"')
    lines += ["let tend = tread", 'echo "walk_end_s = $&tend"', "delete all"]
    lines += [f'set {name}_code = "$&{name}_code"' for name in ("e", "o", "r")]
    lines.append("destroy all")

    # offset DAC full scale either way, every other code at 0
    lines += dac_lines()

    # chain offset at each searched GHF code, calibrated codes
    for name in ("e", "o", "r"):
        lines.append(f"let dac_code = ${name}_code")
        lines += bus_lines(BUSES[{"e": "even", "o": "odd", "r": "error"}[name]], "dac_code")
    for ghf in GHF_SEARCH:
        for bit in range(4):
            level = "$vhi" if (ghf >> bit) & 1 else "0"
            lines.append(f"alter vghf{bit} dc = {level}")
        lines += ["op", "let ye = v(xdfe.sep) - v(xdfe.sen)", "let yo = v(xdfe.sop) - v(xdfe.son)",
                  f'echo "chain_even_{ghf} = $&ye"', f'echo "chain_odd_{ghf} = $&yo"', "destroy all"]
    lines += [".endc", ".end"]
    return finish(lines)


def resume_lines(advance):
    """Next stop advance seconds after this one, then on with the transient."""
    return [f"let tread = tread + {advance:.6e}", 'set tread = "$&tread"', "delete all",
            "stop when time > $tread", "resume"]


def engine_lines(name, flop):
    """One step of the offset engine for one decision, in ngspice's control language.

    A reading differing from the last one is a sign change. At the second the
    code is set to the mean of the two codes where the sign changed, a half
    rounded up, as the offset engine does; otherwise the code steps one toward
    the side the decision shows.
    """
    bus = BUSES[{"e": "even", "o": "odd", "r": "error"}[name]]
    lines = [f"if {name}_done lt 0.5",
             f"  let flop = {flop}",
             "  let high = flop[length(flop) - 1] gt 0",
             f"  if {name}_start lt -0.5",
             f"    let {name}_start = high",
             "  end",
             f"  let change = ({name}_last gt -0.5) * abs(high - {name}_last)",
             "  if change gt 0.5",
             f"    if {name}_changes gt 0.5",
             f"      let {name}_second = {name}_code",
             f"      let {name}_code = floor(({name}_first + {name}_code + 1) / 2)",
             f"      let {name}_done = 1",
             "    else",
             f"      let {name}_first = {name}_code",
             f"      let {name}_changes = 1",
             "    end",
             "  end",
             f"  if {name}_done lt 0.5",
             f"    let {name}_code = {name}_code + 1 - 2 * high",
             f"    let {name}_code = ({name}_code gt {FULL_SCALE}) * {FULL_SCALE} - ({name}_code lt -{FULL_SCALE}) * {FULL_SCALE}"
             f" + ({name}_code le {FULL_SCALE}) * ({name}_code ge -{FULL_SCALE}) * {name}_code",
             "  end",
             f"  let {name}_last = high",
             f"  let {name}_steps = {name}_steps + 1"]
    lines += ["  " + line for line in bus_lines(bus, f"{name}_code")]
    return lines + ["end"]


def bus_lines(bus, code):
    """Offset bus set to the signed code held in vector code, sign and magnitude."""
    lines = [f"let size = abs({code})"]
    for bit in range(6):
        lines += [f"let bit = (floor(size / {2 ** bit}) - 2 * floor(size / {2 ** (bit + 1)})) * $vhi",
                  'set level = "$&bit"', f"alter v{bus}{bit} dc = $level"]
    lines += [f"let bit = ({code} lt 0) * $vhi", 'set level = "$&bit"', f"alter v{bus}6 dc = $level"]
    return lines


def dac_lines():
    """Summer and error-stage outputs at full scale either way.

    The error step is referred to the summer output through the error stage's
    own gain, taken from the even DAC's swing in the same operating points.
    """
    lines = []
    for sign, label in ((1, "top"), (-1, "bottom")):
        for target, active in (("data", ("ofse", "ofso")), ("error", ("ofsr",))):
            for bus in BUSES.values():
                value = sign * FULL_SCALE if bus in active else 0
                lines += [f"let dac_code = {value}"] + bus_lines(bus, "dac_code")
            lines += ["op",
                      "let ye = v(xdfe.sep) - v(xdfe.sen)",
                      "let yo = v(xdfe.sop) - v(xdfe.son)",
                      "let zr = v(xdfe.zp) - v(xdfe.zn)",
                      f'echo "{target}_{label}_even = $&ye"', f'echo "{target}_{label}_odd = $&yo"',
                      f'echo "{target}_{label}_error = $&zr"', "destroy all"]
    return lines


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def dac_steps(values):
    """Each DAC's step and its smaller full-scale swing either way, in mV at the summer output."""
    def value(name):
        if name not in values:
            raise OffsetError(f"the offset deck printed no {name}")
        return values[name]

    steps, ranges = {}, {}
    for name in ("even", "odd"):
        top, bottom = value(f"data_top_{name}"), value(f"data_bottom_{name}")
        steps[name] = 1e3 * (top - bottom) / (2 * FULL_SCALE)
        ranges[name] = 1e3 * min(top, -bottom)
    gain = ((value("data_top_error") - value("data_bottom_error"))
            / (value("data_top_even") - value("data_bottom_even")))
    if gain <= 0:
        raise OffsetError(f"the error stage's gain from the summer output is {gain:.3g}")
    top, bottom = value("error_top_error") / gain, value("error_bottom_error") / gain
    steps["error"] = 1e3 * (top - bottom) / (2 * FULL_SCALE)
    ranges["error"] = 1e3 * min(top, -bottom)
    for name, step in steps.items():
        if step <= 0:
            raise OffsetError(f"the {name} offset DAC steps the wrong way ({step:.3g} mV a code)")
    return steps, ranges, gain


def reduce(values):
    """Codes, thresholds and DAC figures from the values that the offset deck printed."""
    def value(name):
        if name not in values:
            raise OffsetError(f"the offset deck printed no {name}")
        return values[name]

    steps, ranges, gain = dac_steps(values)
    result = {"steps_mv": steps, "ranges_mv": ranges, "error_gain": gain,
              "edges": {}, "codes": {}, "offset_mv": {}, "split_mv": {}, "thresholds_mv": {},
              "engine_steps": {}}
    for name in DECISIONS:
        key = KEYS[name]
        if value(f"walk_{key}_done") < 0.5:
            raise OffsetError(f"the {name} decision did not change sign twice within "
                              f"{STEP_LIMIT} engine steps (the engine's time-out)")
        up, down = walk_edges(value(f"walk_{key}_start") > 0.5,
                              round(value(f"walk_{key}_first")), round(value(f"walk_{key}_second")))
        code = engine_code(up, down)
        if round(value(f"walk_{key}_code")) != code:
            raise OffsetError(f"ngspice set the {name} code to {value(f'walk_{key}_code'):g}, "
                              f"the edges {up} and {down} give {code}")
        offset, split = before_calibration(up, down, steps[name])
        result["edges"][name] = (up, down)
        result["codes"][name] = code
        result["offset_mv"][name] = offset
        result["split_mv"][name] = split
        result["engine_steps"][name] = round(value(f"walk_{key}_steps"))

    # the error decision was calibrated with the even code set, which moves its input too
    result["offset_mv"]["error"] += result["codes"]["even"] * steps["even"]

    # thresholds at each searched GHF code: the latch's own threshold does not
    # move with GHF, so the chain's offset at the summer output carries the change
    for name in DECISIONS:
        up, down = result["edges"][name]
        after_zero, after_one = thresholds(up, down, result["codes"][name], steps[name])
        summer = "odd" if name == "odd" else "even"
        base = value(f"chain_{summer}_{GHF_SEARCH[0]}")
        table = {}
        for ghf in GHF_SEARCH:
            shift = 1e3 * (value(f"chain_{summer}_{ghf}") - base)
            table[ghf] = (after_zero - shift, after_one - shift)
        result["thresholds_mv"][name] = table
    result["ghf_shift_mv"] = {
        summer: farthest(1e3 * (value(f"chain_{summer}_{ghf}") - value(f"chain_{summer}_{GHF_SEARCH[0]}"))
                         for ghf in GHF_SEARCH)
        for summer in ("even", "odd")}
    return result


def measure_offsets(corner, sample=None, run_dir=None):
    """Calibrate the three decisions at idle by the offset engine's rule and measure their thresholds.

    One ngspice run holds the whole measurement, because a mismatch sample
    holds within one run only. Returns the dictionary of reduce() with the
    run's CPU seconds added.
    """
    folder = run_dir or corner.folder
    cpu_start = spice.child_cpu_seconds()
    log = spice.run(offset_deck(corner, netlist.read_circuits()), folder, "offset")
    blocks.check_operating_point(log, "offset")
    result = reduce(waveform.read_ngspice_values(log))
    result["sample"] = sample
    result["cpu_s"] = spice.child_cpu_seconds() - cpu_start
    return result


def figures(result):
    """Figures printed by the offset bench."""
    out = {}
    for name in DECISIONS:
        table = result["thresholds_mv"][name]
        out[f"decision_{name}_mv"] = farthest(v for pair in table.values() for v in pair)
    for name in DECISIONS:
        out[f"{name}_code"] = result["codes"][name]
        out[f"{name}_offset_mv"] = result["offset_mv"][name]
        out[f"{name}_split_mv"] = result["split_mv"][name]
        out[f"{name}_step_mv"] = result["steps_mv"][name]
        out[f"{name}_range_mv"] = result["ranges_mv"][name]
        out[f"{name}_engine_steps"] = result["engine_steps"][name]
    for summer, shift in result["ghf_shift_mv"].items():
        out[f"ghf_shift_{summer}_mv"] = shift
    out["ofs_step_mv"] = max(result["steps_mv"].values())
    out["ofs_range_mv"] = min(result["ranges_mv"].values())
    out["error_gain"] = result["error_gain"]
    return out


def main():
    cpu_start = time.process_time()
    corner = spice.Corner.from_environment()
    seed = os.environ.get("SIGNOFF_SEED", "")
    result = measure_offsets(corner, sample=seed or None)
    print(f"offset at {corner.name}{', mismatch seed ' + seed if seed else ''}: pads idle, CTLE and DFE core "
          f"as wired in the lane, GHF {GHF_SEARCH[0]} and GLF {GLF_SEARCH} during calibration, "
          "H1 and DLEV at code 0, schematic")
    print("the offset engine's steps run inside one transient, one code a period; thresholds at GHF "
          f"{', '.join(map(str, GHF_SEARCH))} are the calibrated edges less the change of the chain's "
          "offset at the summer output from the calibration code")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {result['cpu_s'] + time.process_time() - cpu_start:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, SpiceError, waveform.WaveformError, OSError, KeyError, ValueError) as error:
        traceback.print_exc()
        print(f"offset failed: {error}", file=sys.stderr)
        sys.exit(1)
