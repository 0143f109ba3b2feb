# routed azflash_ctrl at one corner, with the flow's parasitics
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design azflash_ctrl
read_spef $::env(STA_RESULTS)/6_final.spef

# The SDC sets the same derate; it is set here too, so that the figures never lose it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

if {![check_setup -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -multiple_clock -generated_clocks]} {
    error "constraints incomplete"
}

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# Outputs left open, such as the clock tree's dummy loads, have no parasitics to annotate.
report_parasitic_annotation -report_unannotated
set open_outputs {}
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} { lappend open_outputs [get_full_name $pin] }
}
puts "open outputs: [join $open_outputs]"

# the arcs cut, by the SDC or by the timer to break a loop
puts "disabled edges:"
report_disabled_edges
puts "end of disabled edges"

report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slew violations: [sta::max_slew_violation_count]"
puts "capacitance violations: [sta::max_capacitance_violation_count]"

puts "liberty: [file tail $::env(STA_LIBERTY)]"
puts "worst setup slack: [format %.4f [worst_slack -max]] ns"
puts "worst hold slack: [format %.4f [worst_slack -min]] ns"
