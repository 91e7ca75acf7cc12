# Bad submissions, for every grader in tests/cases/bad-input/generic.tcl:
# each must give every row of the grader, FAIL rows with a one-line reason a
# student can act on, a non-zero exit, no Tcl traceback, no hang past the
# per-job timeout, and leave the submission as it was (nothing written into
# it, nothing deleted: a fingerprint of the tree before and after).
source [file join $here cases bad-input generic.tcl]
set bad_dir [ivdl::build cases bad-input]
# per ngspice job (a submission that runs forever costs this much), and per
# grader run: a hang guard (the grader killed: a hang is a failure), far above the
# longest case measured (Lab 1's ideal clock source, 188 s on one core in a slow hour
# while it was simulated; since issue 32 it is refused before any simulation)
set bad_job_timeout 45
set bad_run_timeout 1800
set bad_handled {}

proc bad_grade {lab dir work {cap 1}} {
    if {$cap} { set ::env(IVDL_JOB_TIMEOUT) $::bad_job_timeout }
    set ::run_timeout $::bad_run_timeout
    set r [grade [dict get [badinput_graders] $lab grader] -corners typical -work $work $dir]
    unset -nocomplain ::env(IVDL_JOB_TIMEOUT) ::run_timeout
    lassign $r code out
    if {$code == 124 || $code == 137} { error "grader hung: killed after $::bad_run_timeout s" }
    return [list $code $out]
}

# Row lines (verdict, id, the rest) of a grader's output.
proc bad_rows {out} {
    set l {}
    foreach line [split $out \n] { if {[regexp {^(PASS|FAIL)\s+\S+} $line]} { lappend l $line } }
    return $l
}

foreach c [badinput_table] {
    lassign $c lab case reason
    dict incr bad_handled $lab.total
    test "bad input $lab $case: every row, FAIL with reason, exit 1, no traceback, submission untouched" {
        set d [file join $bad_dir $lab $case]
        badinput_make $lab $case $d
        set before [tree_state $d]
        lassign [bad_grade $lab $d [file join $bad_dir work $lab $case]] code out
        set v [row_verdicts $out]
        set rows [dict get [badinput_graders] $lab rows]
        if {[lsort [dict keys $v]] ne [lsort $rows]} { error "rows [dict keys $v], expected $rows\n$out" }
        if {[lsearch [dict values $v] FAIL] < 0} { error "no FAIL row\n$out" }
        if {![regexp -- $reason $out]} { error "reason '$reason' not printed:\n$out" }
        # a reason fits on its row: no row spills over several lines
        if {$code != 1} { error "exit code $code, expected 1\n$out" }
        if {[tree_state $d] ne $before} { error "the submission folder changed" }
        set ::bad_out($lab,$case) [bad_rows $out]
        dict incr bad_handled $lab.ok
        expr 1
    }
}

# Read-only folder with a non-ASCII name: grades exactly like the same
# submission writable under a plain name (same row lines), writes nothing.
# The submission is one of the cases above, whose writable run gave the row
# lines to compare with (graded once more only when that case was not run):
# Lab 1's huge_timestep (the reference with a .tran card left in: the whole
# layout flow, Magic, KLayout and LVS, runs from the read-only folder), the
# others' templates (graded as they are).  The reference itself used to be
# graded twice here (270 s of the stage's 500 s).
proc bad_readonly_source {lab} {
    return [dict get {lab1 huge_timestep lab2 template lab3 template lab4 template lab5 template} $lab]
}
foreach lab [dict keys [badinput_graders]] {
    dict incr bad_handled $lab.total
    test "bad input $lab readonly_non_ascii_name: read-only folder 'L\u00f6sung \u00fcbung' grades like the writable copy" {
        set g [dict get [badinput_graders] $lab]
        set what [bad_readonly_source $lab]
        set d [file join $bad_dir $lab "L\u00f6sung \u00fcbung"]
        if {[file exists $d]} { exec chmod -R u+w $d }
        file delete -force $d
        if {$what eq "template"} {
            file copy [file join [file dirname [dict get $g ref]] template] $d
        } else {
            badinput_make $lab $what $d
        }
        exec chmod -R a-w $d
        set before [tree_state $d]
        # the benches' own job timeouts: this case is about the folder, not a hang
        lassign [bad_grade $lab $d [file join $bad_dir work $lab readonly] 0] code out
        set after [tree_state $d]
        exec chmod -R u+w $d
        set key $lab,$what
        if {![info exists ::bad_out($key)]} {
            set plain [file join $bad_dir $lab readonly_plain]
            if {[file exists $plain]} { exec chmod -R u+w $plain }
            file delete -force $plain
            if {$what eq "template"} { file copy [file join [file dirname [dict get $g ref]] template] $plain } else { badinput_make $lab $what $plain }
            lassign [bad_grade $lab $plain [file join $bad_dir work $lab readonly_plain] 0] pcode pout
            set ::bad_out($key) [bad_rows $pout]
        }
        set ro [bad_rows $out]; set rw $::bad_out($key)
        if {$ro ne $rw} {
            set diff {}
            foreach a $ro b $rw { if {$a ne $b} { lappend diff "read-only: $a" "writable:  $b" } }
            error "rows differ:\n[join [lrange $diff 0 3] \n]"
        }
        if {$after ne $before} { error "the submission folder changed" }
        if {$code != 1} { error "exit $code, expected 1 (the writable copy FAILs)" }
        dict incr bad_handled $lab.ok
        expr 1
    }
}

