# Lab 4: the counters flow (transistor-level counters alone at three
# corners), the grader on the reference (RTL, gate, P&R, RC-extracted
# counters; the chain step in its CI form at the end, with the RF-driven
# RC-extracted N=519 chain beside it in its short form),
# the N=519 judge on generated waveforms (it must FAIL a wrong chain),
# the template (FAIL, readable) and the known-bad counters (made from the
# reference at test time, graded by the grader: they fail their rows).
set lab4_dir [file normalize [file join $here .. labs lab4-divider]]
set lab4_flow [file join $lab4_dir counters_flow.tcl]
set lab4_grader [file join $lab4_dir grade.tcl]
source [file join $here cases lab4 cases.tcl]
source [file join $here cases lab4 chain519_cases.tcl]
source [file join $lab4_dir chain.tcl]
set lab4_casedir [ivdl::build cases lab4]

proc lab4_run {args} { grade $::lab4_flow {*}$args }
proc grade_lab4 {dir args} {
    grade $::lab4_grader {*}$args -work [file join $::lab4_casedir work [file tail $dir]] $dir
}

test "lab4 counters: flow on the reference (RTL, gate, ngspice at three corners) all PASS" {
    set save [file join $::lab4_casedir counters.rows]
    lassign [lab4_run -work [ivdl::build test lab4 reference] -steps {rtl gate spice} -save $save] code out
    set v [row_verdicts $out]
    foreach r {counters_ratio_rtl counters_ratio_gate counters_sequence counters_spice} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n$out" }
    }
    present_rows lab4_counters $save
    expr {$code == 0}
}

# The reference's RTL, gate, P&R steps and one transient of the RC-extracted counters (rcx
# step: tt, S = 7); the chain step follows in its CI form (last test).  The full chain step
# (eight S values in three transients per corner plus the N=519 chain) runs in `make`.
test "lab4: reference grades PASS (RTL, gate, P&R, RC-extracted counters)" {
    set ref [file join $lab4_dir reference]
    set before [tree_state $ref]
    set save [file join $::lab4_casedir reference.rows]
    lassign [grade_lab4 $ref -steps {rtl gate pnr rcx} -save $save] code out
    set rows [saved_rows $save]
    present_rows lab4 $save
    open_check $rows
    reference_rows lab4 $rows
    set v [row_verdicts $out]
    # rcx_net_c, rcx_terminals: the RC netlist against the C-only netlist of the same
    # extraction (each capacitance counted once, every device terminal behind wiring R)
    foreach r {counters_ratio_rtl counters_ratio_gate counters_sequence counters_drc_klayout counters_lvs
               rcx_net_c rcx_terminals counters_spice_rcx} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n$out" }
    }
    # the chain takes the RC-extracted counters: R and C in the netlist, and it passes
    # the check the rcx step and the chain make before simulating it
    set rc [file join $::lab4_casedir work reference flow pnr rcx divider_counters_rc.spice]
    if {[lab4chain::extraction $rc] ne "RC-extracted"} { error "[file tail $rc]: [lab4chain::extraction $rc]" }
    ivdl::rcx::verify $rc [file join [file dirname $rc] divider_counters_rc_conly.spice]
    expr {$code == 0 && [tree_state $ref] eq $before}
}

# The routed GDS of the reference (the grade above made it; P&R again, ~1.5 min, when that
# test was not run: IVDL_TEST_MATCH)
proc lab4_reference_gds {} {
    set res {pnr orfs results sky130hd lab4_counters base 6_final.gds}
    set gds [file join $::lab4_casedir work reference flow {*}$res]
    if {[file exists $gds]} { return $gds }
    set w [file join $::lab4_casedir rcx_bad_pnr]
    lab4_run -work $w -steps pnr
    set gds [file join $w {*}$res]
    if {![file exists $gds]} { error "P&R of the reference wrote no GDS" }
    return $gds
}

