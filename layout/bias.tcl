# ---------------------------------------------------------------------------
# bias.tcl   Bias block layout from the kit's generators
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/bias.tcl OUT_DIR

set draw_procs [file normalize [file join [file dirname [info script]] draw.tcl]]
set out_dir [lindex $argv end]
if {![file isdirectory $out_dir]} {set out_dir build/layout}
file mkdir $out_dir
cd $out_dir

set port_order {VDD VSS EN SECM VBN VBP VGN VGP VBF VBG SETTLE}
set top_cell bias
source $draw_procs
source [file join [file dirname $draw_procs] rows.tcl]

# A .mag left by an earlier run would be loaded and drawn over.
file delete -force bias.mag
load bias
select top cell
edit

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
set bus_pitch 0.5

set kinds {
    nlvt sky130_fd_pr__nfet_01v8_lvt
    plvt sky130_fd_pr__pfet_01v8_lvt
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
}

# A group is {name kind w l plan}. The groups of a band sit left to right,
# row_space apart, centred on one line.
set row_space 1.5
set band_gap  2.0
proc draw_band {name bottom x0 under over groups} {
    global kinds row_space bus_pitch
    set half 0
    foreach group $groups {
        lassign $group - kind w l
        set cell [mos [dict get $kinds $kind] $w $l 1 viagl 100]
        set half [expr {max($half, [lindex [half_size $cell] 1])}]
    }
    lassign [band $name $bottom $half $under $over $bus_pitch $bus_pitch] row_y top

    set x $x0
    foreach group $groups {
        lassign $group group_name kind w l plan
        set body [expr {[string index $kind 0] eq "n" ? "VSS" : "VDD"}]
        set x [draw_row $name $group_name [dict get $kinds $kind] $w $l 1 $x $row_y $plan $body]
        set x [expr {$x + $row_space}]
    }
    # The PMOS groups of a band share one VDD well, because separate wells
    # of different heights would need 1.27 um between them.
    if {$body eq "VDD"} {
        rect nwell $x0 [expr {$row_y - $half - 0.2}] [expr {$x - $row_space}] [expr {$row_y + $half + 0.2}]
    }
    return $top
}

# plan helpers: one-finger units of one device, and one multi-finger unit
proc units {count source drain gate} {
    set plan {}
    for {set index 0} {$index < $count} {incr index} {lappend plan [list [list $source $drain] $gate]}
    return $plan
}
proc fingers {count source drain gate} {
    set nets $source
    for {set index 0} {$index < $count} {incr index} {
        lappend nets [expr {$index % 2 == 0 ? $drain : $source}]
    }
    return [list $nets $gate $count]
}
set dummy_n {{VSS VSS} {}}
set dummy_p {{VDD VDD} {}}

set x0 2.0

# ---------------------------------------------------------------------------
# Reference band
# ---------------------------------------------------------------------------
# MN1 (two fingers) and MN2 (sixteen) form the K = 8 pair, placed in
# common centroid with the nref copies MN6 and MS3 around them.
set reference [list $dummy_n \
    [fingers 2 sfoot kick nref] [fingers 4 foot6 pbias nref] \
    [fingers 4 rsrc pref nref] [fingers 4 rsrc pref nref] \
    {{foot1 nref} nref} {{foot1 nref} nref} \
    [fingers 4 rsrc pref nref] [fingers 4 rsrc pref nref] \
    [fingers 4 foot6 pbias nref] [fingers 2 sfoot kick nref] $dummy_n]
set top [draw_band rb 2.0 $x0 \
    {VSS {pref vssa} rsrc amp_tail foot1 VGP nref sref_foot foot6 nbias pbias ref_d sfoot foot2 kick} \
    {nref en_i nbias} \
    [list \
        [list REF nlvt 10 1 $reference] \
        [list SNK nlvt 8 1 [list {{vssa sref_foot} nbias} {{vssa amp_tail} nbias} {{vssa nbias} nbias}]] \
        [list SGP nlvt 10.75 1 [list [fingers 4 vssa VGP nbias]]] \
        [list FT nfet 10 0.15 {{{VSS vssa} en_i} {{VSS foot6} en_i}}] \
        [list FR nfet 4 0.15 {{{nref ref_d} en_i}}] \
        [list FF nfet 2 0.15 {{{VSS foot1} en_i} {{VSS foot2} en_i}}] \
        [list FS nfet 1 0.15 {{{VSS sfoot} en_i}}]]]

