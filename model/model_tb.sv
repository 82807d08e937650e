// Modulator model and sinc3 decimator driven by a DC level or a tone from the reset release.
`timescale 1ns / 1ps

module model_tb;

    `include "parameters.svh"

    localparam real PERIOD_NS = 1562.5;   // 640 kHz
    localparam int  RESET_CYCLES = 8;     // as in the transistor benches
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic noise_on;
    logic bs;
    logic lfp;
    logic [15:0] dout;
    logic valid;
    real vin = 0.0;

    integer cycles, count, bits_file, words_file;
    real dc, amplitude, frequency, phase;
    reg [1023:0] bits_name, words_name;

    modulator_model #(
        .LEAK1(LEAK1), .GAIN1(GAIN1), .REPEAT1(REPEAT1), .CUBIC1(CUBIC1), .DAC1_ONE(DAC1_ONE),
        .DAC1_ZERO(DAC1_ZERO), .SETTLE1(SETTLE1), .COMPRESS1_3(COMPRESS1_3), .COMPRESS1_5(COMPRESS1_5),
        .HIGH1(HIGH1), .LOW1(LOW1),
        .LEAK2(LEAK2), .GAIN2(GAIN2), .REPEAT2(REPEAT2), .CUBIC2(CUBIC2), .DAC2_ONE(DAC2_ONE),
        .DAC2_ZERO(DAC2_ZERO), .SETTLE2(SETTLE2), .COMPRESS2_3(COMPRESS2_3), .COMPRESS2_5(COMPRESS2_5),
        .HIGH2(HIGH2), .LOW2(LOW2),
        .THRESHOLD(THRESHOLD), .RESET1(RESET1), .RESET2(RESET2), .FIRST_BIT(FIRST_BIT),
        .NOISE1(NOISE1), .NOISE2(NOISE2)
    ) modulator (.clk(clk), .rst_n(rst_n), .vin(vin), .noise_on(noise_on), .bs(bs));

    sinc3_decimator decimator (.clk(clk), .rst_n(rst_n), .lfp(lfp), .bs(bs), .dout(dout), .valid(valid));

    // STIMULUS
    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        if (!$value$plusargs("bits=%s", bits_name)) $fatal(1, "no +bits");
        if (!$value$plusargs("words=%s", words_name)) $fatal(1, "no +words");
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        noise_on = $test$plusargs("noise");
        lfp = $test$plusargs("lfp");
        bits_file = $fopen(bits_name, "w");
        words_file = $fopen(words_name, "w");
        if (bits_file == 0 || words_file == 0) $fatal(1, "cannot open the output files");
        count = 0;
    end

    always #(PERIOD_NS / 2) clk = ~clk;

    // The release lands just ahead of a falling edge, which starts the first P1 after reset
    initial begin
        #(RESET_CYCLES * PERIOD_NS - 10.0);
        rst_n = 1'b1;
    end

    // Each P1 carries the input at the rising edge that ends it, where the sampling switches open
    always @(negedge clk) begin
        vin = dc + amplitude * $sin(2.0 * PI * frequency * ($realtime + PERIOD_NS / 2) * 1.0e-9 + phase);
    end

    // RECORD
    always @(posedge clk) begin
        if (rst_n) begin
            $fwrite(bits_file, "%0d\n", bs);
            if (valid) $fwrite(words_file, "%0d\n", dout);
            count = count + 1;
            if (count == cycles) begin
                $display("swing1 = %.6f", modulator.swing1);
                $display("swing2 = %.6f", modulator.swing2);
                $display("cycles = %0d", count);
                $fclose(bits_file);
                $fclose(words_file);
                $finish;
            end
        end
    end

endmodule
