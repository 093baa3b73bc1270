// =============================================================================
// ctle_search.sv    coarse GHF search by inner eye edge
// =============================================================================

module ctle_search (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         start,
    input  logic [19:0]  timeout_cycles,
    input  logic [15:0]  candidates,
    input  logic [7:0]   blank_cycles,
    input  logic [15:0]  step_cycles,

    input  logic [127:0] word,
    input  logic [15:0]  word_errors,
    input  logic [5:0]   h1,
    input  logic [5:0]   dlev,

    output logic         lms_start,
    input  logic         lms_finished,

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
    output logic         closed,
    output logic [3:0]   best_ghf,
    output logic [5:0]   best_edge,
    output logic [31:0]  edges
);

    typedef enum logic [2:0] {
        IDLE,
        SET_GAIN,
        GAIN_BLANK,
        LMS_WAIT,
        TRIAL_SET,
        TRIAL_BLANK,
        TRIAL_JUDGE,
        FINISH
    } state_t;

    state_t      state;
    logic [1:0]  candidate;
    logic [2:0]  bit_index;
    logic [5:0]  edge_code;
    logic [7:0]  blank_count;
    logic [15:0] step_count;
    logic [19:0] elapsed;
    logic [5:0]  trained_h1;
    logic [5:0]  trained_dlev;
    logic [5:0]  best_h1;
    logic [5:0]  best_dlev;

    // decided 1 below DLEV
    logic [15:0] decided;
    logic        hit;
    always_comb begin
        for (int j = 0; j < 16; j++) decided[j] = word[8 * j];
    end
    assign hit = |(decided & ~word_errors) && step_count != 0;

    logic [3:0] candidate_ghf;
    logic [5:0] trial;
    assign candidate_ghf = candidates[4 * candidate +: 4];
    assign trial         = edge_code | (6'd1 << bit_index);

    // a step passes after step_cycles words with no hit
    logic       passed;
    logic [5:0] step_edge;
    assign passed    = (step_count == 0);
    assign step_edge = passed ? trial : edge_code;

    // code loads, taken by the register block on the next edge
    always_comb begin
        ghf_load   = 1'b0;
        ghf_value  = candidate_ghf;
        glf_load   = 1'b0;
        glf_value  = 3'd7;
        h1_load    = 1'b0;
        h1_value   = best_h1;
        dlev_load  = 1'b0;
        dlev_value = trial;

        case (state)
            SET_GAIN: begin
                ghf_load = 1'b1;
                glf_load = 1'b1;
            end
            TRIAL_SET: dlev_load = 1'b1;
            FINISH: begin
                ghf_load   = 1'b1;
                ghf_value  = best_ghf;
                h1_load    = 1'b1;
                dlev_load  = 1'b1;
                dlev_value = best_dlev;
            end
            default: ;
        endcase
    end

    assign busy = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            candidate    <= '0;
            bit_index    <= '0;
            edge_code    <= '0;
            blank_count  <= '0;
            step_count   <= '0;
            elapsed      <= '0;
            trained_h1   <= 6'd32;
            trained_dlev <= 6'd32;
            best_h1      <= 6'd32;
            best_dlev    <= 6'd32;
            best_ghf     <= 4'd8;
            best_edge    <= '0;
            edges        <= '0;
            lms_start    <= 1'b0;
            done         <= 1'b0;
            timeout      <= 1'b0;
            closed       <= 1'b0;
        end else begin
            lms_start <= 1'b0;

            if (start) begin
                state     <= SET_GAIN;
                candidate <= '0;
                elapsed   <= '0;
                best_edge <= '0;
                best_ghf  <= 4'd8;
                edges     <= '0;
                done      <= 1'b0;
                timeout   <= 1'b0;
                closed    <= 1'b0;
            end else if (busy && elapsed >= timeout_cycles) begin
                state   <= IDLE;
                timeout <= 1'b1;
            end else begin
                if (busy) elapsed <= elapsed + 20'd1;

                case (state)
                    IDLE: ;

                    SET_GAIN: begin
                        state       <= GAIN_BLANK;
                        blank_count <= blank_cycles;
                    end

                    GAIN_BLANK:
                        if (blank_count == 0) begin
                            state     <= LMS_WAIT;
                            lms_start <= 1'b1;
                        end else begin
                            blank_count <= blank_count - 8'd1;
                        end

                    LMS_WAIT:
                        if (lms_finished) begin
                            state        <= TRIAL_SET;
                            trained_h1   <= h1;
                            trained_dlev <= dlev;
                            bit_index    <= 3'd5;
                            edge_code    <= '0;
                        end

                    TRIAL_SET: begin
                        state       <= TRIAL_BLANK;
                        blank_count <= blank_cycles;
                        step_count  <= step_cycles;
                    end

                    // words sampled against the previous DLEV are still in flight
                    TRIAL_BLANK:
                        if (blank_count == 0) state <= TRIAL_JUDGE;
                        else                  blank_count <= blank_count - 8'd1;

                    TRIAL_JUDGE:
                        if (passed || hit) begin
                            edge_code <= step_edge;

                            if (bit_index != 0) begin
                                state     <= TRIAL_SET;
                                bit_index <= bit_index - 3'd1;
                            end else begin
                                if (candidate == 2'd3) state <= FINISH;
                                else                   state <= SET_GAIN;
                                candidate <= candidate + 2'd1;
                                edges[8 * candidate +: 6] <= step_edge;

                                // highest edge wins, the first on a tie
                                if (candidate == 2'd0 || step_edge > best_edge) begin
                                    best_edge <= step_edge;
                                    best_ghf  <= candidate_ghf;
                                    best_h1   <= trained_h1;
                                    best_dlev <= trained_dlev;
                                end
                            end
                        end else begin
                            step_count <= step_count - 16'd1;
                        end

                    FINISH: begin
                        state  <= IDLE;
                        done   <= 1'b1;
                        closed <= (best_edge == 6'd0);
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
