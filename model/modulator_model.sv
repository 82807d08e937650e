// Real-number model of the second-order switched-capacitor modulator, one update a clock cycle.
module modulator_model #(
    parameter real LEAK1       = 1.0,    // integrator 1, share of the output kept over one cycle
    parameter real GAIN1       = 0.25,   // integrator 1, input
    parameter real REPEAT1     = 0.0,    // integrator 1, input gain added when the decision repeats
    parameter real CUBIC1      = 0.0,    // integrator 1, cubic input term, 1/V^2
    parameter real DAC1_ONE    = -0.125, // integrator 1, step for a one, V
    parameter real DAC1_ZERO   = 0.125,  // integrator 1, step for a zero, V
    parameter real SETTLE1     = 0.0,    // integrator 1, step left by the previous decision, V
    parameter real COMPRESS1_3 = 0.0,    // integrator 1, output compression, 1/V^2 and 1/V^4
    parameter real COMPRESS1_5 = 0.0,
    parameter real HIGH1       = 1.0,    // integrator 1, output limits, V
    parameter real LOW1        = -1.0,
    parameter real LEAK2       = 1.0,
    parameter real GAIN2       = 1.0,    // integrator 2, from integrator 1
    parameter real REPEAT2     = 0.0,
    parameter real CUBIC2      = 0.0,
    parameter real DAC2_ONE    = -0.25,
    parameter real DAC2_ZERO   = 0.25,
    parameter real SETTLE2     = 0.0,
    parameter real COMPRESS2_3 = 0.0,
    parameter real COMPRESS2_5 = 0.0,
    parameter real HIGH2       = 1.0,
    parameter real LOW2        = -1.0,
    parameter real THRESHOLD   = 0.0,    // comparator offset at integrator 2's output, V
    parameter real RESET1      = 0.0,    // states and first decision after the reset release
    parameter real RESET2      = 0.0,
    parameter bit  FIRST_BIT   = 1'b1,
    parameter real NOISE1      = 0.0,    // kT/C at integrator 1's output, V rms a cycle
    parameter real NOISE2      = 0.0
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,                    // differential input, V, sampled at the rising edge
    input  logic noise_on,
    output logic bs
);

    real y1, y2;                         // differential outputs held through P1
    real swing1, swing2;                 // largest magnitudes since the release
    logic previous;                      // decision of the cycle before
    integer decisions;                   // decisions since the release
    integer seed1, seed2;

    initial begin
        seed1 = 11;
        seed2 = 23;
    end

    function automatic real limit(input real value, input real low, input real high);
        limit = value > high ? high : (value < low ? low : value);
    endfunction

    // OUTPUT COMPRESSION
    // Each integrator's charge, in volts at its output, is q = y + C3 y^3 + C5 y^5: the output falls
    // short of the charge as the OTA's gain drops at large swing. The output is found from the charge
    // by Newton steps from its series inverse, which converge in one or two for the fitted coefficients.
    function automatic real charge(input real output_v, input real cube, input real fifth);
        real square;
        square = output_v * output_v;
        charge = output_v * (1.0 + square * (cube + fifth * square));
    endfunction

    function automatic real output_of(input real charge_v, input real cube, input real fifth);
        real value, square, change;
        square = charge_v * charge_v;
        value = charge_v * (1.0 - square * (cube + (fifth - 3.0 * cube * cube) * square));    // series inverse
        for (int step = 0; step < 8; step++) begin
            square = value * value;
            change = (charge(value, cube, fifth) - charge_v) / (1.0 + square * (3.0 * cube + 5.0 * fifth * square));
            value = value - change;
            if (change < 1.0e-12 && change > -1.0e-12) break;
        end
        output_of = value;
    endfunction

    // ONE CYCLE OF AN INTEGRATOR
    // decision is this cycle's, earlier the sign of the one before (0 where there was none)
    function automatic real integrate(input real state, input real source, input logic decision, input real earlier,
                                      input real noise_v, input real leak, input real gain, input real repeat_gain,
                                      input real cubic, input real one, input real zero, input real settle,
                                      input real cube, input real fifth, input real low, input real high);
        real sign, moved;
        sign = decision ? 1.0 : -1.0;
        moved = charge(state, cube, fifth) - (1.0 - leak) * state
              + (gain + repeat_gain * sign * earlier + cubic * source * source) * source
              + (decision ? one : zero) + settle * earlier + noise_v;
        integrate = limit(output_of(moved, cube, fifth), low, high);
    endfunction

    function automatic real next1(input real state, input real vin_v, input logic decision, input real earlier,
                                  input real noise_v);
        next1 = integrate(state, vin_v, decision, earlier, noise_v, LEAK1, GAIN1, REPEAT1, CUBIC1, DAC1_ONE,
                          DAC1_ZERO, SETTLE1, COMPRESS1_3, COMPRESS1_5, LOW1, HIGH1);
    endfunction

    function automatic real next2(input real state, input real from_first, input logic decision, input real earlier,
                                  input real noise_v);
        next2 = integrate(state, from_first, decision, earlier, noise_v, LEAK2, GAIN2, REPEAT2, CUBIC2, DAC2_ONE,
                          DAC2_ZERO, SETTLE2, COMPRESS2_3, COMPRESS2_5, LOW2, HIGH2);
    endfunction

    function automatic logic decide(input real state);
        decide = state > THRESHOLD;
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
            bs <= (decisions == 0) ? FIRST_BIT : decide(y2);
        end
    end

    // INTEGRATORS
    // P1 ends at the rising edge with the input sampled, and P2 moves both outputs by the charge of
    // this cycle's input, state and decision. The DAC is off in reset, so the first cycle has no
    // previous decision.
    always @(posedge clk or negedge rst_n) begin
        real earlier, noise1_v, noise2_v;
        if (!rst_n) begin
            y1 <= RESET1;
            y2 <= RESET2;
            swing1 <= 0.0;
            swing2 <= 0.0;
        end else begin
            earlier = (decisions < 2) ? 0.0 : (previous ? 1.0 : -1.0);
            noise1_v = 0.0;
            noise2_v = 0.0;
            if (noise_on) begin
                noise1_v = NOISE1 * $dist_normal(seed1, 0, 1000000) / 1.0e6;
                noise2_v = NOISE2 * $dist_normal(seed2, 0, 1000000) / 1.0e6;
            end
            y1 <= next1(y1, vin, bs, earlier, noise1_v);
            y2 <= next2(y2, y1, bs, earlier, noise2_v);
            if ((y1 < 0 ? -y1 : y1) > swing1) swing1 <= (y1 < 0 ? -y1 : y1);
            if ((y2 < 0 ? -y2 : y2) > swing2) swing2 <= (y2 < 0 ? -y2 : y2);
        end
    end

endmodule
