// RCCM pixel amplifier, behavioural: N1's conductance gm1 + gds1 and the capacitance at IIN, the current gain
// over the input range with P5's standing current, the output resistance and the lower compliance edge

`include "disciplines.vams"

module rccm_va(IIN, IOUT, IBIAS, VDD, VSS);
    inout IIN, IOUT, IBIAS, VDD, VSS;
    electrical IIN, IOUT, IBIAS, VDD, VSS;

    // input
    parameter real gin = 45e-6 from (0:inf);
    parameter real cin = 0.66e-12 from [0:inf);
    parameter real vin0 = 0.65;
    parameter real istand = 17e-9 from [0:inf);

    // mirror ratio I_OUT / I_N1 at eight currents through N1, lowest first
    parameter real i1 = 17e-9 from (0:inf);
    parameter real i2 = 67e-9 from (0:inf);
    parameter real i3 = 517e-9 from (0:inf);
    parameter real i4 = 1.017e-6 from (0:inf);
    parameter real i5 = 2.017e-6 from (0:inf);
    parameter real i6 = 5.017e-6 from (0:inf);
    parameter real i7 = 10.017e-6 from (0:inf);
    parameter real i8 = 15.017e-6 from (0:inf);
    parameter real m1 = 10.0;
    parameter real m2 = 10.0;
    parameter real m3 = 10.0;
    parameter real m4 = 10.0;
    parameter real m5 = 10.0;
    parameter real m6 = 10.0;
    parameter real m7 = 10.0;
    parameter real m8 = 10.0;

    // output
    parameter real rout = 1e10 from (0:inf);
    parameter real vmid = 1.275;
    parameter real vlow = 0.5 from (0:inf);

    // bias pin
    parameter real rbias = 4e6 from (0:inf);

    real in1, x, ratio, knee;

    analog begin
        // N1 as a conductance, and the capacitance at IIN beside the detector's
        in1 = gin * (V(IIN, VSS) - vin0);
        I(IIN, VSS) <+ in1;
        I(IIN, VSS) <+ ddt(cin * V(IIN, VSS));
        I(VDD, IIN) <+ istand;

        // ratio, linear in ln(I_N1) between the points and held beyond the ends
        x = ln(max(in1, 1e-15));
        if (x <= ln(i1))
            ratio = m1;
        else if (x <= ln(i2))
            ratio = m1 + (m2 - m1) * (x - ln(i1)) / (ln(i2) - ln(i1));
        else if (x <= ln(i3))
            ratio = m2 + (m3 - m2) * (x - ln(i2)) / (ln(i3) - ln(i2));
        else if (x <= ln(i4))
            ratio = m3 + (m4 - m3) * (x - ln(i3)) / (ln(i4) - ln(i3));
        else if (x <= ln(i5))
            ratio = m4 + (m5 - m4) * (x - ln(i4)) / (ln(i5) - ln(i4));
        else if (x <= ln(i6))
            ratio = m5 + (m6 - m5) * (x - ln(i5)) / (ln(i6) - ln(i5));
        else if (x <= ln(i7))
            ratio = m6 + (m7 - m6) * (x - ln(i6)) / (ln(i7) - ln(i6));
        else if (x <= ln(i8))
            ratio = m7 + (m8 - m7) * (x - ln(i7)) / (ln(i8) - ln(i7));
        else
            ratio = m8;

        // I_OUT is 1 % short at vlow and falls to 0 at V_OUT = 0
        knee = 1 - exp(-ln(100) * V(IOUT, VSS) / vlow);
        I(IOUT, VSS) <+ ratio * in1 * knee + (V(IOUT, VSS) - vmid) / rout;

        I(VDD, IBIAS) <+ V(VDD, IBIAS) / rbias;
    end
endmodule
