# ------------------------------------------------------------------
# domira_bias.tcl : Magic layout of the constant-gm bias
# ------------------------------------------------------------------

drc off
snap internal
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout domira_core_draw.tcl]
load domira_bias -force

# ------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------

# The small devices and the thin resistors fill the lower band, the NMOS
# row, the PMOS pair and the output row stand above them, and R2 runs up
# the right side. pg, ng and po rise on metal 4 in a spine at the left.
# The ring's right side follows R2.
set ring_left    0.0
set ring_bottom  0.0
set row_left     8.0

set vdd_strap    {0.0 2.6}
set spine_x      [dict create po 3.5 ng 4.7 pg 5.9]
set vss_drop     7.0

set lower_y      1.6
set device_y     9.2
set upper_y      16.4
set nmos_y       42.8
set pair_y       60.9
set output_y     85.1
set resistor_y   2.2
set loop_res_y   9.6

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# ------------------------------------------------------------------
# Procedures of the bias
# ------------------------------------------------------------------

# One matched row from the kit's generator, centred at height y with its
# diffusion's left edge at x. The generator is asked for two fingers
# more than the device has, and the first and last are the dummies, so
# they abut at the finger pitch in the same diffusion. At these lengths
# it contacts every gate at both ends, each with its own metal 1 pad.
proc place_row {name device w l fingers x y} {
    set nf [expr {$fingers + 2}]
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    set dev [place_mos $name $device [list w $w l $l nf $nf guard 0] \
        [expr {$x + $width / 2.0}] $y]
    lassign [dict get $dev diff] x1 y1 x2 y2
    lassign [dict get $dev poly] px1 py1 px2 py2

    # The generator's gate pads lie 0.05 to 0.28 um inside the poly's ends.
    dict set dev pad_top    [list [expr {$py2 - 0.28}] [expr {$py2 - 0.05}]]
    dict set dev pad_bottom [list [expr {$py1 + 0.05}] [expr {$py1 + 0.28}]]
    dict set dev bar_top    [list [expr {$py2 - 0.28}] [expr {$py2 + 0.35}]]
    dict set dev bar_bottom [list [expr {$py1 - 0.35}] [expr {$py1 + 0.28}]]
    dict set dev join_top    [list [expr {$py2 + 0.1}] [expr {$py2 + 0.35}]]
    dict set dev join_bottom [list [expr {$py1 - 0.35}] [expr {$py1 - 0.1}]]
    dict set dev tap_top    [expr {$py2 + 0.55}]
    dict set dev tap_bottom [expr {$py1 - 0.55}]
    foreach strip [dict get $dev strips] {
        rect metal1 [expr {$strip - 0.13}] $y1 [expr {$strip + 0.13}] $y2
    }
    return $dev
}

proc strip_x {dev index} {
    return [lindex [dict get $dev strips] $index]
}

# Metal 1 bar over the pads of the real gates, on the top or bottom side
proc gate_bar {dev side} {
    lassign [dict get $dev bar_$side] y1 y2
    set strips [dict get $dev strips]
    rect metal1 [expr {[lindex $strips 1] + 0.165}] $y1 \
        [expr {[lindex $strips end-1] - 0.165}] $y2
}

# Each dummy's gate pads are tied on metal 1 to its outer strip
proc dummy_ties {dev} {
    lassign [dict get $dev diff] x1 y1 x2 y2
    set strips [dict get $dev strips]
    foreach {outer inner} [list [lindex $strips 0] [lindex $strips 1] \
            [lindex $strips end] [lindex $strips end-1]] {
        set sign [expr {$inner > $outer ? 1 : -1}]
        foreach side {top bottom} edge [list $y2 $y1] {
            lassign [dict get $dev pad_$side] p1 p2
            set far [expr {$side eq "top" ? $p2 : $p1}]
            rect metal1 [expr {$outer - 0.13}] $edge [expr {$outer + 0.13}] $far
            rect metal1 [expr {$outer - $sign * 0.13}] $p1 \
                [expr {$inner - $sign * 0.165}] $p2
        }
    }
}

# Outer strip carried on up or down to the row's tap strip
proc outer_to_tap {dev end side} {
    set x [strip_x $dev $end]
    lassign [dict get $dev pad_$side] p1 p2
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.13}] $p1 [expr {$x + 0.13}] [expr {[dict get $dev tap_top] + 0.3}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {[dict get $dev tap_bottom] - 0.3}] [expr {$x + 0.13}] $p2
    }
}

# Diode: a drain strip joined to the gate bar over it
proc diode {dev index side} {
    set x [strip_x $dev $index]
    lassign [dict get $dev diff] x1 y1 x2 y2
    lassign [dict get $dev pad_$side] p1 p2
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $p2
    } else {
        rect metal1 [expr {$x - 0.2}] $p1 [expr {$x + 0.2}] $y1
    }
}

