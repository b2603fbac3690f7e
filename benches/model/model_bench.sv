// Model testbench for the converter points

`timescale 1ns / 1ps

module model_bench #(
    `include "abbacap_parameters.svh"
);

    `include "abbacap_harness.svh"

    // the transistor benches' timing
    localparam real RELEASE_NS = 1000.0;
    localparam real FIRST_NS = 1125.0;
    localparam real CONVERSION_NS = 4000.0;
    localparam integer MAX_POINTS = 64;

    real    points [0:MAX_POINTS-1];
    integer count = 0;
    integer words = 0;
    integer samples = 0;

    abbacap_model #(
        `include "abbacap_parameter_map.svh"
    ) model (.*);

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

    // print each conversion's sampled voltage once the front end has taken it
    always @(negedge model.smp) if (rst_n) begin
        #0.001 $display("sample %0d %0.9f", samples, model.frontend.sampled_v);
        samples = samples + 1;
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
