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

# M1 and M3 share row A, M2 and M4 row B, on the same column centres.
# Row B is the wider one (L = 0.25 um), so it sets the columns.
set row_a        0.0
set row_b        6.0
set columns      {0.0 12.55 28.42 44.29 56.84}
set finger_w     4.26

set ring_left   -3.0
set ring_right  59.8
set ring_bottom -8.0

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# ------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------

# M3 sits between the two halves of M1 and M4 between those of M2, so
# each pair has one centroid. Two-finger dummies on VSS end each row.
set row_a_plan {DA1 2 M1A 36 M3 18 M1B 36 DA2 2}
set row_b_plan {DB1 2 M2A 36 M4 18 M2B 36 DB2 2}

foreach {name fingers} $row_a_plan x $columns {
    set dev($name) [place_mos $name $nfet \
        [list w $finger_w l 0.15 nf $fingers guard 0] $x $row_a]
}
foreach {name fingers} $row_b_plan x $columns {
    set dev($name) [place_mos $name $nfet \
        [list w $finger_w l 0.25 nf $fingers guard 0] $x $row_b]
}

foreach name {DA1 M1A M3 M1B DA2 DB1 M2A M4 M2B DB2} {
    strips $dev($name)
}
foreach name {M1A M3 M1B M2A M4 M2B} {
    split_vias $dev($name)
}

# dummies, strapped out to the ring
foreach {name rows} {DA1 2 DB1 1} {
    lassign [dict get $dev($name) diff] x1 y1 x2 y2
    gate_bars $dev($name) [expr {$ring_left + 0.5}] $x2 $rows
    dummy_ties $dev($name)
}
foreach {name rows} {DA2 2 DB2 1} {
    lassign [dict get $dev($name) diff] x1 y1 x2 y2
    gate_bars $dev($name) $x1 [expr {$ring_right - 0.5}] $rows
    dummy_ties $dev($name)
}

# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------

# M1: both bars of each half tied by side strips, which reach the G bus
set g_bus {-3.6 -2.4}
set g_strips {}
foreach name {M1A M1B} {
    lassign [dict get $dev($name) diff] x1 y1 x2 y2
    gate_bars $dev($name) [expr {$x1 - 0.8}] [expr {$x2 + 0.8}] 2
    foreach sx [list [expr {$x1 - 0.8}] [expr {$x2 + 0.3}]] {
        rect metal1 $sx -3.5 [expr {$sx + 0.5}] 2.7
        stack [expr {$sx + 0.1}] -3.4 [expr {$sx + 0.4}] -2.8 1 3
        lappend g_strips $sx
    }
}

# M3 (IREF): side strips, the left one taken up to metal 4
lassign [dict get $dev(M3) diff] x1 y1 x2 y2
gate_bars $dev(M3) [expr {$x1 - 0.9}] [expr {$x2 + 0.9}] 2
set iref_x [expr {$x1 - 0.9}]
rect metal1 $iref_x -2.7 [expr {$iref_x + 0.6}] 2.7
rect metal1 [expr {$x2 + 0.3}] -2.7 [expr {$x2 + 0.9}] 2.7
stack [expr {$iref_x + 0.1}] -0.3 [expr {$iref_x + 0.5}] 0.3 1 4

# M2 and M4 (VCAS): one bar pair over the row, side strips at its ends
lassign [dict get $dev(M2A) diff] vcas_x1 y1 x2 y2
lassign [dict get $dev(M2B) diff] x1 y1 vcas_x2 y2
foreach name {M2A M4 M2B} {
    gate_bars $dev($name) [expr {$vcas_x1 - 0.8}] [expr {$vcas_x2 + 0.8}]
}
set vcas_x [expr {$vcas_x2 + 0.3}]
rect metal1 [expr {$vcas_x1 - 0.8}] 3.3 [expr {$vcas_x1 - 0.3}] 8.7
rect metal1 $vcas_x 3.3 [expr {$vcas_x + 0.5}] 8.7
stack [expr {$vcas_x + 0.08}] 7.95 [expr {$vcas_x + 0.42}] 8.6 1 4

# ------------------------------------------------------------------
# Source, cascode and drain sheets
# ------------------------------------------------------------------

# S: metal 2 under each half of M1, down to the metal 3 bus
set s_bus {-6.0 -4.4}
foreach name {M1A M1B} {
    lassign [sheet_x $dev($name)] x1 x2
    rect metal2 $x1 -6.0 $x2 -0.2
    rect via2 [expr {$x1 + 0.1}] [expr {[lindex $s_bus 0] + 0.1}] \
        [expr {$x2 - 0.1}] [expr {[lindex $s_bus 1] - 0.1}]
}

# M3 sources: metal 2 down under both buses to the ring
lassign [sheet_x $dev(M3)] x1 x2
rect metal2 $x1 [expr {$ring_bottom + 0.2}] $x2 -0.2

# CAS: M1 drains and M2 sources, both halves joined on metal 3
set cas_bus {2.4 3.6}
foreach pair {{M1A M2A} {M1B M2B}} {
    lassign [sheet_x $dev([lindex $pair 0])] x1 x2
    rect metal2 $x1 0.2 $x2 5.8
    lassign [sheet_x $dev([lindex $pair 1])] x1 x2
    rect metal2 $x1 2.13 $x2 5.8
    rect via2 [expr {$x1 + 0.1}] [expr {[lindex $cas_bus 0] + 0.1}] \
        [expr {$x2 - 0.1}] [expr {[lindex $cas_bus 1] - 0.1}]
}

