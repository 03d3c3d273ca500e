# ------------------------------------------------------------------
# domira_core_draw.tcl : drawing procedures of the core and the bias
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Units and paint
# ------------------------------------------------------------------

# Magic's internal unit is 5 nm under the sky130A magscale
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc um {value} {
    return [expr {$value / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# Via stack over one area. The metals at both ends are drawn by the
# caller, the pads between them here.
proc stack {x1 y1 x2 y2 bottom top} {
    set vias   {via1 via2 via3}
    set metals {metal1 metal2 metal3 metal4}
    for {set level $bottom} {$level < $top} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
        if {$level > $bottom} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.06}] \
                [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        }
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    port make $index
}

# Substrate tap ring 1 um wide on metal 1, inside the given box
proc tap_ring {left bottom right top} {
    set sides [list \
        [list $left $bottom [expr {$left + 1.0}] $top] \
        [list [expr {$right - 1.0}] $bottom $right $top] \
        [list $left $bottom $right [expr {$bottom + 1.0}]] \
        [list $left [expr {$top - 1.0}] $right $top]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        set vertical [expr {$x2 - $x1 < 1.5}]
        foreach {layer inset} {psd 0.2 locali 0.2 psc 0.415 mcon 0.415} {
            if {$vertical} {
                rect $layer [expr {$x1 + $inset}] [expr {$y1 + 0.2}] \
                    [expr {$x2 - $inset}] [expr {$y2 - 0.2}]
            } else {
                rect $layer [expr {$x1 + 0.2}] [expr {$y1 + $inset}] \
                    [expr {$x2 - 0.2}] [expr {$y2 - $inset}]
            }
        }
        rect metal1 $x1 $y1 $x2 $y2
    }
}

# ------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------

# Bounding box of some layers of a generated cell, in its own um
proc probe {cell layers} {
    pushstack $cell
    select top cell
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    popstack
    return [lmap value $bbox {um $value}]
}

# Place a MOSFET from the kit's generator, with its diffusion centred on
# (x, y), or (anchor corner) with the diffusion's left edge at x and the
# lowest poly at y. Returns the diffusion, strip and gate positions.
proc place_mos {name device params x y {anchor centre}} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    set diff     [probe $cell "ndiff,pdiff,nfet,pfet,ndiffc,pdiffc"]
    set contacts [probe $cell "ndiffc,pdiffc"]
    set poly     [probe $cell "poly,polycont,nfet,pfet"]
    lassign $diff dx1 dy1 dx2 dy2
    set ox [um [iu [expr {$x - ($dx1 + $dx2) / 2.0}]]]
    if {$anchor eq "centre"} {
        set oy [um [iu [expr {$y - ($dy1 + $dy2) / 2.0}]]]
    } else {
        set ox [um [iu [expr {$x - $dx1}]]]
        set oy [um [iu [expr {$y - [lindex $poly 1]}]]]
    }
    box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
    getcell $cell child 0 0
    identify $name

    set fingers [dict get $params nf]
    lassign $contacts cx1 cy1 cx2 cy2
    set first [expr {$cx1 + 0.085 + $ox}]
    set pitch [expr {($cx2 - $cx1 - 0.17) / $fingers}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$first + $i * $pitch}]
        if {$i < $fingers} {
            lappend gates [expr {$first + ($i + 0.5) * $pitch}]
        }
    }
    return [dict create \
        diff [list [expr {$dx1 + $ox}] [expr {$dy1 + $oy}] \
                   [expr {$dx2 + $ox}] [expr {$dy2 + $oy}]] \
        poly [list [expr {[lindex $poly 0] + $ox}] [expr {[lindex $poly 1] + $oy}] \
                   [expr {[lindex $poly 2] + $ox}] [expr {[lindex $poly 3] + $oy}]] \
        strips $strips gates $gates \
        contact_y [list [expr {$cy1 + $oy}] [expr {$cy2 + $oy}]]]
}

