v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 80 0 100 0 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IIN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IOUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IIN} -75 -26 0 0 0.2 0.2 {}
T {IBIAS} -75 14 0 0 0.2 0.2 {}
T {IOUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -56 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {gain 10, sg13g2} -40 20 0 0 0.2 0.2 {}
