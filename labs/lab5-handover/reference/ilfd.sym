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
B 4 -60 -110 60 110 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -140 0 0 0.25 0.25 {hcenter=true}
L 7 -20 -130 -20 -110 {}
B 5 -22.5 -132.5 -17.5 -127.5 {name=VDD dir=inout}
T {VDD} -17 -105 0 0 0.2 0.2 {}
L 7 -20 130 -20 110 {}
B 5 -22.5 127.5 -17.5 132.5 {name=VSS dir=inout}
T {VSS} -17 90 0 0 0.2 0.2 {}
L 7 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=RFP dir=in}
T {RFP} -55 -98 0 0 0.2 0.2 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=RFN dir=in}
T {RFN} -55 -78 0 0 0.2 0.2 {}
L 7 80 -90 60 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=o1p dir=out}
T {o1p} 55 -98 0 1 0.2 0.2 {}
L 7 80 -70 60 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=o1n dir=out}
T {o1n} 55 -78 0 1 0.2 0.2 {}
L 7 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=o2p dir=out}
T {o2p} 55 -58 0 1 0.2 0.2 {}
L 7 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=o2n dir=out}
T {o2n} 55 -38 0 1 0.2 0.2 {}
L 7 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=o3p dir=out}
T {o3p} 55 -18 0 1 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=o3n dir=out}
T {o3n} 55 2 0 1 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=o4p dir=out}
T {o4p} 55 22 0 1 0.2 0.2 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=o4n dir=out}
T {o4n} 55 42 0 1 0.2 0.2 {}
L 7 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=VBN dir=out}
T {VBN} 55 62 0 1 0.2 0.2 {}
L 7 80 90 60 90 {}
B 5 77.5 87.5 82.5 92.5 {name=VBP dir=out}
T {VBP} 55 82 0 1 0.2 0.2 {}
