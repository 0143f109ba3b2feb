# azflash_bias: tail reference and vcm replica, drawn in the core's coordinates

namespace eval bias {
    # Geometry helpers

    proc snap {v} {expr {round($v * 200.0) / 200.0}}

    proc rect {layer x1 y1 x2 y2} {
        box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
        paint $layer
    }

    proc pad {layer x y {half 0.145}} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Generator cells put the instance's lower left corner at the box, so the
    # instance is placed again by its origin, which is the device's centre.
    proc place {inst generator x y params} {
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        magic::gencell sg13g2::$generator $inst {*}$params
        set cell [instance list celldef $inst]
        select cell $inst
        delete
        getcell $cell child 0 0 parent [snap $x] [snap $y]
        identify $inst
        select clear
    }

    # Device rows

    variable gap 0.34
    variable pitch 0.5
    variable up
    variable down
    variable row_top
    variable row_left
    variable row_right
    variable tracks
    variable first_upper
    variable last_lower

    proc half_width {kind w l} {
        if {$kind eq "space"} {return [expr {$w / 2.0}]}
        if {$kind eq "rppd"} {return 0.43}
        return [expr {$l / 2.0 + 0.34}]
    }

    proc row_extent {items} {
        set bottom 0.0
        set top 0.0
        foreach item $items {
            lassign $item inst kind w l
            if {$kind eq "space"} continue
            if {$kind eq "rppd"} {
                set b [expr {$l / 2.0 + 0.61}]
                set t $b
            } else {
                set b [expr {$w / 2.0 + 0.095 + ($kind eq "pmos" ? 0.31 : 0.18)}]
                set t [expr {$w / 2.0 + 0.275}]
            }
            if {$b > $bottom} {set bottom $b}
            if {$t > $top} {set top $t}
        }
        return [list $bottom $top]
    }

    proc row_width {items} {
        variable gap
        set width 0.0
        foreach item $items {
            lassign $item inst kind w l
            set width [expr {$width + 2 * [half_width $kind $w $l] + ($kind eq "nmos" || $kind eq "pmos" ? $gap : 0)}]
        }
        set last [lindex $items end 1]
        return [expr {$width - ($last eq "nmos" || $last eq "pmos" ? $gap : 0)}]
    }

    # MOS pins: drain left, source right, gate contact on top only.
    # rppd pins: first net on the top head, second on the bottom head.
    proc draw_row {name xc y items} {
        variable gap
        variable up
        variable down
        variable row_top
        variable row_left
        variable row_right
        set x [expr {$xc - [row_width $items] / 2.0}]
        set up($name) {}
        set down($name) {}
        foreach item $items {
            lassign $item inst kind w l
            set hw [half_width $kind $w $l]
            set xd [expr {$x + $hw}]
            if {$kind eq "space"} {
                set x [expr {$x + 2 * $hw}]
            } elseif {$kind eq "rppd"} {
                lassign [lrange $item 4 end] top bottom
                place $inst rppd $xd $y [list w $w l $l bar 0 guard 0]
                lappend up($name) [list $top $xd [expr {$y + $l / 2.0 + 0.28}]]
                lappend down($name) [list $bottom $xd [expr {$y - $l / 2.0 - 0.28}]]
                set x [expr {$x + 2 * $hw}]
            } else {
                lassign [lrange $item 4 end] drain gate source
                set dx [expr {$l / 2.0 + 0.19}]
                set y_sd [expr {$y - 0.095}]
                place $inst sg13_lv_$kind $xd $y [list w $w l $l nf 1 botc 0]
                lappend up($name) [list $gate $xd [expr {$y + $w / 2.0 + 0.125}]]
                lappend down($name) [list $drain [expr {$xd - $dx}] $y_sd]
                lappend down($name) [list $source [expr {$xd + $dx}] $y_sd]
                set x [expr {$x + 2 * $hw + $gap}]
            }
        }
        lassign [row_extent $items] bottom top
        set row_top($name) [expr {$y + $top}]
        set row_left($name) [expr {$xc - [row_width $items] / 2.0}]
        set row_right($name) [expr {$xc + [row_width $items] / 2.0}]
    }

