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

# MIM bank: columns of the kit's cap_mim_m3_1 array (rows units each),
# lower left of the bottom plates at (x, y). The bottom plates are joined
# by one metal 3 sheet, the top plates by a metal 4 bar below or above
# the columns. The bar zone has no metal 3 of the bank's own.
proc mim_bank {name size columns rows x y bar} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $size l $size nx 1 ny $rows]
    lassign [probe $cell metal3] mx1 my1 mx2 my2
    lassign [probe $cell metal4] m4x1 m4y1 m4x2 m4y2
    lassign [probe $cell mimcapcontact] tx1 ty1 tx2 ty2
    set pitch [expr {$mx2 - $mx1 + 1.5}]
    set width [expr {($columns - 1) * $pitch + $mx2 - $mx1}]

    # bar 2 um high, 0.6 um clear of the column's metal 4
    if {$bar eq "bottom"} {
        set bar_y [list $y [expr {$y + 2.0}]]
        set oy [expr {$y + 2.6 - $m4y1}]
    } else {
        set oy [expr {$y - $my1}]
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
    return [dict create sheet $sheet bar $bar_box box [list $x $y1 [expr {$x + $width}] $y2] \
        plate_x [list [expr {$x - $mx1 + $tx1}] [expr {$x - $mx1 + $tx2}]] centres $centres]
}

