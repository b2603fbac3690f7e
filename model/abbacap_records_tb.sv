// abbacap long records at one input amplitude

`timescale 1ns / 1ps

module abbacap_records_tb;

    parameter real CHARGE_VOLTS = 1.8;
    parameter real INPUT_PF = 21.0;
    parameter real FEEDBACK_FINE_PF = 3.6;
    parameter real FEEDBACK_COARSE_PF = 14.4;
    parameter real OTA_GAIN = 400.0;
    parameter real TAU_NS = 15.0;
    parameter real OUTPUT_OFFSET_V = 0.0;
    parameter real NOISE_V = 0.0;
    parameter integer SEED = 1;
    parameter real COMPARATOR_OFFSET_V = 0.0;
    parameter real STEP_FULL_V = 0.6 * 0.945 / 128.0;
    parameter real STEP_HALF_V = 0.3 * 0.945 / 128.0;
    parameter real STEP_QUARTER_V = 0.15 * 0.945 / 128.0;

    localparam real TWO_PI = 6.283185307179586;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        range_in = 1'b0;
    real         dcap_pf = 0.0;
    logic [10:0] code;
    logic        valid;

    real    amplitude_pf;
    real    cycles_per_conversion;
    integer conversions;
    integer done = 0;
    integer records;
    string  path;

    abbacap_model #(
        .CHARGE_VOLTS(CHARGE_VOLTS), .INPUT_PF(INPUT_PF),
        .FEEDBACK_FINE_PF(FEEDBACK_FINE_PF), .FEEDBACK_COARSE_PF(FEEDBACK_COARSE_PF),
        .OTA_GAIN(OTA_GAIN), .TAU_NS(TAU_NS), .OUTPUT_OFFSET_V(OUTPUT_OFFSET_V),
        .NOISE_V(NOISE_V), .SEED(SEED), .COMPARATOR_OFFSET_V(COMPARATOR_OFFSET_V),
        .STEP_FULL_V(STEP_FULL_V), .STEP_HALF_V(STEP_HALF_V), .STEP_QUARTER_V(STEP_QUARTER_V)
    ) dut (
        .clk(clk), .rst_n(rst_n), .range_in(range_in), .dcap_pf(dcap_pf),
        .code(code), .valid(valid)
    );

    // 4 MHz conversion clock
    always #125 clk = ~clk;

    function automatic real sine_input(input integer index);
        return amplitude_pf * $sin(TWO_PI * cycles_per_conversion * index);
    endfunction

    initial begin
        if (!$value$plusargs("amplitude_pf=%f", amplitude_pf) ||
            !$value$plusargs("cycles_per_conversion=%f", cycles_per_conversion) ||
            !$value$plusargs("conversions=%d", conversions) ||
            !$value$plusargs("records=%s", path)) begin
            $display("records: give +amplitude_pf, +cycles_per_conversion, +conversions and +records");
            $fatal(1);
        end
        records = $fopen(path, "w");
        if (records == 0) begin
            $display("records: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(records, "index input_pf sampled_v code");

        dcap_pf = sine_input(0);
        #1000 rst_n = 1'b1;
    end

    // Take each word half a clock after VALID rises, when CODE has settled. The
    // sampled voltage is still the one of the conversion that the word reports,
    // because the next sampling ends four clocks later.
    always @(negedge clk) begin
        if (valid) begin
            $fdisplay(records, "%0d %.9e %.9e %0d", done, dcap_pf, dut.frontend.sampled_v, code);
            done = done + 1;
            if (done == conversions) begin
                $fclose(records);
                $finish;
            end
            dcap_pf = sine_input(done);
        end
    end

endmodule
