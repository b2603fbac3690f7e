// abbacap control for d_cosim

`timescale 1ns / 1ps

// The Icarus and Verilator shims of d_cosim handle at most 32 bits a port, so the
// 38 outputs are split into two vectors. Keep every vector within 32 bits.
module abbacap_cosim (
    // inputs, MSB first: {clk, rst_n, en, range_in, comp}
    input  logic [4:0]  inputs,
    // controls, MSB first: {rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp, sel[2:0], bh[6:0], bl[6:0], pd}
    output logic [25:0] controls,
    // word, MSB first: {code[10:0], valid}
    output logic [11:0] word
);

    logic       rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp, pd;
    logic [2:0] sel;
    logic [6:0] bh, bl;
    logic [10:0] code;
    logic       valid;

    abbacap_ctrl ctrl (
        .clk(inputs[4]),
        .rst_n(inputs[3]),
        .en(inputs[2]),
        .range_in(inputs[1]),
        .comp(inputs[0]),
        .rst_ca(rst_ca),
        .rst_wide(rst_wide),
        .exc(exc),
        .smp(smp),
        .rng(rng),
        .pre(pre),
        .refresh(refresh),
        .cmp(cmp),
        .sel(sel),
        .bh(bh),
        .bl(bl),
        .code(code),
        .valid(valid),
        .pd(pd)
    );

    assign controls = {rst_ca, rst_wide, exc, smp, rng, pre, refresh, cmp, sel, bh, bl, pd};
    assign word = {code, valid};

endmodule
