`timescale 1ns / 1ps

// Sequences one conversion: four clocks of integrator reset, then 256 or 1024
// counting clocks in the first-order modes and 128 or 512 in the second-order
// modes. The length and the order come from two-flop synchronisers and are taken
// when the reset phase ends, so the first conversion after reset_n already has a
// settled mode. count_enable marks the clocks whose decision is counted, and load
// marks the last of them.
module conversion_control (
    input  logic clock,
    input  logic reset_n,
    input  logic long_conversion,
    input  logic second_order,
    output logic integrator_reset,
    output logic count_enable,
    output logic load,
    output logic length,
    output logic order
);

    localparam int RESET_CLOCKS = 4;

    logic [1:0]  long_sync;
    logic [1:0]  order_sync;
    logic [10:0] cycle;
    logic [10:0] last_cycle;

    // mode synchronisers
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            long_sync  <= 2'b00;
            order_sync <= 2'b00;
        end else begin
            long_sync  <= {long_sync[0], long_conversion};
            order_sync <= {order_sync[0], second_order};
        end

    always_comb
        case ({order, length})
            2'b00:   last_cycle = 11'd259;
            2'b01:   last_cycle = 11'd1027;
            2'b10:   last_cycle = 11'd131;
            default: last_cycle = 11'd515;
        endcase

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            cycle            <= '0;
            length           <= 1'b0;
            order            <= 1'b0;
            integrator_reset <= 1'b1;
        end else begin
            if (cycle == last_cycle) cycle <= '0;
            else                     cycle <= cycle + 11'd1;

            if (cycle == RESET_CLOCKS - 1) begin
                length <= long_sync[1];
                order  <= order_sync[1];
            end

            integrator_reset <= (cycle == last_cycle) || (cycle < RESET_CLOCKS - 1);
        end

    assign count_enable = (cycle >= RESET_CLOCKS);
    assign load         = (cycle == last_cycle);

endmodule
