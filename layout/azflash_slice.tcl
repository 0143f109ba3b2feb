# azflash_slice: one comparator slice from the sg13g2 device generators

set out_gds [expr {[info exists env(SLICE_GDS)] ? $env(SLICE_GDS) : "build/layout/azflash_slice.gds"}]
set out_dir [file dirname $out_gds]
file mkdir $out_dir
cd $out_dir

drc off
units microns
snap internal
file delete -force azflash_slice.mag
load azflash_slice -silent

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

set gap 0.34
set pitch 0.5
set x0 0.0

proc half_width {kind l} {
    if {$kind eq "rppd"} {return 0.43}
    return [expr {$l / 2.0 + 0.34}]
}

proc row_extent {items} {
    set bottom 0.0
    set top 0.0
    foreach item $items {
        lassign $item inst kind w l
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
    set width 0.0
    foreach item $items {
        lassign $item inst kind w l
        set width [expr {$width + 2 * [half_width $kind $l] + ($kind eq "rppd" ? 0 : $::gap)}]
    }
    return [expr {$width - ([lindex $items end 1] eq "rppd" ? 0 : $::gap)}]
}

# MOS pins: drain left, source right, gate contact on top only.
# rppd pins: first net on the top head, second on the bottom head.
proc draw_row {name y items} {
    set x [expr {$::x0 - [row_width $items] / 2.0}]
    set ::up($name) {}
    set ::down($name) {}
    foreach item $items {
        lassign $item inst kind w l
        set hw [half_width $kind $l]
        set xc [expr {$x + $hw}]
        if {$kind eq "rppd"} {
            lassign [lrange $item 4 end] top bottom
            place $inst rppd $xc $y [list w $w l $l bar 0 guard 0]
            lappend ::up($name) [list $top $xc [expr {$y + $l / 2.0 + 0.28}]]
            lappend ::down($name) [list $bottom $xc [expr {$y - $l / 2.0 - 0.28}]]
            set x [expr {$x + 2 * $hw}]
        } else {
            lassign [lrange $item 4 end] drain gate source
            set dx [expr {$l / 2.0 + 0.19}]
            set y_sd [expr {$y - 0.095}]
            if {$w <= 0.5} {
                # The generator's drain and source Metal2 on a 0.5 um device
                # sits 0.12 um from the gate pad (M2.b); a lower via is drawn here
                place $inst sg13_lv_$kind $xc $y [list w $w l $l nf 1 botc 0 viasrc 0 viadrn 0]
                set y_sd [expr {$y - 0.145}]
                pad via1 [expr {$xc - $dx}] $y_sd
                pad via1 [expr {$xc + $dx}] $y_sd
            } else {
                place $inst sg13_lv_$kind $xc $y [list w $w l $l nf 1 botc 0]
            }
            array set ::pin [list $inst,D [expr {$xc - $dx}] $inst,G $xc $inst,S [expr {$xc + $dx}]]
            lappend ::up($name) [list $gate $xc [expr {$y + $w / 2.0 + 0.125}]]
            lappend ::down($name) [list $drain [expr {$xc - $dx}] $y_sd]
            lappend ::down($name) [list $source [expr {$xc + $dx}] $y_sd]
            set x [expr {$x + 2 * $hw + $::gap}]
        }
    }
    lassign [row_extent $items] bottom top
    set ::row_bottom($name) [expr {$y - $bottom}]
    set ::row_top($name) [expr {$y + $top}]
    set ::row_left($name) [expr {$::x0 - [row_width $items] / 2.0}]
    set ::row_right($name) [expr {$::x0 + [row_width $items] / 2.0}]
}

# Channels: each track is a list of nets that share it in x. Stubs run on
# Metal2 from the pins to their track on Metal3.
proc draw_tracks {channel pins tracks y_first step} {
    set y $y_first
    foreach track $tracks {
        foreach net $track {
            set xs {}
            foreach pin $pins {
                lassign $pin pin_net x y_pin
                if {$pin_net ne $net} continue
                rect metal2 [expr {$x - 0.1}] $y_pin [expr {$x + 0.1}] $y
                pad via2 $x $y
                lappend xs $x
            }
            if {$xs eq ""} {error "no pin of $net at track [snap $y]"}
            lappend ::tracks($net) [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $channel]
        }
        set y [expr {$y + $step}]
    }
    foreach pin $pins {
        set net [lindex $pin 0]
        set found 0
        foreach track $tracks {if {$net in $track} {set found 1}}
        if {!$found} {error "pin of $net has no track"}
    }
}

proc channel_height {lower upper {extra 0.0}} {
    set n [expr {[llength $lower] + [llength $upper]}]
    return [expr {1.0 + ($n - 1) * $::pitch + $extra}]
}

proc draw_channel {below above lower upper {extra 0.0}} {
    set y [expr {$::row_top($below) + 0.5}]
    if {[llength $lower]} {
        draw_tracks ${below}_up $::up($below) $lower $y $::pitch
        set y [expr {$y + [llength $lower] * $::pitch}]
    }
    set ::last_lower($below) [expr {$y - $::pitch}]
    set y [expr {$y + $extra}]
    set ::first_upper($above) $y
    set y_top [expr {$y + ([llength $upper] - 1) * $::pitch}]
    if {[llength $upper]} {
        draw_tracks ${above}_down $::down($above) $upper $y_top [expr {-$::pitch}]
    }
}

# Place a row so that the channel under it fits
proc next_row_y {below items lower upper {extra 0.0}} {
    lassign [row_extent $items] bottom top
    return [expr {$::row_top($below) + [channel_height $lower $upper $extra] + $bottom}]
}

# Rows, bottom to top: {instance kind w l drain gate source} or
# {instance rppd w l top bottom}

# Loads interleaved PNNPPNNP between dummies. Each rppd of 70 um is four
# series segments of 17.5 um, joined alternately at the top and bottom heads;
# the chains run in opposite directions so that dp and dn leave from
# mirrored segments.
set res_row {
    {xrd1 rppd 0.5 17.5 vss vss}
    {xrp1 rppd 0.5 17.5 vdd rp1}
    {xrn1 rppd 0.5 17.5 dp rn1}
    {xrn2 rppd 0.5 17.5 rn2 rn1}
    {xrp2 rppd 0.5 17.5 rp2 rp1}
    {xrp3 rppd 0.5 17.5 rp2 rp3}
    {xrn3 rppd 0.5 17.5 rn2 rn3}
    {xrn4 rppd 0.5 17.5 vdd rn3}
    {xrp4 rppd 0.5 17.5 dn rp3}
    {xrd2 rppd 0.5 17.5 vss vss}
}

# Input pair ABBAABBA in 2.5 um fingers, dummies at both ends, and the tail
# split in four fingers around it, so both sources meet the tail on one track
set pair_row {
    {xmt1 nmos 4 2 src vbn vss}
    {xmt2 nmos 4 2 src vbn vss}
    {xmd1 nmos 2.5 0.5 vss vss vss}
    {xm1a nmos 2.5 0.5 dn gp src}
    {xm2a nmos 2.5 0.5 dp gn src}
    {xm2b nmos 2.5 0.5 dp gn src}
    {xm1b nmos 2.5 0.5 dn gp src}
    {xm1c nmos 2.5 0.5 dn gp src}
    {xm2c nmos 2.5 0.5 dp gn src}
    {xm2d nmos 2.5 0.5 dp gn src}
    {xm1d nmos 2.5 0.5 dn gp src}
    {xmd2 nmos 2.5 0.5 vss vss vss}
    {xmt3 nmos 4 2 src vbn vss}
    {xmt4 nmos 4 2 src vbn vss}
}

# Switches mirrored about the equaliser: plate, gate-reset, latch-reset and
# bypass switches of one side to the left, the other side's to the right,
# cross switches in the middle and the phase buffers split between both ends
set nswitch_row {
    {xib_n nmos 0.5 0.13 ph_bn ph_b vss}
    {xia_n nmos 0.5 0.13 ph_an ph_a vss}
    {xig_n nmos 0.5 0.13 ph_gn ph_g vss}
    {xsap_n nmos 1 0.5 tap ph_a plp}
    {xsbp_n nmos 1 0.5 plp ph_b vin}
    {xsgp_n nmos 1 0.5 vcm ph_g gp}
    {xsop_n nmos 1 0.5 vcm ph_o lp}
    {xsyp_n nmos 0.5 0.13 lp byp dp}
    {xsox_n nmos 1 0.5 lp ph_o ln}
    {xsep_n nmos 1 0.13 dp ph_e dn}
    {xsgx_n nmos 1 0.5 gp ph_g gn}
    {xsyn_n nmos 0.5 0.13 dn byp ln}
    {xson_n nmos 1 0.5 ln ph_o vcm}
    {xsgn_n nmos 1 0.5 gn ph_g vcm}
    {xsbn_n nmos 1 0.5 tap ph_b pln}
    {xsan_n nmos 1 0.5 pln ph_a vin}
    {xio_n nmos 0.5 0.13 ph_on ph_o vss}
    {xie_n nmos 0.5 0.13 ph_en ph_e vss}
    {xiy_n nmos 0.5 0.13 bypn byp vss}
}

# The latch is mirrored about the centre, the A side (xa, ra, sa, qq) to
# the left and the B side to the right, with drain and source swapped on the
# right so that each device is the mirror image of its partner. The StrongARM
# integrates a few mV on xa and xb against about 14 fF: a fF of difference
# between the two sides gave tens of mV of latch offset. The input pair is
# interleaved ABAB between dummies, which the mirror maps onto itself, and
# the tail is split into one finger at each end of it.
set latch_row {
    {xor_n nmos 1 0.13 qd qq vss}
    {xsr2n nmos 0.5 0.13 qq qn vss}
    {xsr1n nmos 0.5 0.13 qq sb vss}
    {xsa_n nmos 0.5 0.13 sa ra vss}
    {xln1 nmos 2 0.5 ra rb xa}
    {xlta nmos 1 0.13 vss ph_l lt}
    {xld1 nmos 2 2 vss vss vss}
    {xli1a nmos 2 2 xa lp lt}
    {xli2a nmos 2 2 xb ln lt}
    {xli1b nmos 2 2 lt lp xa}
    {xli2b nmos 2 2 lt ln xb}
    {xld2 nmos 2 2 vss vss vss}
    {xltb nmos 1 0.13 lt ph_l vss}
    {xln2 nmos 2 0.5 xb ra rb}
    {xsb_n nmos 0.5 0.13 vss rb sb}
    {xsr3n nmos 0.5 0.13 vss sa qn}
    {xsr4n nmos 0.5 0.13 vss qq qn}
    {xoq_n nmos 1 0.13 vss qn q}
}

set pswitch_row {
    {xib_p pmos 1 0.13 ph_bn ph_b vdd}
    {xia_p pmos 1 0.13 ph_an ph_a vdd}
    {xig_p pmos 1 0.13 ph_gn ph_g vdd}
    {xsap_p pmos 2 0.5 tap ph_an plp}
    {xsbp_p pmos 2 0.5 plp ph_bn vin}
    {xsgp_p pmos 2 0.5 vcm ph_gn gp}
    {xsop_p pmos 2 0.5 vcm ph_on lp}
    {xsyp_p pmos 1 0.13 lp bypn dp}
    {xsox_p pmos 2 0.5 lp ph_on ln}
    {xsep_p pmos 2 0.13 dp ph_en dn}
    {xsgx_p pmos 2 0.5 gp ph_gn gn}
    {xsyn_p pmos 1 0.13 dn bypn ln}
    {xson_p pmos 2 0.5 ln ph_on vcm}
    {xsgn_p pmos 2 0.5 gn ph_gn vcm}
    {xsbn_p pmos 2 0.5 tap ph_bn pln}
    {xsan_p pmos 2 0.5 pln ph_an vin}
    {xio_p pmos 1 0.13 ph_on ph_o vdd}
    {xie_p pmos 1 0.13 ph_en ph_e vdd}
    {xiy_p pmos 1 0.13 bypn byp vdd}
}

set platch_row {
    {xor_p pmos 2 0.13 qd qq vdd}
    {xsr2p pmos 1 0.13 qq qn sr1}
    {xsr1p pmos 1 0.13 sr1 sb vdd}
    {xsa_p pmos 1 0.13 sa ra vdd}
    {xlr3 pmos 0.5 0.13 xa ph_l vdd}
    {xlr1 pmos 0.5 0.13 ra ph_l vdd}
    {xlp1 pmos 2 0.5 ra rb vdd}
    {xlp2 pmos 2 0.5 vdd ra rb}
    {xlr2 pmos 0.5 0.13 vdd ph_l rb}
    {xlr4 pmos 0.5 0.13 vdd ph_l xb}
    {xsb_p pmos 1 0.13 vdd rb sb}
    {xsr3p pmos 1 0.13 vdd sa sr2}
    {xsr4p pmos 1 0.13 sr2 qq qn}
    {xoq_p pmos 2 0.13 vdd qn q}
}

# Tracks of each channel, nearest the row first; vss tracks between the
# latch inputs screen them from each other and from the latch nodes
set res_down {{rn1 rn3} {rp1 rp3} {vss}}
set res_up {{rp2} {rn2} {dp} {vdd} {dn} {vss}}
set pair_down {{dn} {src} {dp} {vss}}
set pair_up {{gp} {gn} {vss} {vbn}}
set nswitch_down {{ph_bn ph_an ph_gn ph_on ph_en bypn} {gp gn} {plp pln} {dp dn} {lp ln} {vss} {tap} {vin} {vcm}}
set nswitch_up {{ph_a} {ph_b} {ph_g} {ph_e} {byp} {ph_o}}
set latch_down {{vss} {xa} {qd qq sa ra lt rb sb qn q} {xb} {vss}}
set latch_up {{ph_l} {vss} {lp} {vss} {ln} {vss} {ra} {rb} {vss} {sa} {sb} {qq} {qn}}
set pswitch_down {{ph_bn ph_an ph_gn ph_on ph_en bypn} {gp gn} {plp pln} {dp dn} {lp ln} {vdd} {tap} {vin} {vcm}}
set pswitch_up {{ph_b ph_a ph_g ph_o ph_e byp} {ph_an} {ph_bn} {ph_gn} {ph_on} {ph_en} {bypn}}
set platch_down {{qd sr1 xa xb sr2 q} {qq sa ra rb sb qn} {vdd}}
set platch_up {{ph_l} {ra} {rb} {ph_l} {qq} {qn} {sa} {sb}}

# Stack the rows: loads, pair and NMOS switches in one p+ ring, the PMOS in
# the well above, and the StrongARM's NMOS in a second p+ ring on top, so
# that no switch or gate column runs beside a latch column
set ring_gap 2.4
set y_floor 0.0
set row_top(floor) $y_floor
set up(floor) {}
set stack {
    res floor {} res_down 0.0
    pair res res_up pair_down 0.0
    nswitch pair pair_up nswitch_down 0.0
    pswitch nswitch nswitch_up pswitch_down ring_gap
    platch pswitch pswitch_up platch_down 0.0
    latch platch platch_up latch_down ring_gap
}
foreach {name below lower upper extra} $stack {
    set lower_tracks [expr {$lower eq "" ? {} : [set $lower]}]
    set extra [expr {$extra eq "ring_gap" ? $ring_gap : $extra}]
    set items [set ${name}_row]
    draw_row $name [next_row_y $below $items $lower_tracks [set $upper] $extra] $items
    draw_channel $below $name $lower_tracks [set $upper] $extra
}
set down(roof) {}
draw_channel latch roof $latch_up {}


# Columns on Metal4 join the tracks of one net across channels; a track is
# stretched to its column, so a column sits inside the free span of every
# shared track it meets.
proc column {net x channels {plate_points {}}} {
    set ys $plate_points
    set kept {}
    foreach track $::tracks($net) {
        lassign $track y x1 x2 channel
        if {$channel in $channels} {
            pad via3 $x $y
            lappend ys $y
            set track [list $y [expr {min($x1, $x)}] [expr {max($x2, $x)}] $channel]
        }
        lappend kept $track
    }
    set ::tracks($net) $kept
    foreach y $plate_points {pad via4 $x $y}
    if {[llength $ys] < 1} {error "column of $net meets no track"}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.31)}]
    rect metal4 [expr {$x - 0.145}] [expr {$y1 - 0.145}] [expr {$x + 0.145}] [expr {$y2 + 0.145}]
}

