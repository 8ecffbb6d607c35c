# ---------------------------------------------------------------------------
# transconductor.tcl   Transconductor layout from the kit's generators
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/transconductor.tcl OUT_DIR

# ---------------------------------------------------------------------------
# Device sizes (as in xschem/transconductor.sch)
# ---------------------------------------------------------------------------
set pair_n_w      5       ;# pair nfet_01v8_lvt, one finger
set pair_n_l      0.25
set pair_p_w      18      ;# pair pfet_01v8_lvt, nf 2 drawn as two halves
set pair_p_l      0.35
set diode_p_w     1.5     ;# diode load pfet_01v8_lvt, one finger
set diode_p_l     0.35
set diode_n_w     0.42    ;# diode load nfet_01v8_lvt
set diode_n_l     0.25
set sink_w        20      ;# load sink nfet_01v8
set sink_nf       4
set sink_l        0.15
set pseudo_w      0.42    ;# pseudo-resistor half, pfet_01v8
set pseudo_l      1
set settle_w      0.42    ;# settle switch, pfet_01v8_lvt
set settle_l      0.35
set inv_w         0.42
set inv_l         0.15
set coupling_n    14      ;# MIM sides
set coupling_p    20
set filter_cap    3
set out_cap       22
set res_w         0.35
set filter_res_l  213
set filter_segs   7       ;# odd, so the gate end is at the top
set filter_node_caps 1   ;# filter node MIMs to VGN and VGP
set load_res_l    16.5

set draw_procs [file normalize [file join [file dirname [info script]] draw.tcl]]
set out_dir [lindex $argv end]
if {![file isdirectory $out_dir]} {set out_dir build/layout}
file mkdir $out_dir
cd $out_dir

set port_order {VDD VSS C1 C2 C3 C4 VGN VGP SETTLE OUTP OUTN}
set top_cell transconductor
source $draw_procs
source [file join [file dirname $draw_procs] rows.tcl]

# A .mag left by an earlier run would be loaded and drawn over.
file delete -force transconductor.mag
load transconductor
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
set rows_x0   2.0
set row_space 3.0
set center_x  48.0      ;# pair rows under the middle of the MIM rows
set gate_pitch 1.5      ;# gate buses of different sections kept apart

# ---------------------------------------------------------------------------
# Settle switch band
# ---------------------------------------------------------------------------
set under {VGN VGP}
foreach side {N P} {
    foreach section {1 2 3 4} {lappend under S$side$section}
}
set half [row_half $pfet_lvt $settle_w $settle_l 1]
lassign [band wb 2.0 $half $under {SETTLEB}] wb_y wb_top
set x $rows_x0
foreach side {N P} {
    set plan {}
    foreach section {1 2 3 4} {lappend plan [list [list VG$side S$side$section] SETTLEB]}
    set x [draw_row wb SW$side $pfet_lvt $settle_w $settle_l 1 $x $wb_y $plan VG$side]
    set x [expr {$x + $row_space}]
}

# ---------------------------------------------------------------------------
# Pseudo-resistor band
# ---------------------------------------------------------------------------
# Each pseudo-resistor half has its own body, so the halves on the filter
# node side sit in wells of their own, spaced for the well rule.
set under {VGN VGP}
set over {}
foreach side {N P} {
    foreach section {1 2 3 4} {
        lappend under X$side$section S$side$section
        lappend over X$side$section
    }
}
set half [row_half $pfet $pseudo_w $pseudo_l 1]
lassign [band hb [expr {$wb_top + $row_gap + 1.0}] $half $under $over] hb_y hb_top
set x $rows_x0
foreach side {N P} {
    set plan {}
    foreach section {1 2 3 4} {lappend plan [list [list VG$side X$side$section] X$side$section]}
    set x [draw_row hb HV$side $pfet $pseudo_w $pseudo_l 1 $x $hb_y $plan VG$side]
    set x [expr {$x + $row_space}]
}
foreach side {N P} {
    foreach section {1 2 3 4} {
        set plan [list [list [list S$side$section X$side$section] X$side$section]]
        set x [draw_row hb HS$side$section $pfet $pseudo_w $pseudo_l 1 $x $hb_y $plan S$side$section]
        set x [expr {$x + $row_space}]
    }
}

