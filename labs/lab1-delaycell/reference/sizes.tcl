# written by hand_sizing.tcl -- do not edit by hand
set sizes {
    M1 {w 2.00 l 0.15 nf 2}
    M2 {w 2.00 l 0.15 nf 2}
    M3 {w 2.00 l 0.15 nf 2}
    M4 {w 2.00 l 0.15 nf 2}
    M5 {w 0.42 l 1.0 nf 1}
    M6 {w 0.42 l 1.0 nf 1}
    M7 {w 5.00 l 0.15 nf 1}
    M8 {w 5.00 l 0.15 nf 1}
    MB1 {w 8.00 l 0.15 nf 2}
    MB2 {w 8.00 l 0.15 nf 2}
    MT1 {w 4.00 l 1.0 nf 1}
    MT2 {w 4.00 l 1.0 nf 1}
}
set derived {
    gain_min 1.414
    gain_target 2
    gain_est 7.853
    f0_target 2.5e+08
    f0_est 2.5e+08
    i_t 0.0001288
    i_cell 0.0002577
    i_ilfd 0.001031
    r_load 1888
    c_node 4.952e-14
    c_wire 2e-14
    vsw 0.7
    vbp_tt 0.6465
    vbn_tt 0.8139
    i_tdc 3.009e-05
    i_inj 9.874e-05
    latch_ratio 1.0
    vrf_dc 0.8
    arf 0.5
    vov_in 0.2742
    k_ls 0.129
    k_inj 0.17
}
