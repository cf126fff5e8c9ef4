`include "constants.vams"
`include "disciplines.vams"

module scord(RFP, RFN, OUT, VDD, VSS);
    inout RFP, RFN, OUT, VDD, VSS;
    electrical RFP, RFN, OUT, VDD, VSS;
    electrical gate, det, drive;

    // law at OUT, referred to the amplitude of V(RFP,RFN) at a matched source
    parameter real alpha2 = 11.0;                            // V/V^2
    parameter real alpha4 = 0.0;                             // V/V^4
    parameter real out_zero = 0.24 from [0:inf);             // V

    parameter real rterm = 50.0 from (0:inf);                // ohm, each pin to VSS
    parameter real input_pole = 1e15 from (0:inf);           // Hz
    parameter real fref = 1.9e9 from (0:inf);                // Hz
    parameter real carrier_pole = 150e6 from (0:inf);        // Hz
    parameter real ro = 2.5e3 from (0:inf);                  // ohm
    parameter real co = 1e-12 from [0:inf);                  // F
    parameter real headroom = 0.1 from [0:inf);              // V, top of the swing below VDD
    parameter real knee = 0.02 from (0:inf);                 // V, width of the swing limit

    real tau_in, gain_in, tau_det, vd, law, linear, top;

    analog begin
        tau_in = 1.0 / (2.0 * `M_PI * input_pole);
        gain_in = sqrt(1.0 + pow(2.0 * `M_PI * fref * tau_in, 2));
        tau_det = 1.0 / (2.0 * `M_PI * carrier_pole);

        // termination
        I(RFP, VSS) <+ V(RFP, VSS) / rterm;
        I(RFN, VSS) <+ V(RFN, VSS) / rterm;

        // gate network roll-off, unity gain at fref
        I(gate, VSS) <+ V(gate, VSS) - gain_in * V(RFP, RFN);
        I(gate, VSS) <+ ddt(tau_in * V(gate, VSS));

        // even-order law: the means of cos^2 and cos^4 are 1/2 and 3/8
        vd = V(gate, VSS);
        law = 2.0 * alpha2 * vd * vd + (8.0 / 3.0) * alpha4 * vd * vd * vd * vd;

        // carrier filter at the detector node
        I(det, VSS) <+ V(det, VSS) - law;
        I(det, VSS) <+ ddt(tau_det * V(det, VSS));

        // output stage with a smooth swing limit, the load's capacitance outside
        linear = out_zero + V(det, VSS);
        top = V(VDD, VSS) - headroom;
        V(drive, VSS) <+ linear - knee * ln(1.0 + exp((linear - top) / knee));
        I(drive, OUT) <+ V(drive, OUT) / ro;
        I(OUT, VSS) <+ ddt(co * V(OUT, VSS));
    end
endmodule
