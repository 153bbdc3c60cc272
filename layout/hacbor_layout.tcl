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
