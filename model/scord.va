`include "constants.vams"
`include "disciplines.vams"

module scord(RFP, RFN, OUT, VDD, VSS);
    inout RFP, RFN, OUT, VDD, VSS;
    electrical RFP, RFN, OUT, VDD, VSS;
    electrical tap_p, tap_n, gate, det, drive;

    // law of the detector node's fall, referred to EMF/2 of a matched 100 ohm source at fref
    parameter real alpha2 = 1.7;                             // V/V^2
    parameter real alpha4 = 0.0;                             // V/V^4
    parameter real gain = 5.0 from (0:inf);                  // V/V at gain code 0
    parameter real gain_slope = 0.011 from [0:inf);          // share of gain per code
    parameter integer gain_code = 32 from [0:63];
    parameter real out_zero = 0.24 from [0:inf);             // V, zero-input output at supply
    parameter real supply = 1.2 from (0:inf);                // V
    parameter real zero_ratio = 0.2 from [0:1);              // share of VDD in the zero

    parameter real cc = 14e-12 from (0:inf);                 // F, coupler each side
    parameter real rterm = 50.0 from (0:inf);                // ohm, each side behind the coupler
    parameter real input_pole = 1e15 from (0:inf);           // Hz
    parameter real fref = 1.9e9 from (0:inf);                // Hz
    parameter real carrier_pole = 150e6 from (0:inf);        // Hz
    parameter real ro = 2.5e3 from (0:inf);                  // ohm
    parameter real co = 1e-12 from [0:inf);                  // F at gain code 0
    parameter real co_slope = 0.0;                           // F per code
    parameter real headroom = 0.1 from [0:inf);              // V, top of the swing below VDD at code 0
    parameter real headroom_slope = 0.0;                     // V per code
    parameter real knee = 0.02 from (0:inf);                 // V, width of the swing limit

    real tau_in, gain_in, gain_cc, tau_det, gain_out, cout, vd, law, linear, top;

    analog begin
        tau_in = 1.0 / (2.0 * `M_PI * input_pole);
        gain_in = sqrt(1.0 + pow(2.0 * `M_PI * fref * tau_in, 2));
        // a matched source and the termination put 2 rterm behind each coupler
        gain_cc = sqrt(1.0 + pow(1.0 / (2.0 * `M_PI * fref * cc * 2.0 * rterm), 2));
        tau_det = 1.0 / (2.0 * `M_PI * carrier_pole);
        gain_out = gain * (1.0 + gain_slope * gain_code);
        cout = max(co + co_slope * gain_code, 0.0);

        // couplers and termination, AC ground at the gate bias
        I(RFP, tap_p) <+ ddt(cc * V(RFP, tap_p));
        I(RFN, tap_n) <+ ddt(cc * V(RFN, tap_n));
        I(tap_p, VSS) <+ V(tap_p, VSS) / rterm;
        I(tap_n, VSS) <+ V(tap_n, VSS) / rterm;

        // gate network roll-off, unity gain at fref
        I(gate, VSS) <+ V(gate, VSS) - gain_cc * gain_in * V(tap_p, tap_n);
        I(gate, VSS) <+ ddt(tau_in * V(gate, VSS));

        // even-order law: the means of cos^2 and cos^4 are 1/2 and 3/8
        vd = V(gate, VSS);
        law = gain_out * (2.0 * alpha2 * vd * vd + (8.0 / 3.0) * alpha4 * vd * vd * vd * vd);

        // carrier filter at the detector node
        I(det, VSS) <+ V(det, VSS) - law;
        I(det, VSS) <+ ddt(tau_det * V(det, VSS));

        // output stage with a ratiometric zero and a smooth swing limit, the load outside
        linear = out_zero + zero_ratio * (V(VDD, VSS) - supply) + V(det, VSS);
        top = V(VDD, VSS) - headroom - headroom_slope * gain_code;
        V(drive, VSS) <+ linear - knee * ln(1.0 + exp((linear - top) / knee));
        I(drive, OUT) <+ V(drive, OUT) / ro;
        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));
    end
endmodule
