# ------------------------------------------------------------------
# domira_core.tcl : Magic layout of the amplifier core
# ------------------------------------------------------------------

drc off
snap internal
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout domira_core_draw.tcl]
load domira_core -force

# ------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------

# M1 and M3 share row A, M2 and M4 row B, in segments of 18 fingers on
# common column centres. Row B is the wider one (L = 0.25 um), so it
# sets the pitch.
set row_a         0.0
set row_b         6.0
set column_first  5.2
set column_pitch  12.69
set finger_w      4.26

set ring_left   -3.0
set ring_right  64.0
set ring_bottom -10.6

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# ------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------

# Every segment has the same diffusion and a dummy at each end, so each
# M3 finger sees the same SA and SB as one finger of every M1 segment.
# M3 and M4 stand in the middle column, on the centroid of M1 and M2.
# Row B's segments end on their drains (D and IREF), because dummy
# diffusion on the cascode node cost 0.17 dB of S21 at tt.
set row_a_plan {M1A 18 M1B 18 M3 18 M1C 18 M1D 18}
set row_b_plan {M2A 18 M2B 18 M4 18 M2C 18 M2D 18}

set column 0
foreach {name fingers} $row_a_plan {
    set x [expr {$column_first + $column * $column_pitch}]
    set dev($name) [place_segment $name $nfet \
        [list w $finger_w l 0.15 nf $fingers guard 0] $x $row_a]
    incr column
}
set column 0
foreach {name fingers} $row_b_plan {
    set x [expr {$column_first + $column * $column_pitch}]
    set dev($name) [place_segment $name $nfet \
        [list w $finger_w l 0.25 nf $fingers guard 0 viasrc +45 viadrn -45] $x $row_b upper]
    incr column
}
set row_a_names [dict keys $row_a_plan]
set row_b_names [dict keys $row_b_plan]

foreach name {M1A M1B M1C M1D} {
    dict set dev($name) tapped 1
}
foreach name [concat $row_a_names $row_b_names] {
    strips $dev($name)
    split_vias $dev($name)
}
set middle [expr {$column_first + 2 * $column_pitch}]

foreach name [concat $row_a_names $row_b_names] {
    dummy_gates $dev($name)
}

# Dummies are off devices on VSS. Their outer strips join a substrate
# tap beside the segment (row A) or rise on metal 2 to the tap over row
# B, so that no device has every terminal on one signal net: Magic would
# give such a device the net's whole diffusion on top of every finger's
# own share. M3's dummies are on VSS through its source sheet.
foreach name {M1A M1B M1C M1D} {
    end_taps $dev($name)
}
foreach name {M2A M2B M4 M2C M2D} {
    end_stubs $dev($name) 9.4
}

# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------

# Cut counts are sized from the worst settled current at ff_hot (125 C)
# against half the kit's ratings at 90 C (mcon 0.36, via 1 0.29, via 2
# and via 3 0.48 mA a cut, metal 1 and 2 2.8 mA/um, metal 3 and 4
# 6.8 mA/um). The ratings give no figure at 125 C, hence the half.

# M1: two bars over each pair of segments, tied by side strips that drop
# past the S bus to the G bus. The strips sit beside each pair and in its
# middle gap, and widen below the bars.
set g_bus {-8.2 -7.0}
set g_strips {}
foreach {left right} {M1A M1B M1C M1D} {
    lassign [dict get $dev($left) diff] x1
    lassign [dict get $dev($right) diff] x0 y0 x2
    lassign [dict get $dev($left) diff] x0 y0 x3
    lassign [dict get $dev($right) diff] x4
    set centres [list [expr {$x1 - 0.9}] [expr {($x3 + $x4) / 2.0}] [expr {$x2 + 0.9}]]
    foreach name [list $left $right] {
        gate_bars $dev($name) [expr {$x1 - 1.3}] [expr {$x2 + 1.3}] 2
    }
    foreach centre $centres {
        rect metal1 [expr {$centre - 0.4}] -3.1 [expr {$centre + 0.4}] 2.7
        rect metal1 [expr {$centre - 0.6}] [expr {[lindex $g_bus 0] - 0.05}] \
            [expr {$centre + 0.6}] -2.45
        # G stack: 9 via 1 and 4 via 2 cuts, for gate resistance (no DC)
        stack [expr {$centre - 0.5}] [expr {[lindex $g_bus 0] + 0.1}] \
            [expr {$centre + 0.5}] [expr {[lindex $g_bus 1] - 0.1}] 1 3
        lappend g_strips $centre
    }
}