# ---------------------------------------------------------------------------
# Reference PMOS band
# ---------------------------------------------------------------------------
# MP3 and MP4 interleave as A B B A inside the two halves of MP5. The pbias
# sources stand side by side in one orientation.
set mirror [list $dummy_p [fingers 4 VDD nb_d pref] \
    {{VDD ref_d} pref} {{VDD pref} pref} {{VDD pref} pref} {{VDD ref_d} pref} \
    [fingers 4 VDD nb_d pref] $dummy_p]
set top [draw_band pb [expr {$top + $band_gap + 1.0}] $x0 \
    {VDD vdda {nb_d VGP} {ref_d pbias} {pref VBN} {trip_s VGN} {hold_src VBF} VBG} \
    {pref pbias enb VGP} \
    [list \
        [list MIR plvt 10 1 $mirror] \
        [list TRP plvt 1 5 {{{VDD trip_s} pref}}] \
        [list HLD plvt 1 1.5 {{{VDD hold_src} pref}}] \
        [list SP6 plvt 8 0.5 {{{vdda pbias} pbias}}] \
        [list SBN plvt 8.5 0.5 {{{vdda VBN} pbias}}] \
        [list SGN plvt 10.333 0.5 [list [fingers 3 vdda VGN pbias]]] \
        [list SBF plvt 9 0.5 [list [fingers 4 vdda VBF pbias]]] \
        [list SBG plvt 9.8 0.5 [list [fingers 6 vdda VBG pbias]]] \
        [list HDR pfet 10 0.25 [units 10 VDD vdda enb]] \
        [list DGP plvt 4.5 0.35 {{{VDD VGP} VGP}}]]]

# ---------------------------------------------------------------------------
# Load loop and window NMOS band
# ---------------------------------------------------------------------------
set top [draw_band ab [expr {$top + $band_gap}] $x0 \
    {VSS {amp_tail sref_top} amp_left amp_right vssa win_tail amp_sink window_high VBP window_low {win_left sref_foot} win_right} \
    {SECM sref amp_sink nbias sref_top} \
    [list \
        [list LIN nlvt 2 8 {{{amp_tail amp_left} SECM} {{amp_tail amp_right} sref} {{amp_tail amp_right} sref} {{amp_tail amp_left} SECM}}] \
        [list LSK nlvt 4 2 [list [fingers 2 vssa amp_sink amp_sink] [fingers 2 vssa VBP amp_sink] \
                                  [fingers 2 vssa VBP amp_sink] [fingers 2 vssa amp_sink amp_sink]]] \
        [list WIN nlvt 4 2 {{{win_tail win_left} SECM} {{win_tail win_right} sref}}] \
        [list WSK nlvt 1 2 [list [fingers 2 vssa win_tail nbias] {{vssa window_high} nbias} {{vssa window_low} nbias}]] \
        [list SRD nlvt 4 1 {{{sref_foot sref_top} sref_top}}]]]

# ---------------------------------------------------------------------------
# Load loop and window PMOS band
# ---------------------------------------------------------------------------
# The amplifier mirrors in common centroid, MLP1 beside MLPO and MLP2
# beside MLP3.
set top [draw_band mb [expr {$top + $band_gap + 1.0}] $x0 \
    {VDD amp_left VBP amp_right amp_sink win_left win_right high_src low_src} \
    {amp_left amp_right win_left win_right} \
    [list \
        [list LMR plvt 2 4 {{{VDD amp_left} amp_left} {{VDD VBP} amp_left} {{VDD amp_right} amp_right} {{VDD amp_sink} amp_right}
                            {{VDD amp_sink} amp_right} {{VDD amp_right} amp_right} {{VDD VBP} amp_left} {{VDD amp_left} amp_left}}] \
        [list WMR plvt 1 4 [list [fingers 4 VDD high_src win_left] [fingers 2 VDD win_left win_left] \
                                 [fingers 2 VDD win_right win_right] [fingers 4 VDD low_src win_right]]]]]

