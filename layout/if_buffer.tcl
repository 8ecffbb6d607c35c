# ---------------------------------------------------------------------------
# if_buffer.tcl   IF buffer layout from the kit's generators
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/if_buffer.tcl OUT_DIR

# ---------------------------------------------------------------------------
# Device sizes (as in xschem/if_buffer.sch)
# ---------------------------------------------------------------------------
set follower_w    5       ;# nfet_01v8_lvt finger, 8 a follower
set follower_l    0.5
set follower_nf   4       ;# fingers a unit, two units a follower
set sink_w        5       ;# nfet_01v8_lvt finger, 2 a sink
set sink_l        2
set switch_w      5       ;# drain switch pfet_01v8 finger, 2 a switch
set switch_l      0.15
set settle_w      1       ;# fast-settle switch, pfet_01v8_lvt
set settle_l      0.35
set pseudo_w      0.42    ;# pseudo-resistor half, pfet_01v8
set pseudo_l      1
set inv_w         0.42
set inv_l         0.15
set enable_l      2       ;# long pull-up of the VBG inverter
set coupling      22      ;# MIM side, two plates a coupling

set draw_procs [file normalize [file join [file dirname [info script]] draw.tcl]]
set out_dir [lindex $argv end]
if {![file isdirectory $out_dir]} {set out_dir build/layout}
file mkdir $out_dir
cd $out_dir

set port_order {VDD VSS OUTP OUTN VBF VBG SETTLE IFP IFN}
set top_cell if_buffer
source $draw_procs
source [file join [file dirname $draw_procs] rows.tcl]

# A .mag left by an earlier run would be loaded and drawn over.
file delete -force if_buffer.mag
load if_buffer
select top cell
edit

# ---------------------------------------------------------------------------
# Row sizes
# ---------------------------------------------------------------------------
proc row_half {kind w l nf} {
    return [lindex [half_size [mos $kind $w $l $nf viagl 100]] 1]
}

set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet     sky130_fd_pr__nfet_01v8
set pfet     sky130_fd_pr__pfet_01v8

set row_gap   2.0
set row_space 3.0       ;# between rows of different wells or implants
set mim_gap   2.0
set plate_half_x [expr {$coupling / 2.0 + 0.93}]
set plate_half_y [expr {$coupling / 2.0 + 0.2}]
set top_offset   -0.73  ;# top plate centre from the bottom plate centre
set mim_x(P) [expr {$plate_half_x + 0.5}]
set mim_x(N) [expr {$mim_x(P) + 2 * $plate_half_x + $mim_gap}]
set center_x [expr {($mim_x(P) + $mim_x(N)) / 2.0}]

proc row_width {kind w l plan} {
    set width 0
    foreach entry $plan {
        set fingers [lindex $entry 2]
        if {$fingers eq ""} {set fingers 1}
        set width [expr {$width + 2 * [lindex [half_size [mos $kind $w $l $fingers]] 0]}]
    }
    return $width
}

# ---------------------------------------------------------------------------
# Sinks and NMOS inverters
# ---------------------------------------------------------------------------
# The sinks are one-finger units, dummy A B B A dummy.
set half [row_half $nfet_lvt $sink_w $sink_l 1]
lassign [band nb 2.0 $half {VSS IFP IFN SETTLEB ENB} {VBF SETTLE VBG}] nb_y nb_top
set plan_sink {{{VSS VSS} {}} {{VSS IFP} VBF} {{VSS IFN} VBF} {{VSS IFN} VBF} {{VSS IFP} VBF} {{VSS VSS} {}}}
set plan_inv  {{{VSS SETTLEB} SETTLE} {{VSS ENB} VBG}}
set width [expr {[row_width $nfet_lvt $sink_w $sink_l $plan_sink] + $row_space \
                 + [row_width $nfet $inv_w $inv_l $plan_inv]}]
set x [draw_row nb SK $nfet_lvt $sink_w $sink_l 1 [expr {$center_x - $width / 2.0}] $nb_y $plan_sink VSS]
set nb_x1 [draw_row nb IN $nfet $inv_w $inv_l 1 [expr {$x + $row_space}] $nb_y $plan_inv VSS]
set nb_x0 [expr {$center_x - $width / 2.0}]

