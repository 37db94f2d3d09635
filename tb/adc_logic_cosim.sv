`timescale 1ns / 1ps

// adc_logic as ngspice's d_cosim sees it. Each code is printed as it loads, with the
// count before saturation (the second-order sum before scaling), for the ADC command
// to read.
module adc_logic_cosim (
    input  logic clock,
    input  logic reset_n,
    input  logic long_conversion,
    input  logic second_order,
    input  logic decision,
    output logic integrator_reset,
    output logic code_valid,
    output logic stage2_enable
);

    logic [11:0] code;
    logic        code_long;
    logic        code_order;
    logic [16:0] count;

    adc_logic logic_core (
        .clock            (clock),
        .reset_n          (reset_n),
        .long_conversion  (long_conversion),
        .second_order     (second_order),
        .decision         (decision),
        .integrator_reset (integrator_reset),
        .stage2_enable    (stage2_enable),
        .code             (code),
        .code_valid       (code_valid),
        .code_long        (code_long),
        .code_order       (code_order)
    );

    // The count before saturation, read ahead of the load edge, tells a full count
    // of 2^N ones from 2^N - 1.
    always @(posedge clock)
        if (logic_core.counter.load)
            count = logic_core.counter.order ? logic_core.counter.sum : {6'd0, logic_core.counter.total};

    always @(posedge code_valid)
        $display("code_valid time_ns=%0.3f code=%0d code_long=%0d code_order=%0d count=%0d",
                 $realtime, code, code_long, code_order, count);

endmodule