# ---------------------------------------------------------------------------
# Logic and replica NMOS band
# ---------------------------------------------------------------------------
set logic_n {
    {{VSS enb} EN} {{VSS en_i} enb} {{VSS nref} enb} {{VSS nbias} enb}
    {{VSS VBN} enb} {{VSS VGN} enb} {{VSS VBF} enb} {{VSS VBG} enb}
    {{VSS amp_sink} enb} {{VSS slope} enb} {{VSS trip} kick} {{VSS window_high} enb}
    {{VSS window_low} enb} {{busy nand_1} trip} {{nand_1 nand_2} window_high} {{nand_2 VSS} window_low}
    {{VSS hold} busy} {{VSS settle_n} hold} {{VSS settle_n} enb} {{VSS settle_b} settle_n}
}
set top_nb [draw_band nb [expr {$top + $band_gap}] $x0 \
    {VSS enb en_i nref nbias VBN VGN VBF VBG amp_sink slope trip window_high window_low busy nand_1 nand_2 hold settle_n settle_b SETTLE vgsrc sfoot pref} \
    {EN enb kick trip window_high window_low busy hold settle_n settle_b VBN VGN VBF VBG slope} \
    [list \
        [list LGN nfet 0.42 0.15 $logic_n] \
        [list DRV nfet 1 0.15 {{{VSS SETTLE} settle_b}}] \
        [list RBN nlvt 1 0.18 {{{VSS VBN} VBN}}] \
        [list RGN nlvt 1.25 0.25 {{{VSS VGN} VGN}}] \
        [list RBF nlvt 2.5 2 {{{VSS VBF} VBF}}] \
        [list RBG nlvt 5 0.5 [list [fingers 2 vgsrc VBG VBG]]] \
        [list SLP nlvt 1 1 [list {{VSS slope} slope} [fingers 16 VSS trip slope]]] \
        [list KCK nlvt 0.42 4 {{{sfoot pref} kick}}] \
        [list HLK nlvt 0.42 20 {{{VSS nref} kick}}]]]

