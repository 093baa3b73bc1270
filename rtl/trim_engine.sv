// =============================================================================
// trim_engine.sv    termination trim against the replica comparator
// =============================================================================

module trim_engine (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic [15:0] timeout_cycles,
    input  logic [5:0]  trim,
    input  logic        cmp,

    output logic        trim_load,
    output logic [5:0]  trim_value,
    output logic        trimen,
    output logic        cmpclk,
    output logic        busy,
    output logic        done,
    output logic        timeout
);

    // The wait after a code change covers 6 words of analog latency and
    // 4 words of replica settling with room to spare; the read after the
    // cmpclk edge covers the same latency and the cmp synchroniser. The
    // 4 mA copies take up to 131 ns to settle after TRIMEN rises (ss_hot),
    // so the first decision waits twice that.
    localparam logic [5:0] ENABLE_CYCLES = 6'd32;
    localparam logic [5:0] SETTLE_CYCLES = 6'd12;
    localparam logic [5:0] CLOCK_CYCLES  = 6'd4;
    localparam logic [5:0] READ_CYCLES   = 6'd8;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        CLOCK,
        READ
    } state_t;

    state_t      state;
    logic [5:0]  wait_count;
    logic [15:0] elapsed;
    logic [1:0]  changes;
    logic        last_cmp;
    logic        have_cmp;
    logic [1:0]  cmp_sync;

    // cmp synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_sync <= '0;
        else        cmp_sync <= {cmp_sync[0], cmp};
    end

    logic decision;
    logic changed;
    assign decision = cmp_sync[1];
    assign changed  = have_cmp && (decision != last_cmp);

    // step toward the comparator
    logic [5:0] next_trim;
    always_comb begin
        if (decision) next_trim = (trim == 6'd63) ? trim : trim + 6'd1;
        else          next_trim = (trim == 6'd0)  ? trim : trim - 6'd1;
    end

    assign busy = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_count <= '0;
            elapsed    <= '0;
            changes    <= '0;
            last_cmp   <= 1'b0;
            have_cmp   <= 1'b0;
            trim_load  <= 1'b0;
            trim_value <= 6'd32;
            trimen     <= 1'b0;
            cmpclk     <= 1'b0;
            done       <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            trim_load <= 1'b0;

            if (start) begin
                state      <= SETTLE;
                wait_count <= ENABLE_CYCLES;
                elapsed    <= '0;
                changes    <= '0;
                have_cmp   <= 1'b0;
                trimen     <= 1'b1;
                cmpclk     <= 1'b0;
                done       <= 1'b0;
                timeout    <= 1'b0;
            end else if (state != IDLE && elapsed >= timeout_cycles) begin
                state   <= IDLE;
                trimen  <= 1'b0;
                cmpclk  <= 1'b0;
                timeout <= 1'b1;
            end else begin
                if (state != IDLE) elapsed <= elapsed + 16'd1;

                case (state)
                    IDLE: ;

                    SETTLE:
                        if (wait_count == 0) begin
                            state      <= CLOCK;
                            wait_count <= CLOCK_CYCLES;
                            cmpclk     <= 1'b1;
                        end else begin
                            wait_count <= wait_count - 6'd1;
                        end

                    CLOCK:
                        if (wait_count == 0) begin
                            state      <= READ;
                            wait_count <= READ_CYCLES;
                            cmpclk     <= 1'b0;
                        end else begin
                            wait_count <= wait_count - 6'd1;
                        end

                    READ:
                        if (wait_count != 0) begin
                            wait_count <= wait_count - 6'd1;
                        end else if (changed && changes == 2'd1) begin
                            // end on the lowest code read as 0
                            state      <= IDLE;
                            trimen     <= 1'b0;
                            done       <= 1'b1;
                            trim_load  <= decision;
                            trim_value <= next_trim;
                        end else begin
                            state      <= SETTLE;
                            wait_count <= SETTLE_CYCLES;
                            have_cmp   <= 1'b1;
                            last_cmp   <= decision;
                            if (changed) changes <= changes + 2'd1;
                            trim_load  <= 1'b1;
                            trim_value <= next_trim;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
