# ---------------------------------------------------------------------------
# mixer_core.tcl   Mixer core layout from the kit's generators
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/mixer_core.tcl OUT_DIR

# ---------------------------------------------------------------------------
# Device sizes (as in xschem/mixer_core.sch)
# ---------------------------------------------------------------------------
set rf_w        80      ;# RF nfet_01v8_lvt, total width
set rf_l        0.18
set rf_nf       16
set load_w      60      ;# pfet_01v8_lvt triode load
set load_l      0.35
set load_nf     12
set units       2       ;# each device split in two halves, ABCD DCBA
set rf_cap      22      ;# side of each MIM; the RF coupling uses two in parallel
set lo_cap      22
set filter_cap  22
set res_w       0.35
set bias_res_l  20
set sense_res_l 48

set draw_procs [file normalize [file join [file dirname [info script]] draw.tcl]]
set out_dir [lindex $argv end]
if {![file isdirectory $out_dir]} {set out_dir build/layout}
file mkdir $out_dir
cd $out_dir

set port_order {VDD VSS RFP RFN LOA LOB VBN VBP C1 C2 C3 C4 SECM}
source $draw_procs

load mixer_core
select top cell
edit

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
set rf_finger   [expr {double($rf_w) / $rf_nf}]
set rf_unit_nf  [expr {$rf_nf / $units}]
set load_finger [expr {double($load_w) / $load_nf}]
set load_unit_nf [expr {$load_nf / $units}]

set nfet  sky130_fd_pr__nfet_01v8_lvt
set pfet  sky130_fd_pr__pfet_01v8_lvt
set rf_args   [list w $rf_finger l $rf_l nf $rf_unit_nf guard 1]
set load_args [list w $load_finger l $load_l nf $load_unit_nf guard 1]

set n_unit  [device $nfet {*}$rf_args]
set n_left  [device $nfet {*}$rf_args viagl 100]
set n_right [device $nfet {*}$rf_args viagr 100]
set p_unit  [device $pfet {*}$load_args]
set p_left  [device $pfet {*}$load_args viagl 100]
set p_right [device $pfet {*}$load_args viagr 100]

set mim_rf     [device sky130_fd_pr__cap_mim_m3_1 w $rf_cap l $rf_cap]
set mim_lo     [device sky130_fd_pr__cap_mim_m3_1 w $lo_cap l $lo_cap]
set mim_filter [device sky130_fd_pr__cap_mim_m3_1 w $filter_cap l $filter_cap]
set res_bias   [device sky130_fd_pr__res_high_po_0p35 w $res_w l $bias_res_l]
set res_sense  [device sky130_fd_pr__res_high_po_0p35 w $res_w l $sense_res_l]

# The generator's unit is 1.14 um wider than its fingers (ring and end
# contacts), which gives the finger pitch it used.
lassign [half_size $n_unit] n_half_w n_half_h
lassign [half_size $p_unit] p_half_w p_half_h
set n_pitch [expr {(2 * $n_half_w - 1.14) / $rf_unit_nf}]
set p_pitch [expr {(2 * $p_half_w - 1.14) / $load_unit_nf}]

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# MIM columns on the left, PMOS row over NMOS row on the right, resistors
# under the NMOS row
set mim_x_a   12.5
set mim_x_b   38.5
set mim_row   {86.0 61.5 37.0 12.5}
set center_x  82.0
set p_row_y   86.0
set n_row_y   75.5

# unit order, 0 a dummy: ABCD DCBA
set order {0 1 2 3 4 4 3 2 1 0}
set count [llength $order]

# section tracks inside each row, rail in the middle
set track [dict create 1 1.6 2 0.8 0 0.0 3 -0.8 4 -1.6]

# gate buses: RF gates above and below the NMOS row, LO gates under the PMOS row
set rf_gate  {1 GRP 2 GRN 3 GRP 4 GRN}
set lo_gate  {1 GLA 2 GLB 3 GLB 4 GLA}
set bus_y [dict create \
    GRP_top [expr {$n_row_y + 4.1}] GRN_top [expr {$n_row_y + 4.9}] \
    GRP_bot [expr {$n_row_y - 4.1}] GRN_bot [expr {$n_row_y - 4.9}] \
    GLA     [expr {$p_row_y - 4.1}] GLB     [expr {$p_row_y - 4.9}]]