# Via 1 from each listed strip to the metal 2 band between y1 and y2
proc band_vias {dev indices y1 y2} {
    foreach index $indices {
        set x [strip_x $dev $index]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# Tap strip 0.6 um high from x1 to x2, with its metal 1
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        lassign {nsd nsc} diffusion contact
    } else {
        lassign {psd psc} diffusion contact
    }
    rect $diffusion $x1 $y [expr {$x2}] [expr {$y + 0.6}]
    rect locali $x1 $y $x2 [expr {$y + 0.6}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect metal1 $x1 $y $x2 [expr {$y + 0.6}]
}

# N-tap column 0.27 um beyond an end of a PMOS diffusion, joined on li1
# to the outer strip
proc end_ntap {dev end} {
    lassign [dict get $dev diff] x1 y1 x2 y2
    set x [strip_x $dev $end]
    if {$end eq "end"} {
        lassign [list [expr {$x2 + 0.27}] [expr {$x2 + 0.77}]] near far
    } else {
        lassign [list [expr {$x1 - 0.77}] [expr {$x1 - 0.27}]] near far
    }
    rect nsd $near [expr {$y1 + 0.2}] $far [expr {$y2 - 0.2}]
    rect locali $near [expr {$y1 + 0.2}] $far [expr {$y2 - 0.2}]
    set centre [expr {($near + $far) / 2.0}]
    rect nsc [expr {$centre - 0.085}] [expr {$y1 + 0.4}] [expr {$centre + 0.085}] \
        [expr {$y2 - 0.4}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect locali [expr {min($x, $near)}] [expr {$y - 0.6}] [expr {max($x, $far)}] \
        [expr {$y + 0.6}]
}

# Landing of a metal 4 line at (x, y1 .. y2) from metal 1 or 2 below
proc landing {x y1 y2 bottom} {
    set top [expr {max($y2 + 0.06, $y1 + 0.54)}]
    set layers [lrange {metal1 metal2 metal3} [expr {$bottom - 1}] end]
    foreach layer $layers {
        rect $layer [expr {$x - 0.3}] [expr {$y1 - 0.06}] [expr {$x + 0.3}] $top
    }
    stack [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 $bottom 4
}

# Metal 1 head of a resistor at (x, y) down or up to a metal 3 track
proc head_stub {x y net} {
    global track_y
    lassign $track_y(upper,$net) ty1 ty2
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {min($y - 0.2, $ty1)}] [expr {$x + 0.14}] \
        [expr {max($y + 0.2, $ty2)}]
    rect via2 [expr {$x - 0.14}] [expr {$ty1 + 0.06}] [expr {$x + 0.14}] [expr {$ty2 - 0.06}]
    track_use upper $net $x
}

# Array of high-resistance poly pieces, lowest head at y, joined in series
# on metal 1 so that both ends are upper heads. Returns the two ends.
proc thin_resistor {name length pieces x y} {
    set params [list w 0.35 l $length nx $pieces guard 0]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params]
    set heads [probe $cell "xpolycontact"]
    set body  [probe $cell "ppolyres"]
    lassign $heads hx1 hy1 hx2 hy2
    set ox [um [iu [expr {$x - $hx1}]]]
    set oy [um [iu [expr {$y - $hy1}]]]
    box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
    getcell $cell child 0 0
    identify $name
    set pitch [expr {$pieces > 1 ? ($hx2 - $hx1 - 0.35) / ($pieces - 1) : 0.0}]
    set low  [list [expr {$hy1 + $oy + 0.1}] [expr {[lindex $body 1] + $oy - 0.1}]]
    set high [list [expr {[lindex $body 3] + $oy + 0.1}] [expr {$hy2 + $oy - 0.1}]]
    set xs {}
    for {set i 0} {$i < $pieces} {incr i} {
        lappend xs [expr {$x + 0.175 + $i * $pitch}]
    }
    for {set i 0} {$i < $pieces - 1} {incr i} {
        set head [expr {$i % 2 == 0 ? $low : $high}]
        lassign $head y1 y2
        rect metal1 [expr {[lindex $xs $i] - 0.125}] [expr {$y1 + 0.3}] \
            [expr {[lindex $xs $i+1] + 0.125}] [expr {$y2 - 0.3}]
    }
    set centre [expr {([lindex $high 0] + [lindex $high 1]) / 2.0}]
    return [dict create ends [list [lindex $xs 0] [lindex $xs end]] y $centre \
        right [expr {$hx2 + $ox}]]
}

# Resistor from the kit's generator with its lowest head at y and its
# left edge at x. Returns the heads' boxes.
proc place_resistor {name device params body_layer head_layer x y} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    set body [probe $cell $body_layer]
    set heads [probe $cell $head_layer]
    lassign $heads hx1 hy1 hx2 hy2
    lassign $body bx1 by1 bx2 by2
    set ox [um [iu [expr {$x - $bx1}]]]
    set oy [um [iu [expr {$y - $hy1}]]]
    box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
    getcell $cell child 0 0
    identify $name
    return [dict create x1 [expr {$bx1 + $ox}] x2 [expr {$bx2 + $ox}] \
        low  [list [expr {$hy1 + $oy}] [expr {$by1 + $oy}]] \
        high [list [expr {$by2 + $oy}] [expr {$hy2 + $oy}]]]
}


