// abbacap real-number model

`timescale 1ns / 1ps

// The conversion control is the product's own RTL, so the model gives exactly
// the words that the transistor converter's logic would for the same decisions.
module abbacap_model #(
    `include "abbacap_parameters.svh"
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        range_in,
    input  real         dcap_pf,
    output logic [10:0] code,
    output logic        valid,
    output logic        pd
);

    logic       comp;
    logic       rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp;
    logic [2:0] sel;
    logic [6:0] bh, bl;

    abbacap_ctrl control (
        .clk(clk), .rst_n(rst_n), .en(en), .range_in(range_in), .comp(comp),
        .rst_ca(rst_ca), .rst_wide(rst_wide), .exc(exc), .smp(smp), .rng(rng), .pre(pre),
        .refresh(refresh), .cmp(cmp), .sel(sel), .bh(bh), .bl(bl), .code(code), .valid(valid),
        .pd(pd)
    );

    abbacap_frontend #(
        `include "abbacap_parameter_map.svh"
    ) frontend (
        .dcap_pf(dcap_pf), .rst_ca(rst_ca), .exc(exc), .smp(smp), .rng(rng), .cmp(cmp),
        .sel(sel), .bh(bh), .bl(bl), .comp(comp)
    );

endmodule
