* bare N1/N2 mirror of nfet_01v8 units, gain error at 5 uA with the N2 drains held at V_GS1
xn1 in in 0 0 nfet_unit w={wunit} l={lunit}
xn2_1 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_2 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_3 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_4 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_5 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_6 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_7 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_8 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_9 x in 0 0 nfet_unit w={wunit} l={lunit}
xn2_10 x in 0 0 nfet_unit w={wunit} l={lunit}
Iin 0 in dc 5u
Ehold hold 0 in 0 1
Vsense hold x 0

.control
op
let w_um = @m.xn1.xm1.msky130_fd_pr__nfet_01v8[w] * 1e6
let l_um = @m.xn1.xm1.msky130_fd_pr__nfet_01v8[l] * 1e6
let vgs1 = v(in)
let gain_err_pct = 100 * (i(vsense) / (10 * 5e-6) - 1)
print w_um l_um vgs1 gain_err_pct
.endc
.end
