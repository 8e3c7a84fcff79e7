v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up bench: VDD and I_REF ramp from 0 in 10 us with I_IN = iin_start, 5 uA unless set} -420 -300 0 0 0.4 0.4 {}
C {rccm.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l5 lab=GND}
C {isource.sym} -300 -100 0 0 {name=Iin value="dc \{iin_start\} pwl(0 \{iin_start*(1-iin_late)\} 20u \{iin_start*(1-iin_late)\} 20.01u \{iin_start\})"}
C {gnd.sym} -300 -130 2 0 {name=l6 lab=GND}
C {lab_pin.sym} -300 -70 0 0 {name=l7 lab=feed}
C {ammeter.sym} -200 -70 3 0 {name=Vin savecurrent=false}
C {lab_pin.sym} -230 -70 0 0 {name=l16 lab=feed}
C {lab_pin.sym} -170 -70 0 1 {name=l17 lab=iin}
C {capa.sym} -400 -100 0 0 {name=Cdet value=0.5p m=1}
C {lab_pin.sym} -400 -130 0 0 {name=l8 lab=iin}
C {gnd.sym} -400 -70 0 0 {name=l9 lab=GND}
C {isource.sym} -300 100 0 0 {name=Iref value="dc \{iref\} pwl(0 \{iref*iref_early\} 10u \{iref\})"}
C {lab_pin.sym} -300 70 0 0 {name=l10 lab=ibias}
C {gnd.sym} -300 130 0 0 {name=l11 lab=GND}
C {vsource.sym} 250 100 0 0 {name=Vout value="\{(0.75+vdd)/2\}" savecurrent=false}
C {lab_pin.sym} 250 70 0 0 {name=l12 lab=iout}
C {gnd.sym} 250 130 0 0 {name=l13 lab=GND}
C {vsource.sym} 250 -150 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 250 -180 0 0 {name=l14 lab=vdd}
C {gnd.sym} 250 -120 0 0 {name=l15 lab=GND}
C {code_shown.sym} -420 200 0 0 {name=control only_toplevel=false value="
* The bias current comes from the column's generator on the same supply, so I_REF ramps with
* VDD; iref_early = 1 holds it at its full value from t = 0, before VDD. I_IN is iin_start from
* t = 0, or with iin_late = 1 it is 0 until 20 us and iin_start after, so that the block comes up
* dark first. Every node starts at 0 V. The gain is read 50 us after the ramp ends, and held
* against the operating point of the same sources at their final values, which op takes from
* their dc values: startup_err_pct is the difference. ginpix.startup reads startup.txt and prints
* t90_us, the time from I_IN's step until I_OUT reaches 90 % of its final value.
.param iin_start=5u iin_late=0 iref_early=0
.control
tran 10n 60u 0 20n
meas tran iout_end find i(vout) at = 60u
meas tran iin_end find i(vin) at = 60u
let gain_startup = -iout_end / iin_end
print gain_startup
let iin_a = i(vin)
let iout_a = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iin_a iout_a
op
let startup_err_pct = 100 * (tran1.iout_end / i(vout) - 1)
print startup_err_pct
.endc
"}
