# ---------------------------------------------------------------------------
# lo_buffer.tcl   LO buffer layout from the kit's generators
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/lo_buffer.tcl OUT_DIR

# ---------------------------------------------------------------------------
# Device sizes (as in xschem/lo_buffer.sch)
# ---------------------------------------------------------------------------
set up_w        5.5     ;# pull-up pfet_01v8_lvt, finger width
set up_l        0.35
set up_nf       16
set down_w      2       ;# pull-down nfet_01v8_lvt, ten fingers
set down_l      0.15
set down_nf     10
set foot_w      5       ;# footer nfet_01v8, eight fingers
set foot_l      0.15
set foot_nf     8
set clamp_w     4       ;# input clamp pfet_01v8, four fingers
set clamp_l     0.15
set clamp_nf    4
set switch_w    2       ;# feedback switch halves
set switch_n_l  0.15
set switch_p_l  0.35
set enp_w       2       ;# enable inverter
set enn_w       1
set en_l        0.15
set in_cap      22      ;# input coupling MIM side
set res_w       0.35
set res_l       25

set draw_procs [file normalize [file join [file dirname [info script]] draw.tcl]]
set out_dir [lindex $argv end]
if {![file isdirectory $out_dir]} {set out_dir build/layout}
file mkdir $out_dir
cd $out_dir

set port_order {VDD VSS EN LOP LON LOA LOB}
set top_cell lo_buffer
source $draw_procs
source [file join [file dirname $draw_procs] rows.tcl]

# A .mag left by an earlier run would be loaded and drawn over.
file delete -force lo_buffer.mag
load lo_buffer
select top cell
edit

# ---------------------------------------------------------------------------
# Row sizes
# ---------------------------------------------------------------------------
proc row_width {kind w l nf units} {
    if {$units == 1} {
        return [expr {2 * [lindex [half_size [mos $kind $w $l $nf viagl 100 viagr 100]] 0]}]
    }
    set width [expr {[lindex [half_size [mos $kind $w $l $nf viagl 100]] 0] \
                   + [lindex [half_size [mos $kind $w $l $nf viagr 100]] 0]}]
    if {$units > 2} {
        set width [expr {$width + ($units - 2) * [lindex [half_size [mos $kind $w $l $nf]] 0]}]
    }
    return [expr {2 * $width}]
}

# Phase A is drawn left of x = 0 and phase B is its mirror image: the plan
# runs in reverse and every unit's stripes swap ends.
proc mirror_plan {plan} {
    set out {}
    foreach entry [lreverse $plan] {
        lassign $entry nets gate
        lappend out [list [string map {_a _b LOA LOB} [lreverse $nets]] [string map {_a _b} $gate]]
    }
    return $out
}

# One device a phase, from its inner edge outwards on either side of the
# axis. Returns the outer edge.
proc draw_pair {band name kind w l nf inner row_y plan body} {
    set width [row_width $kind $w $l $nf [llength $plan]]
    draw_row $band ${name}A $kind $w $l $nf [expr {-$inner - $width}] $row_y $plan $body
    draw_row $band ${name}B $kind $w $l $nf $inner $row_y [mirror_plan $plan] $body
    return [expr {$inner + $width}]
}

set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet     sky130_fd_pr__nfet_01v8
set pfet     sky130_fd_pr__pfet_01v8

set row_inner 3.4       ;# clear of the enable inverter and its spines
set row_space 2.0       ;# nwell spacing between devices of one row
set row_gap   2.0

# ---------------------------------------------------------------------------
# NMOS band: footer, pull-down and feedback switch, enable inverter
# ---------------------------------------------------------------------------
# Every L 0.15 device is split into one-finger units, because the generator
# puts every second gate contact of a multi-finger L 0.15 device at the
# bottom, where it would cut the stripe drops.
set half [lindex [half_size [mos $nfet $foot_w $foot_l 1]] 1]
lassign [band nb 2.0 $half {VSS {foot_a foot_b} {LOA LOB} {fb1_a fb1_b} {fb2_a fb2_b} ENB} \
    {{in_a in_b} EN}] n_y n_top

set d [draw_pair nb MF $nfet $foot_w $foot_l 1 $row_inner $n_y [lrepeat $foot_nf {{foot_a VSS} EN}] VSS]
set d [draw_pair nb MN $nfet_lvt $down_w $down_l 1 [expr {$d + $row_space}] $n_y \
    [lrepeat $down_nf {{LOA foot_a} in_a}] VSS]
