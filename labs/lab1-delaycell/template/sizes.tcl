# TODO (student): run your hand_sizing.tcl; it writes this file.
# Each device: {w <total width um> l <length um> nf <fingers>}.
set sizes {
    M1 {w TODO l TODO nf TODO}
    M2 {w TODO l TODO nf TODO}
    M3 {w TODO l TODO nf TODO}
    M4 {w TODO l TODO nf TODO}
    M5 {w TODO l TODO nf TODO}
    M6 {w TODO l TODO nf TODO}
    M7 {w TODO l TODO nf TODO}
    M8 {w TODO l TODO nf TODO}
    MB1 {w TODO l TODO nf TODO}
    MB2 {w TODO l TODO nf TODO}
    MT1 {w TODO l TODO nf TODO}
    MT2 {w TODO l TODO nf TODO}
}
