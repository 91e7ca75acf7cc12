# Deliberate bugs that the suite must catch.  Each script, run from the root of a scratch
# copy of this tree, plants one bug there (never here); the checks its set names run on the
# copy and must FAIL.  A bugged copy that passes, or a script that no longer applies, FAILs
# here.  Two sets:
#   figures  (issue 35) the known-answer figure checks (tests/test_figures.tcl with
#            IVDL_FIGURES=kat) of the labs the bug touched
#   klayout  (issue 37) the KLayout deck's planted rule-group shapes on the Lab 1 leaf
#            (tests/test_faults.tcl, the good leaf and the full-deck test)
# A set's scripts: its issue's case folder (../shared/cases/c-NAME beside the checkout, or
# IVDL_MUTANT_CASES, a folder holding c-NAME), the copies of its scripts kept in
# tests/fixtures/NAME (when the case folder is not on the machine), and our own in
# tests/cases/mutants/SET; a name found twice runs once, the case folder's first.
set mut_top [file normalize [file join $here ..]]
set mut_cases [expr {[info exists ::env(IVDL_MUTANT_CASES)] ? $::env(IVDL_MUTANT_CASES)
                     : [file join [file dirname $mut_top] shared cases]}]
# each set: case (its case folder c-CASE and fixture folder CASE), required (the case's
# scripts, which must be found), test (the file the copy runs), match (IVDL_TEST_MATCH on
# the copy; the figures set picks its labs from what the bug changed)
set mut_sets {
    figures {case figure-crosscheck required {b1_glitch_widest b2_prescaler_current_half}
             test tests/test_figures.tcl match ""}
    klayout {case klayout-groups required {b3_klayout_feol_off}
             test tests/test_faults.tcl match "faults lab1_leaf: the *"}
}
set mut_scripts {}
dict for {set m} $mut_sets {
    set dirs [list [file join $mut_cases c-[dict get $m case]] [file join $here fixtures [dict get $m case]] \
                  [file join $here cases mutants $set]]
    set found {}
    foreach d $dirs {
        foreach s [lsort [glob -nocomplain -directory $d *.sh]] {
            if {![dict exists $found [file tail $s]]} { dict set found [file tail $s] $s }
        }
    }
    dict set mut_sets $set found $found
    puts "      $set: [dict size $found] deliberate bugs: [join [lmap d $dirs { expr {[file isdirectory $d] ? $d : [continue]} }] {, }]"
}

# A scratch copy of the tree (the files git knows, as they are in the working tree).
proc mut_copy {dest} {
    file delete -force $dest
    file mkdir $dest
    set files [exec git -C $::mut_top ls-files --cached --others --exclude-standard]
    set fh [open [file join [file dirname $dest] files.txt] w]; puts $fh $files; close $fh
    exec tar -C $::mut_top -cf - -T [file join [file dirname $dest] files.txt] | tar -C $dest -xf -
}

# The files of the copy that differ from this tree's (paths relative to the top).
proc mut_changed {tree} {
    set out {}
    foreach f [split [exec git -C $::mut_top ls-files --cached --others --exclude-standard] \n] {
        set a [file join $::mut_top $f]; set b [file join $tree $f]
        if {![file exists $b]} { lappend out $f; continue }
        if {[file size $a] != [file size $b]} { lappend out $f; continue }
        set fa [open $a rb]; set fb [open $b rb]
        set same [expr {[read $fa] eq [read $fb]}]
        close $fa; close $fb
        if {!$same} { lappend out $f }
    }
    return $out
}

test "mutants: at least the issues' deliberate bugs are found ([join [lmap {set m} $mut_sets { join [dict get $m required] {, } }] {, }])" {
    set missing {}
    dict for {set m} $mut_sets {
        foreach r [dict get $m required] {
            if {![dict exists $m found $r.patch.sh]} { lappend missing "$set: $r" }
        }
    }
    if {[llength $missing]} { error "not found: [join $missing {, }]" }
    expr 1
}
dict for {set m} $mut_sets {
  dict for {name script} [dict get $m found] {
    test "mutants $set: [file rootname [file rootname $name]] makes [file tail [dict get $m test]] FAIL on a scratch copy" {
        set dir [ivdl::build mutants $set [file rootname [file rootname $name]]]
        set tree [file join $dir tree]
        mut_copy $tree
        # the script plants its bug relative to the folder it runs in: the copy
        set rc [catch {exec sh -c "cd '$tree' && bash '$script'" 2>@1} out]
        if {$rc} { error "$name does not apply to this tree: [string range $out 0 300]" }
        set changed [mut_changed $tree]
        if {![llength $changed]} { error "$name changed nothing in the copy" }
        # (the variables the copy's run must see, set and put back one by one: `array unset`
        # on ::env cuts Tcl's link to the process environment)
        set env_vars {IVDL_FIGURES IVDL_TEST_MATCH IVDL_OPEN_CONFIRMED}
        set env_saved {}
        foreach v $env_vars { if {[info exists ::env($v)]} { dict set env_saved $v $::env($v) }; unset -nocomplain ::env($v) }
        if {$set eq "figures"} {
            # the known-answer checks of the labs the bug touched (all of them when it
            # touched anything outside labs/): a copy costs seconds, not the whole set's
            # half minute
            set labs [lsort -unique [lmap f $changed { expr {[regexp {^labs/(lab\d)-} $f -> l] ? $l : "all"} }]]
            set ::env(IVDL_FIGURES) kat
            if {"all" ni $labs && [llength $labs] == 1} { set ::env(IVDL_TEST_MATCH) "figures kat: [lindex $labs 0] *" }
            puts "      [join $changed {, }] changed: known-answer checks of [join $labs {, }]"
        } else {
            set ::env(IVDL_TEST_MATCH) [dict get $m match]
            puts "      [join $changed {, }] changed: [file tail [dict get $m test]], tests '[dict get $m match]'"
        }
        set rc [catch {exec sh -c "cd '$tree' && tclsh tests/run.tcl [dict get $m test]" 2>@1} out]
        foreach v $env_vars { unset -nocomplain ::env($v) }
        dict for {v x} $env_saved { set ::env($v) $x }
        set fh [open [file join $dir run.log] w]; puts $fh $out; close $fh
        # (exec adds "child process exited abnormally" after the runner's last line)
        if {![regexp -line {^(\d+) passed, (\d+) failed$} $out -> np nf]} { error "no summary line from the copy's run ([file join $dir run.log])" }
        foreach l [split $out \n] { if {[string match FAIL* $l]} { puts "      caught: [string range [regsub {^FAIL\s+\S+ \S+ (.{0,50}).*error: } $l {\1 ...: }] 0 240]" } }
        if {$np + $nf == 0} { error "the copy ran no test ([file join $dir run.log])" }
        if {$nf == 0} { error "the bugged copy passes ($np passed): the bug is not noticed" }
        expr {$nf > 0}
    }
  }
}