    # Channels: each track is a list of nets that share it in x. Stubs run on
    # Metal2 from the pins to their track on Metal3.
    proc draw_tracks {channel pins track_list y_first step} {
        variable tracks
        set y $y_first
        foreach track $track_list {
            foreach net $track {
                set xs {}
                foreach p $pins {
                    lassign $p pin_net x y_pin
                    if {$pin_net ne $net} continue
                    rect metal2 [expr {$x - 0.1}] $y_pin [expr {$x + 0.1}] $y
                    pad via2 $x $y
                    lappend xs $x
                }
                if {$xs eq ""} {error "no pin of $net at track [snap $y]"}
                lappend tracks($net) [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $channel]
            }
            set y [expr {$y + $step}]
        }
        foreach p $pins {
            set net [lindex $p 0]
            set found 0
            foreach track $track_list {if {$net in $track} {set found 1}}
            if {!$found} {error "pin of $net has no track"}
        }
    }

    proc channel_height {lower upper {extra 0.0}} {
        variable pitch
        set n [expr {[llength $lower] + [llength $upper]}]
        return [expr {1.0 + ($n - 1) * $pitch + $extra}]
    }

    proc draw_channel {below above lower upper {extra 0.0}} {
        variable pitch
        variable up
        variable down
        variable row_top
        variable first_upper
        variable last_lower
        set y [expr {$row_top($below) + 0.5}]
        if {[llength $lower]} {
            draw_tracks ${below}_up $up($below) $lower $y $pitch
            set y [expr {$y + [llength $lower] * $pitch}]
        }
        set last_lower($below) [expr {$y - $pitch}]
        set y [expr {$y + $extra}]
        set first_upper($above) $y
        set y_top [expr {$y + ([llength $upper] - 1) * $pitch}]
        if {[llength $upper]} {
            draw_tracks ${above}_down $down($above) $upper $y_top [expr {-$pitch}]
        }
    }

    # Place a row so that the channel under it fits
    proc next_row_y {below items lower upper {extra 0.0}} {
        variable row_top
        lassign [row_extent $items] bottom top
        return [expr {$row_top($below) + [channel_height $lower $upper $extra] + $bottom}]
    }

    # Rows, bottom to top: {instance kind w l drain gate source},
    # {instance rppd w l top bottom} or {- space width}

    # The replica's 68 um and the filter's 38 um are series segments joined
    # alternately at the heads, so both ends of each chain come out on top.
    # Segments of unequal length stand apart, since a longer one's head would
    # sit 0.16 um from the shorter one's salicide block (Sal.d).
    variable rows
    set rows(res) {
        {xrdm1 rppd 0.5 19 vss vss}
        {xrf1 rppd 0.5 19 ibias f1}
        {xrf2 rppd 0.5 19 vbn f1}
        {- space 0.5}
        {xrr1 rppd 0.5 17 vr r1}
        {xrr2 rppd 0.5 17 r2 r1}
        {xrr3 rppd 0.5 17 r2 r3}
        {xrr4 rppd 0.5 17 vss r3}
        {xrdm2 rppd 0.5 17 vss vss}
    }

    # Diode and mirror as the slices' tail fingers, common-centroid DMMD,
    # and the replica as the slices' input fingers, each group between dummies
    set rows(nmos) {
        {xmdm1 nmos 4 2 vss vss vss}
        {xmd1 nmos 4 2 ibias ibias vss}
        {xmm1 nmos 4 2 pd vbn vss}
        {xmm2 nmos 4 2 pd vbn vss}
        {xmd2 nmos 4 2 ibias ibias vss}
        {xmdm2 nmos 4 2 vss vss vss}
        {xmdm3 nmos 2.5 0.5 vss vss vss}
        {xmr1 nmos 2.5 0.5 vcm vcm vr}
        {xmr2 nmos 2.5 0.5 vcm vcm vr}
        {xmr3 nmos 2.5 0.5 vcm vcm vr}
        {xmr4 nmos 2.5 0.5 vcm vcm vr}
        {xmdm4 nmos 2.5 0.5 vss vss vss}
    }

    set rows(pmos) {
        {xmpdm1 pmos 4 1 vdd vdd vdd}
        {xmpd pmos 4 1 pd pd vdd}
        {xmpr pmos 4 1 vcm pd vdd}
        {xmpdm2 pmos 4 1 vdd vdd vdd}
    }

