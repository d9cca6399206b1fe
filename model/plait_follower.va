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

    // M5, FROM THE DC SWEEP OF ITS GATE AND RFOUT
    parameter real k10 = 50e-3 from (0:inf);
    parameter real k01 = 0.0;
    parameter real k20 = 0.0;
    parameter real k11 = 0.0;
    parameter real k02 = 0.0;
    parameter real k30 = 0.0;
    parameter real k21 = 0.0;
    parameter real k12 = 0.0;
    parameter real k03 = 0.0;

    // M6, FROM THE DC SWEEP OF RFOUT
    parameter real m1 = 0.0;
    parameter real m2 = 0.0;
    parameter real m3 = 0.0;

    // AC RUN
    parameter real coupling_capacitance = 3.6e-12 from (0:inf);
    parameter real gate_source_capacitance = 0.0;
    parameter real gate_capacitance = 0.0;
    parameter real bias_conductance = 20e-6 from (0:inf);
    parameter real output_capacitance = 0.0;

    // NOISE RUN
    parameter real output_noise = 0.0 from [0:inf);

    // SOFT LIMIT
    parameter real limit = 0.25 from (0:inf);

    real u, w, ul, wl, i5, i6;

    analog begin
        // M5: u its gate-source voltage and w the level of RFOUT, from the operating point
        u = V(gate, rfout) - (gate_voltage - output_voltage);
        w = V(rfout) - output_voltage;
        // The nonlinear terms see limited voltages, so far from the operating point the linear terms win and the DC solution is unique.
        ul = limit*tanh(u/limit);
        wl = limit*tanh(w/limit);
        i5 = follower_current + k10*u + k01*w
            + k20*ul*ul + k11*ul*wl + k02*wl*wl
            + k30*ul*ul*ul + k21*ul*ul*wl + k12*ul*wl*wl + k03*wl*wl*wl;
        i6 = sink_current + m1*w + m2*wl*wl + m3*wl*wl*wl;

        I(outs, gate) <+ coupling_capacitance*ddt(V(outs, gate));
        I(gate, rfout) <+ gate_source_capacitance*ddt(V(gate, rfout));
        I(gate) <+ bias_conductance*(V(gate) - gate_voltage);
        I(gate) <+ gate_capacitance*ddt(V(gate));
        I(vdd, rfout) <+ i5;
        I(rfout) <+ i6;
        I(rfout) <+ output_capacitance*ddt(V(rfout));
        I(rfout) <+ white_noise(output_noise, "follower");
    end
endmodule
