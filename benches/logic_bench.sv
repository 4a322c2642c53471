// Self-checking testbench of the converter's logic around its real-number model.

`timescale 1ns / 1ps

module logic_bench;

    localparam real HALF_CYCLE_NS = 31.25;
    localparam real CYCLE_NS      = 62.5;
    localparam real FIRST_EDGE_NS = 30.5;
    localparam real VREF          = 1.0;
    localparam real LSB           = 2.0 * VREF / 64.0;
    localparam real COMMON_MODE   = 0.5;

    localparam int CAL_CYCLES_MAX = 16;       // cal_done within 1 us of reset release
    localparam int FRAME_CYCLES   = 16;

    // CLOCK, RESET AND CONTROLS
    logic       clk = 1'b0, rst_n = 1'b0, test = 1'b0, trim_load = 1'b0;
    logic [5:0] trim_value = 6'd0;
    real        inp = COMMON_MODE, inn = COMMON_MODE;

    initial begin
        #(FIRST_EDGE_NS) clk = 1'b1;
        forever #(HALF_CYCLE_NS) clk = ~clk;
    end

    // CONVERTER
    logic [5:0] code, trim_word;
    logic       valid, cal_done;

    sar_adc_model converter (
        .INP (inp), .INN (inn), .VREF (VREF),
        .clk, .rst_n, .test, .trim_load, .trim_value,
        .code, .valid, .cal_done, .trim_word
    );

    // CHECKS
    integer checks = 0, failures = 0;

    task automatic check(input bit passed, input string what);
        checks = checks + 1;
        if (!passed) begin
            failures = failures + 1;
            $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endtask

    // EXPECTED RESPONSES
    // The calibration keeps the largest magnitude on the winning side whose flip point stays on
    // that side of zero, the way a monotonic trim table answers the logic's search.
    function automatic logic [5:0] expected_trim();
        logic side_p;
        int   magnitude;
        side_p = converter.offset_mv < 0.0;
        magnitude = 0;
        for (int index = 1; index < 32; index++)
            if (side_p ? converter.flip_p_mv[index] < 0.0 : converter.flip_n_mv[index] >= 0.0)
                magnitude = index;
        return {side_p, 5'(magnitude)};
    endfunction

    function automatic real flip_of(input logic [5:0] word);
        return word[5] ? converter.flip_p_mv[word[4:0]] : converter.flip_n_mv[word[4:0]];
    endfunction

    function automatic logic [5:0] ideal_code(input real differential, input real flip_mv);
        real level;
        level = $floor((differential - 1e-3 * flip_mv) / LSB) + 32.0;
        if (level < 0.0) level = 0.0;
        if (level > 63.0) level = 63.0;
        return 6'(integer'(level));
    endfunction

    task automatic apply(input real differential);
        inp = COMMON_MODE + differential / 2.0;
        inn = COMMON_MODE - differential / 2.0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Reset release falls between clock edges, as in the converter decks.
    task automatic release_and_calibrate(input string when);
        real    released;
        integer waited;
        @(negedge clk);
        rst_n = 1'b1;
        released = $realtime;
        waited = 0;
        while (cal_done !== 1'b1 && waited < CAL_CYCLES_MAX) begin
            @(posedge clk);
            waited = waited + 1;
        end
        check(cal_done === 1'b1, $sformatf("%s: cal_done within %0d cycles", when, CAL_CYCLES_MAX));
        check($realtime - released < 1000.0,
              $sformatf("%s: calibration took %.1f ns", when, $realtime - released));
        #1;
        check(trim_word === expected_trim(),
              $sformatf("%s: trim word %b, expected %b", when, trim_word, expected_trim()));
    endtask

    // One conversion of each input, the next input applied at each valid strobe, so that it is
    // in place for the whole tracking phase of the following frame.
    task automatic convert(input real inputs [$], input string what);
        logic [5:0] expected;
        real        flip_mv;
        flip_mv = flip_of(trim_word);
        @(posedge valid);
        foreach (inputs[index]) begin
            apply(inputs[index]);
            expected = ideal_code(inputs[index], flip_mv);
            @(posedge valid);
            #1;
            check(code === expected, $sformatf("%s: %.4f V gave code %0d, expected %0d",
                                               what, inputs[index], code, expected));
        end
    endtask

    // Frames are 16 cycles from strobe to strobe.
    task automatic check_frame_period();
        real first;
        @(posedge valid);
        first = $realtime;
        @(posedge valid);
        check($realtime - first == FRAME_CYCLES * CYCLE_NS,
              $sformatf("frame of %.1f ns", $realtime - first));
    endtask

    // In test mode every cycle gives one decision on all six code bits.
    task automatic check_test_mode(input real flip_mv, input string what);
        apply(1e-3 * (flip_mv + 3.0));
        cycles(6);
        #1;
        check(valid === 1'b1 && code === 6'b111111, $sformatf("%s: 3 mV above the flip point", what));
        apply(1e-3 * (flip_mv - 3.0));
        cycles(6);
        #1;
        check(valid === 1'b1 && code === 6'b000000, $sformatf("%s: 3 mV below the flip point", what));
    endtask

    // SEQUENCE
    real centres [$], over_range [$], after_load [$], after_reset [$];
    logic [5:0] calibrated, loaded;

    initial begin
        for (int level = 0; level < 64; level++)
            centres.push_back((level - 31.5) * LSB);
        over_range.push_back(1.3);
        over_range.push_back(-1.3);
        over_range.push_back(2.0 * VREF);
        over_range.push_back(-2.0 * VREF);
        after_reset.push_back(centres[0]);
        after_reset.push_back(centres[33]);
        after_reset.push_back(centres[63]);

        #(620.0);
        release_and_calibrate("power-up");
        calibrated = trim_word;

        check_frame_period();
        convert(centres, "code centre");
        convert(over_range, "over range");

        // test mode with the calibrated trim, then with a loaded word on the other side
        @(negedge clk);
        test = 1'b1;
        check_test_mode(flip_of(calibrated), "test mode, calibrated trim");

        loaded = {~calibrated[5], 5'd6};
        @(negedge clk);
        trim_value = loaded;
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        check(trim_word === loaded, $sformatf("trim_load: trim word %b, expected %b", trim_word, loaded));
        check_test_mode(flip_of(loaded), "test mode, loaded trim");

        // code centres moved by the loaded flip point, so each keeps half an LSB of margin
        @(negedge clk);
        test = 1'b0;
        foreach (centres[index])
            if (index % 9 == 4)
                after_load.push_back(centres[index] + 1e-3 * flip_of(loaded));
        convert(after_load, "after trim_load");

        // reset in the middle of a conversion, then a fresh calibration
        @(negedge valid);
        cycles(10);
        #5 rst_n = 1'b0;
        #1;
        check(valid === 1'b0 && cal_done === 1'b0 && code === 6'd0 && trim_word === 6'd0,
              $sformatf("outputs in reset: valid %b cal_done %b code %b trim_word %b",
                        valid, cal_done, code, trim_word));
        cycles(3);
        release_and_calibrate("reset during a conversion");
        check(trim_word === calibrated, "the same trim word after the second calibration");
        convert(after_reset, "after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bounded by simulated time, so that a hung sequence ends as a failure.
    initial begin
        #(250000.0);
        $fatal(1, "the sequence did not finish after %0d checks", checks);
    end

endmodule
