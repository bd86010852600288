// ilmota behavioural model: two-pole differential path with a tanh-limited
// first stage, a first-order CM loop, reset equalisers and power-down.
// Defaults are the fit of the extracted core at tt (1.8 V, 27 C) by the model
// bench, model/fit.py, in both ranges.

`include "constants.vams"
`include "disciplines.vams"

module ilmota(vdd, vss, inp, inn, outp, outn, vocm, ibias, pd, quarter, rst, sc, phase1, phase2, preset);
    inout vdd, vss, inp, inn, outp, outn, vocm, ibias, pd, quarter, rst, sc, phase1, phase2, preset;
    electrical vdd, vss, inp, inn, outp, outn, vocm, ibias, pd, quarter, rst, sc, phase1, phase2, preset;

    // differential state after the first stage, after the second pole, and CM state
    electrical n1, n2, ncm;

    // differential path, per range
    (* type="instance" *) parameter real gain_db_full = 83.4 from (0:200);
    (* type="instance" *) parameter real gain_db_quarter = 81.2 from (0:200);
    (* type="instance" *) parameter real p1_full = 6.19e3 from (0:inf);
    (* type="instance" *) parameter real p1_quarter = 1.92e3 from (0:inf);
    (* type="instance" *) parameter real p2_full = 233e6 from (0:inf);
    (* type="instance" *) parameter real p2_quarter = 29e6 from (0:inf);
    (* type="instance" *) parameter real slew_full = 109e6 from (0:inf);
    (* type="instance" *) parameter real slew_quarter = 24.9e6 from (0:inf);

    // CM loop, per range
    (* type="instance" *) parameter real cm_gain_db_full = 73.6 from (0:200);
    (* type="instance" *) parameter real cm_gain_db_quarter = 73.5 from (0:200);
    (* type="instance" *) parameter real cm_pole_full = 4.06e3 from (0:inf);
    (* type="instance" *) parameter real cm_pole_quarter = 1.05e3 from (0:inf);

    // gate capacitance per input, per range (disabled slices load the inputs less)
    (* type="instance" *) parameter real cin_full = 0.59e-12 from [0:inf);
    (* type="instance" *) parameter real cin_quarter = 0.31e-12 from [0:inf);

    // supply current while on, and leakage
    (* type="instance" *) parameter real idd_full = 1.12e-3 from [0:inf);
    (* type="instance" *) parameter real idd_quarter = 0.288e-3 from [0:inf);
    (* type="instance" *) parameter real rleak = 180e6 from (0:inf);

    // input, output and pins
    (* type="instance" *) parameter real vos = 0;
    (* type="instance" *) parameter real rout = 10 from (0:inf);
    (* type="instance" *) parameter real vswing = 0.75 from (0:inf);
    (* type="instance" *) parameter real req = 300 from (0:inf);
    (* type="instance" *) parameter real rpd = 3e3 from (0:inf);
    (* type="instance" *) parameter real tclear = 1e-9 from (0:inf);
    (* type="instance" *) parameter real vibias = 0.45;
    (* type="instance" *) parameter real ribias = 20e3 from (0:inf);
    (* type="instance" *) parameter real vsharp = 0.02 from (0:inf);

    // Internal nodes run at about 1 MOhm so their currents look physical. Their
    // capacitances are fixed at the full-rate values and the range moves the
    // resistances, because a capacitance that changed with the rate pin would move
    // the stored charge's voltage at a rate change.
    localparam real rnode = 1e6;
    localparam real ismooth = 1e-9;

    real half, quarter_on, reset_on, enable;
    real gain, p1, p2, slew_rate, cm_gain, cm_pole, idd, cin;
    real r1, r2, rcm, gm, c1, c2, ccm, imax, i1, vid;
    real ocm, vod, vodmax, vtargetp, vtargetn, ioutp, ioutn, vbias;

    analog begin
        // pin levels against half the supply
        half = V(vdd, vss) / 2;
        quarter_on = 0.5 * (1 + tanh((V(quarter, vss) - half) / vsharp));
        reset_on = 0.5 * (1 + tanh((V(rst, vss) - half) / vsharp));
        enable = 0.5 * (1 - tanh((V(pd, vss) - half) / vsharp));

        // range
        gain = pow(10, ((1 - quarter_on) * gain_db_full + quarter_on * gain_db_quarter) / 20);
        p1 = (1 - quarter_on) * p1_full + quarter_on * p1_quarter;
        p2 = (1 - quarter_on) * p2_full + quarter_on * p2_quarter;
        slew_rate = (1 - quarter_on) * slew_full + quarter_on * slew_quarter;
        cm_gain = pow(10, ((1 - quarter_on) * cm_gain_db_full + quarter_on * cm_gain_db_quarter) / 20);
        cm_pole = (1 - quarter_on) * cm_pole_full + quarter_on * cm_pole_quarter;
        idd = (1 - quarter_on) * idd_full + quarter_on * idd_quarter;
        cin = (1 - quarter_on) * cin_full + quarter_on * cin_quarter;

        // first stage: gm into r1 || c1, its current limited to slew_rate * c1
        c1 = 1 / (`M_TWO_PI * p1_full * rnode);
        r1 = 1 / (`M_TWO_PI * p1 * c1);
        gm = gain / r1;
        imax = slew_rate * c1;
        vid = V(inp, inn) + vos;
        i1 = imax * tanh(gm * vid / imax);
        I(n1) <+ ddt(c1 * V(n1)) + V(n1) / r1 - enable * i1;

        // second pole, unity gain
        c2 = 1 / (`M_TWO_PI * p2_full * rnode);
        r2 = 1 / (`M_TWO_PI * p2 * c2);
        I(n2) <+ ddt(c2 * V(n2)) + enable * (V(n2) - V(n1)) / r2;

        // CM loop: gain cm_gain around the sensed output CM, pole cm_pole
        ccm = 1 / (`M_TWO_PI * cm_pole_full * rnode);
        rcm = 1 / (`M_TWO_PI * cm_pole * ccm);
        ocm = (V(outp, vss) + V(outn, vss)) / 2;
        I(ncm) <+ ddt(ccm * V(ncm))
            + enable * (V(ncm) - half - cm_gain * (V(vocm, vss) - ocm)) / rcm;

        // Reset shorts the differential states and power-down clears every state,
        // each within about tclear.
        I(n1) <+ (enable * reset_on + 1 - enable) * c1 / tclear * V(n1);
        I(n2) <+ (enable * reset_on + 1 - enable) * c2 / tclear * V(n2);
        I(ncm) <+ (1 - enable) * ccm / tclear * V(ncm);

        // outputs through rout, swing limited smoothly at +-vswing per side
        vodmax = 2 * vswing;
        vod = V(n2) / pow(1 + pow(V(n2) / vodmax, 8), 0.125);
        vtargetp = V(ncm) + vod / 2;
        vtargetn = V(ncm) - vod / 2;
        ioutp = enable * (vtargetp - V(outp, vss)) / rout;
        ioutn = enable * (vtargetn - V(outn, vss)) / rout;

        // Output current is sourced from vdd and sunk to vss. The two halves
        // differ by exactly iout and share only the small ismooth term.
        I(vdd, outp) <+ 0.5 * (ioutp + sqrt(ioutp * ioutp + ismooth * ismooth));
        I(outp, vss) <+ 0.5 * (-ioutp + sqrt(ioutp * ioutp + ismooth * ismooth));
        I(vdd, outn) <+ 0.5 * (ioutn + sqrt(ioutn * ioutn + ismooth * ismooth));
        I(outn, vss) <+ 0.5 * (-ioutn + sqrt(ioutn * ioutn + ismooth * ismooth));

        // reset equaliser across the outputs, power-down pulls to vss
        I(outp, outn) <+ reset_on * V(outp, outn) / req;
        I(outp, vss) <+ (1 - enable) * V(outp, vss) / rpd;
        I(outn, vss) <+ (1 - enable) * V(outn, vss) / rpd;

        // inputs
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // bias input: a diode-like sink while on, junction leakage only in power-down
        vbias = V(ibias, vss) - vibias;
        I(ibias, vss) <+ enable * 0.5 * (vbias + sqrt(vbias * vbias + 1e-4)) / ribias
            + V(ibias, vss) / rleak;

        // supply
        I(vdd, vss) <+ enable * idd * tanh(V(vdd, vss) / 0.1) + V(vdd, vss) / rleak;
    end
endmodule
