# phase stage: no resizing, no buffers on the nets it drives or reads

# A cell marked do-not-touch is skipped by later global connections, so supplies first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set stage {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match phases.* [$inst getName]]} { lappend stage $inst }
}
if {[llength $stage] != 27} {
    error "expected the 27 cells of the phase stage, found [llength $stage]"
}

# The resizer stops when a buffer it adds would have to drive one of the stage's pins. So each
# net into the stage keeps its driver for the stage alone, and the other loads go behind a
# buffer that the flow may size and split. The clock is left to the tree.
set inputs {}
foreach inst $stage {
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || ![$iterm isInputSignal] || [$net getName] eq "clk"} continue
        dict set inputs [$net getName] $net
    }
}
dict for {name net} $inputs {
    set outside {}
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal] && [lsearch -exact $stage [$iterm getInst]] < 0} {
            lappend outside [get_pins "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"]
        }
    }
    if {[llength $outside]} {
        # Without names of its own, insert_buffer crashes. They must not start with the
        # stage's prefix.
        set base [string map {. _} $name]
        insert_buffer -buffer_cell sg13g2_buf_1 -net [get_nets $name] -load_pins $outside \
            -buffer_name ${base}_buffer -net_name ${base}_rest
    }
}

# The clock tree must reach the latch's gate, which a do-not-touch mark forbids. The latch
# keeps its cell all the same, since no other cell shares its footprint.
foreach inst $stage {
    if {[$inst getName] ne "phases.bypass_latch"} { set_dont_touch [get_cells [$inst getName]] }
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$iterm isOutputSignal]} { set_dont_touch [get_nets [$net getName]] }
    }
}
dict for {name net} $inputs { set_dont_touch [get_nets $name] }
