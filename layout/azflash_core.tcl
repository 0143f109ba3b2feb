# azflash_core: seven drawn slices, the ladder under them and the bias beside them

set out_gds [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/azflash_core.gds"}]
set script_dir [file dirname [file normalize [info script]]]
set out_dir [file dirname $out_gds]
file mkdir $out_dir
cd $out_dir

drc off
units microns
snap internal

# The slice comes in as drawn and fixed; readonly keeps its EXTBlock markers
gds readonly true
gds rescale false
gds read azflash_slice.gds

source [file join $script_dir azflash_ladder.tcl]
source [file join $script_dir azflash_bias.tcl]

file delete -force azflash_core.mag
load azflash_core -silent

proc snap {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y {half 0.145}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc place_cell {cell inst x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $inst
    select clear
}

# Floorplan

# Slices at a 35 um pitch leave 0.7 um between their substrate rings and a
# 4.4 um Metal5 lane between their capacitor arrays, which carries the taps
# and vbn up from under the arrays.
set pitch 35.0
set slices {1 2 3 4 5 6 7}
proc centre {k} {expr {($k - 4) * $::pitch}}
set top_edge 82.0
set left_edge -134.36

# Ladder and bias, as their scripts draw them
set junction_y -9.0
set vss_strip_top -3.0
set ladder_bottom -11.18
set vrefn_x -122.5
set vrefp_x 157.5
set ibias_pin {169.2 10.6 170.0 11.4}

foreach k $slices {place_cell azflash_slice x$k [centre $k] 0}
place_cell azflash_ladder xlad 0 0
place_cell azflash_bias xbias 0 0

# Columns of the slice that the busses land on, from its centre
array set column {
    ph_b -12.2 ph_a -11.05 ph_g -9.9 ph_o 9.9 ph_e 11.05 byp 12.2
    ph_l 0.0 vin -1.3 vcm 0.95 tap -6.0 q 16.01
}

# Busses on Metal5 above the capacitor arrays, where the slice has no Metal5.
# Each runs the whole row and drops a via onto its column in every slice, so
# a phase line crosses the columns of both halves of a slice alike.
# The phase busses sit 1.6 um apart, and ph_a and ph_b, which switch 0.7 ns apart
# at the end of auto-zero, are not neighbours. At 0.8 um in the slice's order the
# busses added 27 fF between those two to the 31 fF inside the seven slices.
set bus_y {vbn 38.8 vin 39.6 vcm 40.4 ph_g 41.2 ph_b 42.8 ph_e 44.4 ph_a 46.0 byp 47.6 ph_o 49.2 ph_l 61.8}
set bias_edge 126.5

# Phase lines turn up to the controller's edge on Metal4, left of slice 1
set riser_x {ph_a -124.0 ph_b -124.8 ph_g -125.6 ph_e -126.4 byp -127.2 ph_o -128.0 ph_l -128.8}

foreach {net y} $bus_y {
    set left [expr {[dict exists $riser_x $net] ? [dict get $riser_x $net] : [centre 1] - 16.0}]
    if {$net eq "vin"} {set left [expr {$left_edge + 0.15}]}
    if {$net in {vbn vcm}} {
        set right $bias_edge
    } else {
        set right [expr {[centre 7] + $column($net)}]
    }
    hline metal5 $left $right $y
    if {$net ne "vbn"} {
        foreach k $slices {pad via4 [expr {[centre $k] + $column($net)}] $y}
    }
    if {[dict exists $riser_x $net]} {
        set x [dict get $riser_x $net]
        pad via4 $x $y
        vline metal4 $x $y $top_edge
    }
}
foreach net {vbn vcm} {pad via4 $bias_edge [dict get $bus_y $net]}

# vbn leaves each slice at the left end of its tail-gate track, under the
# capacitor array's edge, and rises in the lane left of the slice. The lane
# lines are 0.38 um wide, just under the 0.39 um above which the kit's
# wide-line spacing applies.
set vbn_track 32.77
foreach k $slices {
    set x [expr {[centre $k] - 12.13}]
    set lane [expr {[centre $k] - 16.0}]
    pad via3 $x $vbn_track
    pad metal4 $x $vbn_track 0.2
    pad via4 $x $vbn_track
    hline metal5 $x $lane $vbn_track 0.19
    vline metal5 $lane $vbn_track [dict get $bus_y vbn] 0.19
}

# Taps rise from the ladder's junctions in the lane right of each slice and
# turn in just above the capacitor array to the slice's tap column
set tap_turn 38.0
foreach k $slices {
    set lane [expr {[centre $k] + 17.5}]
    set x [expr {[centre $k] + $column(tap)}]
    vline metal5 $lane $junction_y $tap_turn 0.19
    hline metal5 $lane $x $tap_turn
    pad via4 $x $tap_turn
}

# Supplies: wide Metal5 rails along the row, strapped down to every supply
# column of each slice and joined to the bias's pins
set vdd_rail {53.0 55.0}
set vss_rail {63.5 65.5}
rect metal5 $left_edge [lindex $vdd_rail 0] [expr {[centre 7] + 15.5}] [lindex $vdd_rail 1]
rect metal5 $left_edge [lindex $vss_rail 0] [expr {$bias_edge + 0.5}] [lindex $vss_rail 1]

# past the phase busses' ends the vdd rail steps down to the bias's pin
rect metal5 [expr {[centre 7] + 14.5}] 47.5 [expr {$bias_edge + 0.5}] [lindex $vdd_rail 1]
foreach k $slices {
    foreach dx {-15.2 15.2} {
        foreach y {53.5 54.5} {pad via4 [expr {[centre $k] + $dx}] $y}
    }
    foreach dx {-13.4 -7.2 7.2 13.4} {
        foreach y {64.0 65.0} {pad via4 [expr {[centre $k] + $dx}] $y}
    }
}
foreach y {48.0 49.0 64.0 65.0} {pad via4 $bias_edge $y}

# The ladder's ring joins the slices' vss columns on Metal4 below the row
foreach k $slices {
    foreach dx {-13.4 -8.8 -7.2 7.2 8.8 13.4} {
        vline metal4 [expr {[centre $k] + $dx}] $vss_strip_top 0.6 0.145
    }
}

# Thermometer outputs rise on Metal5 to the controller's edge
foreach k $slices {
    set x [expr {[centre $k] + $column(q)}]
    pad via4 $x 68.2
    vline metal5 $x 68.2 $top_edge
}

# Reference ends leave the ladder's end junctions downwards
set bottom_edge [expr {$ladder_bottom - 1.0}]
foreach {net x} [list vrefn $vrefn_x vrefp $vrefp_x] {
    vline metal5 $x $junction_y $bottom_edge 0.19
}

# Ports in the schematic's order, labelled at the core's edges
proc port_label {net layer x y index} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    if {$index > 0} {port make $index}
}

set index 1
port_label vin metal5 [expr {$left_edge + 0.15}] [dict get $bus_y vin] $index
incr index
port_label vrefp metal5 $vrefp_x [expr {$bottom_edge + 0.1}] $index
incr index
port_label vrefn metal5 $vrefn_x [expr {$bottom_edge + 0.1}] $index
incr index
rect metal4 {*}$ibias_pin
lassign $ibias_pin x1 y1 x2 y2
port_label ibias metal4 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $index
incr index
foreach net {ph_b ph_l ph_e ph_g ph_o ph_a byp} {
    port_label $net metal4 [dict get $riser_x $net] [expr {$top_edge - 0.1}] $index
    incr index
}
foreach k $slices {
    port_label therm[expr {$k - 1}] metal5 [expr {[centre $k] + $column(q)}] [expr {$top_edge - 0.1}] $index
    incr index
}
port_label vdd metal5 [expr {$left_edge + 0.5}] [expr {[lindex $vdd_rail 0] + 1.0}] $index
incr index
port_label vss metal5 [expr {$left_edge + 0.5}] [expr {[lindex $vss_rail 0] + 1.0}] $index

# Inner nets labelled for probes
port_label vcm metal5 [expr {[centre 7] + 20.0}] [dict get $bus_y vcm] 0
port_label vbn metal5 [expr {[centre 7] + 20.0}] [dict get $bus_y vbn] 0
foreach k $slices {
    port_label t$k metal5 [expr {[centre $k] + 17.5}] 20.0 0
}

select top cell
lassign [box values] llx lly urx ury
puts [format "azflash_core: %.2f x %.2f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] \
    [expr {($urx - $llx) * ($ury - $lly)}]]
select clear
gds write [file tail $out_gds]

# The integration view: pins as labelled, every other shape an obstruction
lef write [file rootname [file tail $out_gds]].lef -hide
quit -noprompt
