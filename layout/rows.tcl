# ---------------------------------------------------------------------------
# rows.tcl   Buses, spines and transistor rows of the banded layouts
# ---------------------------------------------------------------------------
# Sourced after draw.tcl, with top_cell set to the cell being drawn.

# ---------------------------------------------------------------------------
# Buses and spines
# ---------------------------------------------------------------------------
# Every terminal drops on metal1 to a metal2 bus of its own row, and buses
# of one net are joined by a metal3 spine.
set buses [dict create]
proc bus {key y} {
    global buses
    dict set buses $key [list $y {}]
}
proc bus_y {key} {
    global buses
    return [lindex [dict get $buses $key] 0]
}
proc reach {key x} {
    global buses
    lassign [dict get $buses $key] y xs
    lappend xs $x
    dict set buses $key [list $y $xs]
}

set drops [dict create]
proc drop {key x y {width 0.26}} {
    global drops
    set bus [bus_y $key]
    vwire metal1 $x $y $bus $width
    via via1 $x $bus
    reach $key $x
    dict lappend drops $key $x
}

proc spine {x keys {extra {}}} {
    set ys $extra
    foreach key $keys {
        set y [bus_y $key]
        lappend ys $y
        via via2 $x $y
        reach $key $x
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}

# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------
# Rows sit in bands, with bus levels under the rows for sources, drains and
# ring ties, and over them for gates. Nets in one brace share a level.
proc band {name bottom half_h under over {over_pitch 0.6} {under_pitch 0.6}} {
    set y [expr {$bottom + $under_pitch * ([llength $under] - 1) + 0.7 + $half_h}]
    set level [expr {$y - $half_h - 0.7}]
    foreach nets $under {
        foreach net $nets {bus ${name}_u/$net $level}
        set level [expr {$level - $under_pitch}]
    }
    set level [expr {$y + $half_h + 0.7}]
    foreach nets $over {
        foreach net $nets {bus ${name}_o/$net $level}
        set level [expr {$level + $over_pitch}]
    }
    return [list $y [expr {$level - $over_pitch}]]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The generator moves the gate contact with the width and length, so its
# height is read back from the cell for the gate bar.
set contact_y [dict create]
proc mos {kind w l nf args} {
    global contact_y top_cell
    set cell [device $kind w $w l $l nf $nf guard 1 botc 0 {*}$args]
    if {![dict exists $contact_y $cell]} {
        lassign [half_size $cell] half_w half_h
        set pitch [expr {(2 * $half_w - 1.14) / $nf}]
        set gate_x [expr {-($nf / 2.0 - 0.5) * $pitch}]
        load $cell
        save $cell
        load $top_cell
        select top cell
        edit
        set file [open $cell.mag]
        set layer {}
        set low 1e9
        set high -1e9
        set half 0
        foreach line [split [read $file] \n] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
            if {$layer ne "metal1" || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {continue}
            lassign [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]] x1 y1 x2 y2
            if {$x1 <= $gate_x && $x2 >= $gate_x && $y1 > $w / 2.0} {
                set low  [expr {min($low, $y1)}]
                set high [expr {max($high, $y2)}]
                set half [expr {max($half, ($x2 - $x1) / 2.0)}]
            }
        }
        close $file
        dict set contact_y $cell [list $low $high $half]
    }
    return $cell
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
# A plan entry is {stripe_nets gate_net ?fingers?}, a dummy has no gate net
# and sits at a row end. The end units carry the ring contacts, and the ring
# is the body.
proc draw_row {band name kind w l nf x0 row_y plan body} {
    global contact_y
    set count [llength $plan]
    set x $x0
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $plan $index] nets gate fingers
        if {$fingers eq ""} {set fingers $nf}
        set extra {}
        if {$index == 0} {lappend extra viagl 100}
        if {$index == $count - 1} {lappend extra viagr 100}
        set cell [mos $kind $w $l $fingers {*}$extra]
        lassign [half_size $cell] half_w half_h
        set x [expr {$x + $half_w}]
        place $cell $x $row_y ${name}$index
        set pitch [expr {(2 * $half_w - 1.14) / $fingers}]

        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set stripe_x [expr {$x + ($stripe - $fingers / 2.0) * $pitch}]
            drop ${band}_u/[lindex $nets $stripe] $stripe_x [expr {$row_y - 0.15}]
        }

        lassign [dict get $contact_y $cell] contact_low contact_high contact_half
        set gate_end [expr {($fingers / 2.0 - 0.5) * $pitch + $contact_half}]
        set bar_in  [expr {$row_y + $contact_low}]
        set bar_out [expr {$row_y + $contact_high}]
        if {$gate eq ""} {
            # dummy gate to the ring contacts at the row end
            set ring_x [expr {$index == 0 ? $x - $half_w - 0.085 : $x + $half_w + 0.085}]
            rect metal1 [expr {min($ring_x, $x - $gate_end)}] $bar_in [expr {max($ring_x, $x + $gate_end)}] $bar_out
            vwire metal1 [expr {$index == 0 ? $x - $half_w : $x + $half_w}] $row_y $bar_out 0.26
        } else {
            rect metal1 [expr {$x - $gate_end}] $bar_in [expr {$x + $gate_end}] $bar_out
            drop ${band}_o/$gate $x $bar_out
        }
        if {$index == 0} {drop ${band}_u/$body [expr {$x - $half_w}] $row_y}
        if {$index == $count - 1} {drop ${band}_u/$body [expr {$x + $half_w}] $row_y}
        set x [expr {$x + $half_w}]
    }
    return $x
}
