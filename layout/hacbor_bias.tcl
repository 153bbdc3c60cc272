# =============================================================================
# hacbor_bias.tcl : bias reference layout
# =============================================================================
# Resistor strips on the left, NMOS array at the bottom, PMOS rows above it
# and the filter capacitors on top. Metal1 runs in the devices, metal2 along
# the rows and metal3 between them.

# -----------------------------------------------------------------------------
# local helpers
# -----------------------------------------------------------------------------
proc stub {x y1 y2} { wire metal1 0.23 $x $y1 $x $y2 }

# label of an inner net, no port
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc nmos {name x y w l} {
    place $name sky130_fd_pr__nfet_g5v0d10v5 $x $y w $w l $l nf 1 guard 0 \
        topc 1 botc 0
}

proc pmos {name x y w l} {
    place $name sky130_fd_pr__pfet_g5v0d10v5 $x $y w $w l $l nf 1 guard 0 \
        topc 1 botc 0
}

# source and drain stripes at x -+ (l/2 + 0.145)
proc left  {x l} { return [expr {$x - $l / 2.0 - 0.145}] }
proc right {x l} { return [expr {$x + $l / 2.0 + 0.145}] }

# gate contact bar centre above the device centre
proc ngate {w} { return [expr {$w / 2.0 + 0.12}] }
proc pgate {w} { return [expr {$w / 2.0 + 0.225}] }

# dummy with gate, source and drain tied
proc tie_dummy {x l bottom top} {
    rect metal1 [expr {[left $x $l] - 0.115}] $bottom [expr {[right $x $l] + 0.115}] $top
}

# -----------------------------------------------------------------------------
# floor plan
# -----------------------------------------------------------------------------
set yn  13.6
set yp1 20.8
set yp2 26.2
set yr  47.2

# metal2 tracks under the NMOS row and the resistor strips
set t_cross_c [expr {$yn - 1.4}]
set t_cross_d [expr {$yn - 2.0}]
set t_nr      [expr {$yn - 2.6}]
set t_vbpc    [expr {$yn - 3.2}]
set t_vbp     [expr {$yn - 3.8}]
set t_nd      [expr {$yn - 4.4}]
set t_vssa    [expr {$yn - 5.0}]

# rings on their centre lines
set n_ring {44.6  7.8 110.4 16.4}
set p_ring {45.0 18.6 112.6 30.6}
set r_ring { 1.6 13.0  43.0 81.4}

# metal3 columns
set x_vbp    44.0
set x_vbpc   44.8
set x_pa     56.25
set x_vbn    69.5
set x_det    84.0
set x_det2   106.5
set x_okb    107.3
set x_biasok 113.4

# centres of the L=4 units, 5.3 um apart
proc unit {i} { return [expr {48.3 + 5.3 * $i}] }

# =============================================================================
# NMOS array
# =============================================================================
guard_ring_at mvpsd mvpsc {*}$n_ring {top left right bottom}
set n_bottom [lindex $n_ring 1]

# -----------------------------------------------------------------------------
# K = 4 array, xn1 in the middle
# -----------------------------------------------------------------------------
set names {dn0 xna xn2a xn2b xn1 xn2c xn2d xnd dn1}
for {set i 0} {$i < 9} {incr i} {
    nmos [lindex $names $i] [unit $i] $yn 1 4
}
set sd_bottom [expr {$yn - 0.655}]
set sd_top    [expr {$yn + 0.345}]
set gate_y    [expr {$yn + [ngate 1]}]

# dummies to the ring
foreach i {0 8} {
    tie_dummy [unit $i] 4 $sd_top [expr {$gate_y + 0.115}]
    stub [left  [unit $i] 4] $n_bottom $sd_bottom
    stub [right [unit $i] 4] $n_bottom $sd_bottom
}

# vbn gate bus, xn1 as diode
wire metal1 0.23 [expr {[unit 1] - 1.98}] $gate_y [expr {[unit 7] + 1.98}] $gate_y
stub [right [unit 4] 4] $sd_top $gate_y

# sources to the ring
foreach i {1 4} { stub [left [unit $i] 4] $n_bottom $sd_bottom }

# xn2 sources on nr, drains on vbpc
foreach {i side} {2 left 3 right 5 left 6 right} {
    set x [$side [unit $i] 4]
    stub $x $t_nr $sd_bottom
    via1 $x $t_nr
}
foreach {i side} {2 right 3 left 5 right 6 left} {
    set x [$side [unit $i] 4]
    stub $x $t_vbpc $sd_bottom
    via1 $x $t_vbpc
}

