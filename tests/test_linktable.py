# =============================================================================
# test_linktable.py    link table writer and reader
# =============================================================================

import pytest

from lairrx import linktable
from lairrx.linktable import Cursors, LinkTable, LinkTableError


def sample_table():
    return LinkTable(
        corner="ss_hot",
        source="model",
        settled_frac=0.93,
        noise_mv=1.5,
        latency_words=6,
        trim_settle_words=4,
        cmp=[1] * 26 + [0] * 38,
        h1_mv=[120.0 * code / 63 for code in range(64)],
        dlev_mv=[300.0 * code / 63 for code in range(64)],
        cursors={11: Cursors(1, [-7.0, 150.0, 45.0, 5.0]), 3: Cursors(0, [130.0, 55.5])},
        offset_mv=[4.5, -12.25, 20.0],
        split_mv=[2.5, 3.0, 9.5],
        ofs_step_mv=[1.1, 1.05, 0.95],
    )


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "link.table"
    linktable.write(path, sample_table(), comment=["generated for a test"])
    return path


def replace_line(path, keyword, new):
    lines = path.read_text().splitlines()
    lines = [new if line.split()[:1] == [keyword] else line for line in lines]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# round trip
# -----------------------------------------------------------------------------

def test_round_trip_is_exact(written):
    assert linktable.read(written) == sample_table()


def test_known_values(written):
    table = linktable.read(written)
    assert table.cmp.index(0) == 26
    assert table.h1_mv[63] == pytest.approx(120.0)
    assert table.dlev_mv[1] == pytest.approx(4.7619, abs=1e-4)
    assert table.cursors[11].main_mv == 150.0
    assert table.cursors[11].values[2] == 45.0
    assert table.cursors[3].values[0] == 130.0


def test_comment_and_layout(written):
    lines = written.read_text().splitlines()
    assert lines[0] == "# generated for a test"
    assert lines[-2].split()[:3] == ["cursors", "3", "0"]
    assert lines[-1].split()[:3] == ["cursors", "11", "1"]


def test_offset_terms_in_decision_order(written):
    table = linktable.read(written)
    assert table.offset_mv == [4.5, -12.25, 20.0]
    assert table.split_mv[2] == 9.5
    assert table.ofs_step_mv[1] == 1.05


def test_offset_terms_default_where_none_given(tmp_path, capsys):
    table = sample_table()
    table.offset_mv = table.split_mv = table.ofs_step_mv = None
    linktable.write(tmp_path / "link.table", table)
    out = capsys.readouterr().out
    assert linktable.DEFAULT_NOTICE in out.splitlines()
    assert "offset_mv, split_mv, ofs_step_mv are defaults" in out
    back = linktable.read(tmp_path / "link.table")
    assert (back.offset_mv, back.split_mv, back.ofs_step_mv) == ([0.0] * 3, [0.0] * 3, [1.0] * 3)
    assert "defaults, no offset bench figures given" in (tmp_path / "link.table").read_text()
    assert table.offset_mv is None


def test_given_offset_terms_print_no_notice(tmp_path, capsys):
    linktable.write(tmp_path / "link.table", sample_table())
    assert linktable.DEFAULT_NOTICE not in capsys.readouterr().out


def test_trailing_comments_and_blank_lines(written):
    text = written.read_text().replace("noise_mv          1.5", "noise_mv 1.5   # rms\n\n")
    written.write_text(text)
    assert linktable.read(written).noise_mv == 1.5


# -----------------------------------------------------------------------------
# faults the reader must refuse
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(LinkTableError, match="cannot read"):
        linktable.read(tmp_path / "none.table")


def test_missing_keyword(written):
    replace_line(written, "latency_words", "")
    with pytest.raises(LinkTableError, match="missing latency_words"):
        linktable.read(written)


def test_no_cursors(written):
    replace_line(written, "cursors", "")
    with pytest.raises(LinkTableError, match="no cursors"):
        linktable.read(written)


def test_repeated_keyword(written):
    written.write_text(written.read_text() + "noise_mv 2.0\n")
    with pytest.raises(LinkTableError, match="given twice"):
        linktable.read(written)


def test_repeated_cursor_code(written):
    written.write_text(written.read_text() + "cursors 3 0 1.0\n")
    with pytest.raises(LinkTableError, match="GHF 3 given twice"):
        linktable.read(written)


def test_unknown_keyword(written):
    written.write_text(written.read_text() + "offset_code 2.0\n")
    with pytest.raises(LinkTableError, match="unknown keyword 'offset_code'"):
        linktable.read(written)


