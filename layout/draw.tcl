# ---------------------------------------------------------------------------
# draw.tcl   Drawing procedures shared by the layout scripts
# ---------------------------------------------------------------------------
# Sourced after the script has set port_order and moved to its output folder.

# coordinates in um
proc on_grid {value} {return [expr {round($value / 0.005) * 0.005}]}
proc um {value} {return [format %.3fum [on_grid $value]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1,$x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1,$y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1,$y2) + $half}]
}

# Cuts are painted after every wire, because wire paint over a cut clips it.
# Each cut gets its lower metal stretched along y and its upper metal along
# x, so one direction always has the wider enclosure (via.5a, via2.4a, via3.5).
set cuts {}
proc via {type x y} {
    global cuts
    lappend cuts [list $type $x $y]
}

proc paint_cut {type x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set patch [dict get {
        via1 {0.13 metal1 0.13 0.23 metal2 0.23 0.16}
        via2 {0.14 metal2 0.24 0.16 metal3 0.2 0.26}
        via3 {0.16 metal3 0.2 0.26 metal4 0.3 0.3}} $type]
    lassign $patch half lower lower_x lower_y upper upper_x upper_y
    rect $lower [expr {$x - $lower_x}] [expr {$y - $lower_y}] [expr {$x + $lower_x}] [expr {$y + $lower_y}]
    rect $upper [expr {$x - $upper_x}] [expr {$y - $upper_y}] [expr {$x + $upper_x}] [expr {$y + $upper_y}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x y} {
    global port_order
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# one cell per device kind, copies placed by their centre
proc device {kind args} {
    box 0 0 0 0
    magic::gencell sky130::$kind generated_$kind {*}$args
    set name [instance list celldef]
    delete
    return $name
}

proc place {cell x y instance} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $instance
    select clear
}

proc half_size {cell} {
    lassign [cellname property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}