# M3 (IREF): side strips, the left one taken up to metal 4. It carries
# only the gate's charge, since IREF's DC path is M4's drain sheet.
lassign [dict get $dev(M3) diff] x1 y1 x2 y2
gate_bars $dev(M3) [expr {$x1 - 0.9}] [expr {$x2 + 0.9}] 2
set iref_x [expr {$x1 - 0.9}]
rect metal1 $iref_x -2.7 [expr {$iref_x + 0.6}] 2.7
rect metal1 [expr {$x2 + 0.3}] -2.7 [expr {$x2 + 0.9}] 2.7
# M3 gate stack: 7 via 1, 6 via 2 and 6 via 3 cuts (gate charge only)
stack [expr {$iref_x + 0.1}] -1.2 [expr {$iref_x + 0.5}] 1.2 1 4

# M2 and M4 (VCAS): one bar pair along the whole row, fed at both ends by
# side strips that rise to metal 4
lassign [dict get $dev(M2A) diff] vcas_x1 y1 x2 y2
lassign [dict get $dev(M2D) diff] x1 y1 vcas_x2 y2
foreach name $row_b_names {
    gate_bars $dev($name) [expr {$vcas_x1 - 1.1}] [expr {$vcas_x2 + 1.1}]
}
set vcas_left  [expr {$vcas_x1 - 1.1}]
set vcas_right [expr {$vcas_x2 + 0.3}]
foreach x [list $vcas_left $vcas_right] {
    rect metal1 $x 3.3 [expr {$x + 0.8}] 8.7
    # VCAS stack: 31 via 1, 10 via 2 and 10 via 3 cuts. No DC, 0.47 mA
    # for a few ns when M7 discharges VCAS.
    stack [expr {$x + 0.1}] 4.2 [expr {$x + 0.7}] 8.4 1 4
}

# ------------------------------------------------------------------
# Source, cascode and drain sheets
# ------------------------------------------------------------------

# S: metal 2 under each segment of M1, down to the metal 3 bus, which
# runs just under the gate bars so that the G bus can stand 2 um below it.
# 5.41 mA at ff_hot: 66 via 2 cuts a segment, 264 in all (0.02 mA a cut,
# 0.06 mA in the 17 mA peak after a wake-up), and 50 via 1 cuts a segment.
set s_bus {-5.0 -3.4}
foreach name {M1A M1B M1C M1D} {
    lassign [inner_x $dev($name)] x1 x2
    rect metal2 $x1 [lindex $s_bus 0] $x2 -0.2
    rect via2 [expr {$x1 + 0.1}] [expr {[lindex $s_bus 0] + 0.1}] \
        [expr {$x2 - 0.1}] [expr {[lindex $s_bus 1] - 0.1}]
}

# M3 sources: metal 2 down under both buses to the ring's metal 2 band.
# VSS, 1.51 mA at ff_hot: 50 via 1 cuts here, 624 along the band.
lassign [sheet_x $dev(M3)] x1 x2
rect metal2 $x1 [expr {$ring_bottom + 0.2}] $x2 -0.2