# Metal 4 riser from a lower track to the same net's upper track
proc channel_riser {x net} {
    global track_y
    lassign $track_y(lower,$net) ly1 ly2
    lassign $track_y(upper,$net) uy1 uy2
    rect via2 [expr {$x - 0.14}] [expr {$ly1 + 0.06}] [expr {$x + 0.14}] [expr {$ly2 - 0.06}]
    rect metal3 [expr {$x - 0.3}] [expr {$ly1 - 0.1}] [expr {$x + 0.3}] [expr {$ly2 + 0.1}]
    rect via3 [expr {$x - 0.2}] $ly1 [expr {$x + 0.2}] $ly2
    rect metal4 [expr {$x - 0.25}] [expr {$ly1 - 0.1}] [expr {$x + 0.25}] [expr {$uy2 + 0.1}]
    rect via3 [expr {$x - 0.2}] [expr {$uy1 + 0.04}] [expr {$x + 0.2}] [expr {$uy2 - 0.04}]
    track_use lower $net $x
    track_use upper $net $x
}

# ------------------------------------------------------------------
# Output row
# ------------------------------------------------------------------

# Drain strips, left to right. MPI is 40 fingers, MPC 4 and MP3 2, all
# W = 20 um and L = 2 um, with the sources on VDD between them.
set output_plan {MPI MPI MPI MPI MPI MPC MPI MPI MPI MPI MPI MP3
                 MPI MPI MPI MPI MPI MPC MPI MPI MPI MPI MPI}

set output [place_row OUTPUT $pfet 20 2 46 $row_left $output_y]
lassign [dict get $output diff] out_x1 out_y1 out_x2 out_y2
set vdd_band  [list [expr {$output_y - 9.7}] [expr {$output_y - 3.4}]]
set iref_band [list [expr {$output_y - 3.0}] [expr {$output_y + 5.4}]]
set icas_band [list [expr {$output_y + 5.8}] [expr {$output_y + 9.7}]]

set sources {0 48}
set drains [dict create MPI {} MPC {} MP3 {}]
for {set i 1} {$i <= 47} {incr i 2} {
    lappend sources $i
}
set index 2
foreach name $output_plan {
    dict lappend drains $name $index
    incr index 2
}
gate_bar $output top
gate_bar $output bottom
dummy_ties $output
foreach index [dict get $drains MP3] {
    diode $output $index top
}
band_vias $output $sources {*}$vdd_band
band_vias $output [dict get $drains MPI] {*}$iref_band
band_vias $output [dict get $drains MPC] {*}$icas_band

# Cut counts are sized from the worst settled current at ff_hot (125 C)
# against half the kit's ratings at 90 C (mcon 0.36, via 1 0.29, via 2
# and via 3 0.48 mA a cut, metal 1 and 2 2.8 mA/um, metal 3 and 4
# 6.8 mA/um).

# IREF, 1.37 mA: 20 strips of 55 mcon and 26 via 1 cuts (1100 and 520,
# 0.0012 and 0.0026 mA a cut) onto a metal 2 band 8.4 um wide that runs
# to the right edge (0.16 mA/um)
# ICAS, 0.135 mA: 2 strips of 55 mcon and 12 via 1 cuts (110 and 24,
# 0.0012 and 0.0056 mA a cut) onto a band 3.9 um wide
foreach band [list $iref_band $icas_band] {
    lassign $band y1 y2
    rect metal2 $out_x1 $y1 $out_x2 $y2
}

# VDD, 1.73 mA for the whole bias: 26 strips of 55 mcon and 19 via 1
# cuts (1430 and 494), a metal 2 band 6.3 um wide, 75 via 2 cuts onto the
# strap (0.023 mA a cut) and the strap 2.6 um wide (0.66 mA/um)
lassign $vdd_band y1 y2
rect metal2 [lindex $vdd_strap 0] $y1 $out_x2 $y2
rect via2 [expr {[lindex $vdd_strap 0] + 0.3}] [expr {$y1 + 0.2}] \
    [expr {[lindex $vdd_strap 1] - 0.3}] [expr {$y2 - 0.2}]

# well and its taps
set tap_top    [dict get $output tap_top]
set tap_bottom [expr {[dict get $output tap_bottom] - 0.6}]
tap_strip n $out_x1 $out_x2 $tap_top
tap_strip n $out_x1 $out_x2 $tap_bottom
rect nwell [expr {$out_x1 - 0.18}] [expr {$tap_bottom - 0.18}] \
    [expr {$out_x2 + 0.18}] [expr {$tap_top + 0.78}]
