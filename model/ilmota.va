// ilmota behavioural model: folded-cascode first stage, class-A second stage per
// side with Miller compensation, and a CM loop on the first stage's output fed by
// the CT sense network or by the SC sense and refresh capacitors. Defaults are the
// fit of the extracted core at tt (1.8 V, 27 C) by the model bench, model/fit.py,
// in both ranges and both CMFB modes.

`include "constants.vams"
`include "disciplines.vams"

module ilmota(vdd, vss, inp, inn, outp, outn, vocm, ibias, pd, quarter, rst, sc, phase1, phase2, preset);
    inout vdd, vss, inp, inn, outp, outn, vocm, ibias, pd, quarter, rst, sc, phase1, phase2, preset;
    electrical vdd, vss, inp, inn, outp, outn, vocm, ibias, pd, quarter, rst, sc, phase1, phase2, preset;

    // first-stage current (fold pole), the pair's tail, first-stage outputs,
    // Miller midpoints, output-stage gates, CM sense, the SC control node and
    // the CM loop's state
    electrical fold, tail_node, o1p, o1n, czp, czn, gatep, gaten, senp, senn, sense, control, cmc;

    // refresh capacitors' plates, top and bottom per side
    electrical crtp, crbp, crtn, crbn;

    // first stage, per range
    (* type="instance" *) parameter real gm1_full = 646e-6 from (0:inf);
    (* type="instance" *) parameter real gm1_quarter = 161.9e-6 from (0:inf);
    (* type="instance" *) parameter real tail_full = 134.3e-6 from (0:inf);
    (* type="instance" *) parameter real tail_quarter = 31.25e-6 from (0:inf);
    (* type="instance" *) parameter real fold_pole_full = 423.2e6 from (0:inf);
    (* type="instance" *) parameter real fold_pole_quarter = 223.8e6 from (0:inf);
    (* type="instance" *) parameter real g1_full = 720.7e-9 from (0:inf);
    (* type="instance" *) parameter real g1_quarter = 180.8e-9 from (0:inf);
    (* type="instance" *) parameter real c1_full = 657.2e-15 from (0:inf);
    (* type="instance" *) parameter real c1_quarter = 253.6e-15 from (0:inf);
    (* type="instance" *) parameter real o1_low_full = -0.7461;
    (* type="instance" *) parameter real o1_low_quarter = -0.7462;
    (* type="instance" *) parameter real o1_high_full = 0.9157;
    (* type="instance" *) parameter real o1_high_quarter = 0.9156;

    // the pair's tail node, per range: it follows the input CM through
    // tail_follow and draws tail_g and tail_c's current from the fold
    (* type="instance" *) parameter real tail_g_full = 29.5e-6 from [0:inf);
    (* type="instance" *) parameter real tail_g_quarter = 7.734e-6 from [0:inf);
    (* type="instance" *) parameter real tail_c_full = 1.53e-12 from [0:inf);
    (* type="instance" *) parameter real tail_c_quarter = 435.4e-15 from [0:inf);
    (* type="instance" *) parameter real tail_follow_full = 281.3e-6 from (0:inf);
    (* type="instance" *) parameter real tail_follow_quarter = 45.7e-6 from (0:inf);
    (* type="instance" *) parameter real tail_swing_full = 0.3845 from [0:inf);
    (* type="instance" *) parameter real tail_swing_quarter = 0.005758 from [0:inf);

    // Miller compensation, per range
    (* type="instance" *) parameter real cc_full = 1.062e-12 from (0:inf);
    (* type="instance" *) parameter real cc_quarter = 1.073e-12 from (0:inf);
    (* type="instance" *) parameter real rz_full = 1.236e3 from (0:inf);
    (* type="instance" *) parameter real rz_quarter = 1.248e3 from (0:inf);

    // second stage, per side and range
    (* type="instance" *) parameter real gm2_full = 0.005753 from (0:inf);
    (* type="instance" *) parameter real gm2_quarter = 0.001442 from (0:inf);
    (* type="instance" *) parameter real gate_pole_full = 5.123e9 from (0:inf);
    (* type="instance" *) parameter real gate_pole_quarter = 3.576e9 from (0:inf);
    (* type="instance" *) parameter real i2_full = 434.6e-6 from (0:inf);
    (* type="instance" *) parameter real i2_quarter = 108.7e-6 from (0:inf);
    (* type="instance" *) parameter real sink_exponent_full = 1.68 from (0:inf);
    (* type="instance" *) parameter real sink_exponent_quarter = 1.677 from (0:inf);
    (* type="instance" *) parameter real g2_full = 315.4e-6 from (0:inf);
    (* type="instance" *) parameter real g2_quarter = 79.08e-6 from (0:inf);
    (* type="instance" *) parameter real c2_full = 617.9e-15 from (0:inf);
    (* type="instance" *) parameter real c2_quarter = 588.7e-15 from (0:inf);

    // CM loop of the continuous-time CMFB: mode switch and sense resistor per
    // side in series, bypass capacitor per side straight to the sense node, the
    // sense node's own capacitance and its pull to vss in SC mode, and per
    // range the error amplifiers' gate load, the correction's transconductance
    // per side into o1, its pole and the first stage's CM output conductance
    (* type="instance" *) parameter real rsense = 60.03e3 from (0:inf);
    (* type="instance" *) parameter real csense = 1.026e-12 from [0:inf);
    (* type="instance" *) parameter real rswitch = 407.6 from (0:inf);
    (* type="instance" *) parameter real csense_node = 76.46e-15 from [0:inf);
    (* type="instance" *) parameter real rpull = 2.309e3 from (0:inf);
    (* type="instance" *) parameter real cgate_full = 107e-15 from (0:inf);
    (* type="instance" *) parameter real cgate_quarter = 84.54e-15 from (0:inf);
    (* type="instance" *) parameter real cm_gm_full = 150e-6 from (0:inf);
    (* type="instance" *) parameter real cm_gm_quarter = 37.21e-6 from (0:inf);
    (* type="instance" *) parameter real cm_pole_full = 52.67e6 from (0:inf);
    (* type="instance" *) parameter real cm_pole_quarter = 49.25e6 from (0:inf);
    (* type="instance" *) parameter real cm_g1_full = 574.5e-9 from (0:inf);
    (* type="instance" *) parameter real cm_g1_quarter = 142.6e-9 from (0:inf);

    // CM loop of the SC CMFB: sense capacitance per side from each output to the
    // control node (loading the outputs in both modes), the node's own capacitance,
    // the refresh switches' resistance, the preset's hold, and per range the
    // refresh capacitance per side, the correction from the control node into o1,
    // its pole, the first stage's CM output conductance and the error amplifiers'
    // gate load, off at vss
    (* type="instance" *) parameter real csc = 163.1e-15 from (0:inf);
    (* type="instance" *) parameter real ccontrol = 281.4e-15 from [0:inf);
    (* type="instance" *) parameter real cr_full = 167.9e-15 from [0:inf);
    (* type="instance" *) parameter real cr_quarter = 41.97e-15 from [0:inf);
    (* type="instance" *) parameter real rphase = 7.05e3 from (0:inf);
    (* type="instance" *) parameter real rpreset = 10e3 from (0:inf);
    (* type="instance" *) parameter real cm_gm_sc_full = 212.3e-6 from (0:inf);
    (* type="instance" *) parameter real cm_gm_sc_quarter = 47.01e-6 from (0:inf);
    (* type="instance" *) parameter real cm_pole_sc_full = 84.96e6 from (0:inf);
    (* type="instance" *) parameter real cm_pole_sc_quarter = 76.13e6 from (0:inf);
    (* type="instance" *) parameter real cm_g1_sc_full = 581.3e-9 from (0:inf);
    (* type="instance" *) parameter real cm_g1_sc_quarter = 142.2e-9 from (0:inf);
    (* type="instance" *) parameter real cgate_sc_full = 86.73e-15 from (0:inf);
    (* type="instance" *) parameter real cgate_sc_quarter = 86.73e-15 from (0:inf);

    // gate capacitance per input, per range (disabled slices load the inputs less)
    (* type="instance" *) parameter real cin_full = 590.5e-15 from [0:inf);
    (* type="instance" *) parameter real cin_quarter = 309.8e-15 from [0:inf);

    // supply current while on, and leakage
    (* type="instance" *) parameter real idd_full = 0.001577 from [0:inf);
    (* type="instance" *) parameter real idd_quarter = 401.6e-6 from [0:inf);
    (* type="instance" *) parameter real rleak = 180e6 from (0:inf);

    // pins and fixed limits
    (* type="instance" *) parameter real vos = 0;
    (* type="instance" *) parameter real vicm = 1.0;
    (* type="instance" *) parameter real vsat = 0.1 from (0:inf);
    (* type="instance" *) parameter real req = 300 from (0:inf);
    (* type="instance" *) parameter real req1 = 1e3 from (0:inf);
    (* type="instance" *) parameter real rpd = 3e3 from (0:inf);
    (* type="instance" *) parameter real tclear = 1e-9 from (0:inf);
    (* type="instance" *) parameter real vibias = 0.45;
    (* type="instance" *) parameter real ribias = 20e3 from (0:inf);
    (* type="instance" *) parameter real vsharp = 0.02 from (0:inf);

    // The fold, gate and CM-loop states run at about 1 MOhm with capacitances
    // fixed at their full-rate values, and the range moves the resistances: a
    // capacitance that changed with the rate pin would move the stored charge's
    // voltage at a rate change. The fitted node capacitances do change with the
    // range, so each charge is written on the node's distance from its balanced
    // level, and a rate change at balance moves nothing. A capacitance times
    // ddt(V) instead makes OpenVAF add implicit equations, on which ngspice's
    // transient stalls.
    localparam real rnode = 1e6;
    localparam real rhold = 10;
    localparam real rfloat = 1e12;
    localparam real class_a_sharpness = 10;
    localparam real clamp_width = 0.02;
    localparam real clamp_g = 1e-3;

    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    real half, quarter_on, reset_on, enable, off, sc_on, ct_on;
    real phase1_on, phase2_on, preset_on, cr;
    real gm1, tail, fold_pole, g1, c1, o1_low, o1_high, cc, rz;
    real gm2, gate_pole, i2, sink_exponent, g2, c2;
    real cm_gm, cm_pole, cm_g1, cgate, tail_g, tail_c, tail_follow, tail_swing, cin, idd;
    real cfold, rfold, cgate_node, rgate_node, ccm, rcm;
    real vid, x1, idm, shift, itail_cm, icm, o1cm;
    real xp, xn, isinkp, isinkn;
    real clamp_p, clamp_n, vbias;

    analog begin
        // pin levels against half the supply
        half = V(vdd, vss) / 2;
        quarter_on = 0.5 * (1 + tanh((V(quarter, vss) - half) / vsharp));
        reset_on = 0.5 * (1 + tanh((V(rst, vss) - half) / vsharp));
        enable = 0.5 * (1 - tanh((V(pd, vss) - half) / vsharp));
        off = 1 - enable;
        sc_on = 0.5 * (1 + tanh((V(sc, vss) - half) / vsharp));
        ct_on = 1 - sc_on;
        phase1_on = sc_on * enable * 0.5 * (1 + tanh((V(phase1, vss) - half) / vsharp));
        phase2_on = sc_on * enable * 0.5 * (1 + tanh((V(phase2, vss) - half) / vsharp));
        preset_on = sc_on * 0.5 * (1 + tanh((V(preset, vss) - half) / vsharp));

        // range
        gm1 = (1 - quarter_on) * gm1_full + quarter_on * gm1_quarter;
        tail = (1 - quarter_on) * tail_full + quarter_on * tail_quarter;
        fold_pole = (1 - quarter_on) * fold_pole_full + quarter_on * fold_pole_quarter;
        g1 = (1 - quarter_on) * g1_full + quarter_on * g1_quarter;
        c1 = (1 - quarter_on) * c1_full + quarter_on * c1_quarter;
        o1_low = (1 - quarter_on) * o1_low_full + quarter_on * o1_low_quarter;
        o1_high = (1 - quarter_on) * o1_high_full + quarter_on * o1_high_quarter;
        cc = (1 - quarter_on) * cc_full + quarter_on * cc_quarter;
        rz = (1 - quarter_on) * rz_full + quarter_on * rz_quarter;
        gm2 = (1 - quarter_on) * gm2_full + quarter_on * gm2_quarter;
        gate_pole = (1 - quarter_on) * gate_pole_full + quarter_on * gate_pole_quarter;
        i2 = (1 - quarter_on) * i2_full + quarter_on * i2_quarter;
        sink_exponent = (1 - quarter_on) * sink_exponent_full + quarter_on * sink_exponent_quarter;
        g2 = (1 - quarter_on) * g2_full + quarter_on * g2_quarter;
        c2 = (1 - quarter_on) * c2_full + quarter_on * c2_quarter;
        cm_gm = ct_on * ((1 - quarter_on) * cm_gm_full + quarter_on * cm_gm_quarter)
            + sc_on * ((1 - quarter_on) * cm_gm_sc_full + quarter_on * cm_gm_sc_quarter);
        cm_pole = ct_on * ((1 - quarter_on) * cm_pole_full + quarter_on * cm_pole_quarter)
            + sc_on * ((1 - quarter_on) * cm_pole_sc_full + quarter_on * cm_pole_sc_quarter);
        cm_g1 = ct_on * ((1 - quarter_on) * cm_g1_full + quarter_on * cm_g1_quarter)
            + sc_on * ((1 - quarter_on) * cm_g1_sc_full + quarter_on * cm_g1_sc_quarter);
        cgate = ct_on * ((1 - quarter_on) * cgate_full + quarter_on * cgate_quarter)
            + sc_on * ((1 - quarter_on) * cgate_sc_full + quarter_on * cgate_sc_quarter);
        tail_g = (1 - quarter_on) * tail_g_full + quarter_on * tail_g_quarter;
        tail_c = (1 - quarter_on) * tail_c_full + quarter_on * tail_c_quarter;
        tail_follow = (1 - quarter_on) * tail_follow_full + quarter_on * tail_follow_quarter;
        tail_swing = (1 - quarter_on) * tail_swing_full + quarter_on * tail_swing_quarter;
        cin = (1 - quarter_on) * cin_full + quarter_on * cin_quarter;
        cr = (1 - quarter_on) * cr_full + quarter_on * cr_quarter;
        idd = (1 - quarter_on) * idd_full + quarter_on * idd_quarter;

        // first stage: tanh-limited pair current through the fold's pole
        vid = V(inp, inn) + vos;
        x1 = gm1 * vid / tail;
        idm = tail * tanh(x1);
        cfold = 1 / (`M_TWO_PI * fold_pole_full * rnode);
        rfold = 1 / (`M_TWO_PI * fold_pole * cfold);
        I(fold) <+ ddt(cfold * V(fold)) + (V(fold) - enable * rnode * idm) / rfold;
        I(fold) <+ off * cfold / tclear * V(fold);

        // The pair's tail node, from its level at an input CM of vicm, follows the
        // input CM and, as the pair switches, rises by (tail / 2 gm1) ln cosh(x1).
        // What the tail node draws comes from the fold, both sides alike.
        shift = V(inp, vss) / 2 + V(inn, vss) / 2 - vicm
            + tail_swing * tail / (2 * gm1) * (abs(x1) + ln(1 + exp(-2 * abs(x1))) - ln(2));
        I(tail_node) <+ ddt(tail_c * V(tail_node)) + tail_g * V(tail_node)
            + tail_follow * (V(tail_node) - shift);
        itail_cm = enable * tail_follow * (shift - V(tail_node));

        // CM loop: the sense network's midpoint against vocm, one pole, and a
        // correction into both o1 nodes. Each output reaches its sense resistor
        // through the mode switch, a transmission gate that one of its halves
        // keeps well on over the whole swing, so it is a resistor, rswitch. In SC
        // mode the switches cut the resistors from the outputs and the sense node
        // is pulled to vss, so the bypass capacitors load the outputs to vss, and
        // the control node drives the correction instead.
        I(outp, senp) <+ ct_on * V(outp, senp) / rswitch;
        I(outn, senn) <+ ct_on * V(outn, senn) / rswitch;
        I(senp, sense) <+ V(senp, sense) / rsense;
        I(senn, sense) <+ V(senn, sense) / rsense;
        I(outp, sense) <+ ddt(csense * V(outp, sense));
        I(outn, sense) <+ ddt(csense * V(outn, sense));
        I(sense, vss) <+ ddt((cgate + csense_node) * V(sense, vss)) + sc_on * V(sense, vss) / rpull;

        // SC sense capacitors to the control node, which stands for the slices'
        // control nodes less their balance level. In CT mode the control node is
        // held at vss through a small resistance, so the capacitors load the
        // outputs alone.
        I(outp, control) <+ ddt(csc * V(outp, control));
        I(outn, control) <+ ddt(csc * V(outn, control));
        I(control, vss) <+ ddt(ccontrol * V(control, vss)) + ct_on * V(control, vss) / rhold;

        // Refresh capacitors: on vocm and the control node's balance level (vss here)
        // in phase1, beside the sense capacitors in phase2. The switches are
        // conductances of the phase pins' levels, which ngspice follows like any
        // other pin. preset holds the control node at its balance level.
        I(crtp, crbp) <+ ddt(cr * V(crtp, crbp));
        I(crtn, crbn) <+ ddt(cr * V(crtn, crbn));
        I(crtp, vocm) <+ phase1_on * V(crtp, vocm) / rphase;
        I(crtn, vocm) <+ phase1_on * V(crtn, vocm) / rphase;
        I(crbp, vss) <+ phase1_on * V(crbp, vss) / rphase;
        I(crbn, vss) <+ phase1_on * V(crbn, vss) / rphase;
        I(crtp, outp) <+ phase2_on * V(crtp, outp) / rphase;
        I(crtn, outn) <+ phase2_on * V(crtn, outn) / rphase;
        I(crbp, control) <+ phase2_on * V(crbp, control) / rphase;
        I(crbn, control) <+ phase2_on * V(crbn, control) / rphase;
        I(crtp, vss) <+ V(crtp, vss) / rfloat;
        I(crtn, vss) <+ V(crtn, vss) / rfloat;
        I(crbp, vss) <+ V(crbp, vss) / rfloat;
        I(crbn, vss) <+ V(crbn, vss) / rfloat;
        I(control, vss) <+ V(control, vss) / rfloat;
        I(control, vss) <+ preset_on * V(control, vss) / rpreset;

        ccm = 1 / (`M_TWO_PI * cm_pole_full * rnode);
        rcm = 1 / (`M_TWO_PI * cm_pole * ccm);
        I(cmc) <+ ddt(ccm * V(cmc))
            + (V(cmc) - enable * (ct_on * V(sense, vocm) + sc_on * V(control, vss))) / rcm;
        I(cmc) <+ off * ccm / tclear * V(cmc);
        icm = enable * cm_gm * V(cmc);

        // first-stage outputs, in volts from the balanced level; the CM part of
        // the node conductance is cm_g1 and the DM part g1
        o1cm = (V(o1p) + V(o1n)) / 2;
        I(o1p) <+ ddt(c1 * V(o1p)) + g1 * V(o1p) + (cm_g1 - g1) * o1cm;
        I(o1n) <+ ddt(c1 * V(o1n)) + g1 * V(o1n) + (cm_g1 - g1) * o1cm;
        I(o1p) <+ V(fold) / (2 * rnode) + itail_cm / 2 - icm;
        I(o1n) <+ -V(fold) / (2 * rnode) + itail_cm / 2 - icm;

        // o1 stays within the levels where the fold's devices leave saturation
        clamp_p = clamp_width * (softplus((V(o1p) - o1_high) / clamp_width)
            - softplus((o1_low - V(o1p)) / clamp_width));
        clamp_n = clamp_width * (softplus((V(o1n) - o1_high) / clamp_width)
            - softplus((o1_low - V(o1n)) / clamp_width));
        I(o1p) <+ clamp_g * clamp_p;
        I(o1n) <+ clamp_g * clamp_n;

        // Miller capacitance with its nulling resistor
        I(o1p, czp) <+ V(o1p, czp) / rz;
        I(o1n, czn) <+ V(o1n, czn) / rz;
        I(czp, outp) <+ ddt(cc * (V(czp, outp) + V(vocm, vss)));
        I(czn, outn) <+ ddt(cc * (V(czn, outn) + V(vocm, vss)));

        // output-stage gates behind their pass switches
        cgate_node = 1 / (`M_TWO_PI * gate_pole_full * rnode);
        rgate_node = 1 / (`M_TWO_PI * gate_pole * cgate_node);
        I(gatep) <+ ddt(cgate_node * V(gatep)) + (V(gatep) - V(o1p)) / rgate_node;
        I(gaten) <+ ddt(cgate_node * V(gaten)) + (V(gaten) - V(o1n)) / rgate_node;

        // Second stage, class A: the PMOS load sources i2, the NMOS sinks i2 at
        // balance with slope gm2, never below zero, along a power law whose
        // exponent puts its largest current at o1_high. Both fade within about
        // vsat of their rail.
        xp = 1 + gm2 * V(gatep) / (sink_exponent * i2);
        xn = 1 + gm2 * V(gaten) / (sink_exponent * i2);
        isinkp = i2 * pow(softplus(class_a_sharpness * xp) / class_a_sharpness, sink_exponent);
        isinkn = i2 * pow(softplus(class_a_sharpness * xn) / class_a_sharpness, sink_exponent);
        I(vdd, outp) <+ enable * i2 * tanh(V(vdd, outp) / vsat);
        I(vdd, outn) <+ enable * i2 * tanh(V(vdd, outn) / vsat);
        I(outp, vss) <+ enable * (isinkp * tanh(V(outp, vss) / vsat) + g2 * V(outp, vocm));
        I(outn, vss) <+ enable * (isinkn * tanh(V(outn, vss) / vsat) + g2 * V(outn, vocm));
        I(outp, vss) <+ ddt(c2 * V(outp, vocm));
        I(outn, vss) <+ ddt(c2 * V(outn, vocm));

        // Reset equalises o1p-o1n and outp-outn. Power-down clears o1 to its
        // balanced level within about tclear and pulls the outputs to vss.
        I(o1p, o1n) <+ reset_on * V(o1p, o1n) / req1;
        I(outp, outn) <+ reset_on * V(outp, outn) / req;
        I(o1p) <+ off * c1 / tclear * V(o1p);
        I(o1n) <+ off * c1 / tclear * V(o1n);
        I(outp, vss) <+ off * V(outp, vss) / rpd;
        I(outn, vss) <+ off * V(outn, vss) / rpd;

        // inputs
        I(inp, vss) <+ ddt(cin * (V(inp, vss) - vicm));
        I(inn, vss) <+ ddt(cin * (V(inn, vss) - vicm));

        // bias input: a diode-like sink while on, junction leakage only in power-down
        vbias = V(ibias, vss) - vibias;
        I(ibias, vss) <+ enable * 0.5 * (vbias + sqrt(vbias * vbias + 1e-4)) / ribias
            + V(ibias, vss) / rleak;

        // supply: the output stages' i2 come from vdd above, the rest here
        I(vdd, vss) <+ enable * max(idd - 2 * i2, 0) * tanh(V(vdd, vss) / 0.1)
            + V(vdd, vss) / rleak;
    end
endmodule