set down_inner [expr {$d - [row_width $nfet_lvt $down_w $down_l 1 $down_nf]}]
set d [draw_pair nb MSN $nfet_lvt $switch_w $switch_n_l 1 [expr {$d + $row_space}] $n_y \
    {{{fb1_a fb2_a} EN}} VSS]
set row_outer $d
set enn_w_half [lindex [half_size [mos $nfet $enn_w $en_l 1 viagl 100 viagr 100]] 0]
draw_row nb MENN $nfet $enn_w $en_l 1 -$enn_w_half $n_y {{{ENB VSS} EN}} VSS

# ---------------------------------------------------------------------------
# PMOS band: clamp, pull-up and feedback switch, enable inverter
# ---------------------------------------------------------------------------
# The switch sits at the outer end, over its NMOS half.
set half [lindex [half_size [mos $pfet_lvt $up_w $up_l $up_nf viagl 100 viagr 100]] 1]
lassign [band pb [expr {$n_top + $row_gap}] $half \
    {VDD {LOA LOB} {in_a in_b} {fb1_a fb1_b} {fb2_a fb2_b} ENB} {{in_a in_b} EN ENB}] p_y p_top

set d [draw_pair pb MC $pfet $clamp_w $clamp_l 1 $row_inner $p_y [lrepeat $clamp_nf {{VDD in_a} EN}] VDD]
set up_stripes VDD
for {set finger 0} {$finger < $up_nf} {incr finger 2} {lappend up_stripes LOA VDD}
set up_plan [list [list $up_stripes in_a]]
set d [draw_pair pb MP $pfet_lvt $up_w $up_l $up_nf [expr {$d + $row_space}] $p_y $up_plan VDD]
set switch_p_width [row_width $pfet_lvt $switch_w $switch_p_l 1 1]
set switch_n_width [row_width $nfet_lvt $switch_w $switch_n_l 1 1]
set switch_inner [expr {$row_outer - ($switch_n_width + $switch_p_width) / 2.0}]
draw_pair pb MSP $pfet_lvt $switch_w $switch_p_l 1 $switch_inner $p_y {{{fb2_a fb1_a} ENB}} VDD
set enp_w_half [lindex [half_size [mos $pfet $enp_w $en_l 1 viagl 100 viagr 100]] 0]
draw_row pb MENP $pfet $enp_w $en_l 1 -$enp_w_half $p_y {{{ENB VDD} EN}} VDD

# ---------------------------------------------------------------------------
# Coupling capacitors and feedback resistors
# ---------------------------------------------------------------------------
# The MIMs sit over the rows with their bottom plate contact strips towards
# the axis, phase B flipped. The input node is the top plate, tapped on
# metal4 at the outer edge. The resistors stand beside the MIMs with their
# pads clear of the buses; the pads of one end are tapped at two heights so
# that the outer resistor's wire passes the inner pad.
set mim [device sky130_fd_pr__cap_mim_m3_1 w $in_cap l $in_cap]
set res [device sky130_fd_pr__res_high_po_0p35 w $res_w l $res_l]
set mim_half_x [expr {$in_cap / 2.0 + 0.93}]
set mim_half_y [expr {$in_cap / 2.0 + 0.2}]
set mim_top_outer [expr {$in_cap / 2.0 + 0.535}]  ;# top plate, outer side
set mim_strap 11.67                               ;# bottom plate strap, inner side
set res_half_y [lindex [half_size $res] 1]
set pad_y [expr {$res_half_y - 1.615}]
set pad_step 0.6

set mim_d [expr {2.0 + $mim_half_x}]
set res_y [expr {$p_top + 1.9 + $pad_y}]
set mim_y [expr {$p_top + 4.0 + $mim_half_y}]
set tab_y [expr {$mim_y - $mim_half_y + 2.5}]

# Spine distances from the axis. OUT, IN and FB1 land between pull-down
# units, off their stripe vias, and IN and FB1 climb clear of the MIM. FB2
# has vias only on levels that the pull-down does not use.
set down_unit [expr {[row_width $nfet_lvt $down_w $down_l 1 $down_nf] / $down_nf}]
set spine_d [dict create]
foreach net {OUT IN FB1} units {4 6 7} {
    dict set spine_d $net [expr {$down_inner + $units * $down_unit}]
}
dict set spine_d FB2 [expr {[dict get $spine_d OUT] + 1.04}]
set res_d [dict create R2 [expr {$down_inner + 8.5 * $down_unit}] R1 [expr {$down_inner + 10.1 * $down_unit}]]

