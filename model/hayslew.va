// Hayslew behavioural model

`include "constants.vams"
`include "disciplines.vams"

module hayslew_model(inp, inn, outp, outn, vocm, sel0, sel6, sel12, pd, vdd, vss);
    inout inp, inn, outp, outn, vocm, sel0, sel6, sel12, pd, vdd, vss;
    electrical inp, inn, outp, outn, vocm, sel0, sel6, sel12, pd, vdd, vss;
    electrical tp6, tp10, tp15, tn6, tn10, tn15;
    electrical vgp, vgn, x1p, x1n, m1, x2p, x2n, m2, cmc, tail1, tail2;

    // Defaults are the typical corner's card (design/model_card.py, tt).

    // gain network
    parameter real runit = 133.411 from (0:inf);
    parameter real ron = 24.6407 from (0:inf);
    parameter real rshunt0 = 6292.07 from (0:inf);
    parameter real rshunt6 = 14054.4 from (0:inf);
    parameter real ctap = 2.64966e-13 from [0:inf);
    parameter real vselwidth = 0.03 from (0:inf);
    parameter real roff = 1e12 from (0:inf);

    // summing nodes, the input pair's gates
    parameter real cin = 4.08671e-13 from [0:inf);
    parameter real cgd1 = 1.34751e-13 from [0:inf);

    // stage 1, node x1
    parameter real gm1 = 0.00324622 from (0:inf);
    parameter real iq1 = 0.000262678 from (0:inf);
    parameter real gpair1 = 4.47656e-05 from [0:inf);
    parameter real gload1 = 4.755e-05 from [0:inf);
    parameter real gmload1 = 0.00160315 from (0:inf);
    parameter real rmid1 = 9990.45 from (0:inf);
    parameter real cload1 = 9.39467e-13 from [0:inf);
    parameter real v1q = 0.531852;
    parameter real cs1 = 9.98832e-13 from [0:inf);
    parameter real cf12 = 6.92793e-14 from [0:inf);
    parameter real cm1 = 1.35287e-11 from [0:inf);
    parameter real vgq = 0.34618;
    parameter real vtail1q = 0.840796;
    parameter real ctail1 = 7.34821e-13 from [0:inf);
    parameter real cgs1 = 2.57074e-12 from [0:inf);
    parameter real vdsat1 = 0.158832 from (0:inf);

    // stage 2, node x2
    parameter real gm2 = 0.0023202 from (0:inf);
    parameter real iq2 = 0.000120859 from (0:inf);
    parameter real gpair2 = 9.36902e-05 from [0:inf);
    parameter real gload2 = 1.36824e-05 from [0:inf);
    parameter real gmload2 = 0.000926715 from (0:inf);
    parameter real rmid2 = 9990.45 from (0:inf);
    parameter real cload2 = 1.93104e-13 from [0:inf);
    parameter real v2q = 0.597042;
    parameter real cs2 = 4.74969e-13 from [0:inf);
    parameter real cf23 = 3.36404e-14 from [0:inf);
    parameter real cm2 = 6.00942e-13 from [0:inf);
    parameter real vtail2q = 0.245453;
    parameter real ctail2 = 7.48466e-14 from [0:inf);
    parameter real vdsat2 = 0.126651 from (0:inf);

    // stage 3, the outputs
    parameter real gm3 = 0.00335912 from (0:inf);
    parameter real i3q = 0.000432685 from (0:inf);
    parameter real i3peak = 0.0033451 from (0:inf);
    parameter real g3 = 0.000157081 from [0:inf);
    parameter real cs3 = 1.71877e-13 from [0:inf);

    // common-mode feedback
    parameter real gdda = 0.00010028 from (0:inf);
    parameter real gcmc = 2.07197e-06 from (0:inf);
    parameter real gmcm = 0.00168629 from (0:inf);
    parameter real ccx = 1.5079e-12 from [0:inf);
    parameter real ccmc = 3.23856e-13 from [0:inf);

    // stage-1 drain noise, each side
    parameter real in1white = 9.71551e-23 from [0:inf);
    parameter real in1flicker = 3.09294e-17 from [0:inf);

    // power-down clamp of the tail nodes
    parameter real gclamp = 1e-3 from (0:inf);

    real on0, on6, on12, g0, g6, g12, gshunt0, gshunt6, kt4, awake;
    real vov1, k1, vth1, g1q, i1p, i1n, nut2, g2q, i2p, i2n, i3p, i3n, vcmout;

    // Saturation of a device's current against its drain voltage: the
    // square-law triode curve with tanh(vds / vdsat) as the effective drain
    // voltage. A plain tanh(vds / vdsat) would add 330 uS to stage 2 at
    // ss_hot, where the devices' own output conductance is 120 uS.
    analog function real saturation;
        input vds, vdsat;
        real vds, vdsat;
        real u;
        begin
            u = tanh(max(vds, 0) / vdsat);
            saturation = 1 - (1 - u) * (1 - u);
        end
    endfunction

    // slope of saturation() over its value, the conductance it adds per ampere
    analog function real saturation_slope;
        input vds, vdsat;
        real vds, vdsat;
        real u;
        begin
            u = tanh(max(vds, 0) / vdsat);
            saturation_slope = 2 * (1 - u) * (1 - u * u) / vdsat / (1 - (1 - u) * (1 - u));
        end
    endfunction

    // tanh limit with its own bound on each side
    analog function real limited;
        input drive, high, low;
        real drive, high, low;
        begin
            if (drive > 0)
                limited = high * tanh(drive / high);
            else
                limited = low * tanh(drive / low);
        end
    endfunction

    // Class-A driver: square law from its quiescent current, off below it.
    // With x2n at 0.311 V at ss_cold's peak rate it gives 940 uA where the
    // transistors' driver carries 974 uA and a linear drive of the same gm3
    // gives 820 uA.
    analog function real classa;
        input drive, quiescent;
        real drive, quiescent;
        real x;
        begin
            x = drive / (2 * quiescent);
            if (x > -1)
                classa = quiescent * ((1 + x) * (1 + x) - 1);
            else
                classa = -quiescent;
        end
    endfunction

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // select switches, a smooth step at half the supply
        on0 = 0.5 * (1 + tanh((V(sel0, vss) - 0.5 * V(vdd, vss)) / vselwidth));
        on6 = 0.5 * (1 + tanh((V(sel6, vss) - 0.5 * V(vdd, vss)) / vselwidth));
        on12 = 0.5 * (1 + tanh((V(sel12, vss) - 0.5 * V(vdd, vss)) / vselwidth));
        g0 = on0 / ron + 1 / roff;
        g6 = on6 / ron + 1 / roff;
        g12 = on12 / ron + 1 / roff;
        gshunt0 = on0 / rshunt0 + 1 / roff;
        gshunt6 = on6 / rshunt6 + 1 / roff;

        // power-down, a smooth step at half the supply like the selects
        awake = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vselwidth));

        // inp string to outn, taps at 6, 10 and 15 units
        I(inp, tp6) <+ V(inp, tp6) / (6 * runit) + white_noise(kt4 / (6 * runit), "string");
        I(tp6, tp10) <+ V(tp6, tp10) / (4 * runit) + white_noise(kt4 / (4 * runit), "string");
        I(tp10, tp15) <+ V(tp10, tp15) / (5 * runit) + white_noise(kt4 / (5 * runit), "string");
        I(tp15, outn) <+ V(tp15, outn) / (15 * runit) + white_noise(kt4 / (15 * runit), "string");

        // inn string to outp
        I(inn, tn6) <+ V(inn, tn6) / (6 * runit) + white_noise(kt4 / (6 * runit), "string");
        I(tn6, tn10) <+ V(tn6, tn10) / (4 * runit) + white_noise(kt4 / (4 * runit), "string");
        I(tn10, tn15) <+ V(tn10, tn15) / (5 * runit) + white_noise(kt4 / (5 * runit), "string");
        I(tn15, outp) <+ V(tn15, outp) / (15 * runit) + white_noise(kt4 / (15 * runit), "string");

        // tap switches to the summing nodes
        I(tp6, vgp) <+ g12 * V(tp6, vgp) + white_noise(kt4 * g12, "switch");
        I(tp10, vgp) <+ g6 * V(tp10, vgp) + white_noise(kt4 * g6, "switch");
        I(tp15, vgp) <+ g0 * V(tp15, vgp) + white_noise(kt4 * g0, "switch");
        I(tn6, vgn) <+ g12 * V(tn6, vgn) + white_noise(kt4 * g12, "switch");
        I(tn10, vgn) <+ g6 * V(tn10, vgn) + white_noise(kt4 * g6, "switch");
        I(tn15, vgn) <+ g0 * V(tn15, vgn) + white_noise(kt4 * g0, "switch");

        // shunts that hold the summing node at codes 00 and 01
        I(tp15, vss) <+ gshunt0 * V(tp15, vss) + white_noise(kt4 * gshunt0, "shunt");
        I(tn15, vss) <+ gshunt0 * V(tn15, vss) + white_noise(kt4 * gshunt0, "shunt");
        I(tp10, vss) <+ gshunt6 * V(tp10, vss) + white_noise(kt4 * gshunt6, "shunt");
        I(tn10, vss) <+ gshunt6 * V(tn10, vss) + white_noise(kt4 * gshunt6, "shunt");

        // switch and wiring capacitance at each tap
        I(tp6, vss) <+ ctap * ddt(V(tp6, vss));
        I(tp10, vss) <+ ctap * ddt(V(tp10, vss));
        I(tp15, vss) <+ ctap * ddt(V(tp15, vss));
        I(tn6, vss) <+ ctap * ddt(V(tn6, vss));
        I(tn10, vss) <+ ctap * ddt(V(tn10, vss));
        I(tn15, vss) <+ ctap * ddt(V(tn15, vss));

        // input pair's gates
        I(vgp, vss) <+ cin * ddt(V(vgp, vss));
        I(vgn, vss) <+ cin * ddt(V(vgn, vss));
        I(vgp, tail1) <+ cgs1 * ddt(V(vgp, tail1));
        I(vgn, tail1) <+ cgs1 * ddt(V(vgn, tail1));
        I(vgp, x1p) <+ cgd1 * ddt(V(vgp, x1p));
        I(vgn, x1n) <+ cgd1 * ddt(V(vgn, x1n));

        // Stage 1: square-law devices on their own tail node. A tanh split of
        // the same gm gives 0.76 of the tail at the step's mid-edge gate drive
        // where the pair gives 0.87, and the step then runs slow. The tail
        // node falls with the on side's gate, and the gates' capacitance to it
        // gives the pair up to 1.25 times its tail current during the edge, as
        // the transistors do when cold.
        vov1 = 2 * iq1 / gm1;
        k1 = iq1 / (vov1 * vov1);
        vth1 = vtail1q - vgq - vov1;
        g1q = iq1 * saturation_slope(vtail1q - v1q, vdsat1);
        i1p = awake * k1 * pow(max(V(tail1, vgp) - vth1, 0), 2)
            * saturation(V(tail1, x1p), vdsat1) / saturation(vtail1q - v1q, vdsat1);
        i1n = awake * k1 * pow(max(V(tail1, vgn) - vth1, 0), 2)
            * saturation(V(tail1, x1n), vdsat1) / saturation(vtail1q - v1q, vdsat1);
        I(tail1, vss) <+ -2 * awake * iq1 + ctail1 * ddt(V(tail1, vss));
        I(tail1, x1p) <+ i1p;
        I(tail1, x1n) <+ i1n;

        // Powered down, the tail nodes lose every DC path, so both are
        // clamped to vss as the transistors' bias lines are pulled to the rails.
        I(tail1, vss) <+ (1 - awake) * gclamp * V(tail1, vss);

        // loads gated from the midpoint m1
        I(x1p, vss) <+ awake * (iq1 + gmload1 * (V(m1, vss) - v1q)) + cs1 * ddt(V(x1p, vss));
        I(x1n, vss) <+ awake * (iq1 + gmload1 * (V(m1, vss) - v1q)) + cs1 * ddt(V(x1n, vss));
        I(x1p, vss) <+ (max(gpair1 - g1q, 0) * i1p / iq1 + gload1) * (V(x1p, vss) - v1q);
        I(x1n, vss) <+ (max(gpair1 - g1q, 0) * i1n / iq1 + gload1) * (V(x1n, vss) - v1q);
        I(x1p, vss) <+ white_noise(awake * in1white, "stage1") + flicker_noise(awake * in1flicker, 1, "stage1");
        I(x1n, vss) <+ white_noise(awake * in1white, "stage1") + flicker_noise(awake * in1flicker, 1, "stage1");
        I(x1p, m1) <+ V(x1p, m1) / rmid1 + white_noise(kt4 / rmid1, "midpoint");
        I(x1n, m1) <+ V(x1n, m1) / rmid1 + white_noise(kt4 / rmid1, "midpoint");
        I(m1, vss) <+ cload1 * ddt(V(m1, vss));
        I(x1p, x2p) <+ cf12 * ddt(V(x1p, x2p));
        I(x1n, x2n) <+ cf12 * ddt(V(x1n, x2n));

        // Stage 2: exponential devices on their own tail node, which split the
        // tail as a tanh of the drive. Near the hot corners they leave
        // saturation as x2 falls toward the tail, which holds x2 near 0.34 V at
        // ss_hot as the transistors do.
        nut2 = iq2 / gm2;
        g2q = iq2 * saturation_slope(v2q - vtail2q, vdsat2);
        i2p = awake * iq2 * limexp((V(x1p, tail2) - v1q + vtail2q) / nut2)
            * saturation(V(x2p, tail2), vdsat2) / saturation(v2q - vtail2q, vdsat2);
        i2n = awake * iq2 * limexp((V(x1n, tail2) - v1q + vtail2q) / nut2)
            * saturation(V(x2n, tail2), vdsat2) / saturation(v2q - vtail2q, vdsat2);
        I(tail2, vss) <+ 2 * awake * iq2 + ctail2 * ddt(V(tail2, vss));
        I(tail2, vss) <+ (1 - awake) * gclamp * V(tail2, vss);
        I(x2p, tail2) <+ i2p;
        I(x2n, tail2) <+ i2n;

        // loads gated from the midpoint m2
        I(x2p, vss) <+ awake * (-iq2 + gmload2 * (V(m2, vss) - v2q)) + cs2 * ddt(V(x2p, vss));
        I(x2n, vss) <+ awake * (-iq2 + gmload2 * (V(m2, vss) - v2q)) + cs2 * ddt(V(x2n, vss));
        I(x2p, vss) <+ (max(gpair2 - g2q, 0) * i2p / iq2 + gload2) * (V(x2p, vss) - v2q);
        I(x2n, vss) <+ (max(gpair2 - g2q, 0) * i2n / iq2 + gload2) * (V(x2n, vss) - v2q);
        I(x2p, m2) <+ V(x2p, m2) / rmid2;
        I(x2n, m2) <+ V(x2n, m2) / rmid2;
        I(m2, vss) <+ cload2 * ddt(V(m2, vss));

        // stage 3: class-A drivers, crossed, up to their peak current
        i3n = awake * limited(classa(gm3 * (v2q - V(x2p, vss)), i3q), i3peak - i3q, i3q);
        i3p = awake * limited(classa(gm3 * (v2q - V(x2n, vss)), i3q), i3peak - i3q, i3q);
        I(vss, outn) <+ i3n;
        I(vss, outp) <+ i3p;
        I(outp, vss) <+ awake * g3 * V(outp, vocm) + cs3 * ddt(V(outp, vss));
        I(outn, vss) <+ awake * g3 * V(outn, vocm) + cs3 * ddt(V(outn, vss));
        I(x2p, outn) <+ (cf23 + cm2) * ddt(V(x2p, outn));
        I(x2n, outp) <+ (cf23 + cm2) * ddt(V(x2n, outp));

        // nested Miller capacitors to the stage-1 nodes
        I(outp, x1p) <+ cm1 * ddt(V(outp, x1p));
        I(outn, x1n) <+ cm1 * ddt(V(outn, x1n));

        // common-mode feedback: the DDA into cmc, which sets the controlled sinks
        vcmout = (V(outp, vss) + V(outn, vss)) / 2;
        I(vss, cmc) <+ awake * gdda * (vcmout - V(vocm, vss));
        I(cmc, vss) <+ gcmc * V(cmc, vss) + ccmc * ddt(V(cmc, vss));
        I(outp, cmc) <+ ccx * ddt(V(outp, cmc));
        I(outn, cmc) <+ ccx * ddt(V(outn, cmc));
        I(outp, vss) <+ awake * gmcm * V(cmc, vss);
        I(outn, vss) <+ awake * gmcm * V(cmc, vss);
    end
endmodule
