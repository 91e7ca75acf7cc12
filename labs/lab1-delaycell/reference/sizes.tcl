# written by hand_sizing.tcl -- do not edit by hand
set sizes {
    M1 {w 6.00 l 0.7 nf 2}
    M2 {w 6.00 l 0.7 nf 2}
    M3 {w 6.00 l 0.7 nf 2}
    M4 {w 6.00 l 0.7 nf 2}
    M5 {w 2.50 l 0.5 nf 1}
    M6 {w 2.50 l 0.5 nf 1}
    M7 {w 10.00 l 0.5 nf 1}
    M8 {w 10.00 l 0.5 nf 1}
    MB1 {w 1.20 l 0.5 nf 1}
    MB2 {w 1.20 l 0.5 nf 1}
    MT1 {w 4.80 l 1.0 nf 1}
    MT2 {w 4.80 l 1.0 nf 1}
}
set derived {
    gain_min 1.414
    gain_target 2.263
    gain_est 2.512
    f0_target 2.5e+08
    f0_free_est 2.152e+08
    f0_rf_est 2.475e+08
    k_rf 1.15
    i_t 3.2e-05
    i_cell 6.4e-05
    i_ilfd 0.000352
    r_load 1.094e+04
    c_node 5.714e-14
    vsw 0.35
    vrf_dc 0.8
    k_ls 0.35
}