proc match_tracks {a b channels} {
    foreach channel $channels {
        set x1 {}
        set x2 {}
        foreach net [list $a $b] {
            foreach track $::tracks($net) {
                if {[lindex $track 3] ne $channel} continue
                lappend x1 [lindex $track 1]
                lappend x2 [lindex $track 2]
            }
        }
        set x1 [tcl::mathfunc::min {*}$x1]
        set x2 [tcl::mathfunc::max {*}$x2]
        foreach net [list $a $b] {
            set kept {}
            foreach track $::tracks($net) {
                if {[lindex $track 3] eq $channel} {set track [lreplace $track 1 2 $x1 $x2]}
                lappend kept $track
            }
            set ::tracks($net) $kept
        }
    }
}

# Tracks and columns are as wide as the via pads, which leaves no notches;
# short ones are stretched to the minimum area
proc draw_all_tracks {} {
    foreach net [array names ::tracks] {
        foreach track $::tracks($net) {
            lassign $track y x1 x2
            set grow [expr {max(0.0, (0.31 - ($x2 - $x1)) / 2.0)}]
            rect metal3 [expr {$x1 - $grow - 0.145}] [expr {$y - 0.145}] [expr {$x2 + $grow + 0.145}] [expr {$y + 0.145}]
        }
    }
}

