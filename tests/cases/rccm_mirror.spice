* ideal stand-in for rccm: one input pole, optional shelf, square-law term and noise
.subckt rccm IIN IOUT IBIAS VDD VSS
Vsense IIN VSS 0
Hin in VSS Vsense 1

* input pole, noiseless
Gcharge VSS lag in VSS 1
Gleak lag VSS lag VSS 1
Clag lag VSS {1 / (6.283185307179586 * fpole)}

* output
Gmain IOUT VSS lag VSS {gain * (1 - shelf)}
Gshelf IOUT VSS in VSS {gain * shelf}
Bsquare IOUT VSS I = {gain * square / i0} * (v(lag) - {i0}) * (v(lag) - {i0})
Rout IOUT VSS {rout}

* white noise current into IOUT, no DC
Rnoise hiss VSS {rnoise}
Vhiss hiss VSS 0
Fhiss IOUT VSS Vhiss 1
.ends
