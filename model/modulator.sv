`timescale 1ns / 1ps

// Real-number model of the modulator, one step a clock. The comparator decides on
// the rising edge, and at the falling edge the sampled input moves the charge
// Cs (vin - bit vdda + Vos) into Ci through an OTA of finite gain that first takes
// the charge-sharing kick, then slews and then settles linearly for the phase-2 time.
// In the second-order mode (stage2_enable) a second integrator takes a2 (x1 + Vos2)
// from the x1 held in phase 1, and the comparator decides on the adder's weighted
// sum of both outputs. The defaults are an ideal loop, so the logic's testbench can
// run around it too.
module modulator_model #(
    parameter real VDDA = 1.0,                  // V
    parameter real TEMPERATURE = 27.0,          // C
    parameter real SAMPLING_CAPACITANCE = 0.5e-12,
    parameter real CAPACITOR_RATIO = 0.25,      // Cs / Ci
    parameter real STEP_GAIN = 1.0,             // settled step over a (vin - bit vdda), infinite gain
    parameter real OTA_GAIN = 1.0e30,
    parameter real OTA_OFFSET = 0.0,            // V, summing node above vcm
    parameter real KICK = 0.0,                  // output jump over the bottom-plate step
    parameter real SLEW_UP = 1.0e30,            // V/s
    parameter real SLEW_DOWN = 1.0e30,          // V/s
    parameter real SETTLING_TAU = 1.0e-30,      // s
    parameter real PHASE2_TIME = 170.0e-9,      // s, DAC edge to the top plate opening
    parameter real RESET_STATE = 0.0,           // V, integrator output in reset
    parameter real RELEASE_STATE = 0.0,         // V, after the reset gate opens
    parameter real COMPARATOR_OFFSET = 0.0,     // V, at out1 or at the adder node
    parameter real STAGE2_RATIO = 0.125,        // Cx2 / Ci2
    parameter real STAGE2_STEP_GAIN = 1.0,
    parameter real STAGE2_OTA_GAIN = 1.0e30,
    parameter real STAGE2_OTA_OFFSET = 0.0,     // V, summing node above vcm
    parameter real STAGE2_KICK = 0.0,
    parameter real STAGE2_SLEW_UP = 1.0e30,
    parameter real STAGE2_SLEW_DOWN = 1.0e30,
    parameter real STAGE2_SETTLING_TAU = 1.0e-30,
    parameter real STAGE2_RESET_STATE = 0.0,
    parameter real STAGE2_RELEASE_STATE = 0.0,
    parameter real ADDER_OUT1_WEIGHT = 1.0 / 3.0,   // adder node over out1, attenuation included
    parameter real ADDER_OUT2_WEIGHT = 2.0 / 3.0,
    parameter real SENSOR_SIGMA = 0.0,          // V per sample
    parameter bit  THERMAL_NOISE = 1'b0,        // kT/C of Cs on every sample
    parameter int  SEED = 1,
    parameter real DECISION_DELAY_NS = 40.0
) (
    input  logic clock,
    input  logic integrator_reset,
    input  logic stage2_enable,
    input  real  vin,
    output logic decision
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TWO_PI = 6.283185307179586;

    real  state = 0.0;          // integrator output above vcm
    real  state2 = 0.0;         // stage 2 output above vcm, parked at 0 in the first-order modes
    real  sampled;
    logic bit_value = 1'b0;
    logic in_reset = 1'b1;
    int   seed = SEED;

    initial decision = 1'b0;

    // Box-Muller. The radius is drawn before the angle, which fixes the noise of a
    // seeded record.
    function automatic real gaussian(input real sigma);
        real radius;
        real angle;
        radius = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        angle  = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return sigma * $sqrt(-2.0 * $ln(radius)) * $cos(TWO_PI * angle);
    endfunction

    // Remaining output distance at the end of phase 2, signed like the travel.
    // The OTA slews until the distance left is what it can follow linearly.
    function automatic real settling_remainder(input real distance, input real slew_up,
                                               input real slew_down, input real tau);
        real rate;
        real magnitude;
        real direction;
        real linear_span;
        real slew_time;
        rate        = (distance > 0.0) ? slew_up : slew_down;
        magnitude   = (distance < 0.0) ? -distance : distance;
        direction   = (distance < 0.0) ? -1.0 : 1.0;
        linear_span = rate * tau;
        slew_time   = (magnitude > linear_span) ? (magnitude - linear_span) / rate : 0.0;
        if (slew_time >= PHASE2_TIME)
            return direction * (magnitude - rate * PHASE2_TIME);
        return direction * ((magnitude < linear_span) ? magnitude : linear_span)
               * $exp(-(PHASE2_TIME - slew_time) / tau);
    endfunction

    // One phase 2 of an integrator: charge balance with finite gain, then kick, slew
    // and linear settling. The charge still on the input capacitor when the top plate
    // opens is lost, and the integrating capacitor keeps the share ratio / (1 + ratio)
    // of the output's shortfall.
    function automatic real integrate(input real start, input real bottom_step, input real ratio,
                                      input real step_gain, input real gain, input real offset,
                                      input real kick, input real slew_up, input real slew_down,
                                      input real tau);
        real target;
        real shortfall;
        target = (start * (1.0 + 1.0 / gain) - ratio * step_gain * (bottom_step - offset))
                 / (1.0 + (1.0 + ratio) / gain);
        shortfall = settling_remainder(target - (start + kick * bottom_step), slew_up, slew_down, tau);
        return target - shortfall * (ratio / (1.0 + ratio));
    endfunction

    // decision at the end of phase 2, on out1 or on the adder node
    // The mode changes on the same edge as the strobe, so the strobe sees the old one.
    always @(posedge clock) begin
        if (stage2_enable)
            bit_value = (ADDER_OUT1_WEIGHT * state + ADDER_OUT2_WEIGHT * state2 > COMPARATOR_OFFSET);
        else
            bit_value = (state > COMPARATOR_OFFSET);
        decision <= #(DECISION_DELAY_NS) bit_value;
    end

    // sample, then integrate in phase 2
    always @(negedge clock) begin
        real bottom_step;
        real held;
        sampled = vin + gaussian(SENSOR_SIGMA);
        if (THERMAL_NOISE)
            sampled = sampled + gaussian($sqrt(BOLTZMANN * (TEMPERATURE + 273.15) / SAMPLING_CAPACITANCE));

        if (integrator_reset) begin
            state    = RESET_STATE;
            state2   = stage2_enable ? STAGE2_RESET_STATE : 0.0;
            in_reset = 1'b1;
        end else begin
            if (in_reset) begin
                state  = RELEASE_STATE;
                state2 = stage2_enable ? STAGE2_RELEASE_STATE : 0.0;
            end
            in_reset = 1'b0;

            // Stage 2 takes the x1 that Cx2 held in phase 1, before stage 1 moves.
            // Its bottom plate falls from out1 to vcm, a step of -x1.
            held = state;

            // The offset holds the top plate Vos above vcm in phase 2 and at vcm in
            // phase 1, so it adds to the input.
            bottom_step = (bit_value ? VDDA : 0.0) - sampled;
            state = integrate(state, bottom_step, CAPACITOR_RATIO, STEP_GAIN, OTA_GAIN, OTA_OFFSET,
                              KICK, SLEW_UP, SLEW_DOWN, SETTLING_TAU);

            if (stage2_enable)
                state2 = integrate(state2, -held, STAGE2_RATIO, STAGE2_STEP_GAIN, STAGE2_OTA_GAIN,
                                   STAGE2_OTA_OFFSET, STAGE2_KICK, STAGE2_SLEW_UP, STAGE2_SLEW_DOWN,
                                   STAGE2_SETTLING_TAU);
            else
                state2 = 0.0;
        end
    end

endmodule
