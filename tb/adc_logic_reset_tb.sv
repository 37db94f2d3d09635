`timescale 1ns / 1ps

// Every output must be known from the moment reset_n is asserted, through
// reset and the first conversion after it. Two copies start from power-up, one
// in each order, and then swap to the other two modes.
module adc_logic_reset_tb;

    localparam real PERIOD_NS = 349.7;
    localparam int OUTPUTS = 17;

    logic       clock = 1'b0;
    logic       reset_n;
    logic [1:0] long_conversion = 2'b10;
    logic [1:0] second_order = 2'b10;
    logic [1:0] decision;
    logic [1:0] integrator_reset;
    logic [1:0] stage2_enable;
    logic [11:0] code[2];
    logic [1:0] code_valid;
    logic [1:0] code_long;
    logic [1:0] code_order;
    logic [2*OUTPUTS-1:0] unknown = '0;

    always #(PERIOD_NS / 2.0) clock = ~clock;

    for (genvar copy = 0; copy < 2; copy++) begin : copies
        adc_logic dut (
            .clock            (clock),
            .reset_n          (reset_n),
            .long_conversion  (long_conversion[copy]),
            .second_order     (second_order[copy]),
            .decision         (decision[copy]),
            .integrator_reset (integrator_reset[copy]),
            .stage2_enable    (stage2_enable[copy]),
            .code             (code[copy]),
            .code_valid       (code_valid[copy]),
            .code_long        (code_long[copy]),
            .code_order       (code_order[copy])
        );

        modulator_model modulator (
            .clock            (clock),
            .integrator_reset (integrator_reset[copy]),
            .stage2_enable    (stage2_enable[copy]),
            .vin              (0.3),
            .decision         (decision[copy])
        );
    end

    // Sampled on both edges, so an output that is unknown for half a clock counts.
    task automatic sample_outputs;
        logic [2*OUTPUTS-1:0] outputs;
        outputs = {integrator_reset[1], stage2_enable[1], code[1], code_valid[1], code_long[1], code_order[1],
                   integrator_reset[0], stage2_enable[0], code[0], code_valid[0], code_long[0], code_order[0]};
        for (int index = 0; index < 2 * OUTPUTS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
    endtask

    // 8 clocks in reset, then the first conversion and a little more
    task automatic reset_and_run(input int clock_count);
        reset_n = 1'b0;
        #1 sample_outputs();
        repeat (8) begin
            @(posedge clock) #1 sample_outputs();
            @(negedge clock) #1 sample_outputs();
        end
        reset_n = 1'b1;
        repeat (clock_count) begin
            @(posedge clock) #1 sample_outputs();
            @(negedge clock) #1 sample_outputs();
        end
    endtask

    int count;

    initial begin
        #100 reset_and_run(600);

        long_conversion = 2'b00;
        second_order = 2'b01;
        @(negedge clock) reset_and_run(300);

        count = 0;
        for (int index = 0; index < 2 * OUTPUTS; index++) count += unknown[index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
