# =============================================================================
# hacbor_tsw.tcl : reference and test-mode transmission gates layout
# =============================================================================
# NMOS halves in a row at the bottom, PMOS halves above them in one well, the
# follow and followb buses between. Each gate's source and drain stripes line
# up with its partner's and are joined by a metal3 column. From the left: TG5,
# TG4, TG1, TG2 and TG3.

# -----------------------------------------------------------------------------
# local helpers
# -----------------------------------------------------------------------------
# place centres a generated cell's bounding box, whose centre lies 0.155 um
# above the NMOS diffusion centre and 0.095 um below the PMOS one.
proc tg_nmos {name x top w l nf} {
    place $name sky130_fd_pr__nfet_g5v0d10v5 $x [expr {$top - $w / 2.0 + 0.155}] \
        w $w l $l nf $nf guard 0 topc 1 botc 0
}

proc tg_pmos {name x bottom w l nf} {
    place $name sky130_fd_pr__pfet_g5v0d10v5 $x [expr {$bottom + $w / 2.0 - 0.095}] \
        w $w l $l nf $nf guard 0 topc 0 botc 1
}

# via stack from a metal1 stripe to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# =============================================================================
# floor plan
# =============================================================================
# Stripes sit L/2 + 0.145 um from their gate's centre, and 1.61 um apart
# between neighbouring gates.
set x_tg5     2.75
set x_tg4     6.65
set x_tg1     10.55
set x_tg2     13.7
set x_tg3     16.7
set right     18.9

set n_top     6.4
set p_bottom  12.1
set n_bar     [expr {$n_top + 0.275}]
set p_bar     [expr {$p_bottom - 0.32}]
set y_follow  8.9
set y_followb 9.6

set n_ring    [list 0.4  0.4 $right  7.9]
set p_ring    [list 0.4 10.6 $right 15.8]

# vias of the W=0.42 gates at their diffusion centres, of the wide ones 1 um in
set n_narrow  [expr {$n_top - 0.21}]
set p_narrow  [expr {$p_bottom + 0.21}]
set n_via     [expr {$n_top - 1.0}]
set p_via     [expr {$p_bottom + 1.0}]

# stripes: pad vref_int | vref_int inn | inn vref | inn out | out pad out
set s_pad5    [expr {$x_tg5 - 1.145}]
set s_int5    [expr {$x_tg5 + 1.145}]
set s_int4    [expr {$x_tg4 - 1.145}]
set s_inn4    [expr {$x_tg4 + 1.145}]
set s_inn1    [expr {$x_tg1 - 1.145}]
set s_vref    [expr {$x_tg1 + 1.145}]
set s_inn2    [expr {$x_tg2 - 0.395}]
set s_out2    [expr {$x_tg2 + 0.395}]
set s_out3a   [expr {$x_tg3 - 0.79}]
set s_pad     $x_tg3
set s_out3b   [expr {$x_tg3 + 0.79}]

# =============================================================================
# NMOS row on VSSA
# =============================================================================
well_ring p {*}$n_ring {left right bottom}
# The marker that Magic grows over a bare top bar is 0.54 um wide, under the
# 0.6 um rule, so the tap there is widened.
lassign $n_ring nx1 ny1 nx2 ny2
rect mvpsd $nx1 [expr {$ny2 - 0.25}] $nx2 [expr {$ny2 + 0.25}]

# TG3 as two fingers of W=5
tg_nmos tg5_n $x_tg5 $n_top 0.42 2   1
tg_nmos tg4_n $x_tg4 $n_top 0.42 2   1
tg_nmos tg1_n $x_tg1 $n_top 2    2   1
tg_nmos tg2_n $x_tg2 $n_top 2    0.5 1
tg_nmos tg3_n $x_tg3 $n_top 5    0.5 2

# =============================================================================
# PMOS row in the VDDA well
# =============================================================================
well_ring n {*}$p_ring {left right top}

# TG3 as two fingers of W=2.5
tg_pmos tg5_p $x_tg5 $p_bottom 0.42 2   1
tg_pmos tg4_p $x_tg4 $p_bottom 0.42 2   1
tg_pmos tg1_p $x_tg1 $p_bottom 2    2   1
tg_pmos tg2_p $x_tg2 $p_bottom 2    0.5 1
tg_pmos tg3_p $x_tg3 $p_bottom 2.5  0.5 2

