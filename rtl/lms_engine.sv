// =============================================================================
// lms_engine.sv    sign-sign LMS on H1 and DLEV
// =============================================================================

module lms_engine (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         start,
    input  logic [19:0]  timeout_cycles,
    input  logic [15:0]  update_target,
    input  logic [3:0]   h1_shift,
    input  logic [3:0]   dlev_shift,
    input  logic         h1_enable,
    input  logic         dlev_enable,

    input  logic [127:0] word,
    input  logic [15:0]  word_errors,
    input  logic [5:0]   h1,
    input  logic [5:0]   dlev,

    output logic         h1_load,
    output logic [5:0]   h1_value,
    output logic         dlev_load,
    output logic [5:0]   dlev_value,
    output logic         busy,
    output logic         done,
    output logic         timeout,
    output logic         finished
);

    logic               last_bit;
    logic [16:0]        updates;
    logic [19:0]        elapsed;
    logic signed [17:0] h1_acc;
    logic signed [17:0] dlev_acc;

    // even bits with a decided 1
    logic [15:0] decided;
    logic [15:0] previous;
    logic [15:0] dlev_up;
    logic [15:0] dlev_down;
    logic [15:0] h1_up;
    logic [15:0] h1_down;

    logic [128:0] history;
    assign history = {word, last_bit};

    always_comb begin
        for (int j = 0; j < 16; j++) begin
            decided[j]  = history[8 * j + 1];
            previous[j] = history[8 * j];
        end
    end

    // e = +1 when y is above DLEV, and H1 moves with e * d[k-1]
    assign dlev_up   = decided &  word_errors;
    assign dlev_down = decided & ~word_errors;
    assign h1_up     = decided & ~(word_errors ^ previous);
    assign h1_down   = decided &  (word_errors ^ previous);

    function automatic logic [4:0] ones(input logic [15:0] bits);
        ones = '0;
        for (int j = 0; j < 16; j++) ones = ones + {4'd0, bits[j]};
    endfunction

    logic signed [17:0] dlev_sum;
    logic signed [17:0] h1_sum;
    logic signed [17:0] dlev_threshold;
    logic signed [17:0] h1_threshold;
    logic               running;

    assign dlev_sum       = dlev_acc + $signed({13'd0, ones(dlev_up)}) - $signed({13'd0, ones(dlev_down)});
    assign h1_sum         = h1_acc   + $signed({13'd0, ones(h1_up)})   - $signed({13'd0, ones(h1_down)});
    assign dlev_threshold = $signed(18'd1 << dlev_shift);
    assign h1_threshold   = $signed(18'd1 << h1_shift);
    assign running        = busy && !start && elapsed < timeout_cycles
                            && updates < {1'b0, update_target};

    // code steps, clamped at 0 and 63
    always_comb begin
        dlev_load  = 1'b0;
        dlev_value = dlev;
        if (running && dlev_enable) begin
            if (dlev_sum >= dlev_threshold && dlev != 6'd63) begin
                dlev_load  = 1'b1;
                dlev_value = dlev + 6'd1;
            end else if (dlev_sum <= -dlev_threshold && dlev != 6'd0) begin
                dlev_load  = 1'b1;
                dlev_value = dlev - 6'd1;
            end
        end

        h1_load  = 1'b0;
        h1_value = h1;
        if (running && h1_enable) begin
            if (h1_sum >= h1_threshold && h1 != 6'd63) begin
                h1_load  = 1'b1;
                h1_value = h1 + 6'd1;
            end else if (h1_sum <= -h1_threshold && h1 != 6'd0) begin
                h1_load  = 1'b1;
                h1_value = h1 - 6'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) last_bit <= 1'b0;
        else        last_bit <= word[127];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            done     <= 1'b0;
            timeout  <= 1'b0;
            finished <= 1'b0;
            updates  <= '0;
            elapsed  <= '0;
            h1_acc   <= '0;
            dlev_acc <= '0;
        end else begin
            finished <= 1'b0;

            if (start) begin
                busy     <= 1'b1;
                done     <= 1'b0;
                timeout  <= 1'b0;
                updates  <= '0;
                elapsed  <= '0;
                h1_acc   <= '0;
                dlev_acc <= '0;
            end else if (busy && elapsed >= timeout_cycles) begin
                busy     <= 1'b0;
                timeout  <= 1'b1;
                finished <= 1'b1;
            end else if (busy && updates >= {1'b0, update_target}) begin
                busy     <= 1'b0;
                done     <= 1'b1;
                finished <= 1'b1;
            end else if (busy) begin
                elapsed <= elapsed + 20'd1;
                updates <= updates + {12'd0, ones(decided)};

                // accumulators dump on a step or at a clamp
                if (dlev_enable) begin
                    if (dlev_sum >= dlev_threshold || dlev_sum <= -dlev_threshold)
                        dlev_acc <= '0;
                    else
                        dlev_acc <= dlev_sum;
                end
                if (h1_enable) begin
                    if (h1_sum >= h1_threshold || h1_sum <= -h1_threshold)
                        h1_acc <= '0;
                    else
                        h1_acc <= h1_sum;
                end
            end
        end
    end

endmodule
