v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise bench: I_OUT noise from 1 Hz to pi/2 times f-3dB at I_IN = 5 uA} -420 -300 0 0 0.4 0.4 {}
C {rccm.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l5 lab=GND}
C {isource.sym} -300 -100 0 0 {name=Iin value="dc 5u ac 1"}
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
C {ccvs.sym} 400 100 0 0 {name=Hsense vnam=vout value=1}
C {lab_pin.sym} 400 70 0 0 {name=l16 lab=nout}
C {gnd.sym} 400 130 0 0 {name=l17 lab=GND}
C {code_shown.sym} -420 200 0 0 {name=control only_toplevel=false value="
* Hsense turns I_OUT into the voltage at nout, which .noise needs.
.control
ac dec 50 1k 10G
let response = db(i(vout))
let edge = response[0] - 3
meas ac bw_hz when response = $&edge fall = 1
let fstop = pi / 2 * bw_hz
set acplot = $curplot

* A dec grid from 1 Hz seldom lands on fstop, so the band is integrated in two
* runs, the grid up to its last point below fstop and then one step to fstop.
let fjoin = 10 ^ ((ceil(50 * log10(fstop)) - 1) / 50)
noise v(nout) iin dec 50 1 $&fjoin
let below = onoise_total
set below = $curplot
setplot previous
* the output noise spectrum in A/sqrt(Hz) below the join, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
let flast = frequency[length(frequency) - 1]
let fstop = \{$acplot\}.fstop
noise v(nout) iin lin 2 $&flast $&fstop
let out_na = sqrt(onoise_total ^ 2 + \{$below\}.below ^ 2) * 1e9
print out_na
.endc
"}
