# azflash_ctrl: 40 MHz, registers on both clock edges

source /opt/signoff/sdc.tcl

create_clock -name clk -period 25.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set phases [get_ports {ph_b ph_l ph_e ph_g ph_o ph_a byp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports {code[*] valid}]
# Each phase runs along the seven slices to their switch gates and local inverters. The
# loads are seven times the largest charge per volt of one extracted slice over the three
# corners (phase_load bench) plus 40 fF of wire.
set_load 0.200 [get_ports ph_b]
set_load 0.190 [get_ports {ph_a ph_l ph_g}]
set_load 0.180 [get_ports ph_o]
set_load 0.160 [get_ports byp]
set_load 0.150 [get_ports ph_e]

# Phase stage loops
# The non-overlap loop (ph_o, ph_a, ph_b and back through the delay cells) and the hold of
# ph_a are ordered by gate delays, which the transistor benches check. The timer cuts each
# loop at an arc of its own choosing, which follows the netlist's order. These are its cuts
# on the routed netlist, named so that the flow's STA stops when it cuts anywhere else.
# ph_a's wait for ph_b
set_disable_timing -from B -to Y [get_cells phases.a_gate]
# ph_a's hold on itself
set_disable_timing -from A1 -to Y [get_cells phases.a_hold]
# ph_o's wait for the delayed ph_b
set_disable_timing -from C -to Y [get_cells phases.o_gate]

# The waits of ph_a for the delayed ph_o and of ph_b for the delayed ph_a are the order
# itself and are left to the benches too. Each phase is then timed from the registers
# through its decode alone.
set_disable_timing -from A2 -to Y [get_cells phases.a_hold]
set_disable_timing -from A -to Y [get_cells phases.b_gate]

# rst_n forces ph_l, ph_e, ph_g and byp in their decode gates, which is asynchronous. Its
# release reaches the phases through the registers, whose recovery and removal are timed.
set_false_path -from [get_ports rst_n] -to $phases

# The bypass latch and switch are timed as they are. The latch closes on the falling edge
# that launches a new bypass sample, and its hold check is what keeps that sample out
# until auto-zero starts. The switch's select is timed although it never moves byp, since
# both its inputs are equal whenever middle changes.

# Ports, against the registers' mean clock arrival
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n az_en rate therm[*]}]
# Inputs come from registers elsewhere in the chip and from the slices' latches. rst_n is
# taken as released by the chip's reset synchroniser, so recovery and removal are checked.
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
# code and valid go to the buck controller's registers on the rising edge.
set_output_delay {*}$outside -max 5.0 [get_ports {code[*] valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] valid}]
# A phase moves at either edge and must settle within the first 7.5 ns of its 12.5 ns slot.
set_output_delay {*}$outside -max 5.0 $phases
set_output_delay {*}$outside -min 0.0 $phases
set_output_delay {*}$outside -clock_fall -add_delay -max 5.0 $phases
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $phases
