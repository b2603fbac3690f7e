// abbacap conversion control

`timescale 1ns / 1ps

module abbacap_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        range_in,
    input  logic        comp,
    output logic        rst_ca,
    output logic        rst_wide,
    output logic        exc,
    output logic        smp,
    output logic        rng,
    output logic        pre,
    output logic        refresh,
    output logic        cmp,
    output logic [2:0]  sel,
    output logic [6:0]  bh,
    output logic [6:0]  bl,
    output logic [10:0] code,
    output logic        valid,
    output logic        pd
);

    localparam logic [2:0] SEL_REF = 3'b100;
    localparam logic [2:0] SEL_HALF = 3'b010;
    localparam logic [2:0] SEL_QUARTER = 3'b001;

    // clocks for the bias to settle after PD falls, before the first reset
    localparam int WAKE_CLOCKS = 4;

    logic [3:0] count;
    logic       converting;
    logic       sign;
    logic [1:0] exponent;
    logic [6:0] trial;
    logic [6:0] bits;
    logic       excite_window;
    logic       excite_late;
    logic       reset_late;
    logic       strobe_window;

    logic       en_reset;
    logic       en_meta;
    logic       en_sync;
    logic       pd_flipped;
    logic       pd_next;
    logic [2:0] wake_count;
    logic       warmup;
    logic       hold;
    logic       deliver;
    logic       sleep_now;

    logic [3:0] count_next;
    logic       sign_next;
    logic [1:0] exponent_next;
    logic [6:0] trial_next;
    logic [6:0] bits_next;
    logic [2:0] sel_next;
    logic       keep;

    assign count_next = count + 4'd1;

    // residue kept its sign in the last trial
    assign keep = (comp == !sign);

    // SAR next state
    always_comb begin
        sign_next = sign;
        exponent_next = exponent;
        trial_next = trial;
        bits_next = bits;
        sel_next = sel;

        case (count)
            4'd6: begin
                sign_next = !comp;
                trial_next = 7'b100_0000;
                bits_next = 7'b100_0000;
            end

            4'd7: begin
                if (keep) begin
                    exponent_next = 2'd2;
                end else begin
                    exponent_next = 2'd1;
                    sel_next = SEL_HALF;
                end
            end

            4'd8: begin
                if (exponent != 2'd2 && !keep) begin
                    exponent_next = 2'd0;
                    sel_next = SEL_QUARTER;
                end
            end

            4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15: begin
                trial_next = trial >> 1;
                bits_next = (keep ? bits : bits & ~trial) | (trial >> 1);
            end

            default: ;
        endcase

        // DAC back to all-off for the next reset
        if (count == 4'd15) begin
            sel_next = SEL_REF;
        end
    end

    // Hold EN through RST_N, so that a reset sleeps or wakes without a clock.
    // A register whose reset level follows EN needs an asynchronous set and reset,
    // which the library has only in a scan flop. The latch keeps the pin's level
    // from the release instead, and pd_flipped holds PD's difference from it.
    always_latch begin
        if (!rst_n) begin
            en_reset = en;
        end
    end

    assign pd = pd_flipped ^ !en_reset;

    // synchronise EN
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // The counter stands still while asleep and while the bias wakes. PD falls on the
    // edge after EN is taken, and the first reset starts WAKE_CLOCKS edges later.
    assign hold = pd || wake_count != 3'd0;

    // A word is delivered on the edge that starts the next conversion.
    assign deliver = converting && !warmup && !hold && count == 4'd15;

    // sleep once EN is low
    assign sleep_now = deliver && !en_sync;

    // wake once EN is taken, sleep on the delivering edge
    always_comb begin
        pd_next = pd;
        if (pd && en_sync) begin
            pd_next = 1'b0;
        end else if (sleep_now) begin
            pd_next = 1'b1;
        end
    end

    // sleep and wake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_flipped <= 1'b0;
            wake_count <= 3'd0;
        end else begin
            pd_flipped <= pd_next ^ !en_reset;
            if (pd && en_sync) begin
                wake_count <= 3'(WAKE_CLOCKS - 1);
            end else if (wake_count != 3'd0) begin
                wake_count <= wake_count - 3'd1;
            end
        end
    end

    // sequencer and SAR register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 4'd15;
            converting <= 1'b0;
            warmup <= 1'b0;
            rst_ca <= 1'b1;
            smp <= 1'b0;
            rng <= 1'b0;
            pre <= 1'b1;
            refresh <= 1'b0;
            excite_window <= 1'b0;
            strobe_window <= 1'b0;
            sign <= 1'b0;
            exponent <= 2'd0;
            trial <= 7'd0;
            bits <= 7'd0;
            sel <= SEL_REF;
            bh <= 7'd0;
            bl <= 7'd0;
            code <= 11'd0;
            valid <= 1'b0;
        end else if (hold || sleep_now) begin
            // park while asleep: reset closed, range capacitors parked, stators at rest
            count <= 4'd15;
            rst_ca <= 1'b1;
            smp <= 1'b0;
            rng <= 1'b0;
            pre <= 1'b1;
            refresh <= 1'b0;
            excite_window <= 1'b0;
            strobe_window <= 1'b0;
            bits <= 7'd0;
            trial <= 7'd0;
            sel <= SEL_REF;
            bh <= 7'd0;
            bl <= 7'd0;
            valid <= sleep_now;
            if (sleep_now) begin
                code <= {rng, sign, exponent, bits_next};
            end

            // A wake starts with a warm-up conversion that gives no word.
            converting <= 1'b0;
            warmup <= 1'b1;
        end else begin
            count <= count_next;
            rst_ca <= (count_next <= 4'd1);
            smp <= (count_next == 4'd4 || count_next == 4'd5);
            excite_window <= (count_next >= 4'd2);
            strobe_window <= (count_next >= 4'd6);

            // refresh the CMFB sense capacitors in clocks 7, 9, 11, 13 and 15
            // The amplifier output is unused once sampled, and five refreshes a
            // conversion bring the CMFB to its steady state within the first one.
            refresh <= (count_next >= 4'd7) && count_next[0];

            if (count == 4'd1) begin
                pre <= 1'b0;
            end

            // end the warm-up after its own conversion
            if (count_next == 4'd0) begin
                converting <= 1'b1;
                if (converting) begin
                    warmup <= 1'b0;
                end
                rng <= range_in;
            end

            sign <= sign_next;
            exponent <= exponent_next;
            trial <= trial_next;
            bits <= (count == 4'd15) ? 7'd0 : bits_next;
            sel <= sel_next;
            bh <= (count == 4'd15) ? 7'd0 : (sign_next ? bits_next : 7'd0);
            bl <= (count == 4'd15) ? 7'd0 : (sign_next ? 7'd0 : bits_next);

            // report the finished word with the range it used
            valid <= deliver;
            if (deliver) begin
                code <= {rng, sign, exponent, bits_next};
            end
        end
    end

    // excitation edge and last half clock of the reset
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            excite_late <= 1'b0;
            reset_late <= 1'b0;
        end else begin
            excite_late <= excite_window;
            reset_late <= (count == 4'd1);
        end
    end

    // Both terms of each AND change on opposite clock edges, so the outputs cannot
    // glitch. exc rises with the falling edge that excite_late sees and falls with
    // the rising edge that clears excite_window.
    assign exc = excite_window & excite_late;

    // The whole reset gate closes with the reset and opens at the falling edge in
    // clock 1, so the quarter gate alone finishes the fine reset. reset_late is low
    // whenever rst_ca rises, and rst_ca falls a half clock after reset_late rises.
    // rst_n gates reset_late too, because the falling-edge register is unknown until
    // the first falling edge when reset is held from power-up.
    assign rst_wide = rst_ca & ~(reset_late & rst_n);

    // The strobe window changes only just after a rising edge, while the inverted
    // clock is already low, so this clock-gate style AND gives a clean pulse in
    // every low half without a second register on the falling edge.
    assign cmp = strobe_window & ~clk;

endmodule
