// abbacap real-number model

`timescale 1ns / 1ps

// The conversion control is the product's own RTL, so the model gives exactly
// the words that the transistor converter's logic would for the same decisions.
module abbacap_model #(
    parameter real CHARGE_VOLTS = 1.8,
    parameter real INPUT_PF = 21.0,
    parameter real FEEDBACK_FINE_PF = 3.6,
    parameter real FEEDBACK_COARSE_PF = 14.4,
    parameter real OTA_GAIN = 400.0,
    parameter real TAU_NS = 15.0,
    parameter real OUTPUT_OFFSET_V = 0.0,
    parameter real NOISE_V = 0.0,
    parameter integer SEED = 1,
    parameter real COMPARATOR_OFFSET_V = 0.0,
    parameter real STEP_FULL_V = 0.6 * 0.945 / 128.0,
    parameter real STEP_HALF_V = 0.3 * 0.945 / 128.0,
    parameter real STEP_QUARTER_V = 0.15 * 0.945 / 128.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range_in,
    input  real         dcap_pf,
    output logic [10:0] code,
    output logic        valid
);

    logic       comp;
    logic       rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp;
    logic [2:0] sel;
    logic [6:0] bh, bl;

    abbacap_ctrl control (
        .clk(clk), .rst_n(rst_n), .range_in(range_in), .comp(comp),
        .rst_ca(rst_ca), .rst_wide(rst_wide), .exc(exc), .smp(smp), .rng(rng), .pre(pre),
        .refresh(refresh), .cmp(cmp), .sel(sel), .bh(bh), .bl(bl), .code(code), .valid(valid)
    );

    abbacap_frontend #(
        .CHARGE_VOLTS(CHARGE_VOLTS), .INPUT_PF(INPUT_PF),
        .FEEDBACK_FINE_PF(FEEDBACK_FINE_PF), .FEEDBACK_COARSE_PF(FEEDBACK_COARSE_PF),
        .OTA_GAIN(OTA_GAIN), .TAU_NS(TAU_NS), .OUTPUT_OFFSET_V(OUTPUT_OFFSET_V),
        .NOISE_V(NOISE_V), .SEED(SEED), .COMPARATOR_OFFSET_V(COMPARATOR_OFFSET_V),
        .STEP_FULL_V(STEP_FULL_V), .STEP_HALF_V(STEP_HALF_V), .STEP_QUARTER_V(STEP_QUARTER_V)
    ) frontend (
        .dcap_pf(dcap_pf), .rst_ca(rst_ca), .exc(exc), .smp(smp), .rng(rng), .cmp(cmp),
        .sel(sel), .bh(bh), .bl(bl), .comp(comp)
    );

endmodule