# MIR: M3 drains and M4 sources
lassign [sheet_x $dev(M3)] x1 x2
rect metal2 $x1 0.2 $x2 5.8
lassign [sheet_x $dev(M4)] x1 x2
rect metal2 $x1 2.13 $x2 5.8

# D: M2 drains up to the metal 3 bus
set d_bus {8.8 10.6}
foreach name {M2A M2B} {
    lassign [sheet_x $dev($name)] x1 x2
    rect metal2 $x1 6.2 $x2 10.6
    rect via2 [expr {$x1 + 0.1}] [expr {[lindex $d_bus 0] + 0.1}] \
        [expr {$x2 - 0.1}] [expr {[lindex $d_bus 1] - 0.1}]
}

# IREF: M4 drains over the D bus to metal 4
lassign [sheet_x $dev(M4)] x1 x2
rect metal2 $x1 6.2 $x2 11.65
stack [expr {$x1 + 0.15}] 11.05 [expr {$x1 + 0.55}] 11.55 2 4

# Buses on metal 3, and on metal 4 as well for S and G, whose ports sit
# at the middle of the row.
lassign [sheet_x $dev(M1A)] s_x1 x2
lassign [sheet_x $dev(M1B)] x1 s_x2
set g_x1 [lindex $g_strips 0]
set g_x2 [expr {[lindex $g_strips end] + 0.5}]
foreach {bus x1 x2} [list $s_bus $s_x1 $s_x2 $g_bus $g_x1 $g_x2] {
    lassign $bus y1 y2
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] \
        [expr {$y2 - 0.1}]
}
lassign [sheet_x $dev(M2A)] d_x1 x2
lassign [sheet_x $dev(M2B)] x1 d_x2
rect metal3 $d_x1 [lindex $cas_bus 0] $d_x2 [lindex $cas_bus 1]
rect metal3 $d_x1 [lindex $d_bus 0] $d_x2 [lindex $d_bus 1]
set middle [lindex $columns 2]

# ------------------------------------------------------------------
# Small devices between two channels
# ------------------------------------------------------------------

# Gates drop to metal 2 tracks of the lower channel, sources and drains
# rise to metal 3 tracks of the upper channel.
set lower_nets {IREF ICAS VSS EN ENB BYPASS BYPASSB}
set upper_nets {VCAS VB X CGEN ENB BYPASSB VDD VSS}
set lower_y  12.6
set device_y 18.6
set upper_y  27.8
foreach net $lower_nets {
    set track_y(lower,$net) [list $lower_y [expr {$lower_y + 0.4}]]
    set lower_y [expr {$lower_y + 0.8}]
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
    set dev($name) [place_mos $name [set $kind] \
        [concat $params {guard 0 topc 0}] $x $device_y corner]
    lassign [dict get $dev($name) diff] x1 y1 x2 y2
    if {$kind eq "pfet"} {
        set well_top [expr {max($well_top, $y2 + 0.8)}]
    }
    strips $dev($name)
    set index 0
    foreach net $nets {
        if {$net ne "-"} {
            strip_stub $dev($name) $index $net
        }
        incr index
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
rect metal4 $iref_x -0.42 [expr {$iref_x + 1.0}] \
    [expr {[lindex $track_y(lower,IREF) 1] + 0.1}]
lower_landing $x IREF

# VCAS from the row B straps to the upper channel
riser [expr {$vcas_x + 0.25}] 7.85 VCAS

# ------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------

foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set xs [lsort -real $track_x($key)]
    set x1 [expr {[lindex $xs 0] - 0.35}]
    set x2 [expr {[lindex $xs end] + 0.35}]
    if {$net eq "VSS"} {
        set x1 [expr {$ring_left + 0.1}]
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

set sides [list \
    [list $ring_left $ring_bottom [expr {$ring_left + 1.0}] $ring_top] \
    [list [expr {$ring_right - 1.0}] $ring_bottom $ring_right $ring_top] \
    [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1.0}]] \
    [list $ring_left [expr {$ring_top - 1.0}] $ring_right $ring_top]]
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

proc track_port {name channel index} {
    global track_x track_y
    set xs [lsort -real $track_x($channel,$name)]
    set x [lindex $xs 0]
    lassign $track_y($channel,$name) y1 y2
    port_label $name [expr {$channel eq "lower" ? "metal2" : "metal3"}] \
        [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 $index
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
port_label G metal4 [expr {$middle - 1.0}] [lindex $g_bus 0] \
    [expr {$middle + 1.0}] [lindex $g_bus 1] 9
port_label S metal4 [expr {$middle - 1.0}] [lindex $s_bus 0] \
    [expr {$middle + 1.0}] [lindex $s_bus 1] 10
port_label D metal3 [expr {$middle + 1.0}] [lindex $d_bus 0] \
    [expr {$middle + 3.0}] [lindex $d_bus 1] 11
track_port VCAS upper 12

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
file mkdir [file join $root build layout]
gds write [file join $root build layout domira_core.gds]
quit -noprompt
