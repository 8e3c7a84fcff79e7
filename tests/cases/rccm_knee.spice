* ideal stand-in for rccm: gain shaped by V_OUT with a knee, a dip and a tilt
.subckt rccm IIN IOUT IBIAS VDD VSS
Vsense IIN VSS 0
Hin in VSS Vsense 1
Bout IOUT VSS I = {gain} * v(in) * (1 + {tilt} * (v(IOUT, VSS) - {vmid}) + {bow} * (v(IOUT, VSS) - {vmid}) * (v(IOUT, VSS) - {vmid})
+ - {droop} * max({knee} - v(IOUT, VSS), 0)
+ - {dip} * max(1 - abs(v(IOUT, VSS) - {dip_at}) / {dip_width}, 0))
.ends
