// HEARS model testbench

// The femtosecond precision keeps the 7.8125 ns half period exact, so that the sampling
// instants are exactly 500 ns apart and a sine on a coherent bin stays coherent.
`timescale 1ns / 1fs

module hears_model_tb;

    localparam real Period = 15.625;
    localparam real ConversionPeriod = 32 * Period;
    localparam real CommonMode = 0.6;
    localparam real Pi = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       plain = 1'b0;
    logic       force_mode = 1'b0;
    logic [8:0] tcode = 9'd0;
    logic       comp, comp_n;
    logic       sample, comp_clk, residue_p, residue_n, share, clear, valid, decision;
    logic [8:1] up, down;
    logic [8:0] code;

    real vin = 0.0;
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

    initial #20 rst_n = 1'b1;

    // run settings
    string stimulus = "sine";
    string codes_path;
    string pwl_path;
    real   amplitude = 0.8913;
    real   frequency;
    real   phase = 0.0;
    int    conversions;
    int    discard = 16;
    int    plain_setting = 0;
    int    force_setting = 0;
    int    tcode_setting = 0;
    int    codes_file;
    int    seen = 0;
    int    written = 0;

    // piecewise-linear stimulus
    real pwl_time[$];
    real pwl_vin[$];
    bit  pwl_plain[$];
    bit  pwl_force[$];

    task automatic read_pwl(input string path);
        int    file;
        int    number = 0;
        int    fields;
        real   time_ns, value;
        int    plain_value, force_value;
        string line;
        string rest;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "hears_model_tb: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            number++;
            for (int index = 0; index < line.len(); index++) begin
                if (line[index] == "#") begin
                    if (index == 0) line = "";
                    else line = line.substr(0, index - 1);
                    break;
                end
            end
            if ($sscanf(line, "%s", rest) <= 0) continue;
            fields = $sscanf(line, "%f %f %d %d %s", time_ns, value, plain_value, force_value, rest);
            if (fields != 4 || plain_value < 0 || plain_value > 1 || force_value < 0 || force_value > 1)
                $fatal(1, "hears_model_tb: %s line %0d does not read as time_ns vin plain force: %s", path, number, line);
            if (pwl_time.size() > 0 && time_ns < pwl_time[pwl_time.size() - 1])
                $fatal(1, "hears_model_tb: %s line %0d goes back in time", path, number);
            pwl_time.push_back(time_ns);
            pwl_vin.push_back(value);
            pwl_plain.push_back(plain_value[0]);
            pwl_force.push_back(force_value[0]);
        end
        $fclose(file);
        if (pwl_time.size() == 0) $fatal(1, "hears_model_tb: %s holds no points", path);
    endtask

    function automatic real pwl_value(input real time_ns);
        int last = pwl_time.size() - 1;
        if (time_ns <= pwl_time[0]) return pwl_vin[0];
        for (int point = 0; point < last; point++) begin
            if (time_ns < pwl_time[point + 1])
                return pwl_vin[point] + (pwl_vin[point + 1] - pwl_vin[point])
                       * (time_ns - pwl_time[point]) / (pwl_time[point + 1] - pwl_time[point]);
        end
        return pwl_vin[last];
    endfunction

    // The ramp starts at the sampling instant of the first written conversion, which is known
    // once the first conversion has sampled.
    real first_sample = -1.0;
    initial begin
        wait (sample === 1'b1);
        @(negedge sample) first_sample = $realtime;
    end

    function automatic real ramp_value(input real time_ns);
        real start;
        real slope;
        if (first_sample < 0.0) return -amplitude;
        start = first_sample + discard * ConversionPeriod;
        slope = 2.0 * amplitude / (conversions * ConversionPeriod);
        if (time_ns <= start) return -amplitude;
        return time_ns - start >= conversions * ConversionPeriod ? amplitude : -amplitude + slope * (time_ns - start);
    endfunction

    // The model reads the input at clock edges only, so it is updated ahead of every rising edge's
    // nonblocking assignments.
    always @(posedge clk) begin
        if (stimulus == "sine") vin = amplitude * $sin(2.0 * Pi * frequency * $realtime * 1.0e-9 + phase);
        else if (stimulus == "ramp") vin = ramp_value($realtime);
        else if (stimulus == "pwl") vin = pwl_value($realtime);
        vinp = CommonMode + vin / 2.0;
        vinn = CommonMode - vin / 2.0;
    end

    // settings
    initial begin
        void'($value$plusargs("stimulus=%s", stimulus));
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "hears_model_tb: +codes=FILE is required");
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("discard=%d", discard));
        void'($value$plusargs("plain=%d", plain_setting));
        void'($value$plusargs("force=%d", force_setting));
        void'($value$plusargs("tcode=%d", tcode_setting));
        if (tcode_setting < 0 || tcode_setting > 511) $fatal(1, "hears_model_tb: tcode %0d is out of range", tcode_setting);
        if (discard < 0) $fatal(1, "hears_model_tb: discard %0d is negative", discard);
        tcode = tcode_setting[8:0];

        if (stimulus == "sine" || stimulus == "ramp") begin
            if (!$value$plusargs("conversions=%d", conversions))
                $fatal(1, "hears_model_tb: +conversions=N is required for the %s", stimulus);
            if (conversions <= 0) $fatal(1, "hears_model_tb: conversions %0d is not positive", conversions);
            if (stimulus == "sine" && !$value$plusargs("frequency=%f", frequency))
                $fatal(1, "hears_model_tb: +frequency=HZ is required for the sine");
            plain = plain_setting != 0;
            force_mode = force_setting != 0;
        end else if (stimulus == "pwl") begin
            if (!$value$plusargs("pwl=%s", pwl_path)) $fatal(1, "hears_model_tb: +pwl=FILE is required for the pwl stimulus");
            read_pwl(pwl_path);
            discard = 0;
        end else begin
            $fatal(1, "hears_model_tb: stimulus %s is not sine, ramp or pwl", stimulus);
        end

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "hears_model_tb: cannot write %s", codes_path);

        // pwl plain and force, stepwise, up to the last point
        if (stimulus == "pwl") begin
            plain = pwl_plain[0];
            force_mode = pwl_force[0];
            foreach (pwl_time[point]) begin
                if (pwl_time[point] > $realtime) #(pwl_time[point] - $realtime);
                plain = pwl_plain[point];
                force_mode = pwl_force[point];
            end
            finish();
        end

        // bound on the run, by clock cycles
        repeat ((discard + conversions + 4) * 32) @(posedge clk);
        $fatal(1, "hears_model_tb: %0d conversions written of %0d", written, conversions);
    end

    // codes, one line each at the rising edge of valid
    always @(posedge valid) begin
        real valid_time;
        valid_time = $realtime;
        @(negedge clk);
        seen++;
        if (seen > discard) begin
            $fdisplay(codes_file, "%0.4f %0d", valid_time, code);
            written++;
            if (stimulus != "pwl" && written == conversions) finish();
        end
    end

    task automatic finish;
        $fclose(codes_file);
        core.report();
        $display("conversions = %0d", written);
        $finish(0);
    endtask

endmodule