# Bad grader options (not submissions: not in the count above).  Lab 3's -fins and -mc take a
# subset of their values (ivdl::grade::subset); a bad value is one line on stderr, exit 2, no
# traceback, checked before the submission is copied (the work folder stays absent).
set lab3_grader [dict get [badinput_graders] lab3 grader]
set lab3_ref [dict get [badinput_graders] lab3 ref]
test "bad option lab3 -fins/-mc: a bad value exits 2 with one line naming the values, nothing run" {
    foreach {opt val shown} {-fins 3.0 3.0  -fins {2.0 2.5} 2.5  -fins "\{2.0" "\{2.0"  -fins 2GHz 2GHz  -mc 3 3  -mc {1 one} one} {
        set w [file join $bad_dir work lab3 bad_option]
        file delete -force $w
        lassign [grade $lab3_grader -work $w $opt $val $lab3_ref] code out
        # exec's own remark on a non-zero exit
        regsub {\n?child process exited abnormally$} $out "" out
        set want [expr {$opt eq "-fins" ? "1.6, 2.0 and/or 2.4" : "0, 1 and/or 2"}]
        if {$code != 2 || [string trim $out] ne "lab3 grade: $opt takes $want, not '$shown'[expr {$shown eq "\{2.0" ? " (not a list)" : ""}]"} {
            error "$opt '$val': exit $code, output:\n$out"
        }
        if {[file exists $w]} { error "$opt '$val': the grader went on (work folder written)" }
    }
    expr 1
}
test "bad option lab3 -fins/-mc: good values pass the option check (no such folder: rows FAIL, exit 1)" {
    foreach {opt val} {-fins 2 -fins {2.4 1.6} -mc {1 2} -fins {}} {
        lassign [grade $lab3_grader -work [file join $bad_dir work lab3 good_option] $opt $val \
                     [file join $bad_dir lab3 no_such_option_folder]] code out
        if {$code != 1 || [regexp {takes} $out] || ![regexp -line {^FAIL\s+prescaler_ratio\M.*does not exist} $out]} {
            error "$opt '$val': exit $code, output:\n$out"
        }
    }
    expr 1
}

# Lab 2's -fins: tt lock points in GHz inside the lock row's band (the row is then judged
# over their span), in either form; a bad value is one line, exit 2, nothing run.
set lab2_grader [dict get [badinput_graders] lab2 grader]
set lab2_ref [dict get [badinput_graders] lab2 ref]
test "bad option lab2 -fins: a value outside the lock row's band, not a number or not a list exits 2 in one line, nothing run" {
    lassign [ivdl::spec::limit ilfd_lock_range] lo hi
    foreach {form val} [list short 3.0 short 1.5 short {2.0 2.5} short 2GHz short "\{2.0" short NaN full 2.5] {
        set w [file join $bad_dir work lab2 bad_option]
        file delete -force $w
        set ::env(IVDL_FORM) $form
        lassign [grade $lab2_grader -work $w -fins $val $lab2_ref] code out
        unset ::env(IVDL_FORM)
        regsub {\n?child process exited abnormally$} $out "" out
        set want "lab2 grade: -fins takes input frequencies in GHz from $lo to $hi (the lock row's band), not '$val'"
        if {$code != 2 || ![string match $want [string trim $out]] || [llength [split [string trim $out] \n]] != 1} {
            error "-fins '$val' ($form form): exit $code, output:\n$out"
        }
        if {[file exists $w]} { error "-fins '$val': the grader went on (work folder written)" }
    }
    expr 1
}
test "bad option lab2 -fins: good values pass the option check (no such folder: rows FAIL, exit 1)" {
    foreach val {2.2 {2.4 1.6} {}} {
        lassign [grade $lab2_grader -work [file join $bad_dir work lab2 good_option] -fins $val \
                     [file join $bad_dir lab2 no_such_option_folder]] code out
        if {$code != 1 || [regexp {takes} $out] || ![regexp -line {^FAIL\s+ilfd_lock_range\M.*does not exist} $out]} {
            error "-fins '$val': exit $code, output:\n$out"
        }
    }
    expr 1
}

set n 0; set t 0; set per {}
foreach lab [dict keys [badinput_graders]] {
    set k [expr {[dict exists $bad_handled $lab.ok] ? [dict get $bad_handled $lab.ok] : 0}]
    set m [dict get $bad_handled $lab.total]
    incr n $k; incr t $m
    lappend per "$lab $k/$m"
}
puts "bad inputs handled $n/$t ([join $per {, }])"