# =============================================================================
# sources and drains
# =============================================================================
foreach x [list $s_pad5 $s_int5 $s_int4 $s_inn4] {
    stack $x $n_narrow
    stack $x $p_narrow
    wire metal3 0.3 $x $n_narrow $x $p_narrow
}
foreach x [list $s_inn1 $s_vref $s_inn2 $s_out2 $s_out3a $s_pad $s_out3b] {
    stack $x $n_via
    stack $x $p_via
    wire metal3 0.3 $x $n_via $x $p_via
}

# vref_int and inn joins in the NMOS row, inn passing over the vref stripe
wire metal2 0.3 $s_int5 $n_narrow $s_int4 $n_narrow
via1 $s_inn1 $n_narrow
via1 $s_inn2 $n_narrow
wire metal2 0.3 $s_inn4 $n_narrow $s_inn2 $n_narrow

# out joins, TG3's outer stripes below its pad via
wire metal2 0.3 $s_out2 $n_via $s_out3a $n_via
set y_out3 [expr {$n_top - 4.4}]
via1 $s_out3a $y_out3
via1 $s_out3b $y_out3
wire metal2 0.3 $s_out3a $y_out3 $s_out3b $y_out3

# pad on metal3 below the wide gates' columns, from TG5 to TG3
set y_pad [expr {$n_top - 2.5}]
seg metal3 0.3 $s_pad5 $y_pad $s_pad5 $n_narrow
stack $s_pad $y_pad
seg metal3 0.3 $s_pad5 $y_pad $s_pad $y_pad

# =============================================================================
# gates
# =============================================================================
wire metal2 0.3 0.0 $y_follow  $right $y_follow
wire metal2 0.3 0.0 $y_followb $right $y_followb

# TG3 finger bars joined
foreach y [list $n_bar $p_bar] {
    wire metal1 0.23 [expr {$x_tg3 - 0.625}] $y [expr {$x_tg3 + 0.625}] $y
}

# TG2 and TG3: NMOS straight up to follow, PMOS straight down to followb
foreach x [list $x_tg2 $x_tg3] {
    wire metal1 0.23 $x $n_bar $x $y_follow
    via1 $x $y_follow
    wire metal1 0.23 $x $p_bar $x $y_followb
    via1 $x $y_followb
}

# TG1, TG4 and TG5: short straps to their own pins between the buses and rows
set y_npin 7.2
set y_ppin 10.4
foreach x [list $x_tg5 $x_tg4 $x_tg1] {
    wire metal1 0.23 $x $n_bar $x $y_npin
    wire metal1 0.23 $x $p_bar $x $y_ppin
}

# =============================================================================
# ports
# =============================================================================
proc gate_pin {name x y} {
    pin $name metal1 [expr {$x - 0.115}] [expr {$y - 0.3}] [expr {$x + 0.115}] $y
}

pin vssa     metal1 [expr {$nx1 - 0.115}]  2.0 [expr {$nx1 + 0.115}]  3.0
pin vdda     metal1 [expr {$nx1 - 0.115}] 13.0 [expr {$nx1 + 0.115}] 14.0
pin follow   metal2 0.0  [expr {$y_follow - 0.15}]  0.6 [expr {$y_follow + 0.15}]
pin followb  metal2 0.0  [expr {$y_followb - 0.15}] 0.6 [expr {$y_followb + 0.15}]
gate_pin ext_on   $x_tg1 $y_npin
gate_pin int_on   $x_tg4 $y_npin
gate_pin refout   $x_tg5 $y_npin
gate_pin ext_onb  $x_tg1 [expr {$y_ppin + 0.3}]
gate_pin int_onb  $x_tg4 [expr {$y_ppin + 0.3}]
gate_pin refoutb  $x_tg5 [expr {$y_ppin + 0.3}]
pin vref     metal3 [expr {$s_vref - 0.15}]  7.4 [expr {$s_vref + 0.15}]  8.0
pin vref_int metal3 [expr {$s_int4 - 0.15}]  7.4 [expr {$s_int4 + 0.15}]  8.0
pin inn      metal3 [expr {$s_inn1 - 0.15}]  7.4 [expr {$s_inn1 + 0.15}]  8.0
pin out      metal3 [expr {$s_out2 - 0.15}]  7.4 [expr {$s_out2 + 0.15}]  8.0
pin pad      metal3 [expr {$s_pad - 0.15}]   7.4 [expr {$s_pad + 0.15}]   8.0