# ---------------------------------------------------------------------------
# Logic PMOS band
# ---------------------------------------------------------------------------
set logic_p {
    {{VDD pref} en_i} {{VDD pbias} en_i} {{VDD amp_left} en_i} {{VDD amp_right} en_i}
    {{VDD VBP} en_i} {{VDD VGP} en_i} {{trip_s trip} enb} {{high_src window_high} enb}
    {{low_src window_low} enb} {{VDD win_left} en_i} {{VDD win_right} en_i} {{VDD busy} trip}
    {{VDD busy} window_high} {{VDD busy} window_low} {{hold_src hold} enb}
}
set logic_wide {
    {{VDD enb} EN} {{VDD en_i} enb} {{VDD nor_m} enb} {{nor_m settle_n} hold} {{VDD settle_b} settle_n}
}
set top [draw_band lb [expr {$top_nb + $band_gap + 1.0}] $x0 \
    {VDD pref pbias amp_left amp_right VBP VGP trip_s trip high_src window_high low_src window_low win_left win_right busy hold_src hold enb en_i nor_m settle_n settle_b SETTLE nbias nb_d kick} \
    {en_i enb trip window_high window_low EN hold settle_n settle_b VSS} \
    [list \
        [list LGP pfet 0.42 0.25 $logic_p] \
        [list LGW pfet 0.84 0.25 $logic_wide] \
        [list SWP pfet 2 0.25 {{{VDD SETTLE} settle_b} {{nb_d nbias} enb}}] \
        [list KUP plvt 0.42 16 {{{VDD kick} VSS}}]]]

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# Each resistor is a row of straight segments from the kit's generator,
# joined end to end on metal1 so that the match adds them up. An even count
# puts both ends at the bottom, where they drop to the resistor buses. The
# RSTAP chain is one row of twenty, tapped for SREF half way.
set res_w       0.35
set res_pitch   0.83
set res_gap     1.5
set resistors {
    {RSTAP 15   20 {0 sref_top 10 sref 20 sref_foot}}
    {RREF  12    6 {0 rsrc 6 foot2}}
    {RSREF 7.5   2 {0 sref_top 2 VDD}}
    {RBG   5.25  2 {0 VSS 2 vgsrc}}
}
set chold_x [expr {$x0 + 62.5 + 4.43}]
lassign [band rs [expr {$top_nb + $band_gap}] 0 {rsrc foot2 sref_top sref sref_foot VDD vgsrc VSS} {} $bus_pitch $bus_pitch] res_bottom
set x [expr {$chold_x + 4.43 + $res_gap}]
foreach entry $resistors {
    lassign $entry name segment_l count taps
    set cell [device sky130_fd_pr__res_high_po_0p35 w $res_w l $segment_l nx $count]
    lassign [half_size $cell] half_w half_h
    set x [expr {$x + $half_w}]
    set y [expr {$res_bottom + $half_h}]
    place $cell $x $y $name
    set near [expr {$segment_l / 2.0 - 0.055}]
    set far  [expr {$segment_l / 2.0 + 2.05}]
    set first [expr {$x - ($count - 1) / 2.0 * $res_pitch}]
    for {set segment 0} {$segment < $count - 1} {incr segment} {
        set sx [expr {$first + $segment * $res_pitch}]
        set sign [expr {$segment % 2 == 0 ? 1 : -1}]
        rect metal1 [expr {$sx - 0.125}] [expr {$y + $sign * $near}] \
                    [expr {$sx + $res_pitch + 0.125}] [expr {$y + $sign * $far}]
    }
    # a tap between two segments is on the joint of their bottom ends
    foreach {end net} $taps {
        set tap_x [expr {$first + min(max($end - 0.5, 0), $count - 1) * $res_pitch}]
        drop rs_u/$net $tap_x [expr {$y - $segment_l / 2.0 - 1.0}]
    }
    set x [expr {$x + $half_w + $res_gap}]
}
set res_x1 [expr {$x - $res_gap}]

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
# CSLOPE is two plates in a column right of the lower bands, slope on the
# bottom plates and VDD on the top plates. CHOLD sits left of the resistors.
set mim_slope [device sky130_fd_pr__cap_mim_m3_1 w 22.6 l 22.6]
set mim_hold  [device sky130_fd_pr__cap_mim_m3_1 w 7 l 7]
set top_offset -0.73
set slope_half_x [expr {22.6 / 2.0 + 0.93}]
set slope_half_y [expr {22.6 / 2.0 + 0.2}]
set slope_x  [expr {$x0 + 91.0 + $slope_half_x}]
set slope_y1 [expr {2.0 + $slope_half_y}]
set slope_y2 [expr {$slope_y1 + 2 * $slope_half_y + 2.0}]
place $mim_slope $slope_x $slope_y1 CSLOPE1
place $mim_slope $slope_x $slope_y2 CSLOPE2
rect metal3 [expr {$slope_x - $slope_half_x}] [expr {$slope_y1 + $slope_half_y - 0.1}] \
            [expr {$slope_x + $slope_half_x}] [expr {$slope_y2 - $slope_half_y + 0.1}]
vwire metal4 [expr {$slope_x + $top_offset}] $slope_y1 $slope_y2 2.0
set slope_vdd_x [expr {$slope_x - $slope_half_x - 2.0}]
hwire metal4 $slope_y1 $slope_vdd_x [expr {$slope_x + $top_offset}] 0.6
via via3 $slope_vdd_x $slope_y1
set slope_edge [expr {$slope_y2 + $slope_half_y - 0.1}]

