v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {compliance bench: V_OUT swept from 0 to VDD at I_IN = 5 uA} -420 -300 0 0 0.4 0.4 {}
C {rccm.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l5 lab=GND}
C {isource.sym} -300 -100 0 0 {name=Iin value="dc 5u"}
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
.control
op
let gain_mid = -i(vout) / @iin[dc]
let vmid = v(iout)
let vsup = v(vdd)
set opplot = $curplot
dc vout 0 $&vsup 5m
let gain_mid = \{$opplot\}.gain_mid
let vmid = \{$opplot\}.vmid
let vo = v(iout)
let dev = 100 * abs(-i(vout) / @iin[dc] / gain_mid - 1)
let last = length(vo) - 1

* largest deviation from 0.75 V up
let err_pct = vecmax(dev * (vo ge 0.7499))

* lower edge, scanning down from VDD
* With VDD itself out of 1 %, no window exists and vout_low_v reads VDD.
let k = last
while k ge 0
  if dev[k] gt 1
    break
  end
  let k = k - 1
end
if k lt 0
  let vout_low_v = vo[0]
else
  if k eq last
    let vout_low_v = vo[last]
  else
    let vout_low_v = vo[k] + (dev[k] - 1) / (dev[k] - dev[k+1]) * (vo[k+1] - vo[k])
  end
end

* upper edge, scanning up from mid
let j = 0
while vo[j] lt vmid - 1e-6
  let j = j + 1
end
while j lt last
  if dev[j+1] gt 1
    break
  end
  let j = j + 1
end
if j eq last
  let vout_high_v = vo[last]
else
  let vout_high_v = vo[j] + (1 - dev[j]) / (dev[j+1] - dev[j]) * (vo[j+1] - vo[j])
end
print err_pct vout_low_v vout_high_v
* I_OUT and its deviation over V_OUT, for the datasheet's plot
let iout_ua = -i(vout) * 1e6
set wr_singlescale
set wr_vecnames
wrdata compliance.txt iout_ua dev
.endc
"}
