// Real-number model of the second-order switched-capacitor modulator, one update a clock cycle.
module modulator_model #(
    parameter real LEAK1      = 1.0,    // integrator 1, state kept over one cycle
    parameter real GAIN1      = 0.25,   // integrator 1, input
    parameter real DAC1_ONE   = -0.125, // integrator 1, step for a one, V
    parameter real DAC1_ZERO  = 0.125,  // integrator 1, step for a zero, V
    parameter real SETTLE1    = 0.0,    // integrator 1, step left by the previous decision, V
    parameter real HIGH1      = 1.0,    // integrator 1, output limits, V
    parameter real LOW1       = -1.0,
    parameter real LEAK2      = 1.0,
    parameter real GAIN2      = 1.0,    // integrator 2, from integrator 1
    parameter real DAC2_ONE   = -0.25,
    parameter real DAC2_ZERO  = 0.25,
    parameter real SETTLE2    = 0.0,
    parameter real HIGH2      = 1.0,
    parameter real LOW2       = -1.0,
    parameter real THRESHOLD  = 0.0,    // comparator offset at integrator 2's output, V
    parameter real RESET1     = 0.0,    // states and first decision after the reset release
    parameter real RESET2     = 0.0,
    parameter bit  FIRST_BIT  = 1'b1,
    parameter real NOISE1     = 0.0,    // kT/C at integrator 1's output, V rms a cycle
    parameter real NOISE2     = 0.0
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,                   // differential input, V, sampled at the rising edge
    input  logic noise_on,
    output logic bs
);

    real y1, y2;                        // differential outputs held through P1
    real swing1, swing2;                // largest magnitudes since the release
    logic previous;                     // decision of the cycle before
    integer decisions;                  // decisions since the release
    integer seed1, seed2;

    initial begin
        seed1 = 11;
        seed2 = 23;
    end

    function automatic real limit(input real value, input real low, input real high);
        limit = value > high ? high : (value < low ? low : value);
    endfunction

    // QUANTIZER
    // The comparator decides at the falling edge on the held output of integrator 2. The first
    // decision after the release is the circuit's own, since the reset leaves integrator 2 within
    // the comparator's offset of zero.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= 0;
            previous <= 1'b0;
            bs <= 1'b0;
        end else begin
            decisions <= decisions + 1;
            previous <= bs;
            bs <= (decisions == 0) ? FIRST_BIT : (y2 > THRESHOLD);
        end
    end

    // INTEGRATORS
    // P1 ends at the rising edge with the input sampled, and P2 moves both outputs by the charge of
    // this cycle's input, state and decision. The DAC is off in reset, so the first cycle has no
    // previous decision.
    always @(posedge clk or negedge rst_n) begin
        real step1, step2, feedback_previous;
        if (!rst_n) begin
            y1 <= RESET1;
            y2 <= RESET2;
            swing1 <= 0.0;
            swing2 <= 0.0;
        end else begin
            feedback_previous = (decisions < 2) ? 0.0 : (previous ? 1.0 : -1.0);
            step1 = GAIN1 * vin + (bs ? DAC1_ONE : DAC1_ZERO) + SETTLE1 * feedback_previous;
            step2 = GAIN2 * y1 + (bs ? DAC2_ONE : DAC2_ZERO) + SETTLE2 * feedback_previous;
            if (noise_on) begin
                step1 = step1 + NOISE1 * $dist_normal(seed1, 0, 1000000) / 1.0e6;
                step2 = step2 + NOISE2 * $dist_normal(seed2, 0, 1000000) / 1.0e6;
            end
            y1 <= limit(LEAK1 * y1 + step1, LOW1, HIGH1);
            y2 <= limit(LEAK2 * y2 + step2, LOW2, HIGH2);
            if ((y1 < 0 ? -y1 : y1) > swing1) swing1 <= (y1 < 0 ? -y1 : y1);
            if ((y2 < 0 ? -y2 : y2) > swing2) swing2 <= (y2 < 0 ? -y2 : y2);
        end
    end

endmodule