# High-resistance poly resistor with its lower contact head at y and its
# centre line at x. Returns the metal 1 heads.
proc resistor {name device params x y} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    lassign [probe $cell xpolycontact] hx1 hy1 hx2 hy2
    lassign [probe $cell ppolyres] bx1 by1 bx2 by2
    lassign [probe $cell metal1] mx1 my1 mx2 my2
    set ox [expr {$x - ($hx1 + $hx2) / 2.0}]
    set oy [expr {$y - $hy1}]
    box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
    getcell $cell child 0 0
    identify $name
    return [dict create \
        low  [list [expr {$mx1 + $ox}] [expr {$my1 + $oy}] [expr {$mx2 + $ox}] [expr {$by1 + $oy - 0.1}]] \
        high [list [expr {$mx1 + $ox}] [expr {$by2 + $oy + 0.1}] [expr {$mx2 + $ox}] [expr {$my2 + $oy}]]]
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

    # Nets leave the transistor area on their label's layer, VB, X and VDD
    # to the left, VCAS and D to the right, and VSS down.
    foreach net {VB X VDD D} {
        if {$layer($net) ne "metal3"} {
            error "passives: label $net is on $layer($net), metal3 is expected"
        }
    }
    if {$layer(VCAS) ni {metal3 metal4}} {
        error "passives: label VCAS is on $layer(VCAS), metal3 or metal4 is expected"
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

    # right gap: D's stack to metal 5 and VCAS into CVC
    set gap        8.0
    set bus_y      [list [expr {$bottom - 4.0}] [expr {$bottom - 1.0}]]

    # ------------------------------------------------------------------
    # CVC at the cascode row, right of the transistors
    # ------------------------------------------------------------------

    set cvc [mim_bank CVC 24.86 2 2 [expr {$right + $gap}] $bottom top]
    set band_y [expr {max($top, [lindex [dict get $cvc box] 3]) + 1.0}]

    # ------------------------------------------------------------------
    # CB and CVB above, bars toward the transistors
    # ------------------------------------------------------------------

    set row_y [expr {$band_y + 7.0}]
    set cb  [mim_bank CB 23.4 3 3 [expr {$left - $channel}] $row_y bottom]
    set cvb [mim_bank CVB 23.4 3 3 [expr {[lindex [dict get $cb box] 2] + 4.0}] $row_y bottom]

    # ------------------------------------------------------------------
    # Output column: RD, CD, C1 and C2 up from the bottom
    # ------------------------------------------------------------------

    set spine_x [expr {max([lindex [dict get $cvb box] 2], [lindex [dict get $cvc box] 2]) + 1.0}]
    set spine   [list $spine_x [lindex $bus_y 0] [expr {$spine_x + 3.0}] \
        [lindex [dict get $cvb box] 3]]
    set x_vdd_drop [expr {$spine_x + 1.5}]
    set column_x [expr {$spine_x + 5.0}]

    set rd [resistor RD sky130_fd_pr__res_high_po_2p85 {w 2.85 l 1.0 guard 0} \
        [expr {$column_x + 3.0}] [expr {$bottom + 0.5}]]
    set cd [mim_bank CD 27.0 1 1 $column_x [expr {[lindex [dict get $rd high] 3] + 3.0}] top]
    set c1 [mim_bank C1 17.5 2 2 $column_x [expr {[lindex [dict get $cd box] 3] + 3.0}] bottom]
    set c2 [mim_bank C2 18.0 1 1 $column_x [expr {[lindex [dict get $c1 box] 3] + 3.0}] bottom]

    # ------------------------------------------------------------------
    # Routes
    # ------------------------------------------------------------------

    # X: its track out to RB's upper head and up into CB's bottom plate
    lassign $area(X) lx1 ly1 lx2 ly2
    set x_y [expr {($ly1 + $ly2) / 2.0}]
    rect metal3 [expr {$x_rb - 0.5}] $ly1 $lx2 $ly2
    rect metal3 [expr {$x_x - 0.5}] $ly1 [expr {$x_x + 0.5}] [lindex [dict get $cb sheet] 1]

    # upper head under X's track
    set rb [resistor RB sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20.5 guard 0} \
        $x_rb [expr {$x_y - 23.9}]]
    lassign [dict get $rb high] hx1 hy1 hx2 hy2
    stack [expr {$x_rb - 0.2}] [expr {$x_y - 0.25}] [expr {$x_rb + 0.2}] [expr {$x_y + 0.25}] 1 3
    rect metal1 [expr {$x_rb - 0.2}] $hy1 [expr {$x_rb + 0.2}] [expr {$x_y + 0.3}]

    # VB: its track out to the riser, down to RB's lower head, up to CVB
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

    # VDD: its track out to the riser, along the band and down to RD
    lassign $area(VDD) lx1 ly1 lx2 ly2
    rect metal3 [expr {$x_vdd - 0.3}] $ly1 $lx2 $ly2
    stack [expr {$x_vdd - 0.2}] $ly1 [expr {$x_vdd + 0.2}] $ly2 3 4
    set vdd_band [list [expr {$band_y + 0.5}] [expr {$band_y + 1.5}]]
    rect metal4 [expr {$x_vdd - 0.5}] $ly1 [expr {$x_vdd + 0.5}] [lindex $vdd_band 1]
    rect metal4 [expr {$x_vdd - 0.5}] [lindex $vdd_band 0] [expr {$x_vdd_drop + 0.5}] [lindex $vdd_band 1]
    lassign [dict get $rd low] rx1 ry1 rx2 ry2
    set rd_x [expr {($rx1 + $rx2) / 2.0}]
    set rd_low_y [expr {($ry1 + $ry2) / 2.0}]
    rect metal4 [expr {$x_vdd_drop - 0.5}] [expr {$rd_low_y - 0.5}] [expr {$x_vdd_drop + 0.5}] [lindex $vdd_band 1]
    rect metal4 [expr {$x_vdd_drop - 0.5}] [expr {$rd_low_y - 0.5}] $rd_x [expr {$rd_low_y + 0.5}]
    stack [expr {$rd_x - 0.9}] [expr {$rd_low_y - 0.2}] [expr {$rd_x + 0.9}] [expr {$rd_low_y + 0.2}] 1 4

    # VCAS: its track into the gap and onto CVC's first top plate
    lassign $area(VCAS) lx1 ly1 lx2 ly2
    set tab_x [expr {$right + $gap - 2.0}]
    set vcas_y [expr {($ly1 + $ly2) / 2.0}]
    if {$layer(VCAS) eq "metal3"} {
        rect metal3 $lx1 $ly1 [expr {$tab_x + 0.3}] $ly2
        stack [expr {$tab_x - 0.2}] $ly1 [expr {$tab_x + 0.2}] $ly2 3 4
    } else {
        rect metal4 $lx1 [expr {$vcas_y - 0.5}] $tab_x [expr {$vcas_y + 0.5}]
    }
    set plate_x1 [lindex [dict get $cvc plate_x] 0]
    rect metal4 [expr {$tab_x - 0.5}] [expr {$vcas_y - 0.5}] \
        [expr {$plate_x1 + 2.0}] [expr {$vcas_y + 0.5}]

    # The tab may fall between two units, where the top plates meet only
    # at the column's middle, so it runs on to the nearest unit's centre.
    set centres [dict get $cvc centres]
    set unit_y [lindex [lsort -real -command [list apply {{y a b} {
        expr {abs($a - $y) < abs($b - $y) ? -1 : 1}}} $vcas_y] $centres] 0]
    rect metal4 [expr {$plate_x1 + 0.2}] $vcas_y [expr {$plate_x1 + 2.0}] $unit_y

    # D: its bus out to a stack in the gap, on metal 5 over CVC to the column
    lassign $area(D) lx1 ly1 lx2 ly2
    set d_y1 [expr {$ly1 + 0.2}]
    set d_y [expr {($d_y1 + $ly2) / 2.0}]
    # The stack stands 2.4 um off the edge, clear of the core's VCAS rail
    # on metal 5, which ends at the edge 0.2 um below D's bus.
    rect metal3 $lx1 $d_y1 [expr {$right + 4.2}] $ly2
    stack [expr {$right + 2.4}] [expr {$d_y - 0.6}] [expr {$right + 3.6}] [expr {$d_y + 0.6}] 3 5
    rect metal5 [expr {$right + 2.1}] [expr {$d_y - 1.0}] [expr {$rd_x + 2.0}] [expr {$d_y + 1.0}]

    # D on the column: RD's upper head, CD's top bar joined to C1's bottom bar
    lassign [dict get $rd high] hx1 hy1 hx2 hy2
    set rd_high_y [expr {($hy1 + $hy2) / 2.0}]
    stack [expr {$rd_x - 0.6}] [expr {$rd_high_y - 0.6}] [expr {$rd_x + 0.6}] [expr {$rd_high_y + 0.6}] 1 5
    lassign [dict get $cd bar] cx1 cy1 cx2 cy2
    lassign [dict get $c1 bar] dx1 dy1 dx2 dy2
    rect metal4 $cx1 $cy1 [expr {min($cx2, $dx2)}] $dy2
    stack [expr {$rd_x - 1.0}] [expr {$cy1 + 0.4}] [expr {$rd_x + 1.0}] [expr {$dy2 - 0.4}] 4 5
    rect metal5 [expr {$rd_x - 2.0}] [expr {$rd_high_y - 1.0}] [expr {$rd_x + 2.0}] $dy2

    # ------------------------------------------------------------------
    # VSS: bus under the transistors and CVC, spine up the column's side
    # ------------------------------------------------------------------

    lassign $area(VSS) lx1 ly1 lx2 ly2
    rect metal1 $lx1 [lindex $bus_y 0] $lx2 $ly2
    stack [expr {$lx1 + 0.2}] [expr {[lindex $bus_y 0] + 0.3}] [expr {$lx2 - 0.2}] \
        [expr {[lindex $bus_y 1] - 0.3}] 1 3
    rect metal3 $lx1 [lindex $bus_y 0] [lindex $spine 2] [lindex $bus_y 1]
    rect metal3 {*}$spine

    lassign [dict get $cvc sheet] sx1 sy1 sx2 sy2
    rect metal3 $sx1 [lindex $bus_y 0] $sx2 $sy1
    foreach bank [list $cvb $cd $c2] {
        lassign [dict get $bank sheet] sx1 sy1 sx2 sy2
        rect metal3 [expr {min($sx2, [lindex $spine 0])}] $sy1 [expr {max($sx1, [lindex $spine 2])}] $sy2
    }

    # ------------------------------------------------------------------
    # RF_OUT: C1's bottom plate up under C2's bar
    # ------------------------------------------------------------------

    lassign [dict get $c1 sheet] sx1 sy1 sx2 sy2
    lassign [dict get $c2 bar] bx1 by1 bx2 by2
    rect metal3 $sx1 $sy2 $sx2 [expr {$by1 + 1.4}]
    stack [expr {$bx1 + 0.3}] [expr {$by1 + 0.3}] [expr {$bx2 - 0.3}] [expr {$by1 + 1.2}] 3 4
    set out_x [lindex [dict get $c1 box] 2]
    rect metal4 $bx1 $by1 $out_x $by2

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

    lassign [dict get $cb bar] bx1 by1 bx2 by2
    box [iu $bx1] [iu $by1] [iu [expr {$bx1 + 2.0}]] [iu $by2]
    label RF_IN c metal4
    lassign [dict get $c2 bar] bx1 by1 bx2 by2
    box [iu [expr {$out_x - 2.0}]] [iu $by1] [iu $out_x] [iu $by2]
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
}

}

passives::draw
