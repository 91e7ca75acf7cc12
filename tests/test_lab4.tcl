# Lab 4 counters: the flow on the reference passes every row; known-bad
# counters (made from the reference at test time) fail their rows.
set lab4_flow [file normalize [file join $here .. labs lab4-divider counters_flow.tcl]]
source [file join $here cases lab4 cases.tcl]

proc lab4_run {args} { grade $::lab4_flow {*}$args }

test "lab4 counters: reference flow (RTL, gate, P&R, DRC, LVS, ngspice) all PASS" {
    lassign [lab4_run -work [ivdl::build test lab4 reference]] code out
    set v [row_verdicts $out]
    foreach r {counters_ratio_rtl counters_ratio_gate counters_sequence counters_drc_klayout counters_lvs counters_spice} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n$out" }
    }
    expr {$code == 0}
}

foreach c [lab4_cases] {
    set name [dict get $c name]
    test "lab4 known-bad $name: [dict get $c why]" {
        set d [ivdl::build cases lab4 $name]
        set f [lab4_case_make $name [file join $d counters.v]]
        lassign [lab4_run -rtl $f -work [file join $d work] -steps rtl] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]}
    }
}
