# =============================================================================
# hacbor_divider.tcl : trimmed core-rail divider layout
# =============================================================================
# One row of unit strips with Rt and Rb interleaved and a dummy at each end.
# Metal1 takes every head to a metal2 track of its own string, Rt nearer the
# strips, and metal3 drops the string's nodes to the trim switches below and
# to Cf on the right.

# =============================================================================
# strings
# =============================================================================
# Elements of each string in order, a 2 being two units in parallel. Rt runs
# from VCORE: bit 3, bit 2, bit 1, bit 0, then the fixed 40 units to the tap.
# Rb runs from the tap: 67 units, a half unit, then the hysteresis segment.
set bit3_units 4
set rt_elements {}
for {set i 0} {$i < $bit3_units} {incr i} { lappend rt_elements 1 }
lappend rt_elements 1 1 1 2
for {set i 0} {$i < 40} {incr i} { lappend rt_elements 1 }
set rb_upper 67
set rb_elements {}
for {set i 0} {$i < $rb_upper} {incr i} { lappend rb_elements 1 }
lappend rb_elements 2 1 1 1 2

set rt_units [tcl::mathop::+ {*}$rt_elements]
set rb_units [tcl::mathop::+ {*}$rb_elements]
set units    [expr {$rt_units + $rb_units}]

# -----------------------------------------------------------------------------
# row
# -----------------------------------------------------------------------------
# Strips 1 to units alternate so that Rt takes every strip where the running
# share of Rt units steps up. Strips 0 and units + 1 are the dummies.
set pitch   1.17
set x_first 2.0
proc strip {k} {
    global pitch x_first
    return [expr {$x_first + $pitch * $k}]
}
set x_last [strip [expr {$units + 1}]]

set rt_strips {}
set rb_strips {}
for {set i 0} {$i < $units} {incr i} {
    if {($i + 1) * $rt_units / $units > $i * $rt_units / $units} {
        lappend rt_strips [expr {$i + 1}]
    } else {
        set rb_strips [linsert $rb_strips 0 [expr {$i + 1}]]
    }
}

place xr sky130_fd_pr__res_high_po_0p69 [expr {($x_first + $x_last) / 2.0}] 0 \
    l 6.3 nx [expr {$units + 2}] guard 0

# head metal ends, metal2 tracks, tie ring
set head_end 5.2
set track_rt 6.3
set track_rb 7.1
set ring_y   8.4
set ring_x1  [expr {$x_first - 1.4}]
set ring_x2  [expr {$x_last + 1.4}]
guard_ring_at psd psc $ring_x1 [expr {-$ring_y}] $ring_x2 $ring_y {top bottom left right}

# dummies to the ring
foreach k [list 0 [expr {$units + 1}]] {
    seg metal1 0.3 [strip $k] [expr {-$ring_y}] [strip $k] $ring_y
}

# -----------------------------------------------------------------------------
# serpentine of one string
# -----------------------------------------------------------------------------
# Element e enters at the bottom when e is even. Each link is a metal2 segment
# on the string's track at the side where the element leaves. The result
# holds, for each node between elements, its side and the x where it drops.
proc serpentine {strips elements track} {
    set groups {}
    set k 0
    foreach n $elements {
        lappend groups [lrange $strips $k [expr {$k + $n - 1}]]
        incr k $n
    }
    foreach group $groups {
        foreach s $group {
            set x [strip $s]
            seg metal1 0.3 $x $::head_end $x $track
            seg metal1 0.3 $x [expr {-$::head_end}] $x [expr {-$track}]
            via1 $x $track
            via1 $x [expr {-$track}]
        }
    }
    set drops {}
    for {set e 0} {$e < [llength $groups] - 1} {incr e} {
        set here [lindex $groups $e]
        set next [lindex $groups [expr {$e + 1}]]
        set y [expr {$e % 2 == 0 ? $track : -$track}]
        set xs [lmap s [concat $here $next] {strip $s}]
        seg metal2 0.32 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        set a [lmap s $here {strip $s}]
        set b [lmap s $next {strip $s}]
        if {[lindex $b 0] > [lindex $a 0]} {
            set xd [expr {([tcl::mathfunc::max {*}$a] + [tcl::mathfunc::min {*}$b]) / 2.0}]
        } else {
            set xd [expr {([tcl::mathfunc::min {*}$a] + [tcl::mathfunc::max {*}$b]) / 2.0}]
        }
        lappend drops [list $y $xd]
    }
    return [list $groups $drops]
}

