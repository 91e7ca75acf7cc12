# Deliberate bugs that the figure checks must catch (issue 35).  Each script, run from the
# root of a scratch copy of this tree, plants one bug there (never here); the known-answer
# figure checks (tests/test_figures.tcl with IVDL_FIGURES=kat) run on the copy and must FAIL.
# A bugged copy that passes, or a script that no longer applies, FAILs here.
# Scripts: the issue's case folder (../shared/cases/c-figure-crosscheck beside the
# checkout, or IVDL_MUTANT_DIR), the copies of its scripts kept in
# tests/fixtures/figure-crosscheck (when the case folder is not on the machine), and our own
# in tests/cases/mutants; a name found twice runs once, the case folder's first.
set mut_top [file normalize [file join $here ..]]
set mut_dirs [list [expr {[info exists ::env(IVDL_MUTANT_DIR)] ? $::env(IVDL_MUTANT_DIR)
                          : [file join [file dirname $mut_top] shared cases c-figure-crosscheck]}] \
                  [file join $here fixtures figure-crosscheck] [file join $here cases mutants]]
set mut_scripts {}
foreach d $mut_dirs {
    foreach s [lsort [glob -nocomplain -directory $d *.sh]] {
        if {![dict exists $mut_scripts [file tail $s]]} { dict set mut_scripts [file tail $s] $s }
    }
}
puts "      [dict size $mut_scripts] deliberate bugs: [join [lmap d $mut_dirs { expr {[file isdirectory $d] ? $d : [continue]} }] {, }]"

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

test "mutants: at least the issue's two deliberate bugs are found" {
    expr {[dict exists $mut_scripts b1_glitch_widest.patch.sh] && [dict exists $mut_scripts b2_prescaler_current_half.patch.sh]}
}
dict for {name script} $mut_scripts {
    test "mutants: [file rootname [file rootname $name]] makes the figure checks FAIL on a scratch copy" {
        set dir [ivdl::build mutants [file rootname [file rootname $name]]]
        set tree [file join $dir tree]
        mut_copy $tree
        # the script plants its bug relative to the folder it runs in: the copy
        set rc [catch {exec sh -c "cd '$tree' && bash '$script'" 2>@1} out]
        if {$rc} { error "$name does not apply to this tree: [string range $out 0 300]" }
        # the known-answer checks of the labs the bug touched (all of them when it touched
        # anything outside labs/): a copy costs seconds, not the whole set's half minute
        set changed [mut_changed $tree]
        if {![llength $changed]} { error "$name changed nothing in the copy" }
        set labs [lsort -unique [lmap f $changed { expr {[regexp {^labs/(lab\d)-} $f -> l] ? $l : "all"} }]]
        # (the variables the copy's run must see, set and put back one by one: `array unset`
        # on ::env cuts Tcl's link to the process environment)
        set env_vars {IVDL_FIGURES IVDL_TEST_MATCH IVDL_OPEN_CONFIRMED}
        set env_saved {}
        foreach v $env_vars { if {[info exists ::env($v)]} { dict set env_saved $v $::env($v) }; unset -nocomplain ::env($v) }
        set ::env(IVDL_FIGURES) kat
        if {"all" ni $labs && [llength $labs] == 1} { set ::env(IVDL_TEST_MATCH) "figures kat: [lindex $labs 0] *" }
        puts "      [join $changed {, }] changed: known-answer checks of [join $labs {, }]"
        set rc [catch {exec sh -c "cd '$tree' && tclsh tests/run.tcl tests/test_figures.tcl" 2>@1} out]
        foreach v $env_vars { unset -nocomplain ::env($v) }
        dict for {v x} $env_saved { set ::env($v) $x }
        set fh [open [file join $dir run.log] w]; puts $fh $out; close $fh
        # (exec adds "child process exited abnormally" after the runner's last line)
        if {![regexp -line {^(\d+) passed, (\d+) failed$} $out -> np nf]} { error "no summary line from the copy's run ([file join $dir run.log])" }
        foreach l [split $out \n] { if {[string match FAIL* $l]} { puts "      caught: [string range [regsub {^FAIL\s+\S+ \S+ (.{0,50}).*error: } $l {\1 ...: }] 0 240]" } }
        if {$nf == 0} { error "the bugged copy passes every figure check ($np passed): the bug is not noticed" }
        expr {$nf > 0}
    }
}
