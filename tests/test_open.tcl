# The open list (spec/open.tcl): it loads, its rules hold a run's rows to it,
# a malformed list is refused in one line, and `make release` refuses while
# the list holds a row.  Seconds, no simulation.
set open_cases [file join $here cases open]

# Run BODY with IVDL_OPEN_LIST pointing at a test list (the real list after).
proc with_open_list {file body} {
    set ::env(IVDL_OPEN_LIST) $file
    set rc [catch {uplevel 1 $body} r opts]
    unset ::env(IVDL_OPEN_LIST)
    return -options $opts $r
}

test "open list: spec/open.tcl loads, every entry names a spec row and a source" {
    set n [ivdl::open::count]
    puts "      open figures: $n"
    foreach e [ivdl::open::load] {
        ivdl::spec::row [dict get $e id]
        if {[dict get $e source] ni {test make tool notrun}} { error "[dict get $e id]: source [dict get $e source]" }
    }
    expr {$n >= 0}
}

test "open list: a listed FAIL with its figure is confirmed; a changed figure, a PASS, an unlisted FAIL are problems" {
    with_open_list [file join $open_cases one_row.tcl] {
        set c "tt_1.8V_27C RC-extracted"
        set ok {}
        lassign [ivdl::open::check [list [dict create id ilfd_current verdict FAIL measured 2.5 cond $c]]] p k
        lappend ok [expr {$p eq "" && $k eq [list [list ilfd_current $c]]}]
        # 1 % off: the same figure (another machine's last digits); 4 % off: stale
        lassign [ivdl::open::check [list [dict create id ilfd_current verdict FAIL measured 2.525 cond $c]]] p k
        lappend ok [expr {$p eq ""}]
        lassign [ivdl::open::check [list [dict create id ilfd_current verdict FAIL measured 2.6 cond $c]]] p k
        lappend ok [expr {[llength $p] == 1 && [string match "*measures 2.6*lists 2.5*" $p] && $k eq ""}]
        lassign [ivdl::open::check [list [dict create id ilfd_current verdict PASS measured 1.5 cond $c]]] p k
        lappend ok [expr {[llength $p] == 1 && [string match "*PASSes now*" $p]}]
        lassign [ivdl::open::check [list [dict create id ilfd_current verdict FAIL measured 2.5 cond "ss_1.62V_125C"]]] p k
        lappend ok [expr {[llength $p] == 1 && [string match "*not on one_row.tcl*" $p]}]
        lassign [ivdl::open::check [list [dict create id ilfd_current verdict FAIL measured "" cond $c reason "ngspice failed"]]] p k
        lappend ok [expr {[llength $p] == 1 && [string match "*was not measured*" $p]}]
        # a row measured at two points under one condition FAILs when one of them does
        lassign [ivdl::open::check [list [dict create id ilfd_current verdict FAIL measured 2.5 cond $c] \
                                         [dict create id ilfd_current verdict PASS measured 1.0 cond $c]]] p k
        lappend ok [expr {$p eq ""}]
    }
    if {0 in $ok} { error "checks: $ok" }
    expr 1
}

# A row's resolution (spec/spec.tcl, rcx_net_c: 0.01 %, the rounding of Magic's printed C
# cards): two figures closer than it are the same figure, for the open list and the
# hand-over datasheet alike; just past it they are not; a row without one keeps 2 %.
test "open list: same_figure within a row's resolution (rcx_net_c 0.01 %) and just past it; 2 % without one" {
    set r [ivdl::spec::resolution rcx_net_c]
    set ok [list [expr {$r == 0.01}] [expr {[ivdl::spec::resolution ilfd_current] == 0}]]
    # two extractions of the same ILFD layout (issue 39's clean clone): 12 % apart, far below the resolution
    lappend ok [ivdl::open::same_figure 0.0006294927203863256 0.0007073681084981737 $r]
    lappend ok [expr {![ivdl::open::same_figure 0.0006294927203863256 0.0007073681084981737]}]
    # 0.0094 % apart: the same; 0.0106 % apart: not
    lappend ok [ivdl::open::same_figure 0.0006 0.0100 $r]
    lappend ok [expr {![ivdl::open::same_figure 0.0006 0.0112 $r]}]
    # above the resolution the 2 % rule decides: 0.597 vs 0.608 (1.8 %) same, vs 0.611 (2.3 %) not
    lappend ok [ivdl::open::same_figure 0.597 0.608 $r]
    lappend ok [expr {![ivdl::open::same_figure 0.597 0.611 $r]}]
    if {0 in $ok} { error "checks: $ok" }
    expr 1
}

foreach {f want} {bad_field {field 'reason' missing} bad_id {no spec row 'ilfd_curent'} bad_source {source 'ci' is not one of} twice {appears twice}} {
    test "open list: $f.tcl is refused in one line ($want)" {
        with_open_list [file join $open_cases $f.tcl] {
            set rc [catch {ivdl::open::load} err]
        }
        expr {$rc == 1 && [string first $want $err] >= 0 && [llength [split $err \n]] == 1}
    }
}

test "open list: print_open.tcl fails when a `test` entry was confirmed by no test" {
    set d [ivdl::build cases open]
    set none [file join $d none.open]
    set fh [open $none w]; close $fh
    lassign [run_tcl [file join $here .. spec print_open.tcl] -confirmed $none] code out
    set ntest [llength [lmap e [ivdl::open::load] { expr {[dict get $e source] eq "test" ? 1 : [continue]} }]]
    # with every test entry confirmed it passes
    set all [file join $d all.open]
    set fh [open $all w]
    foreach e [ivdl::open::load] { puts $fh [list [list [dict get $e id] [dict get $e cond]]] }
    close $fh
    lassign [run_tcl [file join $here .. spec print_open.tcl] -confirmed $all] code2 out2
    expr {($ntest == 0 || ($code == 1 && [regexp {OPEN-LIST PROBLEM: .*no test of this run measured it} $out])) && $code2 == 0
          && [regexp -line "^open figures: [ivdl::open::count] " $out2]}
}

test "make release refuses while the open list holds a row: it prints the list" {
    set make [list make -s -C [file join $here ..] release]
    set ::env(IVDL_OPEN_LIST) [file join $open_cases one_row.tcl]
    set rc [catch {exec {*}$make 2>@1} out]
    unset ::env(IVDL_OPEN_LIST)
    if {!$rc || ![regexp -line {^open figures: 1 } $out] || ![regexp -line {^OPEN  ilfd_current } $out] || ![regexp {release refused: 1 open figure} $out]} {
        error "make release did not refuse the one-row list:\n$out"
    }
    # the project's own list: refused while it holds a row
    set n [ivdl::open::count]
    set rc [catch {exec {*}$make RELEASE_FLAGS=-dry-run 2>@1} out]
    puts "      spec/open.tcl holds $n rows: [lindex [regexp -inline -line {^release.*$} $out] 0]"
    expr {$n > 0 ? ($rc && [regexp "release refused: $n open figure" $out]) : (!$rc && [regexp {would run make test} $out])}
}

test "make release goes on with an empty list (dry run: it says what it would run and tag)" {
    set ::env(IVDL_OPEN_LIST) [file join $open_cases empty.tcl]
    set rc [catch {exec make -s -C [file join $here ..] release RELEASE_FLAGS=-dry-run 2>@1} out]
    unset ::env(IVDL_OPEN_LIST)
    expr {!$rc && [regexp {open list empty; would run make test, then tag v0\.\d+} $out]}
}
