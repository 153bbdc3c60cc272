# =============================================================================
# hacbor_tsw.tcl : test-mode transmission gates layout
# =============================================================================
# NMOS halves in a row at the bottom, PMOS halves above them in one well, the
# follow and followb buses between. Each gate's source and drain stripes line
# up with its partner's and are joined by a metal3 column.

# -----------------------------------------------------------------------------
# local helpers
# -----------------------------------------------------------------------------
# place centres a generated cell's bounding box, whose centre lies 0.155 um
# above the NMOS diffusion centre and 0.095 um below the PMOS one.
proc tg_nmos {name x top w nf} {
    place $name sky130_fd_pr__nfet_g5v0d10v5 $x [expr {$top - $w / 2.0 + 0.155}] \
        w $w l 0.5 nf $nf guard 0 topc 1 botc 0
}

proc tg_pmos {name x bottom w nf} {
    place $name sky130_fd_pr__pfet_g5v0d10v5 $x [expr {$bottom + $w / 2.0 - 0.095}] \
        w $w l 0.5 nf $nf guard 0 topc 0 botc 1
}

# via stack from a metal1 stripe to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# =============================================================================
# floor plan
# =============================================================================
set x_tg1     2.0
set x_tg2     4.4
set x_tg3     7.4

set n_top     6.4
set p_bottom  12.1
set n_bar     [expr {$n_top + 0.275}]
set p_bar     [expr {$p_bottom - 0.32}]
set y_follow  8.9
set y_followb 9.6

set n_ring    {0.4  0.4 9.6  7.9}
set p_ring    {0.4 10.6 9.6 15.8}

# stripes: vref inn | inn out | out pad out
set s_vref  [expr {$x_tg1 - 0.395}]
set s_inn1  [expr {$x_tg1 + 0.395}]
set s_inn2  [expr {$x_tg2 - 0.395}]
set s_out2  [expr {$x_tg2 + 0.395}]
set s_out3a [expr {$x_tg3 - 0.79}]
set s_pad   $x_tg3
set s_out3b [expr {$x_tg3 + 0.79}]

# =============================================================================
# NMOS row on VSSA
# =============================================================================
well_ring p {*}$n_ring {left right bottom}
# The marker that Magic grows over a bare top bar is 0.54 um wide, under the
# 0.6 um rule, so the tap there is widened.
lassign $n_ring nx1 ny1 nx2 ny2
rect mvpsd $nx1 [expr {$ny2 - 0.25}] $nx2 [expr {$ny2 + 0.25}]

# TG1 and TG2 at W=2, TG3 as two fingers of W=5
tg_nmos tg1_n $x_tg1 $n_top 2 1
tg_nmos tg2_n $x_tg2 $n_top 2 1
tg_nmos tg3_n $x_tg3 $n_top 5 2

# =============================================================================
# PMOS row in the VDDA well
# =============================================================================
well_ring n {*}$p_ring {left right top}

# TG3 as two fingers of W=2.5
tg_pmos tg1_p $x_tg1 $p_bottom 2   1
tg_pmos tg2_p $x_tg2 $p_bottom 2   1
tg_pmos tg3_p $x_tg3 $p_bottom 2.5 2

# =============================================================================
# sources and drains
# =============================================================================
set n_via [expr {$n_top - 1.0}]
set p_via [expr {$p_bottom + 1.0}]
foreach x [list $s_vref $s_inn1 $s_inn2 $s_out2 $s_out3a $s_pad $s_out3b] {
    stack $x $n_via
    stack $x $p_via
    wire metal3 0.3 $x $n_via $x $p_via
}

# inn and out joins in the NMOS row, TG3's outer stripes below its pad via
wire metal2 0.3 $s_inn1 $n_via $s_inn2 $n_via
wire metal2 0.3 $s_out2 $n_via $s_out3a $n_via
set y_out3 [expr {$n_top - 4.4}]
via1 $s_out3a $y_out3
via1 $s_out3b $y_out3
wire metal2 0.3 $s_out3a $y_out3 $s_out3b $y_out3

# =============================================================================
# gates
# =============================================================================
wire metal2 0.3 0.0 $y_follow  10.0 $y_follow
wire metal2 0.3 0.0 $y_followb 10.0 $y_followb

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

# TG1 is driven the other way round, so its straps step aside to pass
set n_step [expr {$n_bar + 0.6}]
set p_step [expr {$p_bar - 0.6}]
set x_n1   [expr {$x_tg1 - 0.45}]
set x_p1   [expr {$x_tg1 + 0.45}]
wire metal1 0.23 $x_tg1 $n_bar $x_tg1 $n_step
wire metal1 0.23 $x_n1 $n_step $x_tg1 $n_step
wire metal1 0.23 $x_n1 $n_step $x_n1 $y_followb
via1 $x_n1 $y_followb
wire metal1 0.23 $x_tg1 $p_bar $x_tg1 $p_step
wire metal1 0.23 $x_tg1 $p_step $x_p1 $p_step
wire metal1 0.23 $x_p1 $p_step $x_p1 $y_follow
via1 $x_p1 $y_follow

# =============================================================================
# ports
# =============================================================================
pin vssa    metal1 [expr {$nx1 - 0.115}]  2.0 [expr {$nx1 + 0.115}]  3.0
pin vdda    metal1 [expr {$nx1 - 0.115}] 13.0 [expr {$nx1 + 0.115}] 14.0
pin follow  metal2 0.0  [expr {$y_follow - 0.15}]  0.6 [expr {$y_follow + 0.15}]
pin followb metal2 0.0  [expr {$y_followb - 0.15}] 0.6 [expr {$y_followb + 0.15}]
pin vref    metal3 [expr {$s_vref - 0.15}]  7.4 [expr {$s_vref + 0.15}]  8.0
pin inn     metal3 [expr {$s_inn1 - 0.15}]  7.4 [expr {$s_inn1 + 0.15}]  8.0
pin out     metal3 [expr {$s_out2 - 0.15}]  7.4 [expr {$s_out2 + 0.15}]  8.0
pin pad     metal3 [expr {$s_pad - 0.15}]   7.4 [expr {$s_pad + 0.15}]   8.0
