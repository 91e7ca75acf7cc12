# Lab 2: the grader on the reference (every row PASSes or is on spec/open.tcl), the
# template (FAIL, readable), and every known-bad case (FAILs on its row, not elsewhere,
# at a point where the reference PASSes it).
set lab2_dir [file normalize [file join $here .. labs lab2-ilfd]]
set lab2_grader [file join $lab2_dir grade.tcl]
source [file join $here cases lab2 cases.tcl]
set lab2_casedir [ivdl::build cases lab2]

proc grade_lab2 {dir args} {
    grade $::lab2_grader {*}$args -work [file join $::lab2_casedir work [file tail $dir]] $dir
}

# the band rules of the short form and of tools/ilfd_sizing_study.tcl, on made-up lock results
source [file join $lab2_dir benches ilfd_bench.tcl]
test "lab2: the checked band is the locked run around the point nearest 2.0 GHz; the common band their overlap" {
    set fins {1.6e9 1.8e9 2.0e9 2.2e9 2.4e9}
    set res {}
    foreach f $fins x {1 0 1 1 0} { dict set res [list a $f] [dict create lock $x] }
    foreach f $fins x {0 0 0 0 0} { dict set res [list b $f] [dict create lock $x] }
    foreach f $fins x {1 1 1 0 1} { dict set res [list c $f] [dict create lock $x] }
    set got [lmap t {a b c} { ilfd::checked_band $res $t $fins }]
    if {$got ne {{2.0 2.2} {0 0} {1.6 2.0}}} { error "checked bands: $got" }
    set cb [list [ilfd::common_band [lrange $got 0 0]] [ilfd::common_band [list [lindex $got 0] [lindex $got 2]]] [ilfd::common_band $got]]
    if {$cb ne {{2.0 2.2} {2.0 2.0} {0 0}}} { error "common bands: $cb" }
    expr 1
}

