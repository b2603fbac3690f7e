// abbacap logic bench

`timescale 1ns / 1ps

module logic_tb;

    `include "abbacap_harness.svh"
    `include "cases.svh"

    localparam real CONVERSION = 16 * PERIOD;
    localparam real FIRST_START = 875.0;
    localparam real DCAP_LEAD = 1500.0;

    int          failures = 0;
    int          reported = 0;
    bit          done = 1'b0;

    // Noise, offset and settling are off and the DAC steps are exact, so each
    // word is the ideal quantiser's.
    abbacap_model #(
        .OTA_GAIN(1.0e12), .TAU_NS(1.0e-3), .OUTPUT_OFFSET_V(0.0), .NOISE_V(0.0),
        .COMPARATOR_OFFSET_V(0.0),
        .STEP_FULL_V(0.6 / 128.0), .STEP_HALF_V(0.3 / 128.0), .STEP_QUARTER_V(0.15 / 128.0)
    ) dut (.*);

    function automatic real start_time(input int index);
        return FIRST_START + index * CONVERSION;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("  FAIL at %t: %s", $time, what);
    endtask

    // stimulus: input after the previous sample, range at its own lead
    initial begin : input_stimulus
        wait (count > 0);
        for (int n = 1; n < count; n++) begin
            #(start_time(n) - DCAP_LEAD - $realtime);
            dcap_pf = dcaps[n];
        end
    end

    initial begin : range_stimulus
        wait (count > 0);
        for (int n = 1; n < count; n++) begin
            #(start_time(n) - leads[n] - $realtime);
            range_in = ranges[n];
        end
    end

    // check VALID and CODE after every rising edge
    initial begin : word_checker
        int          clocks;
        logic [10:0] last_code;

        clocks = 0;
        wait (rst_n);
        @(posedge clk);
        #1;
        last_code = code;
        forever begin
            @(posedge clk);
            #1;
            if (done) break;
            clocks++;
            if ($isunknown(code) || $isunknown(valid)) fail($sformatf("unknown word %b or valid %b", code, valid));
            if (valid) begin
                if (reported == 0 && $realtime - 1.0 != start_time(1))
                    fail($sformatf("first VALID at %t, expected at %t", $realtime - 1.0, start_time(1)));
                if (reported > 0 && clocks != 16)
                    fail($sformatf("VALID after %0d clocks", clocks));
                if (reported >= count) begin
                    fail("VALID with no conversion pending");
                end else begin
                    $display("  conversion %2d: %9.5f V, %0s, expect 0x%03h, got 0x%03h", reported,
                             volts[reported], ranges[reported] ? "coarse" : "fine  ", words[reported], code);
                    if (code !== words[reported])
                        fail($sformatf("conversion %0d gave 0x%03h, expected 0x%03h", reported, code, words[reported]));
                end
                reported++;
                clocks = 0;
            end else if (code !== last_code) begin
                fail($sformatf("CODE changed to 0x%03h without VALID", code));
            end
            last_code = code;
        end
    end

    initial begin
        $timeformat(-9, 3, " ns", 12);
        read_cases();
        $display("%0d conversions", count);

        // reset, released on a falling edge
        range_in = ranges[0];
        dcap_pf = dcaps[0];
        #(FIRST_START - PERIOD / 2);
        rst_n = 1'b1;

        // run every conversion up to the edge that reports the last word
        #(start_time(count) - $realtime + PERIOD / 2);
        done = 1'b1;
        #PERIOD;
        if (reported != count)
            fail($sformatf("%0d words reported for %0d conversions", reported, count));
        $display("%0d words checked", reported);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
