#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_bias.py   Types out bias.sch and bias.sym
# ---------------------------------------------------------------------------
import sys

PORTS = ["VDD", "VSS", "EN", "SECM", "VBN", "VBP", "VGN", "VGP", "VBF", "VBG", "SETTLE"]

MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
             'sa=0 sb=0 sd=0')

# name, model, W, L, nf, D, G, S, B, reason
# model names without prefix; B defaults from type
GROUPS = []


def group(title, devices):
    GROUPS.append((title, devices))


def fmt(x):
    s = ("%.3f" % x).rstrip("0").rstrip(".")
    return s


def build(params):
    p = params
    GROUPS.clear()

    group("enable logic", [
        ("MEN1", "nfet_01v8", 0.42, 0.15, 1, "enb", "EN", "VSS", "VSS", "EN input inverter, one small gate on the pin"),
        ("MEP1", "pfet_01v8", 0.84, 0.25, 1, "enb", "EN", "VDD", "VDD", "EN input inverter"),
        ("MEN2", "nfet_01v8", 0.42, 0.15, 1, "en_i", "enb", "VSS", "VSS", "internal enable drives every switch"),
        ("MEP2", "pfet_01v8", 0.84, 0.25, 1, "en_i", "enb", "VDD", "VDD", "internal enable"),
    ])

    group("beta multiplier", [
        ("MP3", "pfet_01v8_lvt", p["wref"], 1, p["nfref"], "ref_d", "pref", "VDD", "VDD", "0.06 uA/um: weak inversion, 0.2 V spare at ss -20 C"),
        ("MP3S", "nfet_01v8", 4, 0.15, 1, "ref_d", "en_i", "nref", "VSS", "series switch, works as a cascode"),
        ("MP4", "pfet_01v8_lvt", p["wref"], 1, p["nfref"], "pref", "pref", "VDD", "VDD", "PMOS diode, equal to MP3"),
        ("MN1", "nfet_01v8_lvt", p["wref"], 1, p["nfref"], "nref", "nref", "foot1", "VSS", "NMOS diode, 0.06 uA/um"),
        ("MN2", "nfet_01v8_lvt", 8 * p["wref"], 1, 8 * p["nfref"], "pref", "nref", "rsrc", "VSS", "K = 8, so RREF carries n UT ln 8"),
        ("MF1", "nfet_01v8", 2, 0.15, 1, "foot1", "en_i", "VSS", "VSS", "footer, 0.6 mV at 1.2 uA"),
        ("MF2", "nfet_01v8", 2, 0.15, 1, "foot2", "en_i", "VSS", "VSS", "footer, equal to MF1"),
        ("MEP3", "pfet_01v8", 0.42, 0.25, 1, "pref", "en_i", "VDD", "VDD", "holds PMOS gates off with EN low"),
        ("MEN3", "nfet_01v8", 0.42, 0.15, 1, "nref", "enb", "VSS", "VSS", "holds NMOS gates off with EN low"),
    ])

    group("start-up", [
        ("MS1", "nfet_01v8_lvt", 0.42, p["lms1"], 1, "pref", "kick", "sfoot", "VSS", "start-up device, 6 to 9 uA when kicked"),
        ("MS2", "pfet_01v8_lvt", 0.42, p["lms2"], 1, "kick", "VSS", "VDD", "VDD", "weak pull-up, conducts from 0.6 V"),
        ("MS3", "nfet_01v8_lvt", p["wms3"], 1, int(p["wms3"] / 10), "kick", "nref", "sfoot", "VSS", "sinks 2 uA when running, so kick falls"),
        ("MS4", "nfet_01v8", 1, 0.15, 1, "sfoot", "en_i", "VSS", "VSS", "footer, opens the start-up with EN low"),
        ("MS5", "nfet_01v8_lvt", 0.42, p["lms5"], 1, "nref", "kick", "VSS", "VSS", "holds nref against leakage, 0.2 uA at 50 mV, far below MS1"),
    ])

    group("distribution lines", [
        ("MHP", "pfet_01v8", 100, 0.25, 10, "vdda", "enb", "VDD", "VDD", "header, 10 mV at 100 uA, L 0.25 for low leakage"),
        ("MHN", "nfet_01v8", 10, 0.15, 1, "vssa", "en_i", "VSS", "VSS", "footer, 4 mV at 40 uA"),
        ("MP5", "pfet_01v8_lvt", 4 * p["wref"], 1, 4 * p["nfref"], "nb_d", "pref", "VDD", "VDD", "4 x reference into the nbias diode"),
        ("MP5S", "pfet_01v8", 2, 0.25, 1, "nbias", "enb", "nb_d", "VDD", "series switch"),
        ("MN5", "nfet_01v8_lvt", p["wline"], 1, 1, "nbias", "nbias", "vssa", "VSS", "nbias diode, 0.5 uA/um so the sinks saturate near 0.07 V"),
        ("MN5D", "nfet_01v8", 0.42, 0.15, 1, "nbias", "enb", "VSS", "VSS", "pull-down with EN low"),
        ("MN6", "nfet_01v8_lvt", 4 * p["wref"], 1, 4 * p["nfref"], "pbias", "nref", "foot6", "VSS", "4 x reference from the pbias diode"),
        ("MF6", "nfet_01v8", 10, 0.15, 1, "foot6", "en_i", "VSS", "VSS", "footer, same 0.6 mV as MF1"),
        ("MP6", "pfet_01v8_lvt", p["wline"], p["lsrc"], 1, "pbias", "pbias", "vdda", "VDD", "pbias diode, L 0.5 so the sources saturate near 0.15 V"),
        ("MP6U", "pfet_01v8", 0.42, 0.25, 1, "pbias", "en_i", "VDD", "VDD", "pull-up with EN low"),
    ])

    # NMOS replicas fed from pbias sources on the header
    def nrep(tag, out, wsrc, wrep, lrep, nfrep, reason_src, reason_rep, src_node=None):
        s = src_node or "VSS"
        nfs = max(1, int(round(wsrc / 10.0)))
        return [
            ("MP" + tag, "pfet_01v8_lvt", wsrc, p["lsrc"], nfs, out, "pbias", "vdda", "VDD", reason_src),
            ("MN" + tag, "nfet_01v8_lvt", wrep, lrep, nfrep, out, out, s, "VSS", reason_rep),
            ("MN" + tag + "D", "nfet_01v8", 0.42, 0.15, 1, out, "enb", "VSS", "VSS", "pull-down with EN low"),
        ]

    group("VBN replica", nrep("BN", "VBN", p["wbn"], 1, 0.18, 1,
                              "6.5 uA: RF device at 0.96 mA (tt), 80 x the slice plus DIBL", "1 um slice of the RF device"))
    group("VGN replica", nrep("GN", "VGN", p["wgn"], 1.25, 0.25, 1,
                              "20 uA, 1:4 of a pair NMOS", "quarter of a 5/0.25 pair NMOS"))
    group("VBF replica", nrep("BF", "VBF", p["wbf"], 2.5, 2, 1,
                              "25 uA, 1:4 of a sink", "quarter of a 10/2 sink"))
    group("VBG replica", nrep("BG", "VBG", p["wbg"], 10, 0.5, 2,
                              "35 uA, 1:4 of a follower", "quarter of a 40/0.5 follower",
                              src_node="vgsrc"))

    # PMOS replicas over nbias sinks on the footer
    def prep(tag, out, wsink, wrep, lrep, nfrep, reason_sink, reason_rep):
        nfs = max(1, int(round(wsink / 10.0)))
        return [
            ("MP" + tag, "pfet_01v8_lvt", wrep, lrep, nfrep, out, out, "VDD", "VDD", reason_rep),
            ("MN" + tag, "nfet_01v8_lvt", wsink, 1, nfs, out, "nbias", "vssa", "VSS", reason_sink),
            ("MP" + tag + "U", "pfet_01v8", 0.42, 0.25, 1, out, "en_i", "VDD", "VDD", "pull-up with EN low"),
        ]

    # SREF sits D below VDD. The reference copy drops a PTAT voltage across
    # RSREF, and the tap takes a share of the NMOS diode's VGS, which falls
    # with temperature. The sum holds D between 0.36 V and 0.40 V over the
    # corners and supply ends with the LO running, where a PTAT drop alone
    # ran from 0.30 V (ss -20 C, 1.26 V) to 0.54 V (ff 85 C, 1.44 V).
    group("load loop reference", [
        ("MDR", "nfet_01v8_lvt", p["wdr"], 1, 1, "sref_top", "sref_top", "sref_foot", "VSS", "weak-inversion diode near 0.7 uA/um, its VGS offsets the PTAT drop"),
        ("MNSR", "nfet_01v8_lvt", p["wline"], 1, 1, "sref_foot", "nbias", "vssa", "VSS", "4.4 uA, a copy of the nbias diode"),
    ])

    # Symmetrical current-mirror OTA. Its output current charges the 3 pF of
    # the load gates behind the 21 kohm bias resistors, which is the dominant
    # pole, so VBP needs no capacitor. Mirror ratios use equal finger widths,
    # because the narrow-width shift of a 2 um finger against a 4 um one
    # alone offsets SECM by 20 mV. The devices are sized for about 5 mV sigma of
    # input offset, because an offset outside the settle window on SECM - SREF
    # (about +-43 mV) holds SETTLE high with the IF shorted. The 4/1
    # mirrors gave 14 mV. Larger mirrors cost phase margin at their gates.
    group("load loop amplifier", [
        ("MLT", "nfet_01v8_lvt", p["wline"], 1, 1, "amp_tail", "nbias", "vssa", "VSS", "tail, 4.4 uA, a copy of the nbias diode"),
        ("MLI1", "nfet_01v8_lvt", p["wli"], p["lli"], 2, "amp_left", "SECM", "amp_tail", "VSS", "input on SECM, W/L 0.5 keeps gm/I near 10, 32 um2 for offset, two fingers for an ABBA pair"),
        ("MLI2", "nfet_01v8_lvt", p["wli"], p["lli"], 2, "amp_right", "sref", "amp_tail", "VSS", "input on SREF, equal to MLI1"),
        ("MLP1", "pfet_01v8_lvt", p["wlp"], p["llp"], int(p["wlp"] / 2), "amp_left", "amp_left", "VDD", "VDD", "PMOS diode, 2 uA in 2/4 fingers, moderate inversion"),
        ("MLP2", "pfet_01v8_lvt", p["wlp"], p["llp"], int(p["wlp"] / 2), "amp_right", "amp_right", "VDD", "VDD", "PMOS diode, equal to MLP1"),
        ("MLP3", "pfet_01v8_lvt", p["wlp"], p["llp"], int(p["wlp"] / 2), "amp_sink", "amp_right", "VDD", "VDD", "copy of MLP2 into the NMOS diode"),
        ("MLN3", "nfet_01v8_lvt", p["wln"], p["lln"], int(p["wln"] / 4), "amp_sink", "amp_sink", "vssa", "VSS", "NMOS diode, 4/2 fingers"),
        ("MLPO", "pfet_01v8_lvt", p["wlp"], p["llp"], int(p["wlp"] / 2), "VBP", "amp_left", "VDD", "VDD", "output source, fingers of MLP1 for an exact 1:1"),
        ("MLNO", "nfet_01v8_lvt", p["wln"], p["lln"], int(p["wln"] / 4), "VBP", "amp_sink", "vssa", "VSS", "output sink, weak inversion, saturated down to 0.1 V"),
        ("MLPU1", "pfet_01v8", 0.42, 0.25, 1, "amp_left", "en_i", "VDD", "VDD", "pull-up with EN low"),
        ("MLPU2", "pfet_01v8", 0.42, 0.25, 1, "amp_right", "en_i", "VDD", "VDD", "pull-up with EN low"),
        ("MLND", "nfet_01v8", 0.42, 0.15, 1, "amp_sink", "enb", "VSS", "VSS", "pull-down with EN low"),
        ("MPBPU", "pfet_01v8", 0.42, 0.25, 1, "VBP", "en_i", "VDD", "VDD", "pull-up with EN low"),
    ])
    group("VGP replica", prep("GP", "VGP", p["wgp"], 4.5, 0.35, 1,
                              "20 uA, 1:4 of a pair PMOS", "quarter of an 18/0.35 pair PMOS"))

    # SETTLE is held while any of three busy inputs is low (trip, window_high,
    # window_low), and for the CHOLD ramp after the last one clears.
    group("settle slope detector", [
        ("MY1", "nfet_01v8", 0.42, 0.15, 1, "slope", "enb", "VSS", "VSS", "empties CSLOPE with EN low, so the EN edge fires nothing"),
        ("MY2", "nfet_01v8_lvt", 1, 1, 1, "slope", "slope", "VSS", "VSS", "weak-inversion diode, takes the CSLOPE current"),
        ("MY4", "nfet_01v8_lvt", 16, 1, 16, "trip", "slope", "VSS", "VSS", "16 x MY2 in its own 1 um fingers, so the trip current stays near 20 nA"),
        ("MY5", "pfet_01v8_lvt", 1, p["ltrip"], 1, "trip_s", "pref", "VDD", "VDD", "trip current, 0.01 of the reference: 0.35 mV/us on CSLOPE at tt"),
        ("MY6", "pfet_01v8", 0.42, 0.25, 1, "trip", "enb", "trip_s", "VDD", "series switch"),
        ("MY7", "nfet_01v8", 0.42, 0.15, 1, "trip", "kick", "VSS", "VSS", "keeps SETTLE high while the start-up acts"),
    ])

    # Window on SECM - SREF wider than the loop's static error with the LO
    # running (up to 30 mV at the ff 85 C, 1.26 V, high-RC crossing) plus the
    # amplifier's and the window's own offsets (about 5 mV and 7 mV sigma).
    # Inside it the load-loop OTA is linear, so the hold that follows covers
    # about ten loop time constants.
    group("settle loop window", [
        ("MWT", "nfet_01v8_lvt", 2, 2, 2, "win_tail", "nbias", "vssa", "VSS", "tail, two 1/2 units from nbias, 0.5 uA"),
        ("MW1", "nfet_01v8_lvt", 4, 2, 1, "win_left", "SECM", "win_tail", "VSS", "input on SECM, weak inversion, 2 mV sigma"),
        ("MW2", "nfet_01v8_lvt", 4, 2, 1, "win_right", "sref", "win_tail", "VSS", "input on SREF, equal to MW1"),
        ("MWP1", "pfet_01v8_lvt", 2, 4, 2, "win_left", "win_left", "VDD", "VDD", "PMOS diode, two 1/4 fingers"),
        ("MWP2", "pfet_01v8_lvt", 2, 4, 2, "win_right", "win_right", "VDD", "VDD", "PMOS diode, equal to MWP1"),
        ("MWP3", "pfet_01v8_lvt", 4, 4, 4, "high_src", "win_left", "VDD", "VDD", "2 x left: high while SECM > SREF - 43 mV"),
        ("MWP4", "pfet_01v8_lvt", 4, 4, 4, "low_src", "win_right", "VDD", "VDD", "2 x right: high while SECM < SREF + 43 mV"),
        ("MWS3", "pfet_01v8", 0.42, 0.25, 1, "window_high", "enb", "high_src", "VDD", "series switch on the drain, so the copy ratio holds"),
        ("MWS4", "pfet_01v8", 0.42, 0.25, 1, "window_low", "enb", "low_src", "VDD", "series switch on the drain"),
        ("MWN3", "nfet_01v8_lvt", 1, 2, 1, "window_high", "nbias", "vssa", "VSS", "half the tail, one unit"),
        ("MWN4", "nfet_01v8_lvt", 1, 2, 1, "window_low", "nbias", "vssa", "VSS", "half the tail, one unit"),
        ("MWU1", "pfet_01v8", 0.42, 0.25, 1, "win_left", "en_i", "VDD", "VDD", "pull-up with EN low"),
        ("MWU2", "pfet_01v8", 0.42, 0.25, 1, "win_right", "en_i", "VDD", "VDD", "pull-up with EN low"),
        ("MWD1", "nfet_01v8", 0.42, 0.15, 1, "window_high", "enb", "VSS", "VSS", "pull-down with EN low"),
        ("MWD2", "nfet_01v8", 0.42, 0.15, 1, "window_low", "enb", "VSS", "VSS", "pull-down with EN low"),
    ])

    group("settle hold", [
        ("MA1", "pfet_01v8", 0.42, 0.25, 1, "busy", "trip", "VDD", "VDD", "NAND of the three ready inputs"),
        ("MA2", "pfet_01v8", 0.42, 0.25, 1, "busy", "window_high", "VDD", "VDD", "NAND"),
        ("MA3", "pfet_01v8", 0.42, 0.25, 1, "busy", "window_low", "VDD", "VDD", "NAND"),
        ("MA4", "nfet_01v8", 0.42, 0.15, 1, "busy", "trip", "nand_1", "VSS", "NAND"),
        ("MA5", "nfet_01v8", 0.42, 0.15, 1, "nand_1", "window_high", "nand_2", "VSS", "NAND"),
        ("MA6", "nfet_01v8", 0.42, 0.15, 1, "nand_2", "window_low", "VSS", "VSS", "NAND"),
        ("MH1", "nfet_01v8", 0.42, 0.15, 1, "hold", "busy", "VSS", "VSS", "empties CHOLD while busy"),
        ("MH2", "pfet_01v8_lvt", 1, p["lhold"], 1, "hold_src", "pref", "VDD", "VDD", "charges CHOLD, 0.03 of the reference"),
        ("MH3", "pfet_01v8", 0.42, 0.25, 1, "hold", "enb", "hold_src", "VDD", "series switch"),
        ("MG1", "pfet_01v8", 0.84, 0.25, 1, "nor_m", "enb", "VDD", "VDD", "NOR of hold and enb"),
        ("MG2", "pfet_01v8", 0.84, 0.25, 1, "settle_n", "hold", "nor_m", "VDD", "NOR"),
        ("MG3", "nfet_01v8", 0.42, 0.15, 1, "settle_n", "hold", "VSS", "VSS", "NOR"),
        ("MG4", "nfet_01v8", 0.42, 0.15, 1, "settle_n", "enb", "VSS", "VSS", "NOR"),
        ("MG5", "pfet_01v8", 0.84, 0.25, 1, "settle_b", "settle_n", "VDD", "VDD", "buffer"),
        ("MG6", "nfet_01v8", 0.42, 0.15, 1, "settle_b", "settle_n", "VSS", "VSS", "buffer"),
        ("MG7", "pfet_01v8", 2, 0.25, 1, "SETTLE", "settle_b", "VDD", "VDD", "drives the settle switch gates"),
        ("MG8", "nfet_01v8", 1, 0.15, 1, "SETTLE", "settle_b", "VSS", "VSS", "drives the settle switch gates"),
    ])

    passives = [
        # name, kind, W, L, top, bottom, reason
        ("RREF", "res_high_po", 0.35, p["lref"], "rsrc", "foot2", "72 kohm: 1.1 uA at tt"),
        ("RSREF", "res_high_po", 0.35, p["lsref"], "VDD", "sref_top", "15 kohm: PTAT share of D"),
        ("RSTAP1", "res_high_po", 0.35, p["ltap1"], "sref_top", "sref", "tap at half the diode VGS"),
        ("RSTAP2", "res_high_po", 0.35, p["ltap2"], "sref", "sref_foot", "300 kohm in all, 1.7 uA"),
        ("RBG", "res_high_po", 0.35, p["lbg"], "vgsrc", "VSS", "11 kohm: 0.4 V at 35 uA, like the IF pin"),
        ("CSLOPE", "cap_mim_m3_1", p["wcs"], p["wcs"], "VDD", "slope", "2 pF in two plates, since the MIM generator stops at 30 um: trips at 0.35 mV/us at tt, 0.7 mV/us at ff 85 C", 2),
        ("CHOLD", "cap_mim_m3_1", p["whold"], p["whold"], "hold", "VSS", "0.1 pF: about 1 us of hold at 55 nA", 1),
    ]
    return GROUPS, passives


