// ------------------------------------------------------------------
// cisar_ctrl_dut.svh  the controller's outputs and its instance, for
// the two testbenches, which declare clk, rst_n, pd and comp
// ------------------------------------------------------------------

    logic [8:0] set;
    logic [8:0] dir;
    logic       track;
    logic       reset;
    logic       strobe;
    logic       cal;
    logic [5:0] trim;
    logic [9:0] data;
    logic       valid;
    logic       cal_done;

    cisar_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .comp     (comp),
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