proc track_y {net channel} {
    foreach track $::tracks($net) {
        if {[lindex $track 3] eq $channel} {return [lindex $track 0]}
    }
    error "$net has no track in $channel"
}

set switches {nswitch_down pswitch_down}
set latch_channels {latch_down latch_up platch_down platch_up}

# MIM array: p side left, n side right; Co, Cs, Cc from the bottom. The
# array covers the loads, the pair and their channels, where no phase line
# runs under a bottom plate, and Cc sits over the gate tracks.
set cap_pitch 11.9
set cap_x [expr {$cap_pitch / 2.0}]
set cc_y [expr {([track_y gp pair_up] + [track_y gn pair_up]) / 2.0}]
set cs_y [expr {$cc_y - $cap_pitch}]
set co_y [expr {$cs_y - $cap_pitch}]

# Phase buffers: inputs at the gate, outputs one pad left of the drain
foreach {inverter input output} {xib ph_b ph_bn xia ph_a ph_an xig ph_g ph_gn xio ph_o ph_on xie ph_e ph_en xiy byp bypn} {
    column $input $pin(${inverter}_n,G) {nswitch_up pswitch_up}
    column $output [expr {$pin(${inverter}_n,D) - 0.29}] {nswitch_down pswitch_down pswitch_up}
}