# One segment of a matched row: the kit's device, with a dummy finger
# drawn at each end at the finger pitch, so that every segment has the
# same diffusion. The generator is not asked for the dummies, because at
# L = 0.15 um it contacts every gate and the dummies' contacts would meet
# the gate bars. The outer strips (ends) are drawn like the source strips.
proc place_segment {name device params x y {side lower}} {
    set dev [place_mos $name $device $params $x $y]
    lassign [dict get $dev diff] dx1 dy1 dx2 dy2
    lassign [dict get $dev contact_y] cy1 cy2
    set strips [dict get $dev strips]
    set pitch [expr {[lindex $strips 1] - [lindex $strips 0]}]
    set half [expr {[dict get $params l] / 2.0}]
    set ends [list [expr {[lindex $strips 0] - $pitch}] [expr {[lindex $strips end] + $pitch}]]
    set dummies [list [expr {[lindex $strips 0] - $pitch / 2.0}] \
        [expr {[lindex $strips end] + $pitch / 2.0}]]
    set x1 [expr {[lindex $ends 0] - 0.145}]
    set x2 [expr {[lindex $ends 1] + 0.145}]
    rect ndiff $x1 $dy1 $dx1 $dy2
    rect ndiff $dx2 $dy1 $x2 $dy2
    foreach gate $dummies {
        rect poly [expr {$gate - $half}] [expr {$dy1 - 0.13}] [expr {$gate + $half}] \
            [expr {$dy2 + 0.13}]
    }
    set trim [dict exists $params viasrc]
    set via_y [list $cy1 $cy2]
    if {$trim && $side eq "lower"} {
        set via_y [list $cy1 [expr {$cy1 + 0.45 * ($cy2 - $cy1)}]]
    } elseif {$trim} {
        set via_y [list [expr {$cy2 - 0.45 * ($cy2 - $cy1)}] $cy2]
    }
    foreach strip $ends {
        rect ndiffc [expr {$strip - 0.085}] $cy1 [expr {$strip + 0.085}] $cy2
        rect locali [expr {$strip - 0.085}] [expr {$cy1 - 0.08}] [expr {$strip + 0.085}] \
            [expr {$cy2 + 0.08}]
        rect mcon [expr {$strip - 0.085}] [lindex $via_y 0] [expr {$strip + 0.085}] \
            [lindex $via_y 1]
    }
    dict set dev diff [list $x1 $dy1 $x2 $dy2]
    dict set dev ends $ends
    dict set dev dummies $dummies
    dict set dev half $half
    dict set dev trim $trim
    dict set dev side $side
    return $dev
}

# Each dummy's gate is tied to its outer strip, which the caller takes
# to VSS. A poly jog under the row takes the gate out past the
# diffusion's end to a contact, and li1 joins it to the strip.
proc dummy_gates {dev} {
    lassign [dict get $dev diff] dx1 dy1 dx2 dy2
    set half [dict get $dev half]
    set y1 [expr {$dy1 - 0.44}]
    set y2 [expr {$dy1 - 0.11}]
    foreach gate [dict get $dev dummies] strip [dict get $dev ends] side {-1 1} {
        set x [expr {$strip + $side * 0.3}]
        rect poly [expr {$x + $side * 0.135}] $y1 [expr {$gate - $side * $half}] $y2
        rect polycont [expr {$x - 0.085}] [expr {$y1 + 0.08}] [expr {$x + 0.085}] \
            [expr {$y2 - 0.08}]
        rect locali [expr {$x + $side * 0.165}] $y1 [expr {$strip - $side * 0.085}] $y2
        rect locali [expr {$strip - 0.085}] $y1 [expr {$strip + 0.085}] [expr {$dy1 + 0.1}]
    }
}

# Place a high-resistance poly resistor, lowest contact head at y.
# Returns its centre line and the two metal 1 heads.
proc place_res {name params x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params]
    set heads [probe $cell "xpolycontact"]
    set body  [probe $cell "ppolyres"]
    lassign $heads hx1 hy1 hx2 hy2
    set ox [um [iu [expr {$x - ($hx1 + $hx2) / 2.0}]]]
    set oy [um [iu [expr {$y - $hy1}]]]
    box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
    getcell $cell child 0 0
    identify $name
    return [dict create x $x \
        low  [list [expr {$hy1 + $oy + 0.1}] [expr {[lindex $body 1] + $oy - 0.1}]] \
        high [list [expr {[lindex $body 3] + $oy + 0.1}] [expr {$hy2 + $oy - 0.1}]]]
}

# ------------------------------------------------------------------
# Straps on the kit devices
# ------------------------------------------------------------------

