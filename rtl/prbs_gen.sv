// =============================================================================
// prbs_gen.sv    PRBS7/PRBS31 generator, 128 bits a cycle
// =============================================================================

module prbs_gen (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         long_pattern,
    input  logic [15:0]  inject_rate,

    output logic [127:0] pattern
);

    // b[n] = b[n-7] ^ b[n-6] or b[n-31] ^ b[n-28], bit 0 oldest
    function automatic logic [127:0] extend(input logic [30:0] state, input logic order31);
        logic [158:0] bits;
        bits[30:0] = state;
        for (int n = 31; n < 159; n++)
            bits[n] = order31 ? (bits[n - 31] ^ bits[n - 28]) : (bits[n - 7] ^ bits[n - 6]);
        return bits[158:31];
    endfunction

    logic [30:0]  history;
    logic [30:0]  seed;
    logic [127:0] clean;
    logic [16:0]  credit;
    logic [16:0]  credit_sum;
    logic [6:0]   position;

    // an all-zero history locks the LFSR, as after a switch to PRBS7
    logic stuck;
    assign stuck = long_pattern ? (history == '0) : (history[30:24] == '0);
    assign seed  = stuck ? '1 : history;

    assign clean      = extend(seed, long_pattern);
    assign credit_sum = credit + {1'b0, inject_rate};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history  <= '1;
            pattern  <= '0;
            credit   <= '0;
            position <= '0;
        end else begin
            history <= clean[127:97];

            // one flipped bit per 512 cycles of credit, at most one a cycle
            if (credit_sum >= 17'd512) begin
                pattern  <= clean ^ (128'd1 << position);
                position <= position + 7'd1;
                credit   <= (credit_sum >= 17'd1024) ? 17'd511 : credit_sum - 17'd512;
            end else begin
                pattern  <= clean;
                credit   <= credit_sum;
            end
        end
    end

endmodule
