# The hand-over datasheet's check (issue 15 item 8): dsheet::check in
# labs/lab5-handover/datasheet.tcl, the rule behind the Lab 5 grader's
# handover_datasheet row.  No ngspice, no layout: seconds.
#   fixtures: tests/cases/datasheet/ (rows files, Lab 5 sequence lines, a LEF)
#   the committed datasheet: labs/lab5-handover/datasheet.md with the inputs
#   file it was generated from, labs/lab5-handover/datasheet.rows
set ds_dir [file normalize [file join $here .. labs lab5-handover]]
source [file join $ds_dir datasheet.tcl]
set ds_fix [file normalize [file join $here cases datasheet]]
set ds_work [ivdl::build cases datasheet]

# Generate a datasheet from fixture rows into DIR (the command `make` runs,
# with the fixture folders); returns the datasheet's path.
proc ds_generate {dir {results ""}} {
    if {$results eq ""} { set results [file join $::ds_fix results] }
    file delete -force $dir
    file mkdir $dir
    set md [file join $dir datasheet.md]
    lassign [run_tcl [file join $::ds_dir datasheet.tcl] -out $md -results $results \
                 -lab5 [file join $::ds_fix lab5] -plotdata [file join $::ds_work plotdata]] code out
    if {$code != 0} { error "datasheet.tcl failed: $out" }
    return $md
}
# A copy of a generated datasheet folder (datasheet, inputs file, plots)
proc ds_copy {from to} {
    file delete -force $to
    file copy $from $to
    return [file join $to datasheet.md]
}
proc ds_edit {md from to} {
    set t [dsheet::slurp $md]
    set n [regsub -all -line -- $from $t $to t]
    if {$n == 0} { error "edit: '$from' not in [file tail $md]" }
    dsheet::spit $md $t
}
# the problems must name what they say (each pattern matched by one of them)
proc ds_expect {problems args} {
    if {![llength $problems]} { error "the check passed; expected a FAIL" }
    foreach re $args {
        if {[lsearch -regexp $problems $re] < 0} { error "no problem matching '$re' in:\n[join $problems \n]" }
    }
    return 1
}

