* Hand checks of the rccm benches: input pole, output resistance, THD rule and output noise
x1 iin iout ibias vdd GND rccm
Iin GND iin dc 5u ac 1
Cdet iin GND 0.5p m=1
Iref ibias GND {iref}
Vout iout GND {(0.75+vdd)/2}
Vdd vdd GND {vdd}
Hsense nout GND vout 1

* The two operating points of the rout check differ by a few pA in 10 uA, far
* under what the default reltol of 1e-3 resolves, so every operating point is
* solved to 1e-6 of its currents.
.option reltol=1e-6

* gm of N1 comes from its operating point and C_in from the admittance at IIN at
* 1 kHz, far below the input pole even at 50 nA. C_in holds the detector, the
* gates of N1, N2 and N8 and the drain junctions of N1 and P5. The noise spectrum runs past
* pi/2 times f-3dB, and ginpix.handcheck cuts the band from the ac bench's figure.
.control
set wr_singlescale
set wr_vecnames

* input pole at 5 uA
op
let pole_gm1_us = @m.x1.xn1.msky130_fd_pr__nfet_01v8[gm] * 1e6
print pole_gm1_us
ac lin 1 1k 1k
let pole_cin_pf = imag(1 / v(iin)) / (2 * pi * 1k) * 1e12
print pole_cin_pf

* output noise spectrum at 5 uA
noise v(nout) iin dec 50 1 100meg
setplot previous
wrdata onoise.txt onoise_spectrum

* input pole at 50 nA
alter iin dc = 50n
op
let thd_gm1_us = @m.x1.xn1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let thd_id1_na = @m.x1.xn1.msky130_fd_pr__nfet_01v8[id] * 1e9
print thd_gm1_us thd_id1_na
ac lin 1 1k 1k
let thd_cin_pf = imag(1 / v(iin)) / (2 * pi * 1k) * 1e12
print thd_cin_pf

* output resistance at 1 uA, 50 mV either side of mid V_OUT
alter iin dc = 1u
op
let vlow = v(iout) - 50m
let vhigh = v(iout) + 50m
set vlow = $&vlow
set vhigh = $&vhigh
alter vout dc = $vlow
op
let rout_vlow_v = v(iout)
let rout_ilow_ua = -i(vout) * 1e6
print rout_vlow_v rout_ilow_ua
alter vout dc = $vhigh
op
let rout_vhigh_v = v(iout)
let rout_ihigh_ua = -i(vout) * 1e6
print rout_vhigh_v rout_ihigh_ua
.endc

.GLOBAL GND
.end
