`timescale 1ns / 1ps

// The logic of rtl/ around the modulator model, fed a ramp, a sine or a DC input,
// or searching the code transitions by bisection of a DC input (TRANSITIONS), in
// the first-order modes or the second-order ones (SECOND_ORDER).
// analysis/model.py sets the parameters with -D and reads one line for each code.

`ifndef VDDA
`define VDDA 3.3
`endif
`ifndef TEMPERATURE
`define TEMPERATURE 27.0
`endif
`ifndef SAMPLING_CAPACITANCE
`define SAMPLING_CAPACITANCE 0.5e-12
`endif
`ifndef CAPACITOR_RATIO
`define CAPACITOR_RATIO 0.25
`endif
`ifndef STEP_GAIN
`define STEP_GAIN 1.0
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
`ifndef STAGE2_RATIO
`define STAGE2_RATIO 0.125
`endif
`ifndef STAGE2_STEP_GAIN
`define STAGE2_STEP_GAIN 1.0
`endif
`ifndef STAGE2_OTA_GAIN
`define STAGE2_OTA_GAIN 1.0e30
`endif
`ifndef STAGE2_OTA_OFFSET
`define STAGE2_OTA_OFFSET 0.0
`endif
`ifndef STAGE2_KICK
`define STAGE2_KICK 0.0
`endif
`ifndef STAGE2_SLEW_UP
`define STAGE2_SLEW_UP 1.0e30
`endif
`ifndef STAGE2_SLEW_DOWN
`define STAGE2_SLEW_DOWN 1.0e30
`endif
`ifndef STAGE2_SETTLING_TAU
`define STAGE2_SETTLING_TAU 1.0e-30
`endif
`ifndef STAGE2_RESET_STATE
`define STAGE2_RESET_STATE 0.0
`endif
`ifndef STAGE2_RELEASE_STATE
`define STAGE2_RELEASE_STATE 0.0
`endif
`ifndef ADDER_OUT1_WEIGHT
`define ADDER_OUT1_WEIGHT 0.333333333333333
`endif
`ifndef ADDER_OUT2_WEIGHT
`define ADDER_OUT2_WEIGHT 0.666666666666667
`endif
`ifndef DECISION_DELAY_NS
`define DECISION_DELAY_NS 40.0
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
`ifndef SECOND_ORDER
`define SECOND_ORDER 1'b0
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
`ifndef TRANSITIONS
`define TRANSITIONS 1'b0
`endif
`ifndef TRANSITION_RESOLUTION
`define TRANSITION_RESOLUTION 0.00390625
`endif
`ifndef LAST_CODE
`define LAST_CODE 1023
`endif
`ifndef PLANTED_LOW
`define PLANTED_LOW 2.0
`endif
`ifndef PLANTED_HIGH
`define PLANTED_HIGH 2.0
`endif
`ifndef PLANTED_SHIFT
`define PLANTED_SHIFT 0.0
`endif

module model_tb;

    localparam real PERIOD_NS = 1.0e3 / 2.86;
    localparam real TWO_PI = 6.283185307179586;
    localparam int  CONVERSION_CLOCKS = `SECOND_ORDER ? (`LONG ? 516 : 132) : (`LONG ? 1028 : 260);
    localparam real RECORD_NS = `CONVERSIONS * CONVERSION_CLOCKS * PERIOD_NS;
    localparam int  BITS = `SECOND_ORDER ? (`LONG ? 12 : 10) : (`LONG ? 10 : 8);
    localparam int  TOP_CODE = (1 << BITS) - 1;
    localparam real LSB = 1.0 / (1 << BITS);
    localparam int  LAST_CODE = (`LAST_CODE < TOP_CODE) ? `LAST_CODE : TOP_CODE;

    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       decision;
    logic       integrator_reset;
    logic [11:0] code;
    logic       code_valid;
    logic       code_long;
    logic       code_order;
    logic       stage2_enable;
    int         count;
    real        vin;
    real        fraction;
    real        release_ns = 0.0;
    real        fraction_sum = 0.0;
    int         fraction_count = 0;
    int         codes = 0;

    // transition search
    real        probe = `INPUT_START;
    real        low;
    real        high;
    real        step;
    int         high_code;
    int         target = -1;
    bit         bracketed = 1'b0;

    always #(PERIOD_NS / 2.0) clock = ~clock;

    adc_logic logic_core (
        .clock            (clock),
        .reset_n          (reset_n),
        .long_conversion  (`LONG),
        .second_order     (`SECOND_ORDER),
        .decision         (decision),
        .integrator_reset (integrator_reset),
        .stage2_enable    (stage2_enable),
        .code             (code),
        .code_valid       (code_valid),
        .code_long        (code_long),
        .code_order       (code_order)
    );

    modulator_model #(
        .VDDA              (`VDDA),
        .TEMPERATURE       (`TEMPERATURE),
        .SAMPLING_CAPACITANCE (`SAMPLING_CAPACITANCE),
        .CAPACITOR_RATIO   (`CAPACITOR_RATIO),
        .STEP_GAIN         (`STEP_GAIN),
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
        .STAGE2_RATIO      (`STAGE2_RATIO),
        .STAGE2_STEP_GAIN  (`STAGE2_STEP_GAIN),
        .STAGE2_OTA_GAIN   (`STAGE2_OTA_GAIN),
        .STAGE2_OTA_OFFSET (`STAGE2_OTA_OFFSET),
        .STAGE2_KICK       (`STAGE2_KICK),
        .STAGE2_SLEW_UP    (`STAGE2_SLEW_UP),
        .STAGE2_SLEW_DOWN  (`STAGE2_SLEW_DOWN),
        .STAGE2_SETTLING_TAU (`STAGE2_SETTLING_TAU),
        .STAGE2_RESET_STATE (`STAGE2_RESET_STATE),
        .STAGE2_RELEASE_STATE (`STAGE2_RELEASE_STATE),
        .ADDER_OUT1_WEIGHT (`ADDER_OUT1_WEIGHT),
        .ADDER_OUT2_WEIGHT (`ADDER_OUT2_WEIGHT),
        .SENSOR_SIGMA      (`SENSOR_SIGMA),
        .THERMAL_NOISE     (`THERMAL_NOISE),
        .SEED              (`SEED),
        .DECISION_DELAY_NS (`DECISION_DELAY_NS)
    ) modulator (
        .clock            (clock),
        .integrator_reset (integrator_reset),
        .stage2_enable    (stage2_enable),
        .vin              (vin),
        .decision         (decision)
    );

    // input, a ramp from the release of reset_n plus a sine, or the search's probe
    // It is updated on the rising edge, half a period ahead of the sampling edge.
    // The planted shift lowers the input inside one window, so that a test can move
    // a single transition up by a known amount.
    always @(posedge clock) begin
        real elapsed;
        elapsed  = ($realtime > release_ns) ? $realtime - release_ns : 0.0;
        if (`TRANSITIONS)
            fraction = probe;
        else
            fraction = `INPUT_START + (`INPUT_STOP - `INPUT_START) * elapsed / RECORD_NS
                       + `SINE_AMPLITUDE * $sin(TWO_PI * `SINE_FREQUENCY * elapsed * 1.0e-9);
        if (fraction >= `PLANTED_LOW && fraction < `PLANTED_HIGH)
            vin = `VDDA * (fraction - `PLANTED_SHIFT);
        else
            vin = `VDDA * fraction;
    end

    // mean input of each conversion, taken at the sampling edges
    always @(negedge clock)
        if (!integrator_reset) begin
            fraction_sum += fraction;
            fraction_count++;
        end

    // The count before saturation, or the CoI2 sum before scaling, read ahead of the
    // load edge
    always @(posedge clock)
        if (logic_core.counter.load)
            count = logic_core.counter.order ? logic_core.counter.sum : logic_core.counter.total;

    // Each code with both integrator outputs at the load edge, which the model
    // changes only on falling edges.
    always @(posedge clock) begin
        #1;
        if (code_valid) begin
            $display({"code index=%0d time_ns=%0.1f code=%0d long=%0d order=%0d fraction=%0.9f ",
                      "state=%0.9e state2=%0.9e count=%0d"},
                     codes, $realtime, code, code_long, code_order ? 2 : 1,
                     fraction_sum / ((fraction_count > 0) ? fraction_count : 1), modulator.state,
                     modulator.state2, count);
            codes++;
            fraction_sum = 0.0;
            fraction_count = 0;
            if (`TRANSITIONS) search(code);
            if (codes == `CONVERSIONS) $finish;
        end
    end

    // Bisection for the lowest input that gives at least code target, from the
    // bracket left by the code below. The codes must rise with the input.
    task automatic search(input int code);
        if (target < 0) begin
            $display("bottom code=%0d level=%0.12f", code, probe);
            low    = probe;
            target = code + 1;
            step   = LSB;
        end else if (!bracketed) begin
            if (code >= target) begin
                high      = probe;
                high_code = code;
                bracketed = 1'b1;
            end else begin
                low  = probe;
                step = LSB / 2.0;
            end
        end else if (code >= target) begin
            high      = probe;
            high_code = code;
        end else begin
            low = probe;
        end

        if (bracketed && high - low <= `TRANSITION_RESOLUTION * LSB) begin
            // A code that the bracket skips gets the same level.
            while (target <= high_code && target <= LAST_CODE) begin
                $display("transition code=%0d level=%0.12f", target, 0.5 * (low + high));
                target++;
            end
            if (target > LAST_CODE) begin
                $finish;
                return;
            end
            low       = high;
            bracketed = 1'b0;
            step      = LSB;
        end

        if (bracketed)
            probe = 0.5 * (low + high);
        else
            probe = low + step;
        if (probe > `INPUT_STOP) begin
            $display("search stopped below code %0d at %0.6f", target, probe);
            $finish;
        end
    endtask

    initial begin
        repeat (8) @(posedge clock);
        @(negedge clock);
        reset_n = 1'b1;
        release_ns = $realtime;
    end

endmodule
