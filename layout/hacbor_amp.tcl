# =============================================================================
# hacbor_amp.tcl : two-stage amplifier layout
# =============================================================================
# Devices are single-finger generators placed by the centre of their gate, so
# that every unit stays a device of its own in the extracted netlist.

# -----------------------------------------------------------------------------
# device helpers
# -----------------------------------------------------------------------------
# gate centre below the bounding box centre of the generated cell
array set gate_offset {p 0.095 n 0.155}
# gate bar centre above the gate edge
array set bar_offset  {p 0.32  n 0.275}

proc mos {name kind x y w l side} {
    global gate_offset
    if {$kind eq "p"} {
        set device sky130_fd_pr__pfet_g5v0d10v5
    } else {
        set device sky130_fd_pr__nfet_g5v0d10v5
    }
    if {$side eq "top"} {
        set py [expr {$y + $gate_offset($kind)}]
        set contacts {topc 1 botc 0}
    } else {
        set py [expr {$y - $gate_offset($kind)}]
        set contacts {topc 0 botc 1}
    }
    place $name $device $x $py w $w l $l nf 1 guard 0 {*}$contacts
}

proc drain_x  {x l} { return [expr {$x - $l / 2.0 - 0.145}] }
proc source_x {x l} { return [expr {$x + $l / 2.0 + 0.145}] }

proc bar_y {kind y w side} {
    global bar_offset
    set d [expr {$w / 2.0 + $bar_offset($kind)}]
    if {$side eq "top"} { return [expr {$y + $d}] }
    return [expr {$y - $d}]
}

# dummy: drain, source and gate joined in metal1 at the gate contact side
proc short_dummy {kind x y w l side} {
    set x1 [expr {[drain_x $x $l] - 0.115}]
    set x2 [expr {[source_x $x $l] + 0.115}]
    set yb [bar_y $kind $y $w $side]
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$y + $w / 2.0 - 0.3}] $x2 [expr {$yb + 0.115}]
    } else {
        rect metal1 $x1 [expr {$yb - 0.115}] $x2 [expr {$y - $w / 2.0 + 0.3}]
    }
}

# source stripe carried on to a rail at height rail_y
proc source_to {x l y w rail_y} {
    set xs [source_x $x $l]
    set edge [expr {$rail_y < $y ? $y - $w / 2.0 : $y + $w / 2.0}]
    wire metal1 0.23 $xs $edge $xs $rail_y
}

