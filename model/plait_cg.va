`include "disciplines.vams"
`include "constants.vams"

module plait_cg(rfin, outs, vdd);
    inout rfin, outs, vdd;
    electrical rfin, outs, vdd;
    electrical drain;

    // OPERATING POINT
    parameter real bias_current = 1.3e-3 from (0:inf);
    parameter real control_voltage = 0.0;
    parameter real drain_voltage = 0.3;
    parameter real outs_voltage = 1.08;

    // M1, FROM THE DC SWEEP OF ITS SOURCE AND OUTS
    parameter real g1 = 26e-3 from (0:inf);
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real a01 = 0.0;
    parameter real a11 = 0.0;
    parameter real a02 = 0.0;
    parameter real a21 = 0.0;
    parameter real a12 = 0.0;
    parameter real a03 = 0.0;

    // M1'S CLIP, FROM THE TRANSISTORS' COMPRESSION
    parameter real clip_current = 1.0 from (0:inf);

    // M2, FROM THE SAME SWEEP
    parameter real h1 = 27e-3 from (0:inf);
    parameter real h2 = 0.0;
    parameter real h3 = 0.0;
    parameter real b01 = 0.0;
    parameter real b11 = 0.0;
    parameter real b02 = 0.0;
    parameter real b21 = 0.0;
    parameter real b12 = 0.0;
    parameter real b03 = 0.0;

    // AC RUN
    parameter real input_capacitance = 0.0 from [0:inf);
    parameter real drain_capacitance = 0.0 from [0:inf);
    parameter real load_resistance = 550.0 from (0:inf);
    parameter real load_capacitance = 0.0 from [0:inf);

    // AC RUNS AT HELD LEVELS OF OUTS
    parameter real outs_c1 = 0.0;
    parameter real outs_c2 = 0.0;

    // NOISE RUN
    parameter real drain_noise = 0.0 from [0:inf);

    // SOFT LIMITS
    parameter real limit = 0.25 from (0:inf);

    real v, d, u, e, w, vl, dl, ul, el, wl, p, x, i1, i2;

    analog begin
        // v = -v(RFIN) and d the drain of M1, u = -d the gate-source and e the drain-source of M2, all from the operating point
        v = -V(rfin) - control_voltage;
        d = V(drain) - drain_voltage;
        u = -d;
        e = V(outs, drain) - (outs_voltage - drain_voltage);
        w = V(outs) - outs_voltage;
        // The nonlinear terms see limited voltages, so far from the operating point the linear terms win and the DC solution is unique.
        vl = limit*tanh(v/limit);
        dl = limit*tanh(d/limit);
        ul = -dl;
        el = limit*tanh(e/limit);
        wl = limit*tanh(w/limit);
        p = g1*v + a01*d
            + g2*vl*vl + a11*vl*dl + a02*dl*dl
            + g3*vl*vl*vl + a21*vl*vl*dl + a12*vl*dl*dl + a03*dl*dl*dl;
        // The clip sets P1dB only. Its argument carries p^3/(3 clip^2), which the tanh takes off again,
        // so every term up to the third order stays as fitted, the fifth order is -p^5/(5 clip^4),
        // and the current stays monotonic in v, so the port never sees a negative conductance.
        x = p + p*p*p/(3*clip_current*clip_current);
        i1 = bias_current + clip_current*tanh(x/clip_current);
        i2 = bias_current + h1*u + b01*e
            + h2*ul*ul + b11*ul*el + b02*el*el
            + h3*ul*ul*ul + b21*ul*ul*el + b12*ul*el*el + b03*el*el*el;
        I(drain, rfin) <+ i1;
        I(drain, rfin) <+ white_noise(drain_noise, "drain");
        I(outs, drain) <+ i2;
        I(drain) <+ drain_capacitance*ddt(V(drain));
        I(rfin) <+ input_capacitance*ddt(V(rfin));
        I(vdd, outs) <+ V(vdd, outs)/load_resistance;
        I(vdd, outs) <+ white_noise(4*`P_K*$temperature/load_resistance, "load");
        // The capacitance at OUTS is load_capacitance + outs_c1 w + outs_c2 w^2, M2's drain junction and gate-drain charge.
        I(outs) <+ load_capacitance*ddt(V(outs));
        I(outs) <+ ddt(outs_c1*wl*wl/2 + outs_c2*wl*wl*wl/3);
    end
endmodule
