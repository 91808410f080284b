# ------------------------------------------------------------------
# constraint.sdc  timing of cisar_ctrl in the converter
# ------------------------------------------------------------------

current_design cisar_ctrl

set clk_period 62.5

# ------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# strobe is timed as a generated clock, not as a path to an output.
# The comparator decides on its rising edge, so comp is launched by it,
# and as a clock it carries its real latency from the clk pin into the
# comp path. -combinational traces that latency through the gate only,
# never through the strobe_enable register.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]

# ------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------

# 1 ns edges from the bench, 10 fF pins outside
set_input_transition 1.0 [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

# rst_n and pd come from the bench on the clk edge
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n pd}]
set_input_delay -clock clk -min 1.0                    [get_ports {rst_n pd}]

# The comparator resolves within 5 ns at ss behind its strobe buffer.
# 10 ns leaves that margin twice over.
set_input_delay -clock strobe -max 10.0 [get_ports comp]
set_input_delay -clock strobe -min 0.5  [get_ports comp]

# ------------------------------------------------------------------
# Strobe gate
# ------------------------------------------------------------------

# Driver of the net behind an input pin, past single-input cells
# (buffers and inverters). Empty where a port drives the net.
proc driver_behind {pin} {
    while {1} {
        set driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
        if {[llength $driver] != 1} { return {} }
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
        if {[llength $inputs] != 1} { return $driver }
        set pin $inputs
    }
}

# The gate is the first cell of two inputs behind the strobe port.
set gate_output [get_pins -of_objects [get_nets strobe] -filter "direction == output"]
set gate_inputs [get_pins -of_objects [get_cells -of_objects $gate_output] -filter "direction == input"]
while {[llength $gate_inputs] == 1} {
    set gate_output [driver_behind $gate_inputs]
    if {$gate_output eq {}} break
    set gate_inputs [get_pins -of_objects [get_cells -of_objects $gate_output] -filter "direction == input"]
}

set gate_clock  {}
set gate_enable {}
foreach pin $gate_inputs {
    set driver [driver_behind $pin]
    if {$driver ne {} && [string match strobe_enable* [get_full_name [get_cells -of_objects $driver]]]} {
        lappend gate_enable $pin
    } else {
        lappend gate_clock $pin
    }
}
if {$gate_output eq {} || [llength $gate_inputs] != 2 || [llength $gate_enable] != 1} {
    error "strobe gate not found behind the strobe port"
}

# The strobe gate is plain logic, and OpenSTA infers no clock-gating
# check where the gated clock reaches no register. These data checks
# keep strobe_enable still while clk is low at the gate, so that the
# strobe cannot glitch. -from takes both clock edges, so the checks
# hold for either polarity of the gate's clock pin.
set_data_check -from $gate_clock -to $gate_enable -setup 0.0
set_data_check -from $gate_clock -to $gate_enable -hold  0.0

# OpenSTA takes a data check as zero-cycle, against the clock edge
# before the launch. These move the setup check to the falling edge
# after the launch and the hold check onto the launching edge itself.
set_multicycle_path -setup  1 -through $gate_enable
set_multicycle_path -hold  -1 -through $gate_enable

# strobe carries a clock, so its port has no data requirement. The
# comp path and the gate checks above time it.
set_false_path -to [get_ports strobe]

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# set and dir must settle within 20 % of the period, so that the DAC
# keeps most of its half period before the next strobe. Every other
# output takes the same budget.
set outputs [get_ports {set[*] dir[*] track reset cal trim[*] data[*] valid cal_done}]
set_output_delay -clock clk -max [expr {0.8 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs
