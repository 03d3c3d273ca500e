# ------------------------------------------------------------------
# domira_core_passives.tcl : signal-path MIMs and resistors
# ------------------------------------------------------------------

# Sourced by domira_core.tcl once the transistors are drawn. Everything
# is placed from the transistor area's bounding box and joined to the
# core's nets at their labels, both read here, so the rows can be redrawn
# without touching this file.

namespace eval passives {

# ------------------------------------------------------------------
# Probes (um)
# ------------------------------------------------------------------

# iu, um, rect and probe come from domira_core_draw.tcl.

proc cell_bbox {} {
    select top cell
    set bbox [lmap value [box values] {um $value}]
    select clear
    return $bbox
}

# Label rectangle and layer of a core net
proc label_at {name} {
    if {[catch {findlabel $name}]} {
        error "passives: no label $name in the core"
    }
    set area [lmap value [box values] {um $value}]
    select clear
    select area labels
    set layer [lindex [setlabel layer] 0]
    select clear
    return [list $area $layer]
}

# Via stack over one rectangle from metal level bottom to level top
# (1 to 5), with pads on the metals between.
proc stack {x1 y1 x2 y2 bottom top} {
    set vias   {via1 via2 via3 via4}
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $bottom} {$level <= $top} {incr level} {
        if {$level < $top} {
            rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
        }
        set margin [expr {$level == 5 ? 0.31 : 0.06}]
        rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - $margin}] \
            [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
}

# ------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------

# MIM bank: columns of the kit's cap_mim_m3_1 array (rows units each).
# y is the lower edge of the bank, or with anchor "bar" the bar's lower
# edge, or with anchor "top" the upper edge of the bottom plates. x is the
# left edge, or the right edge with side "right". The
# bottom plates are joined by one metal 3 sheet, the top plates by a
# metal 4 bar below or above the columns. The bar zone has no metal 3 of
# the bank's own.
proc mim_bank {name size columns rows x y bar {anchor sheet} {side left}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $size l $size nx 1 ny $rows]
    lassign [probe $cell metal3] mx1 my1 mx2 my2
    lassign [probe $cell metal4] m4x1 m4y1 m4x2 m4y2
    lassign [probe $cell mimcapcontact] tx1 ty1 tx2 ty2
    set pitch [expr {$mx2 - $mx1 + 1.5}]
    set width [expr {($columns - 1) * $pitch + $mx2 - $mx1}]
    if {$side eq "right"} {
        set x [expr {$x - $width}]
    }

    # bar 2 um high, 0.6 um clear of the column's metal 4
    if {$bar eq "bottom" && $anchor eq "top"} {
        set oy [expr {$y - $my2}]
        set bar_y [list [expr {$oy + $m4y1 - 2.6}] [expr {$oy + $m4y1 - 0.6}]]
    } elseif {$bar eq "bottom"} {
        set bar_y [list $y [expr {$y + 2.0}]]
        set oy [expr {$y + 2.6 - $m4y1}]
    } else {
        if {$anchor eq "bar"} {
            set oy [expr {$y - 0.6 - $m4y2}]
        } else {
            set oy [expr {$y - $my1}]
        }
        set top [expr {$oy + $m4y2 + 0.6}]
        set bar_y [list $top [expr {$top + 2.0}]]
    }

    for {set i 0} {$i < $columns} {incr i} {
        set ox [expr {$x + $i * $pitch - $mx1}]
        box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
        getcell $cell child 0 0
        identify ${name}_$i

        # top plate down or up to the bar, clear of the bottom-plate strip
        set ex1 [expr {$ox + $tx1 + 0.2}]
        set ex2 [expr {$ox + $tx2 - 0.2}]
        if {$bar eq "bottom"} {
            rect metal4 $ex1 [lindex $bar_y 0] $ex2 [expr {$oy + $ty1 + 0.5}]
        } else {
            rect metal4 $ex1 [expr {$oy + $ty2 - 0.5}] $ex2 [lindex $bar_y 1]
        }
        if {$i == 0} {set bar_x1 $ex1}
        set bar_x2 $ex2
    }
    set sheet [list $x [expr {$oy + $my1}] [expr {$x + $width}] [expr {$oy + $my2}]]
    rect metal3 {*}$sheet
    set bar_box [list $bar_x1 [lindex $bar_y 0] $bar_x2 [lindex $bar_y 1]]
    rect metal4 {*}$bar_box

    set y1 [expr {min([lindex $sheet 1], [lindex $bar_y 0])}]
    set y2 [expr {max([lindex $sheet 3], [lindex $bar_y 1])}]
    # contacts of neighbouring units are 2.0 um apart (capm 1.6 um, inset 0.2 um)
    set unit_pitch [expr {($ty2 - $ty1 + 2.0) / $rows}]
    set centres {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend centres [expr {$oy + $ty1 + ($row + 0.5) * $unit_pitch - 1.0}]
    }
    set last [expr {$x + ($columns - 1) * $pitch - $mx1}]
    return [dict create sheet $sheet bar $bar_box box [list $x $y1 [expr {$x + $width}] $y2] \
        plate_x [list [expr {$x - $mx1 + $tx1}] [expr {$x - $mx1 + $tx2}]] \
        last_plate_x [list [expr {$last + $tx1}] [expr {$last + $tx2}]] centres $centres]
}

