// Drives a bit file through sinc3_decimator and writes every word and every unknown output bit.
`timescale 1ns / 1ps

module decimator_tb;

    localparam realtime HALF_PERIOD = 781.25ns;    // 640 kHz
    localparam realtime BS_DELAY    = 5ns;         // BS follows the falling edge, as the SR latch does
    localparam int      IDLE_CYCLES  = 4;
    localparam int      RESET_CYCLES = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs = 1'b0;
    logic        lfp = 1'b0;
    logic [15:0] dout;
    logic        valid;

    sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .lfp(lfp), .bs(bs), .dout(dout), .valid(valid));

    always #(HALF_PERIOD) clk = ~clk;

    int     bits_file, out_file;
    string  bits_path, out_path, token;
    int     segment = -1;
    int     word_index = 0;
    int     cycles = 0;
    int     unknown_bits = 0;
    bit     checking = 1'b0;

    // OUTPUT MONITOR
    // Outputs are read at the falling edge, half a period from the edge that moves them.
    always @(negedge clk) begin
        if (checking) begin
            cycles++;
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if ($isunknown(dout[bit_index]))
                    unknown_bits++;
            if ($isunknown(valid))
                unknown_bits++;
            if (valid !== 1'b0) begin
                $fdisplay(out_file, "word %0d %0d %b %b", segment, word_index, valid, dout);
                word_index++;
            end
        end
    end

    // RESET WITH BS TOGGLING
    // Called just after a falling edge, whose word the monitor has already read.
    task automatic hold_reset();
        #(10ns);
        checking = 1'b0;
        rst_n = 1'b0;
        segment++;
        for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
            @(negedge clk);
            #(BS_DELAY) bs = ~bs;
        end
        @(negedge clk);
        #(20ns) rst_n = 1'b1;
        word_index = 0;
        checking = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("decimator_tb: +bits=FILE and +out=FILE are needed");
            $fatal(1);
        end
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0) begin
            $display("decimator_tb: cannot read %s", bits_path);
            $fatal(1);
        end
        out_file = $fopen(out_path, "w");
        if (out_file == 0) begin
            $display("decimator_tb: cannot write %s", out_path);
            $fatal(1);
        end

        // REGISTERS UNKNOWN, CLOCK RUNNING
        for (int cycle = 0; cycle < IDLE_CYCLES; cycle++) begin
            @(negedge clk);
            #(BS_DELAY) bs = ~bs;
        end
        hold_reset();

        // STIMULUS
        // One bit a cycle, set just after the falling edge so that the next rising edge samples it.
        // A line "reset" pulls rst_n low again, and the words of the next segment count from zero.
        // The release of each reset lands after a falling edge, so its first bit is set below.
        // Lines "lfp_high" and "lfp_low" move lfp with the next bit, and it keeps its level through a reset.
        while ($fscanf(bits_file, "%s", token) == 1) begin
            if (token == "reset") begin
                hold_reset();
            end else if (token == "lfp_high" || token == "lfp_low") begin
                lfp = (token == "lfp_high");
            end else if (token == "0" || token == "1") begin
                #(BS_DELAY) bs = (token == "1");
                @(negedge clk);
            end else begin
                $display("decimator_tb: bad token '%s' in %s", token, bits_path);
                $fatal(1);
            end
        end

        #(1ns);
        $fdisplay(out_file, "cycles %0d unknown %0d", cycles, unknown_bits);
        $fdisplay(out_file, "done");
        $fclose(out_file);
        $fclose(bits_file);
        $finish;
    end

endmodule
