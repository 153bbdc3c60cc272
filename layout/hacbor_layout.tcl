# =============================================================================
# hacbor_layout.tcl : draws the HACBOR leaf blocks
# =============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/hacbor_layout.tcl            (from the project root)
# The blocks to draw come from the environment variable BLOCKS, default all.

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir
snap internal

# -----------------------------------------------------------------------------
# units: um in, internal units (5 nm) out
# -----------------------------------------------------------------------------
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc setbox {x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
}

# -----------------------------------------------------------------------------
# kit device with its centre at (x, y)
# -----------------------------------------------------------------------------
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    set half_w [expr {([lindex $b 2] - [lindex $b 0]) / 2}]
    set half_h [expr {([lindex $b 3] - [lindex $b 1]) / 2}]
    move to [expr {[u $x] - $half_w}] [expr {[u $y] - $half_h}]
    select clear
}

# -----------------------------------------------------------------------------
# wiring
# -----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# metal wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# via1 with metal1 and metal2 landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with metal2 and metal3 landing pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via3 with metal3 and metal4 landing pads
proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# wire with its ends carried half a width past the points, for clean corners
proc seg {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# -----------------------------------------------------------------------------
# tie rings
# -----------------------------------------------------------------------------
# thick-oxide n-well or substrate ring on the centre line of its contacts,
# metal1 on the sides listed
proc well_ring {kind x1 y1 x2 y2 sides} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "n"} { sky130::mvnwell_draw } else { sky130::mvsubconn_guard_draw }
    foreach side $sides {
        switch $side {
            left   { setbox [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}] }
            right  { setbox [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}] }
            top    { setbox [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}] }
            bottom { setbox [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}] }
        }
        sky130::mcon_draw
    }
}

# the kit's guard ring of the given diffusion on its centre line, metal1 and
# contacts on the sides listed
proc guard_ring_at {diff contact x1 y1 x2 y2 sides} {
    set rules [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diff plus_contact_type $contact]]
    set cx [u [expr {($x1 + $x2) / 2.0}]]
    set cy [u [expr {($y1 + $y2) / 2.0}]]
    box $cx $cy $cx $cy
    tech unlock *
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
    tech revert
    set ends [dict create top [list $x1 $y2 $x2 $y2] bottom [list $x1 $y1 $x2 $y1] \
                          left [list $x1 $y1 $x1 $y2] right [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign [dict get $ends $side] xa ya xb yb
        rect metal1 [expr {$xa - 0.115}] [expr {$ya - 0.115}] \
            [expr {$xb + 0.115}] [expr {$yb + 0.115}]
        if {$ya == $yb} {
            rect mcon [expr {$xa + 0.4}] [expr {$ya - 0.085}] \
                [expr {$xb - 0.4}] [expr {$ya + 0.085}]
        } else {
            rect mcon [expr {$xa - 0.085}] [expr {$ya + 0.4}] \
                [expr {$xa + 0.085}] [expr {$yb - 0.4}]
        }
    }
}

# port: metal in the top cell with its label
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# -----------------------------------------------------------------------------
# blocks
# -----------------------------------------------------------------------------
proc finish {cell} {
    select top cell
    save $cell
    gds write $cell.gds
}

set blocks {hacbor_hyst hacbor_amp hacbor_bias hacbor_divider hacbor_tsw}
if {[info exists env(BLOCKS)]} { set blocks $env(BLOCKS) }
foreach cell $blocks {
    set part [file join $root layout $cell.tcl]
    if {![file exists $part]} {
        puts stderr "layout: $part is missing"
        quit -noprompt
        exit 1
    }
    # A stale CELL.mag names generated subcells that were never saved.
    file delete -force $cell.mag
    load $cell -silent
    source $part
    finish $cell
}
quit -noprompt
