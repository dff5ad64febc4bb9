// hw_rx behavioural model
`include "disciplines.vams"
`include "constants.vams"

// The model is continuous in time and has no events, because OpenVAF compiles
// cross, timer, transition, idtmod and absdelay wrongly. Every switch is a
// smooth step, every timer an integrator node in milliseconds, and every
// comparator a bistable first-order state.

`define STEP(x, w) (0.5 * (1.0 + tanh((x) / (w))))

module hw_rx_model(VDD, VSS, EN, INP, INN, VCM, DOUT, RDY, ENV, THR, EA, PK, MOK, POK);
    inout VDD, VSS, EN, INP, INN, VCM, DOUT, RDY, ENV, THR, EA, PK, MOK, POK;
    electrical VDD, VSS, EN, INP, INN, VCM, DOUT, RDY, ENV, THR, EA, PK, MOK, POK;

    // gain stages, T1 and T2 as differential voltages
    electrical u1, z1, u2, z2;
    // follower taps, comparators, timers (in ms)
    electrical s0, s1, s2, ym, yp, ten, tidle, twin;

    // input and centre tap
    parameter real cin = 100e-15 from [0:inf);
    parameter real rin = 10e9 from (0:inf);
    parameter real vcm0 = 0.77 from [0:inf);
    parameter real rvcm = 170e3 from (0:inf);
    parameter real ilisten = 6e-6 from [0:inf);

    // gain stages
    parameter real a1 = 12.0 from (0:inf);
    parameter real vlim1 = 1.0 from (0:inf);
    parameter real flp1 = 2e6 from (0:inf);
    parameter real fhp1 = 16e3 from (0:inf);
    parameter real a2 = 12.0 from (0:inf);
    parameter real vlim2 = 1.0 from (0:inf);
    parameter real flp2 = 2e6 from (0:inf);
    parameter real fhp2 = 16e3 from (0:inf);

    // detector
    parameter real env0 = 0.4 from [0:inf);
    parameter real nut = 0.035 from (0:inf);
    parameter real isink0 = 50e-9 from (0:inf);
    parameter real isink1 = 50e-9 from (0:inf);
    parameter real isink2 = 25e-9 from (0:inf);
    parameter real chold = 2e-12 from (0:inf);
    parameter real rsum0 = 6e6 from (0:inf);
    parameter real rsum1 = 6e6 from (0:inf);
    parameter real rsum2 = 2e6 from (0:inf);
    parameter real cfilt = 8e-12 from (0:inf);

    // slicer
    parameter real x = 8.1e-3;
    parameter real h = 5.4e-3 from (0:inf);
    parameter real rt = 40e6 from (0:inf);
    parameter real ct = 25e-12 from (0:inf);
    parameter real rfast = 13.3e6 from (0:inf);
    parameter real delta = 25e-3 from (0:inf);
    parameter real hp = 5e-3 from (0:inf);
    parameter real ipk = 2.6e-9 from (0:inf);
    parameter real cpk = 20e-12 from (0:inf);
    parameter real nupk = 0.035 from (0:inf);
    parameter real tauc = 2e-6 from (0:inf);
    parameter real wc = 0.2e-3 from (0:inf);

    // precharge and fast-acquire timing, from EN's rise, in seconds
    parameter real tref = 10e-6 from [0:inf);
    parameter real tpre = 57e-6 from (0:inf);
    parameter real tpret = 62e-6 from (0:inf);
    parameter real twindow = 1e-3 from (0:inf);
    parameter real tidle_arm = 0.9e-3 from (0:inf);
    parameter real tdisarm = 5e-6 from (0:inf);

    parameter real rout = 10e3 from (0:inf);
    parameter real gshort = 1e-3 from (0:inf);
    parameter real gsw = 1e-4 from (0:inf);

    real vdd, en, on, pre, pret, rdy, armed, fl, fast, ptie, hold, set;
    real vd0, t1, t2, ds0, ds2, ds1, if0, if1, if2;
    real argm, argp, mhigh, phigh, dhigh;
    real gs, wt, xl, elim;

    analog function real sexp;
        input arg;
        real arg;
        // continue the exponential linearly, so a large overdrive stays finite
        begin
            if (arg < 8.0)
                sexp = exp(arg);
            else
                sexp = exp(8.0) * (1.0 + arg - 8.0);
        end
    endfunction

    analog begin
        // scale the state equations
        gs = 1e-6;
        wt = 0.5e-3;
        vdd = V(VDD, VSS);
        en = `STEP(V(EN, VSS) - 0.5 * vdd, 0.05);

        // count milliseconds from EN, reset while EN is low
        I(ten) <+ gs * ddt(V(ten));
        I(ten) <+ -gs * (en * 1e3 * (1.0 - V(ten) / 100.0) - (1.0 - en) * V(ten) / 1e-6);
        on = en * `STEP(V(ten) - 1e3 * tref, 2e-3);
        pre = 1.0 - en * `STEP(V(ten) - 1e3 * tpre, wt);
        pret = 1.0 - en * `STEP(V(ten) - 1e3 * tpret, wt);
        rdy = 1.0 - pret;
        hold = pret;

        // load the inputs and bias the centre tap
        I(INP, VSS) <+ ddt(cin * V(INP, VSS)) + V(INP, VCM) / rin;
        I(INN, VSS) <+ ddt(cin * V(INN, VSS)) + V(INN, VCM) / rin;
        I(VCM, VSS) <+ (V(VCM, VSS) - on * vcm0) / rvcm;
        I(VDD, VSS) <+ on * ilisten;

        // limit, filter and couple stage 1
        vd0 = V(INP, INN);
        I(u1) <+ gs * (V(u1) - vlim1 * tanh(a1 * vd0 / vlim1));
        I(u1) <+ ddt(gs * V(u1) / (`M_TWO_PI * flp1));
        I(z1) <+ gs * (V(z1) - V(u1)) * (1.0 + 1e3 * pre);
        I(z1) <+ ddt(gs * V(z1) / (`M_TWO_PI * fhp1));
        t1 = V(u1) - V(z1);

        // limit, filter and couple stage 2
        I(u2) <+ gs * (V(u2) - vlim2 * tanh(a2 * t1 / vlim2));
        I(u2) <+ ddt(gs * V(u2) / (`M_TWO_PI * flp2));
        I(z2) <+ gs * (V(z2) - V(u2)) * (1.0 + 1e3 * pre);
        I(z2) <+ ddt(gs * V(z2) / (`M_TWO_PI * fhp2));
        t2 = V(u2) - V(z2);

        // hold each tap's peak against its sink
        ds0 = V(s0, VSS) - env0;
        ds1 = V(s1, VSS) - env0;
        ds2 = V(s2, VSS) - env0;
        if0 = 0.5 * isink0 * (sexp((0.5 * vd0 - ds0) / nut) + sexp((-0.5 * vd0 - ds0) / nut));
        if1 = 0.5 * isink1 * (sexp((0.5 * t1 - ds1) / nut) + sexp((-0.5 * t1 - ds1) / nut));
        if2 = 0.5 * isink2 * (sexp((0.5 * t2 - ds2) / nut) + sexp((-0.5 * t2 - ds2) / nut));
        I(s0, VSS) <+ ddt(chold * V(s0, VSS)) + on * (isink0 - if0) + (1.0 - en) * gshort * V(s0, VSS);
        I(s1, VSS) <+ ddt(chold * V(s1, VSS)) + on * (isink1 - if1) + (1.0 - en) * gshort * V(s1, VSS);
        I(s2, VSS) <+ ddt(chold * V(s2, VSS)) + on * (isink2 - if2) + (1.0 - en) * gshort * V(s2, VSS);

        // sum the taps into the filter, shorted through PRE
        I(s0, ENV) <+ V(s0, ENV) * (1.0 / rsum0 + pre * gsw);
        I(s1, ENV) <+ V(s1, ENV) * (1.0 / rsum1 + pre * gsw);
        I(s2, ENV) <+ V(s2, ENV) * (1.0 / rsum2 + pre * gsw);
        I(ENV, VSS) <+ ddt(cfilt * V(ENV, VSS)) + (1.0 - en) * gshort * V(ENV, VSS);

        // count idle time while DOUT is low, armed by PRE
        mhigh = 0.5 * (1.0 + V(ym));
        phigh = 0.5 * (1.0 + V(yp));
        dhigh = mhigh * phigh * (1.0 - pret);
        I(tidle) <+ gs * ddt(V(tidle));
        I(tidle) <+ -gs * ((1.0 - dhigh) * 1e3 * (1.0 - V(tidle) / 100.0) - dhigh * V(tidle) / tdisarm);
        I(tidle) <+ gs * pre * (V(tidle) - 2e3 * tidle_arm) / 1e-6;
        armed = `STEP(V(tidle) - 1e3 * tidle_arm, wt);

        // open the fast window at start-up and on a DOUT rise while armed
        set = 1.0 - on * (1.0 - dhigh * armed);
        I(twin) <+ gs * ddt(V(twin));
        I(twin) <+ -gs * (1e3 * (1.0 - V(twin) / 100.0) - set * V(twin) / 1e-6);
        fl = `STEP(1e3 * twindow - V(twin), wt);
        fast = 1.0 - (1.0 - fl) * (1.0 - armed);
        ptie = 1.0 - (1.0 - pret) * (1.0 - armed);

        // follow ENV with the mean threshold
        I(ENV, THR) <+ V(ENV, THR) * (1.0 / rt + fast / rfast);
        // drive THR from a buffer of ENV through PRET, so THR's capacitor never loads ENV
        I(THR, VSS) <+ pret * gsw * V(THR, ENV);
        I(THR, VSS) <+ ddt(ct * V(THR, VSS)) + (1.0 - en) * gshort * V(THR, VSS);

        // hold the peak of ENV's copy, tied to it by PTIE
        V(EA, VSS) <+ V(ENV, VSS);
        elim = (V(EA, PK)) / nupk;
        I(PK, VSS) <+ ddt(cpk * V(PK, VSS)) + on * ipk * (1.0 - sexp(elim)) + (1.0 - en) * gshort * V(PK, VSS);
        I(PK, EA) <+ ptie * gsw * V(PK, EA);

        // compare with hysteresis, held low by PRET and in power-down
        argm = (V(ENV, THR) - x + 0.5 * h * V(ym)) / wc;
        argp = (V(EA, PK) + delta - 0.5 * hp + 0.5 * hp * V(yp)) / wc;
        I(ym) <+ gs * (V(ym) - (1.0 - hold) * tanh(argm) + hold);
        I(ym) <+ ddt(gs * tauc * V(ym));
        I(yp) <+ gs * (V(yp) - (1.0 - hold) * tanh(argp) + hold);
        I(yp) <+ ddt(gs * tauc * V(yp));

        // drive the outputs
        I(DOUT, VSS) <+ (V(DOUT, VSS) - vdd * dhigh) / rout;
        I(RDY, VSS) <+ (V(RDY, VSS) - vdd * rdy) / rout;
        V(MOK, VSS) <+ vdd * mhigh;
        V(POK, VSS) <+ vdd * phigh;
    end
endmodule