# Known-bad extraction (tests/cases/lab4/cases.tcl): the routed reference extracted with
# `extract no all` + `extract do ...`; the rcx step on it alone (one tt transient, ~35 s: the
# counters stop in the first clocks) must FAIL counters_spice_rcx because they do not count.
# Its R+C and C-only netlists come from the same broken extraction, so they agree with each
# other (rcx_net_c, rcx_terminals PASS, ivdl::rcx::verify lets the bench run): only the
# simulation sees this fault.
test "lab4 known-bad extraction (extract no all + extract do): counters_spice_rcx FAILs, counters do not count" {
    set w [file join $lab4_casedir rcx_bad_extraction]
    file delete -force $w
    set x [lab4_rcx_case_make [lab4_reference_gds] $w]
    # the planted fault took: C in all far above the reference's ~0.36 pF
    if {[dict get $x ctotal_ff] < 5000} { error "bad extraction has only [dict get $x ctotal_ff] fF: fault not planted" }
    # the check passes it: the FAIL below is the simulation's, not verify's refusal
    ivdl::rcx::verify [dict get $x file] [dict get $x conly]
    lassign [lab4_run -work $w -steps rcx] code out
    if {![expect_rows $out counters_spice_rcx {}]} { return 0 }
    proven_where_reference_passes lab4 $out counters_spice_rcx
    if {![regexp -line {^FAIL\s+counters_spice_rcx\s+mismatch\M.*the counters do not count} $out]} {
        error "counters_spice_rcx FAILs for another reason:\n$out"
    }
    expr {$code == 1}
}

# The RC-extracted N=519 chain (labs/lab4-divider/chain519.tcl) runs in its short
# form in the chain test below; its judge is held here on waveform files generated
# by tests/cases/lab4/chain519_cases.tcl (the columns chain.spice writes), each
# judged by `chain519.tcl -judge`: the right sequence PASSes, every wrong one (a
# ratio off, the 33-block moved, no MC, the ILFD not locked or locked too late)
# FAILs.  Seconds.
# Each case is judged as the full form judges (its last two output periods) and, where
# its fault lies in the last period, as the short form does (the last one); the cases
# release the reset at 100 ns (the full form's; the short form's is 20 ns).
foreach c [lab4_chain519_cases] {
    set name [dict get $c name]
    foreach nper [expr {[dict get $c last] ? {2 1} : {2}}] {
        test "lab4 chain519 judge over $nper period(s), $name ([dict get $c want]): [dict get $c why]" {
            set f [lab4_chain519_write $name [file join [ivdl::build cases lab4 chain519] $name.dat]]
            lassign [run_tcl [file join $lab4_dir chain519.tcl] -judge $f -trst 100e-9 -periods $nper] code out
            set v [verdict [row_verdicts $out] chain_519_sequence]
            if {$v ne [dict get $c want]} { error "chain_519_sequence: $v, want [dict get $c want]\n$out" }
            set shown [regexp -inline -line {^INFO  chain N=519 sequences.*$} $out]
            if {$shown eq ""} { error "no sequence printed\n$out" }
            # as many sequences shown as periods judged
            if {[llength [regexp -all -inline {N=[0-9.]+:} [lindex $shown 0]]] != $nper} { error "not $nper period(s) judged: $shown" }
            expr {$code == ([dict get $c want] eq "PASS" ? 0 : 1)}
        }
    }
}

# An ILFD or prescaler netlist handed to chain519.tcl (or through the grader's -ilfd and
# -prescaler519) holds kit devices only (issue 32): issue 32's prescaler, with its ideal CX,
# is refused by name before anything is built or simulated (-ilfd ideal: no flow runs).
test "lab4 chain519: a prescaler netlist with an ideal capacitor is refused by name, nothing simulated" {
    set bad [file join $here fixtures c-lab3-ideal-element prescaler.spice]
    set w [file join [ivdl::build cases lab4 chain519] ideal_prescaler]
    file delete -force $w
    lassign [run_tcl [file join $lab4_dir chain519.tcl] -ilfd ideal -prescaler $bad -counters $bad -work $w] code out
    if {$code != 1 || ![regexp -line {^FAIL\s+chain_519_sequence\M.*-prescaler: prescaler.spice: element CX is not a kit device} $out]} {
        error "exit $code\n$out"
    }
    expr {![file exists [file join $w sim]]}
}

test "lab4: untouched template FAILs with readable reasons" {
    lassign [grade_lab4 [file join $lab4_dir template]] code out
    set v [row_verdicts $out]
    expr {$code == 1 && [verdict $v chain_ratio] eq "FAIL" && [verdict $v counters_ratio_rtl] eq "FAIL"
          && [regexp {TODO} $out]}
}

foreach c [lab4_cases] {
    set name [dict get $c name]
    test "lab4 known-bad $name: [dict get $c why]" {
        set d [file join $lab4_casedir $name]
        lab4_case_make $name [file join $d counters.v]
        lassign [grade_lab4 $d {*}[dict get $c args]] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]
              && [proven_where_reference_passes lab4 $out [dict get $c fail]]}
    }
}

