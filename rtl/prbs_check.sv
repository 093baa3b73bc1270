// =============================================================================
// prbs_check.sv    self-synchronising PRBS7/PRBS31 checker
// =============================================================================

module prbs_check (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         start,
    input  logic         long_pattern,
    input  logic [15:0]  timeout_cycles,
    input  logic [15:0]  length_cycles,
    input  logic [127:0] word,

    output logic         busy,
    output logic         done,
    output logic         timeout,
    output logic         lock,
    output logic [31:0]  errors,
    output logic [31:0]  bits
);

    localparam logic [2:0] LOCK_WORDS = 3'd4;

    function automatic logic [127:0] extend(input logic [30:0] history, input logic order31);
        logic [158:0] sequence_bits;
        sequence_bits[30:0] = history;
        for (int n = 31; n < 159; n++)
            sequence_bits[n] = order31 ? (sequence_bits[n - 31] ^ sequence_bits[n - 28])
                                    : (sequence_bits[n - 7] ^ sequence_bits[n - 6]);
        return sequence_bits[158:31];
    endfunction

    function automatic logic [7:0] ones(input logic [127:0] value);
        ones = '0;
        for (int j = 0; j < 128; j++) ones = ones + {7'd0, value[j]};
    endfunction

    logic [30:0]  received_tail;
    logic [30:0]  reference;
    logic [127:0] expected;
    logic [7:0]   mismatches;
    logic [2:0]   clean_words;
    logic [15:0]  elapsed;
    logic [15:0]  checked;

    // seeded from the received bits until lock, free-running after it
    assign expected   = extend(lock ? reference : received_tail, long_pattern);
    assign mismatches = ones(expected ^ word);

    logic [32:0] errors_sum;
    logic [32:0] bits_sum;
    assign errors_sum = {1'b0, errors} + {25'd0, mismatches};
    assign bits_sum   = {1'b0, bits} + 33'd128;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) received_tail <= '0;
        else        received_tail <= word[127:97];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            done        <= 1'b0;
            timeout     <= 1'b0;
            lock        <= 1'b0;
            errors      <= '0;
            bits        <= '0;
            reference   <= '0;
            clean_words <= '0;
            elapsed     <= '0;
            checked     <= '0;
        end else if (start) begin
            busy        <= 1'b1;
            done        <= 1'b0;
            timeout     <= 1'b0;
            lock        <= 1'b0;
            errors      <= '0;
            bits        <= '0;
            clean_words <= '0;
            elapsed     <= '0;
            checked     <= '0;
        end else if (busy && !lock) begin
            elapsed <= elapsed + 16'd1;

            // an all-zero word predicts itself, so it never counts toward lock
            if (elapsed >= timeout_cycles) begin
                busy    <= 1'b0;
                timeout <= 1'b1;
            end else if (mismatches != 0 || word == '0) begin
                clean_words <= '0;
            end else if (clean_words == LOCK_WORDS - 3'd1) begin
                lock      <= 1'b1;
                reference <= word[127:97];
            end else begin
                clean_words <= clean_words + 3'd1;
            end
        end else if (busy) begin
            if (checked >= length_cycles) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                checked   <= checked + 16'd1;
                reference <= expected[127:97];
                errors    <= errors_sum[32] ? '1 : errors_sum[31:0];
                bits      <= bits_sum[32]   ? '1 : bits_sum[31:0];
            end
        end
    end

endmodule
