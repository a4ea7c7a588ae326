// Current-feedback transimpedance amplifier, small-signal macromodel of cfa_tia
`include "disciplines.vams"

module cfa_tia_model(vdd, vss, anode, vref, range_high, vout, fb, vbn, vbp);
    inout vdd, vss, anode, vref, range_high, vout, fb, vbn, vbp;
    electrical vdd, vss, anode, vref, range_high, vout, fb, vbn, vbp;
    electrical buffer, hiz, lag;
    branch (anode, buffer) error;

    // INPUT BUFFER
    parameter real rin = 114 from (0:inf);          // output resistance of the diamond, ohm
    parameter real lin = 35e-9 from [0:inf);        // its rise with frequency, henry
    parameter real cin = 1.8e-12 from [0:inf);      // amplifier's own anode capacitance
    parameter real vos = 0;                         // idle anode minus vref
    parameter real ioff = 0;                        // idle current from fb into the anode

    // HIGH-IMPEDANCE NODE AND OUTPUT BUFFER
    parameter real rz = 2e6 from (0:inf);
    parameter real cz_high = 1.2e-12 from (0:inf);
    parameter real cz_low = 5.7e-12 from (0:inf);
    parameter real tau = 0.75e-9 from [0:inf);      // further pole of the transistors
    parameter real rout = 116 from (0:inf);

    // FEEDBACK PATHS
    parameter real rf_high = 1975 from (0:inf);     // rppd, gate and wiring
    parameter real rf_low = 244 from (0:inf);
    parameter real vswitch = 0.1 from (0:inf);      // width of the range transition

    real high, gf, cz;

    analog begin
        // A continuous range select, so the model has no events.
        high = 0.5 * (1 + tanh((V(range_high, vss) - 0.5 * V(vdd, vss)) / vswitch));
        gf = high / rf_high + (1 - high) / rf_low;
        cz = high * cz_high + (1 - high) * cz_low;

        // The buffer's source returns its current to vss, so vref carries none.
        V(buffer, vss) <+ V(vref, vss) + vos;
        V(error) <+ rin * I(error) + lin * ddt(I(error));
        I(anode, vss) <+ cin * ddt(V(anode, vss));

        // error current mirrored into the high-impedance node, which idles at vref
        I(hiz, vss) <+ I(error) + (V(hiz, vss) - V(vref, vss)) / rz + cz * ddt(V(hiz, vss));

        // further pole, unit conductance
        I(lag, vss) <+ V(lag, hiz) + tau * ddt(V(lag, vss));

        // output buffer and feedback
        I(vout, vss) <+ V(vout, lag) / rout;
        I(fb, anode) <+ gf * V(fb, anode) + ioff;
    end
endmodule
