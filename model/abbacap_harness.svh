// abbacap model harness

// Include this only in a module whose time unit is 1 ns, because the clock
// delay below is written in that unit.

// model ports
logic        clk = 1'b0;
logic        rst_n = 1'b0;
logic        en = 1'b1;
logic        range_in = 1'b0;
real         dcap_pf = 0.0;
logic [10:0] code;
logic        valid;
logic        pd;

// 4 MHz clock, rising edges at 125 ns + k x 250 ns
localparam real PERIOD = 250.0;
always #(PERIOD / 2) clk = ~clk;