# ---------------------------------------------------------------------------
# PMOS diode loads and SETTLE inverter
# ---------------------------------------------------------------------------
set half [row_half $pfet_lvt $diode_p_w $diode_p_l 1]
lassign [band db [expr {$hb_top + $row_gap + 1.0}] $half {VDD OUTP OUTN SETTLEB} {OUTP OUTN SETTLE}] db_y db_top
set plan {{{VDD VDD} {}} {{VDD OUTP} OUTP} {{VDD OUTN} OUTN} {{VDD VDD} {}}}
set x [draw_row db DP $pfet_lvt $diode_p_w $diode_p_l 1 $rows_x0 $db_y $plan VDD]
draw_row db IP $pfet $inv_w $inv_l 1 [expr {$x + $row_space}] $db_y {{{VDD SETTLEB} SETTLE}} VDD

# ---------------------------------------------------------------------------
# Sinks, NMOS diode loads and SETTLE inverter
# ---------------------------------------------------------------------------
# Two-finger units leave the second gate contact at the bottom, so every
# sink unit is one finger, A B B A A B B A between dummies.
set sink_finger [expr {double($sink_w) / $sink_nf}]
set half [row_half $nfet $sink_finger $sink_l 1]
lassign [band sb [expr {$db_top + $row_gap}] $half {VSS FP FN OUTP OUTN SETTLEB} {VGN OUTP OUTN SETTLE}] sb_y sb_top
set plan {{{VSS VSS} {}}}
foreach net {FP FN FN FP FP FN FN FP} {lappend plan [list [list VSS $net] VGN]}
lappend plan {{VSS VSS} {}}
set x [draw_row sb SK $nfet $sink_finger $sink_l 1 $rows_x0 $sb_y $plan VSS]
# The diodes have one finger each, so they sit side by side.
set plan {{{VSS VSS} {}} {{FP OUTP} OUTP} {{FN OUTN} OUTN} {{VSS VSS} {}}}
set x [draw_row sb DN $nfet_lvt $diode_n_w $diode_n_l 1 [expr {$x + $row_space}] $sb_y $plan VSS]
draw_row sb IN $nfet $inv_w $inv_l 1 [expr {$x + $row_space}] $sb_y {{{VSS SETTLEB} SETTLE}} VSS

# ---------------------------------------------------------------------------
# Filter resistor source buses
# ---------------------------------------------------------------------------
set level [expr {$sb_top + $row_gap}]
foreach side {N P} {
    foreach section {1 2 3 4} {
        bus rs/S$side$section $level
        set level [expr {$level + 0.6}]
    }
}
set rs_top [expr {$level - 0.6}]

# ---------------------------------------------------------------------------
# Pair rows
# ---------------------------------------------------------------------------
# Every unit keeps the schematic's finger width, because the models bin on
# it. The rows sit right under the coupling MIMs, PMOS on top, so each gate
# net is the MIM plate, a short spine and one bus. The PMOS halves sit as
# 2 3 1 4 4 1 3 2, which puts the outer columns' sections in the middle of
# the row; the one-finger NMOS pairs sit as 1 3 4 2, which still centres
# OUTP on OUTN.
set out_net {1 OUTP 2 OUTP 3 OUTN 4 OUTN}
set pair_p_half [expr {$pair_p_w / 2.0}]
set plan_n {}
set plan_p {}
foreach section {0 1 3 4 2 0} {
    if {$section == 0} {
        lappend plan_n {{VSS VSS} {}}
    } else {
        lappend plan_n [list [list VSS [dict get $out_net $section]] GN$section]
    }
}
foreach section {0 2 3 1 4 4 1 3 2 0} {
    if {$section == 0} {
        lappend plan_p {{VDD VDD} {}}
    } else {
        lappend plan_p [list [list VDD [dict get $out_net $section]] GP$section]
    }
}