# Source and drain strips widened for via 1. The even strips and the
# ends reach metal 2 in the lower half of the finger, unless the device's
# side is upper, and the odd strips in the other half. A trimmed device
# keeps metal 1 only on the half of each strip that holds its via, away
# from the other net's sheet.
proc strip_halves {dev} {
    lassign [dict get $dev diff] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set lower [list $y1 $middle]
    set upper [list $middle $y2]
    if {[dict exists $dev side] && [dict get $dev side] eq "upper"} {
        return [list $upper $lower]
    }
    return [list $lower $upper]
}

proc strip_list {dev} {
    set all {}
    set i 0
    foreach x [dict get $dev strips] {
        lappend all $x [expr {$i % 2}]
        incr i
    }
    if {[dict exists $dev ends]} {
        foreach x [dict get $dev ends] {
            lappend all $x 0
        }
    }
    return $all
}

proc strips {dev} {
    lassign [dict get $dev diff] x1 y1 x2 y2
    set trim [expr {[dict exists $dev trim] && [dict get $dev trim]}]
    set halves [strip_halves $dev]
    foreach {x odd} [strip_list $dev] {
        lassign [lindex $halves $odd] bottom top
        if {!$trim} {
            lassign [list $y1 $y2] bottom top
        } elseif {$bottom == $y1} {
            set top [expr {$top - 0.1}]
        } else {
            set bottom [expr {$bottom + 0.1}]
        }
        rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    }
}

proc split_vias {dev} {
    lassign [dict get $dev diff] x1 y1 x2 y2
    set halves [strip_halves $dev]
    set skip {}
    if {[dict exists $dev tapped]} {
        set skip [dict get $dev ends]
    }
    foreach {x odd} [strip_list $dev] {
        if {$x in $skip} {
            continue
        }
        lassign [lindex $halves $odd] bottom top
        if {$bottom == $y1} {
            set top [expr {$top - 0.35}]
            set bottom [expr {$bottom + 0.13}]
        } else {
            set bottom [expr {$bottom + 0.35}]
            set top [expr {$top - 0.13}]
        }
        rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    }
}

# The generator contacts each gate at one end only, alternating. A poly
# bar with contacts over every finger at both ends halves the gate
# resistance, and a metal 1 bar from x1 to x2 runs over it. A poly contact
# is 152 ohm, so the RF device takes two rows of them.
proc gate_bars {dev x1 x2 {rows 1}} {
    lassign [dict get $dev diff] dx1 dy1 dx2 dy2
    set gates [dict get $dev gates]
    set g1 [expr {[lindex $gates 0] - 0.165}]
    set g2 [expr {[lindex $gates end] + 0.165}]
    set depth [expr {$rows == 1 ? 0.36 : 0.72}]
    foreach {edge sign} [list $dy2 1 $dy1 -1] {
        rect poly $g1 [expr {$edge + $sign * 0.11}] $g2 \
            [expr {$edge + $sign * ($depth + 0.08)}]
        rect locali $g1 [expr {$edge + $sign * 0.19}] $g2 \
            [expr {$edge + $sign * $depth}]
        rect metal1 $x1 [expr {$edge + $sign * 0.16}] $x2 \
            [expr {$edge + $sign * ($depth + 0.21)}]
        for {set row 0} {$row < $rows} {incr row} {
            set near [expr {$edge + $sign * (0.19 + 0.36 * $row)}]
            set far  [expr {$edge + $sign * (0.36 + 0.36 * $row)}]
            foreach gate $gates {
                rect polycont [expr {$gate - 0.085}] $near [expr {$gate + 0.085}] $far
                rect mcon [expr {$gate - 0.085}] $near [expr {$gate + 0.085}] $far
            }
        }
    }
}

# Span of the strips, for the metal 2 sheet over them
proc sheet_x {dev} {
    set strips [dict get $dev strips]
    if {[dict exists $dev ends]} {
        set strips [dict get $dev ends]
    }
    return [list [expr {[lindex $strips 0] - 0.13}] [expr {[lindex $strips end] + 0.13}]]
}

# Span of the device's own strips, leaving out the dummies' outer strips
proc inner_x {dev} {
    set strips [dict get $dev strips]
    return [list [expr {[lindex $strips 0] - 0.13}] [expr {[lindex $strips end] + 0.13}]]
}

