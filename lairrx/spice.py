# =============================================================================
# spice.py    ngspice runs for the lane and block measurements
# =============================================================================
import os
import re
import resource
import shutil
import subprocess
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice prints these for a broken deck and still exits 0 in batch mode. A
# time step that fails in the first tran command is followed by "simulation(s)
# aborted", so the time step is searched first to keep its instant in the error.
FATAL_PATTERNS = (
    re.compile(r"^\s*Error[: ]", re.IGNORECASE | re.MULTILINE),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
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
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def call(command, cwd=None):
    """Run one command to its end; return (exit code, stdout, stderr) and book its CPU to this thread."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err)
        # wait4 instead of wait, because it gives this child's own rusage even
        # when another thread's child ends at the same time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    book(usage.ru_utime + usage.ru_stime)
    return process.returncode, stdout, stderr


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
    returncode, stdout, stderr = call(["ngspice", "-b", deck_path.name], cwd=folder)
    log = stdout + stderr
    log_path.write_text(log)
    if returncode != 0:
        raise SpiceError(f"ngspice exited {returncode} on {deck_path}; see {log_path}")
    for pattern in FATAL_PATTERNS:
        match = pattern.search(log)
        if match:
            line = log[match.start():log.find("\n", match.start())].strip()
            raise SpiceError(f"ngspice failed on {deck_path}: {line}; see {log_path}")
    return log


# -----------------------------------------------------------------------------
# CPU booking
# -----------------------------------------------------------------------------
_meter = threading.local()


def book(seconds):
    _meter.seconds = cpu_seconds() + seconds


def cpu_seconds():
    """CPU seconds of the runs this thread has made, and of the threads it ran through in_parallel."""
    return getattr(_meter, "seconds", 0.0)


def child_cpu_seconds():
    """CPU seconds of every finished child of this process so far, whichever thread ran it."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def in_parallel(*jobs):
    """Run each job in a thread of its own and return their results in order.

    A job's runs are booked to the calling thread. The first job's error is
    raised once every job has ended, so no run is left behind.
    """
    results = [None] * len(jobs)
    errors = [None] * len(jobs)
    spent = [0.0] * len(jobs)

    def work(index, job):
        try:
            results[index] = job()
        except BaseException as error:
            errors[index] = error
        spent[index] = cpu_seconds()

    threads = [threading.Thread(target=work, args=(index, job)) for index, job in enumerate(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    book(sum(spent))
    for error in errors:
        if error is not None:
            raise error
    return results