set ds_fresh [file join $ds_work fresh]
test "datasheet: generated from fixture rows passes the check (against its inputs file and against the rows it was made from)" {
    set md [ds_generate $ds_fresh]
    set t [dsheet::slurp $md]
    # what it was generated from is named in it, and the inputs file is beside it
    if {![regexp {lab1\.rows \(7 rows, sha1 [0-9a-f]{12}\), lab2\.rows \(3 rows} $t]} { error "rows files not named:\n[string range $t 0 800]" }
    if {![file isfile [file join $ds_fresh datasheet.rows]]} { error "no datasheet.rows beside it" }
    # every spec row, measured ones with figures, the others "not yet measured"
    foreach r [ivdl::spec::load] {
        if {![regexp -line "^\\| `[dict get $r id]` \\|" $t]} { error "row [dict get $r id] not in the table" }
    }
    if {![regexp -line {^\| `cell_delay` \| [^|]+ \| 480\.2 \| 480\.2 \| 601\.5 \|.*\| PASS \| 2/2 pass} $t]} { error "cell_delay figures wrong" }
    if {![regexp -line {^\| `chain_ratio` \|.*\| not yet measured \| - \|$} $t]} { error "chain_ratio not 'not yet measured'" }
    # the Lab 5 inputs: the sequence, the LEF size, both plots
    if {![regexp {\| delaycell \| 10\.870 x 15\.840 \|} $t] || ![regexp {N = 519, ngspice: prescaler periods `33 33} $t]} { error "LEF or sequence missing" }
    foreach png {lockrange.png seq519.png} { if {![regexp "\\(\\./$png\\)" $t]} { error "plot $png not in the datasheet" } }
    set p1 [dsheet::check $md]
    set p2 [dsheet::check $md -results [file join $ds_fix results] -lab5 [file join $ds_fix lab5]]
    if {[llength $p1] || [llength $p2]} { error "fresh datasheet fails: [join [concat $p1 $p2] {; }]" }
    expr 1
}

test "datasheet: a spec row's line deleted FAILs naming the row" {
    set md [ds_copy $ds_fresh [file join $ds_work row_deleted]]
    ds_edit $md {^\| `cell_delay` \|.*\n} ""
    ds_expect [dsheet::check $md] {^row cell_delay missing$}
}

test "datasheet: an unmeasured row shown as PASS FAILs naming it" {
    set md [ds_copy $ds_fresh [file join $ds_work unmeasured_pass]]
    ds_edit $md {^(\| `chain_ratio` \|.*\| )not yet measured( \| - \|)$} {\1PASS\2}
    ds_expect [dsheet::check $md] {^row chain_ratio stale: verdict 'PASS' where its inputs file datasheet.rows gives 'not yet measured'}
}

test "datasheet: a figure edited in the datasheet FAILs as stale, naming the row and the cell" {
    set md [ds_copy $ds_fresh [file join $ds_work figure_edited]]
    ds_edit $md {^(\| `cell_delay` \|[^|]+\| 480\.2 \| 480\.2 \| )601\.5 } {\1598.5 }
    ds_expect [dsheet::check $md] {^row cell_delay stale: max '598\.5' where its inputs file datasheet\.rows gives '601\.5'$}
}

test "datasheet: generated from rows, checked against the saved rows with one figure changed: FAILs as stale" {
    set res [file join $ds_work rows_changed]
    file delete -force $res
    file copy [file join $ds_fix results] $res
    ds_edit [file join $res lab1.rows] {measured 601\.5 cond ss_1} {measured 640.5 cond ss_1}
    set md [file join $ds_fresh datasheet.md]
    ds_expect [dsheet::check $md -results $res] \
        {^stale: lab1\.rows saved in .*rows_changed/ .* is not the lab1\.rows the datasheet was generated from} \
        {^row cell_delay stale: max '601\.5' where the saved rows give '640\.5', margin '23\.5 ps' where the saved rows give '-15\.5 ps'$}
}

test "datasheet: a rows file saved after generation, or one gone, FAILs as stale" {
    set res [file join $ds_work rows_added]
    file delete -force $res
    file copy [file join $ds_fix results] $res
    dsheet::spit [file join $res lab4.rows] "[list [dict create id chain_ratio verdict PASS measured {512 519} cond tt]]\n"
    file delete [file join $res lab2.rows]
    ds_expect [dsheet::check [file join $ds_fresh datasheet.md] -results $res] \
        {^stale: lab4\.rows is saved in .*rows_added/ but the datasheet was not generated from it$} \
        {^stale: generated from lab2\.rows, which is not saved in .*rows_added/$} \
        {^row chain_ratio stale: min '-' where the saved rows give '512'} {^row ilfd_lock_range stale}
}

test "datasheet: its inputs file edited after generation FAILs (sha1 stamp, rows digest, the row)" {
    set md [ds_copy $ds_fresh [file join $ds_work inputs_edited]]
    ds_edit [file join [file dirname $md] datasheet.rows] {measured 601\.5 cond ss_1} {measured 640.5 cond ss_1}
    ds_expect [dsheet::check $md] {^stale: datasheet\.rows has sha1 [0-9a-f]+, the datasheet was generated from} \
        {^datasheet\.rows: the lines kept of lab1\.rows are not the rows file of digest} {^row cell_delay stale}
}

test "datasheet: no inputs file, no stamp, or a plot replaced FAILs" {
    set md [ds_copy $ds_fresh [file join $ds_work no_inputs]]
    file delete [file join [file dirname $md] datasheet.rows]
    ds_expect [dsheet::check $md] {^inputs file datasheet\.rows missing$}
    set md [ds_copy $ds_fresh [file join $ds_work no_stamp]]
    ds_edit $md {^Generated from `datasheet\.rows`.*$} "Written by hand."
    ds_expect [dsheet::check $md] {^no generation stamp}
    set md [ds_copy $ds_fresh [file join $ds_work plot_replaced]]
    set d [file dirname $md]
    file copy -force [file join $d lockrange.png] [file join $d seq519.png]
    file delete [file join $d lockrange.png]
    ds_expect [dsheet::check $md] {^plot \./lockrange\.png not written$} {^plot \./seq519\.png is not the one generated}
}

test "datasheet: -inputs renders the same datasheet again, byte for byte" {
    set d [file join $ds_work rerender]
    set md [ds_copy $ds_fresh $d]
    set before [dsheet::slurp $md]
    set inputs [dsheet::slurp [file join $d datasheet.rows]]
    file delete $md
    lassign [run_tcl [file join $ds_dir datasheet.tcl] -inputs [file join $d datasheet.rows] -out $md] code out
    if {$code != 0} { error $out }
    expr {[dsheet::slurp $md] eq $before && [dsheet::slurp [file join $d datasheet.rows]] eq $inputs && ![llength [dsheet::check $md]]}
}

test "datasheet: the grader's row (dsheet::grade): generated PASSes; a handed-in datasheet PASSes when fresh, FAILs when stale" {
    set w [file join $ds_work grade]
    file delete -force $w
    set sub [file join $w sub]
    file mkdir $sub
    set res [file join $ds_fix results]
    set lab5 [file join $ds_fix lab5]
    # no datasheet handed in: the one generated now is judged
    lassign [dsheet::grade $sub [file join $w work] $res $lab5] v cond note
    if {$v ne "match" || ![string match "generated from *" $cond]} { error "generated: $v $cond $note" }
    # handed in, generated from the rows saved now
    foreach f [glob -directory $ds_fresh *] { file copy $f $sub }
    lassign [dsheet::grade $sub [file join $w work] $res $lab5] v cond note
    if {$v ne "match" || ![string match "datasheet.md handed in*" $cond]} { error "fresh handed in: $v $cond $note" }
    # handed in, but the rows saved since differ: stale
    set res2 [file join $w results]
    file copy $res $res2
    ds_edit [file join $res2 lab3.rows] {measured 2\.75 cond ss} {measured 3.1 cond ss}
    lassign [dsheet::grade $sub [file join $w work] $res2 $lab5] v cond note
    if {$v ne "mismatch" || ![regexp {stale: lab3\.rows} $note] || ![regexp {row prescaler_current stale: max '2\.75' where the saved rows give '3\.1'} $note]} {
        error "stale handed in: $v $cond $note"
    }
    # handed in with a row deleted
    ds_edit [file join $sub datasheet.md] {^\| `handover_lef` \|.*\n} ""
    lassign [dsheet::grade $sub [file join $w work] $res $lab5] v cond note
    expr {$v eq "mismatch" && [regexp {row handover_lef missing} $note] && [ivdl::spec::judge handover_datasheet $v] eq "FAIL"}
}

test "datasheet: the committed labs/lab5-handover/datasheet.md is what its committed inputs (datasheet.rows) render to, every spec row in it" {
    # a clean clone has no build/results: the datasheet is checked against the
    # inputs file committed beside it (the rows, sequences and LEF facts it was
    # generated from, whose sha1 it carries), byte for byte, and its PNGs
    # against the sha1 recorded there
    set md [file join $ds_dir datasheet.md]
    set p [dsheet::check $md]
    if {[llength $p]} {
        error "committed datasheet stale (after a spec/spec.tcl or symbol change: tclsh labs/lab5-handover/datasheet.tcl -inputs labs/lab5-handover/datasheet.rows; after the graders: make datasheet): [join $p {; }]"
    }
    expr 1
}
