# =============================================================================
# test_reset_test.py    Icarus reset test and its count parser
# =============================================================================

import pytest

from lairrx import reset_test
from lairrx.reset_test import ResetTestError, unknown_count

PORTS = """
module rx_logic (
    input  logic         clk_word,
    input  logic         clk_ph4,
    input  logic         clk_slow,
    input  logic         rst_n,
    input  logic [63:0]  data,
    input  logic [7:0]   err,
    input  logic         cmp,
    input  logic [7:0]   reg_addr,
    input  logic         reg_wr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_rd,
    output logic [31:0]  reg_rdata,
    output logic [5:0]   trim,
    output logic         trimen,
    output logic         cmpclk,
    output logic [3:0]   ghf,
    output logic [2:0]   glf,
    output logic [5:0]   h1,
    output logic [5:0]   dlev,
    output logic [6:0]   ofse,
    output logic [6:0]   ofso,
    output logic [6:0]   ofsr,
    output logic [127:0] word,
    output logic [15:0]  word_errors
);
"""

# TRIM is a counter with no reset, so it stays unknown
UNRESET_TRIM = PORTS + """
    always_ff @(posedge clk_slow) trim <= trim + 6'd1;
    assign reg_rdata   = '0;
    assign trimen      = 1'b0;
    assign cmpclk      = 1'b0;
    assign ghf         = 4'd8;
    assign glf         = 3'd4;
    assign h1          = 6'd32;
    assign dlev        = 6'd32;
    assign ofse        = '0;
    assign ofso        = '0;
    assign ofsr        = '0;
    assign word        = '0;
    assign word_errors = '0;
endmodule
"""

GARBLED_BENCH = """
module reset_tb;
    initial begin
        $display("unknown_outputs = none");
        $finish;
    end
endmodule
"""


def run_main(capsys, *arguments):
    status = reset_test.main(list(arguments))
    return status, capsys.readouterr()


# -----------------------------------------------------------------------------
# count parser
# -----------------------------------------------------------------------------
def test_count_read_from_its_line():
    log = "unknown: trim[0] is x during reset\nunknown_outputs = 12\nfinish\n"
    assert unknown_count(log) == 12


@pytest.mark.parametrize("log", [
    "",
    "nothing here\n",
    "unknown_outputs = many\n",
    "unknown_outputs = -3\n",
    "unknown_outputs=3\n",
    "unknown_outputs = 3\nunknown_outputs = 0\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(ResetTestError):
        unknown_count(log)


# -----------------------------------------------------------------------------
# whole runs
# -----------------------------------------------------------------------------
def test_real_rtl_has_no_unknown_output(tmp_path, capsys):
    status, out = run_main(capsys, "--folder", str(tmp_path / "run"))
    assert status == 0
    assert out.out.splitlines()[-1] == "unknown_outputs = 0"


def test_unreset_output_is_counted(tmp_path, capsys):
    source = tmp_path / "rx_logic.sv"
    source.write_text(UNRESET_TRIM)
    status, out = run_main(capsys, "--rtl", str(source), "--folder", str(tmp_path / "run"))
    assert status == 0

    # six TRIM bits, seen during reset and again after release
    assert out.out.splitlines()[-1] == "unknown_outputs = 12"
    assert "unknown: trim[5] is x after release" in out.out


def test_garbled_bench_output_fails(tmp_path, capsys):
    bench = tmp_path / "reset_tb.sv"
    bench.write_text(GARBLED_BENCH)
    status, out = run_main(capsys, "--bench", str(bench), "--folder", str(tmp_path / "run"))
    assert status != 0
    assert "garbled" in out.err


def test_missing_source_fails(tmp_path, capsys):
    status, out = run_main(capsys, "--rtl", str(tmp_path / "absent.sv"),
                           "--folder", str(tmp_path / "run"))
    assert status != 0
    assert "missing source" in out.err


def test_compile_error_fails(tmp_path, capsys):
    source = tmp_path / "rx_logic.sv"
    source.write_text(PORTS + "    assign trim = ;\nendmodule\n")
    status, out = run_main(capsys, "--rtl", str(source), "--folder", str(tmp_path / "run"))
    assert status != 0
    assert "iverilog exited" in out.err


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = run_main(capsys, "--folder", str(tmp_path / "run"))
    assert status != 0
    assert "iverilog not found" in out.err