# Made-up waveforms for the judge: the 8 phases of a ring whose output phase (in output
# cycles) is PHI(t); v_k = sin(2 pi (PHI - k/8)) (k = 0..3; the n side is the complement).
proc lab2_wave {tstop dt phi} {
    set w [dict create t {} v1 {} v2 {} v3 {} v4 {} i {} vbp {}]
    set pi2 [expr {2*acos(-1)}]
    for {set n 0} {$n * $dt <= $tstop} {incr n} {
        set t [expr {$n * $dt}]
        set p [apply $phi $t]
        dict lappend w t $t
        foreach k {1 2 3 4} { dict lappend w v$k [expr {sin($pi2 * ($p - ($k-1)/8.0))}] }
        dict lappend w i -1.5e-3; dict lappend w vbp 0.55
    }
    return $w
}
test "lab2 judge: a ring locked at FIN/8 locks with its phases 45 deg apart; at FIN/7.9 (a beat) or with one phase 3 % late it does not / FAILs the phase row" {
    set fin 2.0e9
    set ok [ilfd::judge_lock [lab2_wave 400e-9 20e-12 [list t "expr {\$t * $fin / 8.0 + 0.1}"]] $fin 400e-9]
    set beat [ilfd::judge_lock [lab2_wave 400e-9 20e-12 [list t "expr {\$t * $fin / 7.9}"]] $fin 400e-9]
    # phase 2 late by 3 % of the period: only the phase row moves
    set w [lab2_wave 400e-9 20e-12 [list t "expr {\$t * $fin / 8.0}"]]
    dict set w v2 [lmap t [dict get $w t] { expr {sin(2*acos(-1) * ($t * $fin / 8.0 - 1/8.0 - 0.03))} }]
    set late [ilfd::judge_lock $w $fin 400e-9]
    expr {[dict get $ok lock] == 1 && [dict get $ok phase_err_pct] < 0.05 && abs([dict get $ok fout_mhz] - 250) < 0.01
          && abs([dict get $ok idd_ma] - 1.5) < 1e-9
          && [dict get $beat lock] == 0 && [dict get $late lock] == 1 && abs([dict get $late phase_err_pct] - 3) < 0.05}
}
test "lab2 judge: a swept input locks the ring from 1.5 to 2.5 GHz (off it the ring runs free): the span is read within 20 MHz; a /7 false lock is no lock" {
    # input 1.0 GHz, ramped at 2 GHz/us from 40 ns; the output follows FIN(t)/8 inside the band
    # (phase continuous), 200 MHz outside it, FIN(t)/7 where FALSE is set
    # read at one frequency: the key is the frequency as given
    set sweep [dict create fin 1.0e9 frate 2e15 tsw 40e-9 win 20 at 2.0e9]
    set swept_of {}
    foreach false {0 1} {
        set dt 20e-12; set p 0.0; set w [dict create t {} v1 {} v2 {} v3 {} v4 {} i {} vbp {}]
        for {set n 0} {$n * $dt <= 1040e-9} {incr n} {
            set t [expr {$n * $dt}]
            set f [expr {1.0e9 + 2e15 * max($t - 40e-9, 0)}]
            set fo [expr {$f >= 1.5e9 && $f <= 2.5e9 ? $f / ($false ? 7.0 : 8.0) : 200e6}]
            set p [expr {$p + $fo * $dt}]
            dict lappend w t $t; dict lappend w i -1.5e-3; dict lappend w vbp 0.55
            foreach k {1 2 3 4} { dict lappend w v$k [expr {sin(2*acos(-1) * ($p - ($k-1)/8.0))}] }
        }
        dict set swept_of $false [ilfd::judge_sweep $w $sweep]
    }
    set spans [dict get $swept_of 0 spans]
    lassign [lindex $spans 0] a b
    expr {[llength $spans] == 1 && abs($a - 1.5e9) < 20e6 && abs($b - 2.5e9) < 20e6
          && [dict get $swept_of 1 spans] eq {} && [dict get $swept_of 0 at 2.0e9 lock] == 1
          && abs([dict get $swept_of 0 at 2.0e9 fin] - 2.0e9) < 5e6 && [dict get $swept_of 0 at 2.0e9 phase_err_pct] < 0.05
          && abs([dict get $swept_of 0 at 2.0e9 idd_ma] - 1.5) < 1e-9 && [dict get $swept_of 1 at 2.0e9 lock] == 0
          && [ilfd::swept_band $spans 2.0e9] eq [list [expr {round($a/1e6)/1e3}] [expr {round($b/1e6)/1e3}]]}
}
test "lab2 bench check: the fine bench's verdicts at the swept edges +- 20 MHz and the phase spacing of the sweep and the fast bench are held; a band 30 MHz off, a fast verdict, a phase 0.2 % apart is reported" {
    # the fine bench locks from 1.985 to 3.225 GHz (phase 0.30 %)
    proc fine_at {f} { dict create lock [expr {$f >= 1.985e9 && $f <= 3.225e9}] phase_err_pct 0.30 }
    set fins [lmap f {1.8e9 2.0e9 2.2e9} {ilfd::hz $f}]
    set said {}
    foreach {case band sweepph fastph fastlock} {good {1.992 3.235} 0.32 0.35 1  off {2.015 3.235} 0.32 0.35 1
                                                 ph {1.992 3.235} 0.32 0.50 1  sweepph {1.992 3.235} 0.10 0.35 1
                                                 verdict {1.992 3.235} 0.32 0.35 0} {
        set fine {}; set fast {}; set at {}
        foreach f [ilfd::probes $band $fins 20e6] { dict set fine [list tt $f] [fine_at $f] }
        foreach f $fins {
            set l [ilfd::in_band $band $f]
            dict set at $f [dict create lock $l phase_err_pct [expr {$l ? $sweepph : 100}]]
            dict set fast [list tt $f] [dict create lock [expr {$f == 2000000000 ? $fastlock : [ilfd::locked [fine_at $f]]}] phase_err_pct $fastph]
        }
        dict set said $case [ilfd::disagreements $fine $fast [dict create tt [dict create band $band at $at]]]
    }
    expr {[dict get $said good] eq {} && [regexp {1.995 GHz: the fine bench locks, the swept band 2.015 3.235 says unlocked} [dict get $said off]]
          && [llength [dict get $said ph]] == 2 && [regexp {2.000 GHz: phase error 0.500 % \(fast\) vs 0.300 %} [dict get $said ph]]
          && [llength [dict get $said sweepph]] == 2 && [regexp {2.200 GHz: phase error 0.100 % \(sweep\) vs 0.300 %} [dict get $said sweepph]]
          && [llength [dict get $said verdict]] == 1 && [regexp {2.000 GHz: the fine bench locks, the fast one does not} [dict get $said verdict]]}
}

