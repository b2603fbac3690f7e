# abbacap conversion control constraints

current_design abbacap_ctrl

set clk_period 250
set io_delay 50

create_clock -name clk -period $clk_period [get_ports clk]

# derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the sensor hub
set_input_delay $io_delay -clock clk [get_ports {rst_n en range_in}]

# outputs to the switches, the DAC, the bias and the hub
set_output_delay $io_delay -clock clk [get_ports {rst_ca smp rng pre refresh sel[*] bh[*] bl[*] code[*] valid pd}]

# The EN latch is open only while RST_N is low, when every register is held in
# reset, and it closes at the release. EN must stay at one level around the release,
# so the latch output has settled long before the first clock edge reads it, and
# paths through the latch are left untimed. The release itself is timed as recovery
# and removal at every register, and OpenSTA lists the latch's gate as unclocked.
set en_latch [concat [get_cells -filter "ref_name =~ sg13g2_dlh*" *] [get_cells -filter "ref_name =~ sg13g2_dll*" *]]
if {[llength $en_latch] != 1} {
    error "expected one EN latch, found [llength $en_latch]: [get_full_name $en_latch]"
}
set_false_path -through [get_pins -of_objects $en_latch -filter "direction == output"]

# Each term of exc and rst_wide comes from a register on the other clock edge.
# Checking the outputs against both edges keeps every term within its half period,
# so the two terms never switch together and the AND cannot glitch.
set_output_delay $io_delay -clock clk [get_ports {exc rst_wide}]
set_output_delay $io_delay -clock clk -clock_fall -add_delay [get_ports {exc rst_wide}]

# follow single-input cells back from a net until a gate or a port
proc source_net {net} {
    while {1} {
        set drivers [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $drivers] != 1} {
            return $net
        }
        set inputs [get_pins -of_objects [get_cells -of_objects $drivers] -filter "direction == input"]
        if {[llength $inputs] != 1} {
            return $net
        }
        set net [get_nets -of_objects $inputs]
    }
}

# find the gate that drives cmp and split its inputs into clock and strobe window
set strobe_driver [get_pins -of_objects [source_net [get_nets cmp]] -filter "direction == output"]
set strobe_clock_pin {}
set strobe_window_pin {}
foreach pin [get_pins -of_objects [get_cells -of_objects $strobe_driver] -filter "direction == input"] {
    if {[get_full_name [source_net [get_nets -of_objects $pin]]] eq "clk"} {
        lappend strobe_clock_pin $pin
    } else {
        lappend strobe_window_pin $pin
    }
}
if {[llength $strobe_clock_pin] != 1 || [llength $strobe_window_pin] != 1} {
    error "strobe gate not found: clock pins [get_full_name $strobe_clock_pin], window pins [get_full_name $strobe_window_pin]"
}

# The strobe is clk inverted and gated by strobe_window, and it reaches no register,
# so OpenSTA infers no clock gating check there. These data checks stand in for it.
# strobe_window must settle before clk falls and change only after clk rises.
set_data_check -fall_from $strobe_clock_pin -to $strobe_window_pin -setup 0
set_data_check -rise_from $strobe_clock_pin -to $strobe_window_pin -hold 0

# A data check pairs edges of the same cycle by default. These move the setup check
# to the falling edge after the launch and the hold check to the launching edge.
set_multicycle_path -setup 1 -through $strobe_window_pin
set_multicycle_path -hold -1 -through $strobe_window_pin

# The strobe leaves on cmp as a clock for the comparator, whose decision is taken
# by the next rising edge of clk, half a period later.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports cmp]
set_input_delay [expr $clk_period / 4.0] -clock strobe [get_ports comp]
