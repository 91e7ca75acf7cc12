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
B 4 -120 -160 120 160 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -190 0 0 0.25 0.25 {hcenter=true}
L 7 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
T {VDD} 5 -155 0 0 0.2 0.2 {}
L 7 0 180 0 160 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {VSS} 5 140 0 0 0.2 0.2 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=INP dir=in}
T {INP} -115 -128 0 0 0.2 0.2 {}
L 7 -140 -90 -120 -90 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=INN dir=in}
T {INN} -115 -98 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CPP dir=in}
T {CPP} -115 -68 0 0 0.2 0.2 {}
L 7 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=CPN dir=in}
T {CPN} -115 -38 0 0 0.2 0.2 {}
L 7 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTP dir=out}
T {OUTP} 115 -48 0 1 0.2 0.2 {}
L 7 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=OUTN dir=out}
T {OUTN} 115 32 0 1 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=RFP dir=in}
T {RFP} -115 -8 0 0 0.2 0.2 {}
L 7 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=RFN dir=in}
T {RFN} -115 22 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VBN dir=in}
T {VBN} -115 52 0 0 0.2 0.2 {}
L 7 -140 90 -120 90 {}
B 5 -142.5 87.5 -137.5 92.5 {name=VBP dir=in}
T {VBP} -115 82 0 0 0.2 0.2 {}