proc n_x {index} {
    global center_x n_half_w
    return [expr {$center_x + ($index - 4.5) * 2 * $n_half_w}]
}
proc p_x {index} {
    global center_x p_half_w
    return [expr {$center_x + ($index - 4.5) * 2 * $p_half_w}]
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
set bus_span [dict create]
proc reach {net x} {
    global bus_span
    if {[dict exists $bus_span $net]} {
        lassign [dict get $bus_span $net] low high
        dict set bus_span $net [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
    } else {
        dict set bus_span $net [list $x $x]
    }
}

proc draw_row {kind row_y half_w half_h pitch unit_nf finger} {
    global order count track rf_gate lo_gate bus_y
    global n_unit n_left n_right p_unit p_left p_right

    set bar_in  [expr {$finger / 2.0 + 0.16}]
    set bar_out [expr {$finger / 2.0 + 0.435}]
    set gate_end [expr {($unit_nf / 2.0 - 0.5) * $pitch + 0.16}]

    for {set index 0} {$index < $count} {incr index} {
        set section [lindex $order $index]
        if {$kind eq "n"} {
            set x [n_x $index]
            set cell [expr {$index == 0 ? $n_left : ($index == $count - 1 ? $n_right : $n_unit)}]
            set name MN[expr {$section == 0 ? "D$index" : "${section}_$index"}]
        } else {
            set x [p_x $index]
            set cell [expr {$index == 0 ? $p_left : ($index == $count - 1 ? $p_right : $p_unit)}]
            set name MP[expr {$section == 0 ? "D$index" : "${section}_$index"}]
        }
        place $cell $x $row_y $name

        # sources on the rail, drains on the section track
        for {set stripe 0} {$stripe <= $unit_nf} {incr stripe} {
            set stripe_x [expr {$x + ($stripe - $unit_nf / 2.0) * $pitch}]
            set net [expr {($stripe % 2 == 0 || $section == 0) ? 0 : $section}]
            via via1 $stripe_x [expr {$row_y + [dict get $track $net]}]
        }

        # gate bars over the poly contacts
        foreach side {1 -1} {
            set y1 [expr {$row_y + $side * $bar_in}]
            set y2 [expr {$row_y + $side * $bar_out}]
            if {$section == 0} {
                # dummy gate to the tied ring
                set ring_x [expr {$index == 0 ? $x - $half_w : $x + $half_w}]
                rect metal1 [expr {min($ring_x, $x - $gate_end)}] $y1 [expr {max($ring_x, $x + $gate_end)}] $y2
                continue
            }
            rect metal1 [expr {$x - $gate_end}] $y1 [expr {$x + $gate_end}] $y2
            if {$kind eq "p" && $side > 0} {
                # top contacts only close the metal1 area rule; the poly joins them
                continue
            }
            if {$kind eq "n"} {
                set net [dict get $rf_gate $section]
                set bus [dict get $bus_y ${net}_[expr {$side > 0 ? "top" : "bot"}]]
                reach ${net}_[expr {$side > 0 ? "top" : "bot"}] $x
            } else {
                set net [dict get $lo_gate $section]
                set bus [dict get $bus_y $net]
                reach $net $x
            }
            vwire metal1 $x $y2 $bus 0.3
            via via1 $x $bus
        }
    }

    # ring ties at both ends of the rail
    set left  [expr {($kind eq "n" ? [n_x 0] : [p_x 0]) - $half_w}]
    set right [expr {($kind eq "n" ? [n_x [expr {$count - 1}]] : [p_x [expr {$count - 1}]]) + $half_w}]
    via via1 $left $row_y
    via via1 $right $row_y
    return [list $left $right]
}

lassign [draw_row n $n_row_y $n_half_w $n_half_h $n_pitch $rf_unit_nf $rf_finger] n_left_x n_right_x
lassign [draw_row p $p_row_y $p_half_w $p_half_h $p_pitch $load_unit_nf $load_finger] p_left_x p_right_x

# rails
set vss_x [expr {$n_right_x + 0.67}]
hwire metal2 $n_row_y [expr {$n_left_x - 0.05}] [expr {$vss_x + 0.05}]
hwire metal2 $p_row_y [expr {$p_left_x - 0.05}] [expr {$p_right_x + 0.05}]

# section tracks, each only as long as its own units
foreach section {1 2 3 4} {
    set last [expr {$count - 1 - $section}]
    set dy [dict get $track $section]
    hwire metal2 [expr {$n_row_y + $dy}] [expr {[n_x $section] - $n_half_w}] [expr {[n_x $last] + $n_half_w}]
    hwire metal2 [expr {$p_row_y + $dy}] [expr {[p_x $section] - $p_half_w}] [expr {[p_x $last] + $p_half_w}]
}

# RF gate joints: top and bottom buses meet outside the row ends
set grp_joint [expr {$n_left_x - 1.47}]
set grn_joint [expr {$n_right_x + 1.47}]
reach GRP_top $grp_joint
reach GRP_bot $grp_joint
reach GRN_top $grn_joint
reach GRN_bot $grn_joint
vwire metal1 $grp_joint [dict get $bus_y GRP_bot] [dict get $bus_y GRP_top] 0.3
via via1 $grp_joint [dict get $bus_y GRP_bot]
via via1 $grp_joint [dict get $bus_y GRP_top]
vwire metal1 $grn_joint [dict get $bus_y GRN_bot] [dict get $bus_y GRN_top] 0.3
via via1 $grn_joint [dict get $bus_y GRN_bot]
via via1 $grn_joint [dict get $bus_y GRN_top]

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# sense resistors under their own section's units, bias resistors to the right
# A via2 stacked over a pad's via1 breaks the via1 width rule, so each pad
# steps half a unit along metal2 before it climbs.
set res_top   [expr {$n_row_y - 6.2}]
set pad_inset 1.6475
set jog       1.53
proc res_pads {cell x instance} {
    global res_top pad_inset
    lassign [half_size $cell] half_w half_h
    set y [expr {$res_top - $half_h}]
    place $cell $x $y $instance
    return [list [expr {$y + $half_h - $pad_inset}] [expr {$y - $half_h + $pad_inset}]]
}

foreach section {1 2 3 4} {
    set x [n_x $section]
    lassign [res_pads $res_sense $x R[expr {$section + 4}]] top bottom
    set sense_top($section) $top
    set sense_bottom $bottom
    via via1 $x $top
    hwire metal2 $top $x [expr {$x + $jog}]
    via via2 [expr {$x + $jog}] $top
    via via1 $x $bottom
}

set bias_x {}
foreach index {1 2 3 4} net {GRP GRN GLA GLB} {
    set x [expr {$center_x + 3.06 * $index}]
    lappend bias_x $x
    lassign [res_pads $res_bias $x R$index] top bottom
    set bias_bottom $bottom
    via via1 $x $bottom
    if {$index <= 2} {
        # RF gate resistors reach their bottom bus on metal1
        set bus [dict get $bus_y ${net}_bot]
        reach ${net}_bot $x
        vwire metal1 $x $top $bus 0.26
        via via1 $x $bus
    } else {
        # LO gate resistors climb to their bus on metal3
        set bus [dict get $bus_y $net]
        set up_x [expr {$x + $jog}]
        reach $net $up_x
        via via1 $x $top
        hwire metal2 $top $x $up_x
        via via2 $up_x $top
        vwire metal3 $up_x $top $bus 0.4
        via via2 $up_x $bus
    }
}

# bias and sense buses
lassign $bias_x r1_x r2_x r3_x r4_x
hwire metal2 $bias_bottom [expr {$r1_x - 0.3}] [expr {$r2_x + 0.3}]
hwire metal2 $bias_bottom [expr {$r3_x - 0.3}] [expr {$r4_x + 0.3}]
set secm_x 52.2
hwire metal2 $sense_bottom [expr {$secm_x - 0.2}] [expr {[n_x 4] + 0.3}]

# ---------------------------------------------------------------------------
# Section nodes
# ---------------------------------------------------------------------------
foreach section {1 2 3 4} {
    set x [expr {[n_x $section] + $jog}]
    set dy [dict get $track $section]
    via via2 $x [expr {$n_row_y + $dy}]
    via via2 $x [expr {$p_row_y + $dy}]
    vwire metal3 $x $sense_top($section) [expr {$p_row_y + $dy}] 0.4
}

# ---------------------------------------------------------------------------
# Coupling and filter capacitors
# ---------------------------------------------------------------------------
lassign $mim_row row_lo row_rfp row_rfn row_filter
place $mim_lo     $mim_x_a $row_lo     C3
place $mim_lo     $mim_x_b $row_lo     C4
place $mim_rf     $mim_x_a $row_rfp    C1A
place $mim_rf     $mim_x_b $row_rfp    C1B
place $mim_rf     $mim_x_a $row_rfn    C2A
place $mim_rf     $mim_x_b $row_rfn    C2B
place $mim_filter $mim_x_b $row_filter C13

set plate_half [expr {$rf_cap / 2.0 + 0.93}]
set plate_half_y [expr {$rf_cap / 2.0 + 0.2}]
set top_half   [expr {$rf_cap / 2.0 - 0.2}]
set plate_edge [expr {$mim_x_b + $plate_half}]

# RF pairs: bottom plates joined on metal3, top plates over the top on metal4
foreach row [list $row_rfp $row_rfn] {
    rect metal3 [expr {$mim_x_a + $plate_half - 0.1}] [expr {$row - 8}] \
                [expr {$mim_x_b - $plate_half + 0.1}] [expr {$row + 8}]
    set bridge [expr {$row + $top_half + 1.2}]
    vwire metal4 $mim_x_a [expr {$row + $top_half - 0.5}] $bridge 0.6
    vwire metal4 $mim_x_b [expr {$row + $top_half - 0.5}] $bridge 0.6
    hwire metal4 $bridge $mim_x_a $mim_x_b 0.6
}

# GRP from its pair's plate edge onto the lower RF bus
set grp_bus [dict get $bus_y GRP_bot]
hwire metal3 $grp_bus [expr {$plate_edge - 0.2}] 56.0 0.4
via via2 56.0 $grp_bus
reach GRP_bot 56.0

# GRN along metal2 up to its lower bus
set grn_bus [dict get $bus_y GRN_bot]
hwire metal3 $row_rfn [expr {$plate_edge - 0.2}] 53.2 0.4
via via2 53.2 $row_rfn
vwire metal2 53.2 $row_rfn $grn_bus
reach GRN_bot 53.2

# GLB from the right LO plate, GLA over the top of the MIM columns
set glb_bus [dict get $bus_y GLB]
hwire metal3 $glb_bus [expr {$plate_edge - 0.2}] 56.0 0.4
via via2 56.0 $glb_bus
reach GLB 56.0
set gla_bus [dict get $bus_y GLA]
set over [expr {$row_lo + $plate_half_y + 1.4}]
vwire metal3 $mim_x_a [expr {$row_lo + $plate_half_y - 0.5}] $over 0.4
hwire metal3 $over $mim_x_a 54.0 0.4
vwire metal3 54.0 $over $gla_bus 0.4
via via2 54.0 $gla_bus
reach GLA 54.0

# SECM from the filter top plate, under the MIM column, up to the sense bus
set under [expr {$row_filter - $plate_half_y - 0.6}]
vwire metal4 [expr {$mim_x_b + 6.0}] [expr {$row_filter - $top_half + 0.5}] $under 0.6
hwire metal4 $under [expr {$mim_x_b + 6.0}] $secm_x 0.6
via via3 $secm_x $under
vwire metal3 $secm_x $under $sense_bottom 0.4
via via2 $secm_x $sense_bottom

# VSS: filter bottom plate (its metal4 strap) across to the NMOS rail
set strap_x [expr {$mim_x_b + 11.67}]
set vss_y [expr {$row_filter - 3.5}]
hwire metal4 $vss_y [expr {$strap_x - 0.1}] $vss_x 0.6
via via3 $vss_x $vss_y
vwire metal3 $vss_x $vss_y $n_row_y 0.4
via via2 $vss_x $n_row_y

# ---------------------------------------------------------------------------
# Gate buses
# ---------------------------------------------------------------------------
dict for {key span} $bus_span {
    lassign $span low high
    hwire metal2 [dict get $bus_y $key] [expr {$low - 0.05}] [expr {$high + 0.05}]
}

foreach cut $cuts {paint_cut {*}$cut}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
port_label VDD  metal2 $center_x $p_row_y
port_label VSS  metal2 $center_x $n_row_y
port_label RFP  metal4 $mim_x_a $row_rfp
port_label RFN  metal4 $mim_x_a $row_rfn
port_label LOA  metal4 $mim_x_a $row_lo
port_label LOB  metal4 $mim_x_b $row_lo
port_label VBN  metal2 [expr {($r1_x + $r2_x) / 2}] $bias_bottom
port_label VBP  metal2 [expr {($r3_x + $r4_x) / 2}] $bias_bottom
foreach section {1 2 3 4} {
    port_label C$section metal3 [expr {[n_x $section] + $jog}] [expr {$n_row_y - 5.5}]
}
port_label SECM metal2 [expr {$secm_x + 2.0}] $sense_bottom

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "mixer_core bbox [box values]"
drc check
drc catchup
puts "mixer_core drc [llength [drc listall why]]"
writeall force
gds write mixer_core.gds
quit -noprompt
