* diode-connected nfet_01v8 unit, W 3 L 3, operating points at 5 uA and 50 nA
x1 d d 0 0 nfet_unit w=3 l=3
Id 0 d dc 5u

.control
op
let vgs_5u = v(d)
let id_5u_ua = @m.x1.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm_id_5u = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.x1.xm1.msky130_fd_pr__nfet_01v8[id]
let cgg_5u_ff = @m.x1.xm1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
print vgs_5u id_5u_ua gm_id_5u cgg_5u_ff

alter id dc = 50n
op
let vgs_50n = v(d)
let id_50n_na = @m.x1.xm1.msky130_fd_pr__nfet_01v8[id] * 1e9
let gm_id_50n = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.x1.xm1.msky130_fd_pr__nfet_01v8[id]
let cgg_50n_ff = @m.x1.xm1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
print vgs_50n id_50n_na gm_id_50n cgg_50n_ff
.endc
.end
