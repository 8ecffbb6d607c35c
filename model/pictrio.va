// ---------------------------------------------------------------------------
// pictrio.va   Pictrio behavioural model, fitted per corner
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// fitted surfaces and curves, in the order the functions take them
`define RN rn_gc, rn_gh, rn_dc, rn_dh, rn_00, rn_01, rn_02, rn_03, rn_10, rn_11, rn_12, rn_13, rn_20, rn_21, rn_22, rn_23, rn_30, rn_31, rn_32, rn_33, rn_40, rn_41, rn_42, rn_43, rn_50, rn_51, rn_52, rn_53
`define LP lp_gc, lp_gh, lp_dc, lp_dh, lp_00, lp_01, lp_02, lp_03, lp_10, lp_11, lp_12, lp_13, lp_20, lp_21, lp_22, lp_23, lp_30, lp_31, lp_32, lp_33, lp_40, lp_41, lp_42, lp_43, lp_50, lp_51, lp_52, lp_53
`define PN pn_gc, pn_gh, pn_dc, pn_dh, pn_00, pn_01, pn_02, pn_03, pn_10, pn_11, pn_12, pn_13, pn_20, pn_21, pn_22, pn_23, pn_30, pn_31, pn_32, pn_33, pn_40, pn_41, pn_42, pn_43, pn_50, pn_51, pn_52, pn_53
`define PP pp_gc, pp_gh, pp_dc, pp_dh, pp_00, pp_01, pp_02, pp_03, pp_10, pp_11, pp_12, pp_13, pp_20, pp_21, pp_22, pp_23, pp_30, pp_31, pp_32, pp_33, pp_40, pp_41, pp_42, pp_43, pp_50, pp_51, pp_52, pp_53
`define LD ld_c, ld_h, ld_0, ld_1, ld_2, ld_3, ld_4, ld_5, ld_6
`define FL fl_c, fl_h, fl_0, fl_1, fl_2, fl_3, 0, 0, 0

module pictrio(VDD, VSS, EN, RFP, RFN, LOP, LON, IFP, IFN);

inout VDD, VSS, EN, RFP, RFN, LOP, LON, IFP, IFN;
electrical VDD, VSS, EN, RFP, RFN, LOP, LON, IFP, IFN;

// Drain current of one device as a polynomial in the normalized gate and
// drain voltages, degree 5 and 3. Outside the fitted window the inputs are
// held at its edge and the surface goes on along its tangent plane.
analog function real surface;
    input vg, vd, gc, gh, dc, dh,
          c00, c01, c02, c03, c10, c11, c12, c13, c20, c21, c22, c23,
          c30, c31, c32, c33, c40, c41, c42, c43, c50, c51, c52, c53;
    real  vg, vd, gc, gh, dc, dh,
          c00, c01, c02, c03, c10, c11, c12, c13, c20, c21, c22, c23,
          c30, c31, c32, c33, c40, c41, c42, c43, c50, c51, c52, c53;
    real  u, w, uc, wc, r0, r1, r2, r3, r4, r5, s0, s1, s2, s3, s4, s5, p, pu, pw;
    begin
        u  = (vg - gc) / gh;
        w  = (vd - dc) / dh;
        uc = min(max(u, -1), 1);
        wc = min(max(w, -1), 1);

        // rows in w, and their w derivatives
        r0 = c00 + wc * (c01 + wc * (c02 + wc * c03));
        r1 = c10 + wc * (c11 + wc * (c12 + wc * c13));
        r2 = c20 + wc * (c21 + wc * (c22 + wc * c23));
        r3 = c30 + wc * (c31 + wc * (c32 + wc * c33));
        r4 = c40 + wc * (c41 + wc * (c42 + wc * c43));
        r5 = c50 + wc * (c51 + wc * (c52 + wc * c53));
        s0 = c01 + wc * (2 * c02 + wc * 3 * c03);
        s1 = c11 + wc * (2 * c12 + wc * 3 * c13);
        s2 = c21 + wc * (2 * c22 + wc * 3 * c23);
        s3 = c31 + wc * (2 * c32 + wc * 3 * c33);
        s4 = c41 + wc * (2 * c42 + wc * 3 * c43);
        s5 = c51 + wc * (2 * c52 + wc * 3 * c53);

        p  = r0 + uc * (r1 + uc * (r2 + uc * (r3 + uc * (r4 + uc * r5))));
        pu = r1 + uc * (2 * r2 + uc * (3 * r3 + uc * (4 * r4 + uc * 5 * r5)));
        pw = s0 + uc * (s1 + uc * (s2 + uc * (s3 + uc * (s4 + uc * s5))));
        surface = p + pu * (u - uc) + pw * (w - wc);
    end
