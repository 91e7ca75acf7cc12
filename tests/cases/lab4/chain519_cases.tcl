# Lab 4 N=519 chain: recorded-form waveform cases for the judge
# (lab4chain::judge519 through `chain519.tcl -judge FILE`), generated at
# test time by this code, never committed as data.  The chain transient itself
# (RC-extracted ILFD + prescaler + counters) runs once per landing in its short
# form and shows the right chain; these cases prove in seconds that the judging
# code FAILs a wrong one.
#
#   lab4_chain519_cases            list of {name seqs ilfd want why}
#       seqs  the prescaler moduli of each output period (the last two are
#             judged; one more period before them, as after the reset)
#       ilfd  locked | drift (phase-0 period 0.5 % off 8/fin) | late
#             (pulls in 60 ns after the reset release) | div9 (locked /9)
#       want  PASS | FAIL (the chain_519_sequence row)
#       last  1 when the case's verdict shows in its last period alone (the
#             short form's one-period judge gives the same verdict), else 0
#   lab4_chain519_write NAME FILE  writes chain.dat (the columns chain.spice
#       writes: time fck out mc s0 s1 s2 ph) for the case
#
# Timing as the bench: fin 2 GHz, reset release 100 ns, the prescaler's
# first rising edge 1 ns later, out rising 0.3 ns after the fck edge that
# starts an output period, s = 7 throughout, 25 ps samples, 50 ps ramps.

proc lab4_chain519_cases {} {
    set good [concat [lrepeat 7 33] [lrepeat 9 32]]
    return [list \
        [list name good seqs [list $good $good $good] ilfd locked want PASS last 1 \
             why "7 x 33 then 9 x 32 in each period, ILFD locked (the judge's PASS case)"] \
        [list name six_swallow seqs [list $good [concat [lrepeat 6 33] [lrepeat 10 32]] $good] ilfd locked want FAIL last 0 \
             why "one period 6 x 33 + 10 x 32 = 518"] \
        [list name late_block seqs [list $good $good [concat 32 [lrepeat 7 33] [lrepeat 8 32]]] ilfd locked want FAIL last 1 \
             why "N = 519 but the 33-block one period late: the sequence, not only the ratio, is judged"] \
        [list name all32 seqs [list [lrepeat 16 32] [lrepeat 16 32] [lrepeat 16 32]] ilfd locked want FAIL last 1 \
             why "MC never reaches the prescaler: 16 x 32 = 512"] \
        [list name ilfd_drift seqs [list $good $good $good] ilfd drift want FAIL last 1 \
             why "right sequence, ILFD not locked (phase-0 period 0.5 % off)"] \
        [list name ilfd_div9 seqs [lrepeat 3 [concat [lrepeat 7 37.125] [lrepeat 9 36]]] ilfd div9 want FAIL last 1 \
             why "the ILFD locked /9 (as the RC-extracted array with the extracted prescaler at 2.0 GHz, 2026-12-16): every prescaler cycle 9/8 long"] \
        [list name ilfd_late seqs [list $good $good $good] ilfd late want FAIL last 1 \
             why "right sequence, ILFD pull-in after the reset release"] \
    ]
}

# samples of a signal (0..vdd) at times i*dt, i = 0..n, from a sorted list
# of edges {time dir} (dir 1 rising, 0 falling), ramps of tr centred on the
# edges; low before the first edge.  One pass over the edges.
proc lab4_chain519_wave {edges n dt tr vdd} {
    set out {}
    set k 0; set ne [llength $edges]
    set lvl 0.0
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        # edges whose ramp has ended set the level
        while {$k < $ne && $t >= [lindex $edges $k 0] + $tr / 2} {
            set lvl [expr {double([lindex $edges $k 1])}]
            incr k
        }
        set v $lvl
        if {$k < $ne && $t > [lindex $edges $k 0] - $tr / 2} {
            set x [expr {($t - ([lindex $edges $k 0] - $tr / 2)) / $tr}]
            set v [expr {[lindex $edges $k 1] ? $x : 1.0 - $x}]
        }
        lappend out [expr {$v * $vdd}]
    }
    return $out
}

proc lab4_chain519_write {name file} {
    set c ""
    foreach x [lab4_chain519_cases] { if {[dict get $x name] eq $name} { set c $x } }
    if {$c eq ""} { error "unknown lab4 chain519 case $name" }
    set vdd 1.8
    set tin 0.5e-9
    set trst 100e-9
    set tr 50e-12
    # prescaler edges: one period of 32 before the first output period
    set t [expr {$trst + 1e-9}]
    set fr [list $t]
    set t [expr {$t + 32 * $tin}]
    lappend fr $t
    set ostart [list $t]
    set mcedges {}
    foreach seq [dict get $c seqs] {
        foreach m $seq {
            # MC high while the counters want 33 (the next period)
            set t [expr {$t + $m * $tin}]
            lappend fr $t
        }
        lappend ostart $t
    }
    set t [expr {$t + 32 * $tin}]
    lappend fr $t
    set tend [expr {$t + 4 * $tin}]
    set fck {}
    for {set k 0} {$k + 1 < [llength $fr]} {incr k} {
        set a [lindex $fr $k]; set b [lindex $fr [expr {$k + 1}]]
        lappend fck [list $a 1] [list [expr {($a + $b) / 2}] 0]
    }
    set out {}
    foreach a $ostart {
        set a [expr {$a + 0.3e-9}]
        lappend out [list $a 1] [list [expr {$a + 8 * 32 * $tin}] 0]
    }
    # phase 0 of the ILFD: rising zero crossings on the input grid (period
    # 8 tin) from 5 ns; drift: period 0.5 % long; late: 22.5 deg off until
    # trst + 60 ns
    set tp [expr {8 * $tin}]
    switch [dict get $c ilfd] {
        locked { set per $tp; set tlate 0 }
        drift { set per [expr {$tp * 1.005}]; set tlate 0 }
        late { set per $tp; set tlate [expr {$trst + 60e-9}] }
        div9 { set per [expr {9 * $tin}]; set tlate 0 }
    }
    set ph {}
    for {set x 5e-9} {$x < $tend} {set x [expr {$x + $per}]} {
        set xx [expr {$x < $tlate ? $x + $tin / 2 : $x}]
        lappend ph [list [expr {$xx - $tp / 4}] 0] [list $xx 1]
    }
    set dt 25e-12
    set n [expr {int($tend / $dt)}]
    set wf [lab4_chain519_wave $fck $n $dt $tr $vdd]
    set wo [lab4_chain519_wave $out $n $dt $tr $vdd]
    set wp [lab4_chain519_wave $ph $n $dt [expr {$tp / 4}] 0.6]
    set fh [open $file w]
    puts $fh " time fck out mc s0 s1 s2 ph"
    for {set i 0} {$i <= $n} {incr i} {
        puts $fh [format "%.6e %.4f %.4f 0 %.1f %.1f %.1f %.4f" [expr {$i * $dt}] \
                      [lindex $wf $i] [lindex $wo $i] $vdd $vdd $vdd [expr {[lindex $wp $i] - 0.3}]]
    }
    close $fh
    return $file
}