# xna drain to pa
set x [right [unit 1] 4]
stub $x $t_cross_c $sd_bottom
via1 $x $t_cross_c
seg metal2 0.32 $x $t_cross_c $x_pa $t_cross_c
via2 $x_pa $t_cross_c

# xnd drain to det, source to nd
set x [left [unit 7] 4]
stub $x $t_cross_c $sd_bottom
via1 $x $t_cross_c
seg metal2 0.32 $x $t_cross_c $x_det $t_cross_c
via2 $x_det $t_cross_c
set x [right [unit 7] 4]
stub $x $t_nd $sd_bottom
via1 $x $t_nd

# vbn up to the cascode
via1 $x_vbn $gate_y
seg metal2 0.32 $x_vbn $gate_y $x_vbn [expr {$yn + 1.4}]
via2 $x_vbn [expr {$yn + 1.4}]

# -----------------------------------------------------------------------------
# start-up and BIAS_OK pull-downs
# -----------------------------------------------------------------------------
set x_s1  96.0
set x_s2  101.3
set x_ni1 105.4
set x_ni2 108.4
nmos xs1  $x_s1  $yn 0.42 4
nmos xs2  $x_s2  $yn 0.42 4
nmos xni1 $x_ni1 $yn 0.42 1
nmos xni2 $x_ni2 $yn 1    0.5
set thin_bottom [expr {$yn - 0.365}]

# sources to the ring
foreach {x l w} [list $x_s1 4 0.42 $x_s2 4 0.42 $x_ni1 1 0.42 $x_ni2 0.5 1] {
    stub [left $x $l] $n_bottom [expr {$yn - $w / 2.0 - 0.155}]
}

# drains
set x [right $x_s1 4]
stub $x $t_vbp $thin_bottom
via1 $x $t_vbp
set x [right $x_s2 4]
stub $x $t_vbpc $thin_bottom
via1 $x $t_vbpc
set x [right $x_ni1 1]
stub $x $t_cross_c $thin_bottom
via1 $x $t_cross_c
seg metal2 0.32 $x $t_cross_c $x_okb $t_cross_c
via2 $x_okb $t_cross_c
set x [right $x_ni2 0.5]
stub $x $t_cross_d $sd_bottom
via1 $x $t_cross_d
seg metal2 0.32 $x $t_cross_d $x_biasok $t_cross_d
via2 $x_biasok $t_cross_d

# okb gates
set y_okb [expr {$yn + 1.4}]
foreach {x w} [list $x_s1 0.42 $x_s2 0.42 $x_ni2 1] {
    stub $x [expr {$yn + [ngate $w]}] $y_okb
    via1 $x $y_okb
}
seg metal2 0.32 $x_s1 $y_okb $x_ni2 $y_okb
via2 $x_okb $y_okb

# det gate
set y_det [expr {$yn + 2.0}]
stub $x_ni1 [expr {$yn + [ngate 0.42]}] $y_det
via1 $x_ni1 $y_det
seg metal2 0.32 $x_ni1 $y_det $x_det2 $y_det
via2 $x_det2 $y_det

# =============================================================================
# PMOS rows
# =============================================================================
guard_ring_at mvnsd mvnsc {*}$p_ring {top left right bottom}
lassign $p_ring px1 py1 px2 py2
rect nwell [expr {$px1 - 0.475}] [expr {$py1 - 0.475}] \
    [expr {$px2 + 0.475}] [expr {$py2 + 0.475}]

# -----------------------------------------------------------------------------
# detector mirror, W=2 units
# -----------------------------------------------------------------------------
set names {dp0 xpa1 xpa2 xpa3 xpd1 xph xpd2 xpa4 xpa5 xpa6 dp1}
for {set j 0} {$j < 11} {incr j} {
    pmos [lindex $names $j] [unit $j] $yp1 2 4
}
set sd_bottom [expr {$yp1 - 1.095}]
set sd_top    [expr {$yp1 + 0.905}]
set gate_y    [expr {$yp1 + [pgate 2]}]
set t_phs     [expr {$yp1 - 0.8}]
set t_det     [expr {$yp1 - 0.2}]

foreach j {0 10} {
    tie_dummy [unit $j] 4 $sd_top [expr {$gate_y + 0.115}]
    stub [left  [unit $j] 4] $py1 $sd_bottom
    stub [right [unit $j] 4] $py1 $sd_bottom
}

