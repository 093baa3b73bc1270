# =============================================================================
# spice.py    ngspice runs for the lane and block measurements
# =============================================================================
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice prints these for a broken deck and still exits 0 in batch mode
FATAL_PATTERNS = (
    re.compile(r"^\s*Error[: ]", re.IGNORECASE | re.MULTILINE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"no such (vector|device)", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    vdd_cmos: float
    temp: float
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_CMOS",
                                   "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SpiceError("corner environment incomplete, missing " + ", ".join(missing))
        corner = cls(name=os.environ["SIGNOFF_CORNER"],
                     header=Path(os.environ["SIGNOFF_HEADER"]),
                     netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                     vdd=float(os.environ["SIGNOFF_VDD"]),
                     vdd_cmos=float(os.environ["SIGNOFF_VDD_CMOS"]),
                     temp=float(os.environ["SIGNOFF_TEMP"]),
                     folder=Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        return corner


def spiceinit_text():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    """Run one deck in its own folder; return the log text."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    for pattern in FATAL_PATTERNS:
        match = pattern.search(log)
        if match:
            line = log[match.start():log.find("\n", match.start())].strip()
            raise SpiceError(f"ngspice failed on {deck_path}: {line}; see {log_path}")
    return log


def child_cpu_seconds():
    """CPU seconds of every finished ngspice run of this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
