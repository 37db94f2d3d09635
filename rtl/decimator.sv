`timescale 1ns / 1ps

// Counts the ones of the bit stream over one conversion in the first-order modes,
// and in the second-order modes sums the running count over the conversion (a
// cascade of two accumulators), which weighs the k-th of M decisions by M - 1 - k.
// That sum is scaled to 10 or 12 bits by shifts and adds and rounded, and every code
// saturates at full scale. The comparator's decision is captured on the falling
// clock edge, half a period after the strobe, and added on the next rising edge.
module decimator (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        decision,
    input  logic        count_enable,
    input  logic        load,
    input  logic        length,
    input  logic        order,
    output logic [11:0] code,
    output logic        code_valid,
    output logic        code_long,
    output logic        code_order
);

    logic        captured;
    logic [10:0] count;
    logic [10:0] total;
    logic [16:0] sum;
    logic [16:0] sum_next;
    logic [11:0] full_code;
    logic [19:0] short_sum;
    logic [20:0] short_scaled;
    logic [23:0] long_sum;
    logic [24:0] long_scaled;
    logic [12:0] rounded;
    logic [12:0] first_order_code;
    logic [12:0] unsaturated;
    logic [11:0] code_next;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) captured <= 1'b0;
        else          captured <= decision;

    assign total    = count + {10'd0, captured};
    assign sum_next = sum + {6'd0, total};

    always_comb
        case ({order, length})
            2'b00:   full_code = 12'd255;
            2'b01:   full_code = 12'd1023;
            2'b10:   full_code = 12'd1023;
            default: full_code = 12'd4095;
        endcase

    // The full sum is M (M - 1) / 2, so the code is sum 2^(N+1) / (M (M - 1)), which
    // is sum 2^(N+1) / M^2 times 1 + 1/M + 1/M^2 to within 0.001 LSB. The sum gets 7
    // guard bits before the terms are truncated, because their loss (under 2^-9 LSB)
    // must stay below the distance of any exact code from a half (1/254 LSB at M = 128
    // and 1/1022 LSB at M = 512), so the rounding matches exact rounding everywhere.
    // At M = 128 the sum is at most 8128 and fits 13 bits.
    assign short_sum    = {sum[12:0], 7'd0};
    assign long_sum     = {sum, 7'd0};
    assign short_scaled = short_sum + (short_sum >> 7) + (short_sum >> 14) + 21'd512;
    assign long_scaled  = long_sum + (long_sum >> 9) + (long_sum >> 18) + 25'd2048;
    assign rounded      = length ? long_scaled[24:12] : {2'd0, short_scaled[20:10]};

    assign first_order_code = {2'd0, total};
    assign unsaturated      = order ? rounded : first_order_code;
    assign code_next        = (unsaturated > {1'b0, full_code}) ? full_code : unsaturated[11:0];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            count      <= '0;
            sum        <= '0;
            code       <= '0;
            code_valid <= 1'b0;
            code_long  <= 1'b0;
            code_order <= 1'b0;
        end else begin
            code_valid <= 1'b0;
            if (load) begin
                code       <= code_next;
                code_valid <= 1'b1;
                code_long  <= length;
                code_order <= order;
                count      <= '0;
                sum        <= '0;
            end else if (count_enable) begin
                count <= total;
                if (order) sum <= sum_next;
            end
        end

endmodule
