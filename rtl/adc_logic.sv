`timescale 1ns / 1ps

// Decimator and conversion control of the modulator at 1.2 V. reset_n is asserted
// asynchronously and released through two flip-flops. stage2_enable tells the
// modulator that the conversion under way is second-order.
module adc_logic (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        long_conversion,
    input  logic        second_order,
    input  logic        decision,
    output logic        integrator_reset,
    output logic        stage2_enable,
    output logic [11:0] code,
    output logic        code_valid,
    output logic        code_long,
    output logic        code_order
);

    logic [1:0] reset_sync;
    logic       reset_internal_n;
    logic       count_enable;
    logic       load;
    logic       length;
    logic       order;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign reset_internal_n = reset_sync[1];
    assign stage2_enable    = order;

    conversion_control control (
        .clock            (clock),
        .reset_n          (reset_internal_n),
        .long_conversion  (long_conversion),
        .second_order     (second_order),
        .integrator_reset (integrator_reset),
        .count_enable     (count_enable),
        .load             (load),
        .length           (length),
        .order            (order)
    );

    decimator counter (
        .clock        (clock),
        .reset_n      (reset_internal_n),
        .decision     (decision),
        .count_enable (count_enable),
        .load         (load),
        .length       (length),
        .order        (order),
        .code         (code),
        .code_valid   (code_valid),
        .code_long    (code_long),
        .code_order   (code_order)
    );

endmodule