# CAS: M1 drains and M2 sources on one sheet a column, all four joined on
# metal 3. 5.41 mA at ff_hot: 180 via 1 cuts from M1 and 180 to M2.
set cas_bus {2.4 3.6}
foreach {lower upper} {M1A M2A M1B M2B M1C M2C M1D M2D} {
    lassign [inner_x $dev($lower)] x1 x2
    rect metal2 $x1 0.2 $x2 5.8
    lassign [inner_x $dev($upper)] x1 x2
    rect metal2 $x1 2.13 $x2 5.8
    rect via2 [expr {$x1 + 0.1}] [expr {[lindex $cas_bus 0] + 0.1}] \
        [expr {$x2 - 0.1}] [expr {[lindex $cas_bus 1] - 0.1}]
}

# MIR: M3 drains and M4 sources
lassign [inner_x $dev(M3)] x1 x2
rect metal2 $x1 0.2 $x2 5.8
lassign [inner_x $dev(M4)] x1 x2
rect metal2 $x1 2.13 $x2 5.8

# D: M2 drains up to the metal 3 bus, which runs 1.8 um wide to the hub
# (12 mA). 5.41 mA at ff_hot: 96 via 2 cuts a segment, 384 in all, and
# 50 via 1 cuts a segment.
set d_bus {8.8 10.6}
foreach name {M2A M2B M2C M2D} {
    lassign [inner_x $dev($name)] x1 x2
    rect metal2 $x1 6.2 $x2 10.6
    rect via2 [expr {$x1 + 0.1}] [expr {[lindex $d_bus 0] + 0.1}] \
        [expr {$x2 - 0.1}] [expr {[lindex $d_bus 1] - 0.1}]
}

# IREF: M4's drain sheet rises on metal 2 into the IREF track of the
# lower channel, so IREF's DC path has no cut above via 1. 1.37 mA at
# ff_hot: 50 via 1 cuts (0.03 mA a cut), and a 1.2 um track (3.4 mA).
lassign [inner_x $dev(M4)] iref_sheet_x1 iref_sheet_x2
rect metal2 $iref_sheet_x1 6.2 $iref_sheet_x2 12.8