set hold_half_y [expr {7 / 2.0 + 0.2}]
set hold_y [expr {$res_bottom + 1.0 + $hold_half_y}]
place $mim_hold $chold_x $hold_y CHOLD
set hold_tap_x [expr {$chold_x - 4.43 - 2.0}]
hwire metal4 $hold_y $hold_tap_x [expr {$chold_x + $top_offset}] 0.6
via via3 $hold_tap_x $hold_y
set hold_edge [expr {$hold_y - $hold_half_y + 0.1}]

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------
# Each spine has a hand-placed x, clear of the drops on its own buses and of
# every spine beside it over the same height, which the script checks. The
# capacitor taps end in the plates.
set spines {}
# A via2 stacked on a via1 breaks the via1 rules, so a spine must also miss
# every drop on the buses that it taps.
proc spine_checked {net x keys {extra {}}} {
    global spines spine_x drops
    set ys $extra
    foreach key $keys {
        lappend ys [bus_y $key]
        if {[dict exists $drops $key]} {
            foreach drop_x [dict get $drops $key] {
                if {abs($drop_x - $x) < 0.5} {error "spine at $x lands on a drop of $key"}
            }
        }
    }
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach other $spines {
        lassign $other other_net other_x other_low other_high
        if {abs($other_x - $x) < 0.8 && $low < $other_high + 0.5 && $high > $other_low - 0.5} {
            error "spine $net at $x meets $other_net at $other_x"
        }
    }
    lappend spines [list $net $x $low $high]
    spine $x $keys $extra
    set spine_x($net) $x
}

# supplies
foreach entry {
    {VDD           0.10 {pb_u/VDD mb_u/VDD lb_u/VDD}}
    {VSS           1.00 {rb_u/VSS ab_u/VSS nb_u/VSS lb_o/VSS}}
    {VDD_res      98.00 {rs_u/VDD mb_u/VDD}}
    {VSS_res     103.00 {rs_u/VSS nb_u/VSS}}
} {spine_checked {*}$entry}

# capacitor plates
spine_checked VDD_slope 91.00 {pb_u/VDD} [list $slope_y1]
spine_checked slope 94.25 {nb_u/slope nb_o/slope} [list $slope_edge]
spine_checked hold 62.50 {nb_u/hold nb_o/hold lb_u/hold lb_o/hold} [list $hold_y]
spine_checked VSS_hold 65.15 {nb_u/VSS} [list $hold_edge]

# outputs and inputs
foreach entry {
    {VBN          38.40 {pb_u/VBN nb_u/VBN nb_o/VBN}}
    {VBP          46.85 {ab_u/VBP mb_u/VBP lb_u/VBP}}
    {VGN          42.95 {pb_u/VGN nb_u/VGN nb_o/VGN}}
    {VGP          61.50 {rb_u/VGP pb_u/VGP pb_o/VGP lb_u/VGP}}
    {VBF          47.90 {pb_u/VBF nb_u/VBF nb_o/VBF}}
    {VBG          64.25 {pb_u/VBG nb_u/VBG nb_o/VBG}}
    {SETTLE       42.10 {nb_u/SETTLE lb_u/SETTLE}}
    {EN           30.10 {nb_o/EN lb_o/EN}}
} {spine_checked {*}$entry}

# reference and distribution
foreach entry {
    {pref         22.05 {rb_u/pref pb_u/pref pb_o/pref nb_u/pref lb_u/pref}}
    {ref_d        19.30 {rb_u/ref_d pb_u/ref_d}}
    {nref         30.10 {rb_u/nref rb_o/nref nb_u/nref}}
    {rsrc         74.00 {rb_u/rsrc rs_u/rsrc}}
    {foot2        90.10 {rb_u/foot2 rs_u/foot2}}
    {sfoot        53.40 {rb_u/sfoot nb_u/sfoot}}
    {kick         59.75 {rb_u/kick nb_o/kick lb_u/kick}}
    {pbias        45.80 {rb_u/pbias pb_u/pbias pb_o/pbias lb_u/pbias}}
    {nbias        60.65 {rb_u/nbias rb_o/nbias ab_o/nbias nb_u/nbias lb_u/nbias}}
    {nb_d         22.95 {pb_u/nb_d lb_u/nb_d}}
    {vssa         62.95 {rb_u/vssa ab_u/vssa}}
    {vgsrc        75.80 {nb_u/vgsrc rs_u/vgsrc}}
} {spine_checked {*}$entry}

