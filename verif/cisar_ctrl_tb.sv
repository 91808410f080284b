// ------------------------------------------------------------------
// cisar_ctrl_tb.sv  self-checking controller testbench for Verilator
// ------------------------------------------------------------------

`timescale 1ns/1ps

module cisar_ctrl_tb;

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------

    localparam real PERIOD = 62.5;

    // The release is seen after the two synchroniser flip-flops, and the
    // sequencer leaves its idle state on the edge after that.
    localparam int WAKE_START     = 3;
    localparam int WAKE_CYCLES    = 4;
    localparam int TRIM_START     = WAKE_START + WAKE_CYCLES;
    localparam int TRIM_STEPS     = 6;
    localparam int STEP_CYCLES    = 4;
    localparam int VOTES          = 3 * TRIM_STEPS;
    localparam int CONVERT_START  = TRIM_START + TRIM_STEPS * STEP_CYCLES;
    localparam int CONVERT_CYCLES = 16;

    localparam real FULL_SCALE_MV = 1800.0;
    localparam real LSB_MV        = FULL_SCALE_MV / 1024.0;
    localparam real PI            = 3.141592653589793;

    // scenarios of the analog model
    localparam int IDEAL = 0;
    localparam int QUIET = 1;
    localparam int NOISY = 2;
    localparam int LOUD  = 3;

    // limits by count
    localparam int     REPORT_LIMIT = 20;
    localparam int     WAIT_LIMIT   = 200;
    localparam longint CYCLE_LIMIT  = 1000000;

    // ------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd    = 1'b0;
    logic       comp  = 1'b0;
    `include "cisar_ctrl_dut.svh"

    always #(PERIOD / 2.0) clk = ~clk;

    wire halt = !rst_n || pd;

    // ------------------------------------------------------------------
    // Counters and reports
    // ------------------------------------------------------------------

    // check groups
    localparam int CYCLES   = 0;
    localparam int CODES    = 1;
    localparam int TRIMS    = 2;
    localparam int WAKES    = 3;
    localparam int CLEARED  = 4;
    localparam int ORDER    = 5;
    localparam int MAJORITY = 6;
    localparam int GROUPS   = 7;

    string group_names [GROUPS] = '{"outputs cycle by cycle", "codes against the ideal quantiser",
                                    "trim code against the offset", "wake after each release",
                                    "outputs cleared at once", "valid after cal_done", "majority of three"};
    int    group_checks [GROUPS] = '{default: 0};
    int    group_failures [GROUPS] = '{default: 0};

    int failures    = 0;
    int checks      = 0;
    int conversions = 0;

    task automatic check(input int group, input bit pass, input string message);
        checks++;
        group_checks[group]++;
        if (!pass) begin
            failures++;
            group_failures[group]++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL at %0.1f ns  %s", $realtime, message);
        end
    endtask

    task automatic report();
        for (int group = 0; group < GROUPS; group++)
            $display("%s: %0d checks, %0d failed", group_names[group], group_checks[group], group_failures[group]);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("conversions = %0d", conversions);
    endtask

    // ------------------------------------------------------------------
    // Seeded draws
    // ------------------------------------------------------------------

    longint unsigned scenario_state = 64'd7;
    longint unsigned input_state    = 64'd11;

    // splitmix64 finaliser
    function automatic longint unsigned scramble(input longint unsigned value);
        longint unsigned z = value;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        return z ^ (z >> 31);
    endfunction

    // open interval (0, 1)
    function automatic real unit_of(input longint unsigned key);
        return (real'(key >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss_of(input longint unsigned key);
        real radius = $sqrt(-2.0 * $ln(unit_of(scramble(key))));
        return radius * $cos(2.0 * PI * unit_of(scramble(key ^ 64'hd1b54a32d192ed03)));
    endfunction

    function automatic real draw_between(input real low, input real high);
        scenario_state += 64'h9e3779b97f4a7c15;
        return low + (high - low) * unit_of(scramble(scenario_state));
    endfunction

    function automatic real draw_gauss();
        scenario_state += 64'h9e3779b97f4a7c15;
        return gauss_of(scenario_state);
    endfunction

    function automatic real draw_input(input real low, input real high);
        input_state += 64'h9e3779b97f4a7c15;
        return low + (high - low) * unit_of(scramble(input_state));
    endfunction

    // ------------------------------------------------------------------
    // DAC and comparator model
    // ------------------------------------------------------------------

    real             dac_weight_mv [9];    // differential step of each set bit
    real             trim_weight_mv [6];   // trip-point shift of each trim bit
    real             step_mv;              // nominal trim step
    real             offset_mv;            // trip point at code 32, cal low
    real             cal_shift_mv;         // trip point raised while cal is high
    real             noise_mv;             // rms, drawn once a cycle
    longint unsigned noise_seed;
    int              scenario;

    real             vin_mv      = 0.0;
    bit              vin_held    = 1'b0;
    real             held_mv     = 0.0;
    real             held_dac_mv = 0.0;

    logic [VOTES-1:0] vote_script = '0;
    bit               scripted    = 1'b0;
    int               cal_strobes = 0;

    longint unsigned cycle_count = 0;

    // dir high puts the P capacitor on vref and the N one on vrefn
    function automatic real dac_mv(input logic [8:0] set_bits, input logic [8:0] dir_bits);
        real sum = 0.0;
        for (int k = 0; k < 9; k++)
            if (set_bits[k]) sum += dir_bits[k] ? dac_weight_mv[k] : -dac_weight_mv[k];
        return sum;
    endfunction

    // Raising the code lowers the trip point; code 32 is balanced.
    function automatic real trip_mv(input logic [5:0] code, input logic cal_on);
        real shift = -trim_weight_mv[5];
        for (int b = 0; b < 6; b++)
            if (code[b]) shift += trim_weight_mv[b];
        return offset_mv - shift + (cal_on ? cal_shift_mv : 0.0);
    endfunction

    // The noise is a function of the cycle count, so the reference model
    // draws the same noise as the comparator for the same strobe.
    function automatic real noise_at(input longint unsigned cycle);
        if (noise_mv == 0.0) return 0.0;
        return noise_mv * gauss_of(noise_seed ^ scramble(cycle + 64'h9e3779b97f4a7c15));
    endfunction

    function automatic logic decide(input real input_mv, input logic [5:0] code, input logic cal_on,
                                    input longint unsigned cycle);
        return input_mv + noise_at(cycle) > trip_mv(code, cal_on);
    endfunction

    function automatic real top_plates_mv();
        if (reset) return 0.0;
        if (track) return vin_mv;
        return held_mv + (dac_mv(set, dir) - held_dac_mv);
    endfunction

    always @(posedge clk) cycle_count <= cycle_count + 1;

    // new input each cycle, away from both clock edges
    always @(posedge clk) begin
        #10;
        if (!vin_held) vin_mv = draw_input(-930.0, 930.0);
    end

    // top plates follow the input while the switches track
    always @(track, reset, vin_mv, set, dir)
        if (track && !reset) begin
            held_mv     = vin_mv;
            held_dac_mv = dac_mv(set, dir);
        end

    // Decision on the rising strobe, kept by the output latch. Scripted
    // votes are taken in the order of the strobes with cal high.
    always @(posedge strobe or posedge halt) begin
        if (halt) begin
            cal_strobes = 0;
        end else begin
            if (cal && scripted && cal_strobes < VOTES) comp = vote_script[cal_strobes];
            else comp = decide(top_plates_mv(), trim, cal, cycle_count);
            if (cal) cal_strobes++;
        end
    end

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------

    int               since_release = 0;
    int               last_checked  = -1;
    logic [5:0]       ref_trim      = 6'd32;
    logic [VOTES-1:0] ref_votes     = '0;
    logic [9:0]       ref_bits      = '0;
    logic [9:0]       ref_data      = '0;
    real              ref_sampled_mv;
    logic             strobe_high_phase = 1'b0;

    // observed since the last clear
    int cal_cycles     = 0;
    int cal_votes      = 0;
    int cal_done_at    = -1;
    int first_valid_at = -1;
    int valid_count    = 0;
    int code_mismatches = 0;

    // rising edges with rst_n high and pd low
    always @(posedge clk or posedge halt)
        if (halt) since_release <= 0;
        else      since_release <= since_release + 1;

    always @(posedge valid) valid_count++;

    always @(posedge clk) begin
        #5 strobe_high_phase = strobe;
    end

    always @(negedge clk) begin
        #1 check_cycle();
    end

    function automatic bit majority_of(input logic [2:0] votes);
        return $countones(votes) >= 2;
    endfunction

    // ideal quantiser: code c covers (c - 512, c - 511] LSB
    function automatic int ideal_code(input real input_mv);
        real scaled = $ceil(input_mv / LSB_MV) + 511.0;
        if (scaled < 0.0) return 0;
        if (scaled > 1023.0) return 1023;
        return int'(scaled);
    endfunction

    task automatic clear_reference();
        ref_trim       = 6'd32;
        ref_votes      = '0;
        ref_bits       = '0;
        ref_data       = '0;
        cal_cycles     = 0;
        cal_votes      = 0;
        cal_done_at    = -1;
        first_valid_at = -1;
    endtask

    // A trial bit is dropped when the majority reads the trip point below zero.
    task automatic resolve_step(input int step);
        if (majority_of(ref_votes[3 * step +: 3])) ref_trim[5 - step] = 1'b0;
        if (step < TRIM_STEPS - 1) ref_trim[4 - step] = 1'b1;
    endtask

    // trim code against the offset, with cal low
    task automatic check_residual();
        real residual = trip_mv(trim, 1'b0);
        if (trim == 6'd0 || trim == 6'd63) return;
        if (scenario == IDEAL)
            check(TRIMS, residual >= -cal_shift_mv - 1e-9 && residual < step_mv - cal_shift_mv + 1e-9,
                  $sformatf("residual %0.3f mV at code %0d, step %0.3f mV", residual, trim, step_mv));
        else if (scenario == QUIET)
            check(TRIMS, residual > -step_mv && residual < step_mv,
                  $sformatf("residual %0.3f mV at code %0d, step %0.3f mV", residual, trim, step_mv));
    endtask

    task automatic check_cycle();
        int         n            = since_release;
        logic [8:0] want_set     = '0;
        logic [8:0] want_dir     = '0;
        logic       want_track   = 1'b0;
        logic       want_reset   = 1'b1;
        logic       want_strobe  = 1'b0;
        logic       want_cal     = 1'b0;
        logic       want_valid   = 1'b0;
        logic       want_done    = 1'b0;
        string      difference   = "";

        if (cycle_count > CYCLE_LIMIT) begin
            check(WAKES, 1'b0, "cycle limit reached");
            report();
            $finish;
        end

        if (n == 0 || n != last_checked + 1) clear_reference();
        last_checked = n;

        // trim search
        if (n >= TRIM_START && n <= CONVERT_START) begin
            int step = (n - TRIM_START) / STEP_CYCLES;
            int slot = (n - TRIM_START) % STEP_CYCLES;
            if (slot == 0 && step > 0) resolve_step(step - 1);
            if (n == CONVERT_START) check_residual();
            if (n < CONVERT_START) begin
                want_cal    = 1'b1;
                want_strobe = slot != 0;
                if (want_strobe) begin
                    int vote = 3 * step + slot - 1;
                    ref_votes[vote] = scripted ? vote_script[vote] : decide(0.0, ref_trim, 1'b1, cycle_count);
                end
            end
        end

        // conversions
        if (n >= CONVERT_START) begin
            int c = (n - CONVERT_START) % CONVERT_CYCLES;
            want_done   = 1'b1;
            want_reset  = c == 0;
            want_track  = c >= 1 && c <= 3;
            want_strobe = c >= 4 && c <= 13;
            want_valid  = c == 14;
            if (c == 0) ref_bits = '0;
            for (int k = 0; k < 9; k++) begin
                want_set[k] = c >= 14 || (c >= 5 && k >= 13 - c);
                want_dir[k] = want_set[k] && !ref_bits[k + 1];
            end
            if (c == 3) ref_sampled_mv = vin_mv;
            if (want_strobe)
                ref_bits[13 - c] = decide(ref_sampled_mv + dac_mv(want_set, want_dir), ref_trim, 1'b0, cycle_count);
            if (want_valid) begin
                ref_data = ref_bits;
                conversions++;
                if (data !== ref_data) code_mismatches++;
                if (scenario == IDEAL)
                    check(CODES, data === 10'(ideal_code(ref_sampled_mv - trip_mv(trim, 1'b0))),
                          $sformatf("code %0d against the ideal quantiser's %0d", data,
                                    ideal_code(ref_sampled_mv - trip_mv(trim, 1'b0))));
            end
        end

        // compare
        if (set      !== want_set)    difference = {difference, $sformatf(" set %b/%b", set, want_set)};
        if (dir      !== want_dir)    difference = {difference, $sformatf(" dir %b/%b", dir, want_dir)};
        if (track    !== want_track)  difference = {difference, $sformatf(" track %b", track)};
        if (reset    !== want_reset)  difference = {difference, $sformatf(" reset %b", reset)};
        if (strobe   !== want_strobe) difference = {difference, $sformatf(" strobe %b", strobe)};
        if (strobe_high_phase)        difference = {difference, " strobe while clk high"};
        if (cal      !== want_cal)    difference = {difference, $sformatf(" cal %b", cal)};
        if (trim     !== ref_trim)    difference = {difference, $sformatf(" trim %0d/%0d", trim, ref_trim)};
        if (data     !== ref_data)    difference = {difference, $sformatf(" data %0d/%0d", data, ref_data)};
        if (valid    !== want_valid)  difference = {difference, $sformatf(" valid %b", valid)};
        if (cal_done !== want_done)   difference = {difference, $sformatf(" cal_done %b", cal_done)};
        check(CYCLES, difference == "", $sformatf("cycle %0d after release:%s", n, difference));

        if (valid) check(ORDER, cal_done === 1'b1, "valid before cal_done");

        // records of the wake
        if (cal) cal_cycles++;
        if (cal && strobe) cal_votes++;
        if (cal_done && cal_done_at < 0) cal_done_at = n;
        if (valid && first_valid_at < 0) first_valid_at = n;
    endtask

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic to_high_phase();
        @(posedge clk);
        #10;
    endtask

    task automatic to_low_phase();
        @(negedge clk);
        #10;
    endtask

    // Waits until the given cycle after the release, then into its phase.
    task automatic reach(input int cycle, input bit low_phase, output bit reached);
        int waited = 0;
        reached = 1'b0;
        while (waited < WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            waited++;
            if (!halt && since_release == cycle) begin
                reached = 1'b1;
                break;
            end
        end
        check(WAKES, reached, $sformatf("cycle %0d after release never reached", cycle));
        if (!reached) return;
        if (low_phase) to_low_phase();
        else #9;
    endtask

    task automatic wait_valids(input int count);
        int seen    = 0;
        int waited  = 0;
        while (seen < count && waited < count * CONVERT_CYCLES + WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            waited++;
            if (valid) seen++;
        end
        check(WAKES, seen == count, $sformatf("%0d of %0d conversions came", seen, count));
    endtask

    // every output cleared while rst_n is low or pd is high
    task automatic check_cleared(input string name);
        check(CLEARED, set === '0 && dir === '0 && track === 1'b0 && reset === 1'b1 && strobe === 1'b0 &&
              cal === 1'b0 && trim === 6'd32 && data === '0 && valid === 1'b0 && cal_done === 1'b0,
              $sformatf("%s: outputs not cleared at once", name));
    endtask

    // After a release, a whole wake and trim must come before any valid,
    // and the conversions after it must give the reference's codes.
    task automatic expect_wake(input string name, input int valids_before);
        int waited     = 0;
        int mismatches;
        while (cal_done_at < 0 && waited < CONVERT_START + WAIT_LIMIT) begin
            @(negedge clk);
            #2;
            waited++;
        end
        check(WAKES, cal_done_at == CONVERT_START,
              $sformatf("%s: cal_done at cycle %0d after release, expected %0d", name, cal_done_at, CONVERT_START));
        check(WAKES, valid_count == valids_before, $sformatf("%s: valid from the cut conversion or before cal_done", name));
        check(WAKES, cal_cycles == TRIM_STEPS * STEP_CYCLES && cal_votes == VOTES,
              $sformatf("%s: trim search of %0d cycles and %0d strobes", name, cal_cycles, cal_votes));

        mismatches = code_mismatches;
        wait_valids(2);
        check(WAKES, first_valid_at == CONVERT_START + 14,
              $sformatf("%s: first valid at cycle %0d after release", name, first_valid_at));
        check(WAKES, code_mismatches == mismatches, $sformatf("%s: codes after the release", name));
    endtask

    // ------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------

    task automatic configure(input int kind);
        real gain = kind == IDEAL ? 1.0 : draw_between(0.96, 0.99);
        scenario = kind;
        for (int k = 0; k < 9; k++)
            dac_weight_mv[k] = gain * LSB_MV * (2.0 ** k) * (kind == IDEAL ? 1.0 : 1.0 + draw_between(-0.002, 0.002));
        step_mv = kind == IDEAL ? 0.6 : draw_between(0.34, 0.93);
        for (int b = 0; b < 6; b++)
            trim_weight_mv[b] = step_mv * (2.0 ** b) * (kind == IDEAL ? 1.0 : 1.0 + draw_between(-0.003, 0.003));
        // 1.5 units of calibration capacitor, as in the comparator
        cal_shift_mv = 0.75 * step_mv;

        // offsets within the 31 steps each way
        if (kind == IDEAL) offset_mv = draw_between(-25.0, 25.0) * step_mv;
        else begin
            offset_mv = 4.0 * draw_gauss();
            if (offset_mv >  28.0 * step_mv) offset_mv =  28.0 * step_mv;
            if (offset_mv < -28.0 * step_mv) offset_mv = -28.0 * step_mv;
        end

        case (kind)
            IDEAL:   noise_mv = 0.0;
            QUIET:   noise_mv = 0.01;
            NOISY:   noise_mv = draw_between(0.1, 0.3);
            default: noise_mv = step_mv;
        endcase
        scenario_state += 64'h9e3779b97f4a7c15;
        noise_seed = scramble(scenario_state);
    endtask

    // pd pulse, then a wake
    task automatic restart();
        to_high_phase();
        pd = 1'b1;
        cycles(2);
        #20 pd = 1'b0;
    endtask

    task automatic random_set(input int kind, input int wakes, input int count);
        for (int w = 0; w < wakes; w++) begin
            int valids;
            to_high_phase();
            pd = 1'b1;
            configure(kind);
            cycles(2);
            valids = valid_count;
            #20 pd = 1'b0;
            expect_wake($sformatf("scenario %0d wake %0d", kind, w), valids);
            if (count > 0) wait_valids(count);
        end
    endtask

    // offsets past the trim range: the search must end at code 0 or 63
    task automatic saturation_set();
        for (int side = 0; side < 2; side++) begin
            to_high_phase();
            pd = 1'b1;
            configure(IDEAL);
            offset_mv = (side == 0 ? 40.0 : -40.0) * step_mv;
            cycles(2);
            #20 pd = 1'b0;
            expect_wake($sformatf("offset past the trim range, side %0d", side), valid_count);
            check(TRIMS, trim === (side == 0 ? 6'd63 : 6'd0), $sformatf("trim code %0d past the range", trim));
        end
    endtask

    // inputs at the ends of the range and next to major carries
    task automatic directed_inputs();
        real lsbs [16] = '{0.0, 0.3, -0.3, 0.7, -0.7, 255.5, -255.5, 256.5, -256.5,
                           511.2, -511.2, 511.9, -511.9, 520.0, -520.0, 127.5};
        vin_held = 1'b1;
        foreach (lsbs[i]) begin
            wait_valids(1);
            vin_mv = lsbs[i] * LSB_MV;
        end
        wait_valids(2);
        vin_held = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Reset and power-down cases
    // ------------------------------------------------------------------

    // rst_n low and pd high, then both released for the same edge: 1 ps
    // after an edge, 1 ps before one, or 20 ns apart in the low phase
    task automatic release_case(input int order);
        string name = $sformatf("release order %0d", order);
        int    valids;
        to_high_phase();
        rst_n = 1'b0;
        pd    = 1'b1;
        cycles(3);
        valids = valid_count;
        case (order)
            0: begin @(posedge clk); #0.001; rst_n = 1'b1; pd = 1'b0; end
            1: begin @(posedge clk); #0.001; pd = 1'b0; rst_n = 1'b1; end
            2: begin @(negedge clk); #(PERIOD / 2.0 - 0.001); rst_n = 1'b1; pd = 1'b0; end
            3: begin @(negedge clk); #(PERIOD / 2.0 - 0.001); pd = 1'b0; rst_n = 1'b1; end
            4: begin @(negedge clk); #5 rst_n = 1'b1; #20 pd = 1'b0; end
            default: begin @(negedge clk); #5 pd = 1'b0; #20 rst_n = 1'b1; end
        endcase
        expect_wake(name, valids);
    endtask

    // rst_n or pd asserted in one cycle after a release, held for a
    // number of cycles (0 for a 5 ns pulse), then released
    task automatic cut_case(input bit by_pd, input int cycle, input bit low_phase, input int hold);
        string name = $sformatf("%s at cycle %0d, %s phase, hold %0d", by_pd ? "pd" : "rst_n", cycle,
                                low_phase ? "low" : "high", hold);
        bit reached;
        int valids;
        if (halt || since_release >= cycle) restart();
        reach(cycle, low_phase, reached);
        if (!reached) return;

        valids = valid_count;
        if (by_pd) pd = 1'b1;
        else       rst_n = 1'b0;
        #1 check_cleared(name);

        if (hold == 0) #4;
        else begin
            cycles(hold);
            #20;
        end
        if (by_pd) pd = 1'b0;
        else       rst_n = 1'b1;
        expect_wake(name, valids);
    endtask

    task automatic cut_set(input int first, input int last);
        for (int cycle = first; cycle <= last; cycle++)
            for (int by_pd = 0; by_pd < 2; by_pd++)
                for (int low_phase = 0; low_phase < 2; low_phase++)
                    for (int hold = 0; hold <= 3; hold += 3)
                        cut_case(by_pd[0], cycle, low_phase[0], hold);
    endtask

    // ------------------------------------------------------------------
    // Majority vote
    // ------------------------------------------------------------------

    // The comparator gives scripted votes for the whole search, and every
    // trim bit must follow the majority of its step's three votes.
    task automatic majority_case(input logic [VOTES-1:0] script);
        bit reached;
        vote_script = script;
        scripted    = 1'b1;
        restart();
        for (int step = 0; step < TRIM_STEPS; step++) begin
            logic [2:0] votes = script[3 * step +: 3];
            reach(TRIM_START + STEP_CYCLES * (step + 1), 1'b0, reached);
            if (!reached) break;
            check(MAJORITY, trim[5 - step] === !majority_of(votes),
                  $sformatf("trim bit %0d is %b after votes %b", 5 - step, trim[5 - step], votes));
        end
        scripted = 1'b0;
        wait_valids(1);
    endtask

    task automatic majority_set();
        logic [2:0] split [6] = '{3'b001, 3'b010, 3'b100, 3'b011, 3'b101, 3'b110};
        logic [VOTES-1:0] script;

        // each split vote at each step
        for (int rotation = 0; rotation < 6; rotation++) begin
            for (int step = 0; step < TRIM_STEPS; step++)
                script[3 * step +: 3] = split[(rotation + step) % 6];
            majority_case(script);
        end

        // unanimous steps
        majority_case('0);
        majority_case('1);

        // random votes
        for (int i = 0; i < 24; i++) begin
            for (int v = 0; v < VOTES; v++) script[v] = draw_between(0.0, 1.0) > 0.5;
            majority_case(script);
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        configure(IDEAL);

        // pd low through reset
        cycles(4);
        #20 rst_n = 1'b1;
        expect_wake("rst_n released with pd low", 0);

        // wakes for the trim code, then random inputs
        random_set(IDEAL, 48, 0);
        random_set(QUIET, 48, 0);
        random_set(IDEAL, 8, 40);
        directed_inputs();
        saturation_set();
        random_set(QUIET, 12, 40);
        random_set(NOISY, 12, 40);
        random_set(LOUD, 12, 24);

        // release of rst_n and pd together
        configure(NOISY);
        for (int order = 0; order < 6; order++) release_case(order);

        // cuts in the wake, every cycle of the search, and every cycle
        // of the first and second conversions
        cut_set(1, TRIM_START - 1);
        cut_set(TRIM_START, CONVERT_START - 1);
        cut_set(CONVERT_START, CONVERT_START + 2 * CONVERT_CYCLES - 1);

        majority_set();

        report();
        $finish;
    end

endmodule
