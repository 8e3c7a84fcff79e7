* ideal stand-in for rccm: a second-order low-pass of natural frequency f0 and quality factor q
* I_IN is read as a voltage, filtered by a series R-L into a C, and mirrored by the gain
.subckt rccm IIN IOUT IBIAS VDD VSS
Vsense IIN VSS 0
Hin in VSS Vsense 1
Rq in mid {6.283185307179586 * f0 / q}
Lq mid lag 1
Cq lag VSS {1 / ((6.283185307179586 * f0) * (6.283185307179586 * f0))}
Gmain IOUT VSS lag VSS {gain}
.ends