# Plates, gates and latch inputs
column tap -6.0 $switches
column vin -1.3 $switches
column vcm 0.95 $switches
column gp -4.6 [concat pair_up $switches]
column gn 5.25 [concat pair_up $switches]
column gp -6.4 {pair_up} [list [track_y gp pair_up]]
column gn 6.4 {pair_up} [list [track_y gn pair_up]]
column lp -8.2 [concat latch_up $switches] [list $cs_y]
column ln 8.2 [concat latch_up $switches] [list $cs_y]
column plp -14.0 $switches [list $cc_y]
column pln 14.0 $switches [list $cc_y]
column dp -14.6 [concat res_up pair_down $switches] [list $co_y $cs_y]
column dn 14.6 [concat res_up pair_down $switches] [list $co_y $cs_y]

# StrongARM and SR latch, mirrored. A net that shares a track with its
# neighbours in two channels gets one column in each and meets itself on a
# gate track. ph_l drops in the centre, which keeps its tracks short: seven
# slices of full-width ph_l tracks slowed its edge from 1.5 to 4.4 ns.
column ph_l 0.0 {latch_up platch_up}
foreach {net x channels} {
    qd -16.01 {platch_down latch_down}
    qq -14.24 {latch_down latch_up platch_up}
    qq -6.44 {platch_down platch_up}
    sa -12.54 {latch_down latch_up platch_up}
    sa -4.65 {platch_down platch_up}
    ra -11.41 {latch_down latch_up platch_up}
    ra -1.74 {platch_down platch_up}
    xa -3.5 {platch_down latch_down}
} {
    column $net $x $channels
}
foreach {net x channels} {
    q 16.01 {platch_down latch_down}
    qn 14.24 {latch_down latch_up platch_up}
    qn 6.44 {platch_down platch_up}
    sb 12.54 {latch_down latch_up platch_up}
    sb 4.65 {platch_down platch_up}
    rb 11.41 {latch_down latch_up platch_up}
    rb 1.74 {platch_down platch_up}
    xb 3.5 {platch_down latch_down}
} {
    column $net $x $channels
}

