// abbacap reset test

`timescale 1ps / 1ps

module reset_tb;

    localparam longint PERIOD_PS = 250000;
    localparam longint STEP = 1;
    localparam longint RISE_PS = PERIOD_PS / 2;
    localparam int  EPISODES = 64;

    // A wake takes EN on its third rising edge and opens the first reset six edges
    // later. The warm-up conversion comes first and gives no word.
    localparam int  TAKEN_EDGES = 3;
    localparam int  START_EDGES = 7;
    localparam int  WAKE_VALID_EDGES = 39;

    `include "cases.svh"

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en = 1'b1;
    logic        range_in = 1'b0;
    real         dcap_pf = 0.0;
    logic        comp;
    logic        rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp, valid, pd;
    logic [2:0]  sel;
    logic [6:0]  bh, bl;
    logic [10:0] code;

    int          failures = 0;
    int          unknown_outputs = 0;
    int          words_checked = 0;
    int          seed = 11;
    bit          armed = 1'b0;

    // state of the episode under way
    int          current = 0;
    longint      release_time = 0;
    bit          early_start = 1'b0;
    bit          released = 1'b0;
    int          edges = 0;
    int          last_valid_edge = 0;
    int          valids = 0;
    bit          asleep_release = 1'b0;
    bit          woken = 1'b0;
    int          wake_edges = 0;

    abbacap_ctrl control (
        .clk(clk), .rst_n(rst_n), .en(en), .range_in(range_in), .comp(comp),
        .rst_ca(rst_ca), .rst_wide(rst_wide), .exc(exc), .smp(smp), .rng(rng), .pre(pre),
        .refresh(refresh), .cmp(cmp), .sel(sel), .bh(bh), .bl(bl), .code(code), .valid(valid),
        .pd(pd)
    );

    abbacap_frontend #(
        .OTA_GAIN(1.0e12), .TAU_NS(1.0e-3), .OUTPUT_OFFSET_V(0.0), .NOISE_V(0.0),
        .COMPARATOR_OFFSET_V(0.0),
        .STEP_FULL_V(0.6 / 128.0), .STEP_HALF_V(0.3 / 128.0), .STEP_QUARTER_V(0.15 / 128.0)
    ) frontend (
        .dcap_pf(dcap_pf), .rst_ca(rst_ca), .exc(exc), .smp(smp), .rng(rng), .cmp(cmp),
        .sel(sel), .bh(bh), .bl(bl), .comp(comp)
    );

    always #(PERIOD_PS / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("  FAIL at %t: %s", $time, what);
    endtask

    // count every output port that holds X or Z
    task automatic count_unknown(input string when);
        int found;
        found = $isunknown(rst_ca) + $isunknown(rst_wide) + $isunknown(exc) + $isunknown(smp)
              + $isunknown(rng) + $isunknown(pre) + $isunknown(refresh) + $isunknown(cmp)
              + $isunknown(sel) + $isunknown(bh) + $isunknown(bl) + $isunknown(code)
              + $isunknown(valid) + $isunknown(pd);
        if (found > 0) begin
            if (unknown_outputs < 30)
                $display("  UNKNOWN at %t %0s: rst_ca %b rst_wide %b exc %b smp %b rng %b pre %b refresh %b cmp %b sel %b bh %b bl %b code %b valid %b pd %b",
                         $time, when, rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp, sel, bh, bl, code, valid, pd);
            unknown_outputs += found;
        end
    endtask

    task automatic check_safe(input string when);
        if (!(rst_ca === 1'b1 && rst_wide === 1'b1 && exc === 1'b0 && smp === 1'b0 && refresh === 1'b0
              && cmp === 1'b0 && bh === 7'd0 && bl === 7'd0 && sel === 3'b100 && code === 11'd0
              && valid === 1'b0 && pre === 1'b1 && rng === 1'b0))
            fail($sformatf("outputs not in the reset state %0s", when));
    endtask

    // RST_N sets PD from the EN pin
    task automatic check_reset(input string when);
        check_safe(when);
        if (pd !== !en) fail($sformatf("PD %b with EN %b %0s", pd, en, when));
    endtask

    function automatic int pick(input int range_size);
        return $unsigned($random(seed)) % range_size;
    endfunction

    // edge of the first word after the release, -1 while asleep
    function automatic int first_valid_edge();
        if (asleep_release) return woken ? wake_edges + WAKE_VALID_EDGES : -1;
        return early_start ? 16 : 17;
    endfunction

    // times in picoseconds
    function automatic longint rising_after(input longint time_ps, input bit inclusive);
        longint offset;
        offset = (time_ps - RISE_PS) % PERIOD_PS;
        if (offset == 0) return inclusive ? time_ps : time_ps + PERIOD_PS;
        return time_ps + PERIOD_PS - offset;
    endfunction

    task automatic wait_until(input longint time_ps);
        #(time_ps - $time);
    endtask

    // offset from a rising edge to one of eight phases
    // Phases 0 and 3 land exactly on an edge, 1, 2, 4 and 5 one picosecond beside it.
    function automatic longint phase_offset(input int phase);
        case (phase)
            0: return 0;
            1: return 1;
            2: return PERIOD_PS / 2 - 1;
            3: return PERIOD_PS / 2;
            4: return PERIOD_PS / 2 + 1;
            5: return PERIOD_PS - 1;
            6: return 1 + pick(PERIOD_PS / 2 - 2);
            default: return PERIOD_PS / 2 + 1 + pick(PERIOD_PS / 2 - 2);
        endcase
    endfunction

    function automatic string phase_name(input int phase);
        case (phase)
            0: return "at a rising edge";
            1: return "1 ps after a rising edge";
            2: return "1 ps before a falling edge";
            3: return "at a falling edge";
            4: return "1 ps after a falling edge";
            5: return "1 ps before a rising edge";
            6: return "in a high half";
            default: return "in a low half";
        endcase
    endfunction

    // sample the outputs between edges, and hold the reset state while asserted
    initial begin : sampler
        #(PERIOD_PS / 40);
        forever begin
            if (armed) count_unknown("between edges");
            if (armed && rst_n === 1'b0) check_reset("while reset is held");
            if (armed && rst_n === 1'b1 && pd === 1'b1) check_safe("while asleep");
            #(PERIOD_PS / 20);
        end
    end

    always @(clk) begin
        #(STEP);
        if (armed) count_unknown(clk ? "after a rising edge" : "after a falling edge");
    end

    // check conversions after each release
    // A release exactly on a rising edge races that edge. The counter shows whether
    // the conversion started there, and the expected edges follow it.
    always @(posedge clk) begin : resume_checker
        #(STEP);
        if (released && rst_n === 1'b1 && $time - STEP > release_time) begin
            edges++;
            if (pd !== (asleep_release && !(woken && edges >= wake_edges + TAKEN_EDGES)))
                fail($sformatf("PD %b %0d edges after the release", pd, edges));
            if (valid === 1'b1) begin
                if (valids == 0 && edges != first_valid_edge())
                    fail($sformatf("first VALID %0d edges after the release", edges));
                if (valids > 0 && edges - last_valid_edge != 16)
                    fail($sformatf("VALID %0d edges after the previous one", edges - last_valid_edge));
                if (code !== words[current])
                    fail($sformatf("word 0x%03h after the release, expected 0x%03h", code, words[current]));
                last_valid_edge = edges;
                valids++;
                words_checked++;
            end else begin
                if (valids == 0 && edges == first_valid_edge())
                    fail("no VALID where the first word is due");
                if (valids > 0 && edges - last_valid_edge > 16)
                    fail("VALID missing");
                if (valids == 0 && code !== 11'd0)
                    fail($sformatf("word 0x%03h before the first VALID", code));
            end
        end
    end

    // release and note whether the conversion started at that very edge
    task automatic release_reset();
        release_time = $time;
        edges = 0;
        valids = 0;
        asleep_release = !en;
        woken = 1'b0;
        early_start = 1'b0;
        released = 1'b1;
        rst_n = 1'b1;
        #(STEP);
        count_unknown("after a release");
        early_start = (control.count === 4'd0);
    endtask

    // raise EN in the middle of a half after some clocks asleep, and return the edge
    // that starts the warm-up conversion
    task automatic wake(output longint first_rising);
        longint wake_time;
        wake_time = rising_after($time, 1'b0) + (3 + pick(20)) * PERIOD_PS + (pick(2) ? PERIOD_PS / 4 : 3 * PERIOD_PS / 4);
        wait_until(wake_time);
        wake_edges = edges;
        woken = 1'b1;
        en = 1'b1;
        first_rising = rising_after(wake_time, 1'b0) + (START_EDGES - 1) * PERIOD_PS;
    endtask

    // assert RST_N with EN at a level, and check the reset state at once
    task automatic assert_reset(input logic en_level, input string when);
        released = 1'b0;
        rst_n = 1'b0;
        en = en_level;
        #(STEP);
        count_unknown(when);
        check_reset(when);
    endtask

    initial begin
        int     target;
        int     conversions;
        int     assert_phase;
        int     release_phase;
        longint first_rising;
        longint assert_time;
        int     reached [16][2];

        $timeformat(-9, 3, " ns", 14);
        read_cases();
        foreach (reached[n, half]) reached[n][half] = 0;

        // assert from power-up
        $display("power-up reset");
        current = pick(count);
        dcap_pf = dcaps[current];
        range_in = ranges[current];
        #10000;
        rst_n = 1'b0;
        armed = 1'b1;
        #(STEP);
        count_unknown("after the first assertion");
        check_safe("after the first assertion");
        release_phase = pick(8);
        wait_until(rising_after($time, 1'b0) + 2 * PERIOD_PS + phase_offset(release_phase));

        for (int episode = 0; episode < EPISODES; episode++) begin
            release_reset();

            // After a release with EN low, wake first. The warm-up conversion gives no word.
            target = episode % 16;
            conversions = episode % 3;
            assert_phase = 2 * (episode / 16) + episode % 2;
            if (asleep_release) begin
                wake(first_rising);
                first_rising += 16 * PERIOD_PS;
            end else begin
                first_rising = rising_after(release_time, early_start);
            end

            // assert in a chosen clock and phase of a later conversion, with EN low in every fourth
            assert_time = first_rising + (16 * conversions + target) * PERIOD_PS + phase_offset(assert_phase);
            wait_until(assert_time);
            reached[target][(assert_phase >= 3 && assert_phase != 6) ? 1 : 0]++;
            $display("  reset %2d: asserted in clock %2d of conversion %0d, %0s (release %0s%0s), %0d words checked",
                     episode, target, conversions, phase_name(assert_phase), phase_name(release_phase),
                     asleep_release ? " with EN low" : "", valids);
            if (valids != conversions)
                fail($sformatf("%0d words before the assertion, expected %0d", valids, conversions));
            assert_reset(episode % 4 != 2, "after an assertion");

            // next input, then hold and release
            current = pick(count);
            dcap_pf = dcaps[current];
            range_in = ranges[current];
            release_phase = pick(8);
            wait_until(rising_after(assert_time, 1'b0) + pick(3) * PERIOD_PS + phase_offset(release_phase));
        end

        // last release and two conversions
        release_reset();
        #(34 * PERIOD_PS);
        if (valids != 2) fail($sformatf("%0d words after the last release, expected 2", valids));

        // assert with EN low, then twice while asleep, the second time with EN high
        $display("  reset while converting with EN low, then while asleep with EN low and high");
        for (int step = 0; step < 3; step++) begin
            wait_until(rising_after($time, 1'b0) + pick(16) * PERIOD_PS + phase_offset(pick(8)));
            assert_reset(step == 2, "after an assertion with EN at a level");
            wait_until(rising_after($time, 1'b0) + pick(3) * PERIOD_PS + phase_offset(pick(8)));
            release_reset();
            #(20 * PERIOD_PS);
            if (step < 2 && valids != 0) fail($sformatf("%0d words while asleep", valids));
        end
        #(14 * PERIOD_PS);
        if (valids != 2) fail($sformatf("%0d words after a release with EN high, expected 2", valids));

        foreach (reached[n, half])
            if (reached[n][half] == 0) fail($sformatf("no assertion in the %0s half of clock %0d", half ? "low" : "high", n));
        $display("%0d assertions, %0d words checked after releases", EPISODES + 1, words_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
