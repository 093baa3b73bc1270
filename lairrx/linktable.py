# =============================================================================
# linktable.py    link table writer and strict reader
# =============================================================================
import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

CODES = 64
GHF_CODES = 16
SEARCH_GHF = (3, 7, 11, 15)     # CTLE_CONFIG at reset, the codes the CTLE search tries
SOURCES = ("schematic", "extracted", "model", "cases")
KEYWORDS = ("scope", "corner", "source", "settled_frac", "noise_mv", "latency_words",
            "trim_settle_words", "cmp", "h1_mv", "dlev_mv", "offset_mv", "split_mv", "ofs_step_mv",
            "cursors")
TRIM_KEYWORDS = ("scope", "corner", "source", "trim_settle_words", "cmp")

# A comparator left unresolved at its trip code in a noiseless transient is
# metastable, and noise settles it on silicon, so the harness draws it.
EITHER = "x"

# Offset terms, one value a decision in the order below. Where no bench gives
# them, the writer puts in these and says so on stdout and in the table.
DECISIONS = ("even", "odd", "error")
OFFSET_DEFAULTS = {"offset_mv":   (0.0, 0.0, 0.0),
                   "split_mv":    (0.0, 0.0, 0.0),
                   "ofs_step_mv": (1.0, 1.0, 1.0)}
DEFAULT_NOTICE = "offset_terms_default = 1"


class LinkTableError(ValueError):
    pass


def offset_code(register):
    """Signed value of a 7-bit offset register; bit 6 is the sign."""
    if not 0 <= register <= 0x7F:
        raise LinkTableError(f"offset code {register} is not 7 bits")
    size = register & 0x3F
    return -size if register & 0x40 else size


@dataclass
class Cursors:
    main: int
    values: list

    @property
    def main_mv(self):
        return self.values[self.main]


@dataclass
class LinkTable:
    corner: str
    source: str
    settled_frac: float
    noise_mv: float
    latency_words: int
    trim_settle_words: int
    cmp: list
    h1_mv: list
    dlev_mv: list
    cursors: dict = field(default_factory=dict)
    offset_mv: list = None
    split_mv: list = None
    ofs_step_mv: list = None


