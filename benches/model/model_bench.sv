// Model testbench for the converter points

`timescale 1ns / 1ps

module model_bench #(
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
);

    // the transistor benches' timing
    localparam real RELEASE_NS = 1000.0;
    localparam real FIRST_NS = 1125.0;
    localparam real CONVERSION_NS = 4000.0;
    localparam integer MAX_POINTS = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        range_in = 1'b0;
    real         dcap_pf = 0.0;
    logic [10:0] code;
    logic        valid;

    real    points [0:MAX_POINTS-1];
    integer count = 0;
    integer words = 0;

    abbacap_model #(
        .CHARGE_VOLTS(CHARGE_VOLTS), .INPUT_PF(INPUT_PF),
        .FEEDBACK_FINE_PF(FEEDBACK_FINE_PF), .FEEDBACK_COARSE_PF(FEEDBACK_COARSE_PF),
        .OTA_GAIN(OTA_GAIN), .TAU_NS(TAU_NS), .OUTPUT_OFFSET_V(OUTPUT_OFFSET_V),
        .NOISE_V(NOISE_V), .SEED(SEED), .COMPARATOR_OFFSET_V(COMPARATOR_OFFSET_V),
        .STEP_FULL_V(STEP_FULL_V), .STEP_HALF_V(STEP_HALF_V), .STEP_QUARTER_V(STEP_QUARTER_V)
    ) model (
        .clk(clk), .rst_n(rst_n), .range_in(range_in), .dcap_pf(dcap_pf),
        .code(code), .valid(valid)
    );

    // 4 MHz clock, rising edges at 125 ns + k x 250 ns
    initial begin
        #125;
        forever begin
            clk = 1'b1;
            #125 clk = 1'b0;
            #125;
        end
    end

    // read the sensor points, one dC in pF a line
    initial begin
        string path;
        integer file, status;
        real value;
        if (!$value$plusargs("points=%s", path)) begin
            $display("FAILED: no +points=FILE");
            $finish;
        end
        if (!$value$plusargs("range=%d", range_in)) range_in = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FAILED: cannot open %s", path);
            $finish;
        end
        while (count < MAX_POINTS && $fscanf(file, "%f", value) == 1) begin
            points[count] = value;
            count = count + 1;
        end
        $fclose(file);
        if (count == 0) begin
            $display("FAILED: no points in %s", path);
            $finish;
        end
    end

    // step the sensor within each reset, as the converter fixture does
    initial begin
        #1;
        dcap_pf = points[0];
        #(RELEASE_NS - 1.0) rst_n = 1'b1;
        for (int n = 1; n < count; n++) begin
            #(FIRST_NS + CONVERSION_NS * n + 100.0 - $realtime);
            dcap_pf = points[n];
        end
    end

    // print each word as the control reports it
    always @(posedge valid) begin
        $display("word %0d %0.6f %03h", words, points[words], code);
        words = words + 1;
        if (words == count) $finish;
    end

    // stop a model that never reports
    initial begin
        #(FIRST_NS + CONVERSION_NS * (MAX_POINTS + 2));
        $display("FAILED: %0d of %0d words", words, count);
        $finish;
    end

endmodule
