# Bad submissions: every grader answers with FAIL rows and a one-line reason,
# a non-zero exit, no Tcl traceback, no hang, and leaves the submission as
# it was (nothing written into it, nothing deleted).
source [file join $here cases lab1 cases.tcl]
source [file join $here cases bad-input lab1.tcl]
set lab1_grader [file normalize [file join $here .. labs lab1-delaycell grade.tcl]]
set bad_dir [ivdl::build cases bad-input]

foreach c [badinput_lab1_cases] {
    set name [dict get $c name]
    test "bad input lab1 $name: FAIL rows with reason, no traceback, submission untouched" {
        set d [file join $bad_dir lab1 $name]
        badinput_lab1_make $name $d
        set before [tree_state $d]
        lassign [grade $lab1_grader -corners typical -work [file join $bad_dir work $name] $d] code out
        # every one of the six rows is printed, at least one FAILs with the reason
        set v [row_verdicts $out]
        if {[dict size $v] != 6} { error "expected 6 rows, got [dict keys $v]" }
        if {![regexp -- [dict get $c reason] $out]} { error "reason '[dict get $c reason]' not printed:\n$out" }
        expr {$code == 1 && [tree_state $d] eq $before}
    }
}

test "bad input lab1: read-only submission with a non-ASCII folder name grades like the reference" {
    # like the reference: the same rows, and the same verdict per row
    set d [file join $bad_dir lab1 "L\u00f6sung \u00fcbung"]
    file delete -force $d
    file copy $::lab1_ref $d
    exec chmod -R a-w $d
    set before [tree_state $d]
    lassign [grade $lab1_grader -corners typical -work [file join $bad_dir work readonly] $d] code out
    lassign [grade $lab1_grader -corners typical -work [file join $bad_dir work readonly_ref] $::lab1_ref] rcode rout
    set after [tree_state $d]
    exec chmod -R u+w $d
    expr {$code == $rcode && [row_verdicts $out] eq [row_verdicts $rout] && $after eq $before}
}
