current_design sorva_trim

create_clock -name trim_clk -period 40000 [get_ports trim_clk]

# comp_clk is ~trim_clk & comp_en, forwarded to the comparator, which decides on its rising edge.
# Combinational, so that its latency runs from trim_clk through the gate and not through comp_en's register.
create_generated_clock -name comp_clk -source [get_ports trim_clk] -combinational -invert [get_ports comp_clk]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# tester strobes, 10 us before a rising edge
set_output_delay -clock trim_clk -max 10000 [get_ports {trim_q[*] trim_done}]
set_output_delay -clock trim_clk -min 0 [get_ports {trim_q[*] trim_done}]

# comparator decision, held in its latch from one rising edge of comp_clk to the next
set_input_delay -clock comp_clk -max 10000 [get_ports dec]
set_input_delay -clock comp_clk -min 0 [get_ports dec]

# ladder code and comparator enable, which settle for 19 us before the comparator decides
set_output_delay -clock comp_clk -max 19000 [get_ports {code[*] shift comp_en}]
set_output_delay -clock comp_clk -min 0 [get_ports {code[*] shift comp_en}]

# TRIM_MODE, PD and the start-up block's ready are asynchronous and meet the reset synchroniser,
# so they keep a bound of 1 us and no hold check.
set_max_delay 1000 -ignore_clock_latency -from [get_ports {trim_mode pd ready}]
set_false_path -hold -from [get_ports {trim_mode pd ready}]

# TRIM[4:0] is static and reaches the ladder only while the synchroniser holds the search in reset,
# when comp_clk is stopped, so no clock edge samples it.
set_false_path -from [get_ports {trim[*]}]

# comp_clk gate
# No register follows the gate on chip, so OpenSTA infers no clock gating check on it. Data checks
# against its clock input ask that the enables move only while trim_clk is high, after the gate has
# turned comp_clk off, which keeps comp_clk free of glitches. The gate's clock pin may see trim_clk
# inverted or not, so both of its edges are checked.
proc driver_of {net} {
    set port [get_ports -quiet -of_objects $net -filter "direction == input"]
    if {[llength $port] > 0} {
        return $port
    }
    return [get_pins -of_objects $net -filter "direction == output"]
}

proc single_input {driver} {
    if {[sta::object_type $driver] ne "Pin"} {
        return {}
    }
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    if {[llength $inputs] != 1} {
        return {}
    }
    return $inputs
}

proc from_clock_port {pin} {
    set driver [driver_of [get_nets -of_objects $pin]]
    while {[set input [single_input $driver]] ne {}} {
        set driver [driver_of [get_nets -of_objects $input]]
    }
    return [expr {$driver eq [get_ports trim_clk]}]
}

proc comp_clk_gate {} {
    set gate [driver_of [get_nets comp_clk]]
    while {[set input [single_input $gate]] ne {}} {
        set gate [driver_of [get_nets -of_objects $input]]
    }
    set clock {}
    set enables {}
    foreach pin [get_pins -of_objects [get_cells -of_objects $gate] -filter "direction == input"] {
        if {[from_clock_port $pin]} {
            lappend clock $pin
        } else {
            lappend enables $pin
        }
    }
    if {[llength $clock] != 1 || [llength $enables] == 0} {
        error "no clock gate found in front of comp_clk"
    }
    return [list $clock $enables]
}

lassign [comp_clk_gate] gate_clock gate_enables
foreach enable $gate_enables {
    set_data_check -from $gate_clock -to $enable -setup 0
    set_data_check -from $gate_clock -to $enable -hold 0
}

# A data check is a zero-cycle check. These move its setup to the next edge of the gate's clock
# and its hold to the launching edge.
set_multicycle_path -setup 1 -through $gate_enables
set_multicycle_path -hold -1 -through $gate_enables
