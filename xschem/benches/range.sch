v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range bench: operating points at I_IN = 1 uA and 10 uA} -420 -300 0 0 0.4 0.4 {}
C {rccm.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l5 lab=GND}
C {isource.sym} -300 -100 0 0 {name=Iin value="dc 1u"}
C {gnd.sym} -300 -130 2 0 {name=l6 lab=GND}
C {lab_pin.sym} -300 -70 0 0 {name=l7 lab=iin}
C {capa.sym} -400 -100 0 0 {name=Cdet value=0.5p m=1}
C {lab_pin.sym} -400 -130 0 0 {name=l8 lab=iin}
C {gnd.sym} -400 -70 0 0 {name=l9 lab=GND}
C {isource.sym} -300 100 0 0 {name=Iref value="\{iref\}"}
C {lab_pin.sym} -300 70 0 0 {name=l10 lab=ibias}
C {gnd.sym} -300 130 0 0 {name=l11 lab=GND}
C {vsource.sym} 250 100 0 0 {name=Vout value="\{(0.75+vdd)/2\}" savecurrent=false}
C {lab_pin.sym} 250 70 0 0 {name=l12 lab=iout}
C {gnd.sym} 250 130 0 0 {name=l13 lab=GND}
C {vsource.sym} 250 -150 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 250 -180 0 0 {name=l14 lab=vdd}
C {gnd.sym} 250 -120 0 0 {name=l15 lab=GND}
C {code_shown.sym} -420 200 0 0 {name=control only_toplevel=false value="
* I_OUT/I_IN with the dark current left in, as the camera reads it. Each op makes a plot of
* its own, so each figure is printed after its own op.
.control
op
let gain_1u = -i(vout) / 1e-6
print gain_1u
alter iin dc = 10u
op
let gain_10u = -i(vout) / 10e-6
print gain_10u
* I_OUT over the whole input range, for the datasheet's plot
dc iin 0 15u 10n
let iout_a = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata range.txt iout_a
.endc
"}
