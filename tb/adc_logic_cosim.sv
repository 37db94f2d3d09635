`timescale 1ns / 1ps

// adc_logic as ngspice's d_cosim sees it. Each code is printed as it loads, with the
// count before saturation, for the ADC command to read.
module adc_logic_cosim (
    input  logic clock,
    input  logic reset_n,
    input  logic long_conversion,
    input  logic decision,
    output logic integrator_reset,
    output logic code_valid
);

    logic [9:0]  code;
    logic        code_long;
    logic [10:0] count;

    adc_logic logic_core (
        .clock            (clock),
        .reset_n          (reset_n),
        .long_conversion  (long_conversion),
        .decision         (decision),
        .integrator_reset (integrator_reset),
        .code             (code),
        .code_valid       (code_valid),
        .code_long        (code_long)
    );

    // The count before saturation, read ahead of the load edge, tells a full count
    // of 2^N ones from 2^N - 1.
    always @(posedge clock)
        if (logic_core.counter.load) count = logic_core.counter.total;

    always @(posedge code_valid)
        $display("code_valid time_ns=%0.3f code=%0d code_long=%0d count=%0d",
                 $realtime, code, code_long, count);

endmodule