# pa gate bus and diodes
wire metal1 0.23 [expr {[unit 1] - 1.98}] $gate_y [expr {[unit 9] + 1.98}] $gate_y
foreach {j side} {1 right 2 left 3 right 7 left 8 right 9 left} {
    stub [$side [unit $j] 4] $sd_top $gate_y
}
via1 $x_pa $gate_y
seg metal2 0.32 $x_pa $gate_y $x_pa [expr {$yp1 + 1.9}]
via2 $x_pa [expr {$yp1 + 1.9}]

# sources to the ring
foreach {j side} {1 left 2 right 3 left 4 right 5 left 6 left 7 right 8 left 9 right} {
    stub [$side [unit $j] 4] $py1 $sd_bottom
}

# det and phs
foreach {j side} {4 left 6 right} { via1 [$side [unit $j] 4] $t_det }
via1 [right [unit 5] 4] $t_phs

# -----------------------------------------------------------------------------
# hysteresis switch and BIAS_OK buffer
# -----------------------------------------------------------------------------
set x_phs 105.0
set x_pi1 107.6
set x_pi2 110.4
pmos xphs $x_phs $yp1 0.42 0.5
pmos xpi1 $x_pi1 $yp1 1    0.5
pmos xpi2 $x_pi2 $yp1 0.42 1

# xphs: phs to det
set x [left $x_phs 0.5]
stub $x $t_phs [expr {$yp1 - 0.305}]
via1 $x $t_phs
seg metal2 0.32 [right [unit 5] 4] $t_phs $x $t_phs
via1 [right $x_phs 0.5] $t_det
seg metal2 0.32 [left [unit 4] 4] $t_det $x_det2 $t_det
via2 $x_det2 $t_det
via2 $x_det  $t_det

# sources to the ring
stub [left $x_pi1 0.5] $py1 [expr {$yp1 - 0.595}]
stub [left $x_pi2 1]   $py1 [expr {$yp1 - 0.305}]

# okb gates and xpi1 drain
set y_okb [expr {$yp1 + 1.8}]
foreach {x w} [list $x_phs 0.42 $x_pi2 0.42] {
    stub $x [expr {$yp1 + [pgate $w]}] $y_okb
    via1 $x $y_okb
}
seg metal2 0.32 $x_phs $y_okb $x_pi2 $y_okb
set x [right $x_pi1 0.5]
via1 $x $t_det
seg metal2 0.32 $x $t_det $x $y_okb
via2 $x_okb $y_okb

# xpi1 gate to det
set y_det [expr {$yp1 + 2.4}]
stub $x_pi1 [expr {$yp1 + [pgate 1]}] $y_det
via1 $x_pi1 $y_det
seg metal2 0.32 $x_det2 $y_det $x_pi1 $y_det
via2 $x_det2 $y_det

# BIAS_OK
set x [right $x_pi2 1]
via1 $x $t_det
seg metal2 0.32 $x $t_det $x_biasok $t_det
via2 $x_biasok $t_det

# -----------------------------------------------------------------------------
# mirror and cascode, W=4 units
# -----------------------------------------------------------------------------
set x_m {48.3 53.6 58.9 64.2}
set x_c {68.0 70.6 73.2 75.8}
foreach name {dm0 xp1 xp2 dm1} x $x_m { pmos $name $x $yp2 4 4 }
foreach name {dc0 xp1c xp2c dc1} x $x_c { pmos $name $x $yp2 4 1 }
set sd_bottom [expr {$yp2 - 2.095}]
set sd_top    [expr {$yp2 + 1.905}]
set gate_y    [expr {$yp2 + [pgate 4]}]
set t_vdda    [expr {$yp2 - 1.8}]
set t_p1s     [expr {$yp2 - 1.2}]
set t_p2s     [expr {$yp2 - 0.6}]
set t_vbn     $yp2
set t_vbp2    [expr {$yp2 + 0.6}]

# dummies and sources on vdda
foreach x [list [lindex $x_m 0] [lindex $x_m 3]] {
    tie_dummy $x 4 $sd_top [expr {$gate_y + 0.115}]
    via1 [left $x 4] $t_vdda
    via1 [right $x 4] $t_vdda
}
foreach x [list [lindex $x_c 0] [lindex $x_c 3]] {
    tie_dummy $x 1 $sd_top [expr {$gate_y + 0.115}]
    via1 [left $x 1] $t_vdda
    via1 [right $x 1] $t_vdda
}
via1 [left  [lindex $x_m 1] 4] $t_vdda
via1 [right [lindex $x_m 2] 4] $t_vdda
via1 $px1 $t_vdda
seg metal2 0.32 $px1 $t_vdda [right [lindex $x_c 3] 1] $t_vdda

