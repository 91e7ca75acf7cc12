v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -190 60 190 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -220 0 0 0.25 0.25 {hcenter=true}
L 7 -20 -210 -20 -190 {}
B 5 -22.5 -212.5 -17.5 -207.5 {name=VDD dir=inout}
T {VDD} -17 -185 0 0 0.2 0.2 {}
L 7 -20 210 -20 190 {}
B 5 -22.5 207.5 -17.5 212.5 {name=VSS dir=inout}
T {VSS} -17 170 0 0 0.2 0.2 {}
L 7 -80 -170 -60 -170 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=P0 dir=in}
T {P0} -55 -178 0 0 0.2 0.2 {}
L 7 -80 -150 -60 -150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=P1 dir=in}
T {P1} -55 -158 0 0 0.2 0.2 {}
L 7 -80 -130 -60 -130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=P2 dir=in}
T {P2} -55 -138 0 0 0.2 0.2 {}
L 7 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=P3 dir=in}
T {P3} -55 -118 0 0 0.2 0.2 {}
L 7 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=P4 dir=in}
T {P4} -55 -98 0 0 0.2 0.2 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=P5 dir=in}
T {P5} -55 -78 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=P6 dir=in}
T {P6} -55 -58 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=P7 dir=in}
T {P7} -55 -38 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=N0 dir=in}
T {N0} -55 -18 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=N1 dir=in}
T {N1} -55 2 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=N2 dir=in}
T {N2} -55 22 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=N3 dir=in}
T {N3} -55 42 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=N4 dir=in}
T {N4} -55 62 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=N5 dir=in}
T {N5} -55 82 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=N6 dir=in}
T {N6} -55 102 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=N7 dir=in}
T {N7} -55 122 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=MC dir=in}
T {MC} -55 142 0 0 0.2 0.2 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=RST dir=in}
T {RST} -55 162 0 0 0.2 0.2 {}
L 7 80 -170 60 -170 {}
B 5 77.5 -172.5 82.5 -167.5 {name=OUT dir=out}
T {OUT} 55 -178 0 1 0.2 0.2 {}
