// HEARS conversion controller

`timescale 1ns / 1ps

module hears_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       plain,
    input  logic       force_mode,
    input  logic [8:0] tcode,
    input  logic       comp,
    output logic       sample,
    output logic       comp_clk,
    output logic [8:1] up,
    output logic [8:1] down,
    output logic       residue_p,
    output logic       residue_n,
    output logic       share,
    output logic       clear,
    output logic [8:0] code,
    output logic       valid,
    output logic       decision
);

    typedef enum logic [1:0] {
        WAIT  = 2'd0,
        TRACK = 2'd1,
        RUN   = 2'd2
    } phase_t;

    localparam int WaitCycles  = 2;
    localparam int TrackCycles = 12;

    // reset release, synchronised to clk
    logic [1:0] release_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end
    wire started = release_sync[1];

    // sequence state
    phase_t     phase;
    logic [4:0] cycle;
    logic       mode_force;
    logic       mode_plain;
    logic       last_force;
    logic       last_plain;
    logic       settle_clear;
    logic [8:0] bits;

    // next cycle and the mode it runs in
    phase_t     phase_next;
    logic [4:0] cycle_next;
    logic       new_conversion;
    logic       forced_next;
    logic       plain_next;
    logic       settle_next;

    // Icarus stalls under d_cosim on an always_comb block here, so the plain form is used.
    always @(*) begin
        phase_next     = phase;
        cycle_next     = cycle + 5'd1;
        new_conversion = 1'b0;
        case (phase)
            WAIT: if (cycle == 5'(WaitCycles - 1)) begin
                phase_next = TRACK;
                cycle_next = 5'd0;
            end
            TRACK: if (cycle == 5'(TrackCycles - 1)) begin
                phase_next     = RUN;
                cycle_next     = 5'd0;
                new_conversion = 1'b1;
            end
            RUN: if (cycle == 5'd31) begin
                cycle_next     = 5'd0;
                new_conversion = 1'b1;
            end
            default: begin
                phase_next = WAIT;
                cycle_next = 5'd0;
            end
        endcase

        // A conversion that follows start-up or a change of plain or force begins with a clear.
        if (new_conversion) begin
            forced_next = force_mode;
            plain_next  = plain;
            settle_next = (phase != RUN) || (force_mode != last_force) || (plain != last_plain);
        end else begin
            forced_next = mode_force;
            plain_next  = mode_plain;
            settle_next = settle_clear;
        end
    end

    wire run_next  = (phase_next == RUN);
    wire odd_next  = cycle_next[0];

    // a decision is taken at the edge that opens cycles 8, 10, ... 24
    wire decide_edge = run_next && !forced_next && !odd_next
                       && (cycle_next >= 5'd8) && (cycle_next <= 5'd24);
    wire [3:0] step = 4'(cycle_next[4:1] - 4'd4);  // 0 for bit 8 ... 8 for the residue

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= WAIT;
            cycle        <= 5'd0;
            mode_force   <= 1'b0;
            mode_plain   <= 1'b0;
            last_force   <= 1'b0;
            last_plain   <= 1'b0;
            settle_clear <= 1'b0;
            bits         <= 9'd0;
            sample       <= 1'b0;
            comp_clk     <= 1'b0;
            up           <= 8'd0;
            down         <= 8'd0;
            residue_p    <= 1'b0;
            residue_n    <= 1'b0;
            share        <= 1'b0;
            clear        <= 1'b0;
            code         <= 9'd0;
            valid        <= 1'b0;
            decision     <= 1'b0;
        end else if (started) begin
            phase        <= phase_next;
            cycle        <= cycle_next;
            mode_force   <= forced_next;
            mode_plain   <= plain_next;
            settle_clear <= settle_next;
            if (new_conversion) begin
                last_force <= force_mode;
                last_plain <= plain;
            end

            // sampling switches and comparator clock
            sample   <= (phase_next == TRACK) || (run_next && cycle_next <= (forced_next ? 5'd12 : 5'd5));
            comp_clk <= run_next && (forced_next ? (cycle_next == 5'd18)
                                                 : (odd_next && cycle_next >= 5'd7 && cycle_next <= 5'd23));

            // integrator
            // Forced mode joins the integrator to the tracking top plates in cycles 0 to 8 to restore
            // its common mode, then holds it cleared from cycle 10 to 30, as plain mode does, so the
            // clear starts while the top plates still track and the decision in cycle 18 sees none of
            // the input. Cycle 9 stays empty because a switch's gate stays near vdd for up to 2 ns
            // after its control falls, and a clear that closed meanwhile would drain the common mode.
            // Plain mode never shares and holds the integrator cleared, because an open integrator
            // follows the top plates through the off share switches and would add g times that
            // feedthrough to every decision. The clear stays closed from one plain conversion to the
            // next, because each time it closes its boost plate takes about 30 fC from the integrator
            // and nothing in plain mode restores the common mode.
            share <= (phase_next == TRACK)
                     || (run_next && (forced_next ? (cycle_next <= 5'd8)
                                                  : (!plain_next && (cycle_next == 5'd25 || cycle_next == 5'd26))));
            clear <= run_next && (forced_next ? (cycle_next >= 5'd10 && cycle_next <= 5'd30)
                                              : ((plain_next && (cycle_next >= 5'd1 || !settle_next))
                                                 || (settle_next && cycle_next >= 5'd1 && cycle_next <= 5'd5)));

            // DAC rests at mid reference until the sampling instant
            if (!run_next || cycle_next == 5'd0) begin
                up        <= 8'd0;
                down      <= 8'd0;
                residue_p <= 1'b0;
                residue_n <= 1'b0;
            end else if (forced_next && cycle_next == 5'd14) begin
                down      <= tcode[8:1];
                up        <= ~tcode[8:1];
                residue_p <= tcode[0];
                residue_n <= ~tcode[0];
            end else if (decide_edge) begin
                bits[4'd8 - step] <= comp;
                if (step == 4'd8) begin
                    residue_p <= comp;
                    residue_n <= ~comp;
                end else begin
                    down[4'd8 - step] <= comp;
                    up[4'd8 - step]   <= ~comp;
                end
            end

            // results
            if (run_next && cycle_next == 5'd27) begin
                code <= forced_next ? tcode : bits;
            end
            valid <= run_next && cycle_next >= 5'd27;
            if (run_next && forced_next && cycle_next == 5'd19) begin
                decision <= comp;
            end
        end
    end

endmodule