# Buses on metal 3 and 4. The G bus stands 2 um below the S bus and off
# the S sheets. The S port strap crosses the G bus on metal 4, where the
# G bus is metal 3 alone.
lassign [inner_x $dev(M1A)] s_x1 x2
lassign [inner_x $dev(M1D)] x1 s_x2
set g_x1 [expr {[lindex $g_strips 0] - 0.6}]
set g_x2 [expr {[lindex $g_strips end] + 0.6}]
set g_strap [list [expr {$middle - 2.5}] [expr {$middle - 0.5}]]
set s_strap [list [expr {$middle + 0.5}] [expr {$middle + 2.5}]]
lassign $s_bus y1 y2
rect metal3 $s_x1 $y1 $s_x2 $y2
rect metal4 $s_x1 $y1 $s_x2 $y2
rect via3 [expr {$s_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$s_x2 - 0.1}] [expr {$y2 - 0.1}]
lassign $g_bus y1 y2
rect metal3 $g_x1 $y1 $g_x2 $y2
foreach {x1 x2} [list $g_x1 [expr {[lindex $s_strap 0] - 0.3}] \
        [expr {[lindex $s_strap 1] + 0.3}] $g_x2] {
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# port straps down to the lower edge
rect metal4 [lindex $g_strap 0] $ring_bottom [lindex $g_strap 1] [lindex $g_bus 1]
rect metal4 [lindex $s_strap 0] $ring_bottom [lindex $s_strap 1] [lindex $s_bus 1]

# CAS and D buses; D runs on to the right edge
lassign [sheet_x $dev(M2A)] d_x1 x2
lassign [sheet_x $dev(M2D)] x1 d_x2
rect metal3 $d_x1 [lindex $cas_bus 0] $d_x2 [lindex $cas_bus 1]
rect metal3 $d_x1 [lindex $d_bus 0] $ring_right [lindex $d_bus 1]

# ------------------------------------------------------------------
# Small devices between two channels
# ------------------------------------------------------------------

# Gates drop to metal 2 tracks of the lower channel, sources and drains
# rise to metal 3 tracks of the upper channel.
set lower_nets {IREF ICAS VSS EN ENB BYPASS BYPASSB}
set upper_nets {VCAS VB X CGEN ENB BYPASSB VDD VSS}
set lower_y  12.6
set device_y 19.4
set upper_y  28.6
foreach net $lower_nets {
    set width [expr {$net eq "IREF" ? 1.2 : 0.4}]
    set track_y(lower,$net) [list $lower_y [expr {$lower_y + $width}]]
    set lower_y [expr {$lower_y + $width + 0.4}]
}
foreach net $upper_nets {
    set track_y(upper,$net) [list $upper_y [expr {$upper_y + 0.4}]]
    set upper_y [expr {$upper_y + 0.8}]
}
set ring_top [expr {$upper_y + 1.2}]

# name, device, generator settings, strip nets, gate net
set small_plan {
    M8   pfet {w 1    l 0.15 nf 1} {VDD ENB}      EN
    M10  pfet {w 1    l 1    nf 1} {VDD BYPASSB}  BYPASS
    M13  pfet {w 8    l 0.15 nf 1} {VB X}         BYPASSB
    M13B pfet {w 8    l 0.15 nf 1} {VB X}         BYPASSB
    M13C pfet {w 8    l 0.15 nf 1} {VB X}         BYPASSB
    M15  pfet {w 4    l 0.15 nf 1} {X X}          BYPASS
    M15B pfet {w 4    l 0.15 nf 1} {X X}          BYPASS
    M15C pfet {w 4    l 0.15 nf 1} {X X}          BYPASS
    T1   tap  {} {} {}
    M9   nfet {w 0.5  l 0.15 nf 1} {VSS ENB}      EN
    M11  nfet {w 0.5  l 0.15 nf 1} {VSS BYPASSB}  BYPASS
    M6   nfet {w 4    l 0.15 nf 1} {VSS VB}       ENB
    M7   nfet {w 2    l 0.15 nf 1} {VSS VCAS}     ENB
    M16  nfet {w 4    l 0.15 nf 1} {VSS X}        ENB
    M12  nfet {w 4    l 0.15 nf 1} {X VB}         BYPASS
    M12B nfet {w 4    l 0.15 nf 1} {X VB}         BYPASS
    M12C nfet {w 4    l 0.15 nf 1} {X VB}         BYPASS
    M14  nfet {w 2    l 0.15 nf 1} {X X}          BYPASSB
    M14B nfet {w 2    l 0.15 nf 1} {X X}          BYPASSB
    M14C nfet {w 2    l 0.15 nf 1} {X X}          BYPASSB
    T2   tap  {} {} {}
    M5   nfet {w 4.26 l 0.25 nf 2} {CGEN - CGEN}  ICAS
}


# Well and substrate taps stand in the row, so that every device is
# within the latch-up distance of one.
tap_column 0.5 $device_y nsd nsc VDD
set x 1.6
set well_top 0.0
foreach {name kind params nets gate} $small_plan {
    if {$kind ne "pfet" && $well_top > 0.0} {
        rect nwell -0.1 [expr {$device_y - 0.3}] [expr {$x - 0.2}] $well_top
        set well_top 0.0
        set x [expr {$x + 1.2}]
    }
    if {$kind eq "tap"} {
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

# M5 is diode connected: its drain strip joins the lower gate bar
set gates [dict get $dev(M5) gates]
gate_bars $dev(M5) [expr {[lindex $gates 0] - 0.165}] [expr {[lindex $gates end] + 0.165}]
lassign [dict get $dev(M5) diff] x1 y1 x2 y2
set drain [lindex [dict get $dev(M5) strips] 1]
rect metal1 [expr {$drain - 0.13}] [expr {$y1 - 0.3}] [expr {$drain + 0.13}] $y1

foreach {name kind params nets gate} $small_plan {
    if {$kind ne "tap"} {
        gate_stub $dev($name) $gate
    }
}

# M5 takes ICAS (0.14 mA at ff_hot) through its gate stub: two via 1 cuts
set icas_x [lindex [dict get $dev(M5) gates] 0]
lassign $track_y(lower,ICAS) y1 y2
rect metal1 [expr {$icas_x - 0.16}] $y1 [expr {$icas_x + 0.48}] $y2
rect via1 [expr {$icas_x - 0.13}] [expr {$y1 + 0.07}] [expr {$icas_x + 0.45}] \
    [expr {$y2 - 0.07}]

# resistors: upper head, lower head
set resistor_plan {
    R1 3.4 CGEN VSS
    R2 1.2 VB   IREF
    R3 1.2 VCAS ICAS
}
set x [expr {$x + 0.8}]
foreach {name length high low} $resistor_plan {
    set res($name) [place_res $name [list w 0.35 l $length guard 0] $x $device_y]
    foreach {head net} [list high $high low $low] {
        lassign [dict get $res($name) $head] hy1 hy2
        rect metal1 [expr {$x - 0.16}] $hy1 [expr {$x + 0.16}] $hy2
    }
    lassign [dict get $res($name) high] hy1 hy2
    up_stub $x [expr {($hy1 + $hy2) / 2.0}] $high
    lassign [dict get $res($name) low] hy1 hy2
    down_stub $x [expr {($hy1 + $hy2) / 2.0}] $low
    set x [expr {$x + 2.0}]
}

# ------------------------------------------------------------------
# Metal 4 risers
# ------------------------------------------------------------------

proc riser {x y1 net} {
    global track_y
    lassign $track_y(upper,$net) ty1 ty2
    rect metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$ty2 + 0.1}]
    rect via3 [expr {$x - 0.2}] [expr {$ty1 + 0.04}] [expr {$x + 0.2}] \
        [expr {$ty2 - 0.04}]
    track_use upper $net $x
}

proc lower_landing {x net} {
    global track_y
    lassign $track_y(lower,$net) ty1 ty2
    rect via2 [expr {$x - 0.14}] [expr {$ty1 + 0.06}] [expr {$x + 0.14}] \
        [expr {$ty2 - 0.06}]
    rect metal3 [expr {$x - 0.3}] [expr {$ty1 - 0.1}] [expr {$x + 0.3}] \
        [expr {$ty2 + 0.1}]
    rect via3 [expr {$x - 0.2}] $ty1 [expr {$x + 0.2}] $ty2
    track_use lower $net $x
}

# ENB and BYPASSB serve both channels
set x [expr {$x + 0.5}]
foreach net {ENB BYPASSB} {
    lower_landing $x $net
    riser $x [expr {[lindex $track_y(lower,$net) 0] - 0.1}] $net
    set x [expr {$x + 1.2}]
}

# IREF from M3's gate and M4's drain to the lower channel
set x [expr {$iref_x + 0.5}]
rect metal4 $iref_x -1.26 [expr {$iref_x + 1.0}] \
    [expr {[lindex $track_y(lower,IREF) 1] + 0.1}]
lower_landing $x IREF
track_use lower IREF $iref_sheet_x2

# VCAS: a metal 5 rail over row B joins the two ends of the gate bars
# and runs on past the left edge to the decoupling MIM. A riser from the
# right end feeds the switches.
set vcas_strap {3.5 8.6}
lassign $vcas_strap y1 y2
rect metal4 [expr {$ring_left + 0.1}] $y1 [expr {$vcas_left + 0.76}] $y2
rect metal4 [expr {$vcas_right + 0.04}] $y1 $ring_right $y2
foreach x [list [expr {$ring_left + 0.2}] [expr {$ring_right - 2.0}]] {
    rect via4 $x [expr {$y1 + 0.1}] [expr {$x + 1.8}] [expr {$y2 - 0.1}]
}
rect metal5 $ring_left $y1 $ring_right $y2
riser [expr {$vcas_right + 0.4}] 4.1 VCAS

# ------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------

foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set xs [lsort -real $track_x($key)]
    set x1 [expr {[lindex $xs 0] - 0.35}]
    set x2 [expr {[lindex $xs end] + 0.35}]
    if {$net in {VSS EN BYPASS IREF ICAS VDD VB X}} {
        set x1 $ring_left
    }
    lassign $track_y($channel,$net) y1 y2
    rect [expr {$channel eq "lower" ? "metal2" : "metal3"}] $x1 $y1 $x2 $y2
}

