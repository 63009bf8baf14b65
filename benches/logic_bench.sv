// HEARS controller logic bench

`timescale 1ns / 1fs

module logic_bench;

    localparam real Period = 15.625;
    localparam real Lsb = 2.0 / 512;
    localparam real CommonMode = 0.6;
    localparam real ShapingTolerance = 0.2;

    // rst_n starts high so that the controller powers up with every register unknown
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       plain = 1'b0;
    logic       force_mode = 1'b0;
    logic [8:0] tcode = 9'd0;
    logic       comp, comp_n;
    logic       sample, comp_clk, residue_p, residue_n, share, clear, valid, decision;
    logic [8:1] up, down;
    logic [8:0] code;

    real vinp = CommonMode;
    real vinn = CommonMode;
    real vrefp = 1.0;
    real vrefn = 0.0;
    real vdd = 1.2;
    real vss = 0.0;

    hears_control control (
        .clk, .rst_n, .plain, .force_mode, .tcode, .comp,
        .sample, .comp_clk, .up, .down, .residue_p, .residue_n, .share, .clear,
        .code, .valid, .decision
    );

    hears_core_model core (
        .vinp, .vinn, .vrefp, .vrefn, .sample, .comp_clk, .up, .down,
        .residue_p, .residue_n, .share, .clear, .outp(comp), .outn(comp_n), .vdd, .vss
    );

    always #(Period / 2) clk = ~clk;

    wire [32:0] outputs = {sample, comp_clk, up, down, residue_p, residue_n, share, clear, code, valid, decision};

    // failed checks
    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // unknown outputs, counted from the first reset on
    int  unknown_outputs = 0;
    bit  counting = 1'b0;

    task automatic count_unknown();
        if ((^outputs) === 1'bx) begin
            for (int index = 0; index <= 32; index++) begin
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs++;
            end
        end
        check((comp === 1'b0 || comp === 1'b1) && comp_n === !comp, "model outputs are not a known complementary pair");
    endtask

    always @(negedge clk) if (counting) count_unknown();

    always @(negedge rst_n) begin
        counting = 1'b1;
        #0.1 count_unknown();
    end

    // plan of conversions, inputs in LSB
    bit  plan_plain[$];
    bit  plan_force[$];
    real plan_vin[$];
    logic [8:0] plan_tcode[$];
    int  plan_group[$];
    bit  plan_counted[$];
    int  codes[$];
    bit  settles[$];

    task automatic add(input bit plain_value, input bit force_value, input real vin_lsb, input int tcode_value,
                       input int group, input bit counted);
        plan_plain.push_back(plain_value);
        plan_force.push_back(force_value);
        plan_vin.push_back(vin_lsb);
        plan_tcode.push_back(tcode_value[8:0]);
        plan_group.push_back(group);
        plan_counted.push_back(counted);
        codes.push_back(-1);
        settles.push_back(1'b0);
    endtask

    function automatic int plain_code(input real vin_lsb);
        int value = $rtoi($floor(vin_lsb + 256.0));
        if (value < 0) return 0;
        if (value > 511) return 511;
        return value;
    endfunction

    function automatic real level(input int tcode_value);
        return tcode_value - 255.5;
    endfunction

    function automatic string mode_name(input int index);
        if (plan_force[index] && plan_plain[index]) return "forced, plain high";
        if (plan_force[index]) return "forced";
        if (plan_plain[index]) return "plain";
        return "shaping";
    endfunction

    // inputs spread over the range, each well away from a code edge
    function automatic real spread(input int index);
        real position = index * 97.31;
        return -239.63 + position - 480.0 * $floor(position / 480.0);
    endfunction

    // inputs and modes of one conversion, set well before it starts
    task automatic apply(input int index);
        real vin;
        vin = plan_vin[index] * Lsb;
        vinp = CommonMode + vin / 2.0;
        vinn = CommonMode - vin / 2.0;
        plain = plan_plain[index];
        force_mode = plan_force[index];
        tcode = plan_tcode[index];
    endtask

    // every output of one cycle against the schedule
    bit last_plain, last_force, after_reset;

    task automatic check_cycle(input int index, input int cycle);
        bit    forced = plan_force[index];
        bit    plain_mode = plan_plain[index];
        bit    settle = settles[index];
        logic [8:0] forced_code = plan_tcode[index];
        bit    expect_clock, expect_share, expect_clear;
        int    decided;
        string where;

        where = $sformatf("conversion %0d cycle %0d (%s)", index, cycle, mode_name(index));

        // switches, clock and strobe
        expect_clock = forced ? cycle == 18 : (cycle % 2 == 1 && cycle >= 7 && cycle <= 23);
        expect_share = forced ? cycle <= 8 : (!plain_mode && (cycle == 25 || cycle == 26));
        expect_clear = forced ? (cycle >= 10 && cycle <= 30)
                              : ((plain_mode && (cycle >= 1 || !settle)) || (settle && cycle >= 1 && cycle <= 5));
        check(sample === (cycle <= (forced ? 12 : 5)), $sformatf("%s: sample %b", where, sample));
        check(comp_clk === expect_clock, $sformatf("%s: comp_clk %b", where, comp_clk));
        check(share === expect_share, $sformatf("%s: share %b", where, share));
        check(clear === expect_clear, $sformatf("%s: clear %b", where, clear));
        check(valid === (cycle >= 27), $sformatf("%s: valid %b", where, valid));

        // DAC
        if (forced && cycle >= 14) begin
            check(down === forced_code[8:1] && up === ~forced_code[8:1]
                  && residue_p === forced_code[0] && residue_n === !forced_code[0],
                  $sformatf("%s: DAC down %b up %b residue %b%b against tcode %0d", where, down, up,
                            residue_p, residue_n, forced_code));
        end else begin
            decided = forced || cycle < 8 ? 0 : (cycle >= 24 ? 9 : (cycle - 6) / 2);
            for (int bit_index = 8; bit_index >= 1; bit_index--) begin
                check((up[bit_index] ^ down[bit_index]) === (8 - bit_index < decided) && (up[bit_index] & down[bit_index]) === 1'b0,
                      $sformatf("%s: bit %0d up %b down %b after %0d decisions", where, bit_index,
                                up[bit_index], down[bit_index], decided));
            end
            check((residue_p ^ residue_n) === (decided == 9) && (residue_p & residue_n) === 1'b0,
                  $sformatf("%s: residue %b%b after %0d decisions", where, residue_p, residue_n, decided));
        end

        // results
        if (cycle == 27) begin
            codes[index] = code;
            if (forced) begin
                check(code === forced_code, $sformatf("%s: code %0d, tcode %0d", where, code, forced_code));
                check(decision === (plan_vin[index] > level(plan_tcode[index])),
                      $sformatf("%s: decision %b for %0.2f LSB against tcode %0d", where, decision,
                                plan_vin[index], plan_tcode[index]));
            end else if (plain_mode || settle) begin
                check(code === plain_code(plan_vin[index]),
                      $sformatf("%s: code %0d for %0.2f LSB, expected %0d", where, code, plan_vin[index],
                                plain_code(plan_vin[index])));
            end
        end
    endtask

    // Conversion first starts at the next rising edge with its entry applied. The run stops
    // after cycle stop_cycle of conversion last.
    task automatic run(input int first, input int last, input int stop_cycle);
        for (int index = first; index <= last; index++) begin
            settles[index] = after_reset || plan_plain[index] != last_plain || plan_force[index] != last_force;
            after_reset = 1'b0;
            last_plain = plan_plain[index];
            last_force = plan_force[index];
            for (int cycle = 0; cycle < 32; cycle++) begin
                @(negedge clk);
                check_cycle(index, cycle);
                if (index == last && cycle == stop_cycle) return;
                if (cycle == 28 && index < last) apply(index + 1);
            end
        end
    endtask

    // reset values, then the order after release: off, track with the integrator, convert
    task automatic hold_reset(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            check(outputs === 33'd0, $sformatf("outputs %b in reset", outputs));
        end
    endtask

    task automatic release_reset(input int first);
        int off_cycles = 0;

        apply(first);
        after_reset = 1'b1;
        #2 rst_n = 1'b1;
        @(negedge clk);
        while (!sample && off_cycles < 8) begin
            check(outputs === 33'd0, $sformatf("outputs %b before tracking", outputs));
            off_cycles++;
            @(negedge clk);
        end
        check(off_cycles >= 2, $sformatf("sampling off %0d cycles after reset, at least 2 expected", off_cycles));
        // A forced conversion also tracks with the integrator in its cycles 0 to 8, so exactly
        // twelve cycles are taken here and the schedule of the first conversion checks the rest.
        for (int cycle = 0; cycle < 12; cycle++) begin
            if (cycle > 0) @(negedge clk);
            check(sample && share && !clear && !comp_clk && !valid && up === 8'd0 && down === 8'd0
                  && !residue_p && !residue_n, $sformatf("outputs %b in cycle %0d of tracking after reset", outputs, cycle));
        end
    endtask

    // shaping codes average to the input
    task automatic check_averages();
        int  group = 0;
        int  count;
        real sum;
        foreach (plan_group[index]) begin
            if (plan_group[index] > group) begin
                group = plan_group[index];
                count = 0;
                sum = 0.0;
                foreach (plan_group[member]) begin
                    if (plan_group[member] == group && plan_counted[member]) begin
                        sum += codes[member] - 255.5;
                        count++;
                    end
                end
                $display("logic bench: shaping mean %0.3f LSB over %0d codes for %0.3f LSB", sum / count, count,
                         plan_vin[index]);
                check(count > 0 && sum / count - plan_vin[index] < ShapingTolerance
                      && plan_vin[index] - sum / count < ShapingTolerance,
                      $sformatf("shaping group %0d: mean %0.3f LSB over %0d codes for %0.3f LSB", group,
                                sum / count, count, plan_vin[index]));
            end
        end
    endtask

    // modes 0 shaping, 1 plain, 2 forced, 3 forced with plain high, in an order that takes every change
    int  tour[$] = '{0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0};
    real vin_lsb_list[$] = '{77.1, -40.85, 3.93, 200.05, -180.9};
    int  tcode_list[$] = '{0, 1, 64, 127, 128, 255, 256, 300, 448, 510, 511};
    real offset_list[$] = '{0.3, -0.3, 1.3, -1.3, 100.0, -100.0, 229.0, -229.0};

    int first_tour, first_sweep, first_shaping, first_forced, first_after_reset, first_after_pulse, last_entry;

    initial begin
        int group;
        real vin_lsb;

        // every change of mode, two conversions in each
        first_tour = 0;
        foreach (tour[step]) begin
            for (int second = 0; second < 2; second++) begin
                if (tour[step] >= 2)
                    add(tour[step] == 3, 1'b1, level(64 + 29 * step) + (second ? -0.3 : 0.3), 64 + 29 * step, 0, 1'b0);
                else
                    add(tour[step] == 1, 1'b0, spread(2 * step + second), 0, 0, 1'b0);
            end
        end

        // plain codes across the range and past its ends
        first_sweep = plan_plain.size();
        for (int step = 0; step <= 40; step++) add(1'b1, 1'b0, -257.3 + step * 12.87, 0, 0, 1'b0);

        // shaping groups, each after a plain conversion so that it starts cleared
        first_shaping = plan_plain.size();
        group = 0;
        foreach (vin_lsb_list[item]) begin
            group++;
            add(1'b1, 1'b0, vin_lsb_list[item], 0, 0, 1'b0);
            for (int step = 0; step < 34; step++) add(1'b0, 1'b0, vin_lsb_list[item], 0, group, step >= 2);
        end

        // forced decisions just either side of each level and far from it
        first_forced = plan_plain.size();
        foreach (tcode_list[item]) begin
            foreach (offset_list[offset]) begin
                vin_lsb = level(tcode_list[item]) + offset_list[offset];
                if (vin_lsb > -255.9 && vin_lsb < 255.9) add(item % 2, 1'b1, vin_lsb, tcode_list[item], 0, 1'b0);
            end
        end

        // after the mid-conversion reset and after a short reset pulse
        first_after_reset = plan_plain.size();
        add(1'b0, 1'b0, 100.4, 0, 0, 1'b0);
        add(1'b0, 1'b0, 100.4, 0, 0, 1'b0);
        add(1'b1, 1'b0, -33.7, 0, 0, 1'b0);
        add(1'b0, 1'b1, level(300) + 0.3, 300, 0, 1'b0);
        add(1'b0, 1'b1, level(300) - 0.3, 300, 0, 1'b0);
        first_after_pulse = plan_plain.size();
        add(1'b1, 1'b1, level(17) - 0.3, 17, 0, 1'b0);
        add(1'b1, 1'b0, 211.6, 0, 0, 1'b0);
        add(1'b0, 1'b0, -5.2, 0, 0, 1'b0);
        last_entry = plan_plain.size() - 1;

        $display("logic bench: power-up with unknown registers, then reset");
        repeat (3) @(negedge clk);
        #2 rst_n = 1'b0;
        hold_reset(4);
        release_reset(first_tour);

        $display("logic bench: mode changes, plain codes, shaping means and forced decisions");
        run(first_tour, first_after_reset, 15);

        $display("logic bench: reset in the middle of a shaping conversion");
        #2 rst_n = 1'b0;
        #0.2 check(outputs === 33'd0, $sformatf("outputs %b straight after reset", outputs));
        hold_reset(3);
        release_reset(first_after_reset);
        run(first_after_reset, first_after_pulse, 8);

        $display("logic bench: short reset pulse in a forced conversion");
        #2 rst_n = 1'b0;
        #0.2 check(outputs === 33'd0, $sformatf("outputs %b straight after a reset pulse", outputs));
        #2.8 release_reset(first_after_pulse);
        run(first_after_pulse, last_entry, 31);

        check_averages();
        $display("logic bench: %0d conversions, %0d checks", last_entry + 1, checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // bound on the run, by clock cycles
    initial begin
        #1;
        repeat (32 * (plan_plain.size() + 8)) @(posedge clk);
        $fatal(1, "logic bench: did not finish");
    end

endmodule
