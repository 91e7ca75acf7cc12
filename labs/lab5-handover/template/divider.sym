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
B 4 -60 -70 60 70 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -100 0 0 0.25 0.25 {hcenter=true}
L 7 -20 -90 -20 -70 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VDD dir=inout}
T {VDD} -17 -65 0 0 0.2 0.2 {}
L 7 -20 90 -20 70 {}
B 5 -22.5 87.5 -17.5 92.5 {name=VSS dir=inout}
T {VSS} -17 50 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RFP dir=in}
T {RFP} -55 -58 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RFN dir=in}
T {RFN} -55 -38 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=S0 dir=in}
T {S0} -55 -18 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=S1 dir=in}
T {S1} -55 2 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=S2 dir=in}
T {S2} -55 22 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=RST dir=in}
T {RST} -55 42 0 0 0.2 0.2 {}
L 7 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=OUT dir=out}
T {OUT} 55 -58 0 1 0.2 0.2 {}