# Supplies; the left vss column also drops onto the substrate ring. Four
# more vss columns screen the plate, output and latch-input columns from
# the phase buffers' columns and run on as far as those.
set ring_bottom -0.8
column vss -7.2 {res_down res_up pair_down pair_up nswitch_down latch_down latch_up} [list $co_y]
column vss 7.2 {res_down res_up pair_down pair_up nswitch_down latch_down latch_up} [list $co_y]
set screen_top [track_y ph_bn pswitch_up]
foreach x {-8.8 8.8} {
    column vss $x {res_down res_up pair_down pair_up nswitch_down}
    rect metal4 [expr {$x - 0.145}] [track_y vss nswitch_down] [expr {$x + 0.145}] $screen_top
}
foreach x {-13.4 13.4} {
    column vss $x {res_down res_up pair_down pair_up nswitch_down latch_down latch_up}
}
column vdd -15.2 {res_up pswitch_down platch_down}
column vdd 15.2 {res_up pswitch_down platch_down}

# Both halves of each differential pair of nets get the same track span, so
# every column that crosses one crosses the other too
match_tracks gp gn {pair_up}
match_tracks lp ln {latch_up}
match_tracks xa xb {latch_down}
foreach {a b} {ra rb sa sb qq qn} {match_tracks $a $b {latch_up platch_up}}
draw_all_tracks


