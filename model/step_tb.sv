// One-cycle updates of the modulator model from recorded states, with its noise off.
`timescale 1ns / 1ps

module step_tb;

    `include "parameters.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bs;

    modulator_model #(
        .LEAK1(LEAK1), .GAIN1(GAIN1), .REPEAT1(REPEAT1), .CUBIC1(CUBIC1), .DAC1_ONE(DAC1_ONE),
        .DAC1_ZERO(DAC1_ZERO), .SETTLE1(SETTLE1), .COMPRESS1_3(COMPRESS1_3), .COMPRESS1_5(COMPRESS1_5),
        .HIGH1(HIGH1), .LOW1(LOW1),
        .LEAK2(LEAK2), .GAIN2(GAIN2), .REPEAT2(REPEAT2), .CUBIC2(CUBIC2), .DAC2_ONE(DAC2_ONE),
        .DAC2_ZERO(DAC2_ZERO), .SETTLE2(SETTLE2), .COMPRESS2_3(COMPRESS2_3), .COMPRESS2_5(COMPRESS2_5),
        .HIGH2(HIGH2), .LOW2(LOW2),
        .THRESHOLD(THRESHOLD), .RESET1(RESET1), .RESET2(RESET2), .FIRST_BIT(FIRST_BIT),
        .NOISE1(NOISE1), .NOISE2(NOISE2)
    ) modulator (.clk(clk), .rst_n(rst_n), .vin(0.0), .noise_on(1'b0), .bs(bs));

    integer states_file, out_file, count, status, bit_value;
    real y1, y2, vin, earlier;
    reg [1023:0] states_name, out_name;

    // Each line holds y1, y2, the input and the decision of one cycle, and the sign of the decision before
    initial begin
        if (!$value$plusargs("states=%s", states_name)) $fatal(1, "no +states");
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out");
        states_file = $fopen(states_name, "r");
        out_file = $fopen(out_name, "w");
        if (states_file == 0 || out_file == 0) $fatal(1, "cannot open the state files");
        count = 0;
        while (!$feof(states_file)) begin
            status = $fscanf(states_file, "%f %f %f %d %f\n", y1, y2, vin, bit_value, earlier);
            if (status == 5) begin
                $fdisplay(out_file, "%.12e %.12e %0d", modulator.next1(y1, vin, bit_value[0], earlier, 0.0),
                          modulator.next2(y2, y1, bit_value[0], earlier, 0.0), modulator.decide(y2));
                count = count + 1;
            end else if (status != -1) begin
                $fatal(1, "state line %0d not understood", count + 1);
            end
        end
        $fclose(states_file);
        $fclose(out_file);
        $display("steps = %0d", count);
        $finish;
    end

endmodule