# The filter resistors hang beside the pair rows with their gate ends level
# with the gate buses, so the lowest resistor sets the rows' height.
set segment_l [expr {double($filter_res_l) / $filter_segs}]
set res_filter [device sky130_fd_pr__res_high_po_0p35 w $res_w l $segment_l nx $filter_segs]
set res_load   [device sky130_fd_pr__res_high_po_0p35 w $res_w l $load_res_l nx 2]
set segment_pitch 0.83
lassign [half_size $res_filter] filter_half_w filter_half_h
lassign [half_size $res_load] load_half_w load_half_h
set res_drop 1.0        ;# resistor top under its lowest gate bus

set n_half [row_half $nfet_lvt $pair_n_w $pair_n_l 1]
set p_half [row_half $pfet_lvt $pair_p_half $pair_p_l 1]
set n_low  [expr {$rs_top + 1.5 + 2 * $filter_half_h + $res_drop}]
set nb_bottom [expr {$n_low - (0.6 * 2 + 1.4 + 2 * $n_half)}]
lassign [band nb $nb_bottom $n_half {VSS OUTP OUTN} {GN1 GN2 GN3 GN4} $gate_pitch] nb_y nb_top
lassign [band pb [expr {$nb_top + $row_gap + 1.0}] $p_half {VDD OUTP OUTN} {GP1 GP2 GP3 GP4} $gate_pitch] pb_y pb_top

set n_unit_w [expr {2 * [lindex [half_size [mos $nfet_lvt $pair_n_w $pair_n_l 1]] 0]}]
set p_unit_w [expr {2 * [lindex [half_size [mos $pfet_lvt $pair_p_half $pair_p_l 1]] 0]}]
set n_x0 [expr {$center_x - [llength $plan_n] * $n_unit_w / 2.0}]
set p_x0 [expr {$center_x - [llength $plan_p] * $p_unit_w / 2.0}]
draw_row nb PN $nfet_lvt $pair_n_w $pair_n_l 1 $n_x0 $nb_y $plan_n VSS
set p_x1 [draw_row pb PP $pfet_lvt $pair_p_half $pair_p_l 1 $p_x0 $pb_y $plan_p VDD]

# ---------------------------------------------------------------------------
# Filter resistors
# ---------------------------------------------------------------------------
# Each is a row of straight segments from the kit's generator joined end to
# end on metal1, so every segment keeps its drawn length and the match adds
# them up. The gate end is the top of the segment nearest the pair rows.
set pad_near [expr {$segment_l / 2.0 - 0.0525}]
set pad_far  [expr {$segment_l / 2.0 + 2.0525}]
set pad_mid  [expr {($pad_near + $pad_far) / 2.0}]
set res_gap  0.7
set res_y(N) [expr {[bus_y nb_o/GN1] - $res_drop - $filter_half_h}]
set res_y(P) [expr {[bus_y pb_o/GP1] - $res_drop - $filter_half_h}]

proc filter_resistor {net x gate_end} {
    global res_filter res_y filter_segs segment_pitch pad_near pad_far pad_mid
    set side [string index $net 1]
    set section [string index $net 2]
    set y $res_y($side)
    place $res_filter $x $y R$net
    set first [expr {$x - ($filter_segs - 1) / 2.0 * $segment_pitch}]
    set last  [expr {$first + ($filter_segs - 1) * $segment_pitch}]
    for {set segment 0} {$segment < $filter_segs - 1} {incr segment} {
        set sx [expr {$first + $segment * $segment_pitch}]
        set top [expr {($segment % 2 == 0) == ($gate_end eq "right")}]
        set sign [expr {$top ? 1 : -1}]
        rect metal1 [expr {$sx - 0.125}] [expr {$y + $sign * $pad_near}] \
                    [expr {$sx + $segment_pitch + 0.125}] [expr {$y + $sign * $pad_far}]
    }
    lassign [expr {$gate_end eq "right" ? [list $last $first] : [list $first $last]}] gate_x source_x
    drop [expr {$side eq "N" ? "nb_o" : "pb_o"}]/G$side$section $gate_x [expr {$y + $pad_mid}]
    drop rs/S$side$section $source_x [expr {$y - $pad_mid}]
}

