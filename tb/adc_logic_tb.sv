`timescale 1ns / 1ps

module adc_logic_tb;

    localparam real PERIOD_NS = 349.7;

    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       long_conversion = 1'b0;
    logic       second_order = 1'b0;
    logic       decision;
    logic       model_decision;
    logic       pattern_decision = 1'b0;
    logic       integrator_reset;
    logic [11:0] code;
    logic       code_valid;
    logic       code_long;
    logic       code_order;
    logic       stage2_enable;
    real        vin_fraction = 0.5;

    // decision source
    // Patterns are indexed from the first counted clock, and 0 hands the stream back
    // to the modulator.
    localparam int MODEL = 0;
    localparam int ONES = 1;
    localparam int ZEROS = 2;
    localparam int ALTERNATE = 3;   // 1001 repeated, a CoI2 sum of exactly half
    localparam int RANDOM = 4;
    localparam int ALL_BUT_FIRST = 5;
    int  pattern = MODEL;
    real density = 0.5;
    int  random_seed = 7;
    int  pattern_index = 0;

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
        .decision         (model_decision)
    );

    assign decision = (pattern == MODEL) ? model_decision : pattern_decision;

    function automatic logic pattern_bit(int index);
        case (pattern)
            ONES:          return 1'b1;
            ZEROS:         return 1'b0;
            ALTERNATE:     return (index % 4 == 0) || (index % 4 == 3);
            RANDOM:        return ($unsigned($random(random_seed)) / 4294967296.0) < density;
            ALL_BUT_FIRST: return index != 0;
            default:       return 1'b0;
        endcase
    endfunction

    // The pattern's bit leaves with the modulator's decision delay.
    always @(posedge clock) begin
        if (integrator_reset) pattern_index = 0;
        else                  pattern_index++;
        pattern_decision <= #40 pattern_bit(pattern_index);
    end

    // decision record
    // The decimator takes each decision on the falling edge, and so does the record.
    localparam int HISTORY = 2048;
    logic decisions[HISTORY];
    logic resets[HISTORY];
    logic stage2[HISTORY];
    int   negedges = 0;

    always @(negedge clock) begin
        decisions[negedges % HISTORY] = decision;
        resets[negedges % HISTORY]    = integrator_reset;
        stage2[negedges % HISTORY]    = stage2_enable;
        negedges++;
    end

    // stage2_enable timing
    // It may change only on the edge that ends a reset phase, and it is low in reset.
    logic last_stage2 = 1'b0;
    logic last_integrator_reset = 1'b1;
    logic last_reset_n = 1'b0;

    always @(posedge clock) begin
        #1;
        if (!reset_n && stage2_enable !== 1'b0)
            check(0, $sformatf("stage2_enable %b while reset_n is low", stage2_enable));
        if (reset_n && last_reset_n && stage2_enable !== last_stage2
                && !(last_integrator_reset && !integrator_reset))
            check(0, $sformatf("stage2_enable went %b with integrator_reset %b before the edge and %b after it",
                               stage2_enable, last_integrator_reset, integrator_reset));
        last_stage2 = stage2_enable;
        last_integrator_reset = integrator_reset;
        last_reset_n = reset_n;
    end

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

    // recorded reference
    // The last M recorded decisions are the ones counted, the first of them with the
    // weight M - 1 in the second-order sum. The scaled sum is rounded in real numbers.
    int  rounding_cases = 0;

    task automatic check_record(input bit order, input bit long_expected, input string name);
        int  clocks_counted = order ? (long_expected ? 512 : 128) : (long_expected ? 1024 : 256);
        int  bits = order ? (long_expected ? 12 : 10) : (long_expected ? 10 : 8);
        int  full = (1 << bits) - 1;
        int  ones = 0;
        longint weighted = 0;
        int  first = negedges - clocks_counted;
        int  expected;
        int  reset_high = 0;
        int  counted_reset = 0;
        int  stage2_wrong = 0;
        real exact;
        for (int k = 0; k < clocks_counted; k++) begin
            ones += decisions[(first + k) % HISTORY];
            weighted += decisions[(first + k) % HISTORY] * (clocks_counted - 1 - k);
            counted_reset += resets[(first + k) % HISTORY];
            stage2_wrong += (stage2[(first + k) % HISTORY] !== order);
        end
        for (int k = 1; k <= 4; k++) reset_high += resets[(first - k) % HISTORY];
        if (order) begin
            exact = weighted * (2.0 ** bits) / (clocks_counted * (clocks_counted - 1) / 2.0);
            expected = $rtoi($floor(exact + 0.5));
            if (expected != $rtoi($floor(exact)) && expected <= full) rounding_cases++;
        end else begin
            exact = ones;
            expected = ones;
        end
        if (expected > full) expected = full;
        check(code == expected,
              $sformatf("%s: code %0d, expected %0d from the recorded decisions (%0d ones, weighted sum %0d, exact %0.3f)",
                        name, code, expected, ones, weighted, exact));
        check(code_order == order,
              $sformatf("%s: code_order %0b, expected %0b", name, code_order, order));
        check(counted_reset == 0,
              $sformatf("%s: integrator_reset high in %0d of the %0d counted clocks", name, counted_reset, clocks_counted));
        check(reset_high == 4,
              $sformatf("%s: integrator_reset high in %0d of the 4 clocks before counting", name, reset_high));
        check(stage2_wrong == 0,
              $sformatf("%s: stage2_enable not %0b in %0d of the %0d counted clocks", name, order, stage2_wrong, clocks_counted));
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
        expect_conversion(1'b0, long_expected, spacing, name, expected);
    endtask

    // Waits for the next code and checks it against the record in the expected mode,
    // and against an expected code unless that is negative.
    task automatic expect_conversion(input bit order, input bit long_expected,
                                     input int spacing, input string name,
                                     input int expected);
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
        if (expected >= 0)
            check(code == expected,
                  $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check_record(order, long_expected, name);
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

    function automatic int conversion_clocks(input bit order, input bit long_expected);
        return 4 + (order ? (long_expected ? 512 : 128) : (long_expected ? 1024 : 256));
    endfunction

    // Sets the mode pins and the source, resets, and checks a few conversions.
    task automatic run_mode(input bit order, input bit long_expected, input int source,
                            input real level, input int conversions, input string name);
        second_order = order;
        long_conversion = long_expected;
        pattern = source;
        density = level;
        vin_fraction = level;
        apply_reset(8);
        for (int index = 0; index < conversions; index++)
            expect_conversion(order, long_expected,
                              conversion_clocks(order, long_expected) + (index == 0 ? 2 : 0),
                              $sformatf("%s, conversion %0d", name, index), -1);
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

        // second-order codes from the modulator
        for (int index = 0; index < 5; index++) begin
            run_mode(1'b1, 1'b0, MODEL, fractions[index], 2,
                     $sformatf("second order, 10 bits at %0.3f", fractions[index]));
            run_mode(1'b1, 1'b1, MODEL, fractions[index], 2,
                     $sformatf("second order, 12 bits at %0.3f", fractions[index]));
        end

        // half scale, where a floored scaling gives 511 and 2047
        run_mode(1'b1, 1'b0, ALTERNATE, 0.5, 2, "second order, 10 bits, half");
        check(code == 512, $sformatf("second order, 10 bits, half: code %0d, expected 512", code));
        run_mode(1'b1, 1'b1, ALTERNATE, 0.5, 2, "second order, 12 bits, half");
        check(code == 2048, $sformatf("second order, 12 bits, half: code %0d, expected 2048", code));

        // random streams in every mode
        fractions[0] = 0.05;
        fractions[1] = 0.3;
        fractions[2] = 0.5;
        fractions[3] = 0.7;
        fractions[4] = 0.97;
        for (int index = 0; index < 5; index++)
            for (int mode = 0; mode < 4; mode++)
                run_mode(mode[1], mode[0], RANDOM, fractions[index], 3,
                         $sformatf("random at %0.2f, second_order %0d, long_conversion %0d",
                                   fractions[index], mode[1], mode[0]));
        check(rounding_cases > 20,
              $sformatf("only %0d second-order codes where rounding and flooring differ", rounding_cases));

        // ends of the scale in every mode
        for (int mode = 0; mode < 4; mode++) begin
            run_mode(mode[1], mode[0], ONES, 1.0, 2,
                     $sformatf("all ones, second_order %0d, long_conversion %0d", mode[1], mode[0]));
            check(code == (mode == 0 ? 255 : mode == 3 ? 4095 : 1023),
                  $sformatf("all ones, second_order %0d, long_conversion %0d: code %0d is not full scale",
                            mode[1], mode[0], code));
            run_mode(mode[1], mode[0], ZEROS, 0.0, 2,
                     $sformatf("all zeros, second_order %0d, long_conversion %0d", mode[1], mode[0]));
            check(code == 0, $sformatf("all zeros, second_order %0d, long_conversion %0d: code %0d",
                                       mode[1], mode[0], code));
        end
        run_mode(1'b1, 1'b0, ALL_BUT_FIRST, 1.0, 1, "second order, 10 bits, first decision low");
        check(code == 1008, $sformatf("second order, 10 bits, first decision low: code %0d, expected 1008", code));
        run_mode(1'b1, 1'b1, ALL_BUT_FIRST, 1.0, 1, "second order, 12 bits, first decision low");
        check(code == 4080, $sformatf("second order, 12 bits, first decision low: code %0d, expected 4080", code));

        // mode changes in the middle of a conversion
        // The conversion under way keeps its mode, and the next one takes the new pins.
        run_mode(1'b1, 1'b0, MODEL, 0.37, 1, "mode change, start");
        repeat (60) @(negedge clock);
        second_order = 1'b0;
        expect_conversion(1'b1, 1'b0, 132, "second_order falls mid-conversion, under way", -1);
        repeat (100) @(negedge clock);
        second_order = 1'b1;
        long_conversion = 1'b1;
        expect_conversion(1'b0, 1'b0, 260, "both pins change mid-conversion, under way", -1);
        expect_conversion(1'b1, 1'b1, 516, "both pins change mid-conversion, next", -1);
        repeat (300) @(negedge clock);
        second_order = 1'b0;
        expect_conversion(1'b1, 1'b1, 516, "second_order falls in a 12-bit conversion, under way", -1);
        repeat (700) @(negedge clock);
        second_order = 1'b1;
        long_conversion = 1'b0;
        expect_conversion(1'b0, 1'b1, 1028, "both pins change in a long conversion, under way", -1);
        expect_conversion(1'b1, 1'b0, 132, "both pins change in a long conversion, next", -1);

        // mode changes in the reset phase
        // Two synchroniser clocks before the end of the reset phase is the last chance.
        // Each expect_conversion returns in the second clock of the next reset phase.
        @(negedge clock);
        second_order = 1'b0;
        expect_conversion(1'b0, 1'b0, 260, "second_order falls in reset clock 1, taken", -1);
        @(negedge clock);
        @(negedge clock);
        second_order = 1'b1;
        expect_conversion(1'b0, 1'b0, 260, "second_order rises in reset clock 2, kept", -1);
        expect_conversion(1'b1, 1'b0, 132, "second_order rises in reset clock 2, next", -1);
        @(negedge clock);
        long_conversion = 1'b1;
        expect_conversion(1'b1, 1'b1, 516, "long_conversion rises in reset clock 1, taken", -1);
        @(negedge clock);
        @(negedge clock);
        second_order = 1'b0;
        long_conversion = 1'b0;
        expect_conversion(1'b1, 1'b1, 516, "both pins fall in reset clock 2, kept", -1);
        expect_conversion(1'b0, 1'b0, 260, "both pins fall in reset clock 2, next", -1);

        // reset in the middle of a second-order conversion
        run_mode(1'b1, 1'b1, MODEL, 0.77, 1, "second order reset");
        repeat (200) @(negedge clock);
        apply_reset(3);
        expect_conversion(1'b1, 1'b1, 518, "second order after a reset mid-conversion", -1);

        // stage2_enable across a reset phase
        // It keeps the last conversion's mode until the reset phase ends.
        repeat (10) @(negedge clock);
        second_order = 1'b0;
        expect_conversion(1'b1, 1'b1, 516, "stage2_enable, last second-order conversion", -1);
        check(stage2_enable === 1'b1 && integrator_reset === 1'b1,
              $sformatf("stage2_enable %b and integrator_reset %b in the reset phase after a second-order conversion",
                        stage2_enable, integrator_reset));
        while (integrator_reset) @(posedge clock) #1;
        check(stage2_enable === 1'b0,
              $sformatf("stage2_enable %b after the reset phase of a first-order conversion", stage2_enable));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
