v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IBIAS dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=RAMP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
T {VDD} 5 -45 0 0 0.2 0.2 {}
T {VSS} 5 25 0 0 0.2 0.2 {}
T {IBIAS} -55 -26 0 0 0.2 0.2 {}
T {VIN} -55 -6 0 0 0.2 0.2 {}
T {RST} -55 14 0 0 0.2 0.2 {}
T {RAMP} 55 -26 0 1 0.2 0.2 {}
T {OUT} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 10 -70 0 0 0.2 0.2 {}