set x [expr {$p_x0 - 1.5}]
foreach net {FP2 FN2 FP1 FN1} {
    set x [expr {$x - $filter_half_w}]
    filter_resistor $net $x right
    set x [expr {$x - $filter_half_w - $res_gap}]
}
set x [expr {$p_x1 + 1.5}]
foreach net {FP3 FN3 FP4 FN4} {
    set x [expr {$x + $filter_half_w}]
    filter_resistor $net $x left
    set x [expr {$x + $filter_half_w + $res_gap}]
}

# ---------------------------------------------------------------------------
# Coupling capacitors
# ---------------------------------------------------------------------------
# PMOS gate MIMs in the top row, NMOS gate MIMs under them shifted outwards
# on the left and right pairs of columns, so every PMOS gate spine drops in
# the gap on the side nearer the pair rows. The coupling MIMs are the metal4
# kind, whose bottom plate sits higher over the substrate: the section nodes
# are the top plates on metal5 and the gates the bottom plates, with nothing
# drawn under them.
set mim_n   [device sky130_fd_pr__cap_mim_m3_2 w $coupling_n l $coupling_n]
set mim_p   [device sky130_fd_pr__cap_mim_m3_2 w $coupling_p l $coupling_p]

# The generator's bottom plate contact, a metal5 strip on a via4 row, is
# erased with the plate beyond 0.4 um of the MIM, because the gate taps the
# plate on metal4 and the strip only adds substrate load and coupling to the
# next column's section node.
proc trim_coupling {cell side} {
    load $cell
    set edge [expr {$side / 2.0 - 1.345 + 0.4}]
    set half [expr {$side / 2.0 + 2.0}]
    box [um $edge] [um -$half] [um [expr {$half + 2.0}]] [um $half]
    erase metal4
    erase via4
    erase metal5
    save $cell
    load transconductor
    select top cell
    edit
}
trim_coupling $mim_n $coupling_n
trim_coupling $mim_p $coupling_p
set mim_f   [device sky130_fd_pr__cap_mim_m3_1 w $filter_cap l $filter_cap]
set mim_out [device sky130_fd_pr__cap_mim_m3_1 w $out_cap l $out_cap]

# bottom plate half sizes and the top plate centre offset of the generators
proc plate_half_x {side} {return [expr {$side / 2.0 + 0.93}]}
proc plate_half_y {side} {return [expr {$side / 2.0 + 0.2}]}
set top_offset -0.73
proc coupling_half_y {side} {return [expr {$side / 2.0 + 0.4}]}
set coupling_top_offset -1.345

set column_pitch 22.5
set n_shift      3.0
set p_spine_in   8.5
set n_tap_in     {6.0 4.0 4.0 6.0}
set tab_drop     0.7
set n_mim_y [expr {$pb_top + 2.5 + [coupling_half_y $coupling_n]}]
set p_mim_y [expr {$n_mim_y + [coupling_half_y $coupling_n] + 1.5 + [coupling_half_y $coupling_p]}]
set stub_top [expr {$p_mim_y + [coupling_half_y $coupling_p] + 2.0}]

# gate plate to its bus: a metal4 tab out of the plate, a via3 and a spine
proc gate_tap {x plate_edge key} {
    global tab_drop
    set tab_y [expr {$plate_edge - $tab_drop}]
    vwire metal4 $x [expr {$plate_edge + 0.2}] $tab_y 0.6
    via via3 $x $tab_y
    spine $x [list $key] [list $tab_y]
}

