# The hand-over datasheet's check (issue 15 item 8, issue 33): dsheet::check
# and dsheet::grade in labs/lab5-handover/datasheet.tcl, the rules behind the
# Lab 5 grader's handover_datasheet row.  No ngspice, no layout: seconds.
#   fixtures: tests/cases/datasheet/ (rows files, Lab 5 sequence lines, a LEF)
#   the committed datasheet: labs/lab5-handover/reference/datasheet.md (the
#   hand-over set's) with the inputs file it was generated from, datasheet.rows
# `make test` runs this file after both runners (tests/run_split.sh): its last
# test holds the committed datasheet against the rows this run's reference
# tests saved under build/results (tests/run.tcl present_rows).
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
    if {![regexp {lab1\.rows \(7 rows, sha1 [0-9a-f]{12}; short form, commit fixture, 2026-12-18\), lab2\.rows \(7 rows} $t]} { error "rows files not named with their form and commit:\n[string range $t 0 800]" }
    if {![file isfile [file join $ds_fresh datasheet.rows]]} { error "no datasheet.rows beside it" }
    # every spec row, measured ones with figures, the others "not yet measured"
    foreach r [ivdl::spec::load] {
        if {![regexp -line "^\\| `[dict get $r id]` \\|" $t]} { error "row [dict get $r id] not in the table" }
    }
    if {![regexp -line {^\| `cell_delay` \| [^|]+ \| 480\.2 \| 480\.2 \| 601\.5 \|.*\| PASS \| 2/2 pass} $t]} { error "cell_delay figures wrong" }
    if {![regexp -line {^\| `chain_ratio` \|.*\| not yet measured \| - \|$} $t]} { error "chain_ratio not 'not yet measured'" }
    # a band: the swept edges, not the point checked at 2.2 GHz (which is listed)
    if {![regexp -line {^\| `ilfd_lock_range` \| [^|]+ \| 1\.55-2\.45 \| 1\.55-2\.45 \| 1\.55-2\.45 \|.*\| 2/2 pass: tt_1\.8V_27C; tt_1\.8V_27C, checked at 2\.20 GHz \|$} $t]} { error "lock range row:\n[regexp -inline -line {^\| `ilfd_lock_range`.*$} $t]" }
    # typ: the RC-extracted block at tt, not the schematic there, not the Monte Carlo;
    # min: the schematic's 1.5e-10 at tt gives no figure where the extracted block was measured
    if {![regexp -line {^\| `ilfd_phase_error` \| [^|]+ \| 0\.12 \| 0\.12 \| 0\.17 \|.*\| 3/3 pass: } $t]} { error "phase error row:\n[regexp -inline -line {^\| `ilfd_phase_error`.*$} $t]" }
    # the ratio row at tt: 32 (schematic, MC=0) and 33 (extracted, MC=1); the schematic's
    # MC=1 entry gives no figure where the extracted block was measured under it
    if {![regexp -line {^\| `prescaler_ratio` \| [^|]+ \| 32 \| 32 33 \| 33 \|.*\| 4/4 pass: } $t]} { error "ratio row:\n[regexp -inline -line {^\| `prescaler_ratio`.*$} $t]" }
    # the row of the datasheet itself is the grader's, not a copied verdict
    if {![regexp -line {^\| `handover_datasheet` \|.*\| judged by the Lab 5 grader \| } $t]} { error "handover_datasheet row" }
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

# A copy of the fixture rows as "the rows saved now", with EDITS applied:
# {FILE FROM TO ..} (regsub on the file's lines)
proc ds_saved_now {name edits} {
    set res [file join $::ds_work $name]
    file delete -force $res
    file copy [file join $::ds_fix results] $res
    foreach {f from to} $edits { ds_edit [file join $res $f] $from $to }
    return $res
}
# dsheet::check of the fresh datasheet against rows saved now
proc ds_against {res args} { dsheet::check [file join $::ds_fresh datasheet.md] -results $res {*}$args }

test "datasheet: against the rows saved now, the same rows (and the same Lab 5 outputs) pass, a different machine's last digits too" {
    set ok [expr {![llength [ds_against [file join $ds_fix results] -lab5 [file join $ds_fix lab5]]]}]
    # 1.9 % off: within the tolerance of ivdl::open::same_figure (2 %): passes;
    # the provenance line (another commit, another day) is not a figure
    set res [ds_saved_now digits {lab1.rows {measured 480\.25 cond} {measured 489.37 cond}
                                   lab1.rows {^# ivdl-rows .*$} {# ivdl-rows form short commit 0123456789ab date 2027-01-04}}]
    expr {$ok && ![llength [ds_against $res]]}
}

test "datasheet: a figure saved now 2.1 % off, twice, at another condition or with another verdict FAILs as stale, naming the row, the condition and both figures" {
    # just past the tolerance
    set res [ds_saved_now off21 {lab1.rows {measured 480\.25 cond} {measured 490.33 cond}}]
    ds_expect [ds_against $res] {^row cell_delay stale: at 'tt_1\.8V_27C' the datasheet gives PASS 480\.25 where lab1\.rows saved now gives PASS 490\.33$}
    # a factor of 2
    set res [ds_saved_now twice {lab3.rows {measured 2\.75 cond ss} {measured 5.5 cond ss}}]
    ds_expect [ds_against $res] {^row prescaler_current stale: at 'ss_1\.62V_125C' the datasheet gives PASS 2\.75 where lab3\.rows saved now gives PASS 5\.5$}
    # the band's edges swapped
    set res [ds_saved_now swapped {lab2.rows {measured \{1\.55 2\.45\} cond tt} {measured {2.45 1.55} cond tt}}]
    ds_expect [ds_against $res] {^row ilfd_lock_range stale: at 'tt_1\.8V_27C' the datasheet gives PASS 1\.55 2\.45 where lab2\.rows saved now gives PASS 2\.45 1\.55$}
    # the worst corner's figure shown at the typical one and back (min reported for max)
    set res [ds_saved_now corners {lab1.rows {measured 480\.25 cond tt} {measured 601.5 cond tt}
                                   lab1.rows {measured 601\.5 cond ss} {measured 480.25 cond ss}}]
    ds_expect [ds_against $res] {^row cell_delay stale: at 'tt_1\.8V_27C' .* PASS 601\.5$} {^row cell_delay stale: at 'ss_1\.62V_125C' .* PASS 480\.25$}
    # the same figure, the verdict turned
    set res [ds_saved_now verdict {lab2.rows {verdict PASS measured 1\.25} {verdict FAIL measured 1.25}}]
    ds_expect [ds_against $res] {^row ilfd_current stale: at 'tt_1\.8V_27C' the datasheet gives PASS 1\.25 where lab2\.rows saved now gives FAIL 1\.25$}
}

test "datasheet: a condition the grader measures now and the datasheet does not, and one it no longer measures, FAIL as stale" {
    # the grader's bench changed: the tt lock row is now read from a sweep (the
    # datasheet's fixed-frequency entry is no longer measured)
    set res [ds_saved_now bench {lab2.rows {cond \{tt_1\.8V_27C, checked at 2\.20 GHz\}} {cond {tt_1.8V_27C, swept}}}]
    ds_expect [ds_against $res] \
        {^row ilfd_lock_range stale: lab2\.rows now measures it at 'tt_1\.8V_27C, swept' \(PASS 2\.2 2\.2\), the datasheet does not$} \
        {^row ilfd_lock_range stale: the datasheet gives PASS 2\.2 2\.2 at 'tt_1\.8V_27C, checked at 2\.20 GHz', which lab2\.rows no longer measures$}
}

test "datasheet: a rows file saved now that the datasheet lacks, or one not saved, FAILs as stale; -partial skips a file not saved yet only" {
    set res [ds_saved_now rows_added {}]
    dsheet::spit [file join $res lab4.rows] "# ivdl-rows form short commit fixture date 2026-12-18\n[list [dict create id chain_ratio verdict PASS measured {512 519} cond tt]]\n"
    file delete [file join $res lab2.rows]
    ds_expect [ds_against $res] \
        {^stale: lab4\.rows is saved in .*rows_added/ but the datasheet has no figures from it$} \
        {^stale: the datasheet's figures from lab2\.rows are not confirmed: no lab2\.rows saved in .*rows_added/$}
    # partial (the Lab 5 grader while the other runner still works): lab2.rows is
    # skipped, lab4.rows saved and not in the datasheet still FAILs
    set p [ds_against $res -partial 1]
    if {[llength $p] != 1 || ![string match "stale: lab4.rows is saved*" [lindex $p 0]]} { error "partial: $p" }
    file delete [file join $res lab4.rows]
    lassign [dsheet::against [dsheet::bundle_parse [dsheet::slurp [file join $ds_fresh datasheet.rows]]] $res "" 1] p compared skipped
    expr {$p eq "" && $compared eq {lab1.rows lab3.rows} && $skipped eq {{lab2.rows (not saved yet)}}}
}

test "datasheet: rows saved now by the other form of the benches cannot confirm the datasheet: FAIL (skipped with -partial)" {
    set res [ds_saved_now form {lab3.rows {^# ivdl-rows form short} {# ivdl-rows form full}}]
    ds_expect [ds_against $res] {^stale: lab3\.rows in .*form/ is the full form's, the datasheet's the short form's: not the same figures$}
    lassign [dsheet::against [dsheet::bundle_parse [dsheet::slurp [file join $ds_fresh datasheet.rows]]] $res "" 1] p compared skipped
    expr {$p eq "" && $skipped eq {{lab3.rows (full form saved, the datasheet's is short)}}}
}

test "datasheet: the Lab 5 sequences: a supply current 5 % off, a count changed or another form's run FAILs; the run's wall time is not a figure" {
    set base [file join $ds_work lab5_now]
    file mkdir $base
    set ok {}
    foreach {name from to want} {
        seconds {seconds 10\.0} {seconds 99.0} pass
        idd     {idd 0\.21 } {idd 0.2205 } fail
        count   {^(N=519 ngspice prescaler \{33 33 33 33 33 33 33) 32} {\1 33} fail
    } {
        set d [file join $base $name]
        file delete -force $d
        file copy [file join $ds_fix lab5] $d
        ds_edit [file join $d sequence_tt_1.8V_27C.txt] $from $to
        set p [ds_against [file join $ds_fix results] -lab5 $d]
        lappend ok [expr {$want eq "pass" ? ![llength $p] : [lsearch -regexp $p {^stale: the Lab 5 sequences in the datasheet differ}] >= 0}]
    }
    # written by the full form (max step Tin/6): not comparable, named
    set d [file join $base full]
    file delete -force $d
    file copy [file join $ds_fix lab5] $d
    ds_edit [file join $d sequence_tt_1.8V_27C.txt] {^# ivdl-rows form short} {# ivdl-rows form full}
    lappend ok [expr {[lsearch -regexp [ds_against [file join $ds_fix results] -lab5 $d] {^stale: the Lab 5 sequences in .*/full/ are the full form's, the datasheet's the short form's}] >= 0}]
    if {0 in $ok} { error "seconds/idd/count/full: $ok" }
    expr 1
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

test "datasheet: make datasheet (-form short) refuses rows saved by the full form, or none, in one line; -form nokit is refused" {
    set res [ds_saved_now form_refused {lab3.rows {^# ivdl-rows form short} {# ivdl-rows form full}}]
    set out1 [file join $ds_work form_refused_out datasheet.md]
    lassign [run_tcl [file join $ds_dir datasheet.tcl] -form short -results $res -lab5 [file join $ds_fix lab5] -out $out1] c1 o1
    file mkdir [file join $ds_work none_saved]
    lassign [run_tcl [file join $ds_dir datasheet.tcl] -form short -results [file join $ds_work none_saved] -out $out1] c2 o2
    lassign [run_tcl [file join $ds_dir datasheet.tcl] -form nokit -out $out1] c3 o3
    foreach o [list $o1 $o2 $o3] c [list $c1 $c2 $c3] re {{holds rows not of the short form: lab3\.rows \(full\)} {no rows saved in } {-form takes short or full, not 'nokit'}} {
        regsub {\n?child process exited abnormally$} $o "" o
        if {$c != 2 || [llength [split [string trim $o] \n]] != 1 || ![regexp $re $o]} { error "exit $c, want 2 and one line matching '$re':\n$o" }
    }
    expr {![file exists $out1]}
}

test "datasheet: the grader's row (dsheet::grade): no rows saved is not measured; generated PASSes; a handed-in datasheet PASSes when fresh, FAILs when stale" {
    set w [file join $ds_work grade]
    file delete -force $w
    set sub [file join $w sub]
    file mkdir $sub
    set res [file join $ds_fix results]
    set lab5 [file join $ds_fix lab5]
    # nothing saved: nothing to hold a datasheet against (not a PASS)
    file mkdir [file join $w empty]
    lassign [dsheet::grade $sub [file join $w work] [file join $w empty] $lab5] v cond note
    if {$v ne "unmeasured" || ![string match "no rows saved under *" $note]} { error "no rows: $v $cond $note" }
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
    if {$v ne "mismatch" || ![regexp {row prescaler_current stale: at 'ss_1\.62V_125C' the datasheet gives PASS 2\.75 where lab3\.rows saved now gives PASS 3\.1} $note]} {
        error "stale handed in: $v $cond $note"
    }
    # handed in with a row deleted
    ds_edit [file join $sub datasheet.md] {^\| `handover_lef` \|.*\n} ""
    lassign [dsheet::grade $sub [file join $w work] $res $lab5] v cond note
    expr {$v eq "mismatch" && [regexp {row handover_lef missing} $note] && [ivdl::spec::judge handover_datasheet $v] eq "FAIL"}
}

test "datasheet: the committed labs/lab5-handover/reference/datasheet.md is what its committed inputs (datasheet.rows) render to, every spec row in it" {
    # checked against the inputs file committed beside it (the rows, sequences
    # and LEF facts it was generated from, whose sha1 it carries), byte for
    # byte, and its PNGs against the sha1 recorded there
    set md [file join $ds_dir reference datasheet.md]
    set p [dsheet::check $md]
    if {[llength $p]} {
        error "committed datasheet inconsistent (after a spec/spec.tcl or symbol change: tclsh labs/lab5-handover/datasheet.tcl -inputs labs/lab5-handover/reference/datasheet.rows): [join $p {; }]"
    }
    expr 1
}

# The figures of the committed datasheet against what the graders measure now:
# the rows this run's reference tests saved under build/results (both runners;
# tests/run.tcl present_rows) and the Lab 5 grader's sequences and LEF views.
# A bench or design change that moves a figure fails here until the datasheet
# is generated again from the rows of a green run: make test; make datasheet.
test "datasheet: the committed hand-over datasheet's figures are the ones the graders saved in this run (every rows file, both ways; the Lab 5 sequences and LEF views), and the Lab 5 grader's row judges it a match" {
    set res [file join [ivdl::top] build results]
    set saved [lsort [lmap f [glob -nocomplain -directory $res *.rows] {file tail $f}]]
    if {![llength $saved]} {
        error "no rows saved under build/results: this test holds the datasheet against the rows the reference tests of this make test saved (tests/run_split.sh runs it after both runners)"
    }
    puts "      rows saved in this run: [join $saved {, }]"
    set md [file join $ds_dir reference datasheet.md]
    set p [dsheet::check $md -results $res -lab5 [ivdl::build lab5]]
    if {[llength $p]} {
        set more [expr {[llength $p] > 30 ? "\n  ... [expr {[llength $p] - 30}] more" : ""}]
        error "the hand-over datasheet does not state what the graders measure now (make test, then make datasheet, generates it from this run's rows):\n  [join [lrange $p 0 29] "\n  "]$more"
    }
    lassign [dsheet::grade [file join $ds_dir reference] [file join $ds_work grade_present] $res [ivdl::build lab5]] v cond note
    puts "      handover_datasheet: $v ($cond): $note"
    expr {$v eq "match" && ![string match "*not judged*" $note]}
}
