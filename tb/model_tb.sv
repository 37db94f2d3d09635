`timescale 1ns / 1ps

// The logic of rtl/ around the modulator model, fed a ramp, a sine or a DC input.
// analysis/model.py sets the parameters with -D and reads one line for each code.

`ifndef VDDA
`define VDDA 3.3
`endif
`ifndef TEMPERATURE
`define TEMPERATURE 27.0
`endif
`ifndef OTA_GAIN
`define OTA_GAIN 1.0e30
`endif
`ifndef OTA_OFFSET
`define OTA_OFFSET 0.0
`endif
`ifndef KICK
`define KICK 0.0
`endif
`ifndef SLEW_UP
`define SLEW_UP 1.0e30
`endif
`ifndef SLEW_DOWN
`define SLEW_DOWN 1.0e30
`endif
`ifndef SETTLING_TAU
`define SETTLING_TAU 1.0e-30
`endif
`ifndef PHASE2_TIME
`define PHASE2_TIME 170.0e-9
`endif
`ifndef RESET_STATE
`define RESET_STATE 0.0
`endif
`ifndef RELEASE_STATE
`define RELEASE_STATE 0.0
`endif
`ifndef COMPARATOR_OFFSET
`define COMPARATOR_OFFSET 0.0
`endif
`ifndef SENSOR_SIGMA
`define SENSOR_SIGMA 0.0
`endif
`ifndef THERMAL_NOISE
`define THERMAL_NOISE 1'b0
`endif
`ifndef SEED
`define SEED 1
`endif
`ifndef LONG
`define LONG 1'b0
`endif
`ifndef CONVERSIONS
`define CONVERSIONS 4
`endif
`ifndef INPUT_START
`define INPUT_START 0.5
`endif
`ifndef INPUT_STOP
`define INPUT_STOP 0.5
`endif
`ifndef SINE_AMPLITUDE
`define SINE_AMPLITUDE 0.0
`endif
`ifndef SINE_FREQUENCY
`define SINE_FREQUENCY 200.0
`endif

module model_tb;

    localparam real PERIOD_NS = 1.0e3 / 2.86;
    localparam real TWO_PI = 6.283185307179586;
    localparam int  CONVERSION_CLOCKS = `LONG ? 1028 : 260;
    localparam real RECORD_NS = `CONVERSIONS * CONVERSION_CLOCKS * PERIOD_NS;

    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       decision;
    logic       integrator_reset;
    logic [9:0] code;
    logic       code_valid;
    logic       code_long;
    real        vin;
    real        fraction;
    real        release_ns = 0.0;
    real        fraction_sum = 0.0;
    int         fraction_count = 0;
    int         codes = 0;

    always #(PERIOD_NS / 2.0) clock = ~clock;

    adc_logic logic_core (
        .clock            (clock),
        .reset_n          (reset_n),
        .long_conversion  (`LONG),
        .decision         (decision),
        .integrator_reset (integrator_reset),
        .code             (code),
        .code_valid       (code_valid),
        .code_long        (code_long)
    );

    modulator_model #(
        .VDDA              (`VDDA),
        .TEMPERATURE       (`TEMPERATURE),
        .OTA_GAIN          (`OTA_GAIN),
        .OTA_OFFSET        (`OTA_OFFSET),
        .KICK              (`KICK),
        .SLEW_UP           (`SLEW_UP),
        .SLEW_DOWN         (`SLEW_DOWN),
        .SETTLING_TAU      (`SETTLING_TAU),
        .PHASE2_TIME       (`PHASE2_TIME),
        .RESET_STATE       (`RESET_STATE),
        .RELEASE_STATE     (`RELEASE_STATE),
        .COMPARATOR_OFFSET (`COMPARATOR_OFFSET),
        .SENSOR_SIGMA      (`SENSOR_SIGMA),
        .THERMAL_NOISE     (`THERMAL_NOISE),
        .SEED              (`SEED)
    ) modulator (
        .clock            (clock),
        .integrator_reset (integrator_reset),
        .vin              (vin),
        .decision         (decision)
    );

    // input, a ramp from the release of reset_n plus a sine
    // It is updated on the rising edge, half a period ahead of the sampling edge.
    always @(posedge clock) begin
        real elapsed;
        elapsed  = ($realtime > release_ns) ? $realtime - release_ns : 0.0;
        fraction = `INPUT_START + (`INPUT_STOP - `INPUT_START) * elapsed / RECORD_NS
                   + `SINE_AMPLITUDE * $sin(TWO_PI * `SINE_FREQUENCY * elapsed * 1.0e-9);
        vin      = `VDDA * fraction;
    end

    // mean input of each conversion, taken at the sampling edges
    always @(negedge clock)
        if (!integrator_reset) begin
            fraction_sum += fraction;
            fraction_count++;
        end

    always @(posedge clock) begin
        #1;
        if (code_valid) begin
            $display("code index=%0d time_ns=%0.1f code=%0d long=%0d fraction=%0.9f",
                     codes, $realtime, code, code_long,
                     fraction_sum / ((fraction_count > 0) ? fraction_count : 1));
            codes++;
            fraction_sum = 0.0;
            fraction_count = 0;
            if (codes == `CONVERSIONS) $finish;
        end
    end

    initial begin
        repeat (8) @(posedge clock);
        @(negedge clock);
        reset_n = 1'b1;
        release_ns = $realtime;
    end

endmodule
