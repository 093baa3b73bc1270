# =============================================================================
# waveform.py    readers for ngspice wrdata files and printed values
# =============================================================================

import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# -----------------------------------------------------------------------------
# wrdata tables
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read the named vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time or frequency) and is returned under its
    own name. A name given twice in a row in the header is a complex vector
    (real, imaginary), as ngspice writes AC results, and is returned complex.
    Names match without regard to case.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    numbered = [(n, line) for n, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")

    header = numbered[0][1].lower().split()
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header of vector names (set wr_vecnames)")
    scale = header[0]
    if len(numbered) < 2:
        raise WaveformError(f"{path}: header but no data rows")

    # columns of each requested vector
    columns = {}
    for name in names:
        key = name.lower()
        if key == scale:
            continue
        if key not in header:
            raise WaveformError(f"{path}: no vector {name!r} in its header")
        first = header.index(key)
        pair = first + 1 < len(header) and header[first + 1] == key
        columns[name] = (first, first + 1) if pair else (first,)

    # rows
    numbers = [n for n, _ in numbered[1:]]
    rows = [line.split() for _, line in numbered[1:]]
    width = len(header)
    for number, row in zip(numbers, rows):
        if len(row) != width:
            raise WaveformError(f"{path}: line {number} has {len(row)} values, header has {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        number, row = next((n, row) for n, row in zip(numbers, rows) if not all(map(_parses, row)))
        raise WaveformError(f"{path}: line {number} does not parse: {' '.join(row)}") from None

    if not np.all(np.isfinite(table)):
        row = np.nonzero(~np.isfinite(table).all(axis=1))[0][0]
        raise WaveformError(f"{path}: NaN or infinite value on line {numbers[row]}")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = np.nonzero(steps <= 0)[0][0] + 1
        raise WaveformError(f"{path}: {scale} does not increase at line {numbers[row]}")

    result = {scale: table[:, 0]}
    for name, cols in columns.items():
        if len(cols) == 2:
            result[name] = table[:, cols[0]] + 1j * table[:, cols[1]]
        else:
            result[name] = table[:, cols[0]]
    return result


# -----------------------------------------------------------------------------
# printed values
# -----------------------------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=\s*(.*?)\s*$")
_VALUE = re.compile(rf"^({_NUMBER})(?:\s*,\s*({_NUMBER}))?(?:\s+\w+=\s*{_NUMBER})*$")


def read_ngspice_values(text):
    """Parse the `name = number` lines that ngspice echo, meas and print write.

    Trailing fields such as `at=` or `from= to=` are dropped, and `re,im` gives
    a complex value. A line shaped as an assignment whose value does not parse
    (a failed measurement, NaN) raises WaveformError. The last value of a name wins.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        assignment = _ASSIGNMENT.match(line)
        if not assignment:
            continue
        name, value = assignment.groups()
        parsed = _VALUE.match(value)
        if not parsed:
            raise WaveformError(f"line {number}: value of {name} does not parse: {line.strip()}")
        real, imaginary = parsed.groups()
        values[name] = float(real) if imaginary is None else complex(float(real), float(imaginary))
    return values


def _is_number(text):
    return re.fullmatch(_NUMBER, text) is not None


def _parses(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
