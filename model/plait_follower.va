`include "disciplines.vams"
`include "constants.vams"

module plait_follower(outs, rfout, vdd);
    inout outs, rfout, vdd;
    electrical outs, rfout, vdd;
    electrical gate;

    // OPERATING POINT
    parameter real gate_voltage = 1.4;
    parameter real output_voltage = 0.58;
    parameter real follower_current = 5e-3 from (0:inf);
    parameter real sink_current = 5e-3 from (0:inf);

    // DC SWEEPS OF M5 AND M6
    parameter real k1 = 50e-3 from (0:inf);
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real kb = 0.0;
    parameter real m1 = 0.0;
    parameter real m2 = 0.0;
    parameter real m3 = 0.0;

    // AC RUN
    parameter real coupling_capacitance = 3.6e-12 from (0:inf);
    parameter real gate_capacitance = 0.0 from [0:inf);
    parameter real bias_resistance = 50e3 from (0:inf);
    parameter real output_capacitance = 0.0 from [0:inf);

    // NOISE RUN
    parameter real output_noise = 0.0 from [0:inf);

    real u, w, i5, i6;

    analog begin
        u = V(gate, rfout) - (gate_voltage - output_voltage);
        w = V(rfout) - output_voltage;
        i5 = follower_current + k1*u + k2*u*u + k3*u*u*u + kb*w;
        i6 = sink_current + m1*w + m2*w*w + m3*w*w*w;
        I(outs, gate) <+ coupling_capacitance*ddt(V(outs, gate));
        I(gate) <+ (V(gate) - gate_voltage)/bias_resistance;
        I(gate) <+ gate_capacitance*ddt(V(gate));
        I(vdd, rfout) <+ i5;
        I(rfout) <+ i6;
        I(rfout) <+ output_capacitance*ddt(V(rfout));
        I(rfout) <+ white_noise(output_noise, "follower");
    end
endmodule