outer_to_tap $output 0 top
outer_to_tap $output end top
outer_to_tap $output end bottom
foreach index {9 25 41} {
    set x [expr {([strip_x $output $index] + [strip_x $output [expr {$index + 1}]]) / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$tap_bottom + 0.17}] [expr {$x + 0.13}] \
        [expr {$tap_bottom + 0.43}]
    rect metal2 [expr {$x - 0.14}] [expr {$tap_bottom + 0.1}] [expr {$x + 0.14}] \
        [lindex $vdd_band 0]
}

# po: the lower gate bar through via 1 to metal 2, left to the spine
lassign [dict get $output bar_bottom] y1 y2
set x [expr {[strip_x $output 1] + 0.6}]
rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.12}] [expr {$x + 0.43}] [expr {$y2 - 0.12}]
rect metal2 [expr {[dict get $spine_x po] - 0.3}] [expr {$y1 + 0.06}] [expr {$x + 0.5}] \
    [expr {$y2 - 0.06}]
set po_top [list [expr {$y1 + 0.12}] [expr {$y2 - 0.12}]]
landing [dict get $spine_x po] {*}$po_top 2

# ------------------------------------------------------------------
# PMOS pair
# ------------------------------------------------------------------

# Drain strips, left to right, over five diffusions of four fingers. MP2
# has its own wells at rs, so it cannot share a diffusion with MP1, and
# its four segments stand in two wells either side of MP1.
set pair_plan  {MP2 MP2 MP2 MP2 MP1 MP1 MP2 MP2 MP2 MP2}
set pair_wells {{MP2A MP2B} MP1 {MP2C MP2D}}
set pair_fingers 4     ;# MP1's four fingers in one segment
set segment_gap  1.0   ;# diffusions of one well, joined over the dummies
set well_gap     2.41  ;# well spacing with MP1's end taps

set x $row_left
set pair_segments {}
foreach well $pair_wells {
    foreach name $well {
        set pair($name) [place_row $name $pfet 14.8 3.5 $pair_fingers $x $pair_y]
        lassign [dict get $pair($name) diff] x1 y1 x2 y2
        set x [expr {$x2 + $segment_gap}]
        lappend pair_segments $name
    }
    set x [expr {$x - $segment_gap + $well_gap}]
}
set rs_band  [list [expr {$pair_y - 7.1}] [expr {$pair_y - 3.0}]]
set ng_band  [list [expr {$pair_y - 2.6}] [expr {$pair_y + 2.4}]]
set vdd_pair [list [expr {$pair_y + 2.8}] [expr {$pair_y + 7.1}]]

set plan $pair_plan
foreach name $pair_segments {
    set row $pair($name)
    gate_bar $row top
    gate_bar $row bottom
    dummy_ties $row
    set ends [list 0 [expr {$pair_fingers + 2}]]
    for {set i 1} {$i <= $pair_fingers + 1} {incr i 2} {
        lappend ends $i
    }
    set segment_drains [lrange $plan 0 [expr {$pair_fingers / 2 - 1}]]
    set plan [lrange $plan [expr {$pair_fingers / 2}] end]
    if {$name eq "MP1"} {
        band_vias $row $ends {*}$vdd_pair
    } else {
        band_vias $row $ends {*}$rs_band
    }
    set index 2
    foreach device $segment_drains {
        if {$device eq "MP1"} {
            diode $row $index top
        } else {
            band_vias $row $index {*}$ng_band
        }
        incr index 2
    }
}

# gate bars joined over the dummies
foreach left [lrange $pair_segments 0 end-1] right [lrange $pair_segments 1 end] {
    foreach side {top bottom} {
        lassign [dict get $pair($left) join_$side] y1 y2
        rect metal1 [expr {[strip_x $pair($left) end-1] - 0.3}] $y1 \
            [expr {[strip_x $pair($right) 1] + 0.3}] $y2
    }
}

# wells at rs with their taps, and MP1's well at VDD with end taps
foreach well [list [lindex $pair_wells 0] [lindex $pair_wells end]] end {0 end} {
    lassign [dict get $pair([lindex $well 0]) diff] x1
    set x2 [lindex [dict get $pair([lindex $well end]) diff] 2]
    set row $pair([lindex $well $end])
    set top [dict get $row tap_top]
    set bottom [expr {[dict get $row tap_bottom] - 0.6}]
    tap_strip n $x1 $x2 $top
    tap_strip n $x1 $x2 $bottom
    rect nwell [expr {$x1 - 0.18}] [expr {$bottom - 0.18}] [expr {$x2 + 0.18}] \
        [expr {$top + 0.78}]
    outer_to_tap $row $end top
    outer_to_tap $row $end bottom
}
lassign [dict get $pair(MP1) diff] x1 y1 x2 y2
lassign [dict get $pair(MP1) poly] px1 py1 px2 py2
end_ntap $pair(MP1) 0
end_ntap $pair(MP1) end
rect nwell [expr {$x1 - 0.95}] [expr {$py1 - 0.2}] [expr {$x2 + 0.95}] [expr {$py2 + 0.2}]

