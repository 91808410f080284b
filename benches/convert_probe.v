// ------------------------------------------------------------------
// convert_probe.v  controller, then trip-point probes at codes 32, 48
// ------------------------------------------------------------------

// It wraps rtl/cisar_cosim.v and keeps its ports and vector order, so
// the top level's d_cosim instance takes either library.

`timescale 1ns/1ps

module convert_probe (
    input  wire [3:0]  inputs,
    output wire [21:0] analog,
    output wire [17:0] pins
);

    localparam integer STROBES = 10;
    localparam integer LAST    = 2 * STROBES + 2;

    wire clk   = inputs[3];
    wire rst_n = inputs[2];
    wire pd    = inputs[1];
    wire comp  = inputs[0];

    // ------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------

    // the controller as the top level simulates it, held in reset
    // through the probe
    reg         ran;
    reg         probing;
    wire [21:0] ctrl_analog;
    wire [17:0] ctrl_pins;

    cisar_cosim controller (
        .inputs ({clk, rst_n & ~probing, pd, comp}),
        .analog (ctrl_analog),
        .pins   (ctrl_pins)
    );

    wire [5:0] trim     = ctrl_pins[17:12];
    wire       cal_done = ctrl_pins[0];

    // ------------------------------------------------------------------
    // Probe sequence
    // ------------------------------------------------------------------

    // The probe starts on the first rising clk edge that finds rst_n low
    // after cal_done has been high, and holds the controller in reset
    // from then on. Cycle 0 and cycle STROBES + 1 are quiet, each followed
    // by STROBES strobes, at code 32 and then at code 48.
    reg [5:0] cycle;
    reg       strobe_enable;
    reg [5:0] probe_trim;

    initial begin
        ran           = 1'b0;
        probing       = 1'b0;
        cycle         = 6'd0;
        strobe_enable = 1'b0;
        probe_trim    = 6'd32;
    end

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            ran           <= 1'b0;
            probing       <= 1'b0;
            cycle         <= 6'd0;
            strobe_enable <= 1'b0;
            probe_trim    <= 6'd32;
        end else if (!probing) begin
            if (cal_done) ran <= 1'b1;
            if (ran && !rst_n) probing <= 1'b1;
        end else if (cycle != LAST[5:0]) begin
            cycle <= cycle + 6'd1;
            if (cycle == 6'd0 || cycle == STROBES[5:0] + 6'd1) strobe_enable <= 1'b1;
            if (cycle == STROBES[5:0]) begin
                strobe_enable <= 1'b0;
                probe_trim    <= 6'd48;
            end
            if (cycle == LAST[5:0] - 6'd1) strobe_enable <= 1'b0;
        end
    end

    // gated as in the controller, whose enable also changes only while clk is high
    wire probe_strobe = strobe_enable & ~clk;

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    // Through the probe: track high and reset low, so the comparator sees
    // the pins, every DAC bottom plate at vcm and cal low.
    assign analog = probing ? {9'd0, 9'd0, 1'b1, 1'b0, probe_strobe, 1'b0} : ctrl_analog;

    assign pins = {probing ? probe_trim : trim, ctrl_pins[11:0]};

endmodule