def test_short_vector(written):
    replace_line(written, "dlev_mv", "dlev_mv " + " ".join(["1.0"] * 63))
    with pytest.raises(LinkTableError, match="64 values, got 63"):
        linktable.read(written)


def test_two_scalars(written):
    replace_line(written, "settled_frac", "settled_frac 0.9 0.95")
    with pytest.raises(LinkTableError, match="one value, got 2"):
        linktable.read(written)


@pytest.mark.parametrize("keyword, line, message", [
    ("noise_mv", "noise_mv 1.5mV", "not a number"),
    ("noise_mv", "noise_mv nan", "not a finite number"),
    ("latency_words", "latency_words 6.0", "not an integer"),
    ("cmp", "cmp " + " ".join(["2"] * 64), "other than 0, 1 and x"),
    ("settled_frac", "settled_frac 1.2", "outside 0..1"),
    ("noise_mv", "noise_mv -0.1", "negative"),
    ("source", "source guess", "none of"),
    ("offset_mv", "offset_mv 1.0 2.0", r"3 values \(even, odd, error\), got 2"),
    ("offset_mv", "", "missing offset_mv"),
    ("split_mv", "split_mv 1.0 -0.5 0.0", "negative"),
    ("ofs_step_mv", "ofs_step_mv 1.0 0.0 1.0", "not above 0"),
    ("ofs_step_mv", "ofs_step_mv 1.0 inf 1.0", "not a finite number"),
])
def test_garbled_value(written, keyword, line, message):
    replace_line(written, keyword, line)
    with pytest.raises(LinkTableError, match=message):
        linktable.read(written)


@pytest.mark.parametrize("line, message", [
    ("cursors 16 0 1.0", "outside 0..15"),
    ("cursors 5 3 1.0 2.0", "MAIN 3 outside"),
    ("cursors 5 0", "at least one cursor"),
])
def test_bad_cursor_line(written, line, message):
    written.write_text(written.read_text() + line + "\n")
    with pytest.raises(LinkTableError, match=message):
        linktable.read(written)


def test_writer_refuses_bad_table(tmp_path):
    table = sample_table()
    table.cmp = table.cmp[:-1]
    with pytest.raises(LinkTableError, match="63 values"):
        linktable.write(tmp_path / "bad.table", table)
    assert not (tmp_path / "bad.table").exists()


# -----------------------------------------------------------------------------
# metastable decisions and trim tables
# -----------------------------------------------------------------------------

def trim_table():
    return linktable.TrimTable(corner="tt_sample_3", source="schematic", trim_settle_words=2,
                               cmp=[1] * 26 + [linktable.EITHER] + [0] * 37)


def test_metastable_decision_round_trip(tmp_path):
    table = sample_table()
    table.cmp[26] = linktable.EITHER
    linktable.write(tmp_path / "lane.table", table)
    assert " 1 x 0 " in (tmp_path / "lane.table").read_text()
    assert linktable.read(tmp_path / "lane.table") == table


def test_trim_table_round_trip(tmp_path):
    linktable.write(tmp_path / "trim.table", trim_table(), comment=["mismatch sample"])
    text = (tmp_path / "trim.table").read_text()
    assert text.splitlines()[1].split() == ["scope", "trim"]
    assert "cursors" not in text and "h1_mv" not in text
    assert linktable.read(tmp_path / "trim.table") == trim_table()


def test_trim_table_refuses_data_path(tmp_path):
    linktable.write(tmp_path / "trim.table", trim_table())
    path = tmp_path / "trim.table"
    path.write_text(path.read_text() + "noise_mv 1.5\n")
    with pytest.raises(LinkTableError, match="'noise_mv' has no place in a trim table"):
        linktable.read(path)


def test_trim_table_needs_its_decisions(tmp_path):
    linktable.write(tmp_path / "trim.table", trim_table())
    replace_line(tmp_path / "trim.table", "cmp", "")
    with pytest.raises(LinkTableError, match="missing cmp"):
        linktable.read(tmp_path / "trim.table")


def test_unknown_scope(written):
    written.write_text("scope data\n" + written.read_text())
    with pytest.raises(LinkTableError, match="neither lane nor trim"):
        linktable.read(written)


def test_lane_table_without_scope_needs_data_path(written):
    replace_line(written, "h1_mv", "")
    with pytest.raises(LinkTableError, match="missing h1_mv"):
        linktable.read(written)
