// Brown-out detector behavioural model

`include "disciplines.vams"

module bor(VDD, VSS, EN, TRIM2, TRIM1, TRIM0, VREF, CMP, OK, PG, POR_N);
    inout VDD, VSS, EN, TRIM2, TRIM1, TRIM0, VREF, CMP, OK, PG, POR_N;
    electrical VDD, VSS, EN, TRIM2, TRIM1, TRIM0, VREF, CMP, OK, PG, POR_N;
    electrical decision, starved, ready, supply;

    // divider
    parameter real k = 0.2475 from (0:1);
    parameter real kstep = 0.0023 from [0:1);

    // comparator, referred to its input; vhyst and tau default to the model bench's fit at tt
    parameter real vos = 0;
    parameter real vhyst = 9.05e-3 from [0:inf);
    parameter real tau = 1.65e-6 from (0:inf);
    parameter real vsharp = 20e-6 from (0:inf);

    // starvation detector and release filter
    parameter real vok = 1.3 from (0:inf);
    parameter real vokhyst = 0.04 from [0:inf);
    parameter real tauok = 1e-6 from (0:inf);
    parameter real tready = 5.8e-6 from (0:inf);
    parameter real tclear = 20e-9 from (0:inf);

    // supply monitor
    parameter real vpor = 1.3 from (0:inf);
    parameter real vporhyst = 0.04 from [0:inf);
    parameter real taupor = 50e-9 from (0:inf);
    parameter real iqpor = 50e-9 from [0:inf);

    // pins; iq defaults to the enabled supply current at tt, 1.8 V
    parameter real iq = 4.45e-6 from [0:inf);
    parameter real vlogic = 20e-3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);

    real vdd, en, code, ratio, vtap, vin, x, y, z, por, both, settle, cmp, ok, pg;

    analog function real high;
        input v, threshold, span;
        real v, threshold, span;
        high = 0.5 * (1 + tanh((v - threshold) / span));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        en = high(V(EN, VSS), vdd / 2, vlogic);

        // tap: ratio k at code 4, falling by kstep for each code above it
        code = 4 * high(V(TRIM2, VSS), vdd / 2, vlogic) + 2 * high(V(TRIM1, VSS), vdd / 2, vlogic)
            + high(V(TRIM0, VSS), vdd / 2, vlogic);
        ratio = k - (code - 4) * kstep;
        vtap = ratio * vdd;

        // decision: tau * dx/dt = tanh((vin + x * vhyst / 2) / vsharp) - x
        // The state's own feedback shifts the threshold by half the hysteresis either way.
        vin = vtap - V(VREF, VSS) - vos;
        x = V(decision);
        I(decision) <+ V(decision) - tanh((vin + x * vhyst / 2) / vsharp);
        I(decision) <+ ddt(tau * V(decision));

        // OK rises at vok and falls vokhyst lower
        y = V(starved);
        I(starved) <+ V(starved) - tanh((vdd - vok + vokhyst / 2 + y * vokhyst / 2) / vsharp);
        I(starved) <+ ddt(tauok * V(starved));

        // monitor rises at vpor and falls vporhyst lower, with or without EN
        z = V(supply);
        I(supply) <+ V(supply) - tanh((vdd - vpor + vporhyst / 2 + z * vporhyst / 2) / vsharp);
        I(supply) <+ ddt(taupor * V(supply));
        por = 0.5 * (1 + z);

        // release filter: charges over tready while CMP and OK are high, empties in tclear
        // A low monitor empties the detector, so OK falls with it.
        cmp = 0.5 * (1 + x);
        ok = 0.5 * (1 + y) * en * por;
        both = cmp * ok;
        settle = tclear + (tready - tclear) * both;
        I(ready) <+ (V(ready) - both) / settle;
        I(ready) <+ ddt(V(ready));
        pg = both * high(V(ready), 0.5, 0.02);

        // outputs
        I(CMP, VSS) <+ (V(CMP, VSS) - vdd * cmp * en) / rout;
        I(OK, VSS) <+ (V(OK, VSS) - vdd * ok) / rout;
        I(PG, VSS) <+ (V(PG, VSS) - vdd * pg) / rout;
        I(POR_N, VSS) <+ (V(POR_N, VSS) - vdd * por) / rout;
        I(VDD, VSS) <+ iq * en + iqpor;
    end
endmodule
