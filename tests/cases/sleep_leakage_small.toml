# Test input for the datasheet's worst-case sleep power, not a recorded run
run = "a test case"
corner = "ff, 85 C, 1.32 V"
netlist = "schematic"
sleep_power_uw = 1.25