# High-resistance poly resistor with its centre line at x and its lower
# contact head at y, or with anchor "high" its upper head's lower edge at
# y. Returns the metal 1 heads.
proc resistor {name device params x y {anchor low}} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    lassign [probe $cell xpolycontact] hx1 hy1 hx2 hy2
    lassign [probe $cell ppolyres] bx1 by1 bx2 by2
    lassign [probe $cell metal1] mx1 my1 mx2 my2
    set ox [expr {$x - ($hx1 + $hx2) / 2.0}]
    if {$anchor eq "high"} {
        set oy [expr {$y - $by2}]
    } else {
        set oy [expr {$y - $hy1}]
    }
    box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
    getcell $cell child 0 0
    identify $name
    return [dict create \
        low  [list [expr {$mx1 + $ox}] [expr {$my1 + $oy}] [expr {$mx2 + $ox}] [expr {$by1 + $oy - 0.1}]] \
        high [list [expr {$mx1 + $ox}] [expr {$by2 + $oy + 0.1}] [expr {$mx2 + $ox}] [expr {$my2 + $oy}]]]
}

# Move a net's port label to a new box on the given layer
proc move_label {name layer x1 y1 x2 y2} {
    lassign [label_at $name] area
    box [iu [lindex $area 0]] [iu [lindex $area 1]] [iu [lindex $area 2]] [iu [lindex $area 3]]
    erase labels
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
}

# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

