v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ac bench: I_OUT/I_IN from 1 kHz up at the DC input current iin, 5 uA unless set} -420 -300 0 0 0.4 0.4 {}
C {rccm.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l5 lab=GND}
C {isource.sym} -300 -100 0 0 {name=Iin value="dc \{iin\} ac 1"}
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
* The default input is the bandwidth row's 5 uA; the peaking row sets its own iin, and signoff
* writes that .param after the deck, where the last one wins.
.param iin=5u

.control
ac dec 50 1k 10G
let response = db(i(vout))
let gain_db = response[0]
let edge = gain_db - 3
meas ac bw_hz when response = $&edge fall = 1
let bw_mhz = bw_hz / 1e6
* the largest rise above the 1 kHz gain; 0 where the response never rises
let peaking_db = vecmax(response) - gain_db
* the resistance that the detector sees at IIN at 1 kHz: the real part of V(IIN) for 1 A into it
let rin_kohm = real(v(iin)[0]) / 1e3
print gain_db bw_mhz peaking_db rin_kohm
* the response in dB over frequency, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata ac.txt response
.endc
"}