def mos_inst(dev, x, y):
    name, model, w, l, nf, d, g, s, b, reason = dev
    out = []
    out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 model=%s spiceprefix=X\n%s}"
               % (model, x, y, name, fmt(l), fmt(w), nf, model, MOS_EXTRA))
    pmos = model.startswith("p")
    dy, sy = (30, -30) if pmos else (-30, 30)
    out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_d lab=%s}" % (x + 20, y + dy, name, d))
    out.append("C {lab_pin.sym} %d %d 0 0 {name=l_%s_g lab=%s}" % (x - 20, y, name, g))
    out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_s lab=%s}" % (x + 20, y + sy, name, s))
    out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_b lab=%s}" % (x + 20, y, name, b))
    out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (reason, x + 90, y - 10))
    return out


def passive_inst(dev, x, y):
    name, kind, w, l, top, bot, reason = dev[:7]
    plates = dev[7] if len(dev) > 7 else 1
    out = []
    if kind == "res_high_po":
        out.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}"
                   % (x, y, name, fmt(w), fmt(l)))
        out.append("C {lab_pin.sym} %d %d 0 0 {name=l_%s_b lab=VSS}" % (x - 20, y, name))
    else:
        out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X}"
                   % (x, y, name, fmt(w), fmt(l), plates))
    out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_p lab=%s}" % (x, y - 30, name, top))
    out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_m lab=%s}" % (x, y + 30, name, bot))
    out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (reason, x + 90, y - 10))
    return out