endfunction

// One-variable polynomial of degree 6 in (v - c) / h, straight beyond the
// fitted window
analog function real curve;
    input v, c, h, k0, k1, k2, k3, k4, k5, k6;
    real  v, c, h, k0, k1, k2, k3, k4, k5, k6;
    real  u, uc, p, pu;
    begin
        u  = (v - c) / h;
        uc = min(max(u, -1), 1);
        p  = k0 + uc * (k1 + uc * (k2 + uc * (k3 + uc * (k4 + uc * (k5 + uc * k6)))));
        pu = k1 + uc * (2 * k2 + uc * (3 * k3 + uc * (4 * k4 + uc * (5 * k5 + uc * 6 * k6))));
        curve = p + pu * (u - uc);
    end
endfunction

// section nodes, load loop, coupling memories, IF nodes
electrical c1, c2, c3, c4, vbp;
electrical rf_mid, lo_mid, c1_low, c2_low, c3_low, c4_low, outp_low, outn_low;
electrical outp, outn;

// ---------------------------------------------------------------------------
// Parameters
// ---------------------------------------------------------------------------

// pins, conductance and capacitance to VSS at the carrier
parameter real rf_g     = 0       from [0:inf);
parameter real rf_c     = 0       from [0:inf);
parameter real lo_g     = 0       from [0:inf);
parameter real lo_c     = 0       from [0:inf);

// coupling memory of every AC-coupled gate
parameter real tau_pin  = 20e-9   from (0:inf);
parameter real tau_gate = 1e-3    from (0:inf);

// RF gates
parameter real vbn      = 0.7;
parameter real rf_gain  = 0.9;

// LO gates: limited swing about the loop's VBP
parameter real lo_amp   = 0.5;
parameter real lo_lim   = 0.1     from (0:inf);

// load loop: reference, time constant, and a held VBP for frozen states
parameter real node_ref = 0.95;
parameter real loop_tau = 10e-9   from (0:inf);
parameter integer frozen = 0      from [0:1];
parameter real vbp_hold = 0.4;
parameter real outp_hold = 0.6;
parameter real outp_start = 0;

// section node
parameter real cn       = 0.15e-12 from (0:inf);

// RF device, iN(gate, node)
parameter real rn_gc = 0.7, rn_gh = 0.3 from (0:inf), rn_dc = 0.7, rn_dh = 0.6 from (0:inf);
parameter real rn_00 = 0, rn_01 = 0, rn_02 = 0, rn_03 = 0, rn_10 = 0, rn_11 = 0, rn_12 = 0, rn_13 = 0;
parameter real rn_20 = 0, rn_21 = 0, rn_22 = 0, rn_23 = 0, rn_30 = 0, rn_31 = 0, rn_32 = 0, rn_33 = 0;
parameter real rn_40 = 0, rn_41 = 0, rn_42 = 0, rn_43 = 0, rn_50 = 0, rn_51 = 0, rn_52 = 0, rn_53 = 0;

// section load, iP(gate, node)
parameter real lp_gc = 0.3, lp_gh = 0.8 from (0:inf), lp_dc = 0.7, lp_dh = 0.6 from (0:inf);
parameter real lp_00 = 0, lp_01 = 0, lp_02 = 0, lp_03 = 0, lp_10 = 0, lp_11 = 0, lp_12 = 0, lp_13 = 0;
parameter real lp_20 = 0, lp_21 = 0, lp_22 = 0, lp_23 = 0, lp_30 = 0, lp_31 = 0, lp_32 = 0, lp_33 = 0;
parameter real lp_40 = 0, lp_41 = 0, lp_42 = 0, lp_43 = 0, lp_50 = 0, lp_51 = 0, lp_52 = 0, lp_53 = 0;

// pair gates: bias and coupling divider
parameter real vgn      = 0.75;
parameter real vgp      = 0.6;
parameter real pair_n   = 0.9;
parameter real pair_p   = 0.9;

