// ------------------------------------------------------------------
// cisar_ctrl_reset_tb.sv  unknown controller outputs after reset
// ------------------------------------------------------------------

`timescale 1ns/1ps

module cisar_ctrl_reset_tb;

    localparam real PERIOD     = 62.5;
    localparam int  HOLD       = 4;      // cycles of rst_n low
    localparam int  RUN_CYCLES = 200;    // wake, trim and nine conversions

    // counting windows
    localparam int OFF      = 0;
    localparam int BEFORE   = 1;
    localparam int COUNTED  = 2;

    // ------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd    = 1'b0;
    logic       comp  = 1'b0;
    `include "cisar_ctrl_dut.svh"

    always #(PERIOD / 2.0) clk = ~clk;

    // comparator decisions from a 16-bit LFSR
    logic [15:0] lfsr = 16'hace1;

    always @(posedge strobe) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        comp = lfsr[0];
    end

    // ------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------

    int window          = OFF;
    int unknown_outputs = 0;
    int unknown_before  = 0;
    int samples         = 0;

    // output ports holding an x or z bit
    function automatic int unknown_ports();
        begin
            unknown_ports = 0;
            if ($isunknown(set))      unknown_ports = unknown_ports + 1;
            if ($isunknown(dir))      unknown_ports = unknown_ports + 1;
            if ($isunknown(track))    unknown_ports = unknown_ports + 1;
            if ($isunknown(reset))    unknown_ports = unknown_ports + 1;
            if ($isunknown(strobe))   unknown_ports = unknown_ports + 1;
            if ($isunknown(cal))      unknown_ports = unknown_ports + 1;
            if ($isunknown(trim))     unknown_ports = unknown_ports + 1;
            if ($isunknown(data))     unknown_ports = unknown_ports + 1;
            if ($isunknown(valid))    unknown_ports = unknown_ports + 1;
            if ($isunknown(cal_done)) unknown_ports = unknown_ports + 1;
        end
    endfunction

    // sampled 1 ns after each clock edge, so strobe is seen in both phases
    always @(clk) begin
        #1;
        if (window == BEFORE) unknown_before = unknown_before + unknown_ports();
        if (window == COUNTED) begin
            unknown_outputs = unknown_outputs + unknown_ports();
            samples = samples + 1;
        end
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    int forced;

    initial begin
        // The flip-flops hold x until the first reset, and the count
        // must see them there, or it would pass a blind test.
        window = BEFORE;
        repeat (3) @(posedge clk);
        window = OFF;

        // rst_n low, counted from the first edge after it
        #10 rst_n = 1'b0;
        @(posedge clk);
        window = COUNTED;
        repeat (HOLD - 1) @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);

        // pd raised mid-conversion, then a second wake
        #20 pd = 1'b1;
        repeat (3) @(posedge clk);
        #20 pd = 1'b0;
        repeat (RUN_CYCLES) @(posedge clk);
        window = OFF;

        // One output forced to x and one to z must each count once.
        @(negedge clk);
        force valid = 1'bx;
        #1 forced = unknown_ports();
        release valid;
        force trim = 6'bzzzzzz;
        #1 forced = forced + unknown_ports();
        release trim;

        if (unknown_before == 0 || forced != 2) begin
            $display("reset test is blind: %0d unknown outputs before reset, %0d of 2 forced ones counted",
                     unknown_before, forced);
            $fatal(1);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_samples = %0d", samples);
        $finish;
    end

endmodule
