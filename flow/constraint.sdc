# ==============================================================================
# constraint.sdc : timing constraints of the SAR sequencer
# ==============================================================================

# ------------------------------------------------------------------ numbers
# Clock of 70 MHz, 14 cycles a conversion at 5 MS/s.
set clock_period      14.2857

# The drivers and the array need 6 ns between a bit's edge and the comparator
# firing, the time that the dac_settling bench reads each step after.
set settling_time     6.0

# Comparator delay from its clk port to the SR latch output, 1 mV input at
# 0.5 V common mode, worst of ss_hot and ss_cold. 2.42 ns is the extracted
# delay of the first drawing at ss_hot (whole sign-off run of 2026-12-25);
# the redrawn cell reads 2.00 ns at ss_cold, so the figure is kept as margin.
# It includes the comparator's own clock buffers and its SR latch. The
# boundary buffer after it is the driving cell of cmp below.
set comparator_delay  2.42

# Outputs load a kit buffer at the analog boundary (sg13g2_buf_4 at most,
# 3.6 fF at the slow corner) and an estimated 5 fF of wire.
set boundary_load     0.009

# code and valid go to the radio's logic, which captures them on the next
# rising edge of clk and is given 2 ns of that cycle.
set code_budget       2.0

# rst_n comes from a kit buffer, timed against clk like a synchronous input.
set reset_delay       2.0

# ------------------------------------------------------------------ clocks
create_clock -name clk -period $clock_period [get_ports clk]

# comp_clk = ~clk & enable, a combinational, inverted copy of clk: it rises on
# the falling edge of clk in the decision cycles. It is made a combinational
# generated clock at its port, so that its latency follows the gate and not
# the enable register.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational \
    -invert [get_ports comp_clk]

# ------------------------------------------------------------------ drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cmp}]
set_load $boundary_load [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------ derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ comparator input
# cmp is launched by comp_clk, as seen at the comp_clk port, and captured by
# the next rising edge of clk, half a period later.
set_input_delay -clock comp_clk -reference_pin [get_ports comp_clk] \
    -max $comparator_delay [get_ports cmp]
set_input_delay -clock comp_clk -reference_pin [get_ports comp_clk] \
    -min 0.0 [get_ports cmp]

# ------------------------------------------------------------------ DAC and sampler outputs
# Every bit and sample change after a rising edge of clk and must be settled
# for 6 ns when comp_clk next rises, on the following falling edge of clk.
set settled_outputs [get_ports {dac_p[*] dac_n[*] sample}]
set_output_delay -clock comp_clk -reference_pin [get_ports comp_clk] \
    -max $settling_time $settled_outputs
set_output_delay -clock comp_clk -reference_pin [get_ports comp_clk] \
    -min 0.0 $settled_outputs

# ------------------------------------------------------------------ code and reset
set_output_delay -clock clk -max $code_budget [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid}]

set_input_delay -clock clk -max $reset_delay [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# ------------------------------------------------------------------ comparator clock gate
# comp_clk comes from one gate, ~clk & enable, whose enable side may only move
# while clk is high. OpenSTA infers no clock-gating check on this gate, so the
# check is written as two data checks between the gate's own inputs: the
# enable must be settled when clk falls and must not move before clk has risen.
# Synthesis maps the gate to a two-input NOR of clk and ~enable, found here by
# walking back from the comp_clk port through its buffers.
proc comparator_clock_gate {} {
    set net [get_nets comp_clk]
    for {set depth 0} {$depth < 8} {incr depth} {
        set driver [get_pins -of_objects $net -filter "direction == output"]
        set cell   [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] == 2} {
            return $cell
        }
        set net [get_nets -of_objects $inputs]
    }
    error "comp_clk: no two-input gate within 8 cells of the port"
}

set clock_gate [comparator_clock_gate]
if {![string match "sg13g2_nor2*" [get_property $clock_gate ref_name]]} {
    error "comp_clk: gate [get_full_name $clock_gate] is not a NOR of clk and ~enable"
}
# Walks back from a gate input through buffers only, and returns the input
# port that drives it, or nothing where another cell comes first.
proc buffered_source {pin} {
    set net [get_nets -of_objects $pin]
    for {set depth 0} {$depth < 16} {incr depth} {
        set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $driver] == 0} {
            return [get_full_name [get_ports -of_objects $net]]
        }
        set cell [get_cells -of_objects $driver]
        if {![regexp {^sg13g2_(buf|clkbuf)_} [get_property $cell ref_name]]} {
            return {}
        }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    }
    return {}
}

set gate_clock  {}
set gate_enable {}
foreach gate_input [get_pins -of_objects $clock_gate -filter "direction == input"] {
    if {[buffered_source $gate_input] eq "clk"} {
        lappend gate_clock $gate_input
    } else {
        lappend gate_enable $gate_input
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "comp_clk: gate [get_full_name $clock_gate] has no single input buffered from clk"
}

# A data check is a zero-cycle check by default, so these multicycles pair the
# enable's launch on a rising edge of clk with the falling edge after it
# (setup) and with that same rising edge (hold). OpenSTA warns that the
# enable input is not a valid endpoint (STA-1551), yet applies both, as the
# gate's setup and hold reports in build/flow/sta_*.log show.
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.0
set_multicycle_path -setup 1  -to $gate_enable
set_multicycle_path -hold  -1 -to $gate_enable
