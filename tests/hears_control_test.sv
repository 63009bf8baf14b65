// Controller sequence test

`timescale 1ns / 1ps

module hears_control_test;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       plain = 1'b1;
    logic       force_mode = 1'b0;
    logic [8:0] tcode = 9'd0;
    logic       comp;
    logic       sample, comp_clk, residue_p, residue_n, share, clear, valid, decision;
    logic [8:1] up, down;
    logic [8:0] code;

    hears_control control (.*);

    always #7.8125 clk = ~clk;

    // behavioural DAC and comparator, in LSB of the differential input
    real input_lsb = 0.0;
    real residue;
    always @(*) begin
        residue = input_lsb;
        for (int bit_index = 1; bit_index <= 8; bit_index++) begin
            residue = residue - (real'(down[bit_index]) - real'(up[bit_index])) * (2.0 ** (bit_index - 1));
        end
        residue = residue - 0.5 * real'(residue_p) + 0.5 * real'(residue_n);
    end
    assign comp = residue > 0.0;

    // Icarus returns 1 from $isunknown on a concatenation, so reduce the bits instead.
    function automatic bit known(input logic [31:0] value);
        return (^value) !== 1'bx;
    endfunction

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $realtime * 1000, what);
        end
    endtask

    // never share and clear at once, never an unknown output after reset
    always @(negedge clk) if (rst_n) begin
        check(!(share && clear), "share and clear together");
        check(known({sample, comp_clk, up, down, residue_p, residue_n, share, clear, code, valid, decision}),
              "unknown output");
    end

    // cycle counter of the test, taken from the sampling edge
    int cycles_since_sample;
    always @(posedge clk) begin
        if (sample) cycles_since_sample <= 0;
        else cycles_since_sample <= cycles_since_sample + 1;
    end

    task automatic wait_conversion_start;
        @(posedge sample);
    endtask

    // run one conversion from its track phase, recording the integrator and clock activity
    int shares_after_sample, clears_before_first_decision, cleared_decisions, clock_pulses, first_clock_cycle;
    task automatic run_conversion;
        int cycle_count;
        bit seen_clock;
        shares_after_sample = 0;
        clears_before_first_decision = 0;
        cleared_decisions = 0;
        clock_pulses = 0;
        first_clock_cycle = -1;
        seen_clock = 0;
        cycle_count = 0;
        wait_conversion_start();
        repeat (32) begin
            @(negedge clk);
            if (!sample && share && cycle_count > 6) shares_after_sample++;
            if (clear && !seen_clock) clears_before_first_decision++;
            if (comp_clk && !seen_clock) first_clock_cycle = cycle_count;
            if (comp_clk && clear) cleared_decisions++;
            if (comp_clk) begin
                seen_clock = 1;
                clock_pulses++;
            end
            cycle_count++;
        end
    endtask

    task automatic expect_code(input real value, input int expected);
        input_lsb = value;
        run_conversion();
        @(negedge clk);
        check(code == expected[8:0], $sformatf("input %0.2f LSB gave code %0d, expected %0d", value, code, expected));
    endtask

    int wait_cycles, track_cycles;

    initial begin
        $display("control test: reset");
        repeat (3) @(negedge clk);
        check(!sample && !share && !clear && !valid && !comp_clk, "outputs idle in reset");
        check(known({sample, comp_clk, up, down, residue_p, residue_n, share, clear, code, valid, decision}),
              "known outputs in reset");

        // reset order: off at least 2 cycles, track with the integrator for 12, then clear
        rst_n = 1'b1;
        wait_cycles = 0;
        while (!sample) begin
            @(negedge clk);
            wait_cycles++;
        end
        check(wait_cycles >= 3, $sformatf("switches held off %0d cycles after reset", wait_cycles - 1));
        track_cycles = 0;
        while (share) begin
            check(sample, "integrator connected while tracking");
            @(negedge clk);
            track_cycles++;
        end
        check(track_cycles == 12, $sformatf("tracked with the integrator %0d cycles", track_cycles));
        check(!valid, "valid low before the first conversion");
        while (!clear) begin
            check(!comp_clk, "no decision before the clear");
            @(negedge clk);
        end
        while (sample) @(negedge clk);
        if (plain) check(clear, "plain mode holds the integrator cleared at the sampling instant");
        else check(!clear, "clear over by the sampling instant");

        $display("control test: plain conversions");
        input_lsb = 0.3;
        while (!valid) @(negedge clk);
        check(code == 9'd256, $sformatf("first code %0d, expected 256", code));
        expect_code(-230.4, 25);
        expect_code(230.4, 486);
        expect_code(-255.7, 0);
        expect_code(255.7, 511);
        expect_code(77.2, 333);
        check(shares_after_sample == 0, "plain mode never shares");

        $display("control test: shaping after plain clears first");
        plain = 1'b0;
        input_lsb = 10.6;
        run_conversion();
        check(clears_before_first_decision > 0, "mode change clears before the first decision");
        check(clock_pulses == 9, $sformatf("%0d decisions in shaping mode", clock_pulses));
        run_conversion();
        check(clears_before_first_decision == 0, "shaping mode never clears");
        check(shares_after_sample == 2, "shaping mode shares the residue");

        $display("control test: forced mode");
        force_mode = 1'b1;
        plain = 1'b0;
        tcode = 9'd256;
        input_lsb = 1.5;
        run_conversion();
        check(shares_after_sample == 0, "forced mode never shares the residue");
        check(clears_before_first_decision > 0, "forced mode clears before its decision");
        check(clock_pulses == 1 && first_clock_cycle == 18, $sformatf("forced clock %0d pulses from cycle %0d", clock_pulses, first_clock_cycle));
        check(cleared_decisions == 1, "forced mode decides with the integrator held cleared, as plain mode does");
        check(decision == 1'b1, "input above tcode 256 decides 1");
        input_lsb = 0.2;
        run_conversion();
        check(decision == 1'b0, "input below the centre of code 256 decides 0");
        tcode = 9'd64;
        input_lsb = -191.4;
        run_conversion();
        check(decision == 1'b1, "input above tcode 64 decides 1");
        check(code == 9'd64, "code shows tcode in forced mode");

        $display("control test: back to plain");
        force_mode = 1'b0;
        plain = 1'b1;
        input_lsb = -3.5;
        run_conversion();
        check(clears_before_first_decision > 0, "leaving forced mode clears before the first decision");
        @(negedge clk);
        check(code == 9'd252, $sformatf("plain code %0d after forced mode, expected 252", code));

        $display("control test: %0d checks, %0d failed", checks, failures);
        if (failures != 0) $fatal(1, "control test failed");
        $finish;
    end

    // bound on the run
    initial begin
        #50000;
        $fatal(1, "control test did not finish");
    end

endmodule
