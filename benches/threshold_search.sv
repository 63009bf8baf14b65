// Comparator threshold search for the model testbench

`timescale 1ns / 1ps

// A successive-approximation search of the input level at which the comparator flips, once with
// the integrator loaded positive and once negative. The testbench turns level into the
// differential input, 62.5 uV a step about code 2048.
module threshold_search (
    input  wire [1:0]  din,
    output wire [15:0] dout
);

    localparam int StartTicks = 8;
    localparam int RestoreTicks = 32;
    localparam int FirstTick = StartTicks + RestoreTicks;
    localparam int LoadTicks = 12;
    localparam int StepTicks = 4;
    localparam int Steps = 12;
    localparam int FinalTicks = 4;
    localparam int PassTicks = LoadTicks + 1 + Steps * StepTicks + FinalTicks + 1;
    localparam logic [11:0] Middle = 12'd2048;
    localparam logic [11:0] Load = 12'd160;  // 10 mV on the integrator

    wire clk = din[1];
    wire decision = din[0];

    logic        sample = 1'b0;
    logic        comp_clk = 1'b0;
    logic        share = 1'b0;
    logic        mark = 1'b0;
    logic [11:0] level = Middle;
    logic [3:0]  trial = 4'd11;
    int          tick = 0;

    assign dout = {sample, comp_clk, share, mark, level};

    always @(posedge clk) begin : sequence_ticks
        int pass;
        int position;
        int step;
        int phase;

        tick <= tick + 1;
        mark <= 1'b0;
        // Restore the integrator's common mode from empty first, as the converter's start-up
        // track does, because g and the offset follow the integrator's common mode.
        if (tick >= StartTicks && tick < FirstTick) begin
            level  <= Middle;
            sample <= 1'b1;
            share  <= 1'b1;
        end else if (tick >= FirstTick && tick < FirstTick + 2 * PassTicks) begin
            pass  = (tick - FirstTick) / PassTicks;
            position = (tick - FirstTick) % PassTicks;

            // load the integrator through the tracking top plates
            if (position < LoadTicks) begin
                level    <= (pass == 0) ? Middle + Load : Middle - Load;
                sample   <= 1'b1;
                share    <= 1'b1;
                comp_clk <= 1'b0;
            end else if (position == LoadTicks) begin
                share <= 1'b0;
                level <= Middle;
                trial <= 4'd11;

            // search: track two ticks, hold one, decide one
            end else if (position < LoadTicks + 1 + Steps * StepTicks) begin
                step  = (position - LoadTicks - 1) / StepTicks;
                phase = (position - LoadTicks - 1) % StepTicks;
                case (phase)
                    0: sample <= 1'b1;
                    2: sample <= 1'b0;
                    3: comp_clk <= 1'b1;
                    default: ;
                endcase
                if (phase == 0 && step > 0) begin
                    comp_clk <= 1'b0;
                end
            end else begin
                // the last decision lands here, then the result is sampled and held for the probe
                case (position - LoadTicks - 1 - Steps * StepTicks)
                    0: begin
                        comp_clk <= 1'b0;
                        sample   <= 1'b1;
                    end
                    2: sample <= 1'b0;
                    4: mark <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

    // capture each decision as its clock falls, and try the next bit
    always @(posedge clk) begin : capture
        int position;
        position = (tick - FirstTick) % PassTicks;
        if (tick >= FirstTick && comp_clk && position > LoadTicks) begin
            if (decision) begin
                level[trial] <= 1'b0;
            end
            if (trial > 0) begin
                level[trial - 1] <= 1'b1;
                trial <= trial - 4'd1;
            end
        end
    end

endmodule
