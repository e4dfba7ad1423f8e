// Pelvane behavioural model

`include "disciplines.vams"
`include "constants.vams"

module pelvane(rfinp, rfinn, outp, outn, pd, vdd, vss, vss1);
    inout rfinp, rfinn, outp, outn, pd, vdd, vss, vss1;
    electrical rfinp, rfinn, outp, outn, pd, vdd, vss, vss1;
    electrical lgp, lgn, padp, padn, gxp, gxn, gp, gn, s1p, s1n, lsp, lsn;
    electrical d1p, d1n, s2p, s2n, t2p, t2n, d2p, d2n, ldp, ldn, dec, vddf;

    // coils and their series loss
    parameter real lg = 9.4e-9 from (0:inf);
    parameter real rlg = 7.2 from (0:inf);
    parameter real ls = 1.6e-9 from (0:inf);
    parameter real rls = 2.0 from (0:inf);
    parameter real ld = 20e-9 from (0:inf);
    parameter real rld = 25.6 from (0:inf);

    // input match: pad capacitance to VSS and to VDD
    parameter real cpad = 190e-15 from [0:inf);
    parameter real cpad_vdd = 0 from [0:inf);
    parameter real cb = 5e-12 from (0:inf);
    parameter real cgx = 5e-15 from [0:inf);
    parameter real rg = 3 from (0:inf);
    parameter real rb = 41e3 from (0:inf);

    // stage 1: M1, its load R1 and Cn1
    parameter real gm1 = 25e-3 from (0:inf);
    parameter real gds1 = 1e-3 from [0:inf);
    parameter real gmb1 = 4e-3 from [0:inf);
    parameter real id1 = 1.27e-3 from (0:inf);
    parameter real alpha1 = 1.5 from [1:inf);
    parameter real x1 = 1 from (-inf:inf);
    parameter real cgs1 = 150e-15 from [0:inf);
    parameter real cgd1 = 45e-15 from [0:inf);
    parameter real cgb1 = 0 from [0:inf);
    parameter real cdb1 = 30e-15 from [0:inf);
    parameter real csb1 = 40e-15 from [0:inf);
    parameter real sid1 = 1e-22 from [0:inf);
    parameter real r1 = 200 from (0:inf);
    parameter real cn1 = 38e-15 from [0:inf);

    // stage 2: M2, degeneration, tails, LC load and Cn2
    parameter real gm2 = 20e-3 from (0:inf);
    parameter real gds2 = 1e-3 from [0:inf);
    parameter real gmb2 = 3e-3 from [0:inf);
    parameter real id2 = 1.5e-3 from (0:inf);
    parameter real alpha2 = 1.5 from [1:inf);
    parameter real x2 = 1 from (-inf:inf);
    parameter real cgs2 = 120e-15 from [0:inf);
    parameter real cgd2 = 40e-15 from [0:inf);
    parameter real cgb2 = 0 from [0:inf);
    parameter real cdb2 = 25e-15 from [0:inf);
    parameter real csb2 = 30e-15 from [0:inf);
    parameter real sid2 = 1e-22 from [0:inf);
    parameter real rdeg = 162 from (0:inf);
    parameter real gmt = 10e-3 from [0:inf);
    parameter real gdst = 0.1e-3 from [0:inf);
    parameter real gmbt = 1e-3 from [0:inf);
    parameter real cdt = 30e-15 from [0:inf);
    parameter real cst = 100e-15 from [0:inf);
    parameter real sidt = 1e-23 from [0:inf);
    parameter real rts = 200 from (0:inf);
    parameter real rq = 380 from (0:inf);
    parameter real cload = 0 from [0:inf);
    parameter real cload_vdd = 0 from [0:inf);
    parameter real cx = 0 from [0:inf);
    parameter real cgnd = 0 from [0:inf);
    parameter real cn2 = 35e-15 from [0:inf);

    // buffer: follower M3, sink M4, supply switch M5
    parameter real gm3 = 12e-3 from (0:inf);
    parameter real gds3 = 0.9e-3 from [0:inf);
    parameter real gmb3 = 0.9e-3 from [0:inf);
    parameter real id3 = 0.9e-3 from (0:inf);
    parameter real alpha3 = 1.5 from [1:inf);
    parameter real x3 = 1 from (-inf:inf);
    parameter real cgs3 = 40e-15 from [0:inf);
    parameter real cgd3 = 20e-15 from [0:inf);
    parameter real cgb3 = 0 from [0:inf);
    parameter real cdb3 = 0 from [0:inf);
    parameter real csb3 = 25e-15 from [0:inf);
    parameter real sid3 = 1e-22 from [0:inf);
    parameter real gds4 = 40e-6 from [0:inf);
    parameter real cd4 = 20e-15 from [0:inf);
    parameter real sid4 = 1e-23 from [0:inf);
    parameter real cout = 10e-15 from [0:inf);
    parameter real gds5 = 50e-3 from (0:inf);
    parameter real sid5 = 1e-23 from [0:inf);
    parameter real cgs5 = 0 from [0:inf);
    parameter real cgd5 = 0 from [0:inf);
    parameter real cdb5 = 0 from [0:inf);
    parameter real c_vddf = 1.3e-12 from [0:inf);

    // supply: damped decoupling and the capacitance across the rails
    parameter real cdec = 3.2e-12 from [0:inf);
    parameter real rdec = 32 from (0:inf);
    parameter real c_dec = 0 from [0:inf);
    parameter real c_vdd = 0 from [0:inf);

    // wiring of the core to AC ground, within one half, between the halves' twin nets,
    // and from a net of one half to another net of the other half (x)
    parameter real c_g = 0 from [0:inf);
    parameter real c_s1 = 0 from [0:inf);
    parameter real c_d1 = 0 from [0:inf);
    parameter real c_s2 = 0 from [0:inf);
    parameter real c_t2 = 0 from [0:inf);
    parameter real c_d2 = 0 from [0:inf);
    parameter real c_g_s1 = 0 from [0:inf);
    parameter real c_g_d1 = 0 from [0:inf);
    parameter real c_s1_d1 = 0 from [0:inf);
    parameter real c_d1_s2 = 0 from [0:inf);
    parameter real c_d1_d2 = 0 from [0:inf);
    parameter real c_s2_d2 = 0 from [0:inf);
    parameter real c_s2_t2 = 0 from [0:inf);
    parameter real c_g_gx = 0 from [0:inf);
    parameter real c_s1_s1x = 0 from [0:inf);
    parameter real c_d1_d1x = 0 from [0:inf);
    parameter real c_s2_s2x = 0 from [0:inf);
    parameter real c_d2_d2x = 0 from [0:inf);
    parameter real c_g_s1x = 0 from [0:inf);
    parameter real c_g_d1x = 0 from [0:inf);
    parameter real c_s1_d1x = 0 from [0:inf);
    parameter real c_d1_s2x = 0 from [0:inf);
    parameter real c_d1_d2x = 0 from [0:inf);
    parameter real c_s2_d2x = 0 from [0:inf);

    // Softplus in three pieces, so that exp neither overflows nor rounds to zero. The pieces
    // meet 30 knee widths either side of the knee, where they agree to 1e-13, and the fit
    // keeps every operating point at least 5 knee widths from a join.
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else if (x < -30)
                softplus = exp(x);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // Channel current of a side against its gate drive v, from the device's own DC transfer:
    // id (softplus(x + v/s) / softplus(x))^alpha, which never falls below zero. alpha and x
    // are fitted to the swept transfer, and the knee width s gives the slope gm at v = 0. The
    // 1e-30 keeps pow and its derivative finite where the softplus rounds to zero.
    analog function real channel;
        input v, gm, id, alpha, x;
        real v, gm, id, alpha, x, s;
        begin
            s = alpha*id/(gm*(1 + exp(-x))*softplus(x));
            channel = id*pow(softplus(x + v/s)/softplus(x) + 1e-30, alpha);
        end
    endfunction

    branch (rfinp, lgp) coil_gp;
    branch (rfinn, lgn) coil_gn;
    branch (s1p, lsp) coil_sp;
    branch (s1n, lsn) coil_sn;
    branch (d2p, ldp) coil_dp;
    branch (d2n, ldn) coil_dn;

    real on, four_kt;
    real drive1p, drive1n, drive2p, drive2n, drive3p, drive3n;

    analog begin
        // bias on while PD is low
        on = 0.5*(1 - tanh((V(pd, vss) - 0.5*V(vdd, vss))/0.05));
        four_kt = 4*`P_K*$temperature;

        // supply: damped decoupling, capacitance across the rails
        I(vdd, dec) <+ cdec*ddt(V(vdd, dec));
        I(dec, vss) <+ V(dec, vss)/rdec + white_noise(four_kt/rdec, "rdec");
        I(dec, vss) <+ c_dec*ddt(V(dec, vss));
        I(vdd, vss) <+ c_vdd*ddt(V(vdd, vss));

        // gate coils and the match
        V(coil_gp) <+ lg*ddt(I(coil_gp));
        V(coil_gn) <+ lg*ddt(I(coil_gn));
        I(lgp, padp) <+ V(lgp, padp)/rlg + white_noise(four_kt/rlg, "lg");
        I(lgn, padn) <+ V(lgn, padn)/rlg + white_noise(four_kt/rlg, "lg");
        I(padp, vss) <+ cpad*ddt(V(padp, vss));
        I(padn, vss) <+ cpad*ddt(V(padn, vss));
        I(padp, vdd) <+ cpad_vdd*ddt(V(padp, vdd));
        I(padn, vdd) <+ cpad_vdd*ddt(V(padn, vdd));
        I(padp, gxp) <+ cb*ddt(V(padp, gxp));
        I(padn, gxn) <+ cb*ddt(V(padn, gxn));
        I(gxp, vss) <+ cgx*ddt(V(gxp, vss));
        I(gxn, vss) <+ cgx*ddt(V(gxn, vss));
        I(gxp, gp) <+ V(gxp, gp)/rg + white_noise(four_kt/rg, "rg");
        I(gxn, gn) <+ V(gxn, gn)/rg + white_noise(four_kt/rg, "rg");
        I(gp, vss) <+ V(gp, vss)/rb + white_noise(four_kt/rb, "rb");
        I(gn, vss) <+ V(gn, vss)/rb + white_noise(four_kt/rb, "rb");

        // degeneration coils, to stage 1's own ground
        V(coil_sp) <+ ls*ddt(I(coil_sp));
        V(coil_sn) <+ ls*ddt(I(coil_sn));
        I(lsp, vss1) <+ V(lsp, vss1)/rls + white_noise(four_kt/rls, "ls");
        I(lsn, vss1) <+ V(lsn, vss1)/rls + white_noise(four_kt/rls, "ls");
        I(vss1, vss) <+ cgnd*ddt(V(vss1, vss));

        // stage 1: drains swing about VDD, sources about VSS. The drain and the body move a
        // side's current as shifts of its gate drive, by gds/gm and gmb/gm, so that the
        // current keeps to the device's transfer and never falls below zero.
        drive1p = V(gp, s1p) + (gds1*(V(d1p, vdd) - V(s1p, vss)) - gmb1*V(s1p, vss))/gm1;
        drive1n = V(gn, s1n) + (gds1*(V(d1n, vdd) - V(s1n, vss)) - gmb1*V(s1n, vss))/gm1;
        I(d1p, s1p) <+ on*(channel(drive1p, gm1, id1, alpha1, x1) - id1);
        I(d1n, s1n) <+ on*(channel(drive1n, gm1, id1, alpha1, x1) - id1);
        I(d1p, s1p) <+ white_noise(on*sid1, "m1");
        I(d1n, s1n) <+ white_noise(on*sid1, "m1");
        I(gp, s1p) <+ cgs1*ddt(V(gp, s1p));
        I(gn, s1n) <+ cgs1*ddt(V(gn, s1n));
        I(gp, d1p) <+ cgd1*ddt(V(gp, d1p));
        I(gn, d1n) <+ cgd1*ddt(V(gn, d1n));
        I(gp, vss) <+ cgb1*ddt(V(gp, vss));
        I(gn, vss) <+ cgb1*ddt(V(gn, vss));
        I(d1p, vss) <+ cdb1*ddt(V(d1p, vss));
        I(d1n, vss) <+ cdb1*ddt(V(d1n, vss));
        I(s1p, vss) <+ csb1*ddt(V(s1p, vss));
        I(s1n, vss) <+ csb1*ddt(V(s1n, vss));
        I(d1p, vdd) <+ V(d1p, vdd)/r1 + white_noise(four_kt/r1, "r1");
        I(d1n, vdd) <+ V(d1n, vdd)/r1 + white_noise(four_kt/r1, "r1");
        I(gn, d1p) <+ cn1*ddt(V(gn, d1p));
        I(gp, d1n) <+ cn1*ddt(V(gp, d1n));

        // stage 2 pair
        drive2p = V(d1p, vdd) - V(s2p, vss) + (gds2*(V(d2p, vdd) - V(s2p, vss)) - gmb2*V(s2p, vss))/gm2;
        drive2n = V(d1n, vdd) - V(s2n, vss) + (gds2*(V(d2n, vdd) - V(s2n, vss)) - gmb2*V(s2n, vss))/gm2;
        I(d2p, s2p) <+ on*(channel(drive2p, gm2, id2, alpha2, x2) - id2);
        I(d2n, s2n) <+ on*(channel(drive2n, gm2, id2, alpha2, x2) - id2);
        I(d2p, s2p) <+ white_noise(on*sid2, "m2");
        I(d2n, s2n) <+ white_noise(on*sid2, "m2");
        I(d1p, s2p) <+ cgs2*ddt(V(d1p, s2p));
        I(d1n, s2n) <+ cgs2*ddt(V(d1n, s2n));
        I(d1p, d2p) <+ cgd2*ddt(V(d1p, d2p));
        I(d1n, d2n) <+ cgd2*ddt(V(d1n, d2n));
        I(d1p, vss) <+ cgb2*ddt(V(d1p, vss));
        I(d1n, vss) <+ cgb2*ddt(V(d1n, vss));
        I(d2p, vss) <+ cdb2*ddt(V(d2p, vss));
        I(d2n, vss) <+ cdb2*ddt(V(d2n, vss));
        I(s2p, vss) <+ csb2*ddt(V(s2p, vss));
        I(s2n, vss) <+ csb2*ddt(V(s2n, vss));
        I(s2p, s2n) <+ V(s2p, s2n)/rdeg + white_noise(four_kt/rdeg, "rdeg");

        // stage 2 tails: gates at AC ground, sources degenerated by Rts
        I(s2p, t2p) <+ -on*(gmt + gmbt)*V(t2p, vss) + gdst*V(s2p, t2p);
        I(s2n, t2n) <+ -on*(gmt + gmbt)*V(t2n, vss) + gdst*V(s2n, t2n);
        I(s2p, t2p) <+ white_noise(on*sidt, "tail");
        I(s2n, t2n) <+ white_noise(on*sidt, "tail");
        I(s2p, vss) <+ cdt*ddt(V(s2p, vss));
        I(s2n, vss) <+ cdt*ddt(V(s2n, vss));
        I(t2p, vss) <+ cst*ddt(V(t2p, vss));
        I(t2n, vss) <+ cst*ddt(V(t2n, vss));
        I(t2p, vss) <+ V(t2p, vss)/rts + white_noise(four_kt/rts, "rts");
        I(t2n, vss) <+ V(t2n, vss)/rts + white_noise(four_kt/rts, "rts");

        // stage 2 load: Ld with its loss, Rq, Cn2
        V(coil_dp) <+ ld*ddt(I(coil_dp));
        V(coil_dn) <+ ld*ddt(I(coil_dn));
        I(ldp, vdd) <+ V(ldp, vdd)/rld + white_noise(four_kt/rld, "ld");
        I(ldn, vdd) <+ V(ldn, vdd)/rld + white_noise(four_kt/rld, "ld");
        I(d2p, vdd) <+ V(d2p, vdd)/rq + white_noise(four_kt/rq, "rq");
        I(d2n, vdd) <+ V(d2n, vdd)/rq + white_noise(four_kt/rq, "rq");
        I(d1n, d2p) <+ cn2*ddt(V(d1n, d2p));
        I(d1p, d2n) <+ cn2*ddt(V(d1p, d2n));
        I(d2p, vss) <+ cload*ddt(V(d2p, vss));
        I(d2n, vss) <+ cload*ddt(V(d2n, vss));
        I(d2p, vdd) <+ cload_vdd*ddt(V(d2p, vdd));
        I(d2n, vdd) <+ cload_vdd*ddt(V(d2n, vdd));
        I(d2p, d2n) <+ cx*ddt(V(d2p, d2n));

        // follower supply through the switch M5, PD at its gate
        I(vdd, vddf) <+ gds5*V(vdd, vddf) + white_noise(sid5, "m5");
        I(vddf, vss) <+ c_vddf*ddt(V(vddf, vss));
        I(vdd, pd) <+ cgs5*ddt(V(vdd, pd));
        I(vddf, pd) <+ cgd5*ddt(V(vddf, pd));
        I(vddf, vdd) <+ cdb5*ddt(V(vddf, vdd));

        // buffer: followers with drains on the switched supply, sinks
        drive3p = V(d2p, vdd) - V(outp, vss)
            + (gds3*(V(vddf, vdd) - V(outp, vss)) - gmb3*V(outp, vss))/gm3;
        drive3n = V(d2n, vdd) - V(outn, vss)
            + (gds3*(V(vddf, vdd) - V(outn, vss)) - gmb3*V(outn, vss))/gm3;
        I(vddf, outp) <+ on*(channel(drive3p, gm3, id3, alpha3, x3) - id3);
        I(vddf, outn) <+ on*(channel(drive3n, gm3, id3, alpha3, x3) - id3);
        I(vddf, outp) <+ white_noise(on*sid3, "m3");
        I(vddf, outn) <+ white_noise(on*sid3, "m3");
        I(d2p, outp) <+ cgs3*ddt(V(d2p, outp));
        I(d2n, outn) <+ cgs3*ddt(V(d2n, outn));
        I(d2p, vddf) <+ cgd3*ddt(V(d2p, vddf));
        I(d2n, vddf) <+ cgd3*ddt(V(d2n, vddf));
        I(d2p, vss) <+ cgb3*ddt(V(d2p, vss));
        I(d2n, vss) <+ cgb3*ddt(V(d2n, vss));
        I(vddf, vss) <+ 2*cdb3*ddt(V(vddf, vss));
        I(outp, vss) <+ (csb3 + cd4 + cout)*ddt(V(outp, vss));
        I(outn, vss) <+ (csb3 + cd4 + cout)*ddt(V(outn, vss));
        I(outp, vss) <+ gds4*V(outp, vss) + white_noise(on*sid4, "m4");
        I(outn, vss) <+ gds4*V(outn, vss) + white_noise(on*sid4, "m4");

        // core wiring to AC ground
        I(gp, vss) <+ c_g*ddt(V(gp, vss));
        I(gn, vss) <+ c_g*ddt(V(gn, vss));
        I(s1p, vss) <+ c_s1*ddt(V(s1p, vss));
        I(s1n, vss) <+ c_s1*ddt(V(s1n, vss));
        I(d1p, vss) <+ c_d1*ddt(V(d1p, vss));
        I(d1n, vss) <+ c_d1*ddt(V(d1n, vss));
        I(s2p, vss) <+ c_s2*ddt(V(s2p, vss));
        I(s2n, vss) <+ c_s2*ddt(V(s2n, vss));
        I(t2p, vss) <+ c_t2*ddt(V(t2p, vss));
        I(t2n, vss) <+ c_t2*ddt(V(t2n, vss));
        I(d2p, vss) <+ c_d2*ddt(V(d2p, vss));
        I(d2n, vss) <+ c_d2*ddt(V(d2n, vss));

        // core wiring within a half
        I(gp, s1p) <+ c_g_s1*ddt(V(gp, s1p));
        I(gn, s1n) <+ c_g_s1*ddt(V(gn, s1n));
        I(gp, d1p) <+ c_g_d1*ddt(V(gp, d1p));
        I(gn, d1n) <+ c_g_d1*ddt(V(gn, d1n));
        I(s1p, d1p) <+ c_s1_d1*ddt(V(s1p, d1p));
        I(s1n, d1n) <+ c_s1_d1*ddt(V(s1n, d1n));
        I(d1p, s2p) <+ c_d1_s2*ddt(V(d1p, s2p));
        I(d1n, s2n) <+ c_d1_s2*ddt(V(d1n, s2n));
        I(d1p, d2p) <+ c_d1_d2*ddt(V(d1p, d2p));
        I(d1n, d2n) <+ c_d1_d2*ddt(V(d1n, d2n));
        I(s2p, d2p) <+ c_s2_d2*ddt(V(s2p, d2p));
        I(s2n, d2n) <+ c_s2_d2*ddt(V(s2n, d2n));
        I(s2p, t2p) <+ c_s2_t2*ddt(V(s2p, t2p));
        I(s2n, t2n) <+ c_s2_t2*ddt(V(s2n, t2n));

        // core wiring between the twin nets of the halves
        I(gp, gn) <+ c_g_gx*ddt(V(gp, gn));
        I(s1p, s1n) <+ c_s1_s1x*ddt(V(s1p, s1n));
        I(d1p, d1n) <+ c_d1_d1x*ddt(V(d1p, d1n));
        I(s2p, s2n) <+ c_s2_s2x*ddt(V(s2p, s2n));
        I(d2p, d2n) <+ c_d2_d2x*ddt(V(d2p, d2n));

        // core wiring across the halves
        I(gp, s1n) <+ c_g_s1x*ddt(V(gp, s1n));
        I(gn, s1p) <+ c_g_s1x*ddt(V(gn, s1p));
        I(gp, d1n) <+ c_g_d1x*ddt(V(gp, d1n));
        I(gn, d1p) <+ c_g_d1x*ddt(V(gn, d1p));
        I(s1p, d1n) <+ c_s1_d1x*ddt(V(s1p, d1n));
        I(s1n, d1p) <+ c_s1_d1x*ddt(V(s1n, d1p));
        I(d1p, s2n) <+ c_d1_s2x*ddt(V(d1p, s2n));
        I(d1n, s2p) <+ c_d1_s2x*ddt(V(d1n, s2p));
        I(d1p, d2n) <+ c_d1_d2x*ddt(V(d1p, d2n));
        I(d1n, d2p) <+ c_d1_d2x*ddt(V(d1n, d2p));
        I(s2p, d2n) <+ c_s2_d2x*ddt(V(s2p, d2n));
        I(s2n, d2p) <+ c_s2_d2x*ddt(V(s2n, d2p));
    end
endmodule