foreach section {1 2 3 4} {
    set px [expr {$center_x + ($section - 2.5) * $column_pitch}]
    set inward [expr {$section <= 2 ? 1 : -1}]
    set nx [expr {$px - $inward * $n_shift}]
    place $mim_p $px $p_mim_y CP$section
    place $mim_n $nx $n_mim_y CN$section

    # top plates joined on metal5, and a short stub up to the block edge
    vwire metal5 [expr {$nx + $coupling_top_offset}] $n_mim_y $p_mim_y 1.6
    vwire metal5 [expr {$px + $coupling_top_offset}] $p_mim_y $stub_top 1.6
    port_label C$section metal5 [expr {$px + $coupling_top_offset}] [expr {$stub_top - 0.2}]

    set p_x [expr {$px + $inward * $p_spine_in}]
    set n_x [expr {$nx + $inward * [lindex $n_tap_in [expr {$section - 1}]]}]
    gate_tap $p_x [expr {$p_mim_y - [coupling_half_y $coupling_p]}] pb_o/GP$section
    gate_tap $n_x [expr {$n_mim_y - [coupling_half_y $coupling_n]}] nb_o/GN$section
}

# ---------------------------------------------------------------------------
# Load resistor and pair row spines
# ---------------------------------------------------------------------------
# RL sits under the pair rows between the filter resistors, and the rows'
# supplies and outputs drop beside the NMOS row to the lower bands.
set spine_x(OUTP_pair) [expr {$n_x0 - 2.9}]
set spine_x(VSS_pair)  [expr {$n_x0 - 1.7}]
set spine_x(VDD_pair)  [expr {$n_x0 + [llength $plan_n] * $n_unit_w + 1.7}]
set spine_x(OUTN_pair) [expr {$n_x0 + [llength $plan_n] * $n_unit_w + 2.9}]

set load_near [expr {$load_res_l / 2.0 - 0.0525}]
set load_far  [expr {$load_res_l / 2.0 + 2.0525}]
set load_mid  [expr {($load_near + $load_far) / 2.0}]
set load_y [expr {$nb_bottom - 2.0 - $load_half_h}]
place $res_load $center_x $load_y RL
bus rl/OUTP [expr {$load_y - $load_mid - 1.2}]
bus rl/OUTN [expr {$load_y + $load_mid + 1.2}]
foreach sx [list [expr {$center_x - $segment_pitch / 2.0}] [expr {$center_x + $segment_pitch / 2.0}]] {
    drop rl/OUTP $sx [expr {$load_y - $load_mid}]
    drop rl/OUTN $sx [expr {$load_y + $load_mid}]
}

spine $spine_x(OUTP_pair) {pb_u/OUTP nb_u/OUTP rl/OUTP sb_u/OUTP sb_o/OUTP db_u/OUTP db_o/OUTP}
spine $spine_x(OUTN_pair) {pb_u/OUTN nb_u/OUTN rl/OUTN sb_u/OUTN sb_o/OUTN db_u/OUTN db_o/OUTN}
spine $spine_x(VSS_pair)  {nb_u/VSS sb_u/VSS}
spine $spine_x(VDD_pair)  {pb_u/VDD db_u/VDD}

# ---------------------------------------------------------------------------
# Right-hand column: output and filter node capacitors
# ---------------------------------------------------------------------------
set right_x0 [expr {$center_x + 2 * $column_pitch + 1.5}]
set spine_outp $right_x0
set spine_outn [expr {$right_x0 + 1.0}]
set spine_vss  [expr {$right_x0 + 2.0}]
set out_x [expr {$right_x0 + 4.5 + [plate_half_x $out_cap]}]