# ---------------------------------------------------------------------------
# PMOS band
# ---------------------------------------------------------------------------
# Rows of one body and one height abut. The drain switches are one-finger
# units, because two-finger units at L 0.15 put the second gate contact at
# the bottom.
set half [row_half $pfet $switch_w $switch_l 1]
lassign [band pb [expr {$nb_top + $row_gap + 1.0}] $half \
    {VDD DP DN SETTLEB ENB VBG GFP GFN XFP XFN} {ENB SETTLE VBG SETTLEB XFP XFN}] pb_y pb_top
set plan_switch {{{VDD DP} ENB} {{VDD DN} ENB} {{VDD DN} ENB} {{VDD DP} ENB}}
set plan_settle {{{VBG GFP} SETTLEB} {{VBG GFN} SETTLEB}}
set plan_pseudo {{{VBG XFP} XFP} {{VBG XFN} XFN}}
set width [expr {[row_width $pfet $switch_w $switch_l $plan_switch] \
                 + [row_width $pfet $inv_w $inv_l {{}}] + [row_width $pfet $inv_w $enable_l {{}}] \
                 + [row_width $pfet_lvt $settle_w $settle_l $plan_settle] \
                 + [row_width $pfet $pseudo_w $pseudo_l $plan_pseudo] \
                 + 2 * [row_width $pfet $pseudo_w $pseudo_l {{}}] + 5 * $row_space}]
set pb_x0 [expr {$center_x - $width / 2.0}]
set x [draw_row pb SW $pfet $switch_w $switch_l 1 $pb_x0 $pb_y $plan_switch VDD]
set x [draw_row pb IP $pfet $inv_w $inv_l 1 [expr {$x + $row_space}] $pb_y {{{VDD SETTLEB} SETTLE}} VDD]
set x [draw_row pb EP $pfet $inv_w $enable_l 1 $x $pb_y {{{VDD ENB} VBG}} VDD]
set x [draw_row pb FS $pfet_lvt $settle_w $settle_l 1 [expr {$x + $row_space}] $pb_y $plan_settle VBG]
set x [draw_row pb HV $pfet $pseudo_w $pseudo_l 1 [expr {$x + $row_space}] $pb_y $plan_pseudo VBG]
# each half on the gate side has its own well, on its gate net
set x [draw_row pb HP $pfet $pseudo_w $pseudo_l 1 [expr {$x + $row_space}] $pb_y {{{GFP XFP} XFP}} GFP]
set pb_x1 [draw_row pb HN $pfet $pseudo_w $pseudo_l 1 [expr {$x + $row_space}] $pb_y {{{GFN XFN} XFN}} GFN]

# ---------------------------------------------------------------------------
# Followers
# ---------------------------------------------------------------------------
# Two four-finger units a follower, dummy A B B A dummy, with one-finger
# dummies.
set half [row_half $nfet_lvt $follower_w $follower_l $follower_nf]
lassign [band fb [expr {$pb_top + $row_gap + 1.0}] $half {VSS IFP IFN DP DN} {GFP GFN}] fb_y fb_top
set unit_p {{IFP DP IFP DP IFP} GFP}
set unit_n {{IFN DN IFN DN IFN} GFN}
set plan_follower [list {{VSS VSS} {} 1} $unit_p $unit_n $unit_n $unit_p {{VSS VSS} {} 1}]
set width [row_width $nfet_lvt $follower_w $follower_l \
    [list {{} {} 1} {{} {} 4} {{} {} 4} {{} {} 4} {{} {} 4} {{} {} 1}]]
set fb_x0 [expr {$center_x - $width / 2.0}]
set fb_x1 [draw_row fb FL $nfet_lvt $follower_w $follower_l $follower_nf $fb_x0 $fb_y $plan_follower VSS]