# VSS tracks down to the ring
lassign $track_y(lower,VSS) y1 y2
rect via1 [expr {$ring_left + 0.2}] [expr {$y1 + 0.07}] [expr {$ring_left + 0.8}] \
    [expr {$y2 - 0.07}]
lassign $track_y(upper,VSS) y1 y2
stack [expr {$ring_left + 0.2}] [expr {$y1 + 0.06}] [expr {$ring_left + 0.8}] \
    [expr {$y2 - 0.06}] 1 3

# ------------------------------------------------------------------
# Substrate ring on VSS
# ------------------------------------------------------------------

tap_ring $ring_left $ring_bottom $ring_right $ring_top

# substrate tap over row B, within the latch-up distance of its middle
rect psd [expr {$ring_left + 0.2}] 9.1 [expr {$ring_right - 0.2}] 9.7
rect locali [expr {$ring_left + 0.2}] 9.1 [expr {$ring_right - 0.2}] 9.7
rect psc [expr {$ring_left + 0.2}] 9.315 [expr {$ring_right - 0.2}] 9.485
rect mcon [expr {$ring_left + 0.2}] 9.315 [expr {$ring_right - 0.2}] 9.485
rect metal1 $ring_left 9.0 $ring_right 9.8

# the return of the source bus: metal 1 and 2 along the bottom
rect metal1 $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1.6}]
rect metal2 $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1.6}]
rect via1 [expr {$ring_left + 0.2}] [expr {$ring_bottom + 0.2}] \
    [expr {$ring_right - 0.2}] [expr {$ring_bottom + 1.4}]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