lassign [serpentine $rt_strips $rt_elements $track_rt] rt_groups rt_drops
lassign [serpentine $rb_strips $rb_elements $track_rb] rb_groups rb_drops

# =============================================================================
# trim switches
# =============================================================================
# One W=9 finger a device, repeated 1, 2, 4 and 8 times for bits 3 to 0.
# The generator's own n-tap rings abut into one well on VCORE. A thin-oxide
# tap ring drawn in this cell was written out with a p implant as well once
# the resistor cell was placed, so it is not used.
# Left stripes land on the upper metal2 row and right stripes on the lower.
set y_switch -18.2
set y_upper  [expr {$y_switch + 2.5}]
set y_lower  [expr {$y_switch - 2.5}]
set y_gate   [expr {$y_switch - 4.64}]
set gate_pin [expr {$y_switch - 7.0}]
set x_switch 2.2
set x_well   [expr {$x_switch - 0.79}]

set switch_x {}
set x $x_switch
foreach bit {3 2 1 0} {
    set group {}
    for {set i 0} {$i < (1 << (3 - $bit))} {incr i} {
        place xm${bit}_$i sky130_fd_pr__pfet_01v8 $x $y_switch \
            w 9 l 0.15 nf 1 guard 1 topc 0 botc 1
        via1 [expr {$x - 0.22}] $y_upper
        via1 [expr {$x + 0.22}] $y_lower
        lappend group $x
        set x [expr {$x + 1.58}]
    }
    dict set switch_x $bit $group

    # gate bar over the ring sides, trim pin below
    set x1 [lindex $group 0]
    set x2 [lindex $group end]
    rect metal1 [expr {$x1 - 0.145}] [expr {$y_gate - 0.115}] \
        [expr {$x2 + 0.145}] [expr {$y_gate + 0.115}]
    set xg [expr {($x1 + $x2) / 2.0}]
    via1 $xg $y_gate
    seg metal2 0.3 $xg $y_gate $xg $gate_pin
    pin trim$bit metal2 [expr {$xg - 0.15}] [expr {$gate_pin - 0.6}] \
        [expr {$xg + 0.15}] $gate_pin
}

# well to VCORE on the left ring side
rect mcon   [expr {$x_well - 0.085}] [expr {$y_switch - 4.5}] \
    [expr {$x_well + 0.085}] [expr {$y_switch + 4.5}]
rect metal1 [expr {$x_well - 0.115}] [expr {$y_switch - 4.5}] \
    [expr {$x_well + 0.115}] [expr {$y_switch + 4.5}]
via1 $x_well $y_upper

