# azflash_ladder: the reference ladder under the slices, in the core's coordinates

drc off
units microns
snap internal

namespace eval ladder {

    proc snap {v} {expr {round($v * 200.0) / 200.0}}

    proc rect {layer x1 y1 x2 y2} {
        box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
            [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
        paint $layer
    }

    proc pad {layer x y {half 0.145}} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Generator cells put the instance's lower left corner at the box, so the
    # instance is placed again by its origin, the device's centre, turned by
    # 90 degrees so that the resistor runs along x
    proc place {inst x y params} {
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        magic::gencell sg13g2::rppd $inst {*}$params
        set cell [instance list celldef $inst]
        select cell $inst
        delete
        getcell $cell 90 child 0 0 parent [snap $x] [snap $y]
        identify $inst
        select clear
    }

    # Via stack from Metal1 up to Metal<top>. Its pads are 0.42 um wide,
    # which keeps every metal above the minimum area.
    proc stack {x y top} {
        set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
        foreach layer [lrange $layers 0 [expr {2 * $top - 2}]] {
            if {[string match via* $layer]} {
                pad $layer $x $y
            } else {
                pad $layer $x $y 0.21
            }
        }
    }

    # Rows and junctions

    variable pitch 35.0
    variable x_vrefn -122.5
    variable y_row -9.0
    variable width 2.0 ;# as the schematic, for matching
    variable length 30.5 ;# 4 kOhm segments, as the schematic
    variable dummy_length 8.0 ;# only gives the end heads a neighbour
    variable nets {vrefn t1 t2 t3 t4 t5 t6 t7 vrefp}

    proc junction_x {k} {
        variable pitch
        variable x_vrefn
        expr {$x_vrefn + $pitch * $k}
    }

    proc draw {} {
        variable pitch
        variable y_row
        variable width
        variable length
        variable dummy_length
        variable nets

        # rppd head: poly beyond the body, contact centre, Metal1 half sizes
        set head 0.43
        set head_centre 0.28
        set head_m1 0.145
        set head_half 0.98

        # A stale azflash_ladder.mag in the working folder would be loaded
        # under the drawing, so the cell is cleared first
        load azflash_ladder -silent
        select top cell
        select area
        delete
        select clear

        # Segments, and a dummy at each end with the junctions' gap to its
        # neighbour, so every head of a segment faces the same head
        set params [list w $width l $length bar 0 guard 0]
        for {set k 1} {$k <= 8} {incr k} {
            place xr$k [expr {[junction_x $k] - $pitch / 2.0}] $y_row $params
        }
        set head_in [expr {$pitch / 2.0 - $length / 2.0 - $head_centre}]
        set dummy_offset [expr {$dummy_length / 2.0 + $head_centre}]
        set dummy_left [expr {[junction_x 0] - $head_in - $dummy_offset}]
        set dummy_right [expr {[junction_x 8] + $head_in + $dummy_offset}]
        set params [list w $width l $dummy_length bar 0 guard 0]
        place xrdn $dummy_left $y_row $params
        place xrdp $dummy_right $y_row $params

        # Junctions: Metal1 over both heads and a stack up to the Metal5 pad
        # in the middle. At the ends the dummy's head is left out of the
        # Metal1, which stops at the pad on that side.
        set y1 [expr {$y_row - $head_half}]
        set y2 [expr {$y_row + $head_half}]
        for {set k 0} {$k <= 8} {incr k} {
            set x [junction_x $k]
            set left [expr {$k == 0 ? $x - 0.21 : $x - $head_in - $head_m1}]
            set right [expr {$k == 8 ? $x + 0.21 : $x + $head_in + $head_m1}]
            rect metal1 $left $y1 $right $y2
            stack $x $y_row 5

            # Magic moves a label that sits on a via to the via, so it goes
            # just beside the via on the Metal5 pad
            set y [expr {$y_row + 0.18}]
            box values [snap $x] [snap $y] [snap $x] [snap $y]
            label [lindex $nets $k] c metal5
        }

        # Substrate ring 1 um off the poly at the sides and below, its top
        # side under the vss strip at the cell's top edge. A p+ ring rather
        # than an n-well shield: the ring ties the substrate under the taps
        # to vss, where the slices' sources return, while a well under the
        # poly would couple vdd's switching into every tap through its
        # capacitance. The latches are some 60 um away, at the slices' far
        # edge.
        set ring_left [expr {$dummy_left - $dummy_length / 2.0 - $head - 1.0}]
        set ring_right [expr {$dummy_right + $dummy_length / 2.0 + $head + 1.0}]
        set ring_bottom [expr {$y_row - $width / 2.0 - 1.0}]
        set ring_top -3.3
        box values [snap $ring_left] [snap $ring_bottom] [snap $ring_right] [snap $ring_top]
        sg13g2::subconn_guard_draw

        # Dummies on vss: the outer heads reach the ring's sides, the inner
        # ones drop to its bottom
        foreach {centre side} [list $dummy_left -1 $dummy_right 1] {
            set outer [expr {$centre + $side * $dummy_offset}]
            set inner [expr {$centre - $side * $dummy_offset}]
            set ring [expr {$side < 0 ? $ring_left : $ring_right}]
            rect metal1 $ring [expr {$y_row - 0.25}] $outer [expr {$y_row + 0.25}]
            rect metal1 [expr {$inner - $head_m1}] $ring_bottom [expr {$inner + $head_m1}] $y_row
        }

        # vss strip on Metal4 along the top, as long as the ring's implant,
        # tied down to the ring about every 20 um
        set strip_top -3.0
        set strip_left [expr {$ring_left - 0.18}]
        set strip_right [expr {$ring_right + 0.18}]
        rect metal4 $strip_left [expr {$strip_top - 0.6}] $strip_right $strip_top
        set span [expr {$ring_right - $ring_left - 2.0}]
        set ties [expr {int(ceil($span / 20.0))}]
        for {set i 0} {$i <= $ties} {incr i} {
            stack [expr {$ring_left + 1.0 + $span * $i / $ties}] $ring_top 4
        }
        set x [expr {$strip_left + 0.3}]
        set y [expr {$strip_top - 0.3}]
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        label vss c metal4

        # Ports in the schematic's order
        set index 1
        foreach net {vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss} {
            select clear
            findlabel $net
            port make $index
            incr index
        }
        select clear

        select top cell
        lassign [box values] llx lly urx ury
        puts [format "azflash_ladder: %.2f x %.2f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] \
            [expr {($urx - $llx) * ($ury - $lly)}]]
        select clear
    }
}

ladder::draw

if {[info exists env(LADDER_GDS)]} {
    gds write $env(LADDER_GDS)
    quit -noprompt
}
