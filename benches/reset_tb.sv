// =============================================================================
// reset_tb.sv    rx_logic outputs known after reset, Icarus
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    logic         clk_word;
    logic         clk_ph4;
    logic         clk_slow;
    logic         rst_n;
    logic [63:0]  data;
    logic [7:0]   err;
    logic         cmp;
    logic [7:0]   reg_addr;
    logic         reg_wr;
    logic [31:0]  reg_wdata;
    logic         reg_rd;
    logic [31:0]  reg_rdata;
    logic [5:0]   trim;
    logic         trimen;
    logic         cmpclk;
    logic [3:0]   ghf;
    logic [2:0]   glf;
    logic [5:0]   h1;
    logic [5:0]   dlev;
    logic [6:0]   ofse;
    logic [6:0]   ofso;
    logic [6:0]   ofsr;
    logic [127:0] word;
    logic [15:0]  word_errors;

    rx_logic dut (.*);

    //--------------------------------------------------------------------------
    // Clocks: PH0 and clk_slow rise together, PH4 half a word later
    //--------------------------------------------------------------------------
    initial begin
        clk_word = 1'b0;
        clk_ph4  = 1'b0;
        clk_slow = 1'b0;
        #1;
        forever begin
            clk_word = 1'b1; clk_slow = 1'b1; clk_ph4 = 1'b0; #2;
            clk_word = 1'b0;                  clk_ph4 = 1'b1; #2;
            clk_word = 1'b1; clk_slow = 1'b0; clk_ph4 = 1'b0; #2;
            clk_word = 1'b0;                  clk_ph4 = 1'b1; #2;
        end
    end

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------
    integer unknown;

    task automatic check_bits(input string name, input logic [127:0] value, input integer width,
                              input string moment);
        for (int i = 0; i < width; i++) begin
            if ($isunknown(value[i])) begin
                $display("unknown: %s[%0d] is %b %s", name, i, value[i], moment);
                unknown = unknown + 1;
            end
        end
    endtask

    task automatic check_outputs(input string moment);
        check_bits("trim",        {122'd0, trim},        6,   moment);
        check_bits("trimen",      {127'd0, trimen},      1,   moment);
        check_bits("cmpclk",      {127'd0, cmpclk},      1,   moment);
        check_bits("ghf",         {124'd0, ghf},         4,   moment);
        check_bits("glf",         {125'd0, glf},         3,   moment);
        check_bits("h1",          {122'd0, h1},          6,   moment);
        check_bits("dlev",        {122'd0, dlev},        6,   moment);
        check_bits("ofse",        {121'd0, ofse},        7,   moment);
        check_bits("ofso",        {121'd0, ofso},        7,   moment);
        check_bits("ofsr",        {121'd0, ofsr},        7,   moment);
        check_bits("word",        word,                  128, moment);
        check_bits("word_errors", {112'd0, word_errors}, 16,  moment);
        check_bits("reg_rdata",   {96'd0, reg_rdata},    32,  moment);
    endtask

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------
    initial begin
        unknown   = 0;
        rst_n     = 1'b1;
        data      = 64'hA5C3_0F96_5A3C_F069;
        err       = 8'h5A;
        cmp       = 1'b0;
        reg_addr  = 8'h00;
        reg_wr    = 1'b0;
        reg_wdata = 32'h0;
        reg_rd    = 1'b0;

        // assert between edges, hold four clk_slow cycles
        #41.3;
        rst_n = 1'b0;
        #1;
        check_outputs("during reset");
        #32;
        rst_n = 1'b1;

        // synchroniser release and a few words through the retime
        repeat (8) @(posedge clk_slow);
        #3;
        check_outputs("after release");

        // every register, read on the falling edge of clk_slow
        for (int address = 0; address <= 8'h68; address += 4) begin
            @(negedge clk_slow);
            reg_addr = address[7:0];
            reg_rd   = 1'b1;
            @(negedge clk_slow);
            reg_rd   = 1'b0;
            check_bits("reg_rdata", {96'd0, reg_rdata}, 32, $sformatf("after a read of 0x%02h", address));
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