# A substrate tap 0.27 um beyond each end of the diffusion, joined on li1
# to the outer strip. Used where a metal 2 stub would stand too close to
# the wide source sheet.
proc end_taps {dev} {
    lassign [dict get $dev diff] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach x [dict get $dev ends] edge [list $x1 $x2] side {-1 1} {
        set near [expr {$edge + $side * 0.27}]
        set far  [expr {$edge + $side * 0.77}]
        rect psd $near [expr {$y - 1.5}] $far [expr {$y + 1.5}]
        rect locali $near [expr {$y - 1.5}] $far [expr {$y + 1.5}]
        set centre [expr {($near + $far) / 2.0}]
        rect psc [expr {$centre - 0.085}] [expr {$y - 1.3}] [expr {$centre + 0.085}] \
            [expr {$y + 1.3}]
        rect locali $x [expr {$y - 0.6}] $far [expr {$y + 0.6}]
    }
}

# Metal 2 from each outer strip's via to VSS at height y, where a via 1
# lands on metal 1 if the stub rises
proc end_stubs {dev y} {
    lassign [strip_halves $dev] halves
    lassign $halves bottom top
    lassign [dict get $dev diff] x1 y1 x2 y2
    if {$bottom == $y1} {
        set via [list [expr {$bottom + 0.13}] [expr {$top - 0.35}]]
    } else {
        set via [list [expr {$bottom + 0.35}] [expr {$top - 0.13}]]
    }
    foreach x [dict get $dev ends] {
        if {$y < [lindex $via 0]} {
            rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [lindex $via 1]
        } else {
            rect metal2 [expr {$x - 0.13}] [lindex $via 0] [expr {$x + 0.13}] [expr {$y + 0.4}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.26}] [expr {$x + 0.13}] [expr {$y + 0.26}]
        }
    }
}

# ------------------------------------------------------------------
# Channels of the small devices
# ------------------------------------------------------------------

# Tracks are recorded while the devices are placed and drawn at the end
proc track_use {channel net x} {
    global track_x
    lappend track_x($channel,$net) $x
}

# Metal 1 at (x, y) up to a metal 3 track of the upper channel
proc up_stub {x y net} {
    global track_y
    lassign $track_y(upper,$net) ty1 ty2
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] \
        [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] $ty2
    rect via2 [expr {$x - 0.14}] [expr {$ty1 + 0.06}] [expr {$x + 0.14}] \
        [expr {$ty2 - 0.06}]
    track_use upper $net $x
}

proc strip_stub {dev index net} {
    lassign [dict get $dev diff] x1 y1 x2 y2
    up_stub [lindex [dict get $dev strips] $index] [expr {($y1 + $y2) / 2.0}] $net
}

# Well or substrate tap column in a row of small devices
proc tap_column {x y diffusion contact net} {
    rect $diffusion $x [expr {$y + 0.5}] [expr {$x + 0.5}] [expr {$y + 3.0}]
    rect locali $x [expr {$y + 0.5}] [expr {$x + 0.5}] [expr {$y + 3.0}]
    rect $contact [expr {$x + 0.165}] [expr {$y + 0.7}] [expr {$x + 0.335}] \
        [expr {$y + 2.8}]
    rect mcon [expr {$x + 0.165}] [expr {$y + 0.7}] [expr {$x + 0.335}] \
        [expr {$y + 2.8}]
    rect metal1 [expr {$x + 0.12}] [expr {$y + 0.6}] [expr {$x + 0.38}] \
        [expr {$y + 2.9}]
    up_stub [expr {$x + 0.25}] [expr {$y + 1.75}] $net
}

# Small device at (x, y) with its strips on the channel tracks of the
# listed nets, one a strip ("-" leaves a strip alone)
proc place_small {name device params nets x y} {
    set dev [place_mos $name $device [concat $params {guard 0 topc 0}] $x $y corner]
    strips $dev
    set index 0
    foreach net $nets {
        if {$net ne "-"} {
            strip_stub $dev $index $net
        }
        incr index
    }
    return $dev
}

# Metal 1 from x at height y down to a metal 2 track of the lower channel
proc down_stub {x y net} {
    global track_y
    lassign $track_y(lower,$net) ty1 ty2
    rect metal1 [expr {$x - 0.13}] $ty1 [expr {$x + 0.13}] $y
    rect via1 [expr {$x - 0.13}] [expr {$ty1 + 0.07}] [expr {$x + 0.13}] \
        [expr {$ty2 - 0.07}]
    track_use lower $net $x
}

proc gate_stub {dev net} {
    set gate [lindex [dict get $dev gates] 0]
    set y [expr {[lindex [dict get $dev poly] 1] + 0.2}]
    down_stub $gate $y $net
}