# ---------------------------------------------------------------------------
# Coupling capacitors
# ---------------------------------------------------------------------------
# Two plates a side, one over the other, OUTP on the left and OUTN on the
# right. The follower gate is the bottom plate, joined across the gap on
# metal3, and the output is the top plate, joined on metal4.
set mim [device sky130_fd_pr__cap_mim_m3_1 w $coupling l $coupling]
set mim_low  [expr {$fb_top + 2.5 + $plate_half_y}]
set mim_high [expr {$mim_low + 2 * $plate_half_y + $mim_gap}]
foreach side {P N} {
    set x $mim_x($side)
    place $mim $x $mim_low  C${side}1
    place $mim $x $mim_high C${side}2
    rect metal3 [expr {$x - $plate_half_x}] [expr {$mim_low + $plate_half_y - 0.1}] \
                [expr {$x + $plate_half_x}] [expr {$mim_high - $plate_half_y + 0.1}]
    vwire metal4 [expr {$x + $top_offset}] [expr {$mim_low + $coupling / 2.0 - 0.7}] \
                 [expr {$mim_high - $coupling / 2.0 + 0.7}] 2.0
}

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------
# Spines run beside the rows, under the MIM columns; the gate spines end in
# the bottom plates.
set left  [expr {min($nb_x0, $pb_x0, $fb_x0) - 1.5}]
set right [expr {max($nb_x1, $pb_x1, $fb_x1) + 1.5}]
set plate_edge [expr {$mim_low - $plate_half_y + 0.1}]
set spine_x(GFP) $left
spine $left {fb_o/GFP pb_u/GFP} [list $plate_edge]
set x [expr {$left - 1.0}]
foreach entry {
    {DP      {fb_u/DP pb_u/DP}}
    {IFP     {fb_u/IFP nb_u/IFP}}
    {VSS     {fb_u/VSS nb_u/VSS}}
    {XFP     {pb_u/XFP pb_o/XFP}}
} {
    lassign $entry net keys
    spine $x $keys
    set spine_x($net) $x
    set x [expr {$x - 1.0}]
}
set spine_x(GFN) $right
spine $right {fb_o/GFN pb_u/GFN} [list $plate_edge]
set x [expr {$right + 1.0}]
foreach entry {
    {DN      {fb_u/DN pb_u/DN}}
    {IFN     {fb_u/IFN nb_u/IFN}}
    {XFN     {pb_u/XFN pb_o/XFN}}
    {SETTLEB {pb_u/SETTLEB pb_o/SETTLEB nb_u/SETTLEB}}
    {ENB     {pb_u/ENB pb_o/ENB nb_u/ENB}}
    {VBG     {pb_u/VBG pb_o/VBG nb_o/VBG}}
    {SETTLE  {pb_o/SETTLE nb_o/SETTLE}}
} {
    lassign $entry net keys
    spine $x $keys
    set spine_x($net) $x
    set x [expr {$x + 1.0}]
}

# ---------------------------------------------------------------------------
# Buses
# ---------------------------------------------------------------------------
dict for {key entry} $buses {
    lassign $entry y xs
    if {[llength $xs] < 2} {
        puts "if_buffer bus $key has [llength $xs] contact"
        continue
    }
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
}

foreach cut $cuts {paint_cut {*}$cut}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
port_label VDD    metal2 $pb_x0 [bus_y pb_u/VDD]
port_label VSS    metal2 $nb_x0 [bus_y nb_u/VSS]
port_label OUTP   metal4 [expr {$mim_x(P) + $top_offset}] $mim_high
port_label OUTN   metal4 [expr {$mim_x(N) + $top_offset}] $mim_high
port_label VBF    metal2 $center_x [bus_y nb_o/VBF]
port_label VBG    metal3 $spine_x(VBG) [bus_y nb_o/VBG]
port_label SETTLE metal3 $spine_x(SETTLE) [bus_y nb_o/SETTLE]
port_label IFP    metal3 $spine_x(IFP) [bus_y nb_u/IFP]
port_label IFN    metal3 $spine_x(IFN) [bus_y nb_u/IFN]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "if_buffer bbox [box values]"
drc check
drc catchup
puts "if_buffer drc [llength [drc listall why]]"
writeall force
gds write if_buffer.gds
quit -noprompt
