v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step bench: I_IN from step_low to step_high and back, 50 nA and 10 uA unless set, 10 ns edges} -420 -300 0 0 0.4 0.4 {}
C {rccm.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l5 lab=GND}
C {isource.sym} -300 -100 0 0 {name=Iin value="pwl(0 \{step_low\} 2u \{step_low\} 2.01u \{step_high\} 22u \{step_high\} 22.01u \{step_low\})"}
C {gnd.sym} -300 -130 2 0 {name=l6 lab=GND}
C {lab_pin.sym} -300 -70 0 0 {name=l7 lab=feed}
C {ammeter.sym} -200 -70 3 0 {name=Vin savecurrent=false}
C {lab_pin.sym} -230 -70 0 0 {name=l16 lab=feed}
C {lab_pin.sym} -170 -70 0 1 {name=l17 lab=iin}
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
* step_low to step_high at 2 us, back at 22 us, edges of 10 ns; 20 us high and 78 us low, so
* that each level settles before the next edge. The overshoot row runs the default levels, and a
* run at the edges of the range sets its own, which signoff writes after the deck, where the last
* one wins. The input is read through Vin, and ginpix.step finds the edges in it, then prints
* overshoot_pct, settle_rise_us and settle_fall_us.
.param step_low=50n step_high=10u
.control
tran 2n 100u 0 5n
let iin_a = i(vin)
let iout_a = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata step.txt iin_a iout_a
.endc
"}