    # Tracks of each channel, nearest the row first
    variable channels
    array set channels {
        res_down {{r1 r3 f1} {vss}}
        res_up {{r2} {vr} {ibias} {vbn} {vss}}
        nmos_down {{ibias} {pd} {vcm} {vr} {vss}}
        nmos_up {{vbn} {ibias} {vcm} {vss}}
        pmos_down {{pd} {vcm} {vdd}}
        pmos_up {{pd} {vdd}}
    }

    # Row centres in x. The stack puts the PMOS row across the vbn and vcm
    # pin lines, clear of the channels on either side.
    variable row_x
    array set row_x {res 150.0 nmos 148.0 pmos 140.0}
    variable ring_gap 2.4
    variable ring_bottom -0.8

    # Pins: Metal4 pads, each with a via3 onto a Metal3 line that its net's
    # column stretches
    variable pins {
        ibias 169.2 10.6 170.0 11.4
        vbn 126.0 38.5 127.0 39.1
        vcm 126.0 40.1 127.0 40.7
        vdd 126.0 47.5 127.0 49.5
        vss 126.0 63.5 127.0 65.5
    }

    # Columns on Metal4 join the tracks of one net across channels; a track
    # is stretched to its column.
    proc column {net x channels {plate_points {}} {ends {}}} {
        variable tracks
        set ys [concat $plate_points $ends]
        set kept {}
        foreach track $tracks($net) {
            lassign $track y x1 x2 channel
            if {$channel in $channels} {
                pad via3 $x $y
                lappend ys $y
                set track [list $y [expr {min($x1, $x)}] [expr {max($x2, $x)}] $channel]
            }
            lappend kept $track
        }
        set tracks($net) $kept
        foreach y $plate_points {pad via4 $x $y}
        if {[llength $ys] < 1} {error "column of $net meets no track"}
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.31)}]
        rect metal4 [expr {$x - 0.145}] [expr {$y1 - 0.145}] [expr {$x + 0.145}] [expr {$y2 + 0.145}]
    }

    proc track_y {net channel} {
        variable tracks
        foreach track $tracks($net) {
            if {[lindex $track 3] eq $channel} {return [lindex $track 0]}
        }
        error "$net has no track in $channel"
    }

    # MIM pair over the devices: bottom plates on vss, each top plate leaving
    # on TopMetal1 to a TopVia1 island right of the plates, over the vcm column
    variable cap_w 25.0
    variable cap_l 27.0
    variable cap_x 145.0
    variable cap_y {35.7 64.9}
    variable vcm_x 160.0

    proc cap {inst x y w l net_x} {
        place $inst cap_cmim $x $y [list w $w l $l]
        set edge [expr {$x + $w / 2.0 - 0.5}]
        rect metal6 $edge [expr {$y - 0.82}] $net_x [expr {$y + 0.82}]
        pad metal6 $net_x $y 0.82
        pad metal5 $net_x $y 0.5
        pad via5 $net_x $y 0.31
    }

    # Ring taps: a via stack from Metal1 up to the supply column
    proc tie {x y top} {
        pad metal1 $x $y 0.195
        pad metal2 $x $y 0.195
        pad via1 $x $y
        if {$top >= 3} {pad via2 $x $y 0.195}
        if {$top >= 4} {pad via3 $x $y}
    }

    proc build {} {
        variable rows
        variable channels
        variable row_x
        variable ring_gap
        variable ring_bottom
        variable pins
        variable up
        variable down
        variable row_top
        variable row_left
        variable row_right
        variable first_upper
        variable last_lower
        variable tracks
        variable cap_w
        variable cap_l
        variable cap_x
        variable cap_y
        variable vcm_x

        drc off
        units microns
        # Magic's own snap, which ours hides in this namespace
        magic::snap internal
        load azflash_bias -silent

        # Clear what an earlier source left in the cell
        box values -1000 -1000 1000 1000
        select area
        delete
        select clear
        array unset tracks

        # Stack the rows: resistors and NMOS in one p+ ring, the PMOS in the
        # well above
        set row_top(floor) 0.0
        set up(floor) {}
        foreach {name below lower upper extra} [list \
                res floor {} res_down 0.0 \
                nmos res res_up nmos_down 0.0 \
                pmos nmos nmos_up pmos_down $ring_gap] {
            set lower_tracks [expr {$lower eq "" ? {} : $channels($lower)}]
            set y [next_row_y $below $rows($name) $lower_tracks $channels($upper) $extra]
            draw_row $name $row_x($name) $y $rows($name)
            draw_channel $below $name $lower_tracks $channels($upper) $extra
        }
        set down(roof) {}
        draw_channel pmos roof $channels(pmos_up) {}

        foreach {net x1 y1 x2 y2} $pins {
            set x [expr {($x1 + $x2) / 2.0}]
            lappend tracks($net) [list [expr {($y1 + $y2) / 2.0}] $x $x pins]
        }

        cap xcd1 $cap_x [lindex $cap_y 1] $cap_w $cap_l $vcm_x
        cap xcd2 $cap_x [lindex $cap_y 0] $cap_w $cap_l $vcm_x

        # Columns; the vss column also drops onto the substrate ring and into
        # the bottom plates, the vdd column runs over the well ring's left side
        set vss_x 134.4
        set vdd_x [expr {$row_left(pmos) - 0.8}]
        column vss $vss_x {res_down res_up nmos_down nmos_up pins} $cap_y [list $ring_bottom]
        column vdd $vdd_x {pmos_down pmos_up pins}
        column pd 139.5 {nmos_down pmos_down pmos_up}
        column vbn 146.4 {res_up nmos_up pins}
        column vr 158.0 {res_up nmos_down}
        column vcm $vcm_x {nmos_down nmos_up pmos_down pins} $cap_y
        column ibias 163.0 {res_up nmos_down nmos_up pins}

        # The pin lines cross the rows between channels, so a track beside
        # one would short it
        foreach net [array names tracks] {
            foreach track $tracks($net) {
                lassign $track y x1 x2 channel
                if {$channel ne "pins"} continue
                foreach other [array names tracks] {
                    foreach near $tracks($other) {
                        lassign $near y_near x1_near x2_near channel_near
                        if {$channel_near eq "pins"} continue
                        if {abs($y_near - $y) < 0.5 && $x1_near < $x2 + 0.5 && $x2_near > $x1 - 0.5} {
                            error "pin line of $net at [snap $y] meets the $other track in $channel_near"
                        }
                    }
                }
            }
        }

        # Tracks and columns are as wide as the via pads, which leaves no
        # notches; short ones are stretched to the minimum area
        foreach net [array names tracks] {
            foreach track $tracks($net) {
                lassign $track y x1 x2
                set grow [expr {max(0.0, (0.31 - ($x2 - $x1)) / 2.0)}]
                rect metal3 [expr {$x1 - $grow - 0.145}] [expr {$y - 0.145}] \
                    [expr {$x2 + $grow + 0.145}] [expr {$y + 0.145}]
            }
        }

        # Guard rings: p+ around the resistors and NMOS, n+ in the well
        # around the PMOS
        set n_left [expr {min($row_left(res), $row_left(nmos)) - 0.8}]
        set n_right [expr {max($row_right(res), $row_right(nmos)) + 0.8}]
        box values [snap $n_left] [snap $ring_bottom] [snap $n_right] [snap [expr {$last_lower(nmos) + 0.6}]]
        ::sg13g2::subconn_guard_draw

        box values [snap $vdd_x] [snap [expr {$first_upper(pmos) - 0.6}]] \
            [snap [expr {$row_right(pmos) + 0.8}]] [snap [expr {$last_lower(pmos) + 0.6}]]
        ::sg13g2::nwell_draw

        tie $vss_x $ring_bottom 4
        tie $vdd_x [track_y vdd pmos_down] 3

        # Pin pads and ports in the schematic's order
        set index 1
        foreach {net x1 y1 x2 y2} $pins {
            rect metal4 $x1 $y1 $x2 $y2
            pad via3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
            box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
            label $net c metal4
            port make $index
            incr index
        }

        select top cell
        lassign [box values] llx lly urx ury
        puts [format "azflash_bias: %.2f x %.2f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] \
            [expr {($urx - $llx) * ($ury - $lly)}]]
        select clear
    }

    variable caller [cellname list self]
}

bias::build
if {[info exists env(BIAS_GDS)]} {
    file mkdir [file dirname $env(BIAS_GDS)]
    gds write $env(BIAS_GDS)
    quit -noprompt
}

# Back to the cell that sourced us
if {$bias::caller ne "(UNNAMED)"} {load $bias::caller}