# bands: rs to R2 at the right, ng to the spine, VDD to the strap
lassign [dict get $pair(MP2A) diff] pair_x1
lassign [dict get $pair(MP2D) diff] x1 y1 pair_x2
lassign [dict get $pair(MP1) diff] x1 y1 mp1_x2
lassign $ng_band y1 y2
rect metal2 [expr {[dict get $spine_x ng] - 0.3}] $y1 $pair_x2 $y2
landing [dict get $spine_x ng] [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 2
lassign $vdd_pair y1 y2
rect metal2 [lindex $vdd_strap 0] $y1 $mp1_x2 $y2
rect via2 [expr {[lindex $vdd_strap 0] + 0.3}] [expr {$y1 + 0.2}] \
    [expr {[lindex $vdd_strap 1] - 0.3}] [expr {$y2 - 0.2}]

# pg: MP2A's lower gate bar through via 1 to metal 2, left to the spine
lassign [dict get $pair(MP2A) bar_bottom] y1 y2
set x [expr {[strip_x $pair(MP2A) 1] + 0.6}]
rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.12}] [expr {$x + 0.43}] [expr {$y2 - 0.12}]
rect metal2 [expr {[dict get $spine_x pg] - 0.3}] [expr {$y1 + 0.06}] [expr {$x + 0.5}] \
    [expr {$y2 - 0.06}]
set pg_top [list [expr {$y1 + 0.12}] [expr {$y2 - 0.12}]]
landing [dict get $spine_x pg] {*}$pg_top 2

# ------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------

# Segments, left to right, each of two fingers about one drain strip, on
# one gate bar. The plans list the drain strips by finger width, MN1 and
# MN2 at 9.9 um and MN3 at 12.375 um, all at L = 5 um.
set nmos_segments {MN3A MN1A MN2A MN2B MN1B MN3B}
set nmos_plan     {MN1 MN2 MN2 MN1}
set mirror_plan   {MN3 MN3}
set nmos_w(MN1)   9.9
set nmos_w(MN2)   9.9
set nmos_w(MN3)   12.375   ;# 5/4 of MN2 in four fingers, and not 9.9 wide
set nmos_gap      1.0      ;# room for the ng jog between unequal widths

set drains [lmap name $nmos_segments {string range $name 0 2}]
if {[lsearch -all -inline -not $drains MN3] ne $nmos_plan
        || [lsearch -all -inline $drains MN3] ne $mirror_plan} {
    error "nmos_plan and mirror_plan do not follow nmos_segments"
}

set x $row_left
foreach name $nmos_segments device $drains {
    set nmos($name) [place_row $name $nfet $nmos_w($device) 5 2 $x $nmos_y]
    lassign [dict get $nmos($name) diff] x1 y1 x2 y2
    set x [expr {$x2 + $nmos_gap}]
}
set nmos_x2 $x2
set vss_band  [list [expr {$nmos_y - 4.7}] [expr {$nmos_y - 0.6}]]
set po_band   [list [expr {$nmos_y - 0.2}] [expr {$nmos_y + 2.6}]]
set pg_band   [list [expr {$nmos_y + 3.0}] [expr {$nmos_y + 4.7}]]

foreach name $nmos_segments device $drains {
    set row $nmos($name)
    gate_bar $row top
    gate_bar $row bottom
    dummy_ties $row
    band_vias $row {0 1 3 4} {*}$vss_band
    switch $device {
        MN1 {band_vias $row 2 {*}$pg_band}
        MN2 {diode $row 2 top}
        MN3 {band_vias $row 2 {*}$po_band}
    }
}

# ng: the upper bars joined over the dummies, with a jog in the gap
# where the widths differ, then left to the spine
foreach left [lrange $nmos_segments 0 end-1] right [lrange $nmos_segments 1 end] {
    lassign [dict get $nmos($left) join_top] y1 y2
    lassign [dict get $nmos($right) join_top] y3 y4
    set x [expr {[lindex [dict get $nmos($left) diff] 2] + $nmos_gap / 2.0}]
    rect metal1 [expr {[strip_x $nmos($left) end-1] - 0.3}] $y1 [expr {$x + 0.15}] $y2
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y3)}] [expr {$x + 0.15}] \
        [expr {max($y2, $y4)}]
    rect metal1 [expr {$x - 0.15}] $y3 [expr {[strip_x $nmos($right) 1] + 0.3}] $y4
}
set first $nmos([lindex $nmos_segments 0])
lassign [dict get $first join_top] y1 y2
set x [dict get $spine_x ng]
rect metal1 [expr {$x - 0.3}] $y1 [expr {[strip_x $first 1] + 0.3}] $y2
rect metal1 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] $y2
landing $x [expr {$y1 - 0.25}] [expr {$y2 - 0.05}] 1

# VSS, 0.22 mA for the whole bias: 24 via 1 cuts onto the ring at the
# left (0.009 mA a cut)
lassign $vss_band y1 y2
rect metal2 $ring_left $y1 [expr {$nmos_x2 + 0.3}] $y2
rect via1 [expr {$ring_left + 0.2}] [expr {$y1 + 0.1}] [expr {$ring_left + 0.8}] \
    [expr {$y2 - 0.1}]