# net name on metal without a port
proc tag {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# =============================================================================
# VDDA well: tail and load units, cascodes, tie switch
# =============================================================================
set centre     40.0
set unit_w     4
set unit_l     4
set unit_pitch 5.6
set cas_l      1
set cas_pitch  2.6
set row_cas    34.0
set row_v1     40.5
set row_v2     46.5

well_ring n 0.0 30.8 80.0 50.1 {left right}

# tail (T) and second-stage load (P) units share vbp and interleave 1:2
set vbp_pattern {D P P T P P T T P P T P P D}
set vbp_x {}
for {set i 0} {$i < 14} {incr i} {
    lappend vbp_x [expr {$centre + ($i - 6.5) * $unit_pitch}]
}

foreach row [list $row_v1 $row_v2] row_name {v1 v2} {
    set rail  [expr {$row - 2.7}]
    set t_mid [expr {$row + 0.9}]
    set t_out [expr {$row - 0.9}]
    set bar   [bar_y p $row $unit_w top]
    wire metal1 0.4 0.0 $rail 80.0 $rail
    for {set i 0} {$i < 14} {incr i} {
        set x    [lindex $vbp_x $i]
        set kind [lindex $vbp_pattern $i]
        mos vbp_${row_name}_$i p $x $row $unit_w $unit_l top
        source_to $x $unit_l $row $unit_w $rail
        switch $kind {
            D { short_dummy p $x $row $unit_w $unit_l top }
            T { via1 [drain_x $x $unit_l] $t_mid }
            P { via1 [drain_x $x $unit_l] $t_out }
        }
    }

    # gate bar over the active units
    set first [lindex $vbp_x 1]
    set last  [lindex $vbp_x 12]
    wire metal1 0.23 6.24 $bar [expr {$last + 1.98}] $bar
    via1 6.4 $bar

    # drain tracks
    wire metal2 0.4 [expr {[drain_x [lindex $vbp_x 3] $unit_l] - 0.16}] $t_mid \
        [expr {[drain_x [lindex $vbp_x 10] $unit_l] + 0.16}] $t_mid
    wire metal2 0.4 [expr {[drain_x $first $unit_l] - 0.16}] $t_out \
        [expr {[drain_x [lindex $vbp_x 12] $unit_l] + 0.16}] $t_out
}

# vbp down the left edge
wire metal2 0.3 6.4 [bar_y p $row_v2 $unit_w top] 6.4 31.4

# cascode units, dummies joined to the V1 rail
set cas_x {}
for {set j 0} {$j < 10} {incr j} {
    lappend cas_x [expr {$centre + ($j - 4.5) * $cas_pitch}]
}
set cas_mid  [expr {$row_cas + 0.9}]
set cas_tail [expr {$row_cas - 0.9}]
set cas_bar  [bar_y p $row_cas $unit_w top]
set v1_rail  [expr {$row_v1 - 2.7}]
for {set j 0} {$j < 10} {incr j} {
    set x [lindex $cas_x $j]
    mos cas_$j p $x $row_cas $unit_w $cas_l top
    if {$j == 0 || $j == 9} {
        short_dummy p $x $row_cas $unit_w $cas_l top
        rect metal1 [expr {[drain_x $x $cas_l] - 0.115}] $cas_bar \
            [expr {[drain_x $x $cas_l] + 0.6}] [expr {$v1_rail + 0.1}]
    } else {
        via1 [source_x $x $cas_l] $cas_mid
        via1 [drain_x $x $cas_l] $cas_tail
    }
}
set cas_first [lindex $cas_x 1]
set cas_last  [lindex $cas_x 8]
wire metal1 0.23 29.44 $cas_bar [expr {$cas_last + 0.48}] $cas_bar
via1 29.6 $cas_bar
wire metal2 0.3 29.6 $cas_bar 29.6 31.2
wire metal2 0.4 [expr {[drain_x $cas_first $cas_l] - 0.16}] $cas_tail \
    [expr {[drain_x $cas_last $cas_l] + 0.16}] $cas_tail
wire metal2 0.4 [expr {[source_x $cas_first $cas_l] - 0.16}] $cas_mid \
    [expr {[source_x $cas_last $cas_l] + 0.16}] $cas_mid

# tail_mid straps from the V rows to the cascode sources
foreach x {38.6 46.0} {
    wire metal3 0.4 $x $cas_mid $x [expr {$row_v2 + 0.9}]
    via2 $x $cas_mid
    via2 $x [expr {$row_v1 + 0.9}]
    via2 $x [expr {$row_v2 + 0.9}]
}

# tie switch: drain comp_switch, source out, gate follow
set tie_x 20.0
mos tie p $tie_x $row_cas 1 0.5 top
set tie_bar [bar_y p $row_cas 1 top]
via1 [source_x $tie_x 0.5] 33.8
wire metal2 0.3 [source_x $tie_x 0.5] 33.8 21.8 33.8
wire metal2 0.3 21.8 33.8 21.8 [expr {$row_v1 - 0.9}]
via1 $tie_x $tie_bar
wire metal2 0.3 17.0 $tie_bar $tie_x $tie_bar
via2 17.0 $tie_bar
via1 [drain_x $tie_x 0.5] 33.7
wire metal2 0.3 18.5 33.7 [drain_x $tie_x 0.5] 33.7
via2 18.5 33.7

# =============================================================================
# input pair in its own well on tail
# =============================================================================
set pair_w     5
set pair_l     2
set pair_pitch 3.6
set row_p1     23.5
set row_p2     17.1
set tail_rail  [expr {($row_p1 + $row_p2) / 2.0}]

well_ring n 28.5 13.2 51.5 27.4 {left right top}
wire metal1 0.4 28.5 $tail_rail 51.5 $tail_rail

# ABBA over BAAB, A on inp and stage1, B on inn and mirror
set pair_x {}
for {set k 0} {$k < 6} {incr k} {
    lappend pair_x [expr {$centre + ($k - 2.5) * $pair_pitch}]
}
set inn_top    28.3
set inp_top    29.1
set inn_bottom 12.2
set inp_bottom 11.4
foreach row [list $row_p1 $row_p2] side {top bottom} pattern {{D A B B A D} {D B A A B D}} {
    set bar [bar_y p $row $pair_w $side]
    if {$side eq "top"} {
        set t_stage1 [expr {$row - 1.2}]
        set t_mirror [expr {$row + 1.2}]
        set g_inp $inp_top
        set g_inn $inn_top
    } else {
        set t_stage1 [expr {$row + 1.2}]
        set t_mirror [expr {$row - 1.2}]
        set g_inp $inp_bottom
        set g_inn $inn_bottom
    }
    for {set k 0} {$k < 6} {incr k} {
        set x    [lindex $pair_x $k]
        set kind [lindex $pattern $k]
        mos pair_${side}_$k p $x $row $pair_w $pair_l $side
        source_to $x $pair_l $row $pair_w $tail_rail
        switch $kind {
            D { short_dummy p $x $row $pair_w $pair_l $side }
            A {
                via1 [drain_x $x $pair_l] $t_stage1
                via1 $x $bar
                wire metal2 0.3 $x $bar $x $g_inp
                via2 $x $g_inp
            }
            B {
                via1 [drain_x $x $pair_l] $t_mirror
                via1 $x $bar
                wire metal2 0.3 $x $bar $x $g_inn
                via2 $x $g_inn
            }
        }
    }
    wire metal2 0.4 27.0 $t_stage1 [expr {[drain_x [lindex $pair_x 4] $pair_l] + 0.16}] $t_stage1
    wire metal2 0.4 [expr {[drain_x [lindex $pair_x 1] $pair_l] - 0.16}] $t_mirror 53.0 $t_mirror
    wire metal3 0.4 26.0 $g_inp [expr {[lindex $pair_x 4] + 0.2}] $g_inp
    wire metal3 0.4 [expr {[lindex $pair_x 1] - 0.2}] $g_inn 54.0 $g_inn
}
wire metal3 0.4 26.0 [expr {$inp_bottom - 0.2}] 26.0 [expr {$inp_top + 0.2}]
wire metal3 0.4 54.0 [expr {$inn_bottom - 0.2}] 54.0 [expr {$inn_top + 0.2}]

# tail from the cascode drains to the ring
wire metal2 0.3 $centre $cas_tail $centre 27.4
via1 $centre 27.4

# =============================================================================
# NMOS: mirror load, second stage, compensation switch, Rz
# =============================================================================
set load_pitch  5.6
set drive_l     2
set drive_pitch 3.6
set row_m       6.7
set row_n       0.9
set m_rail      [expr {$row_m - 2.7}]
set n_rail      [expr {$row_n - 2.7}]
set m_stage1    [expr {$row_m - 0.9}]
set m_mirror    [expr {$row_m + 0.9}]
set n_out       [expr {$row_n - 1.2}]

well_ring p 21.5 -6.5 88.0 10.3 {left}
# Magic grows the thick-oxide marker of the top bar to 0.54 um only, under the
# 0.6 um rule, so the tap there is widened.
rect mvpsd 21.5 10.05 88.0 10.55
wire metal1 0.4 21.5 $m_rail 57.5 $m_rail
wire metal1 0.4 21.5 $n_rail 57.5 $n_rail

# mirror load, d o o d
set load_pattern {D d o o d D}
set load_x {}
for {set k 0} {$k < 6} {incr k} {
    lappend load_x [expr {$centre + ($k - 2.5) * $load_pitch}]
}
for {set k 0} {$k < 6} {incr k} {
    set x    [lindex $load_x $k]
    set kind [lindex $load_pattern $k]
    mos load_$k n $x $row_m $unit_w $unit_l top
    source_to $x $unit_l $row_m $unit_w $m_rail
    switch $kind {
        D { short_dummy n $x $row_m $unit_w $unit_l top }
        d { via1 [drain_x $x $unit_l] $m_mirror }
        o { via1 [drain_x $x $unit_l] $m_stage1 }
    }
}
set m_bar [bar_y n $row_m $unit_w top]
wire metal1 0.23 [expr {[lindex $load_x 1] - 1.98}] $m_bar [expr {[lindex $load_x 4] + 1.98}] $m_bar
via1 [lindex $load_x 1] $m_bar
wire metal2 0.3 [lindex $load_x 1] $m_bar [lindex $load_x 1] $m_mirror
wire metal2 0.4 26.2 $m_stage1 [expr {[drain_x [lindex $load_x 3] $unit_l] + 0.16}] $m_stage1
wire metal2 0.4 [expr {[drain_x [lindex $load_x 1] $unit_l] - 0.16}] $m_mirror 53.0 $m_mirror

# second stage units
set drive_x {}
for {set k 0} {$k < 6} {incr k} {
    lappend drive_x [expr {$centre + ($k - 2.5) * $drive_pitch}]
}
for {set k 0} {$k < 6} {incr k} {
    set x [lindex $drive_x $k]
    mos drive_$k n $x $row_n $unit_w $drive_l top
    source_to $x $drive_l $row_n $unit_w $n_rail
    if {$k == 0 || $k == 5} {
        short_dummy n $x $row_n $unit_w $drive_l top
    } else {
        via1 [drain_x $x $drive_l] $n_out
    }
}
set n_bar [bar_y n $row_n $unit_w top]
wire metal1 0.23 [expr {[lindex $drive_x 1] - 0.98}] $n_bar [expr {[lindex $drive_x 4] + 0.98}] $n_bar
via1 [lindex $drive_x 2] $n_bar
wire metal2 0.3 [lindex $drive_x 2] $n_bar [lindex $drive_x 2] $m_stage1
wire metal2 0.4 [expr {[drain_x [lindex $drive_x 1] $drive_l] - 0.16}] $n_out 57.0 $n_out

# compensation switch: drain stage1 on the right stripe, source comp_switch
set switch_x 26.0
set switch_y 1.2
mos comp_sw n $switch_x $switch_y 2 0.5 bottom
set switch_bar [bar_y n $switch_y 2 bottom]
via1 [source_x $switch_x 0.5] 1.7
wire metal2 0.3 [source_x $switch_x 0.5] 1.7 27.0 1.7
via1 [drain_x $switch_x 0.5] 1.2
wire metal2 0.3 18.5 1.2 [drain_x $switch_x 0.5] 1.2
via2 18.5 1.2
# The via sits below the bar, because a pad on the bar would crowd the
# stripes of this short gate.
set follow_y [expr {$switch_bar - 0.3}]
rect metal1 [expr {$switch_x - 0.16}] $follow_y [expr {$switch_x + 0.16}] $switch_bar
via1 $switch_x $follow_y
wire metal2 0.3 17.0 $follow_y $switch_x $follow_y
via2 17.0 $follow_y

# stage1 and mirror from the pair down to the loads
wire metal2 0.3 27.0 [expr {$row_p1 - 1.2}] 27.0 1.7
wire metal2 0.3 53.0 $m_mirror 53.0 [expr {$row_p1 + 1.2}]

# left verticals: follow and comp_switch
wire metal3 0.4 17.0 $follow_y 17.0 $tie_bar
wire metal3 0.4 18.5 -4.5 18.5 33.7

# Rz across the bottom, comp_switch on the left end. The generator draws the
# resistor upright, so it is turned and centred again.
set rz_l     58
set rz_x     55.0
set rz_y     -4.5
set rz_left  [expr {$rz_x - $rz_l / 2.0 - 1.0}]
set rz_right [expr {$rz_x + $rz_l / 2.0 + 1.0}]
place xrz sky130_fd_pr__res_high_po_0p69 $rz_x $rz_y l $rz_l guard 0
select cell xrz
clockwise 90
select cell xrz
set b [box values]
move to [expr {[u $rz_x] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
    [expr {[u $rz_y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
select clear
via2 18.5 $rz_y
wire metal2 0.3 18.5 $rz_y $rz_left $rz_y
via1 $rz_left $rz_y

# Cc beside the loads, bottom plate on out
set cc_x 73.0
set cc_y 12.0
place xcc sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y w 27.2 l 27.2
rect metal3 56.7 0.0 58.6 24.0

# comp_null from the right end of Rz up to the top plate
rect metal4 [expr {$rz_right - 0.6}] -3.6 [expr {$rz_right + 0.6}] -1.2
via3 $rz_right -3.3
wire metal3 0.44 $rz_right -3.3 $rz_right $rz_y
via2 $rz_right $rz_y
via1 [expr {$rz_right - 0.6}] $rz_y
wire metal2 0.4 [expr {$rz_right - 0.6}] $rz_y $rz_right $rz_y

# out down the right of the loads
wire metal3 0.6 57.0 $n_out 57.0 [expr {$row_v2 - 0.9}]
via2 57.0 $n_out
via2 57.0 [expr {$row_v1 - 0.9}]
via2 57.0 [expr {$row_v2 - 0.9}]

# =============================================================================
# ports and probed nets
# =============================================================================
pin vdda   metal1 -0.115 32.0  0.115 36.0
pin vssa   metal1 21.385 -4.0 21.615  0.0
pin inp    metal3 25.8   14.0 26.2   16.0
pin inn    metal3 53.8   14.0 54.2   16.0
pin out    metal3 56.7    2.0 57.3    4.0
pin follow metal3 16.8    8.0 17.2   10.0
pin vbp    metal2 6.25   31.4  6.55  32.4
pin vbpc   metal2 29.45  30.9 29.75  31.6

tag stage1   metal2 26.85 10.0 27.15 11.0
tag mirror   metal2 52.85 10.0 53.15 11.0
tag tail     metal1 40.0  [expr {$tail_rail - 0.2}] 41.0 [expr {$tail_rail + 0.2}]
tag tail_mid metal3 38.4  43.0 38.8 44.0