# CI grades the reference in the short form: the swept-injection bench at tt (both lock edges)
# and at the two extremes of speed (ss/1.62 V/125 C, ff/1.98 V/-40 C), RC-extracted; -fins 2.2
# reads the tt lock at the known-bad case's point from the same sweep, so the case (graded at tt
# only, IVDL_CORNERS=typical) is told from the reference where the reference holds.  Rows that
# FAIL are held against spec/open.tcl.
set lab2_fins [lsort -unique [lmap c [lab2_cases] { dict get $c fins }]]
set lab2_ref_work [file join $lab2_casedir work reference]
test "lab2: reference, short form (swept, RC-extracted at tt and two extremes), lock read at $lab2_fins GHz: every row PASSes or is on the open list" {
    set ref [file join $lab2_dir reference]
    set before [tree_state $ref]
    set save [file join $lab2_casedir reference.rows]
    lassign [grade_lab2 $ref -fins $lab2_fins -save $save] code out
    set rows [saved_rows $save]
    present_rows lab2 $save
    set seen [lsort -unique [lmap e $rows { dict get $e id }]]
    foreach r {ilfd_lock_range ilfd_common_band ilfd_phase_error ilfd_current ilfd_area ilfd_lvs ilfd_drc_klayout ilfd_drc_magic ilfd_layout_check rcx_net_c rcx_terminals} {
        if {$r ni $seen} { error "row $r missing\n$out" }
    }
    # the PVT rows are measured at the two extremes, not skipped
    set cb [lsearch -inline -all -index 1 $rows ilfd_common_band]
    if {![regexp {2 PVT points, RC-extracted, swept} $cb]} { error "ilfd_common_band not measured at the two extremes: $cb" }
    open_check $rows
    reference_rows lab2 $rows
    set nfail [llength [lmap e $rows { expr {[dict get $e verdict] eq "PASS" ? [continue] : 1} }]]
    expr {$code == ($nfail ? 1 : 0) && [tree_state $ref] eq $before}
}

# Lab 1's hand sizing calibrates k_ls on the tt band of a saved study report (the array drawn
# with the leaf's sizes and the reference's bias); that report must still be the reference's
# array: its tt band within 10 MHz of the grader's at each edge (issue 49: a calibration typed
# in once went stale as the array moved, and the sizing drifted off the array it sized).
test "lab2: the study report Lab 1's k_ls is calibrated on is the reference array's tt band (within 10 MHz)" {
    set row [lsearch -inline -all -regexp [saved_rows [file join $lab2_casedir reference.rows]] {ilfd_lock_range .* swept}]
    if {[llength $row] != 1} { error "no swept lock row from the reference test: $row" }
    lassign [dict get [lindex $row 0] measured] lo hi
    set fh [open [file join $lab2_dir .. lab1-delaycell reference hand_sizing.tcl] r]; set hs [read $fh]; close $fh
    if {![regexp {lab2-ilfd layout recentre (\S+\.txt)\]} $hs -> rep]} { error "hand_sizing.tcl names no study report" }
    set fh [open [file join $lab2_dir layout recentre $rep] r]; set t [read $fh]; close $fh
    if {![regexp -line {^swept tt_1.8V_27C\s+band ([\d.]+)-([\d.]+) GHz} $t -> slo shi]} { error "$rep: no tt band" }
    puts "      $rep: tt $slo-$shi GHz; the grader: $lo-$hi GHz"
    expr {abs($slo - $lo) <= 0.010 && abs($shi - $hi) <= 0.010}
}

