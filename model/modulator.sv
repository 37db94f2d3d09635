`timescale 1ns / 1ps

// Real-number model of the modulator, one step a clock. The comparator decides on
// the rising edge, and at the falling edge the sampled input moves the charge
// Cs (vin - bit vdda + Vos) into Ci through an OTA of finite gain that first takes
// the charge-sharing kick, then slews and then settles linearly for the phase-2 time.
// The defaults are an ideal loop, so the logic's testbench can run around it too.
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
    parameter real COMPARATOR_OFFSET = 0.0,     // V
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
    real  sampled;
    real  settled_error;
    logic bit_value = 1'b0;
    logic in_reset = 1'b1;
    int   seed = SEED;

    initial decision = 1'b0;

    function automatic real uniform();
        return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(input real sigma);
        return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(TWO_PI * uniform());
    endfunction

    // Remaining output distance at the end of phase 2, signed like the travel.
    // The OTA slews until the distance left is what it can follow linearly.
    function automatic real settling_remainder(input real distance);
        real rate;
        real linear_span;
        real slew_time;
        rate        = (distance > 0.0) ? SLEW_UP : SLEW_DOWN;
        linear_span = rate * SETTLING_TAU;
        slew_time   = (abs_real(distance) > linear_span) ? (abs_real(distance) - linear_span) / rate : 0.0;
        if (slew_time >= PHASE2_TIME)
            return sign_real(distance) * (abs_real(distance) - rate * PHASE2_TIME);
        return sign_real(distance) * min_real(abs_real(distance), linear_span)
               * $exp(-(PHASE2_TIME - slew_time) / SETTLING_TAU);
    endfunction

    function automatic real abs_real(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real sign_real(input real value);
        return (value < 0.0) ? -1.0 : 1.0;
    endfunction

    function automatic real min_real(input real first, input real second);
        return (first < second) ? first : second;
    endfunction

    // decision at the end of phase 2
    always @(posedge clock) begin
        bit_value = (state > COMPARATOR_OFFSET);
        decision <= #(DECISION_DELAY_NS) bit_value;
    end

    // sample, then integrate in phase 2
    always @(negedge clock) begin
        real bottom_step;
        real target;
        real kicked;
        real carry;
        sampled = vin + gaussian(SENSOR_SIGMA);
        if (THERMAL_NOISE)
            sampled = sampled + gaussian($sqrt(BOLTZMANN * (TEMPERATURE + 273.15) / SAMPLING_CAPACITANCE));

        if (integrator_reset) begin
            state    = RESET_STATE;
            in_reset = 1'b1;
        end else begin
            if (in_reset) state = RELEASE_STATE;
            in_reset = 1'b0;

            // charge balance at the summing node with finite gain
            // The offset holds the top plate Vos above vcm in phase 2 and at vcm in
            // phase 1, so it adds to the input.
            bottom_step = (bit_value ? VDDA : 0.0) - sampled;
            target = (state * (1.0 + 1.0 / OTA_GAIN)
                      - CAPACITOR_RATIO * STEP_GAIN * (bottom_step - OTA_OFFSET))
                     / (1.0 + (1.0 + CAPACITOR_RATIO) / OTA_GAIN);

            // kick, slew and linear settling
            kicked        = state + KICK * bottom_step;
            settled_error = settling_remainder(target - kicked);

            // The charge still on Cs when the top plate opens is lost, and Ci keeps
            // the share Cs / (Cs + Ci) of the output's shortfall.
            carry = CAPACITOR_RATIO / (1.0 + CAPACITOR_RATIO);
            state = target - settled_error * carry;
        end
    end

endmodule