# filter node columns, one a side; the MIMs' top plates reach out to the left
set filter_y0 [expr {$sb_top + 3.0}]
set filter_pitch [expr {2 * [plate_half_y $filter_cap] + 1.5}]
set x [expr {$right_x0 + 4.5}]
foreach side {N P} {
    set spines {}
    foreach section {1 2 3 4} {
        lappend spines [list S$side$section $x]
        set x [expr {$x + 1.0}]
    }
    set fx [expr {$x + 0.8 + [plate_half_x $filter_cap]}]
    set y $filter_y0
    foreach entry $spines {
        lassign $entry net sx
        if {$filter_node_caps} {
            place $mim_f $fx $y CF$net
            hwire metal4 $y $sx [expr {$fx + $top_offset}] 0.6
            via via3 $sx $y
        }
        spine $sx [list hb_u/$net wb_u/$net rs/$net] [list $y]
        set top_y $y
        set y [expr {$y + $filter_pitch}]
    }
    spine $fx [list hb_u/VG$side wb_u/VG$side {*}[expr {$side eq "N" ? "sb_o/VGN" : ""}]] [list $top_y]
    set vg_x($side) $fx
    set vg_y($side) $top_y
    set x [expr {$fx + [plate_half_x $filter_cap] + 1.0}]
}

# output MIMs above the filter columns, bottom plates to VSS on the left
set out_y1 [expr {$top_y + [plate_half_y $filter_cap] + 2.0 + [plate_half_y $out_cap]}]
set out_y2 [expr {$out_y1 + 2 * [plate_half_y $out_cap] + 1.5}]
place $mim_out $out_x $out_y1 COUTP
place $mim_out $out_x $out_y2 COUTN
foreach y [list $out_y1 $out_y2] {
    hwire metal3 [expr {$y - 4.0}] $spine_vss [expr {$out_x - [plate_half_x $out_cap] + 0.3}] 0.8
}
hwire metal4 [expr {$out_y1 + 3.0}] $spine_outp [expr {$out_x + $top_offset}] 0.6
via via3 $spine_outp [expr {$out_y1 + 3.0}]
hwire metal4 [expr {$out_y2 + 3.0}] $spine_outn [expr {$out_x + $top_offset}] 0.6
via via3 $spine_outn [expr {$out_y2 + 3.0}]

spine $spine_outp {sb_u/OUTP} [list [expr {$out_y1 + 3.0}]]
spine $spine_outn {sb_u/OUTN} [list [expr {$out_y2 + 3.0}]]
spine $spine_vss  {sb_u/VSS} [list [expr {$out_y2 - 4.0}]]

# ---------------------------------------------------------------------------
# Local spines of the lower bands
# ---------------------------------------------------------------------------
set x [expr {$spine_x(OUTN_pair) + 3.0}]
foreach entry {
    {SETTLE   {sb_o/SETTLE db_o/SETTLE}}
    {SETTLEB  {sb_u/SETTLEB db_u/SETTLEB wb_o/SETTLEB}}
    {XN1 {hb_u/XN1 hb_o/XN1}} {XN2 {hb_u/XN2 hb_o/XN2}}
    {XN3 {hb_u/XN3 hb_o/XN3}} {XN4 {hb_u/XN4 hb_o/XN4}}
    {XP1 {hb_u/XP1 hb_o/XP1}} {XP2 {hb_u/XP2 hb_o/XP2}}
    {XP3 {hb_u/XP3 hb_o/XP3}} {XP4 {hb_u/XP4 hb_o/XP4}}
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
        puts "transconductor bus $key has [llength $xs] contact"
        continue
    }
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
}

foreach cut $cuts {paint_cut {*}$cut}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
port_label VDD    metal2 $p_x0 [bus_y pb_u/VDD]
port_label VSS    metal2 $n_x0 [bus_y nb_u/VSS]
port_label VGN    metal3 $vg_x(N) [expr {$vg_y(N) - 3.0}]
port_label VGP    metal3 $vg_x(P) [expr {$vg_y(P) - 3.0}]
port_label SETTLE metal3 $spine_x(SETTLE) [bus_y sb_o/SETTLE]
port_label OUTP   metal3 $spine_outp [bus_y sb_u/OUTP]
port_label OUTN   metal3 $spine_outn [bus_y sb_u/OUTN]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "transconductor bbox [box values]"
drc check
drc catchup
puts "transconductor drc [llength [drc listall why]]"
writeall force
gds write transconductor.gds
quit -noprompt
