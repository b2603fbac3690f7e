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

    // EN timing in rising edges, the first edge after an EN change being edge 1
    // EN acts on its third edge (two synchroniser flops, then PD). The first reset
    // opens after the bias has had WAKE_CLOCKS clocks, and the first word follows the
    // warm-up conversion and its own.
    localparam int WAKE_CLOCKS = 4;
    localparam int TAKEN_EDGES = 3;
    localparam int OPEN_EDGES = TAKEN_EDGES + WAKE_CLOCKS + 2;
    localparam int FIRST_VALID_EDGES = TAKEN_EDGES + WAKE_CLOCKS + 32;
    localparam int MAX_WAIT_EDGES = 80;

    bit          en_cases = 1'b0;
    int          edges = 0;
    int          valid_edges [$];
    logic [10:0] valid_codes [$];
    int          pd_rise_edge = -1;
    int          pd_fall_edge = -1;
    int          pre_fall_edge = -1;
    int          open_edge = -1;
    logic        last_pd = 1'b0;
    logic        last_pre = 1'b1;
    logic        last_reset = 1'b1;
    logic        last_valid = 1'b0;
    logic [10:0] kept_code = 11'd0;
    bit          reset_seen = 1'b0;
    int          measured_fall = -1;
    int          measured_open = -1;
    int          measured_valid = -1;

    // every control and word output of the model
    wire [36:0] controls = {dut.rst_ca, dut.rst_wide, dut.exc, dut.smp, dut.rng, dut.pre, dut.refresh,
                            dut.cmp, dut.sel, dut.bh, dut.bl, pd};

    // check the outputs, and that the analog front end is parked while asleep
    task automatic check_outputs(input string when);
        if ($isunknown(controls) || $isunknown(code) || $isunknown(valid))
            fail($sformatf("unknown output %0s: controls %b code %b valid %b", when, controls, code, valid));
        if (pd === 1'b1 && !(dut.rst_ca === 1'b1 && dut.rst_wide === 1'b1 && dut.rng === 1'b0
                             && dut.exc === 1'b0 && dut.smp === 1'b0 && dut.refresh === 1'b0
                             && dut.cmp === 1'b0 && dut.pre === 1'b1 && dut.sel === 3'b100
                             && dut.bh === 7'd0 && dut.bl === 7'd0))
            fail($sformatf("front end not parked while asleep %0s: controls %b", when, controls));
    endtask

    always @(negedge rst_n) reset_seen = 1'b1;

    // count edges and note VALID, PD, PRE and the reset opening after each
    always @(posedge clk) begin : en_monitor
        #1;
        if (en_cases) begin
            edges++;
            check_outputs("after a rising edge");
            if (valid === 1'b1) begin
                valid_edges.push_back(edges);
                valid_codes.push_back(code);
                if (last_valid === 1'b1) fail("VALID high for two clocks");
            end else if (code !== kept_code && !reset_seen) begin
                fail($sformatf("CODE changed to 0x%03h without VALID", code));
            end
            if (pd === 1'b1 && last_pd === 1'b0) pd_rise_edge = edges;
            if (pd === 1'b0 && last_pd === 1'b1) pd_fall_edge = edges;
            if (dut.pre === 1'b0 && last_pre === 1'b1 && pre_fall_edge < 0) pre_fall_edge = edges;
            if (dut.rst_ca === 1'b0 && last_reset === 1'b1 && open_edge < 0) open_edge = edges;
            last_pd = pd;
            last_pre = dut.pre;
            last_reset = dut.rst_ca;
            last_valid = valid;
            kept_code = code;
            reset_seen = 1'b0;
        end
    end

    always @(negedge clk) begin
        #1;
        if (en_cases) check_outputs("after a falling edge");
    end

    // wait for the edges given, then 2 ns more, past the monitor
    task automatic wait_edges(input int number);
        repeat (number) @(posedge clk);
        #2;
    endtask

    task automatic wait_until_edge(input int target);
        while (edges < target) wait_edges(1);
    endtask

    // wait for a word, which starts clock 0 of the next conversion
    task automatic wait_valid(output bit found);
        found = 1'b0;
        for (int n = 0; n < MAX_WAIT_EDGES && !found; n++) begin
            wait_edges(1);
            found = (valid === 1'b1);
        end
        if (!found) fail("no VALID while converting");
    endtask

    task automatic set_input(input int index);
        dcap_pf = dcaps[index];
        range_in = ranges[index];
    endtask

    function automatic real half_offset(input bit low_half);
        return low_half ? 0.75 * PERIOD : 0.25 * PERIOD;
    endfunction

    // first delivering edge that a fall of EN after edge fall_edge still reaches
    function automatic int last_word_edge(input int fall_edge, input int first_word_edge);
        int word_edge = first_word_edge;
        while (word_edge < fall_edge + TAKEN_EDGES) word_edge += 16;
        return word_edge;
    endfunction

    function automatic string half_name(input bit low_half);
        return low_half ? "low" : "high";
    endfunction

    task automatic clear_events();
        valid_edges.delete();
        valid_codes.delete();
        pd_rise_edge = -1;
        pd_fall_edge = -1;
        pre_fall_edge = -1;
        open_edge = -1;
    endtask

    // check the words since clear_events, each at its edge
    task automatic check_words(input string what, input int first_edge, input int number,
                               input logic [10:0] first_word, input logic [10:0] later_word);
        if (valid_edges.size() != number) begin
            fail($sformatf("%0s: %0d words, expected %0d", what, valid_edges.size(), number));
            return;
        end
        for (int n = 0; n < number; n++) begin
            if (valid_edges[n] != first_edge + 16 * n)
                fail($sformatf("%0s: word %0d on edge %0d, expected %0d", what, n, valid_edges[n],
                               first_edge + 16 * n));
            if (valid_codes[n] !== (n == 0 ? first_word : later_word))
                fail($sformatf("%0s: word %0d is 0x%03h, expected 0x%03h", what, n, valid_codes[n],
                               n == 0 ? first_word : later_word));
        end
    endtask

    // Drop EN in one clock of a conversion that converts now_case, while the next
    // input waits. The macro must deliver the word of the conversion in progress, or
    // of the next one when the fall comes too late to be taken, and sleep on that edge.
    task automatic fall_in_clock(input int clock, input bit low_half, input int now_case, input int next_case);
        bit          found;
        int          start;
        int          fall_edge;
        int          word_edge;

        wait_valid(found);
        wait_edges(8);
        set_input(now_case);
        wait_valid(found);
        start = edges;
        clear_events();
        for (int k = 0; k < 16; k++) begin
            if (k > 0) wait_edges(1);
            if (k == 8) set_input(next_case);
            if (k == clock) begin
                #(half_offset(low_half) - 2.0);
                en = 1'b0;
                fall_edge = edges;
            end
        end

        word_edge = last_word_edge(fall_edge, start + 16);
        wait_until_edge(word_edge + 3);
        check_words($sformatf("EN fell in clock %0d", clock), start + 16, 1 + (word_edge - start - 16) / 16,
                    words[now_case], words[next_case]);
        if (pd_rise_edge != word_edge)
            fail($sformatf("EN fell in clock %0d: PD rose on edge %0d, expected %0d", clock, pd_rise_edge, word_edge));
        $display("  EN fell in the %-4s half of clock %2d: last word 0x%03h and PD %0d edges later", half_name(low_half),
                 clock, valid_codes.size() > 0 ? valid_codes[valid_codes.size() - 1] : 11'h7ff,
                 pd_rise_edge - fall_edge);
    endtask

    // Raise EN while asleep and keep it high for high_clocks clocks (0 for good).
    // Every word converts case_index, the first one FIRST_VALID_EDGES after the rise.
    task automatic wake(input int case_index, input bit low_half, input int high_clocks, input string what);
        int rise_edge;
        int word_edge;
        int number;

        if (pd !== 1'b1) fail($sformatf("%0s: not asleep before the wake", what));
        set_input(case_index);
        clear_events();
        @(posedge clk);
        #(half_offset(low_half));
        en = 1'b1;
        rise_edge = edges;
        if (high_clocks > 0) begin
            repeat (high_clocks) @(posedge clk);
            #(half_offset(low_half));
            en = 1'b0;
            word_edge = last_word_edge(rise_edge + high_clocks, rise_edge + FIRST_VALID_EDGES);
            number = 1 + (word_edge - rise_edge - FIRST_VALID_EDGES) / 16;
            wait_until_edge(word_edge + 4);
            if (pd_rise_edge != word_edge)
                fail($sformatf("%0s: PD rose on edge %0d, expected %0d", what, pd_rise_edge, word_edge));
        end else begin
            number = 2;
            wait_until_edge(rise_edge + FIRST_VALID_EDGES + 20);
            if (pd !== 1'b0) fail($sformatf("%0s: asleep with EN high", what));
        end

        check_words(what, rise_edge + FIRST_VALID_EDGES, number, words[case_index], words[case_index]);
        if (pd_fall_edge - rise_edge != TAKEN_EDGES)
            fail($sformatf("%0s: PD fell %0d edges after EN rose", what, pd_fall_edge - rise_edge));
        if (pre_fall_edge - rise_edge != OPEN_EDGES || open_edge - rise_edge != OPEN_EDGES)
            fail($sformatf("%0s: PRE fell %0d and the reset opened %0d edges after EN rose", what,
                           pre_fall_edge - rise_edge, open_edge - rise_edge));
        $display("  %0s: PD fell %0d, reset opened %0d, first VALID %0d edges after EN rose, %0d words",
                 what, pd_fall_edge - rise_edge, open_edge - rise_edge,
                 valid_edges.size() > 0 ? valid_edges[0] - rise_edge : -1, valid_edges.size());
        if (measured_valid < 0) begin
            measured_fall = pd_fall_edge - rise_edge;
            measured_open = open_edge - rise_edge;
            measured_valid = valid_edges.size() > 0 ? valid_edges[0] - rise_edge : -1;
        end
    endtask

    // stay asleep for some clocks, with no word and CODE kept
    task automatic stay_asleep(input int clocks, input string what);
        clear_events();
        wait_edges(clocks);
        if (pd !== 1'b1) fail($sformatf("%0s: awake with EN low", what));
        if (valid_edges.size() != 0) fail($sformatf("%0s: VALID while asleep", what));
    endtask

    // Stop the clock low until restart_clock. The clock's own process keeps its
    // schedule, so the clock restarts on its grid when released in a low half.
    task automatic stop_clock();
        @(negedge clk);
        #1;
        force clk = 1'b0;
    endtask

    task automatic restart_clock();
        real phase = $realtime - PERIOD * $floor($realtime / PERIOD);
        #((phase < 0.25 * PERIOD ? 0.25 * PERIOD : 1.25 * PERIOD) - phase);
        release clk;
    endtask

    // check outputs with no clock running, and that CODE was cleared
    task automatic check_without_clock(input logic pd_expected, input string what);
        check_outputs(what);
        if (pd !== pd_expected) fail($sformatf("PD %b %0s", pd, what));
        if (code !== 11'd0 || valid !== 1'b0) fail($sformatf("word not cleared %0s", what));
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

    task automatic run_en_cases();
        int rise_edge;

        $display("EN cases");
        en_cases = 1'b1;
        kept_code = code;
        last_pd = pd;

        // a fall in each clock and half of a conversion, then a wake
        for (int clock = 0; clock < 16; clock++) begin
            for (int low_half = 0; low_half < 2; low_half++) begin
                fall_in_clock(clock, low_half, (5 * clock + 3 * low_half + 1) % count,
                              (5 * clock + 3 * low_half + 2) % count);
                stay_asleep(2 + clock % 5, "after the fall");
                wake((5 * clock + 3 * low_half + 2) % count, !low_half, 0,
                     $sformatf("wake after a fall in clock %0d", clock));
            end
        end

        // EN high for 2 to 37 clocks: a fall in the bias wait, in the warm-up and
        // in the first conversion, then just too late for the first word
        fall_in_clock(3, 1'b0, 0, 1);
        for (int high_clocks = 2; high_clocks <= 37; high_clocks++) begin
            wake((7 * high_clocks) % count, high_clocks % 2, high_clocks,
                 $sformatf("EN high for %0d clocks", high_clocks));
            stay_asleep(3 + high_clocks % 4, "after the pulse");
        end

        // two-clock pulses in both ranges
        for (int pulse = 0; pulse < 12; pulse++)
            wake((11 * pulse + 4) % count, pulse % 2, 2, $sformatf("pulse %0d of two clocks", pulse));

        // RST_N with EN low while asleep, and no clock
        $display("  RST_N while asleep with EN low and the clock stopped");
        stop_clock();
        rst_n = 1'b0;
        #1;
        check_without_clock(1'b1, "in reset while asleep");
        #(10 * PERIOD);
        rst_n = 1'b1;
        #(10 * PERIOD);
        check_without_clock(1'b1, "after the release while asleep");
        restart_clock();
        stay_asleep(40, "after RST_N with EN low");
        wake(5, 1'b0, 0, "wake after RST_N while asleep");

        // RST_N with EN low while converting, and no clock
        $display("  RST_N while converting with EN low and the clock stopped");
        wait_edges(21);
        stop_clock();
        en = 1'b0;
        rst_n = 1'b0;
        #1;
        check_without_clock(1'b1, "in reset with EN low");
        #(10 * PERIOD);
        rst_n = 1'b1;
        #(10 * PERIOD);
        check_without_clock(1'b1, "after the release with EN low");
        restart_clock();
        stay_asleep(40, "after RST_N with EN low while converting");
        wake(9, 1'b1, 2, "pulse after RST_N while converting");

        // RST_N with EN high while asleep: conversions start at once
        $display("  RST_N while asleep with EN high");
        for (int stopped = 0; stopped < 2; stopped++) begin
            set_input(12 + stopped);
            stay_asleep(5, "before RST_N with EN high");
            @(negedge clk);
            #(PERIOD / 4);
            if (stopped) stop_clock();
            clear_events();
            en = 1'b1;
            rst_n = 1'b0;
            #1;
            check_without_clock(1'b0, "in reset with EN high");
            #(PERIOD);
            if (stopped) begin
                rst_n = 1'b1;
                restart_clock();
            end else begin
                @(negedge clk);
                rst_n = 1'b1;
            end
            rise_edge = edges;
            wait_until_edge(rise_edge + 16 + 20);
            check_words(stopped ? "RST_N with EN high and the clock stopped" : "RST_N with EN high",
                        rise_edge + 17, 2, words[12 + stopped], words[12 + stopped]);
            if (pd_rise_edge != -1 || pd !== 1'b0) fail("PD high after RST_N with EN high");
            if (pre_fall_edge - rise_edge != 3)
                fail($sformatf("PRE fell %0d edges after RST_N with EN high", pre_fall_edge - rise_edge));
            $display("  RST_N with EN high%0s: first VALID %0d edges after the release",
                     stopped ? " and the clock stopped" : "",
                     valid_edges.size() > 0 ? valid_edges[0] - rise_edge : -1);
            fall_in_clock(2, stopped, 6, 7);
        end

        en_cases = 1'b0;
        $display("EN timing in rising edges after the EN edge: PD falls on %0d, the reset opens on %0d, first VALID on %0d",
                 measured_fall, measured_open, measured_valid);
        $display("EN fall: PD rises on the edge that delivers the last word");
    endtask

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

        run_en_cases();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
