// Sinc3 decimator by 32 from the modulator bitstream to 12-bit offset-binary words.
module sinc3_decimator (
    input  logic        clk,      // modulator clock, 640 kHz
    input  logic        rst_n,
    input  logic        bs,       // sampled on the rising edge
    output logic [11:0] dout,
    output logic        valid     // one clock cycle per word
);

    localparam int WIDTH = 16;
    localparam int RATIO = 32;

    logic [4:0]       phase;
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [WIDTH-1:0] rounded;            // the three bits below the word are dropped
    /* verilator lint_on UNUSEDSIGNAL */
    logic [11:0]      word;

    // COMBS AND ROUNDING
    // The registers wrap modulo 2^16. The filter's exact result lies in 0 to 32768, so the
    // differences come out exact, the rounding cannot carry out, and only the word needs a limit.
    assign comb1   = integ3 - delay1;
    assign comb2   = comb1 - delay2;
    assign comb3   = comb2 - delay3;
    assign rounded = comb3 + WIDTH'(4);

    // 32768 rounds to 4096, which would wrap to code 0 and read as negative full scale
    assign word = rounded[15] ? 12'hfff : rounded[14:3];

    // INTEGRATORS AT THE MODULATOR RATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + WIDTH'(bs);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // DECIMATION AND COMBS AT THE WORD RATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout   <= 12'd2048;
            valid  <= 1'b0;
        end else begin
            phase <= phase + 5'd1;
            valid <= 1'b0;
            if (phase == 5'(RATIO - 1)) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                dout   <= word;
                valid  <= 1'b1;
            end
        end
    end

endmodule
