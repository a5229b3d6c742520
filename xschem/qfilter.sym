v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* qfilter.sym  --  symbol of the filter, ports in netlist order
* =============================================================================
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=xdut"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -120 -80 -120 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 40 100 40 {}
L 4 -100 120 -80 120 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=rfin dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=qc0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=qc1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=qc2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=qc3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=fc0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=fc1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=fc2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=fc3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vq dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vt dir=in}
B 5 97.5 37.5 102.5 42.5 {name=det dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=gshort dir=in}
T {vdd} 5 -136 0 0 0.2 0.2 {}
T {vss} 5 124 0 0 0.2 0.2 {}
T {rfin} -75 -126 0 0 0.2 0.2 {}
T {outp} 75 -46 0 1 0.2 0.2 {}
T {outn} 75 -26 0 1 0.2 0.2 {}
T {en} -75 -106 0 0 0.2 0.2 {}
T {qc0} -75 -86 0 0 0.2 0.2 {}
T {qc1} -75 -66 0 0 0.2 0.2 {}
T {qc2} -75 -46 0 0 0.2 0.2 {}
T {qc3} -75 -26 0 0 0.2 0.2 {}
T {fc0} -75 -6 0 0 0.2 0.2 {}
T {fc1} -75 14 0 0 0.2 0.2 {}
T {fc2} -75 34 0 0 0.2 0.2 {}
T {fc3} -75 54 0 0 0.2 0.2 {}
T {vq} -75 74 0 0 0.2 0.2 {}
T {vt} -75 94 0 0 0.2 0.2 {}
T {det} 75 34 0 1 0.2 0.2 {}
T {gshort} -75 114 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 5 -180 0 0 0.2 0.2 {}
