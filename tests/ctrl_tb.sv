// abbacap control testbench

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 250.0;
    localparam real VREF = 0.6;
    localparam int CONVERSIONS = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic        range_in = 1'b0;
    logic        comp = 1'b0;
    logic        rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp, valid, pd;
    logic [2:0]  sel;
    logic [6:0]  bh, bl;
    logic [10:0] code;

    // Icarus 13 misreads $isunknown on a concatenation wider than 32 bits, so the
    // outputs are gathered in one vector first.
    wire [37:0] all_outputs = {rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp, sel, bh, bl, code, valid, pd};

    real vin = 0.0;
    real held = 0.0;
    int  failures = 0;
    int  pulses = 0;

    // stimulus: differential input, range, and range change time before k=0
    real  volts [CONVERSIONS];
    logic ranges [CONVERSIONS];
    real  late [CONVERSIONS];

    task automatic stimulus(input int index, input real v, input logic range_bit,
                            input real lead);
        volts[index] = v;
        ranges[index] = range_bit;
        late[index] = lead;
    endtask

    abbacap_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .range_in(range_in), .comp(comp),
        .rst_ca(rst_ca), .rst_wide(rst_wide), .exc(exc), .smp(smp), .rng(rng), .pre(pre),
        .refresh(refresh), .cmp(cmp),
        .sel(sel), .bh(bh), .bl(bl), .code(code), .valid(valid), .pd(pd)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ideal sampler and comparator
    function automatic real pair_volts(input logic [2:0] select);
        case (select)
            3'b100: return VREF;
            3'b010: return VREF / 2;
            3'b001: return VREF / 4;
            default: return 0.0;
        endcase
    endfunction

    function automatic real residue();
        real dac = 0.0;
        for (int i = 0; i < 7; i++) begin
            if (bh[i]) dac += pair_volts(sel) * (2.0 ** i) / 128.0;
            if (bl[i]) dac -= pair_volts(sel) * (2.0 ** i) / 128.0;
        end
        return held + dac;
    endfunction

    always @(negedge smp) held = vin;

    always @(posedge cmp) comp <= (residue() > 0.0);

    // expected word of an ideal SAR
    function automatic logic [10:0] expected_word(input real v, input logic range_bit);
        logic       sign = (v < 0.0);
        real        magnitude = sign ? -v : v;
        logic [1:0] exponent;
        int         mantissa;
        if (magnitude > VREF / 2) exponent = 2;
        else if (magnitude > VREF / 4) exponent = 1;
        else exponent = 0;
        mantissa = $rtoi(magnitude * 128.0 / (VREF / (2.0 ** (2 - exponent))));
        if (mantissa > 127) mantissa = 127;
        return {range_bit, sign, exponent, mantissa[6:0]};
    endfunction

    function automatic logic [2:0] pair_select(input logic [1:0] exponent);
        case (exponent)
            2'd2: return 3'b100;
            2'd1: return 3'b010;
            default: return 3'b001;
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("  FAIL at %t: %s", $time, what);
    endtask

    task automatic check_known();
        if ($isunknown(all_outputs)) fail($sformatf("unknown output %b", all_outputs));
    endtask

    task automatic check_safe();
        check_known();
        if (!(rst_ca && rst_wide && !exc && !smp && !refresh && !cmp && bh == 0 && bl == 0 && sel == 3'b100
              && code == 0 && !valid && pre && !pd))
            fail("outputs not in the safe state during reset");
    endtask

    // front end parked while asleep
    task automatic check_asleep(input logic [10:0] kept);
        check_known();
        if (!(pd && rst_ca && rst_wide && !exc && !smp && !rng && !refresh && !cmp && pre && bh == 0
              && bl == 0 && sel == 3'b100 && !valid && code == kept))
            fail("front end not parked while asleep");
    endtask

    // check one conversion clock by clock
    task automatic convert(input int index, input logic first, input logic [10:0] report,
                           input logic report_due);
        logic [10:0] word = expected_word(volts[index], ranges[index]);
        logic [1:0]  exponent = word[8:7];

        for (int k = 0; k < 16; k++) begin
            @(posedge clk);
            #1;
            check_known();
            if (pd !== 1'b0) fail($sformatf("pd high in k=%0d", k));
            if (rst_ca !== (k <= 1)) fail($sformatf("rst_ca wrong in k=%0d", k));
            if (rst_wide !== (k <= 1)) fail($sformatf("rst_wide wrong in high half of k=%0d", k));
            if (smp !== (k == 4 || k == 5)) fail($sformatf("smp wrong in k=%0d", k));
            if (exc !== (k >= 3)) fail($sformatf("exc wrong in high half of k=%0d", k));
            if (cmp !== 1'b0) fail($sformatf("cmp high in high half of k=%0d", k));
            if (pre !== (first && k <= 1)) fail($sformatf("pre wrong in k=%0d", k));
            if (refresh !== (k >= 7 && k % 2 == 1)) fail($sformatf("refresh wrong in k=%0d", k));
            if (rng !== ranges[index]) fail($sformatf("rng wrong in k=%0d", k));
            if (!$onehot(sel)) fail("sel not one-hot");
            if ((bh & bl) != 0) fail("bh and bl both set");
            if (k <= 6 && (bh != 0 || bl != 0 || sel != 3'b100))
                fail($sformatf("DAC not idle in k=%0d", k));
            if (k == 7 && sel != 3'b100) fail("sel wrong in k=7");
            if (k == 8 && sel != (exponent == 2 ? 3'b100 : 3'b010)) fail("sel wrong in k=8");
            if (k >= 9 && sel != pair_select(exponent))
                fail($sformatf("sel wrong in k=%0d", k));

            if (valid) pulses++;
            if (k == 0 && report_due) begin
                if (valid !== 1'b1) fail("valid missing");
                if (code !== report)
                    fail($sformatf("code 0x%03h, expected 0x%03h", code, report));
            end else if (valid !== 1'b0) begin
                fail($sformatf("valid high in k=%0d", k));
            end

            @(negedge clk);
            #1;
            check_known();
            if (exc !== (k >= 2)) fail($sformatf("exc wrong in low half of k=%0d", k));
            if (rst_wide !== (k == 0)) fail($sformatf("rst_wide wrong in low half of k=%0d", k));
            if (cmp !== (k >= 6)) fail($sformatf("cmp wrong in low half of k=%0d", k));

            // set up the next conversion, some of them just before its k=0 edge
            if (k == 15 && index + 1 < CONVERSIONS) begin
                vin = volts[index + 1];
                if (late[index + 1] > 0.0) #(PERIOD / 2 - 1.0 - late[index + 1]);
                range_in = ranges[index + 1];
            end
        end
    endtask

    initial begin
        logic [10:0] report;

        report = 0;
        stimulus(0, 0.4537, 0, 0.0);
        stimulus(1, -0.4537, 0, 0.0);
        stimulus(2, 0.2011, 0, 0.0);
        stimulus(3, -0.2011, 1, 2.0);
        stimulus(4, 0.0503, 1, 0.0);
        stimulus(5, -0.0503, 0, 2.0);
        stimulus(6, 0.0007, 1, 0.0);
        stimulus(7, -0.5893, 1, 0.0);
        stimulus(8, 0.63, 0, 0.0);
        stimulus(9, 0.3103, 0, 0.0);
        stimulus(10, 0.3103, 0, 0.0);
        stimulus(11, 0.1493, 1, 0.0);
        stimulus(12, 0.1507, 1, 0.0);
        stimulus(13, -0.1507, 0, 0.0);
        stimulus(14, -0.0007, 1, 2.0);
        stimulus(15, 0.2011, 0, 2.0);
        $timeformat(-9, 1, " ns", 10);
        $display("reset");
        range_in = ranges[0];
        vin = volts[0];
        repeat (3) begin
            @(posedge clk);
            #1;
            check_safe();
            @(negedge clk);
            #1;
            check_safe();
        end
        rst_n = 1'b1;

        $display("conversions");
        for (int n = 0; n < CONVERSIONS; n++) begin
            convert(n, n == 0, report, n > 0);
            report = expected_word(volts[n], ranges[n]);
            $display("  conversion %0d: %8.4f V, range %0d, expect 0x%03h", n, volts[n],
                     ranges[n], report);
        end

        // word of the last conversion and its single pulse
        @(posedge clk);
        #1;
        if (!valid || code !== report) fail("last word missing");
        if (valid) pulses++;
        $display("  reported 0x%03h", code);
        if (pulses != CONVERSIONS)
            fail($sformatf("%0d valid pulses for %0d conversions", pulses, CONVERSIONS));

        $display("reset in mid-conversion");
        repeat (8) @(posedge clk);
        #5;
        rst_n = 1'b0;
        #1;
        check_safe();
        @(negedge clk);
        #1;
        check_safe();
        rst_n = 1'b1;
        vin = volts[0];
        range_in = ranges[0];
        convert(0, 1'b1, 11'd0, 1'b0);
        @(posedge clk);
        #1;
        if (!valid || code !== expected_word(volts[0], ranges[0]))
            fail("first word after reset wrong");

        // EN falls in clock 0, so the conversion in progress gives the last word
        // The conversion task has already set up the next input.
        $display("sleep and wake");
        en = 1'b0;
        repeat (15) begin
            @(posedge clk);
            #1;
            if (pd || valid) fail("asleep before the last word");
        end
        @(posedge clk);
        #1;
        report = expected_word(volts[1], ranges[1]);
        if (!valid || !pd || code !== report) fail("last word or PD missing");
        repeat (20) begin
            @(posedge clk);
            #1;
            check_asleep(report);
            @(negedge clk);
            #1;
            check_asleep(report);
        end

        // PD falls on the third edge after EN and the first word follows the warm-up
        vin = volts[2];
        range_in = ranges[2];
        #(PERIOD / 2);
        en = 1'b1;
        for (int edge_number = 1; edge_number <= 39; edge_number++) begin
            @(posedge clk);
            #1;
            check_known();
            if (pd !== (edge_number < 3)) fail($sformatf("pd %b on edge %0d after EN rose", pd, edge_number));
            if (valid !== (edge_number == 39)) fail($sformatf("valid %b on edge %0d after EN rose", valid, edge_number));
        end
        if (code !== expected_word(volts[2], ranges[2])) fail("first word after the wake wrong");

        $display("failures = %0d", failures);
        $finish;
    end

    // guard against a hung run
    initial begin
        #(PERIOD * 16 * (CONVERSIONS + 10));
        $display("  FAIL: timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