# p1s, p2s
via1 [right [lindex $x_m 1] 4] $t_p1s
via1 [left  [lindex $x_c 1] 1] $t_p1s
seg metal2 0.32 [right [lindex $x_m 1] 4] $t_p1s [left [lindex $x_c 1] 1] $t_p1s
via1 [left  [lindex $x_m 2] 4] $t_p2s
via1 [left  [lindex $x_c 2] 1] $t_p2s
seg metal2 0.32 [left [lindex $x_m 2] 4] $t_p2s [left [lindex $x_c 2] 1] $t_p2s

# cascode drains
set x [right [lindex $x_c 1] 1]
via1 $x $t_vbn
seg metal2 0.32 $x_vbn $t_vbn $x $t_vbn
via2 $x_vbn $t_vbn
set x [right [lindex $x_c 2] 1]
via1 $x $t_vbp2
seg metal2 0.32 $x_vbp $t_vbp2 $x $t_vbp2
via2 $x_vbp $t_vbp2

# gate buses
wire metal1 0.23 [expr {[lindex $x_m 1] - 1.98}] $gate_y [expr {[lindex $x_m 2] + 1.98}] $gate_y
wire metal1 0.23 [expr {[lindex $x_c 1] - 0.48}] $gate_y [expr {[lindex $x_c 2] + 0.48}] $gate_y
set y_vbp  [expr {$yp2 + 3.0}]
set y_vbpc [expr {$yp2 + 3.6}]
set x 57.25
via1 $x $gate_y
seg metal2 0.32 $x $gate_y $x $y_vbp
seg metal2 0.32 $x_vbp $y_vbp $x $y_vbp
via2 $x_vbp $y_vbp
set x 71.9
via1 $x $gate_y
seg metal2 0.32 $x $gate_y $x $y_vbpc
seg metal2 0.32 $x_vbpc $y_vbpc $x $y_vbpc
via2 $x_vbpc $y_vbpc

# =============================================================================
# resistor strips
# =============================================================================
# Strips at a 1.17 um pitch: dummy, xrd 1-8, xrc 1-6, xr 1-4, xrc 7-12,
# xrd 9-16, dummy. The xrd segments are longer, so they sit in cells of
# their own at either end.
proc strip {k} { return [expr {3.0 + 1.17 * $k}] }
place rd_a sky130_fd_pr__res_high_po_0p69 [strip 4]    $yr l 62.625 nx 9  guard 0
place rc_r sky130_fd_pr__res_high_po_0p69 [strip 16.5] $yr l 62     nx 16 guard 0
place rd_b sky130_fd_pr__res_high_po_0p69 [strip 29]   $yr l 62.625 nx 9  guard 0
guard_ring_at psd psc {*}$r_ring {top left right}

# head centres
proc head {k side} {
    global yr
    if {$k <= 8 || $k >= 25} { set half 31.3125 } else { set half 31.0 }
    if {$side eq "top"} { return [expr {$yr + $half + 1.0}] }
    return [expr {$yr - $half - 1.0}]
}
proc link {a b side} {
    set y [head $a $side]
    rect metal1 [expr {[strip $a] - 0.295}] [expr {$y - 0.3}] \
        [expr {[strip $b] + 0.295}] [expr {$y + 0.3}]
}
proc drop {k y} {
    set x [strip $k]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [head $k bottom]
    via1 $x $y
}

# series links
foreach {a b} {8 7 6 5 4 3 2 1 32 31 30 29 28 27 26 25 9 10 11 12 13 14
               19 20 21 22 23 24 15 16 17 18} { link $a $b top }
foreach {a b} {7 6 5 4 3 2 31 30 29 28 27 26 10 11 12 13 20 21 22 23 16 17} {
    link $a $b bottom
}

# crossovers
drop 14 $t_cross_c
drop 19 $t_cross_c
seg metal2 0.32 [strip 14] $t_cross_c [strip 19] $t_cross_c
drop 1 $t_cross_d
drop 32 $t_cross_d
seg metal2 0.32 [strip 1] $t_cross_d [strip 32] $t_cross_d

# ends
drop 15 $t_nr
seg metal2 0.32 [strip 15] $t_nr [right [unit 6] 4] $t_nr
drop 24 $t_vbpc
seg metal2 0.32 [strip 24] $t_vbpc [right $x_s2 4] $t_vbpc
drop 9 $t_vbp
seg metal2 0.32 [strip 9] $t_vbp [right $x_s1 4] $t_vbp
drop 8 $t_nd
seg metal2 0.32 [strip 8] $t_nd [right [unit 7] 4] $t_nd
foreach k {0 18 25 33} { drop $k $t_vssa }