// pair NMOS, current out of OUTP (gate, OUTP)
parameter real pn_gc = 0.75, pn_gh = 0.5 from (0:inf), pn_dc = 0.6, pn_dh = 0.4 from (0:inf);
parameter real pn_00 = 0, pn_01 = 0, pn_02 = 0, pn_03 = 0, pn_10 = 0, pn_11 = 0, pn_12 = 0, pn_13 = 0;
parameter real pn_20 = 0, pn_21 = 0, pn_22 = 0, pn_23 = 0, pn_30 = 0, pn_31 = 0, pn_32 = 0, pn_33 = 0;
parameter real pn_40 = 0, pn_41 = 0, pn_42 = 0, pn_43 = 0, pn_50 = 0, pn_51 = 0, pn_52 = 0, pn_53 = 0;

// pair PMOS, current into OUTP (gate, OUTP)
parameter real pp_gc = 0.6, pp_gh = 0.5 from (0:inf), pp_dc = 0.6, pp_dh = 0.4 from (0:inf);
parameter real pp_00 = 0, pp_01 = 0, pp_02 = 0, pp_03 = 0, pp_10 = 0, pp_11 = 0, pp_12 = 0, pp_13 = 0;
parameter real pp_20 = 0, pp_21 = 0, pp_22 = 0, pp_23 = 0, pp_30 = 0, pp_31 = 0, pp_32 = 0, pp_33 = 0;
parameter real pp_40 = 0, pp_41 = 0, pp_42 = 0, pp_43 = 0, pp_50 = 0, pp_51 = 0, pp_52 = 0, pp_53 = 0;

// diode load current out of OUTP, resistor between OUTP and OUTN, IF node
parameter real ld_c = 0.6, ld_h = 0.4 from (0:inf);
parameter real ld_0 = 0, ld_1 = 0, ld_2 = 0, ld_3 = 0, ld_4 = 0, ld_5 = 0, ld_6 = 0;
parameter real r_diff   = 5e3     from (0:inf);
parameter real c_out    = 1e-12   from (0:inf);

// follower: coupling divider, gate bias and transfer to the loaded IF pin
parameter real if_gain  = 0.95;
parameter real vfg      = 1.0;
parameter real fl_c = 1.0, fl_h = 0.2 from (0:inf);
parameter real fl_0 = 0, fl_1 = 0, fl_2 = 0, fl_3 = 0;

// noise
parameter real gamma    = 1.0     from [0:inf);

// ---------------------------------------------------------------------------
// Behaviour
// ---------------------------------------------------------------------------

real vdd, fourkt, enable, step;
real gate_rfp, gate_rfn, gate_a, gate_b, drive_a, drive_b;
real loop_vbp, outp_level;
real v1, v2, v3, v4, n1, n2, n3, n4, p1, p2, p3, p4, node_mean;
real g1, g2, g3, g4, noise1, noise2, noise3, noise4;
real a1, a2, a3, a4, load_p, load_n, pair_out_p, pair_out_n;
real gm_pair_p, gm_pair_n, noise_out_p, noise_out_n;