RULE = "-" * 75

NOTES = [
    "SETTLE is high while VDD rises faster than 0.7 mV/us, while the start-up kicks,\n"
    "or while SECM is outside SREF +- 27 mV (tt), and for about 1 us after all three clear.\n"
    "The slope detector lets go about nUT / 0.35 mV/us (90 us at tt) after a ramp ends.",
    "MS5 keeps the reference dead against leakage at hot corners.\n"
    "MS1 overrides it, so only the start-up can wake the reference.",
    "Every path from VDD to VSS passes an off standard-threshold device with EN low.",
]


def schematic(params):
    groups, passives = build(params)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {%s\nbias.sch   Beta-multiplier reference and replicas\n%s\ntyped out by gen_bias.py, which is the source to edit} -800 -1300 0 0 0.3 0.3 {}" % (RULE, RULE))
    lines.append("T {ports} -800 -1150 0 0 0.3 0.3 {}")
    for i, port in enumerate(PORTS):
        lines.append("C {iopin.sym} -760 %d 0 0 {name=p%d lab=%s}" % (-1100 + 30 * i, i + 1, port))
    col_w = 700
    row_h = 120
    x0, y0 = -200, -1100
    col = 0
    ycur = y0
    for title, devs in groups:
        need = 60 + row_h * len(devs)
        if ycur + need > y0 + 2200:
            col += 1
            ycur = y0
        x = x0 + col * col_w
        lines.append("T {%s} %d %d 0 0 0.3 0.3 {}" % (title, x - 60, ycur))
        ycur += 80
        for dev in devs:
            lines += mos_inst(dev, x, ycur)
            ycur += row_h
        ycur += 60
    col += 1
    x = x0 + col * col_w
    ycur = y0
    for note in NOTES:
        lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x - 60, ycur))
        ycur += 80
    ycur += 40
    lines.append("T {passives} %d %d 0 0 0.3 0.3 {}" % (x - 60, ycur))
    ycur += 80
    for dev in passives:
        lines += passive_inst(dev, x, ycur)
        ycur += row_h
    return "\n".join(lines) + "\n"


