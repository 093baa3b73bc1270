// =============================================================================
// rx_logic.sv    receiver lane logic, top level
// =============================================================================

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

    //--------------------------------------------------------------------------
    // Reset, asserted at once, released on clk_slow
    //--------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk_slow or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    //--------------------------------------------------------------------------
    // Word retime
    //--------------------------------------------------------------------------
    word_retime u_word_retime (
        .clk_word    (clk_word),
        .clk_ph4     (clk_ph4),
        .clk_slow    (clk_slow),
        .rst_sync_n  (rst_sync_n),
        .data        (data),
        .err         (err),
        .word        (word),
        .word_errors (word_errors)
    );

    //--------------------------------------------------------------------------
    // Register block
    //--------------------------------------------------------------------------
    logic        trim_start,  ctle_start,  lms_bus_start, prbs_start, ofs_start;
    logic        trim_load,   ghf_load,    glf_load,      h1_load,    dlev_load;
    logic [5:0]  trim_value,  h1_value,    dlev_value;
    logic [3:0]  ghf_value;
    logic [2:0]  glf_value;
    logic        ofse_load,   ofso_load,   ofsr_load;
    logic [6:0]  ofse_value,  ofso_value,  ofsr_value;
    logic [15:0] trim_timeout, prbs_timeout, ctle_step, prbs_length, ofs_timeout;
    logic [7:0]  ofs_window;
    logic [2:0]  ofs_result;
    logic [19:0] ctle_timeout, lms_timeout;
    logic [25:0] lms_config;
    logic [23:0] ctle_config;
    logic        prbs_long, prbs_loopback;
    logic [15:0] prbs_inject;
    logic [16:0] status;
    logic [10:0] ctle_result;
    logic [31:0] ctle_edges, prbs_errors, prbs_bits;

    regs u_regs (
        .clk           (clk_slow),
        .rst_n         (rst_sync_n),
        .reg_addr      (reg_addr),
        .reg_wr        (reg_wr),
        .reg_wdata     (reg_wdata),
        .reg_rd        (reg_rd),
        .reg_rdata     (reg_rdata),
        .trim_start    (trim_start),
        .ctle_start    (ctle_start),
        .lms_start     (lms_bus_start),
        .prbs_start    (prbs_start),
        .ofs_start     (ofs_start),
        .trim_load     (trim_load),
        .trim_value    (trim_value),
        .ghf_load      (ghf_load),
        .ghf_value     (ghf_value),
        .glf_load      (glf_load),
        .glf_value     (glf_value),
        .h1_load       (h1_load),
        .h1_value      (h1_value),
        .dlev_load     (dlev_load),
        .dlev_value    (dlev_value),
        .ofse_load     (ofse_load),
        .ofse_value    (ofse_value),
        .ofso_load     (ofso_load),
        .ofso_value    (ofso_value),
        .ofsr_load     (ofsr_load),
        .ofsr_value    (ofsr_value),
        .trim          (trim),
        .ghf           (ghf),
        .glf           (glf),
        .h1            (h1),
        .dlev          (dlev),
        .ofse          (ofse),
        .ofso          (ofso),
        .ofsr          (ofsr),
        .trim_timeout  (trim_timeout),
        .ctle_timeout  (ctle_timeout),
        .lms_timeout   (lms_timeout),
        .prbs_timeout  (prbs_timeout),
        .lms_config    (lms_config),
        .ctle_config   (ctle_config),
        .ctle_step     (ctle_step),
        .prbs_long     (prbs_long),
        .prbs_loopback (prbs_loopback),
        .prbs_inject   (prbs_inject),
        .prbs_length   (prbs_length),
        .ofs_timeout   (ofs_timeout),
        .ofs_window    (ofs_window),
        .status        (status),
        .ctle_result   (ctle_result),
        .ctle_edges    (ctle_edges),
        .prbs_errors   (prbs_errors),
        .prbs_bits     (prbs_bits),
        .ofs_result    (ofs_result)
    );

    //--------------------------------------------------------------------------
    // Offset calibration
    //--------------------------------------------------------------------------
    logic       ofs_busy, ofs_done, ofs_timed_out;
    logic       ofs_ghf_load, ofs_glf_load, ofs_h1_load, ofs_dlev_load;
    logic [3:0] ofs_ghf_value;
    logic [2:0] ofs_glf_value;
    logic [5:0] ofs_h1_value, ofs_dlev_value;

    offset_engine u_offset_engine (
        .clk            (clk_slow),
        .rst_n          (rst_sync_n),
        .start          (ofs_start),
        .timeout_cycles (ofs_timeout),
        .blank_cycles   (ctle_config[23:16]),
        .window_cycles  (ofs_window),
        .first_ghf      (ctle_config[3:0]),
        .word           (word),
        .word_errors    (word_errors),
        .ofse_load      (ofse_load),
        .ofse_value     (ofse_value),
        .ofso_load      (ofso_load),
        .ofso_value     (ofso_value),
        .ofsr_load      (ofsr_load),
        .ofsr_value     (ofsr_value),
        .ghf_load       (ofs_ghf_load),
        .ghf_value      (ofs_ghf_value),
        .glf_load       (ofs_glf_load),
        .glf_value      (ofs_glf_value),
        .h1_load        (ofs_h1_load),
        .h1_value       (ofs_h1_value),
        .dlev_load      (ofs_dlev_load),
        .dlev_value     (ofs_dlev_value),
        .busy           (ofs_busy),
        .done           (ofs_done),
        .timeout        (ofs_timed_out),
        .calibrated     (ofs_result)
    );

    //--------------------------------------------------------------------------
    // Termination trim
    //--------------------------------------------------------------------------
    logic trim_busy, trim_done, trim_timed_out;

    trim_engine u_trim_engine (
        .clk            (clk_slow),
        .rst_n          (rst_sync_n),
        .start          (trim_start),
        .timeout_cycles (trim_timeout),
        .trim           (trim),
        .cmp            (cmp),
        .trim_load      (trim_load),
        .trim_value     (trim_value),
        .trimen         (trimen),
        .cmpclk         (cmpclk),
        .busy           (trim_busy),
        .done           (trim_done),
        .timeout        (trim_timed_out)
    );

    //--------------------------------------------------------------------------
    // LMS, started by the bus or by the CTLE search
    //--------------------------------------------------------------------------
    logic       lms_search_start, lms_finished;
    logic       lms_busy, lms_done, lms_timed_out;
    logic       lms_h1_load, lms_dlev_load;
    logic [5:0] lms_h1_value, lms_dlev_value;

    lms_engine u_lms_engine (
        .clk            (clk_slow),
        .rst_n          (rst_sync_n),
        .start          (lms_bus_start | lms_search_start),
        .timeout_cycles (lms_timeout),
        .update_target  (lms_config[15:0]),
        .h1_shift       (lms_config[19:16]),
        .dlev_shift     (lms_config[23:20]),
        .h1_enable      (lms_config[24]),
        .dlev_enable    (lms_config[25]),
        .word           (word),
        .word_errors    (word_errors),
        .h1             (h1),
        .dlev           (dlev),
        .h1_load        (lms_h1_load),
        .h1_value       (lms_h1_value),
        .dlev_load      (lms_dlev_load),
        .dlev_value     (lms_dlev_value),
        .busy           (lms_busy),
        .done           (lms_done),
        .timeout        (lms_timed_out),
        .finished       (lms_finished)
    );

    //--------------------------------------------------------------------------
    // CTLE search
    //--------------------------------------------------------------------------
    logic       ctle_busy, ctle_done, ctle_timed_out, ctle_closed;
    logic       ctle_ghf_load, ctle_glf_load, ctle_h1_load, ctle_dlev_load;
    logic [5:0] ctle_h1_value, ctle_dlev_value, ctle_best_edge;
    logic [3:0] ctle_ghf_value, ctle_best_ghf;
    logic [2:0] ctle_glf_value;

    ctle_search u_ctle_search (
        .clk            (clk_slow),
        .rst_n          (rst_sync_n),
        .start          (ctle_start),
        .timeout_cycles (ctle_timeout),
        .candidates     (ctle_config[15:0]),
        .blank_cycles   (ctle_config[23:16]),
        .step_cycles    (ctle_step),
        .word           (word),
        .word_errors    (word_errors),
        .h1             (h1),
        .dlev           (dlev),
        .lms_start      (lms_search_start),
        .lms_finished   (lms_finished),
        .ghf_load       (ctle_ghf_load),
        .ghf_value      (ctle_ghf_value),
        .glf_load       (ctle_glf_load),
        .glf_value      (ctle_glf_value),
        .h1_load        (ctle_h1_load),
        .h1_value       (ctle_h1_value),
        .dlev_load      (ctle_dlev_load),
        .dlev_value     (ctle_dlev_value),
        .busy           (ctle_busy),
        .done           (ctle_done),
        .timeout        (ctle_timed_out),
        .closed         (ctle_closed),
        .best_ghf       (ctle_best_ghf),
        .best_edge      (ctle_best_edge),
        .edges          (ctle_edges)
    );

    // LMS steps take priority, and offset calibration runs alone
    assign h1_load    = lms_h1_load | ctle_h1_load | ofs_h1_load;
    assign h1_value   = lms_h1_load  ? lms_h1_value  :
                        ctle_h1_load ? ctle_h1_value : ofs_h1_value;
    assign dlev_load  = lms_dlev_load | ctle_dlev_load | ofs_dlev_load;
    assign dlev_value = lms_dlev_load  ? lms_dlev_value  :
                        ctle_dlev_load ? ctle_dlev_value : ofs_dlev_value;
    assign ghf_load   = ctle_ghf_load | ofs_ghf_load;
    assign ghf_value  = ctle_ghf_load ? ctle_ghf_value : ofs_ghf_value;
    assign glf_load   = ctle_glf_load | ofs_glf_load;
    assign glf_value  = ctle_glf_load ? ctle_glf_value : ofs_glf_value;

    assign ctle_result = {ctle_closed, ctle_best_edge, ctle_best_ghf};

    //--------------------------------------------------------------------------
    // PRBS generator and checker
    //--------------------------------------------------------------------------
    logic [127:0] loop_pattern;
    logic         prbs_busy, prbs_done, prbs_timed_out, prbs_lock;

    prbs_gen u_prbs_gen (
        .clk          (clk_slow),
        .rst_n        (rst_sync_n),
        .long_pattern (prbs_long),
        .inject_rate  (prbs_inject),
        .pattern      (loop_pattern)
    );

    prbs_check u_prbs_check (
        .clk            (clk_slow),
        .rst_n          (rst_sync_n),
        .start          (prbs_start),
        .long_pattern   (prbs_long),
        .timeout_cycles (prbs_timeout),
        .length_cycles  (prbs_length),
        .word           (prbs_loopback ? loop_pattern : word),
        .busy           (prbs_busy),
        .done           (prbs_done),
        .timeout        (prbs_timed_out),
        .lock           (prbs_lock),
        .errors         (prbs_errors),
        .bits           (prbs_bits)
    );

    //--------------------------------------------------------------------------
    // Status
    //--------------------------------------------------------------------------
    assign status = {ofs_busy,       ofs_timed_out,  ofs_done,
                     ctle_closed,    prbs_lock,
                     prbs_busy,      lms_busy,       ctle_busy, trim_busy,
                     prbs_timed_out, prbs_done,
                     lms_timed_out,  lms_done,
                     ctle_timed_out, ctle_done,
                     trim_timed_out, trim_done};

endmodule