# dummy tops to the ring
foreach k {0 33} {
    set x [strip $k]
    rect metal1 [expr {$x - 0.15}] [head $k top] [expr {$x + 0.15}] [lindex $r_ring 3]
}

# VSSA rail, ring corner to the NMOS ring
lassign $r_ring rx1 ry1 rx2 ry2
seg metal2 0.32 $rx1 $t_vssa [lindex $n_ring 0] $t_vssa
seg metal2 0.32 $rx1 $t_vssa $rx1 [expr {$ry1 + 0.6}]
via1 $rx1 [expr {$ry1 + 0.6}]
via1 [lindex $n_ring 0] $t_vssa

# =============================================================================
# filter capacitors
# =============================================================================
place xcbp  sky130_fd_pr__cap_mim_m3_1 58.0 45.0 w 22 l 22
place xcbpc sky130_fd_pr__cap_mim_m3_1 83.0 45.0 w 22 l 22
place xcdet sky130_fd_pr__cap_mim_m3_1 92.0 17.5 w 4  l 4

# top plates
set y_m4_vbpc [expr {$py2 + 1.4}]
set y_m4_vbp  [expr {$py2 + 2.2}]
via3 $x_vbpc $y_m4_vbpc
seg metal4 0.4 $x_vbpc $y_m4_vbpc 83.0 $y_m4_vbpc
seg metal4 0.4 83.0 $y_m4_vbpc 83.0 34.5
via3 $x_vbp $y_m4_vbp
seg metal4 0.4 $x_vbp $y_m4_vbp 58.0 $y_m4_vbp
seg metal4 0.4 58.0 $y_m4_vbp 58.0 34.5
via3 $x_det 17.5
seg metal4 0.4 $x_det 17.5 89.8 17.5

# bottom plates to VDDA and VSSA
foreach x {60.6 85.6} {
    via1 [expr {$x - 0.6}] $py2
    seg metal2 0.32 [expr {$x - 0.6}] $py2 $x $py2
    via2 $x $py2
    seg metal3 0.4 $x $py2 $x 34.0
}
via1 93.6 [lindex $n_ring 3]
seg metal2 0.32 93.6 [lindex $n_ring 3] 94.2 [lindex $n_ring 3]
via2 94.2 [lindex $n_ring 3]

# =============================================================================
# metal3 columns
# =============================================================================
seg metal3 0.4 $x_vbp    $t_vbp     $x_vbp    $y_m4_vbp
seg metal3 0.4 $x_vbpc   $t_vbpc    $x_vbpc   $y_m4_vbpc
seg metal3 0.4 $x_pa     $t_cross_c $x_pa     [expr {$yp1 + 1.9}]
seg metal3 0.4 $x_vbn    [expr {$yn + 1.4}] $x_vbn $t_vbn
seg metal3 0.4 $x_det    $t_cross_c $x_det    $t_det
seg metal3 0.4 $x_det2   [expr {$yn + 2.0}] $x_det2 [expr {$yp1 + 2.4}]
seg metal3 0.4 $x_okb    $t_cross_c $x_okb    [expr {$yp1 + 1.8}]
seg metal3 0.4 $x_biasok $t_cross_d $x_biasok $t_det
via2 $x_vbp  $t_vbp
via2 $x_vbpc $t_vbpc

# =============================================================================
# ports and probed nets
# =============================================================================
pin vdda    metal1 [expr {$px1 - 0.115}] 22.0 [expr {$px1 + 0.115}] 23.0
pin vssa    metal1 [expr {[lindex $n_ring 0] - 0.115}] 11.0 [expr {[lindex $n_ring 0] + 0.115}] 12.0
pin vbp     metal3 [expr {$x_vbp - 0.2}] 20.0 [expr {$x_vbp + 0.2}] 21.0
pin vbpc    metal3 [expr {$x_vbpc - 0.2}] 20.0 [expr {$x_vbpc + 0.2}] 21.0
pin vbn     metal3 [expr {$x_vbn - 0.2}] 17.0 [expr {$x_vbn + 0.2}] 18.0
pin bias_ok metal3 [expr {$x_biasok - 0.2}] 15.0 [expr {$x_biasok + 0.2}] 16.0
tag nr  metal2 50.0 [expr {$t_nr - 0.16}] 51.0 [expr {$t_nr + 0.16}]
tag okb metal3 [expr {$x_okb - 0.2}] 17.0 [expr {$x_okb + 0.2}] 18.0
tag det metal3 [expr {$x_det - 0.2}] 14.0 [expr {$x_det + 0.2}] 15.0