# The swept bench held against fixed-frequency runs (the subset CI affords: the lower edge at
# tt; `make` checks both edges and 1.8/2.0/2.2 GHz at the four bounding points against the
# fine bench, tools/ilfd_bench_study.tcl -compare): a run at one input frequency (20 ps, 800
# input cycles) must not lock 20 MHz below the reference's swept lower edge and must lock 20 MHz
# above it, with the phase spacing the sweep reads there within 0.1 % of the period.  The runs
# are the fast bench's (KLU): the fine bench differs from it in the solver alone (Sparse), and
# the two took the same timepoints with equal verdicts, pull-in and phase spacing at all eight
# points of the edge study (benches/README.md); Sparse's factor made each run 2.4 times longer
# (two runs: 1060 s of runner A's time in ci71, 2026-12-21).
test "lab2: the swept bench agrees with fixed-frequency runs at tt: no lock 20 MHz below its lower edge, lock 20 MHz above it, phase spacing within 0.1 %" {
    set row [lsearch -inline -all -regexp [saved_rows [file join $lab2_casedir reference.rows]] {ilfd_lock_range .* swept}]
    if {[llength $row] != 1} { error "no swept lock row from the reference test: $row" }
    lassign [dict get [lindex $row 0] measured] lo hi
    if {!($hi > $lo && $lo > 0)} { error "the reference's swept band is $lo-$hi GHz" }
    set probes [lmap d {-20e6 20e6} { ilfd::hz [expr {$lo * 1e9 + $d}] }]
    # the sweep the reference's grader ran, read again at the probes
    set sw [file join $lab2_ref_work spice rc_sweep_tt_1.8V_27C wave0.txt]
    lassign [ilfd::sweep_range] from to rate settle
    set k [expr {$to > $from ? $rate : -$rate}]
    set r [ilfd::judge_sweep [ilfd::wave $sw] [dict create fin $from frate $k tsw [expr {$settle*1e-9}] win 20 at $probes]]
    set swept [dict create tt_1.8V_27C [dict create band [ilfd::swept_band [dict get $r spans] 2.0e9] at [dict get $r at]]]
    if {[dict get $swept tt_1.8V_27C band] ne [list $lo $hi]} { error "the sweep read again gives [dict get $swept tt_1.8V_27C band], the row $lo $hi" }
    if {$::ilfd::bench ne "fast" || [ilfd::setting solver] ne "klu" || [ilfd::setting tstep] ne "20p"} { error "the fixed runs are not the fast bench (KLU, 20 ps): $::ilfd::bench" }
    set ::ilfd::area [file join $lab2_casedir compare]
    set batch {}
    foreach f $probes { lappend batch [list tt_1.8V_27C $f] [ilfd::job fixed_$f tt 1.8 27 $f 0.5 [dict create files [list [file join $lab2_ref_work layout magic rc ilfd_rc.spice]] cw 0]] }
    set fixed [ilfd::run $batch]
    set d [ilfd::disagreements $fixed {} $swept]
    foreach l $d { puts "      $l" }
    dict for {k x} $fixed { puts [format "      fixed %s: lock %d phase %.3f %%" $k [dict get $x lock] [dict get $x phase_err_pct]] }
    expr {$d eq {}}
}

test "lab2: untouched template FAILs with readable reasons" {
    lassign [grade_lab2 [file join $lab2_dir template]] code out
    set v [row_verdicts $out]
    expr {$code == 1 && [verdict $v ilfd_lock_range] eq "FAIL" && [verdict $v ilfd_lvs] eq "FAIL" && [regexp {TODO} $out]}
}

test "lab2: a block with an ideal element inside is refused" {
    set d [file join $lab2_casedir ideal_cap]
    lab2_copy_ref $d
    set fh [open [file join $d ilfd.spice] a]; puts $fh ""; close $fh
    lab2_edit [file join $d ilfd.spice] {^(\.ends ilfd)} "CX o1p VSS 10f\n\\1"
    lassign [grade_lab2 $d -corners typical] code out
    expr {$code == 1 && [regexp {not a kit device} $out]}
}

foreach c [lab2_cases] {
    set name [dict get $c name]
    test "lab2 known-bad $name: [dict get $c why]" {
        set d [file join $lab2_casedir $name]
        lab2_case_make $name $d
        lassign [grade_lab2 $d -corners typical -fins [dict get $c fins]] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]
              && [proven_where_reference_passes lab2 $out [dict get $c fail]]}
    }
}
