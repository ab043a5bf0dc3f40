# ==============================================================================
# sta.tcl : routed sequencer timing at one corner
# ==============================================================================

# Read from the environment: FLOW_ODB, FLOW_SDC, FLOW_LIBERTY, FLOW_RCX_RULES,
# FLOW_RC_FACTOR and FLOW_DELAYS (1 to print the output delays).

# ------------------------------------------------------------------ design
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_SDC)

# The flow's extraction rules hold one nominal corner, so each corner scales
# its resistance and capacitance by its own factor.
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set rc_factor $::env(FLOW_RC_FACTOR)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ reports
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -to [get_ports {dac_p[9]}]
report_checks -path_delay max -from [get_ports cmp]
report_checks -path_delay min_max -to $gate_enable

# ------------------------------------------------------------------ code adder
# code[9:1] are the adder's sum of the decision registers, loaded at the edge
# that captures decision 10, and code[0] is that decision itself. The worst
# path from the decision registers through the adder is reported on its own.
proc register_behind {port} {
    set start [get_fanin -to [get_ports $port] -flat -startpoints_only]
    if {[llength $start] != 1} {
        error "$port: [llength $start] startpoints behind the port"
    }
    return [get_cells -of_objects $start]
}

proc data_input {register} {
    foreach pin [get_pins -of_objects $register -filter "direction == input"] {
        if {[get_property $pin lib_pin_name] eq "D"} {
            return $pin
        }
    }
    error "[get_full_name $register]: no D input"
}

set adder_inputs {}
for {set bit 1} {$bit < 10} {incr bit} {
    lappend adder_inputs [data_input [register_behind "code\[$bit\]"]]
}
report_checks -path_delay max -to $adder_inputs
report_checks -path_delay min -to $adder_inputs
set decision_registers {}
for {set bit 0} {$bit < 10} {incr bit} {
    lappend decision_registers [register_behind "dac_p\[$bit\]"]
}
report_checks -path_delay max -from $decision_registers -to $adder_inputs

check_setup -verbose
sta::find_requireds

# ------------------------------------------------------------------ coverage
# Every output but comp_clk, which is the clock itself, and every register
# data pin must end a timed path, early and late.
set endpoints [all_registers -data_pins]
foreach port [all_outputs] {
    if {[get_full_name $port] ne "comp_clk"} {
        lappend endpoints [sta::get_port_pin $port]
    }
}
lappend endpoints [lindex [get_pins $gate_enable] 0]
set untimed 0
foreach pin $endpoints {
    set vertex [lindex [$pin vertices] 0]
    foreach min_max {max min} {
        set path [sta::vertex_worst_slack_path $vertex $min_max]
        if {$path eq "NULL" || [$path slack] > 1e20} {
            puts "untimed [get_full_name $pin] $min_max"
            incr untimed
        }
    }
}

# ------------------------------------------------------------------ figures
puts "figure period_ns [format %.4f [get_property [get_clocks clk] period]]"
puts "figure setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "figure hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "figure gate_setup_slack_ns [format %.4f [get_property [lindex [get_pins $gate_enable] 0] slack_max]]"
puts "figure gate_hold_slack_ns [format %.4f [get_property [lindex [get_pins $gate_enable] 0] slack_min]]"
puts "figure adder_setup_slack_ns [format %.4f [tcl::mathfunc::min {*}[lmap pin $adder_inputs {get_property $pin slack_max}]]]"
puts "figure adder_hold_slack_ns [format %.4f [tcl::mathfunc::min {*}[lmap pin $adder_inputs {get_property $pin slack_min}]]]"
puts "figure untimed_endpoints $untimed"

# ------------------------------------------------------------------ output delays
# Delays from the clk edge that launches each output, without the derate:
# rising edges of clk for the registers, and the falling edge for the rise of
# comp_clk.
if {$::env(FLOW_DELAYS)} {
    set_timing_derate -early 1.0
    set_timing_derate -late  1.0
    sta::find_requireds
    set period [get_property [get_clocks clk] period]
    foreach port [all_outputs] {
        set name [get_full_name $port]
        set vertex [lindex [[sta::get_port_pin $port] vertices] 0]
        foreach edge {rise fall} {
            set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]
            if {$path eq "NULL"} {
                error "no arrival at $name ($edge)"
            }
            set arrival [expr {[$path arrival] * 1e9}]
            if {$name eq "comp_clk"} {
                set arrival [expr {$arrival - ($edge eq "rise" ? $period / 2.0 : $period)}]
            }
            puts "delay $name $edge [format %.4f $arrival]"
        }
    }
}