# load loop and window
foreach entry {
    {amp_left     11.45 {ab_u/amp_left mb_u/amp_left mb_o/amp_left lb_u/amp_left}}
    {amp_right    19.30 {ab_u/amp_right mb_u/amp_right mb_o/amp_right lb_u/amp_right}}
    {amp_sink     44.65 {ab_u/amp_sink ab_o/amp_sink mb_u/amp_sink nb_u/amp_sink}}
    {amp_tail     18.45 {rb_u/amp_tail ab_u/amp_tail}}
    {sref         74.90 {ab_o/sref rs_u/sref}}
    {sref_top     87.15 {ab_u/sref_top ab_o/sref_top rs_u/sref_top}}
    {sref_foot    88.05 {rb_u/sref_foot ab_u/sref_foot rs_u/sref_foot}}
    {win_left     58.90 {ab_u/win_left mb_u/win_left mb_o/win_left lb_u/win_left}}
    {win_right    58.05 {ab_u/win_right mb_u/win_right mb_o/win_right lb_u/win_right}}
    {high_src     51.25 {mb_u/high_src lb_u/high_src}}
    {low_src      57.15 {mb_u/low_src lb_u/low_src}}
    {window_high  21.20 {ab_u/window_high nb_u/window_high nb_o/window_high lb_u/window_high lb_o/window_high}}
    {window_low   24.10 {ab_u/window_low nb_u/window_low nb_o/window_low lb_u/window_low lb_o/window_low}}
} {spine_checked {*}$entry}

# settle logic
foreach entry {
    {en_i         20.20 {rb_o/en_i nb_u/en_i lb_u/en_i lb_o/en_i}}
    {enb          25.80 {pb_o/enb nb_u/enb nb_o/enb lb_u/enb lb_o/enb}}
    {trip         56.30 {nb_u/trip nb_o/trip lb_u/trip lb_o/trip}}
    {trip_s       37.10 {pb_u/trip_s lb_u/trip_s}}
    {hold_src     40.40 {pb_u/hold_src lb_u/hold_src}}
    {busy         26.70 {nb_u/busy nb_o/busy lb_u/busy}}
    {settle_n     32.25 {nb_u/settle_n nb_o/settle_n lb_u/settle_n lb_o/settle_n}}
    {settle_b     35.30 {nb_u/settle_b nb_o/settle_b lb_u/settle_b lb_o/settle_b}}
} {spine_checked {*}$entry}

# ---------------------------------------------------------------------------
# Buses
# ---------------------------------------------------------------------------
# Nets that share a level must keep apart along it.
set levels [dict create]
dict for {key entry} $buses {
    lassign $entry y xs
    set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
    if {[llength $xs] < 2} {error "bus $key has [llength $xs] contact"}
    set level [format %.3f $y]
    if {[dict exists $levels $level]} {
        foreach other [dict get $levels $level] {
            lassign $other other_key other_low other_high
            if {$low < $other_high + 0.3 && $high > $other_low - 0.3} {
                error "buses $key and $other_key meet on one level"
            }
        }
    }
    dict lappend levels $level [list $key $low $high]
    hwire metal2 $y $low $high
}

foreach cut $cuts {paint_cut {*}$cut}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
port_label VDD    metal2 [expr {$x0 + 3.0}] [bus_y pb_u/VDD]
port_label VSS    metal2 [expr {$x0 + 3.0}] [bus_y rb_u/VSS]
port_label EN     metal3 $spine_x(EN)     [bus_y lb_o/EN]
port_label SECM   metal2 [lindex [dict get $drops ab_o/SECM] 0] [bus_y ab_o/SECM]
port_label VBN    metal3 $spine_x(VBN)    [bus_y nb_o/VBN]
port_label VBP    metal3 $spine_x(VBP)    [bus_y mb_u/VBP]
port_label VGN    metal3 $spine_x(VGN)    [bus_y nb_o/VGN]
port_label VGP    metal3 $spine_x(VGP)    [bus_y pb_o/VGP]
port_label VBF    metal3 $spine_x(VBF)    [bus_y nb_o/VBF]
port_label VBG    metal3 $spine_x(VBG)    [bus_y nb_o/VBG]
port_label SETTLE metal3 $spine_x(SETTLE) [bus_y lb_u/SETTLE]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "bias bbox [box values]"
drc check
drc catchup
puts "bias drc [llength [drc listall why]]"
writeall force
gds write bias.gds
quit -noprompt