box [um -$mim_d] [um $mim_y] [um -$mim_d] [um $mim_y]
getcell $mim child 0 0
identify CINA
select clear
box [um $mim_d] [um $mim_y] [um $mim_d] [um $mim_y]
getcell $mim h child 0 0
identify CINB
select clear

foreach phase {a b} sign {-1 1} {
    set P [string toupper $phase]
    set x_of [dict create]
    dict for {net d} $spine_d {dict set x_of $net [expr {$sign * $d}]}
    set r2_x [expr {$sign * [dict get $res_d R2]}]
    set r1_x [expr {$sign * [dict get $res_d R1]}]
    place $res $r2_x $res_y R2$P
    place $res $r1_x $res_y R1$P

    # input node: top plate tab, pull-up and pull-down gates, clamp, R2 top
    set in_x [dict get $x_of IN]
    hwire metal4 $tab_y [expr {$sign * ($mim_d + $mim_top_outer - 1.0)}] $in_x 0.6
    via via3 $in_x $tab_y
    set r2_top [expr {$res_y + $pad_y - $pad_step / 2}]
    via via1 $r2_x $r2_top
    hwire metal2 $r2_top $r2_x $in_x
    via via2 $in_x $r2_top
    spine $in_x [list pb_o/in_$phase pb_u/in_$phase nb_o/in_$phase] [list $tab_y $r2_top]

    # feedback nodes: R1 top and R2 bottom to the switch halves
    set r1_top [expr {$res_y + $pad_y + $pad_step / 2}]
    via via1 $r1_x $r1_top
    hwire metal2 $r1_top $r1_x [dict get $x_of FB1]
    via via2 [dict get $x_of FB1] $r1_top
    spine [dict get $x_of FB1] [list pb_u/fb1_$phase nb_u/fb1_$phase] [list $r1_top]
    set r2_bottom [expr {$res_y - $pad_y + $pad_step / 2}]
    via via1 $r2_x $r2_bottom
    hwire metal2 $r2_bottom $r2_x [dict get $x_of FB2]
    via via2 [dict get $x_of FB2] $r2_bottom
    spine [dict get $x_of FB2] [list pb_u/fb2_$phase nb_u/fb2_$phase] [list $r2_bottom]

    # output: both drains and R1 bottom
    set r1_bottom [expr {$res_y - $pad_y - $pad_step / 2}]
    via via1 $r1_x $r1_bottom
    hwire metal2 $r1_bottom $r1_x [dict get $x_of OUT]
    via via2 [dict get $x_of OUT] $r1_bottom
    spine [dict get $x_of OUT] [list pb_u/LO$P nb_u/LO$P] [list $r1_bottom]
    set out_x($phase) [dict get $x_of OUT]
}

# ---------------------------------------------------------------------------
# Enable spines, one a side
# ---------------------------------------------------------------------------
foreach sign {-1 1} {
    spine [expr {$sign * 1.6}] {pb_o/ENB pb_u/ENB nb_u/ENB}
    spine [expr {$sign * 2.4}] {pb_o/EN nb_o/EN}
}

# ---------------------------------------------------------------------------
# Buses
# ---------------------------------------------------------------------------
dict for {key entry} $buses {
    lassign $entry y xs
    if {[llength $xs] < 2} {
        puts "lo_buffer bus $key has [llength $xs] contact"
        continue
    }
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
}

foreach cut $cuts {paint_cut {*}$cut}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
port_label VDD metal2 0 [bus_y pb_u/VDD]
port_label VSS metal2 0 [bus_y nb_u/VSS]
port_label EN  metal2 0 [bus_y nb_o/EN]
port_label LOP metal4 [expr {-$mim_d + $mim_strap}] $mim_y
port_label LON metal4 [expr {$mim_d - $mim_strap}] $mim_y
port_label LOA metal3 $out_x(a) [bus_y nb_u/LOA]
port_label LOB metal3 $out_x(b) [bus_y nb_u/LOB]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "lo_buffer bbox [box values]"
drc check
drc catchup
puts "lo_buffer drc [llength [drc listall why]]"
writeall force
gds write lo_buffer.gds
quit -noprompt