# Guard rings: p+ around each NMOS block, n+ in the well around the PMOS
set n_half 0.0
foreach r {res pair nswitch} {set n_half [expr {max($n_half, $row_right($r) + 0.8)}]}
box values [snap -$n_half] [snap $ring_bottom] [snap $n_half] [snap [expr {$last_lower(nswitch) + 0.6}]]
sg13g2::subconn_guard_draw

# The well ring's left side runs under the vdd column
set p_half 15.2
box values [snap -$p_half] [snap [expr {$first_upper(pswitch) - 0.6}]] [snap $p_half] [snap [expr {$last_lower(platch) + 0.6}]]
sg13g2::nwell_draw

set latch_half [expr {$row_right(latch) + 0.8}]
set latch_ring_bottom [expr {$first_upper(latch) - 0.6}]
box values [snap -$latch_half] [snap $latch_ring_bottom] [snap $latch_half] [snap [expr {$last_lower(latch) + 0.6}]]
sg13g2::subconn_guard_draw

# Ring taps: a via stack from Metal1 up to the supply column
proc tie {x y top} {
    pad metal1 $x $y 0.195
    pad metal2 $x $y 0.195
    pad via1 $x $y
    if {$top >= 3} {pad via2 $x $y 0.195}
    if {$top >= 4} {pad via3 $x $y}
}
tie -7.2 $ring_bottom 4
rect metal4 -7.345 [expr {$ring_bottom - 0.145}] -7.055 [track_y vss res_down]
tie [expr {-$p_half}] [track_y vdd pswitch_down] 3
tie -13.4 $latch_ring_bottom 4

# Capacitors; each top plate leaves on TopMetal1 to a TopVia1 island
# outside the bottom plates, over its column
proc cap {inst x y size net_x} {
    place $inst cap_cmim $x $y [list w $size l $size]
    set edge [expr {$x < 0 ? $x - $size / 2.0 + 0.5 : $x + $size / 2.0 - 0.5}]
    rect metal6 [expr {min($edge, $net_x)}] [expr {$y - 0.82}] [expr {max($edge, $net_x)}] [expr {$y + 0.82}]
    pad metal6 $net_x $y 0.82
    pad metal5 $net_x $y 0.5
    pad via5 $net_x $y 0.31
}
cap xccp -$cap_x $cc_y 10 -14.0
cap xccn $cap_x $cc_y 10 14.0
cap xcsp -$cap_x $cs_y 10 -14.6
cap xcsn $cap_x $cs_y 10 14.6
cap xcop -$cap_x $co_y 9 -14.6
cap xcon $cap_x $co_y 9 14.6

# Ports in the schematic's order, labelled on their Metal3 tracks
set index 1
foreach {net channel} {vin nswitch_down tap nswitch_down vcm nswitch_down vbn pair_up
        ph_b nswitch_up ph_l platch_up ph_e nswitch_up ph_g nswitch_up ph_o nswitch_up
        ph_a nswitch_up byp nswitch_up q latch_down vdd platch_down vss latch_down} {
    foreach track $tracks($net) {
        lassign $track y x1 x2 track_channel
        if {$track_channel ne $channel} continue
        box values [snap $x1] [snap $y] [snap $x1] [snap $y]
        label $net c metal3
        port make $index
        incr index
        break
    }
}

select top cell
lassign [box values] llx lly urx ury
puts [format "azflash_slice: %.2f x %.2f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] \
    [expr {($urx - $llx) * ($ury - $lly)}]]
select clear
gds write [file tail $out_gds]
quit -noprompt
