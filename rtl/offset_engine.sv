// =============================================================================
// offset_engine.sv    offset calibration of the three decisions
// =============================================================================

module offset_engine (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         start,
    input  logic [15:0]  timeout_cycles,
    input  logic [7:0]   blank_cycles,
    input  logic [7:0]   window_cycles,
    input  logic [3:0]   first_ghf,

    input  logic [127:0] word,
    input  logic [15:0]  word_errors,

    output logic         ofse_load,
    output logic [6:0]   ofse_value,
    output logic         ofso_load,
    output logic [6:0]   ofso_value,
    output logic         ofsr_load,
    output logic [6:0]   ofsr_value,
    output logic         ghf_load,
    output logic [3:0]   ghf_value,
    output logic         glf_load,
    output logic [2:0]   glf_value,
    output logic         h1_load,
    output logic [5:0]   h1_value,
    output logic         dlev_load,
    output logic [5:0]   dlev_value,

    output logic         busy,
    output logic         done,
    output logic         timeout,
    output logic [2:0]   calibrated
);

    typedef enum logic [2:0] {
        IDLE,
        SETUP,
        BLANK,
        JUDGE,
        DECIDE
    } state_t;

    localparam int EVEN  = 0;
    localparam int ODD   = 1;
    localparam int ERROR = 2;

    localparam logic signed [6:0] CODE_TOP    = 7'sd63;
    localparam logic signed [6:0] CODE_BOTTOM = -7'sd63;

    state_t             state;
    logic               error_phase;
    logic [7:0]         blank_count;
    logic [7:0]         window_count;
    logic [15:0]        elapsed;

    // per decision, in two's complement inside the engine
    logic signed [6:0]  code      [3];
    logic signed [6:0]  first_change [3];
    logic signed [15:0] balance      [3];
    logic               last_high    [3];
    logic               have_last    [3];
    logic               changed_once [3];
    logic [2:0]         finished;

    //--------------------------------------------------------------------------
    // Majority over the window
    //--------------------------------------------------------------------------
    function automatic logic signed [15:0] lean(input logic [63:0] bits, input int width);
        int ones;
        ones = 0;
        for (int j = 0; j < width; j++) ones = ones + int'(bits[j]);
        lean = 16'(2 * ones - width);
    endfunction

    logic [63:0] even_bits;
    logic [63:0] odd_bits;
    always_comb begin
        for (int j = 0; j < 64; j++) begin
            even_bits[j] = word[2 * j];
            odd_bits[j]  = word[2 * j + 1];
        end
    end

    logic signed [15:0] window_lean [3];
    assign window_lean[EVEN]  = lean(even_bits, 64);
    assign window_lean[ODD]   = lean(odd_bits, 64);
    assign window_lean[ERROR] = lean({48'd0, word_errors}, 16);

    //--------------------------------------------------------------------------
    // Next code of each decision
    //--------------------------------------------------------------------------
    // A positive code raises the summer output, so a decision that reads
    // mostly 1 steps down. A tied window reads as 0. The final code is the
    // mean of the two codes at which the reading changed, a half rounded up.
    logic               high          [3];
    logic               second_change [3];
    logic               active        [3];
    logic signed [7:0]  middle        [3];
    logic signed [6:0]  next          [3];

    always_comb begin
        for (int d = 0; d < 3; d++) begin
            high[d]          = balance[d] > 0;
            active[d]        = !finished[d] && ((d == ERROR) == error_phase);
            second_change[d] = have_last[d] && (high[d] != last_high[d]) && changed_once[d];
            middle[d]        = (8'(first_change[d]) + 8'(code[d]) + 8'sd1) >>> 1;

            if (second_change[d])
                next[d] = middle[d][6:0];
            else if (high[d])
                next[d] = (code[d] == CODE_BOTTOM) ? code[d] : code[d] - 7'sd1;
            else
                next[d] = (code[d] == CODE_TOP) ? code[d] : code[d] + 7'sd1;
        end
    end

    // The engine writes +0 for zero, never -0.
    function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
        logic [5:0] size;
        size           = value[6] ? 6'(-value) : value[5:0];
        sign_magnitude = {value[6], size};
    endfunction

    //--------------------------------------------------------------------------
    // Code loads, taken by the register block on the next edge
    //--------------------------------------------------------------------------
    logic setup;
    logic deciding;
    assign setup    = (state == SETUP);
    assign deciding = (state == DECIDE);

    always_comb begin
        ofse_load  = setup || (deciding && active[EVEN]);
        ofso_load  = setup || (deciding && active[ODD]);
        ofsr_load  = setup || (deciding && active[ERROR]);
        ofse_value = setup ? 7'd0 : sign_magnitude(next[EVEN]);
        ofso_value = setup ? 7'd0 : sign_magnitude(next[ODD]);
        ofsr_value = setup ? 7'd0 : sign_magnitude(next[ERROR]);

        ghf_load   = setup;
        ghf_value  = first_ghf;
        glf_load   = setup;
        glf_value  = 3'd7;
        h1_load    = setup;
        h1_value   = 6'd0;
        dlev_load  = setup;
        dlev_value = 6'd0;
    end

    assign busy       = (state != IDLE);
    assign calibrated = finished;

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    logic [2:0] finishing;
    always_comb begin
        for (int d = 0; d < 3; d++) finishing[d] = deciding && active[d] && second_change[d];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            error_phase  <= 1'b0;
            blank_count  <= '0;
            window_count <= '0;
            elapsed      <= '0;
            finished     <= '0;
            done         <= 1'b0;
            timeout      <= 1'b0;
            for (int d = 0; d < 3; d++) begin
                code[d]         <= '0;
                first_change[d] <= '0;
                balance[d]      <= '0;
                last_high[d]    <= 1'b0;
                have_last[d]    <= 1'b0;
                changed_once[d] <= 1'b0;
            end
        end else begin
            if (start) begin
                state       <= SETUP;
                error_phase <= 1'b0;
                elapsed     <= '0;
                finished    <= '0;
                done        <= 1'b0;
                timeout     <= 1'b0;
                for (int d = 0; d < 3; d++) begin
                    code[d]         <= '0;
                    have_last[d]    <= 1'b0;
                    changed_once[d] <= 1'b0;
                end
            end else if (busy && elapsed >= timeout_cycles) begin
                state   <= IDLE;
                timeout <= 1'b1;
            end else begin
                if (busy) elapsed <= elapsed + 16'd1;

                case (state)
                    IDLE: ;

                    SETUP: begin
                        state       <= BLANK;
                        blank_count <= blank_cycles;
                    end

                    // words decided against the previous codes are still in flight
                    BLANK:
                        if (blank_count == 0) begin
                            state        <= JUDGE;
                            window_count <= window_cycles;
                            for (int d = 0; d < 3; d++) balance[d] <= '0;
                        end else begin
                            blank_count <= blank_count - 8'd1;
                        end

                    JUDGE:
                        if (window_count == 0) begin
                            state <= DECIDE;
                        end else begin
                            window_count <= window_count - 8'd1;
                            for (int d = 0; d < 3; d++) balance[d] <= balance[d] + window_lean[d];
                        end

                    DECIDE: begin
                        state       <= BLANK;
                        blank_count <= blank_cycles;
                        for (int d = 0; d < 3; d++) begin
                            if (active[d]) begin
                                code[d]      <= next[d];
                                last_high[d] <= high[d];
                                have_last[d] <= 1'b1;
                                if (have_last[d] && high[d] != last_high[d] && !changed_once[d]) begin
                                    changed_once[d] <= 1'b1;
                                    first_change[d] <= code[d];
                                end
                            end
                        end
                        finished <= finished | finishing;

                        // the error stage sees the even code, so it goes last
                        if (!error_phase && (finished[EVEN] || finishing[EVEN])
                                         && (finished[ODD]  || finishing[ODD]))
                            error_phase <= 1'b1;

                        if (finishing[ERROR]) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