proc draw {} {
    # ------------------------------------------------------------------
    # Transistor area and the core's nets
    # ------------------------------------------------------------------

    lassign [cell_bbox] left bottom right top
    foreach net {VB X VDD VSS VCAS D} {
        lassign [label_at $net] area($net) layer($net)
    }

    # Nets leave the transistor area on their label's layer, VB, X, VDD
    # and VCAS to the left, D to the right, and VSS down.
    foreach net {VB X VDD D} {
        if {$layer($net) ne "metal3"} {
            error "passives: label $net is on $layer($net), metal3 is expected"
        }
    }
    if {$layer(VCAS) ne "metal5"} {
        error "passives: label VCAS is on $layer(VCAS), metal5 is expected"
    }
    if {$layer(VSS) ne "metal1"} {
        error "passives: label VSS is on $layer(VSS), metal1 is expected"
    }

    # ------------------------------------------------------------------
    # Floor plan (um)
    # ------------------------------------------------------------------

    # left channel: RB and the VB, X and VDD risers
    set channel    10.0
    set x_rb       [expr {$left - 8.5}]
    set x_x        [expr {$left - 6.0}]
    set x_vb       [expr {$left - 3.6}]
    set x_vdd      [expr {$left - 1.8}]
    set bus_y      [list [expr {$bottom - 4.0}] [expr {$bottom - 1.0}]]

    # The tank hub starts 1.7 um right of the edge, where its metal 5
    # clears the VCAS rail, and the MIMs 4 um further on, clear of D's
    # metal 3 (capm.11).
    lassign $area(D) lx1 ly1 lx2 ly2
    set d_y    [expr {($ly1 + $ly2) / 2.0}]
    set hub_x1 [expr {$right + 1.7}]
    set bank_x [expr {$hub_x1 + 4.0}]
    set hub_y  [list [expr {$d_y - 2.9}] [expr {$d_y + 2.9}]]

    # ------------------------------------------------------------------
    # CVC at the left end of the cascode row
    # ------------------------------------------------------------------

    set cvc [mim_bank CVC 24.86 2 2 [expr {$left - $channel - 3.0}] \
        [lindex $bus_y 0] top sheet right]

    # ------------------------------------------------------------------
    # Output column at the end of the D bus
    # ------------------------------------------------------------------

    # C1 below the hub and CD above it, their bars in the hub. CD and RD
    # stand at the hub's outer end, next to the pins, and RD crosses the
    # hub's upper edge.
    set c1 [mim_bank C1 17.5 2 2 $bank_x [lindex $hub_y 0] top bar]
    set edge [lindex [dict get $c1 box] 2]
    set rd_x [expr {$edge - 2.4}]
    set cd [mim_bank CD 27.8 1 1 [expr {$rd_x - 2.5}] [expr {[lindex $hub_y 1] - 2.0}] \
        bottom sheet right]
    set rd [resistor RD sky130_fd_pr__res_high_po_2p85 {w 2.85 l 1.0 guard 0} \
        $rd_x [lindex $hub_y 1] high]

    # C2 under the right end of the rows, its plate on the VSS bus and its
    # bar on the lower edge
    lassign [dict get $c1 sheet] sx1 sy1 sx2 sy2
    set c2 [mim_bank C2 18.0 1 1 [expr {$sx1 - 3.0}] [expr {[lindex $bus_y 0] + 0.5}] \
        bottom top right]

    # ------------------------------------------------------------------
    # CB and CVB above, CB's bar on the upper edge
    # ------------------------------------------------------------------

    set band_y [expr {max($top, [lindex [dict get $cd box] 3], [lindex [dict get $cvc box] 3]) + 1.0}]
    set row_y [expr {$band_y + 7.0}]
    set core_left [lindex [dict get $cvc box] 0]
    set cb  [mim_bank CB 23.4 3 3 $core_left $row_y top]
    set cvb [mim_bank CVB 23.4 3 3 [expr {[lindex [dict get $cb box] 2] + 4.0}] $row_y bottom]

    # ------------------------------------------------------------------
    # X: pin at CB's plate, thin track to RB and the switches
    # ------------------------------------------------------------------

    # The pin stands on the left edge at the foot of CB's plate, on a
    # strap of metal 3 and 4 that carries Lg's current into the plate.
    lassign [dict get $cb sheet] sx1 sy1 sx2 sy2
    set x_strap [list [expr {$sx1 - 2.0}] [expr {$sy1 + 1.0}] $sx1 [expr {$sy1 + 9.0}]]
    lassign $x_strap xs1 ys1 xs2 ys2
    rect metal3 $xs1 $ys1 [expr {$xs2 + 0.5}] $ys2
    rect metal4 $xs1 $ys1 [expr {$xs2 - 0.4}] $ys2
    rect via3 [expr {$xs1 + 0.2}] [expr {$ys1 + 0.2}] [expr {$xs2 - 0.6}] [expr {$ys2 - 0.2}]

    lassign $area(X) lx1 ly1 lx2 ly2
    set x_y [expr {($ly1 + $ly2) / 2.0}]
    rect metal3 [expr {$x_rb - 0.5}] $ly1 $lx2 $ly2
    rect metal3 [expr {$x_x - 0.25}] $ly1 [expr {$x_x + 0.25}] [expr {$sy1 + 0.5}]

    # upper head under X's track
    set rb [resistor RB sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20.5 guard 0} \
        $x_rb [expr {$x_y - 23.9}]]
    lassign [dict get $rb high] hx1 hy1 hx2 hy2
    stack [expr {$x_rb - 0.2}] [expr {$x_y - 0.25}] [expr {$x_rb + 0.2}] [expr {$x_y + 0.25}] 1 3
    rect metal1 [expr {$x_rb - 0.2}] $hy1 [expr {$x_rb + 0.2}] [expr {$x_y + 0.3}]

    # ------------------------------------------------------------------
    # VB: riser to RB's lower head, band to CVB
    # ------------------------------------------------------------------

    lassign $area(VB) lx1 ly1 lx2 ly2
    rect metal3 [expr {$x_vb - 0.3}] $ly1 $lx2 $ly2
    lassign [dict get $rb low] rx1 ry1 rx2 ry2
    set rb_low_y [expr {($ry1 + $ry2) / 2.0}]
    stack [expr {$x_vb - 0.2}] $ly1 [expr {$x_vb + 0.2}] $ly2 3 4
    stack [expr {$x_rb - 0.2}] [expr {$rb_low_y - 0.25}] [expr {$x_rb + 0.2}] [expr {$rb_low_y + 0.25}] 1 4
    rect metal4 [expr {$x_rb - 0.4}] [expr {$rb_low_y - 0.5}] [expr {$x_vb + 0.5}] [expr {$rb_low_y + 0.5}]
    set vb_band [list [expr {$band_y + 3.0}] [expr {$band_y + 4.5}]]
    rect metal4 [expr {$x_vb - 0.5}] [expr {$rb_low_y - 0.5}] [expr {$x_vb + 0.5}] [lindex $vb_band 1]
    lassign [dict get $cvb bar] bx1 by1 bx2 by2
    rect metal4 [expr {$x_vb - 0.5}] [lindex $vb_band 0] [expr {$bx1 + 3.0}] [lindex $vb_band 1]
    rect metal4 $bx1 [lindex $vb_band 0] [expr {$bx1 + 3.0}] $by2

    # ------------------------------------------------------------------
    # VCAS: the rail on over the channel to CVC's right column
    # ------------------------------------------------------------------

    lassign $area(VCAS) lx1 ly1 lx2 ly2
    lassign [dict get $cvc last_plate_x] px1 px2
    set tab_x [expr {$px2 - 5.2}]
    rect metal5 $tab_x $ly1 $lx2 $ly2
    set centres [dict get $cvc centres]
    set vcas_y [expr {($ly1 + $ly2) / 2.0}]
    set unit_y [lindex [lsort -real -command [list apply {{y a b} {
        expr {abs($a - $y) < abs($b - $y) ? -1 : 1}}} $vcas_y] $centres] 0]
    rect metal4 $tab_x $ly1 [expr {$px2 - 0.4}] $ly2
    rect metal4 $tab_x $vcas_y [expr {$px2 - 0.4}] $unit_y
    rect via4 [expr {$tab_x + 0.2}] [expr {$ly1 + 0.35}] [expr {$px2 - 0.6}] [expr {$ly2 - 0.35}]

    # ------------------------------------------------------------------
    # D: one hub for M2's drains, CD, C1, RD and the pin
    # ------------------------------------------------------------------

    lassign $area(D) lx1 ly1 lx2 ly2
    lassign $hub_y hy1 hy2
    rect metal3 $lx1 $ly1 $right $ly2
    rect metal3 $right $hy1 [expr {$bank_x - 1.5}] $hy2
    rect metal4 $hub_x1 $hy1 $edge $hy2
    rect metal5 $hub_x1 $hy1 $edge $hy2
    rect via3 [expr {$hub_x1 + 0.2}] [expr {$hy1 + 0.2}] [expr {$bank_x - 1.7}] [expr {$hy2 - 0.2}]
    rect via4 [expr {$hub_x1 + 0.4}] [expr {$hy1 + 0.4}] [expr {$edge - 0.4}] [expr {$hy2 - 0.4}]

    lassign [dict get $rd low] rx1 ry1 rx2 ry2
    stack [expr {$rx1 + 0.2}] [expr {$ry1 + 0.2}] [expr {$rx2 - 0.2}] [expr {$ry2 - 0.2}] 1 4

    # ------------------------------------------------------------------
    # VDD: landing beside the D pin on CD's plate, band from the riser
    # ------------------------------------------------------------------

    # CD's second plate is VDD, so the tank's current closes between the
    # D pin and the VDD landing.
    lassign [dict get $cd sheet] sx1 sy1 sx2 sy2
    set landing [list [expr {$sx2 - 0.5}] $sy1 $edge [expr {$sy1 + 8.0}]]
    rect metal3 {*}$landing
    lassign $landing vx1 vy1 vx2 vy2
    set pad_x1 [expr {$edge - 4.0}]
    rect metal4 $pad_x1 [expr {$vy1 + 0.3}] $edge $vy2
    rect via3 [expr {$pad_x1 + 0.2}] [expr {$vy1 + 0.5}] [expr {$edge - 0.2}] [expr {$vy2 - 0.2}]
    lassign [dict get $rd high] rx1 ry1 rx2 ry2
    stack [expr {$rx1 + 0.2}] [expr {$ry1 + 0.2}] [expr {$rx2 - 0.2}] [expr {$ry2 - 0.2}] 1 3

    lassign $area(VDD) lx1 ly1 lx2 ly2
    rect metal3 [expr {$x_vdd - 0.3}] $ly1 $lx2 $ly2
    stack [expr {$x_vdd - 0.2}] $ly1 [expr {$x_vdd + 0.2}] $ly2 3 4
    set vdd_band [list [expr {$band_y + 0.5}] [expr {$band_y + 1.5}]]
    rect metal4 [expr {$x_vdd - 0.5}] $ly1 [expr {$x_vdd + 0.5}] [lindex $vdd_band 1]
    rect metal4 [expr {$x_vdd - 0.5}] [lindex $vdd_band 0] $sx2 [lindex $vdd_band 1]
    rect metal3 $sx1 [expr {$sy2 - 0.1}] $sx2 [lindex $vdd_band 1]
    rect via3 [expr {$sx1 + 0.3}] [expr {[lindex $vdd_band 0] + 0.1}] [expr {$sx2 - 0.3}] \
        [expr {[lindex $vdd_band 1] - 0.1}]

    # ------------------------------------------------------------------
    # VSS: bus under the rows from CVC to C2, CVB down to the ring
    # ------------------------------------------------------------------

    lassign $area(VSS) lx1 ly1 lx2 ly2
    rect metal1 $lx1 [lindex $bus_y 0] $lx2 $ly2
    stack [expr {$lx1 + 0.2}] [expr {[lindex $bus_y 0] + 0.3}] [expr {$lx2 - 0.2}] \
        [expr {[lindex $bus_y 1] - 0.3}] 1 3
    rect metal3 $core_left [lindex $bus_y 0] [lindex [dict get $c2 sheet] 2] [lindex $bus_y 1]

    lassign [dict get $cb sheet] bx1 by1 bx2 by2
    lassign [dict get $cvb sheet] sx1 sy1 sx2 sy2
    set strip [list [expr {$bx2 + 0.4}] [expr {$sx1 - 1.4}]]
    rect metal3 [lindex $strip 0] $sy1 $sx1 $sy2
    rect metal3 [lindex $strip 0] [expr {$top - 0.86}] [lindex $strip 1] $sy2
    stack [expr {[lindex $strip 0] + 0.2}] [expr {$top - 0.8}] [expr {[lindex $strip 1] - 0.2}] \
        [expr {$top - 0.2}] 1 3

    # ------------------------------------------------------------------
    # RF_OUT: C1's bottom plate down to C2's bar on the lower edge
    # ------------------------------------------------------------------

    lassign [dict get $c1 sheet] sx1 sy1 sx2 sy2
    lassign [dict get $c2 bar] bx1 by1 bx2 by2
    rect metal3 $sx1 $by1 $sx2 [expr {$sy1 + 0.1}]
    rect metal4 $bx2 $by1 [expr {$sx1 + 5.0}] $by2
    stack [expr {$sx1 + 0.3}] [expr {$by1 + 0.3}] [expr {$sx1 + 4.7}] [expr {$by2 - 0.3}] 3 4

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    # VB and VCAS stay labelled, for probes, but are no longer ports.
    foreach net {VB VCAS} {
        findlabel $net
        if {![catch {port $net index} index] && $index ne ""} {
            port remove
        }
    }

    move_label X metal4 $xs1 $ys1 [expr {$xs1 + 2.0}] $ys2
    move_label D metal5 [expr {$edge - 2.0}] $hy1 $edge $hy2
    lassign [dict get $cb bar] bx1 by1 bx2 by2
    box [iu $bx1] [iu $by1] [iu [expr {$bx1 + 2.0}]] [iu $by2]
    label RF_IN c metal4
    lassign [dict get $c2 bar] bx1 by1 bx2 by2
    box [iu $bx1] [iu $by1] [iu [expr {$bx1 + 2.0}]] [iu $by2]
    label RF_OUT c metal4

    # port order of the schematic, through free numbers so that no two meet
    set order {VDD VSS EN BYPASS IREF ICAS RF_IN RF_OUT X G S D}
    foreach pass {100 0} {
        set index 1
        foreach net $order {
            findlabel $net
            if {[catch {port $net index} current] || $current eq ""} {
                port make [expr {$pass + $index}]
            } else {
                port index [expr {$pass + $index}]
            }
            incr index
        }
    }

    # Ld's other end lands beside the D pin, on the same VDD port
    box [iu [expr {$edge - 2.0}]] [iu [expr {$vy1 + 0.3}]] [iu $edge] [iu $vy2]
    label VDD c metal4
    port make [port VDD index]
}

}

passives::draw