@dataclass
class TrimTable:
    """The replica comparator alone, for a run of the trim engine."""
    corner: str
    source: str
    trim_settle_words: int
    cmp: list


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def write(path, table, comment=()):
    """Write `table` to `path`, with `comment` lines on top."""
    if isinstance(table, TrimTable):
        check_trim(table)
        lines = [f"# {line}".rstrip() for line in comment]
        lines += ["scope             trim",
                  f"corner            {table.corner}",
                  f"source            {table.source}",
                  f"trim_settle_words {table.trim_settle_words}",
                  "cmp               " + " ".join(str(v) for v in table.cmp)]
        Path(path).write_text("\n".join(lines) + "\n")
        return
    defaults = [name for name in OFFSET_DEFAULTS if getattr(table, name) is None]
    table = dataclasses.replace(table, **{name: list(OFFSET_DEFAULTS[name]) for name in defaults})
    check(table)
    lines = [f"# {line}".rstrip() for line in comment]
    if defaults:
        lines.append(f"# {', '.join(defaults)}: defaults, no offset bench figures given")
        print(DEFAULT_NOTICE)
        print(f"link table {path}: {', '.join(defaults)} are defaults, not measured")
    lines += [
        f"corner            {table.corner}",
        f"source            {table.source}",
        f"settled_frac      {_number(table.settled_frac)}",
        f"noise_mv          {_number(table.noise_mv)}",
        f"latency_words     {table.latency_words}",
        f"trim_settle_words {table.trim_settle_words}",
        "cmp               " + " ".join(str(v) for v in table.cmp),
        "h1_mv             " + " ".join(_number(v) for v in table.h1_mv),
        "dlev_mv           " + " ".join(_number(v) for v in table.dlev_mv),
        "offset_mv         " + " ".join(_number(v) for v in table.offset_mv),
        "split_mv          " + " ".join(_number(v) for v in table.split_mv),
        "ofs_step_mv       " + " ".join(_number(v) for v in table.ofs_step_mv),
    ]
    for ghf in sorted(table.cursors):
        cursors = table.cursors[ghf]
        values = " ".join(_number(v) for v in cursors.values)
        lines.append(f"cursors           {ghf} {cursors.main} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def _number(value):
    return repr(float(value))


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read(path):
    """Read a link table; any fault in it raises LinkTableError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LinkTableError(f"{path}: cannot read the link table ({error.strerror})") from None

    seen = {}
    cursors = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        where = f"{path}:{number}"
        keyword, values = line[0], line[1:]
        if keyword not in KEYWORDS:
            raise LinkTableError(f"{where}: unknown keyword '{keyword}'")
        if keyword == "cursors":
            ghf, main, levels = _cursor_line(where, values)
            if ghf in cursors:
                raise LinkTableError(f"{where}: cursors for GHF {ghf} given twice")
            cursors[ghf] = Cursors(main, levels)
            continue
        if keyword in seen:
            raise LinkTableError(f"{where}: '{keyword}' given twice")
        seen[keyword] = (where, values)

    def scalar(keyword, convert):
        where, values = seen[keyword]
        if len(values) != 1:
            raise LinkTableError(f"{where}: '{keyword}' takes one value, got {len(values)}")
        return convert(where, values[0])

    def vector(keyword, convert, count=CODES, what=""):
        where, values = seen[keyword]
        if len(values) != count:
            raise LinkTableError(f"{where}: '{keyword}' takes {count} values{what}, got {len(values)}")
        return [convert(where, v) for v in values]

    def per_decision(keyword):
        return vector(keyword, _float, len(DECISIONS), f" ({', '.join(DECISIONS)})")

    scope = scalar("scope", _word) if "scope" in seen else "lane"
    if scope not in ("lane", "trim"):
        raise LinkTableError(f"{seen['scope'][0]}: scope '{scope}' is neither lane nor trim")
    needed = TRIM_KEYWORDS if scope == "trim" else KEYWORDS
    missing = [k for k in needed if k not in ("scope", "cursors") and k not in seen]
    if missing:
        raise LinkTableError(f"{path}: missing {', '.join(missing)}")
    if scope == "trim":
        extra = [k for k in seen if k not in TRIM_KEYWORDS] + (["cursors"] if cursors else [])
        if extra:
            raise LinkTableError(f"{path}: '{extra[0]}' has no place in a trim table")
        table = TrimTable(corner=scalar("corner", _word), source=scalar("source", _word),
                          trim_settle_words=scalar("trim_settle_words", _integer),
                          cmp=vector("cmp", _decision))
        try:
            check_trim(table)
        except LinkTableError as error:
            raise LinkTableError(f"{path}: {error}") from None
        return table
    if not cursors:
        raise LinkTableError(f"{path}: no cursors line")

    table = LinkTable(
        corner=scalar("corner", _word),
        source=scalar("source", _word),
        settled_frac=scalar("settled_frac", _float),
        noise_mv=scalar("noise_mv", _float),
        latency_words=scalar("latency_words", _integer),
        trim_settle_words=scalar("trim_settle_words", _integer),
        cmp=vector("cmp", _decision),
        h1_mv=vector("h1_mv", _float),
        dlev_mv=vector("dlev_mv", _float),
        cursors=cursors,
        offset_mv=per_decision("offset_mv"),
        split_mv=per_decision("split_mv"),
        ofs_step_mv=per_decision("ofs_step_mv"),
    )
    try:
        check(table)
    except LinkTableError as error:
        raise LinkTableError(f"{path}: {error}") from None
    return table


def _cursor_line(where, values):
    if len(values) < 3:
        raise LinkTableError(f"{where}: 'cursors' takes GHF, MAIN and at least one cursor")
    ghf = _integer(where, values[0])
    main = _integer(where, values[1])
    levels = [_float(where, v) for v in values[2:]]
    if not 0 <= ghf < GHF_CODES:
        raise LinkTableError(f"{where}: GHF code {ghf} outside 0..{GHF_CODES - 1}")
    if not 0 <= main < len(levels):
        raise LinkTableError(f"{where}: MAIN {main} outside the {len(levels)} cursors given")
    return ghf, main, levels


def _word(where, text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise LinkTableError(f"{where}: '{text}' is not a name")
    return text


def _float(where, text):
    try:
        value = float(text)
    except ValueError:
        raise LinkTableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LinkTableError(f"{where}: '{text}' is not a finite number")
    return value


def _decision(where, text):
    return EITHER if text == EITHER else _integer(where, text)


def _integer(where, text):
    if not re.fullmatch(r"[+-]?[0-9]+", text):
        raise LinkTableError(f"{where}: '{text}' is not an integer")
    return int(text)


# -----------------------------------------------------------------------------
# Ranges
# -----------------------------------------------------------------------------

def check_trim(table):
    """Raise LinkTableError for a trim table that the harness could not run."""
    _word("corner", str(table.corner))
    if table.source not in SOURCES:
        raise LinkTableError(f"source '{table.source}' is none of {', '.join(SOURCES)}")
    value = table.trim_settle_words
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 64:
        raise LinkTableError(f"trim_settle_words {value!r} is not an integer in 0..64")
    if len(table.cmp) != CODES:
        raise LinkTableError(f"cmp holds {len(table.cmp)} values, not {CODES}")
    if any(v not in (0, 1, EITHER) or isinstance(v, bool) for v in table.cmp):
        raise LinkTableError("cmp holds a value other than 0, 1 and x")


def check(table):
    """Raise LinkTableError for a table that the harness could not run."""
    check_trim(TrimTable(table.corner, table.source, table.trim_settle_words, table.cmp))
    if not 0.0 <= table.settled_frac <= 1.0:
        raise LinkTableError(f"settled_frac {table.settled_frac} outside 0..1")
    if not table.noise_mv >= 0.0:
        raise LinkTableError(f"noise_mv {table.noise_mv} is negative")
    value = table.latency_words
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 64:
        raise LinkTableError(f"latency_words {value!r} is not an integer in 0..64")
    for name in ("h1_mv", "dlev_mv"):
        if len(getattr(table, name)) != CODES:
            raise LinkTableError(f"{name} holds {len(getattr(table, name))} values, not {CODES}")
    for name in ("h1_mv", "dlev_mv"):
        if not all(math.isfinite(v) for v in getattr(table, name)):
            raise LinkTableError(f"{name} holds a value that is not a finite number")
    for name in OFFSET_DEFAULTS:
        values = getattr(table, name)
        if values is None or len(values) != len(DECISIONS):
            raise LinkTableError(f"{name} must hold {len(DECISIONS)} values ({', '.join(DECISIONS)})")
        if not all(math.isfinite(v) for v in values):
            raise LinkTableError(f"{name} holds a value that is not a finite number")
    if any(v < 0.0 for v in table.split_mv):
        raise LinkTableError("split_mv holds a negative value")
    if any(v <= 0.0 for v in table.ofs_step_mv):
        raise LinkTableError("ofs_step_mv holds a value not above 0")
    if not table.cursors:
        raise LinkTableError("no cursors")
    for ghf, cursors in table.cursors.items():
        if not 0 <= ghf < GHF_CODES:
            raise LinkTableError(f"GHF code {ghf} outside 0..{GHF_CODES - 1}")
        if not cursors.values or not 0 <= cursors.main < len(cursors.values):
            raise LinkTableError(f"GHF {ghf}: MAIN {cursors.main} outside its {len(cursors.values)} cursors")
        if len(cursors.values) > 128:
            raise LinkTableError(f"GHF {ghf}: {len(cursors.values)} cursors, more than 128")
        if not all(math.isfinite(v) for v in cursors.values):
            raise LinkTableError(f"GHF {ghf}: a cursor is not a finite number")