# po and pg bands to the spine
foreach band [list $po_band $pg_band] net {po pg} {
    lassign $band y1 y2
    rect metal2 [expr {[dict get $spine_x $net] - 0.3}] $y1 [expr {$nmos_x2 + 0.3}] $y2
    landing [dict get $spine_x $net] [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 2
}

# substrate taps above the row and below each segment, joined to the ring
set tap_top [dict get $first tap_top]
foreach name $nmos_segments {
    set tap_top [expr {max($tap_top, [dict get $nmos($name) tap_top])}]
}
tap_strip p $row_left $nmos_x2 $tap_top
rect metal1 $ring_left $tap_top $row_left [expr {$tap_top + 0.6}]

# The resistors' heads below leave no room for one strip under MN3's
# depth, so each segment has its own, with a metal 1 step in each gap.
set last {}
foreach name $nmos_segments {
    lassign [dict get $nmos($name) diff] x1 y1 x2 y2
    set y [expr {[dict get $nmos($name) tap_bottom] - 0.6}]
    tap_strip p [expr {max($x1 - $nmos_gap / 2.0, $row_left)}] \
        [expr {min($x2 + $nmos_gap / 2.0, $nmos_x2)}] $y
    if {$last eq {}} {
        rect metal1 $ring_left $y $row_left [expr {$y + 0.6}]
    } else {
        set x [expr {$x1 - $nmos_gap / 2.0}]
        rect metal1 [expr {$x - 0.15}] [expr {min($y, $last)}] [expr {$x + 0.15}] \
            [expr {max($y, $last) + 0.6}]
    }
    set last $y
}

# ------------------------------------------------------------------
# Small devices between two channels
# ------------------------------------------------------------------

# Gates drop to metal 2 tracks of the lower channel, sources and drains
# rise to metal 3 tracks of the upper channel, as in the core.
set lower_nets {EN enb ng sn po nb half ok pgb}
set upper_nets {VDD VSS pg ng po sn enb nb half foot sm ok pgb POWER_GOOD ICAS}
foreach {channel nets y} [list lower $lower_nets $lower_y upper $upper_nets $upper_y] {
    foreach net $nets {
        set track_y($channel,$net) [list $y [expr {$y + 0.4}]]
        set y [expr {$y + 0.8}]
    }
}

# name, device, generator settings, strip nets, gate net
set small_plan {
    T1    ntap {} {} {}
    MINVP pfet {w 1    l 0.15 nf 1} {VDD enb}           EN
    MSWP  pfet {w 1    l 0.15 nf 1} {VDD pg}            EN
    MSWO  pfet {w 1    l 0.15 nf 1} {VDD po}            EN
    MSUP  pfet {w 0.42 l 4    nf 1} {VDD sn}            enb
    T2    ntap {} {} {}
    MIP1  pfet {w 1    l 0.15 nf 1} {VDD pgb}           ok
    MIP2  pfet {w 4    l 0.5  nf 1} {VDD POWER_GOOD}    pgb
    MCP   pfet {w 1    l 0.15 nf 1} {sm ok}             nb
    MPS   pfet {w 5    l 2    nf 4} {VDD sm VDD sm VDD} po
    T3    ntap {} {} {}
    T4    ptap {} {} {}
    MINVN nfet {w 0.5  l 0.15 nf 1} {VSS enb}           EN
    MSWN  nfet {w 1    l 0.15 nf 1} {VSS ng}            enb
    MSUD  nfet {w 0.42 l 0.15 nf 1} {VSS sn}            enb
    MPR   nfet {w 0.42 l 0.15 nf 1} {VSS ok}            enb
    MSUS  nfet {w 5    l 0.5  nf 2} {VSS sn VSS}        ng
    MINJ  nfet {w 3    l 1    nf 1} {VSS pg}            sn
    MSH   nfet {w 2    l 0.15 nf 1} {pg po}             sn
    MKC   nfet {w 4    l 0.5  nf 1} {ICAS VDD}          sn
    T5    ptap {} {} {}
    MDE   nfet {w 2    l 1    nf 1} {VSS foot}          EN
    MDN   nfet {w 4    l 0.5  nf 1} {foot nb}           half
    MCN   nfet {w 0.42 l 10   nf 1} {VSS ok}            half
    MCL   nfet {w 0.42 l 0.15 nf 1} {VSS ok}            nb
    MIN1  nfet {w 0.42 l 0.5  nf 1} {VSS pgb}           ok
    MIN2  nfet {w 0.42 l 0.15 nf 1} {VSS POWER_GOOD}    pgb
    T6    ptap {} {} {}
}

set x $row_left
set well_left [expr {$x - 0.3}]
set well_top 0.0
foreach {name kind params nets gate} $small_plan {
    if {$kind eq "ntap"} {
        tap_column $x $device_y nsd nsc VDD
        set x [expr {$x + 1.1}]
        continue
    }
    if {$kind eq "ptap"} {
        if {$well_top > 0.0} {
            rect nwell $well_left [expr {$device_y - 0.3}] [expr {$x - 0.4}] $well_top
            set well_top 0.0
            set x [expr {$x + 0.6}]
        }
        tap_column $x $device_y psd psc VSS
        set x [expr {$x + 1.4}]
        continue
    }
    set dev($name) [place_small $name [set $kind] $params $nets $x $device_y]
    lassign [dict get $dev($name) diff] x1 y1 x2 y2
    if {$kind eq "pfet"} {
        set well_top [expr {max($well_top, $y2 + 0.8)}]
    }
    set x [expr {$x2 + 0.9}]
}

# Devices of more than one finger have a pad under each gate, joined here
foreach name {MSUS MPS} {
    set gates [dict get $dev($name) gates]
    lassign [dict get $dev($name) poly] px1 py1
    rect metal1 [expr {[lindex $gates 0] - 0.1}] [expr {$py1 + 0.05}] \
        [expr {[lindex $gates end] + 0.1}] [expr {$py1 + 0.28}]
}

foreach {name kind params nets gate} $small_plan {
    if {$kind in {pfet nfet}} {
        gate_stub $dev($name) $gate
    }
}

# nets in both channels
set x [expr {$x + 0.3}]
foreach net {enb sn nb half ok pgb} {
    channel_riser $x $net
    set x [expr {$x + 1.2}]
}

# ------------------------------------------------------------------
# Thin resistors
# ------------------------------------------------------------------

# Pieces of 25 um in series, with both ends at the upper heads. Each
# piece has its own heads and length offset in the kit's model, which the
# single devices of the schematic do not, so RPG and RNB simulate about
# 6% high after extraction and the divider's tap moves by 0.3%.
set thin_plan {
    RPG 25   12 VSS  POWER_GOOD
    RNB 25   8  VDD  nb
    RDA 22.5 2  VDD  half
    RDB 28.5 2  half foot
}
set x [expr {$x + 0.6}]
foreach {name length pieces first last} $thin_plan {
    set res($name) [thin_resistor $name $length $pieces $x $resistor_y]
    lassign [dict get $res($name) ends] x1 x2
    set y [dict get $res($name) y]
    head_stub $x1 $y $first
    head_stub $x2 $y $last
    set x [expr {[dict get $res($name) right] + 1.5}]
}

# ------------------------------------------------------------------
# Loop resistors
# ------------------------------------------------------------------

# R1 (VDD to rm) beside R2, whose two pieces of 60.5 um are joined at
# their upper heads. rm joins the lower heads of R1 and of R2's left
# piece, and rs rises on metal 4 from the right piece to the PMOS pair.
set r1 [place_resistor R1 sky130_fd_pr__res_high_po_5p73 \
    {w 5.73 l 17.77 guard 0} ppolyres xpolycontact $x $loop_res_y]
set x [expr {max([dict get $r1 x2], $pair_x2, $nmos_x2) + 1.5}]
set r2 [place_resistor R2 sky130_fd_pr__res_generic_nd \
    {w 6 l 60.5 nx 2 guard 0} ndiffres ndiffc $x $loop_res_y]
set r2_x1 [dict get $r2 x1]
set r2_x2 [dict get $r2 x2]
set r2_middle [expr {($r2_x1 + $r2_x2) / 2.0}]

lassign [dict get $r1 low] y1 y2
rect metal1 [expr {[dict get $r1 x2] - 1.0}] [expr {$y1 + 0.1}] [expr {$r2_x1 + 1.0}] \
    [expr {$y1 + 0.4}]
lassign [dict get $r2 high] y1 y2
rect metal1 [expr {$r2_middle - 1.0}] [expr {$y1 + 0.06}] [expr {$r2_middle + 1.0}] \
    [expr {$y2 - 0.03}]
lassign [dict get $r1 high] y1 y2
head_stub [expr {([dict get $r1 x1] + [dict get $r1 x2]) / 2.0}] \
    [expr {($y1 + $y2) / 2.0}] VDD

# The lower heads are 0.43 um high, so the rs stack stands on metal 1
# drawn on down below its head.
lassign [dict get $r2 low] y1 y2
set rs_x [expr {$r2_x2 - 3.0}]
landing $rs_x [expr {$y1 - 0.45}] [expr {$y1 + 0.25}] 1
set rs_riser [list $rs_x [expr {$y1 - 0.55}]]

# ------------------------------------------------------------------
# Spine and risers
# ------------------------------------------------------------------

# rs: metal 4 from R2 up to the rs band of the PMOS pair
lassign $rs_band y1 y2
rect metal2 [expr {$pair_x1 - 0.3}] $y1 [expr {$rs_x + 0.4}] $y2
landing $rs_x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 2
rect metal4 [expr {$rs_x - 0.3}] [lindex $rs_riser 1] [expr {$rs_x + 0.3}] [expr {$y2 - 0.04}]

# ICAS: metal 4 from the upper channel to the output row's ICAS band
set icas_x [expr {$r2_x2 + 1.2}]
lassign $icas_band y1 y2
landing $icas_x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 2
lassign $track_y(upper,ICAS) ty1 ty2
rect via3 [expr {$icas_x - 0.2}] [expr {$ty1 + 0.04}] [expr {$icas_x + 0.2}] [expr {$ty2 - 0.04}]
rect metal4 [expr {$icas_x - 0.3}] [expr {$ty1 - 0.1}] [expr {$icas_x + 0.3}] [expr {$y2 - 0.04}]
track_use upper ICAS $icas_x
set ring_right [expr {$icas_x + 2.0}]
foreach band [list $iref_band $icas_band] {
    lassign $band y1 y2
    rect metal2 $out_x2 $y1 $ring_right $y2
}

# pg, ng and po: metal 4 from the channels up to the rows
foreach {net top} [list po [lindex $po_top 1] ng [lindex $ng_band 1] pg [lindex $pg_top 1]] {
    set x [dict get $spine_x $net]
    set bottom [lindex $track_y(upper,$net) 0]
    if {$net in $lower_nets} {
        set bottom [lindex $track_y(lower,$net) 0]
        lassign $track_y(lower,$net) ty1 ty2
        rect via2 [expr {$x - 0.14}] [expr {$ty1 + 0.06}] [expr {$x + 0.14}] [expr {$ty2 - 0.06}]
        rect metal3 [expr {$x - 0.3}] [expr {$ty1 - 0.1}] [expr {$x + 0.3}] [expr {$ty2 + 0.1}]
        rect via3 [expr {$x - 0.2}] $ty1 [expr {$x + 0.2}] $ty2
        track_use lower $net $x
    }
    lassign $track_y(upper,$net) ty1 ty2
    rect via3 [expr {$x - 0.2}] [expr {$ty1 + 0.04}] [expr {$x + 0.2}] [expr {$ty2 - 0.04}]
    track_use upper $net $x
    rect metal4 [expr {$x - 0.3}] [expr {$bottom - 0.1}] [expr {$x + 0.3}] $top
}

# ------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------

foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set xs [lsort -real $track_x($key)]
    set x1 [expr {[lindex $xs 0] - 0.35}]
    set x2 [expr {[lindex $xs end] + 0.35}]
    if {$channel eq "upper" && $net eq "VDD"} {
        set x1 [lindex $vdd_strap 0]
    }
    if {$channel eq "upper" && $net eq "VSS"} {
        set x1 [expr {$vss_drop - 0.35}]
    }
    if {$net in {EN POWER_GOOD}} {
        set x2 $ring_right
    }
    lassign $track_y($channel,$net) y1 y2
    rect [expr {$channel eq "lower" ? "metal2" : "metal3"}] $x1 $y1 $x2 $y2
}

