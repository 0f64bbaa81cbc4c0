`include "disciplines.vams"
`include "constants.vams"

module petrel_tvc(VDD, VSS, VSEN, VRAMP, RST, IBIAS);
    inout VDD, VSS, VSEN, VRAMP, RST, IBIAS;
    electrical VDD, VSS, VSEN, VRAMP, RST, IBIAS;

    // process corner of the coefficient set: 0 tt, 1 ss, 2 ff, 3 sf, 4 fs
    parameter integer corner = 0 from [0:4];

    // R's temperature coefficient, which ngspice leaves out of res_xhigh_po; rtc = 0 gives R flat
    parameter integer rtc = 1 from [0:1];
    parameter real tc1 = -2.47e-3;
    parameter real tc2 = 2.7e-6;

    parameter real cramp = 11.39e-12 from (0:inf);
    parameter real ron = 5e3 from (0:inf);
    parameter real vswitch = 1.0;
    parameter real vmin = 2.0;

    real vsen0, vsen1, vsen2, vsen3, nsen, kv0, kv1;
    real ramp0, ramp1, ramp2, cfeed;
    real bias0, bias1, bias2, core0, core1, core2, kbias, kcore;
    real fit_tc1, fit_tc2;
    real celsius, x, d, vt, fit_r, own_r, scale, supply, enable;
    real vsen, iramp, ibias, icore, gsen, gate;

    analog begin
        `include "tvc_coefficients.vams"

        celsius = $temperature - `P_CELSIUS0;
        x = celsius - 27.0;
        d = celsius - 25.0;
        vt = `P_K * $temperature / `P_Q;

        // the fit holds R with the kit's declared coefficient; other choices scale every copy of I_r
        fit_r = 1.0 + fit_tc1 * d + fit_tc2 * d * d;
        own_r = rtc ? 1.0 + tc1 * d + tc2 * d * d : 1.0;
        scale = fit_r / own_r;

        supply = V(VDD, VSS);
        enable = 0.5 * (1.0 + tanh((supply - vmin) / 0.1));

        vsen = vsen0 + x * (vsen1 + x * (vsen2 + x * vsen3)) + nsen * vt * ln(scale)
               + (kv0 + kv1 * x) * (supply - 3.3);
        iramp = scale * (ramp0 + x * (ramp1 + x * ramp2));
        ibias = scale * (bias0 + x * (bias1 + x * bias2)) * (1.0 + kbias * (supply - 3.3));
        icore = scale * (core0 + x * (core1 + x * core2)) * (1.0 + kcore * (supply - 3.3));
        gsen = ibias / (nsen * vt);
        gate = 0.5 * (1.0 + tanh((V(RST, VSS) - vswitch) / 0.1));

        // sensor: the diode M6 with its small-signal conductance
        I(VSEN, VSS) <+ gsen * (V(VSEN, VSS) - enable * vsen);

        // ramp: copy of I_r into C, reset switch, and the switch's charge on release
        I(VDD, VRAMP) <+ enable * iramp * tanh(max(V(VDD, VRAMP), 0.0) / 0.1);
        I(VRAMP, VSS) <+ cramp * ddt(V(VRAMP, VSS)) + gate * V(VRAMP, VSS) / ron;
        I(RST, VRAMP) <+ cfeed * ddt(V(RST, VRAMP));

        // bias output and the rest of the supply current
        I(VDD, IBIAS) <+ enable * ibias * tanh(max(V(VDD, IBIAS), 0.0) / 0.1);
        I(VDD, VSS) <+ enable * icore;
    end
endmodule