# The chain step in CI (issue 15: nothing skipped, fewer points): the reference's counters,
# routed and RC-extracted, behind the Lab 3 reference prescaler and the ideal 8-phase source,
# S = 7 (N = 519, the swallow count at its end; N = 512 at transistor level is in
# test_lab5) in one tt transient, one output period (317 ns, 203 s on one core with KLU).
# Beside it the grader runs the RF-driven N = 519 chain in its short form (issue 39:
# chain519.tcl, the Lab 2 ILFD, the Lab 3 prescaler and these counters, all three
# RC-extracted; the full form's deck and judge over one output period, the first after
# the reset, at 50 ps max step with the reset released at 20 ns: 336 ns, ~11 min on one
# core): a change to any of the three blocks that breaks N = 519 fails here.
# `-steps chain` in the reference grade's work folder reuses the counters that grade routed
# (same counters.v, newer than the flow's scripts); without them (IVDL_TEST_MATCH) the grader
# routes them first (~2 min more).  The prescaler's RC netlist is the one test_lab3's
# reference layout run left in build/lab3 (else the chain builds it, ~2 min).  `make` runs
# the full form (S = 0..7, tt/ss/ff, two periods per S; the N = 519 chain at 25 ps).
# A bad -svals or -tstep519 value is refused first, in one line (exit 2).
test "lab4 chain, CI form (-svals 7, tt, one period; N = 519 chain short form): chain_ratio, counters_mc_slack and chain_519_sequence PASS, conds name S 7 and the extracted DUTs" {
    set ref [file join $lab4_dir reference]
    foreach {bad msg} {{-svals {0 8}} {*-svals takes 0, 1,*not '8'*} {-tstep519 0} {-tstep519: a max step in s*}} {
        lassign [grade_lab4 $ref {*}$bad] code out
        regsub {\n?child process exited abnormally$} $out "" out
        if {$code != 2 || [llength [split [string trim $out] \n]] != 1 || ![string match $msg $out]} {
            error "$bad: exit $code, want 2 and one line:\n$out"
        }
    }
    set save [file join $::lab4_casedir chain.rows]
    lassign [grade_lab4 $ref -steps chain -svals 7 -corners typical -periods 1 -save $save] code out
    if {![expect_rows $out {} {chain_ratio counters_mc_slack chain_519_sequence}]} { return 0 }
    present_rows lab4_chain $save
    open_check [printed_rows $out]
    # one chain_ratio row, S = 7 only, saying it is the subset
    set cr [regexp -all -inline -line {^PASS\s+chain_ratio\s.*$} $out]
    set got [lmap l $cr { if {![regexp { S=(\d) \(} $l -> s]} { error "no S in: $l" }; set s }]
    if {$got ne {7} || [llength [regexp -all -inline -line {^\S+\s+chain_ratio\s} $out]] != 1} {
        error "chain_ratio rows for S = {$got}, want {7}:\n$out"
    }
    foreach l $cr { if {![string match "*S checked: 7 of 0..7*" $l] || ![regexp {\m519\M} $l]} { error "cond does not name S 7 or N is not 519: $l" } }
    if {![regexp -line {^PASS\s+counters_mc_slack\s.*S checked: 7 of 0\.\.7} $out]} {
        error "counters_mc_slack cond does not name S 7:\n$out"
    }
    # the N = 519 chain: one row, all three DUTs RC-extracted, driven by RF at 2 GHz,
    # in the short form's period, step and reset; its output period printed as 7 x 33
    # then 9 x 32 (the judge's figures; test_figures reads the waveforms on its own)
    set c519 [lsearch -all -inline -regexp [split $out \n] {^\S+\s+chain_519_sequence\s}]
    if {[llength $c519] != 1} { error "[llength $c519] chain_519_sequence rows:\n$out" }
    set l [lindex $c519 0]
    foreach want {"*RF 2 GHz*" "*N=519, one output period;*" "*ILFD RC-extracted, prescaler RC-extracted (supply mesh merged), counters RC-extracted*"
                  "*max step 50 ps, reset release 20 ns, KLU*"} {
        if {![string match $want $l]} { error "chain_519_sequence cond lacks $want: $l" }
    }
    if {![regexp -line {^INFO  chain N=519 sequences \(prescaler cycles per output period\): N=519: 7x33 9x32$} $out]} {
        error "the N = 519 chain's output period is not printed as 7x33 9x32:\n$out"
    }
    if {![regexp -line {^INFO  ngspice \(short form\): .*max step 50 ps, KLU, 1 thread, reset release 20 ns} $out]} {
        error "chain519.tcl did not run in its short form:\n$out"
    }
    expr {$code == 0}
}
