// =============================================================================
// word_retime.sv    PH4/PH0 capture, 64-bit then 128-bit word
// =============================================================================

module word_retime (
    input  logic         clk_word,
    input  logic         clk_ph4,
    input  logic         clk_slow,
    input  logic         rst_sync_n,

    input  logic [63:0]  data,
    input  logic [7:0]   err,

    output logic [127:0] word,
    output logic [15:0]  word_errors
);

    // The PH4 and PH0 flops reset from the clk_slow synchroniser. Both clocks
    // share the clk_slow source, so the release is a timed recovery path, and
    // these flops hold data only, so a release one word late is harmless.

    logic [31:0] data_early;
    logic [3:0]  err_early;
    logic [63:0] word_new;
    logic [63:0] word_old;
    logic [7:0]  err_new;
    logic [7:0]  err_old;

    // flops 0-3 of each line on PH4
    always_ff @(posedge clk_ph4 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            data_early <= '0;
            err_early  <= '0;
        end else begin
            data_early <= data[31:0];
            err_early  <= err[3:0];
        end
    end

    // 64-bit word on PH0
    always_ff @(posedge clk_word or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            word_new <= '0;
            word_old <= '0;
            err_new  <= '0;
            err_old  <= '0;
        end else begin
            word_new <= {data[63:32], data_early};
            word_old <= word_new;
            err_new  <= {err[7:4], err_early};
            err_old  <= err_new;
        end
    end

    // 128-bit word on clk_slow, older word low
    always_ff @(posedge clk_slow or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            word        <= '0;
            word_errors <= '0;
        end else begin
            word        <= {word_new, word_old};
            word_errors <= {err_new, err_old};
        end
    end

endmodule
