// ------------------------------------------------------------------
// cisar_cosim.v  controller with one input and one output vector
// ------------------------------------------------------------------

// vlnggen reorders scalar ports, so ngspice sees the controller through
// vectors. Its shim reads an output bit as (1 << i) on an int, so a port
// wider than 32 bits returns bits 31 to 0 again for bits 63 to 32: the
// outputs go out as two vectors of at most 32 bits. The d_cosim instance
// lists analog, then pins, each from its highest index down.

`timescale 1ns/1ps

module cisar_cosim (
    input  wire [3:0]  inputs,
    output wire [21:0] analog,
    output wire [17:0] pins
);

    wire [8:0] set;
    wire [8:0] dir;
    wire [5:0] trim;
    wire [9:0] data;
    wire       track;
    wire       reset;
    wire       strobe;
    wire       cal;
    wire       valid;
    wire       cal_done;

    cisar_ctrl controller (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .pd       (inputs[1]),
        .comp     (inputs[0]),
        .set      (set),
        .dir      (dir),
        .track    (track),
        .reset    (reset),
        .strobe   (strobe),
        .cal      (cal),
        .trim     (trim),
        .data     (data),
        .valid    (valid),
        .cal_done (cal_done)
    );

    // to the drivers on vdda
    assign analog = {set, dir, track, reset, strobe, cal};

    // to the macro's pins; trim also goes to the drivers
    assign pins = {trim, data, valid, cal_done};

endmodule
