* ideal stand-in for rccm: a resistance rin from IIN to VSS, whose current reaches IOUT times gain
.subckt rccm IIN IOUT IBIAS VDD VSS
Rin IIN sense {rin}
Vsense sense VSS 0
Hin in VSS Vsense 1
Gmain IOUT VSS in VSS {gain}
.ends
