// abbacap long records at one input amplitude

`timescale 1ns / 1ps

module abbacap_records_tb #(
    `include "abbacap_parameters.svh"
);

    `include "abbacap_harness.svh"

    localparam real TWO_PI = 6.283185307179586;

    real    amplitude_pf;
    real    cycles_per_conversion;
    integer conversions;
    integer done = 0;
    integer records;
    string  path;

    abbacap_model #(
        `include "abbacap_parameter_map.svh"
    ) dut (.*);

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