# Tracks of ports run on to the left edge, where they are labelled
proc track_port {name channel index} {
    global track_y ring_left
    lassign $track_y($channel,$name) y1 y2
    port_label $name [expr {$channel eq "lower" ? "metal2" : "metal3"}] \
        $ring_left $y1 [expr {$ring_left + 0.6}] $y2 $index
}

track_port VDD upper 1
port_label VSS metal1 [expr {$middle - 1.0}] $ring_bottom \
    [expr {$middle + 1.0}] [expr {$ring_bottom + 1.0}] 2
track_port EN     lower 3
track_port BYPASS lower 4
track_port IREF   lower 5
track_port ICAS   lower 6
track_port VB     upper 7
track_port X      upper 8
port_label G metal4 [lindex $g_strap 0] $ring_bottom \
    [lindex $g_strap 1] [expr {$ring_bottom + 0.6}] 9
port_label S metal4 [lindex $s_strap 0] $ring_bottom \
    [lindex $s_strap 1] [expr {$ring_bottom + 0.6}] 10
port_label D metal3 [expr {$ring_right - 0.6}] [lindex $d_bus 0] \
    $ring_right [lindex $d_bus 1] 11
port_label VCAS metal5 $ring_left [lindex $vcas_strap 0] \
    [expr {$ring_left + 1.6}] [lindex $vcas_strap 1] 12

source [file join $root layout domira_core_passives.tcl]

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
file mkdir [file join $root build layout]
gds write [file join $root build layout domira_core.gds]
quit -noprompt
