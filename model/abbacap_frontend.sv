// abbacap analog front end, real-number model

`timescale 1ns / 1ps

module abbacap_frontend #(
    `include "abbacap_parameters.svh"
) (
    input  real        dcap_pf,
    input  logic       rst_ca,
    input  logic       exc,
    input  logic       smp,
    input  logic       rng,
    input  logic       cmp,
    input  logic [2:0] sel,
    input  logic [6:0] bh,
    input  logic [6:0] bl,
    output logic       comp
);

    real    feedback_pf;
    real    feedback_factor;
    real    settled_v;
    real    output_v;
    real    sampled_v;
    real    excite_ns;
    real    settle_ns;
    real    noise_v;
    integer noise_seed = SEED;

    // closed-loop output once settled
    // The charge 1.8 V x dC sits on Cf, and the OTA's finite gain leaves the
    // share 1 / (1 + 1 / (A beta)) of it at the output.
    always @* begin
        feedback_pf = rng ? FEEDBACK_COARSE_PF : FEEDBACK_FINE_PF;
        feedback_factor = feedback_pf / (feedback_pf + INPUT_PF);
        settled_v = CHARGE_VOLTS * dcap_pf / feedback_pf / (1.0 + 1.0 / (OTA_GAIN * feedback_factor));
    end

    // mark the stator edge
    always @(posedge exc) excite_ns = $realtime;

    // hold the output at its offset during reset
    always @(posedge rst_ca) output_v = OUTPUT_OFFSET_V;

    // settle with one time constant, then sample with noise
    always @(negedge smp) begin
        settle_ns = $realtime - excite_ns;
        output_v = OUTPUT_OFFSET_V + settled_v * (1.0 - $exp(-settle_ns / TAU_NS));
        noise_v = NOISE_V * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        sampled_v = output_v + noise_v;
    end

    // pair step of the selected reference
    function automatic real pair_step(input logic [2:0] select);
        case (select)
            3'b100: return STEP_FULL_V;
            3'b010: return STEP_HALF_V;
            3'b001: return STEP_QUARTER_V;
            default: return 0.0;
        endcase
    endfunction

    // residue at the comparator input
    // Bottom plates switched high add their weight, those switched low subtract it.
    function automatic real residue();
        real dac = 0.0;
        for (int i = 0; i < 7; i++) begin
            if (bh[i]) dac += pair_step(sel) * (2.0 ** i);
            if (bl[i]) dac -= pair_step(sel) * (2.0 ** i);
        end
        return sampled_v + dac;
    endfunction

    // compare on the strobe
    always @(posedge cmp) comp <= (residue() + COMPARATOR_OFFSET_V > 0.0);

    initial begin
        comp = 1'b0;
        excite_ns = 0.0;
        output_v = OUTPUT_OFFSET_V;
        sampled_v = OUTPUT_OFFSET_V;
    end

endmodule
