// Small-signal model of the hoappg channel, photocurrent at in to OUT against VCM.
`include "constants.vams"
`include "disciplines.vams"

module hoappg_channel(in, tia_out, x, y, z, w, out);
    inout in, tia_out, x, y, z, w, out;
    electrical in, tia_out, x, y, z, w, out;
    electrical opamp, lag_x, lag_w, alc_sense, alc_int;

    // TIA
    parameter real rf = 100e3;              // feedback resistor, ohm
    parameter real cf = 1e-12;              // feedback capacitor, F
    parameter real cpd = 10e-12;            // photodiode, F
    parameter real a0 = 1e4;                // op-amp DC gain
    parameter real wt = 1.5e8;              // op-amp unity-gain frequency, rad/s

    // AMBIENT-LIGHT CANCELLATION
    parameter real alc_fu = 440;            // loop unity-gain frequency with rf, Hz
    parameter real alc_fl = 2;              // integrator pole, Hz
    parameter real alc_fp = 4.4e3;          // sense filter pole, Hz

    // FILTER PASSIVES
    parameter real c1 = 63.6e-12;           // Y to VCM
    parameter real c2 = 31.8e-12;           // Z to VCM
    parameter real cx = 5e-12;              // X to VCM, lead capacitor and wiring
    parameter real cw = 2.5e-12;            // W to VCM
    parameter real g1nom = 20e-6;           // W to VCM at the nominal code, S
    parameter real g2nom = 40e-6;           // X to VCM
    parameter real g3nom = 20e-6;           // TIA_OUT to Z
    (* type="instance" *) parameter integer code = 13 from [0:31];

    // MCFOA TRACKING
    parameter real alpha1 = 1;              // Z current over X current
    parameter real alpha2 = 1;              // Y current over W current, inverted
    parameter real beta1 = 1;               // X voltage over Y voltage
    parameter real beta2 = 1;               // W voltage over Z voltage
    parameter real beta_out = 1;            // OUT voltage over Z voltage
    parameter real rx = 0;                  // X port resistance, ohm
    parameter real lx = 0;                  // X port inductance, H
    parameter real rw = 0;                  // W port resistance, ohm
    parameter real lw = 0;                  // W port inductance, H
    parameter real tau1 = 0;                // lag of the Z copy, s
    parameter real tau2 = 0;                // lag of the Y copy, s
    parameter real gy = 0;                  // Y port conductance, S
    parameter real gz = 0;                  // Z port conductance, S

    // RESISTOR TEMPERATURE LAW
    // ngspice drops the body coefficients of res_xhigh_po and keeps those of
    // res_high_po, so the fitted values already carry high_po's. tc1 and tc2
    // are xhigh_po's and act on its share x_xhigh of each array unit, and on
    // the whole of Rf. With none given the fitted values hold at every
    // temperature.
    parameter real tc1 = 0;                 // 1/K
    parameter real tc2 = 0;                 // 1/K^2
    parameter real tnom_res = 25;           // C, the card's tnom
    parameter real x_xhigh = 1 from [0:1];  // xhigh_po share of an array unit

    branch (x) port_x, load_x;
    branch (w) port_w, load_w;
    branch (y) port_y, load_y;
    branch (z) port_z, load_z;

    real dt, s_xhigh, unit_scale, law, g1, g2, g3, rf_t;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom_res;
        s_xhigh = 1 + tc1 * dt + tc2 * dt * dt;

        // R(T) = R_fit (x s_xhigh(T) + 1 - x) for a unit, R_fit s_xhigh(T) for Rf
        unit_scale = x_xhigh * s_xhigh + (1 - x_xhigh);

        // G(code) = (29 + code) Gnom / 42
        law = (29.0 + code) / 42.0;
        g1 = law * g1nom / unit_scale;
        g2 = law * g2nom / unit_scale;
        g3 = law * g3nom / unit_scale;
        rf_t = rf * s_xhigh;

        // PHOTODIODE AND TIA
        I(in) <+ cpd * ddt(V(in));
        I(in, tia_out) <+ V(in, tia_out) / rf_t + cf * ddt(V(in, tia_out));
        I(opamp) <+ V(opamp) + a0 / wt * ddt(V(opamp)) + a0 * V(in);
        V(tia_out) <+ V(opamp);

        // ALC: i(IN) = wu v(TIA_OUT) / (rf (s + wl) (1 + s/wp)), a high-pass at IN
        // Its gain comes from transistors and does not follow Rf's temperature law.
        I(alc_sense) <+ V(alc_sense) - V(tia_out) + ddt(V(alc_sense)) / (`M_TWO_PI * alc_fp);
        I(alc_int) <+ ddt(V(alc_int)) + `M_TWO_PI * (alc_fl * V(alc_int) - alc_fu * V(alc_sense));
        I(in) <+ -V(alc_int) / rf;

        // FIVE PASSIVES, BP3 INPUT FROM TIA_OUT
        I(load_y) <+ c1 * ddt(V(y)) + gy * V(y);
        I(load_z) <+ c2 * ddt(V(z)) + gz * V(z);
        I(load_x) <+ g2 * V(x) + cx * ddt(V(x));
        I(load_w) <+ g1 * V(w) + cw * ddt(V(w));
        I(tia_out, z) <+ g3 * V(tia_out, z);

        // MCFOA: vX = beta1 vY, vW = beta2 vZ, iZ = alpha1 iX, iY = -alpha2 iW
        // Each follower's output impedance rises with frequency as its loop
        // gain falls, so it is a resistance and an inductance.
        V(port_x) <+ beta1 * V(y) + rx * I(port_x) + lx * ddt(I(port_x));
        V(port_w) <+ beta2 * V(z) + rw * I(port_w) + lw * ddt(I(port_w));
        I(lag_x) <+ V(lag_x) - I(port_x) + tau1 * ddt(V(lag_x));
        I(lag_w) <+ V(lag_w) - I(port_w) + tau2 * ddt(V(lag_w));
        I(port_z) <+ alpha1 * V(lag_x);
        I(port_y) <+ -alpha2 * V(lag_w);

        // OUTPUT FOLLOWER ON Z
        V(out) <+ beta_out * V(z);
    end
endmodule
