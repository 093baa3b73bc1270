# =============================================================================
# phase_scan.py    transistor lane and model eye around the chosen phase
# =============================================================================
"""Phase scan of the lane at one corner, outside sign-off.

    python -m lairrx.phase_scan run [OFFSET_PS ...]    lane runs, two at a time
    python -m lairrx.phase_scan table [OFFSET_PS ...]  doc/phase_scan_CORNER.txt from those runs
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lairrx import lane, linkmodel, linktable, model, waveform
from lairrx.spice import ROOT

CORNER       = os.environ.get("CORNER", "tt")
OFFSETS_PS   = (-10.0, 0.0, 10.0)
MODEL_STEP   = 5.0          # ps, model rows between and beyond the lane's
PARALLEL     = 2            # lane runs at once
SCAN_FOLDER  = ROOT / "build" / "phase_scan"
FIGURE_LINE  = re.compile(r"^([a-z_0-9]+) = (\S+)$")
CODES        = ("trim_code", "ghf_code", "glf_code", "h1_code", "dlev_code")


class ScanError(RuntimeError):
    pass


def run_name(offset_ps):
    return f"{CORNER}_{offset_ps:g}"


def run_folder(offset_ps):
    return SCAN_FOLDER / run_name(offset_ps)


def lane_command(offset_ps):
    return ["signoff", "sim", "signoff/lane.toml", "lane", "--corner", CORNER, "--samples", "0",
            "--out", str(run_folder(offset_ps).relative_to(ROOT))]


# -----------------------------------------------------------------------------
# Lane runs
# -----------------------------------------------------------------------------
def run_lane(offset_ps):
    folder = run_folder(offset_ps)
    folder.parent.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, lane.PHASE_OFFSET_VARIABLE: f"{offset_ps:g}"}
    with open(folder.parent / f"{run_name(offset_ps)}.log", "w") as log:
        result = subprocess.run(lane_command(offset_ps), cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    return offset_ps, result.returncode


def run_all(offsets):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(run_lane, offsets))
    failed = [offset for offset, code in results if code != 0]
    for offset in failed:
        print(f"lane run at {offset:+g} ps failed, see {run_folder(offset)}.log")
    return 1 if failed else 0


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def lane_figures(offset_ps):
    """Figures printed by one lane run; a run that printed none is an error."""
    log = run_folder(offset_ps) / "spec" / "lane" / CORNER / "command.log"
    if not log.is_file():
        raise ScanError(f"no lane run at {offset_ps:+g} ps ({log} is missing)")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ("errors", "sampling_phase_ps") + CODES if name not in figures]
    if missing:
        raise ScanError(f"the lane run at {offset_ps:+g} ps printed no {', '.join(missing)} ({log})")
    printed = figures.get("phase_offset_ps", 0.0)
    if abs(printed - offset_ps) > 1e-6:
        raise ScanError(f"the lane run named {offset_ps:+g} ps ran at {printed:+g} ps")
    return figures


def model_scan(offsets_ps, codes, centre_s):
    """Model eye at each offset from centre_s with the codes fixed as trained, and with h1 and DLEV trained there.

    The model is rebuilt from the chosen-phase run's own AC responses and link table.
    Returns the phase that the model chooses on them and the rows.
    """
    folder = run_folder(0.0) / "spec" / "lane" / CORNER
    table = linktable.read(folder / "link.table")
    ghf = int(codes["ghf_code"])
    data = waveform.read_wrdata(folder / "ac" / f"ac_{ghf}.txt", ["hpad", "hctle", "hsum"])
    response = {"freq": data["frequency"], "pad": data["hpad"], "ctle": data["hctle"], "summer": data["hsum"]}
    pulse = linkmodel.code_pulses({ghf: response}, table.h1_mv, table.dlev_mv, table.settled_frac)[ghf]
    h1_levels = np.asarray(table.h1_mv, dtype=float)
    dlev_levels = np.asarray(table.dlev_mv, dtype=float)
    fixed_h1 = h1_levels[int(codes["h1_code"])]
    rows = {}
    for offset in offsets_ps:
        moved = linkmodel.at_phase(pulse, centre_s + offset * 1e-12)
        h1_code, _ = model.lms_codes(moved["cursors"], moved["main"], h1_levels, dlev_levels,
                                     table.settled_frac)
        rows[offset] = {"fixed": linkmodel.opening(moved, fixed_h1, table.settled_frac),
                        "retrained": linkmodel.opening(moved, h1_levels[h1_code], table.settled_frac),
                        "h1_code": h1_code,
                        "residue": moved["cursors"][moved["main"] + 1] - table.settled_frac * fixed_h1}
    return pulse["phase"], rows


def cell(figures, name, form):
    return form.format(figures[name]) if name in figures else "-"


def write_table(offsets, path):
    lanes = {offset: lane_figures(offset) for offset in offsets}
    if 0.0 not in lanes:
        raise ScanError("the scan needs the lane run at the chosen phase (0 ps)")
    codes = {name: lanes[0.0][name] for name in CODES}
    for offset, figures in lanes.items():
        moved = {name: figures.get(name) for name in CODES}
        if moved != codes:
            raise ScanError(f"the lane run at {offset:+g} ps trained other codes ({moved} against {codes})")

    span = max(abs(offset) for offset in offsets)
    model_offsets = sorted(set(offsets) | set(np.arange(-span, span + MODEL_STEP / 2, MODEL_STEP)))
    centre = lanes[0.0]["sampling_phase_ps"] * 1e-12
    for offset, figures in lanes.items():
        if abs(figures["sampling_phase_ps"] * 1e-12 - centre) > 0.01e-12:
            raise ScanError(f"the lane run at {offset:+g} ps was trained at {figures['sampling_phase_ps']:.2f} ps, "
                            f"the chosen-phase run at {centre * 1e12:.2f} ps")
    chosen, rows = model_scan(model_offsets, codes, centre)

    lines = [
        f"Phase scan of the lane at {CORNER}, written by python -m lairrx.phase_scan table (make phase_scan).",
        f"Lane runs: {lane.PHASE_OFFSET_VARIABLE}=OFFSET signoff sim signoff/lane.toml lane --corner {CORNER} "
        f"--samples 0, one run for each offset, folders build/phase_scan/{CORNER}_OFFSET.",
        "Every run trains at the chosen phase and keeps those codes, and only the bench clock moves.",
        f"Chosen phase {centre * 1e12:.2f} ps, codes TRIM {codes['trim_code']:.0f}, GHF {codes['ghf_code']:.0f}, "
        f"GLF {codes['glf_code']:.0f}, H1 {codes['h1_code']:.0f}, DLEV {codes['dlev_code']:.0f}.",
        "Lane columns are from the transistor lane (schematic), PRBS7 through the channel. Model columns are "
        "the link model rebuilt from the chosen-phase run's block runs, statistical eye at 1e-12 with "
        f"{linkmodel.NOISE_RMS_MV} mV and {linkmodel.RJ_RMS_PS} ps rms, with H1 as trained (fixed) and with "
        "H1 and DLEV where LMS would settle at that phase (retrained).",
        f"On the same block runs the phase rule of this revision chooses {chosen * 1e12:.2f} ps.",
        "",
    ]
    header = ("offset_ps", "errors", "bits", "lane_eye_mv", "lane_h1_residue_mv", "error_flop_edges",
              "model_eye_same_bits_mv", "model_h1_residue_mv", "model_fixed_mv", "model_retrained_mv",
              "retrained_h1_code")
    widths = [max(len(name), 9) for name in header]
    lines.append("  ".join(name.rjust(width) for name, width in zip(header, widths)))
    for offset in model_offsets:
        figures = lanes.get(offset, {})
        row = rows[offset]
        values = (f"{offset:+.0f}", cell(figures, "errors", "{:.0f}"), cell(figures, "bits", "{:.0f}"),
                  cell(figures, "eye_height_mv", "{:.1f}"), cell(figures, "lane_h1_residue_mv", "{:+.1f}"),
                  cell(figures, "error_flop_edges", "{:.0f}"), cell(figures, "model_eye_mv", "{:.1f}"),
                  f"{row['residue']:+.1f}", f"{row['fixed']:.1f}", f"{row['retrained']:.1f}",
                  f"{row['h1_code']}")
        lines.append("  ".join(value.rjust(width) for value, width in zip(values, widths)))
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv):
    if not argv or argv[0] not in ("run", "table"):
        print(__doc__.strip())
        return 2
    offsets = [float(value) for value in argv[1:]] or list(OFFSETS_PS)
    if argv[0] == "run":
        return run_all(offsets)
    path = write_table(offsets, ROOT / "doc" / f"phase_scan_{CORNER}.txt")
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ScanError, linktable.LinkTableError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"phase scan failed: {error}", file=sys.stderr)
        sys.exit(1)
