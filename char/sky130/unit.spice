* one nfet_01v8 unit with the diffusion of the rccm schematic, for the characterisation benches
.subckt nfet_unit D G S B w=3 l=3
XM1 D G S B sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
+ nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
.ends
