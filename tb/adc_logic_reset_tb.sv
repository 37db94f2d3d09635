`timescale 1ns / 1ps

// Every output must be known from the moment reset_n is asserted, through
// reset and the first conversion after it.
module adc_logic_reset_tb;

    localparam real PERIOD_NS = 349.7;

    logic       clock = 1'b0;
    logic       reset_n;
    logic       long_conversion = 1'b0;
    logic       second_order = 1'b0;
    logic       decision;
    logic       integrator_reset;
    logic [11:0] code;
    logic       code_valid;
    logic       code_long;
    logic       code_order;
    logic       stage2_enable;
    logic [12:0] unknown = '0;

    always #(PERIOD_NS / 2.0) clock = ~clock;

    adc_logic dut (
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

    modulator_model modulator (
        .clock            (clock),
        .integrator_reset (integrator_reset),
        .stage2_enable    (stage2_enable),
        .vin              (0.3),
        .decision         (decision)
    );

    // Sampled on both edges, so an output that is unknown for half a clock counts.
    task automatic sample_outputs;
        logic [12:0] outputs;
        outputs = {integrator_reset, code, code_valid, code_long};
        for (int index = 0; index < 13; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
    endtask

    int count;

    initial begin
        #100 reset_n = 1'b0;
        #1 sample_outputs();
        repeat (8) begin
            @(posedge clock) #1 sample_outputs();
            @(negedge clock) #1 sample_outputs();
        end
        reset_n = 1'b1;
        repeat (600) begin
            @(posedge clock) #1 sample_outputs();
            @(negedge clock) #1 sample_outputs();
        end
        count = 0;
        for (int index = 0; index < 13; index++) count += unknown[index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
