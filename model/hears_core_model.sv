// HEARS core, real-number model

`timescale 1ns / 1ps

module hears_core_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       sample,
    input  logic       comp_clk,
    input  logic [8:1] up,
    input  logic [8:1] down,
    input  logic       residue_p,
    input  logic       residue_n,
    input  logic       share,
    input  logic       clear,
    output logic       outp,
    output logic       outn,
    input  real        vdd,
    input  real        vss
);

    // loop parameters
    real reference;
    real weight_p_fall [1:8];
    real weight_p_rise [1:8];
    real weight_n_fall [1:8];
    real weight_n_rise [1:8];
    real weight_p_residue;
    real weight_n_residue;
    real balance_input [1:9];
    real balance_error [1:9];
    real alpha;
    real feedthrough;
    real gain;
    real offset;
    real noise_sample;
    real noise_share;
    real noise_comparator;

    integer seed = 1;
    integer stream;
    integer noise = 1;

    // loop state, differential volts
    real held = 0.0;        // Vs, the top plates with the DAC at rest
    real integrator = 0.0;  // Vint
    real last_top = 0.0;    // Vtop when the open integrator last followed it
    logic decision;

    // last known level of each control input
    logic       sample_level;
    logic       comp_clk_level;
    logic       share_level;
    logic       clear_level = 1'b0;
    logic [8:1] up_level = '0;
    logic [8:1] down_level = '0;
    logic       residue_p_level = 1'b0;
    logic       residue_n_level = 1'b0;
    int         unknown_levels = 0;

    initial begin
        outp = 1'b0;
        outn = 1'b1;
    end

    // parameter file
    string file_names[$];
    real   file_values[$];
    bit    file_used[$];

    // Icarus reads "\r" as a plain r, so the control characters are given by code.
    function automatic bit blank(input byte character);
        return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic string trimmed(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && blank(text[first])) first++;
        while (last >= first && blank(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic bit digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_name(input string text);
        if (text.len() == 0 || digit(text[0])) return 1'b0;
        for (int index = 0; index < text.len(); index++) begin
            if (!(digit(text[index]) || text[index] == "_"
                  || (text[index] >= "a" && text[index] <= "z")
                  || (text[index] >= "A" && text[index] <= "Z"))) return 1'b0;
        end
        return 1'b1;
    endfunction

    // sign, digits with at most one point, then an optional exponent
    function automatic bit is_number(input string text);
        int index = 0;
        int digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
        while (index < text.len() && digit(text[index])) begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && digit(text[index])) begin
                index++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            digits = 0;
            if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
            while (index < text.len() && digit(text[index])) begin
                index++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return index == text.len();
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    number = 0;
        int    equals;
        string line;
        string name;
        string value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "hears_core_model: cannot open parameter file %s", path);
        while ($fgets(line, file) != 0) begin
            number++;

            // drop the comment
            for (int index = 0; index < line.len(); index++) begin
                if (line[index] == "#") begin
                    if (index == 0) line = "";
                    else line = line.substr(0, index - 1);
                    break;
                end
            end
            line = trimmed(line);
            if (line.len() == 0) continue;

            // name = value
            equals = -1;
            for (int index = 0; index < line.len(); index++) begin
                if (line[index] == "=") begin
                    equals = index;
                    break;
                end
            end
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "hears_core_model: %s line %0d does not read as name = value: %s", path, number, line);
            name = trimmed(line.substr(0, equals - 1));
            value = trimmed(line.substr(equals + 1, line.len() - 1));
            if (!is_name(name) || !is_number(value))
                $fatal(1, "hears_core_model: %s line %0d does not read as name = value: %s", path, number, line);
            file_names.push_back(name);
            file_values.push_back(value.atoreal());
            file_used.push_back(1'b0);
        end
        $fclose(file);
    endtask

    function automatic real lookup(input string name);
        int found = 0;
        real value;
        foreach (file_names[index]) begin
            if (file_names[index] == name) begin
                found++;
                value = file_values[index];
                file_used[index] = 1'b1;
            end
        end
        if (found == 0) $fatal(1, "hears_core_model: parameter %s is missing", name);
        if (found > 1) $fatal(1, "hears_core_model: parameter %s is given %0d times", name, found);
        return value;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "hears_core_model: +params=FILE is required");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise));
        stream = seed;
        read_parameters(path);

        reference = lookup("reference");
        for (int bit_index = 1; bit_index <= 8; bit_index++) begin
            weight_p_fall[bit_index] = lookup($sformatf("weight_p_fall_%0d", bit_index));
            weight_p_rise[bit_index] = lookup($sformatf("weight_p_rise_%0d", bit_index));
            weight_n_fall[bit_index] = lookup($sformatf("weight_n_fall_%0d", bit_index));
            weight_n_rise[bit_index] = lookup($sformatf("weight_n_rise_%0d", bit_index));
        end
        weight_p_residue = lookup("weight_p_residue");
        weight_n_residue = lookup("weight_n_residue");
        for (int point = 1; point <= 9; point++) begin
            balance_input[point] = lookup($sformatf("balance_input_%0d", point));
            balance_error[point] = lookup($sformatf("balance_error_%0d", point));
        end
        alpha = lookup("alpha");
        feedthrough = lookup("feedthrough");
        gain = lookup("gain");
        offset = lookup("offset");
        noise_sample = lookup("noise_sample");
        noise_share = lookup("noise_share");
        noise_comparator = lookup("noise_comparator");
        foreach (file_names[index]) begin
            if (!file_used[index]) $display("hears_core_model: %s in %s is not a model parameter, ignored", file_names[index], path);
        end

        // values the equations cannot use
        if (!(reference > 0.0)) $fatal(1, "hears_core_model: reference %g is not positive", reference);
        for (int point = 1; point < 9; point++) begin
            if (!(balance_input[point + 1] > balance_input[point]))
                $fatal(1, "hears_core_model: balance_input_%0d does not rise above balance_input_%0d", point + 1, point);
        end
        if (noise_sample < 0.0 || noise_share < 0.0 || noise_comparator < 0.0)
            $fatal(1, "hears_core_model: a noise rms is negative");
        tabulate();
    end

    // Gaussian draw from the one seeded stream, zero with the noise off
    // $dist_normal returns an integer, so it draws in millionths of the rms.
    function automatic real gaussian(input real rms);
        if (noise == 0 || rms == 0.0) return 0.0;
        return rms * $dist_normal(stream, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real balance(input real vin);
        if (vin <= balance_input[1]) return balance_error[1];
        for (int point = 1; point < 9; point++) begin
            if (vin <= balance_input[point + 1])
                return balance_error[point] + (balance_error[point + 1] - balance_error[point])
                       * (vin - balance_input[point]) / (balance_input[point + 1] - balance_input[point]);
        end
        return balance_error[9];
    endfunction

    // DAC step below the held input, both sides
    // The sums over the set bits are tabulated once, because a loop in every decision
    // would take most of a long run's time in Icarus.
    real down_sum [0:255];
    real up_sum [0:255];

    task automatic tabulate();
        for (int bits = 0; bits < 256; bits++) begin
            down_sum[bits] = 0.0;
            up_sum[bits] = 0.0;
            for (int bit_index = 1; bit_index <= 8; bit_index++) begin
                if (bits[bit_index - 1]) begin
                    down_sum[bits] += weight_p_fall[bit_index] + weight_n_rise[bit_index];
                    up_sum[bits] += weight_p_rise[bit_index] + weight_n_fall[bit_index];
                end
            end
        end
    endtask

    function automatic real dac();
        real step;
        step = down_sum[down_level] - up_sum[up_level];
        if (residue_p_level) step += weight_p_residue;
        if (residue_n_level) step -= weight_n_residue;
        return step * (vrefp - vrefn) / reference;
    endfunction

    function automatic real top();
        return sample_level === 1'b1 ? vinp - vinn : held - dac();
    endfunction

    // An X or Z on a control input leaves its last known level in place and takes no edge,
    // as a switch or latch would hold its state. The first one is reported and all are counted.
    function automatic bit level_known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic void unknown(input string name);
        if (unknown_levels == 0)
            $display("hears_core_model: %s unknown at %0.3f ns, its last known level is held", name, $realtime);
        unknown_levels++;
    endfunction

    // sample: track, then hold at the falling edge
    always @(sample) begin
        if (!level_known(sample)) begin
            unknown("sample");
        end else begin
            if (sample_level === 1'b1 && sample === 1'b0)
                held = vinp - vinn + balance(vinp - vinn) + gaussian(noise_sample);
            sample_level = sample;
        end
    end

    // DAC controls, whole when every bit is known
    always @(up, down, residue_p, residue_n) begin
        if ((^{up, down, residue_p, residue_n}) !== 1'bx) begin
            up_level = up;
            down_level = down;
            residue_p_level = residue_p;
            residue_n_level = residue_n;
        end else begin
            for (int bit_index = 1; bit_index <= 8; bit_index++) begin
                if (level_known(up[bit_index])) up_level[bit_index] = up[bit_index];
                else unknown($sformatf("up[%0d]", bit_index));
                if (level_known(down[bit_index])) down_level[bit_index] = down[bit_index];
                else unknown($sformatf("down[%0d]", bit_index));
            end
            if (level_known(residue_p)) residue_p_level = residue_p;
            else unknown("residue_p");
            if (level_known(residue_n)) residue_n_level = residue_n;
            else unknown("residue_n");
        end
    end

    // comparator: decide at the rising edge, outputs 2 ns later
    always @(comp_clk) begin
        if (!level_known(comp_clk)) begin
            unknown("comp_clk");
        end else begin
            if (comp_clk_level === 1'b0 && comp_clk === 1'b1) begin
                decision = top() + gain * integrator + offset + gaussian(noise_comparator) > 0.0;
                outp <= #2 decision;
                outn <= #2 !decision;
            end
            comp_clk_level = comp_clk;
        end
    end

    // integrator: share at the falling edge, the top plates take the shared value
    always @(share) begin
        real shared;
        if (!level_known(share)) begin
            unknown("share");
        end else begin
            if (share_level === 1'b1 && share === 1'b0) begin
                if (clear_level === 1'b1) begin
                    integrator = 0.0;
                end else if (sample_level === 1'b1) begin
                    integrator = vinp - vinn;
                end else begin
                    shared = alpha * integrator + (1.0 - alpha) * top() + gaussian(noise_share);
                    held += shared - top();
                    integrator = shared;
                end
            end
            share_level = share;
            last_top = top();
        end
    end

    // Vint follows each move of the top plates by the feedthrough of the open share switches
    // and the wiring between the two nodes, whenever the integrator is neither shared nor cleared.
    always @(vinp, vinn, held, up_level, down_level, residue_p_level, residue_n_level, sample_level) begin
        follow_top();
    end

    task automatic follow_top();
        real now;
        now = top();
        if (share_level === 1'b0 && clear_level === 1'b0) integrator += feedthrough * (now - last_top);
        last_top = now;
    endtask

    always @(clear) begin
        if (!level_known(clear)) begin
            unknown("clear");
        end else begin
            clear_level = clear;
            if (clear) integrator = 0.0;
        end
    end

    // parameters as read, in the file's own form
    task automatic report;
        $display("reference = %.9g", reference);
        for (int bit_index = 1; bit_index <= 8; bit_index++) begin
            $display("weight_p_fall_%0d = %.9g", bit_index, weight_p_fall[bit_index]);
            $display("weight_p_rise_%0d = %.9g", bit_index, weight_p_rise[bit_index]);
            $display("weight_n_fall_%0d = %.9g", bit_index, weight_n_fall[bit_index]);
            $display("weight_n_rise_%0d = %.9g", bit_index, weight_n_rise[bit_index]);
        end
        $display("weight_p_residue = %.9g", weight_p_residue);
        $display("weight_n_residue = %.9g", weight_n_residue);
        for (int point = 1; point <= 9; point++) begin
            $display("balance_input_%0d = %.9g", point, balance_input[point]);
            $display("balance_error_%0d = %.9g", point, balance_error[point]);
        end
        $display("alpha = %.9g", alpha);
        $display("feedthrough = %.9g", feedthrough);
        $display("gain = %.9g", gain);
        $display("offset = %.9g", offset);
        $display("noise_sample = %.9g", noise_sample);
        $display("noise_share = %.9g", noise_share);
        $display("noise_comparator = %.9g", noise_comparator);
        if (noise != 0) $display("hears_core_model: seed %0d, noise on", seed);
        else $display("hears_core_model: noise off");
        $display("hears_core_model: %0d unknown control levels held", unknown_levels);
    endtask

endmodule
