// =============================================================================
// regs.sv    register block, codes and engine controls
// =============================================================================

module regs (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [7:0]  reg_addr,
    input  logic        reg_wr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_rd,
    output logic [31:0] reg_rdata,

    // engine starts
    output logic        trim_start,
    output logic        ctle_start,
    output logic        lms_start,
    output logic        prbs_start,
    output logic        ofs_start,

    // codes
    input  logic        trim_load,
    input  logic [5:0]  trim_value,
    input  logic        ghf_load,
    input  logic [3:0]  ghf_value,
    input  logic        glf_load,
    input  logic [2:0]  glf_value,
    input  logic        h1_load,
    input  logic [5:0]  h1_value,
    input  logic        dlev_load,
    input  logic [5:0]  dlev_value,
    input  logic        ofse_load,
    input  logic [6:0]  ofse_value,
    input  logic        ofso_load,
    input  logic [6:0]  ofso_value,
    input  logic        ofsr_load,
    input  logic [6:0]  ofsr_value,
    output logic [5:0]  trim,
    output logic [3:0]  ghf,
    output logic [2:0]  glf,
    output logic [5:0]  h1,
    output logic [5:0]  dlev,
    output logic [6:0]  ofse,
    output logic [6:0]  ofso,
    output logic [6:0]  ofsr,

    // configuration
    output logic [15:0] trim_timeout,
    output logic [19:0] ctle_timeout,
    output logic [19:0] lms_timeout,
    output logic [15:0] prbs_timeout,
    output logic [25:0] lms_config,
    output logic [23:0] ctle_config,
    output logic [15:0] ctle_step,
    output logic        prbs_long,
    output logic        prbs_loopback,
    output logic [15:0] prbs_inject,
    output logic [15:0] prbs_length,
    output logic [15:0] ofs_timeout,
    output logic [7:0]  ofs_window,

    // status and results
    input  logic [16:0] status,
    input  logic [10:0] ctle_result,
    input  logic [31:0] ctle_edges,
    input  logic [31:0] prbs_errors,
    input  logic [31:0] prbs_bits,
    input  logic [2:0]  ofs_result
);

    //--------------------------------------------------------------------------
    // Addresses and reset values
    //--------------------------------------------------------------------------
    localparam logic [7:0] ADDR_ID           = 8'h00;
    localparam logic [7:0] ADDR_CONTROL      = 8'h04;
    localparam logic [7:0] ADDR_STATUS       = 8'h08;
    localparam logic [7:0] ADDR_TRIM         = 8'h0C;
    localparam logic [7:0] ADDR_CTLE         = 8'h10;
    localparam logic [7:0] ADDR_H1           = 8'h14;
    localparam logic [7:0] ADDR_DLEV         = 8'h18;
    localparam logic [7:0] ADDR_TRIM_TIMEOUT = 8'h1C;
    localparam logic [7:0] ADDR_CTLE_TIMEOUT = 8'h20;
    localparam logic [7:0] ADDR_LMS_TIMEOUT  = 8'h24;
    localparam logic [7:0] ADDR_PRBS_TIMEOUT = 8'h28;
    localparam logic [7:0] ADDR_LMS_CONFIG   = 8'h2C;
    localparam logic [7:0] ADDR_CTLE_CONFIG  = 8'h30;
    localparam logic [7:0] ADDR_CTLE_STEP    = 8'h34;
    localparam logic [7:0] ADDR_CTLE_RESULT  = 8'h38;
    localparam logic [7:0] ADDR_CTLE_EDGES   = 8'h3C;
    localparam logic [7:0] ADDR_PRBS_CONFIG  = 8'h40;
    localparam logic [7:0] ADDR_PRBS_LENGTH  = 8'h44;
    localparam logic [7:0] ADDR_PRBS_ERRORS  = 8'h48;
    localparam logic [7:0] ADDR_PRBS_BITS    = 8'h4C;
    localparam logic [7:0] ADDR_CYCLES       = 8'h50;
    localparam logic [7:0] ADDR_OFSE         = 8'h54;
    localparam logic [7:0] ADDR_OFSO         = 8'h58;
    localparam logic [7:0] ADDR_OFSR         = 8'h5C;
    localparam logic [7:0] ADDR_OFS_TIMEOUT  = 8'h60;
    localparam logic [7:0] ADDR_OFS_CONFIG   = 8'h64;
    localparam logic [7:0] ADDR_OFS_RESULT   = 8'h68;

    localparam logic [31:0] ID_VALUE = 32'h4C52_0001;

    // Blanking must cover DAC settling (1 cycle), 6 words of analog latency
    // (3), the PH4 half word (1), word_retime (1) and the engine compare (1),
    // or 7 cycles from a DLEV write to the first compare of a word decided
    // against it. The search compares first 2 cycles after the count runs
    // out, so 12 leaves 7 cycles spare.
    localparam logic [7:0]  BLANK_CYCLES     = 8'd12;

    localparam logic [15:0] TRIM_TIMEOUT_RESET = 16'd1000;
    localparam logic [19:0] CTLE_TIMEOUT_RESET = 20'd24576;
    localparam logic [19:0] LMS_TIMEOUT_RESET  = 20'd8192;
    localparam logic [15:0] PRBS_TIMEOUT_RESET = 16'd4096;
    localparam logic [25:0] LMS_CONFIG_RESET   = {1'b1, 1'b1, 4'd4, 4'd4, 16'd8192};
    localparam logic [23:0] CTLE_CONFIG_RESET  = {BLANK_CYCLES, 4'd15, 4'd11, 4'd7, 4'd3};
    localparam logic [15:0] CTLE_STEP_RESET    = 16'd512;
    localparam logic [15:0] PRBS_LENGTH_RESET  = 16'd2048;
    localparam logic [15:0] OFS_TIMEOUT_RESET  = 16'd3000;
    localparam logic [7:0]  OFS_WINDOW_RESET   = 8'd8;

    //--------------------------------------------------------------------------
    // Starts, taken by the engines at the write edge
    //--------------------------------------------------------------------------
    logic control_write;
    assign control_write = reg_wr && reg_addr == ADDR_CONTROL;
    assign trim_start    = control_write && reg_wdata[0];
    assign ctle_start    = control_write && reg_wdata[1];
    assign lms_start     = control_write && reg_wdata[2];
    assign prbs_start    = control_write && reg_wdata[3];
    assign ofs_start     = control_write && reg_wdata[4];

    //--------------------------------------------------------------------------
    // Codes, a bus write wins over an engine
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= 6'd32;
            ghf  <= 4'd8;
            glf  <= 3'd4;
            h1   <= 6'd32;
            dlev <= 6'd32;
            ofse <= 7'd0;
            ofso <= 7'd0;
            ofsr <= 7'd0;
        end else begin
            if (reg_wr && reg_addr == ADDR_TRIM) trim <= reg_wdata[5:0];
            else if (trim_load)                  trim <= trim_value;

            if (reg_wr && reg_addr == ADDR_CTLE) begin
                ghf <= reg_wdata[3:0];
                glf <= reg_wdata[6:4];
            end else begin
                if (ghf_load) ghf <= ghf_value;
                if (glf_load) glf <= glf_value;
            end

            if (reg_wr && reg_addr == ADDR_H1) h1 <= reg_wdata[5:0];
            else if (h1_load)                  h1 <= h1_value;

            if (reg_wr && reg_addr == ADDR_DLEV) dlev <= reg_wdata[5:0];
            else if (dlev_load)                  dlev <= dlev_value;

            if (reg_wr && reg_addr == ADDR_OFSE) ofse <= reg_wdata[6:0];
            else if (ofse_load)                  ofse <= ofse_value;

            if (reg_wr && reg_addr == ADDR_OFSO) ofso <= reg_wdata[6:0];
            else if (ofso_load)                  ofso <= ofso_value;

            if (reg_wr && reg_addr == ADDR_OFSR) ofsr <= reg_wdata[6:0];
            else if (ofsr_load)                  ofsr <= ofsr_value;
        end
    end

    //--------------------------------------------------------------------------
    // Configuration
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_timeout <= TRIM_TIMEOUT_RESET;
            ctle_timeout <= CTLE_TIMEOUT_RESET;
            lms_timeout  <= LMS_TIMEOUT_RESET;
            prbs_timeout <= PRBS_TIMEOUT_RESET;
            lms_config   <= LMS_CONFIG_RESET;
            ctle_config  <= CTLE_CONFIG_RESET;
            ctle_step    <= CTLE_STEP_RESET;
            prbs_long     <= 1'b0;
            prbs_loopback <= 1'b0;
            prbs_inject   <= '0;
            prbs_length  <= PRBS_LENGTH_RESET;
            ofs_timeout  <= OFS_TIMEOUT_RESET;
            ofs_window   <= OFS_WINDOW_RESET;
        end else if (reg_wr) begin
            case (reg_addr)
                ADDR_TRIM_TIMEOUT: trim_timeout <= reg_wdata[15:0];
                ADDR_CTLE_TIMEOUT: ctle_timeout <= reg_wdata[19:0];
                ADDR_LMS_TIMEOUT:  lms_timeout  <= reg_wdata[19:0];
                ADDR_PRBS_TIMEOUT: prbs_timeout <= reg_wdata[15:0];
                ADDR_LMS_CONFIG:   lms_config   <= reg_wdata[25:0];
                ADDR_CTLE_CONFIG:  ctle_config  <= reg_wdata[23:0];
                ADDR_CTLE_STEP:    ctle_step    <= reg_wdata[15:0];
                ADDR_PRBS_CONFIG: begin
                    prbs_long     <= reg_wdata[0];
                    prbs_loopback <= reg_wdata[1];
                    prbs_inject   <= reg_wdata[31:16];
                end
                ADDR_PRBS_LENGTH:  prbs_length  <= reg_wdata[15:0];
                ADDR_OFS_TIMEOUT:  ofs_timeout  <= reg_wdata[15:0];
                ADDR_OFS_CONFIG:   ofs_window   <= reg_wdata[7:0];
                default: ;
            endcase
        end
    end

    //--------------------------------------------------------------------------
    // Word clocks since reset release, two a cycle
    //--------------------------------------------------------------------------
    logic [31:0] cycles;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cycles <= '0;
        else        cycles <= cycles + 32'd2;
    end

    //--------------------------------------------------------------------------
    // Read data, registered
    //--------------------------------------------------------------------------
    logic [31:0] read_value;
    always_comb begin
        case (reg_addr)
            ADDR_ID:           read_value = ID_VALUE;
            ADDR_STATUS:       read_value = {15'd0, status};
            ADDR_TRIM:         read_value = {26'd0, trim};
            ADDR_CTLE:         read_value = {25'd0, glf, ghf};
            ADDR_H1:           read_value = {26'd0, h1};
            ADDR_DLEV:         read_value = {26'd0, dlev};
            ADDR_TRIM_TIMEOUT: read_value = {16'd0, trim_timeout};
            ADDR_CTLE_TIMEOUT: read_value = {12'd0, ctle_timeout};
            ADDR_LMS_TIMEOUT:  read_value = {12'd0, lms_timeout};
            ADDR_PRBS_TIMEOUT: read_value = {16'd0, prbs_timeout};
            ADDR_LMS_CONFIG:   read_value = {6'd0, lms_config};
            ADDR_CTLE_CONFIG:  read_value = {8'd0, ctle_config};
            ADDR_CTLE_STEP:    read_value = {16'd0, ctle_step};
            ADDR_CTLE_RESULT:  read_value = {21'd0, ctle_result};
            ADDR_CTLE_EDGES:   read_value = ctle_edges;
            ADDR_PRBS_CONFIG:  read_value = {prbs_inject, 14'd0, prbs_loopback, prbs_long};
            ADDR_PRBS_LENGTH:  read_value = {16'd0, prbs_length};
            ADDR_PRBS_ERRORS:  read_value = prbs_errors;
            ADDR_PRBS_BITS:    read_value = prbs_bits;
            ADDR_CYCLES:       read_value = cycles;
            ADDR_OFSE:         read_value = {25'd0, ofse};
            ADDR_OFSO:         read_value = {25'd0, ofso};
            ADDR_OFSR:         read_value = {25'd0, ofsr};
            ADDR_OFS_TIMEOUT:  read_value = {16'd0, ofs_timeout};
            ADDR_OFS_CONFIG:   read_value = {24'd0, ofs_window};
            ADDR_OFS_RESULT:   read_value = {29'd0, ofs_result};
            default:           read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)      reg_rdata <= '0;
        else if (reg_rd) reg_rdata <= read_value;
    end

endmodule
