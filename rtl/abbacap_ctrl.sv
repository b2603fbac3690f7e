// abbacap conversion control

`timescale 1ns / 1ps

module abbacap_ctrl (
    input  logic        clk,
    input  logic        rst_n,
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
    output logic        valid
);

    localparam logic [2:0] SEL_REF = 3'b100;
    localparam logic [2:0] SEL_HALF = 3'b010;
    localparam logic [2:0] SEL_QUARTER = 3'b001;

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

    // sequencer and SAR register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 4'd15;
            converting <= 1'b0;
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

            if (count_next == 4'd0) begin
                converting <= 1'b1;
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
            valid <= converting && count == 4'd15;
            if (converting && count == 4'd15) begin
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
