// Sinc3 decimator from the modulator bitstream to 12-bit words, or to 16-bit words for local field potentials.
module sinc3_decimator (
    input  logic        clk,      // modulator clock, 640 kHz
    input  logic        rst_n,
    input  logic        lfp,      // static host pin, high for the 16-bit words
    input  logic        bs,       // sampled on the rising edge
    output logic [15:0] dout,
    output logic        valid     // one clock cycle per word
);

    localparam int WIDTH = 25;
    localparam int RATIO = 32;
    localparam int LFP_RATIO = 256;
    localparam int PARTIAL_WORDS = 3;     // words after a restart whose window reaches back past it

    logic             lfp_meta, lfp_sync, lfp_mode;
    logic             restart, boundary;
    logic [7:0]       phase;
    logic [1:0]       skip;               // partial words still to come after a restart
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [WIDTH-1:0] rounded;            // the bits below the word are dropped
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0]      word;

    // MODE PIN
    // lfp is a static host pin with no relation to clk. Two flops take it into the clock domain, so
    // a change at any time is safe, and at worst the restart comes one cycle later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfp_meta <= 1'b0;
            lfp_sync <= 1'b0;
        end else begin
            lfp_meta <= lfp;
            lfp_sync <= lfp_meta;
        end
    end

    // The mode register leaves reset low, so lfp high at a release enters the LFP mode through a restart
    assign restart  = lfp_sync != lfp_mode;
    assign boundary = phase == (lfp_mode ? 8'(LFP_RATIO - 1) : 8'(RATIO - 1));

    // COMBS AND ROUNDING
    // The registers wrap modulo 2^25. The exact result lies in 0 to 32768 by 32 and in 0 to 2^24 by
    // 256, so the differences come out exact, the rounding cannot carry out, and only the word needs a limit.
    assign comb1   = integ3 - delay1;
    assign comb2   = comb1 - delay2;
    assign comb3   = comb2 - delay3;
    assign rounded = comb3 + (lfp_mode ? WIDTH'(128) : WIDTH'(4));

    // A run of ones rounds to 4096 or 65536, which would wrap to code 0 and read as negative full scale
    assign word = lfp_mode ? (rounded[24] ? 16'hffff : rounded[23:8])
                           : (rounded[15] ? 16'h0fff : {4'b0, rounded[14:3]});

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
    // A restart clears only the phase. The integrators and comb delays keep what they hold, because
    // the combs' third difference cancels it from the fourth word on, the first whose window lies
    // wholly after the restart. The three words before it are not flagged valid.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfp_mode <= 1'b0;
            phase    <= '0;
            skip     <= '0;
            delay1   <= '0;
            delay2   <= '0;
            delay3   <= '0;
            dout     <= 16'd2048;
            valid    <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (restart) begin
                lfp_mode <= lfp_sync;
                phase    <= '0;
                skip     <= 2'(PARTIAL_WORDS);
                dout     <= lfp_sync ? 16'd32768 : 16'd2048;
            end else begin
                phase <= boundary ? '0 : phase + 8'd1;
                if (boundary) begin
                    delay1 <= integ3;
                    delay2 <= comb1;
                    delay3 <= comb2;
                    if (skip == '0) begin
                        dout  <= word;
                        valid <= 1'b1;
                    end else begin
                        skip <= skip - 2'd1;
                    end
                end
            end
        end
    end

endmodule
