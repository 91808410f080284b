// ------------------------------------------------------------------
// cisar_ctrl.sv  SAR sequencer with wake-up offset trim search
// ------------------------------------------------------------------

module cisar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp,
    output logic [8:0] set,
    output logic [8:0] dir,
    output logic       track,
    output logic       reset,
    output logic       strobe,
    output logic       cal,
    output logic [5:0] trim,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done
);

    // ------------------------------------------------------------------
    // Reset and power-down
    // ------------------------------------------------------------------

    // Entry is asynchronous, release goes through two flip-flops.
    logic clear_n;
    logic [1:0] release_sync;
    logic run;

    assign clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    typedef enum logic [1:0] {
        IDLE,
        WAKE,
        TRIM,
        CONVERT
    } phase_t;

    localparam int WAKE_CYCLES = 4;
    localparam int TRIM_STEPS  = 6;

    phase_t     phase;
    logic [3:0] cycle;
    logic [2:0] step;
    logic [1:0] votes;
    logic [9:0] decisions;
    logic       strobe_enable;

    // majority of the two stored votes and the decision just registered
    logic majority;
    assign majority = (votes[0] & votes[1]) | (votes[0] & comp) | (votes[1] & comp);

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            phase         <= IDLE;
            cycle         <= '0;
            step          <= '0;
            votes         <= '0;
            decisions     <= '0;
            strobe_enable <= 1'b0;
            set           <= '0;
            dir           <= '0;
            track         <= 1'b0;
            reset         <= 1'b1;
            cal           <= 1'b0;
            trim          <= 6'd32;
            data          <= '0;
            valid         <= 1'b0;
            cal_done      <= 1'b0;
        end else begin
            valid <= 1'b0;

            unique case (phase)

                IDLE: begin
                    if (run) begin
                        phase <= WAKE;
                        cycle <= '0;
                    end
                end

                // references and bootstrap capacitors settle
                WAKE: begin
                    cycle <= cycle + 4'd1;
                    if (cycle == 4'(WAKE_CYCLES - 1)) begin
                        phase <= TRIM;
                        cycle <= '0;
                        step  <= '0;
                        cal   <= 1'b1;
                        trim  <= 6'b100000;
                    end
                end

                // The top plates stay at vcm through the search. Each step
                // gives the trim code one quiet cycle, then three strobes.
                TRIM: begin
                    cycle <= cycle + 4'd1;
                    unique case (cycle[1:0])
                        2'd0: strobe_enable <= 1'b1;
                        2'd1: votes[0] <= comp;
                        2'd2: votes[1] <= comp;
                        2'd3: begin
                            strobe_enable <= 1'b0;
                            cycle         <= '0;
                            step          <= step + 3'd1;

                            // A trip point below zero reads comp high: drop the trial bit.
                            if (majority) trim[5 - step] <= 1'b0;
                            if (step != 3'(TRIM_STEPS - 1)) begin
                                trim[4 - step] <= 1'b1;
                            end else begin
                                phase    <= CONVERT;
                                cal      <= 1'b0;
                                cal_done <= 1'b1;
                            end
                        end
                    endcase
                end

                CONVERT: begin
                    cycle <= cycle + 4'd1;
                    unique case (cycle)
                        4'd0: begin
                            reset <= 1'b0;
                            track <= 1'b1;
                        end
                        4'd1, 4'd2: ;
                        4'd3: begin
                            track         <= 1'b0;
                            strobe_enable <= 1'b1;
                        end
                        4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12: begin
                            // comp high: the P plate is above N, so its capacitor goes to vrefn
                            decisions[13 - cycle] <= comp;
                            set[12 - cycle]       <= 1'b1;
                            dir[12 - cycle]       <= ~comp;
                        end
                        4'd13: begin
                            strobe_enable <= 1'b0;
                            data          <= {decisions[9:1], comp};
                            valid         <= 1'b1;
                        end
                        4'd14: ;
                        4'd15: begin
                            reset <= 1'b1;
                            set   <= '0;
                            dir   <= '0;
                        end
                    endcase
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Strobe
    // ------------------------------------------------------------------

    // The enable changes only after a rising edge, while clk is high, so the
    // gated low phase has no glitch.
    assign strobe = strobe_enable & ~clk;

endmodule