def symbol():
    n = len(PORTS)
    h = 20 * n + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]
    lines.append("T {%s\nbias.sym   Bias block symbol\n%s} -80 %d 0 0 0.2 0.2 {hide=true}" % (RULE, RULE, -h // 2 - 80))
    top = -h // 2
    lines.append("L 4 -60 %d 60 %d {}" % (top, top))
    lines.append("L 4 -60 %d 60 %d {}" % (top + h, top + h))
    lines.append("L 4 -60 %d -60 %d {}" % (top, top + h))
    lines.append("L 4 60 %d 60 %d {}" % (top, top + h))
    for i, port in enumerate(PORTS):
        y = top + 20 + 20 * i
        lines.append("B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=inout}" % (y - 2.5, y + 2.5, port))
        lines.append("L 4 -80 %d -60 %d {}" % (y, y))
        lines.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (port, y - 6))
    lines.append("T {@symname} 0 %d 0 0 0.25 0.25 {hcenter=true}" % (top - 20))
    lines.append("T {@name} 0 %d 0 0 0.25 0.25 {hcenter=true}" % (top + h + 5))
    return "\n".join(lines) + "\n"


DEFAULT = dict(wref=20, nfref=2, wline=8, wbn=8.5, wgn=31, wbf=36, wbg=58.8,
               lsref=15, ltap1=150, ltap2=150, wdr=4, wli=4, lli=8, wlp=4, llp=4, wln=16, lln=2,
               wgp=43, lref=72, lbg=10.5,
               wcs=22.6, ltrip=5, lhold=1.5, whold=7, lms2=16, lsrc=0.5, lms1=4, lms5=20, wms3=40)

if __name__ == "__main__":
    params = dict(DEFAULT)
    out_dir = sys.argv[1]
    for arg in sys.argv[2:]:
        k, v = arg.split("=")
        params[k] = float(v)
    with open(out_dir + "/bias.sch", "w") as f:
        f.write(schematic(params))
    with open(out_dir + "/bias.sym", "w") as f:
        f.write(symbol())