# stripe rows: vcore, t2 and t0 above, t3 and t1 below
proc stripes {bits side} {
    global switch_x
    set xs {}
    foreach bit $bits {
        foreach x [dict get $switch_x $bit] { lappend xs [expr {$x + $side * 0.22}] }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
seg metal2 0.32 $x_well $y_upper [lindex [stripes 3 -1] 1] $y_upper
foreach {bits side y} [list {2 1} -1 $y_upper  0 -1 $y_upper \
                            {3 2} 1 $y_lower  {1 0} 1 $y_lower] {
    lassign [stripes $bits $side] xa xb
    seg metal2 0.32 $xa $y $xb $y
}

# =============================================================================
# string nodes to the switches
# =============================================================================
# Each node drops in metal3 from its track, crosses in metal2 on a channel
# of its own between the tie rings, and drops again in metal3 to its row.
set x_vcore_drop [expr {[strip [lindex $rt_strips 0]] - $pitch / 2.0}]
seg metal2 0.32 $x_vcore_drop [expr {-$track_rt}] [strip [lindex $rt_strips 0]] [expr {-$track_rt}]

set routes [list \
    vcore $x_vcore_drop [expr {-$track_rt}] 1.75  $y_upper -9.6 \
    t3 {*}[lreverse [lindex $rt_drops [expr {$bit3_units - 1}]]] 2.99  $y_lower -10.2 \
    t2 {*}[lreverse [lindex $rt_drops [expr {$bit3_units + 1}]]] 6.15  $y_upper -10.8 \
    t1 {*}[lreverse [lindex $rt_drops [expr {$bit3_units + 2}]]] 12.47 $y_lower -11.4 \
    t0 {*}[lreverse [lindex $rt_drops [expr {$bit3_units + 3}]]] 18.79 $y_upper -12.0]
foreach {net x_top y_top x_row y_row y_channel} $routes {
    via2 $x_top $y_top
    seg metal3 0.3 $x_top $y_top $x_top $y_channel
    via2 $x_top $y_channel
    seg metal2 0.32 $x_top $y_channel $x_row $y_channel
    via2 $x_row $y_channel
    seg metal3 0.3 $x_row $y_channel $x_row $y_row
    via2 $x_row $y_row
}

# =============================================================================
# tap, hysteresis node and VSSA
# =============================================================================
# both strings end in the gap before the right dummy
set x_tap [expr {[strip $units] + $pitch / 2.0}]
seg metal2 0.32 [strip [lindex $rt_strips end]] [expr {-$track_rt}] $x_tap [expr {-$track_rt}]
seg metal2 0.32 [strip [lindex $rb_strips 0]] [expr {-$track_rb}] $x_tap [expr {-$track_rb}]
via2 $x_tap [expr {-$track_rt}]
via2 $x_tap [expr {-$track_rb}]

# hysteresis node after the half unit
lassign [lindex $rb_drops $rb_upper] y_hseg x_hseg
via2 $x_hseg $y_hseg
seg metal3 0.3 $x_hseg $y_hseg $x_hseg -9.0

# Rb ends on the ring
seg metal2 0.32 [strip [lindex $rb_groups end 0]] [expr {-$track_rb}] $ring_x1 [expr {-$track_rb}]
via1 $ring_x1 [expr {-$track_rb}]

# =============================================================================
# tap filter
# =============================================================================
# Cf as four units in a row under the strips. The generator joins no plates
# along a row, so the bottom plates are joined in metal3 and the top plates
# by a metal4 bar below the row.
set x_cf  108.0
set y_cf  -19.0
set x_cf_left  [expr {$x_cf - 36.52}]
set x_cf_right [expr {$x_cf + 36.52}]
place xcf sky130_fd_pr__cap_mim_m3_1 $x_cf $y_cf w 15.5 l 15.5 nx 4 ny 1

# bottom plates on VSSA, up to the ring
rect metal3 $x_cf_left [expr {$y_cf - 7.95}] $x_cf_right [expr {$y_cf + 7.95}]
set x_cf_vssa [expr {$x_cf_left + 2.0}]
seg metal3 0.4 $x_cf_vssa [expr {$y_cf + 7.95}] $x_cf_vssa -9.8
via2 $x_cf_vssa -9.8
seg metal2 0.32 $x_cf_vssa -9.8 $x_cf_vssa [expr {-$ring_y}]
via1 $x_cf_vssa [expr {-$ring_y}]

# top plates on the tap
set y_bar [expr {$y_cf - 8.85}]
foreach x {-28.57 -10.01 8.55 27.11} {
    rect metal4 [expr {$x_cf + $x - 0.26}] $y_bar \
        [expr {$x_cf + $x + 0.26}] [expr {$y_cf - 7.5}]
}
seg metal4 0.5 [expr {$x_cf - 28.57}] $y_bar $x_tap $y_bar
seg metal3 0.3 $x_tap [expr {-$track_rt}] $x_tap $y_bar
via3 $x_tap $y_bar

# =============================================================================
# ports
# =============================================================================
pin vssa  metal1 [expr {$ring_x1 - 0.115}] -2.0 [expr {$ring_x1 + 0.115}] 2.0
pin vcore metal2 2.8 -9.76 3.8 -9.44
pin tap   metal3 [expr {$x_tap - 0.15}] -20.0 [expr {$x_tap + 0.15}] -19.0
pin hseg  metal3 [expr {$x_hseg - 0.15}] -9.0 [expr {$x_hseg + 0.15}] -8.0