# VSS track down to the ring on metal 1
lassign $track_y(upper,VSS) y1 y2
rect metal1 [expr {$vss_drop - 0.2}] $ring_bottom [expr {$vss_drop + 0.2}] [expr {$y2 + 0.06}]
stack [expr {$vss_drop - 0.14}] [expr {$y1 + 0.06}] [expr {$vss_drop + 0.14}] \
    [expr {$y2 - 0.06}] 1 3

# ------------------------------------------------------------------
# VDD strap and substrate ring on VSS
# ------------------------------------------------------------------

set ring_top [expr {[dict get $output tap_top] + 0.78 + 1.5}]
rect metal3 [lindex $vdd_strap 0] [expr {$ring_bottom + 1.2}] [lindex $vdd_strap 1] \
    [expr {$ring_top - 1.2}]

tap_ring $ring_left $ring_bottom $ring_right $ring_top

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

lassign $vdd_band y1 y2
port_label VDD metal3 $ring_left $y1 [expr {$ring_left + 0.6}] $y2 1
port_label VSS metal1 [expr {($ring_left + $ring_right) / 2.0 - 1.0}] $ring_bottom \
    [expr {($ring_left + $ring_right) / 2.0 + 1.0}] [expr {$ring_bottom + 1.0}] 2
lassign $track_y(lower,EN) y1 y2
port_label EN metal2 [expr {$ring_right - 0.6}] $y1 $ring_right $y2 3
lassign $iref_band y1 y2
port_label IREF metal2 [expr {$ring_right - 0.6}] $y1 $ring_right $y2 4
lassign $icas_band y1 y2
port_label ICAS metal2 [expr {$ring_right - 0.6}] $y1 $ring_right $y2 5
lassign $track_y(upper,POWER_GOOD) y1 y2
port_label POWER_GOOD metal3 [expr {$ring_right - 0.6}] $y1 $ring_right $y2 6

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
file mkdir [file join $root build layout]
gds write [file join $root build layout domira_bias.gds]
quit -noprompt
