* ideal stand-in for rccm: the gain follows V(VDD)/vfull through a first-order lag of time constant tau
.subckt rccm IIN IOUT IBIAS VDD VSS
Vsense IIN VSS 0
Hin in VSS Vsense 1
Gsupply VSS up VDD VSS {1 / vfull}
Rup up VSS 1
Cup up VSS {tau}
Bout IOUT VSS I = {gain} * v(in) * v(up)
.ends
