`timescale 1ns / 1ps

module adc_logic_tb;

    localparam real PERIOD_NS = 349.7;

    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       long_conversion = 1'b0;
    logic       second_order = 1'b0;
    logic       decision;
    logic       integrator_reset;
    logic [11:0] code;
    logic       code_valid;
    logic       code_long;
    logic       code_order;
    logic       stage2_enable;
    real        vin_fraction = 0.5;

    int failures = 0;
    int pulses = 0;
    int clocks = 0;
    int last_pulse_clock = -1;

    always #(PERIOD_NS / 2.0) clock = ~clock;
    always @(posedge clock) clocks++;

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
        .vin              (vin_fraction),
        .decision         (decision)
    );

    // reference count
    // The same ideal loop, stepped once per conversion, gives the exact count that
    // the RTL must report for a constant input.
    function automatic int reference_code(real fraction, int length_clocks, int bits);
        real state = 0.0;
        int  count = 0;
        int  full = (1 << bits) - 1;
        logic bit_value = 1'b0;
        for (int step = 0; step < length_clocks; step++) begin
            bit_value = (state > 0.0);
            count += bit_value;
            state += 0.25 * (fraction - (bit_value ? 1.0 : 0.0));
        end
        return (count > full) ? full : count;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    task automatic apply_reset(input int reset_clocks);
        @(negedge clock) reset_n = 1'b0;
        repeat (reset_clocks) @(posedge clock);
        @(negedge clock) reset_n = 1'b1;
        last_pulse_clock = clocks;
    endtask

    // Waits for the next code and checks its value, length and spacing.
    task automatic expect_code(input int expected, input bit long_expected,
                               input int spacing, input string name);
        int waited = 0;
        while (!code_valid && waited < 1100) begin
            @(posedge clock);
            #1;
            waited++;
        end
        if (!code_valid) begin
            check(0, {name, ": no code_valid"});
            return;
        end
        pulses++;
        check(code == expected,
              $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(code_long == long_expected,
              $sformatf("%s: code_long %0b, expected %0b", name, code_long, long_expected));
        if (spacing > 0)
            check(clocks - last_pulse_clock == spacing,
                  $sformatf("%s: %0d clocks since the last code, expected %0d",
                            name, clocks - last_pulse_clock, spacing));
        last_pulse_clock = clocks;
        @(posedge clock);
        #1;
        check(!code_valid, {name, ": code_valid longer than one clock"});
    endtask

    // Counts code_valid pulses over a number of clocks.
    task automatic count_pulses(input int clock_count, output int seen);
        seen = 0;
        repeat (clock_count) begin
            @(posedge clock);
            #1;
            if (code_valid) seen++;
        end
    endtask

    int seen;
    int first_spacing;
    real fraction;
    real fractions[5];

    initial begin
        $timeformat(-9, 1, " ns", 12);
        fractions[0] = 0.1;
        fractions[1] = 0.37;
        fractions[2] = 0.5;
        fractions[3] = 0.77;
        fractions[4] = 0.9;

        // constant input, both lengths
        // The first code after reset comes 2 synchroniser clocks plus one whole
        // conversion after reset_n rises.
        vin_fraction = 0.5;
        long_conversion = 1'b0;
        apply_reset(8);
        first_spacing = 2 + 260;
        expect_code(reference_code(0.5, 256, 8), 1'b0, first_spacing, "half scale, 8 bits, first");
        for (int index = 1; index < 5; index++)
            expect_code(reference_code(0.5, 256, 8), 1'b0, 260, $sformatf("half scale, 8 bits, %0d", index));
        check(pulses == 5, $sformatf("%0d pulses in 5 short conversions", pulses));

        long_conversion = 1'b1;
        apply_reset(8);
        pulses = 0;
        expect_code(reference_code(0.5, 1024, 10), 1'b1, 2 + 1028, "half scale, 10 bits, first");
        for (int index = 1; index < 5; index++)
            expect_code(reference_code(0.5, 1024, 10), 1'b1, 1028, $sformatf("half scale, 10 bits, %0d", index));
        check(pulses == 5, $sformatf("%0d pulses in 5 long conversions", pulses));

        // zero input straight after reset
        vin_fraction = 0.0;
        long_conversion = 1'b0;
        apply_reset(8);
        expect_code(0, 1'b0, 262, "zero input after reset");

        // full scale saturates
        vin_fraction = 1.0;
        expect_code(255, 1'b0, 0, "full scale, 8 bits, settling");
        expect_code(255, 1'b0, 260, "full scale, 8 bits");
        repeat (100) @(posedge clock);
        long_conversion = 1'b1;
        expect_code(255, 1'b0, 260, "length change waits for the next conversion");
        expect_code(1023, 1'b1, 1028, "full scale, 10 bits");

        // codes over the range
        long_conversion = 1'b0;
        for (int index = 0; index < 5; index++) begin
            fraction = fractions[index];
            vin_fraction = fraction;
            apply_reset(8);
            expect_code(reference_code(fraction, 256, 8), 1'b0, 262,
                        $sformatf("8 bits at %0.3f", fraction));
            check(fraction > 0.0, "range case without an input");
            check(code >= fraction * 256.0 - 1.0 && code <= fraction * 256.0 + 1.0,
                  $sformatf("8 bits at %0.3f: code %0d more than 1 LSB from ideal", fraction, code));
        end
        long_conversion = 1'b1;
        for (int index = 0; index < 5; index++) begin
            fraction = fractions[index];
            vin_fraction = fraction;
            apply_reset(8);
            expect_code(reference_code(fraction, 1024, 10), 1'b1, 1030,
                        $sformatf("10 bits at %0.3f", fraction));
            check(code >= fraction * 1024.0 - 1.0 && code <= fraction * 1024.0 + 1.0,
                  $sformatf("10 bits at %0.3f: code %0d more than 1 LSB from ideal", fraction, code));
        end

        // length held through reset
        long_conversion = 1'b1;
        vin_fraction = 0.25;
        apply_reset(8);
        expect_code(reference_code(0.25, 1024, 10), 1'b1, 1030, "long held through reset");
        long_conversion = 1'b0;
        apply_reset(8);
        expect_code(reference_code(0.25, 256, 8), 1'b0, 262, "short held through reset");

        // reset in the middle of a conversion
        vin_fraction = 0.5;
        long_conversion = 1'b0;
        apply_reset(8);
        repeat (130) @(posedge clock);
        apply_reset(3);
        count_pulses(261, seen);
        check(seen == 0, $sformatf("%0d code_valid pulses before a whole conversion after reset", seen));
        count_pulses(1, seen);
        check(seen == 1, "no code_valid at the end of the first whole conversion after reset");
        check(code == reference_code(0.5, 256, 8), "wrong code after a reset mid-conversion");

        // integrator reset sequence
        apply_reset(8);
        check(integrator_reset === 1'b1, "integrator_reset low after reset");
        repeat (2) @(posedge clock);
        #1;
        for (int index = 0; index < 4; index++) begin
            check(integrator_reset === 1'b1, $sformatf("integrator_reset low in reset clock %0d", index));
            @(posedge clock);
            #1;
        end
        check(integrator_reset === 1'b0, "integrator_reset high after 4 clocks");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
