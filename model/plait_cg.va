`include "disciplines.vams"
`include "constants.vams"

module plait_cg(rfin, outs, vdd);
    inout rfin, outs, vdd;
    electrical rfin, outs, vdd;
    electrical drain;

    // OPERATING POINT
    parameter real bias_current = 1.3e-3 from (0:inf);
    parameter real control_voltage = 0.0;
    parameter real cascode_voltage = 0.3;

    // DC SWEEP OF M1
    parameter real g1 = 26e-3 from (0:inf);
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real g5 = 0.0;

    // DC SWEEP OF M2
    parameter real h1 = 27e-3 from (0:inf);
    parameter real h2 = 0.0;
    parameter real h3 = 0.0;

    // AC RUN
    parameter real input_capacitance = 0.0 from [0:inf);
    parameter real drain_capacitance = 0.0 from [0:inf);
    parameter real load_resistance = 550.0 from (0:inf);
    parameter real load_capacitance = 0.0 from [0:inf);

    // NOISE RUN
    parameter real drain_noise = 0.0 from [0:inf);

    real v, u, i1, i2;

    analog begin
        v = -V(rfin) - control_voltage;
        i1 = bias_current + g1*v + g2*v*v + g3*v*v*v + g5*pow(v, 5);
        u = cascode_voltage - V(drain);
        i2 = bias_current + h1*u + h2*u*u + h3*u*u*u;
        I(drain, rfin) <+ i1;
        I(drain, rfin) <+ white_noise(drain_noise, "drain");
        I(outs, drain) <+ i2;
        I(drain) <+ drain_capacitance*ddt(V(drain));
        I(rfin) <+ input_capacitance*ddt(V(rfin));
        I(vdd, outs) <+ V(vdd, outs)/load_resistance;
        I(vdd, outs) <+ white_noise(4*`P_K*$temperature/load_resistance, "load");
        I(outs) <+ load_capacitance*ddt(V(outs));
    end
endmodule