analog begin
    vdd    = V(VDD, VSS);
    fourkt = 4 * `P_K * $temperature;
    enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / 0.02));
    step   = 1e-3;

    // pins
    I(RFP, VSS) <+ rf_g * V(RFP, VSS) + ddt(rf_c * V(RFP, VSS));
    I(RFN, VSS) <+ rf_g * V(RFN, VSS) + ddt(rf_c * V(RFN, VSS));
    I(LOP, VSS) <+ lo_g * V(LOP, VSS) + ddt(lo_c * V(LOP, VSS));
    I(LON, VSS) <+ lo_g * V(LON, VSS) + ddt(lo_c * V(LON, VSS));

    // The pin memories hold the low-passed common mode of each pin pair,
    // so the differential RF and LO pass no high-pass corner. A frozen
    // state holds them at the pins' running mean, 0 V.
    if (frozen) begin
        I(rf_mid, VSS) <+ V(rf_mid, VSS);
        I(lo_mid, VSS) <+ V(lo_mid, VSS);
    end else begin
        I(rf_mid, VSS) <+ V(rf_mid, VSS) - 0.5 * (V(RFP, VSS) + V(RFN, VSS)) + ddt(tau_pin * V(rf_mid, VSS));
        I(lo_mid, VSS) <+ V(lo_mid, VSS) - 0.5 * (V(LOP, VSS) + V(LON, VSS)) + ddt(tau_pin * V(lo_mid, VSS));
    end

    // RF and LO gates; LOA is the inverse of LOP
    gate_rfp = vbn + rf_gain * V(RFP, rf_mid);
    gate_rfn = vbn + rf_gain * V(RFN, rf_mid);
    drive_a  = tanh(V(LOP, lo_mid) / lo_lim);
    drive_b  = tanh(V(LON, lo_mid) / lo_lim);
    loop_vbp = V(vbp, VSS);
    gate_a   = loop_vbp - lo_amp * drive_a;
    gate_b   = loop_vbp - lo_amp * drive_b;

    // sections: 1 RFP LOA, 2 RFN LOB, 3 RFP LOB, 4 RFN LOA
    v1 = V(c1, VSS);
    v2 = V(c2, VSS);
    v3 = V(c3, VSS);
    v4 = V(c4, VSS);
    n1 = surface(gate_rfp, v1, `RN);
    n2 = surface(gate_rfn, v2, `RN);
    n3 = surface(gate_rfp, v3, `RN);
    n4 = surface(gate_rfn, v4, `RN);
    p1 = surface(gate_a, v1, `LP);
    p2 = surface(gate_b, v2, `LP);
    p3 = surface(gate_b, v3, `LP);
    p4 = surface(gate_a, v4, `LP);
    I(c1, VSS) <+ ddt(cn * v1) + n1;
    I(c2, VSS) <+ ddt(cn * v2) + n2;
    I(c3, VSS) <+ ddt(cn * v3) + n3;
    I(c4, VSS) <+ ddt(cn * v4) + n4;
    I(VDD, c1) <+ p1;
    I(VDD, c2) <+ p2;
    I(VDD, c3) <+ p3;
    I(VDD, c4) <+ p4;
    I(VDD, VSS) <+ 0;

    // section noise: RF device channel and load channel at this instant
    g1 = gamma * abs(surface(gate_rfp + step, v1, `RN) - surface(gate_rfp - step, v1, `RN)) / (2 * step)
       + abs(surface(gate_a, v1 - step, `LP) - surface(gate_a, v1 + step, `LP)) / (2 * step);
    g2 = gamma * abs(surface(gate_rfn + step, v2, `RN) - surface(gate_rfn - step, v2, `RN)) / (2 * step)
       + abs(surface(gate_b, v2 - step, `LP) - surface(gate_b, v2 + step, `LP)) / (2 * step);
    g3 = gamma * abs(surface(gate_rfp + step, v3, `RN) - surface(gate_rfp - step, v3, `RN)) / (2 * step)
       + abs(surface(gate_b, v3 - step, `LP) - surface(gate_b, v3 + step, `LP)) / (2 * step);
    g4 = gamma * abs(surface(gate_rfn + step, v4, `RN) - surface(gate_rfn - step, v4, `RN)) / (2 * step)
       + abs(surface(gate_a, v4 - step, `LP) - surface(gate_a, v4 + step, `LP)) / (2 * step);
    I(c1, VSS) <+ white_noise(fourkt * g1, "section1");
    I(c2, VSS) <+ white_noise(fourkt * g2, "section2");
    I(c3, VSS) <+ white_noise(fourkt * g3, "section3");
    I(c4, VSS) <+ white_noise(fourkt * g4, "section4");

    // Load loop: VBP integrates the error of the four-node mean. A frozen
    // state holds VBP, the pair gate memories and the follower memories at
    // their running values instead, so an operating point keeps the LO
    // instant that it was given.
    node_mean = 0.25 * (v1 + v2 + v3 + v4);
    if (frozen) begin
        I(vbp, VSS) <+ V(vbp, VSS) - vbp_hold;
        I(c1_low, VSS) <+ V(c1_low, VSS) - node_ref;
        I(c2_low, VSS) <+ V(c2_low, VSS) - node_ref;
        I(c3_low, VSS) <+ V(c3_low, VSS) - node_ref;
        I(c4_low, VSS) <+ V(c4_low, VSS) - node_ref;
        I(outp_low, VSS) <+ V(outp_low, VSS) - outp_hold;
        I(outn_low, VSS) <+ V(outn_low, VSS) - outp_hold;
    end else begin
        I(vbp, VSS) <+ 1e-3 * (ddt(loop_tau * V(vbp, VSS)) - (node_mean - node_ref));
        I(c1_low, VSS) <+ V(c1_low, c1) + ddt(tau_gate * V(c1_low, VSS));
        I(c2_low, VSS) <+ V(c2_low, c2) + ddt(tau_gate * V(c2_low, VSS));
        I(c3_low, VSS) <+ V(c3_low, c3) + ddt(tau_gate * V(c3_low, VSS));
        I(c4_low, VSS) <+ V(c4_low, c4) + ddt(tau_gate * V(c4_low, VSS));
    end

    // The follower memories start a transient at outp_start where it is
    // given, because the LO ripple pulls OUTP well away from its operating
    // point and the memories take milliseconds to follow.
    if (!frozen) begin
        if (analysis("static") && outp_start > 0) begin
            I(outp_low, VSS) <+ V(outp_low, VSS) - outp_start;
            I(outn_low, VSS) <+ V(outn_low, VSS) - outp_start;
        end else begin
            I(outp_low, VSS) <+ V(outp_low, outp) + ddt(tau_gate * V(outp_low, VSS));
            I(outn_low, VSS) <+ V(outn_low, outn) + ddt(tau_gate * V(outn_low, VSS));
        end
    end

    // pairs: sections 1 and 2 into OUTP, 3 and 4 into OUTN
    a1 = V(c1, c1_low);
    a2 = V(c2, c2_low);
    a3 = V(c3, c3_low);
    a4 = V(c4, c4_low);
    load_p = V(outp, VSS);
    load_n = V(outn, VSS);
    outp_level = 0.5 * (load_p + load_n);
    pair_out_p = surface(vgn + pair_n * a1, load_p, `PN) - surface(vgp + pair_p * a1, load_p, `PP)
               + surface(vgn + pair_n * a2, load_p, `PN) - surface(vgp + pair_p * a2, load_p, `PP);
    pair_out_n = surface(vgn + pair_n * a3, load_n, `PN) - surface(vgp + pair_p * a3, load_n, `PP)
               + surface(vgn + pair_n * a4, load_n, `PN) - surface(vgp + pair_p * a4, load_n, `PP);

    // IF nodes: pairs, diode loads, resistor and node capacitance
    I(outp, VSS) <+ ddt(c_out * load_p) + pair_out_p + curve(load_p, `LD);
    I(outn, VSS) <+ ddt(c_out * load_n) + pair_out_n + curve(load_n, `LD);
    I(outp, outn) <+ V(outp, outn) / r_diff;

    // pair and diode load noise at this instant
    gm_pair_p = abs(surface(vgn + pair_n * a1 + step, load_p, `PN) - surface(vgn + pair_n * a1 - step, load_p, `PN))
              + abs(surface(vgp + pair_p * a1 + step, load_p, `PP) - surface(vgp + pair_p * a1 - step, load_p, `PP))
              + abs(surface(vgn + pair_n * a2 + step, load_p, `PN) - surface(vgn + pair_n * a2 - step, load_p, `PN))
              + abs(surface(vgp + pair_p * a2 + step, load_p, `PP) - surface(vgp + pair_p * a2 - step, load_p, `PP))
              + abs(curve(load_p + step, `LD) - curve(load_p - step, `LD));
    gm_pair_n = abs(surface(vgn + pair_n * a3 + step, load_n, `PN) - surface(vgn + pair_n * a3 - step, load_n, `PN))
              + abs(surface(vgp + pair_p * a3 + step, load_n, `PP) - surface(vgp + pair_p * a3 - step, load_n, `PP))
              + abs(surface(vgn + pair_n * a4 + step, load_n, `PN) - surface(vgn + pair_n * a4 - step, load_n, `PN))
              + abs(surface(vgp + pair_p * a4 + step, load_n, `PP) - surface(vgp + pair_p * a4 - step, load_n, `PP))
              + abs(curve(load_n + step, `LD) - curve(load_n - step, `LD));
    noise_out_p = fourkt * gamma * gm_pair_p / (2 * step);
    noise_out_n = fourkt * gamma * gm_pair_n / (2 * step);
    I(outp, VSS) <+ white_noise(noise_out_p, "back_end_p");
    I(outn, VSS) <+ white_noise(noise_out_n, "back_end_n");
    I(outp, outn) <+ white_noise(fourkt / r_diff, "resistor");

    // followers into the loaded IF pins
    V(IFP, VSS) <+ enable * curve(vfg + if_gain * V(outp, outp_low), `FL);
    V(IFN, VSS) <+ enable * curve(vfg + if_gain * V(outn, outn_low), `FL);
end

endmodule
