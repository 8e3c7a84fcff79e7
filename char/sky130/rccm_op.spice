* rccm operating point at I_IN = 5 uA and 0, V_OUT midway between 0.75 V and VDD
x1 iin iout ibias vdd GND rccm
Iin GND iin dc 5u
Iref ibias GND {iref}
Vout iout GND {(0.75+vdd)/2}
Vdd vdd GND {vdd}

.control
op
let vgs1 = v(iin)
let vx = v(x1.x)
let vg4 = v(x1.g4)
let vsd_p2_mv = (v(vdd) - v(x1.b)) * 1e3
let in3_ua = @m.x1.xn3.msky130_fd_pr__nfet_01v8[id] * 1e6
let vibias = v(ibias)
let vdsat_n4 = @m.x1.xn4.msky130_fd_pr__nfet_01v8[vdsat]
let iin_na = @iin[dc] * 1e9
let in1_na = @m.x1.xn1.msky130_fd_pr__nfet_01v8[id] * 1e9
let ip5_na = @m.x1.xp5_4.msky130_fd_pr__pfet_01v8[id] * 1e9
let gain = -i(vout) / @iin[dc]
print vgs1 vx vg4 vsd_p2_mv in3_ua vibias vdsat_n4 iin_na in1_na ip5_na gain

alter iin dc = 0
op
let iin_dark_na = @iin[dc] * 1e9
let in1_dark_na = @m.x1.xn1.msky130_fd_pr__nfet_01v8[id] * 1e9
let ip5_dark_na = @m.x1.xp5_4.msky130_fd_pr__pfet_01v8[id] * 1e9
print iin_dark_na in1_dark_na ip5_dark_na
.endc
.GLOBAL GND
.end
