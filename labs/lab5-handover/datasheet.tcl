#!/usr/bin/env tclsh
# Generate the divider's datasheet from what the graders measured.
#   tclsh labs/lab5-handover/datasheet.tcl ?-out FILE? ?-form short|full? ?-plots DIR? ?-results DIR? ?-lab5 DIR? ?-plotdata DIR?
#   tclsh labs/lab5-handover/datasheet.tcl -inputs FILE ?-out FILE?
# Defaults: -out labs/lab5-handover/reference/datasheet.md (the hand-over set's),
# -plots beside the datasheet, -results build/results, -lab5 build/lab5,
# -plotdata build/lab5/plotdata (gnuplot's data files).  -form F: refuse rows
# files measured in another form of the benches (`make datasheet` asks for the
# short form, the one `make test` measures and checks on every landing).
# Inputs, all measured, none typed:
#   RESULTS/*.rows         rows saved by the graders (`make test` and `make`
#                          save them; each file's first line names the form
#                          and the commit that measured it)
#   spec/spec.tcl          limits and the brief's figures
#   LAB5/lef/*.lef         sizes of the LEF views (Lab 5 grader)
#   LAB5/sequence_tt_1.8V_27C.txt, LAB5/seq/*/runs/s7/wave.dat
#                          count sequences and the N = 519 transient (Lab 5 grader)
#   labs/lab5-handover/reference/*.sym   pin tables
# A row nobody measured says "not yet measured"; it is never shown as met.
#
# Beside the datasheet (FILE.md) it writes FILE.rows, the inputs it read from
# build/: every line of every rows file, the sequence lines, what the LEF
# views give, and each plot with its sha1.  The datasheet names that file and
# its sha1.  The text is a function of FILE.rows, spec/spec.tcl and the
# reference symbols only, so `dsheet::check` can regenerate it without the
# build/ folder that made it and tell a stale or edited datasheet from a
# fresh one (tests/test_datasheet.tcl; the Lab 5 grader's handover_datasheet).
# -inputs FILE: render again from a saved inputs file (e.g. after spec/spec.tcl
# changed); the plots it lists are kept as they are, not redrawn.
#
# Sourced (not run), it only defines the dsheet:: procs:
#   dsheet::generate OPTS         write datasheet + inputs (+ plots); returns a summary line
#   dsheet::check MD ?-inputs F? ?-results DIR? ?-lab5 DIR? ?-partial 0|1?
#                                 list of problems; empty when MD is fresh
#   dsheet::against B RESULTS LAB5 PARTIAL   {problems compared skipped}:
#                                 a bundle's figures against the rows saved now
#   dsheet::grade SUB WORK RESULTS LAB5   {verdict cond note} for handover_datasheet
namespace eval dsheet {
    variable here [file dirname [file normalize [info script]]]
    variable seqname sequence_tt_1.8V_27C.txt
    # the spec table's columns, in order
    variable cols {row quantity min typ max limit brief margin verdict {conditions measured}}
    # the row about the datasheet itself: its verdict is the Lab 5 grader's
    # judgement of this very file, so it is not copied into the file
    variable self_row handover_datasheet
    variable self_verdict "judged by the Lab 5 grader"
}
lappend auto_path [file join $dsheet::here .. .. lib]
package require ivdl
package require cmdline
package require fileutil
package require sha1
if {![llength [info commands lab5::sym_pins]]} { source [file join $dsheet::here handover.tcl] }

proc dsheet::slurp {f} {
    set fh [open $f r]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    return $t
}
proc dsheet::spit {f t} {
    set fh [open $f w]; fconfigure $fh -encoding utf-8 -translation lf; puts -nonewline $fh $t; close $fh
}
# a path as shown in a row: relative to the project when inside it
proc dsheet::shown {p} {
    set r [::fileutil::relative [ivdl::top] [file normalize $p]]
    expr {[string match ../* $r] ? $p : $r}
}
proc dsheet::sha1_text {t} { sha1::sha1 -hex [encoding convertto utf-8 $t] }
proc dsheet::sha1_file {f} { sha1::sha1 -hex -filename $f }

# The lines of a rows file that hold a row (blank lines dropped, trailing
# white space trimmed) and their digest: the same from the file and from the
# copy kept in the inputs file.
proc dsheet::rows_lines {text} {
    set l {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line ne ""} { lappend l $line }
    }
    return $l
}
proc dsheet::rows_digest {lines} { sha1_text [join $lines \n] }

# ---------------------------------------------------------------- inputs
# An inputs bundle: dict
#   rows  {FILE {sha1 S lines {LINE ..}} ..}   (FILE = tail, sorted)
#   seq   {LINE ..}                             lines of LAB5/sequence_tt_1.8V_27C.txt
#   seqprov {form F commit C date D}            that file's provenance line
#   lef   {CELL {pins .. size .. info .. obs ..} ..}
#   plots {{REL SHA1 CAPTION} ..}               REL: relative to the datasheet's folder
#   rows FILE: {sha1 S lines {LINE ..} prov {form F commit C date D}}: prov is
#   the file's first line (lib/rows.tcl), empty for a file saved without one
proc dsheet::collect_rows {results} {
    set rows {}
    foreach rf [lsort [glob -nocomplain -directory $results *.rows]] {
        set text [slurp $rf]
        set lines {}
        foreach l [rows_lines $text] {
            if {[string index $l 0] eq "#"} continue
            if {![catch {dict get [lindex $l 0] id} id] && $id eq $::dsheet::self_row} continue
            lappend lines $l
        }
        dict set rows [file tail $rf] [dict create sha1 [rows_digest $lines] lines $lines prov [ivdl::rows::provenance_of $text]]
    }
    return $rows
}
# A provenance dict (lib/rows.tcl): its form, "?" when not recorded, and the
# words the datasheet names it by
proc dsheet::form_of {prov} { expr {[dict exists $prov form] ? [dict get $prov form] : "?"} }
proc dsheet::prov_text {prov} {
    expr {[dict size $prov] ? "[form_of $prov] form, commit [dict get $prov commit], [dict get $prov date]" : "form and commit not recorded"}
}
# The Lab 5 sequence lines as kept: the run's wall time is not a figure, the
# provenance line (the form and commit of the run) is kept apart (seqprov)
proc dsheet::seq_lines {text} {
    lmap l [rows_lines $text] { if {[string index $l 0] eq "#"} continue; regsub { seconds \S+} $l "" }
}
proc dsheet::collect {results lab5} {
    set b [dict create rows [collect_rows $results] seq {} seqprov {} lef {} plots {}]
    set sf [file join $lab5 $::dsheet::seqname]
    if {[file exists $sf]} {
        dict set b seq [seq_lines [slurp $sf]]
        dict set b seqprov [ivdl::rows::provenance_of [slurp $sf]]
    }
    dict for {blk d} [lab5::blocks] {
        set cell [dict get $d cell]
        set lef [file join $lab5 lef $cell.lef]
        if {[file exists $lef] && ![catch {lab5::lef_parse $lef $cell} p]} { dict set b lef $cell $p }
    }
    return $b
}

proc dsheet::bundle_text {b mdname} {
    set L {}
    lappend L "# Inputs of $mdname, written by labs/lab5-handover/datasheet.tcl with it: do not edit."
    lappend L "# One Tcl list a line: rows FILE SHA1 PROVENANCE / row FILE LINE (each row of the rows file) /"
    lappend L "# seq LINE (Lab 5 sequence file) / seqprov PROVENANCE / lef CELL FACTS / plot PNG SHA1 CAPTION."
    lappend L "# tclsh labs/lab5-handover/datasheet.tcl -inputs THIS_FILE renders $mdname from it again."
    dict for {f r} [dict get $b rows] {
        lappend L [list rows $f [dict get $r sha1] [dict get $r prov]]
        foreach line [dict get $r lines] { lappend L [list row $f $line] }
    }
    foreach line [dict get $b seq] { lappend L [list seq $line] }
    if {[dict size [dict get $b seqprov]]} { lappend L [list seqprov [dict get $b seqprov]] }
    dict for {cell p} [dict get $b lef] { lappend L [list lef $cell $p] }
    foreach p [dict get $b plots] { lappend L [list plot {*}$p] }
    return "[join $L \n]\n"
}

proc dsheet::bundle_parse {text} {
    set b [dict create rows {} seq {} seqprov {} lef {} plots {}]
    set sha {}; set rl {}; set prov {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {lindex $line 0} kind]} { error "line $n is not a Tcl list" }
        switch -- $kind {
            rows { dict set sha [lindex $line 1] [lindex $line 2]; dict set rl [lindex $line 1] {}; dict set prov [lindex $line 1] [lindex $line 3] }
            row  {
                set f [lindex $line 1]
                if {![dict exists $sha $f]} { error "line $n: row of $f before its 'rows' line" }
                dict lappend rl $f [lindex $line 2]
            }
            seq  { dict lappend b seq [lindex $line 1] }
            seqprov { dict set b seqprov [lindex $line 1] }
            lef  { dict set b lef [lindex $line 1] [lindex $line 2] }
            plot { dict lappend b plots [lrange $line 1 3] }
            default { error "line $n: unknown kind '$kind'" }
        }
    }
    dict for {f s} $sha { dict set b rows $f [dict create sha1 $s lines [dict get $rl $f] prov [dict get $prov $f]] }
    return $b
}

# id -> list of saved entries (dicts id verdict measured cond ...)
# The same measurement saved by two graders (e.g. the counters' RTL rows by
# the Lab 4 grader and by its counters flow) counts once.
proc dsheet::meas {b} {
    set meas {}; set seen {}
    dict for {f r} [dict get $b rows] {
        foreach line [dict get $r lines] {
            set e [lindex $line 0]
            set k [list [dict get $e id] [dict get $e cond] [dict get $e verdict] [dict get $e measured]]
            if {[dict exists $seen $k]} continue
            dict set seen $k 1
            dict lappend meas [dict get $e id] $e
        }
    }
    return $meas
}

# ---------------------------------------------------------------- figures
proc dsheet::num {x} { expr {[string is double -strict $x]} }
proc dsheet::f {x} {
    if {![num $x]} { return $x }
    if {$x == round($x) && abs($x) < 1e6} { return [expr {int(round($x))}] }
    return [format %.4g $x]
}
# Conditions, as the graders write them:
#   a mismatch Monte Carlo (tt_mm, seeds): never the typical figure
#   RC-extracted ("RC-extracted", "extracted RC"): the signed-off block
#   a point check of a band ("checked at F GHz"): locked there, not an edge
proc dsheet::is_mc {cond} { regexp {\mtt_mm\M|\mseeds?\M} $cond }
proc dsheet::is_typ {cond} { expr {![is_mc $cond] && [regexp {\mtt_1\.8V_27C\M|\mtt[, ]|\mtt$|typical} $cond]} }
proc dsheet::is_rc {cond} { regexp {RC-extracted|extracted RC} $cond }
proc dsheet::is_point_check {cond} { regexp {\mchecked at\M} $cond }
# a condition without the words that say schematic or extracted: the same
# measurement of the two netlists has the same bare condition
proc dsheet::bare {cond} {
    string trim [regsub -all {,? ?\m(?:RC-extracted|extracted RC)\M ?| schematic\M[^,;]*} $cond ""]
}
# The entries a row's figures are read from: where the block was measured
# RC-extracted under a condition, its schematic entry under the same
# condition is listed among the conditions but gives no figure (the extracted
# block is the one handed over); band point checks give none either.
proc dsheet::figure_entries {kind es} {
    set rc {}
    foreach e $es { if {[is_rc [dict get $e cond]]} { dict set rc [bare [dict get $e cond]] 1 } }
    lmap e $es {
        set c [dict get $e cond]
        if {![is_rc $c] && ![is_mc $c] && [dict exists $rc [bare $c]]} continue
        if {$kind eq "band" && [is_point_check $c]} continue
        set e
    }
}

# Summary of one spec row over its saved entries: dict min typ max margin n npass conds
proc dsheet::summary {r es} {
    set kind [dict get $r kind]
    set lim [ivdl::spec::limit [dict get $r id]]
    set vals {}; set typ ""; set typ_rc 0; set conds {}; set npass 0
    foreach e $es {
        if {[dict get $e verdict] eq "PASS"} { incr npass }
        set c [dict get $e cond]
        if {$c ni $conds} { lappend conds $c }
    }
    foreach e [figure_entries $kind $es] {
        set c [dict get $e cond]
        set m [dict get $e measured]
        # typ: tt, the RC-extracted entry where there is one
        set typ_here [expr {[is_typ $c] && ($typ eq "" || ([is_rc $c] && !$typ_rc))}]
        # an unmeasured entry (FAIL with a reason) has no figure: counted, not shown
        if {$m eq ""} continue
        if {$kind eq "band"} {
            if {[llength $m] == 2 && [num [lindex $m 0]] && [num [lindex $m 1]]} {
                lappend vals $m
                if {$typ_here} { set typ $m; set typ_rc [is_rc $c] }
            }
        } elseif {$kind in {min max range zero}} {
            if {[num $m]} { lappend vals $m; if {$typ_here} { set typ $m; set typ_rc [is_rc $c] } }
        } elseif {$kind in {set list}} {
            foreach x $m { if {[num $x]} { lappend vals $x } }
            # typ: every value seen at tt (e.g. 32 and 33 for the ratio row)
            if {[is_typ $c]} { set typ [lsort -unique -dictionary [concat $typ $m]] }
        } else {
            lappend vals $m
        }
    }
    set s [dict create n [llength $es] npass $npass conds $conds min - typ - max - margin -]
    if {![llength $vals]} { return $s }
    switch -- $kind {
        band {
            # worst = the narrowest band measured, best = the widest
            set lo [lmap v $vals {lindex $v 0}]; set hi [lmap v $vals {lindex $v 1}]
            dict set s min "[f [tcl::mathfunc::max {*}$lo]]-[f [tcl::mathfunc::min {*}$hi]]"
            dict set s max "[f [tcl::mathfunc::min {*}$lo]]-[f [tcl::mathfunc::max {*}$hi]]"
            if {$typ ne ""} { dict set s typ "[f [lindex $typ 0]]-[f [lindex $typ 1]]" }
            set m [expr {min([lindex $lim 0] - [tcl::mathfunc::max {*}$lo], [tcl::mathfunc::min {*}$hi] - [lindex $lim 1])}]
            dict set s margin "[f $m] [dict get $r unit]"
        }
        min - max - range - zero {
            set mn [tcl::mathfunc::min {*}$vals]; set mx [tcl::mathfunc::max {*}$vals]
            dict set s min [f $mn]; dict set s max [f $mx]
            if {$typ ne ""} { dict set s typ [f $typ] }
            switch -- $kind {
                min   { set m [expr {$mn - $lim}] }
                max   { set m [expr {$lim - $mx}] }
                zero  { set m [expr {0 - $mx}] }
                range { set m [expr {min($mn - [lindex $lim 0], [lindex $lim 1] - $mx)}] }
            }
            dict set s margin "[f $m] [dict get $r unit]"
        }
        set - list {
            dict set s min [f [tcl::mathfunc::min {*}$vals]]; dict set s max [f [tcl::mathfunc::max {*}$vals]]
            if {$typ ne ""} { dict set s typ [join [lmap x $typ {f $x}] " "] }
        }
        default {
            set u [lsort -unique $vals]
            dict set s min [join $u /]; dict set s max [join $u /]
            if {[llength $u] == 1} { dict set s typ $u }
        }
    }
    return $s
}

# ILFD locked band per PVT point: {cond lo hi} from the Lab 2 rows
proc dsheet::lock_points {meas} {
    set lock {}
    foreach id {ilfd_lock_range ilfd_common_band} {
        if {![dict exists $meas $id]} continue
        foreach e [dict get $meas $id] {
            if {[is_point_check [dict get $e cond]]} continue
            set m [dict get $e measured]
            if {[llength $m] == 2 && [num [lindex $m 0]] && [num [lindex $m 1]]} { lappend lock [list [dict get $e cond] {*}$m] }
        }
    }
    return $lock
}

# sequence lines -> {seqs seqidd}
proc dsheet::sequences {lines} {
    set seqs {}; set seqidd {}
    foreach line $lines {
        if {[regexp {^N=(\d+) ngspice idd (\S+) (?:seconds \S+ )?stepdiv (\S+)} $line -> n i sd]} {
            dict set seqidd $n [list $i $sd]
        }
        if {[regexp {^N=(\d+) (verilog|ngspice) prescaler \{([^\}]*)\} output \{([^\}]*)\}} $line -> n w p op]} {
            dict set seqs $n $w [dict create prescaler $p output $op]
        }
    }
    return [list $seqs $seqidd]
}

# ---------------------------------------------------------------- plots
proc dsheet::gnuplot {script} {
    # noenhanced: corner names carry underscores, not subscripts
    if {[catch {exec gnuplot << "set termoption noenhanced\n$script" 2>@1} msg]} { error "gnuplot: $msg" }
}

# Draw the plots from the bundle (and the N = 519 transient under lab5);
# returns the bundle's plots list {REL SHA1 CAPTION}.
proc dsheet::make_plots {b lab5 plots outdir pdata} {
    set figs {}
    set meas [meas $b]
    # 1. lock range per PVT point (Lab 2 rows: ilfd_lock_range / ilfd_common_band)
    set lock [lock_points $meas]
    if {[llength $lock]} {
        file mkdir $pdata
        set dat [file join $pdata lockrange.dat]
        set fh [open $dat w]
        set i 0
        foreach l $lock { lassign $l c lo hi; puts $fh "$i $lo $hi \"[string map {\" '} $c]\""; incr i }
        close $fh
        set band [ivdl::spec::limit ilfd_common_band]
        gnuplot "set terminal pngcairo noenhanced size 900,[expr {200 + 22 * $i}]
set output '[file join $plots lockrange.png]'
set xlabel 'input frequency (GHz)'
set ytics out
set yrange \[-1:$i\]
set grid x
set title 'ILFD locked input range per PVT point (bars), required common band (lines)'
set arrow from [lindex $band 0],-1 to [lindex $band 0],$i nohead dt 2 lc rgb 'red'
set arrow from [lindex $band 1],-1 to [lindex $band 1],$i nohead dt 2 lc rgb 'red'
plot '$dat' using (\$2+\$3)/2:1:2:3:ytic(4) with xerrorbars lw 3 notitle"
        lappend figs lockrange.png "ILFD lock range per PVT point (Lab 2 rows)"
    }

    # 2. the 32/33 switching waveform and 3. the N = 519 sequence (Lab 5 grader output)
    lassign [sequences [dict get $b seq]] seqs seqidd
    set wave ""
    foreach w [lsort [glob -nocomplain [file join $lab5 seq tt_1.8V_27C_d* runs s7 wave.dat]]] { set wave $w }
    if {$wave ne "" && [dict exists $seqs 519 ngspice]} {
        # the first period of 33 after reset: third fck period (see the sequence)
        set fh [open $wave r]; set t [read $fh]; close $fh
        set rows [split [string trim $t] \n]
        # columns: time v(fck) time v(mx) time v(mc) time sel0 .. time sel7 time v(out)
        set ups {}; set prev 0
        foreach line $rows {
            set c [regexp -all -inline {\S+} $line]
            if {[llength $c] < 24} continue
            set fck [lindex $c 1]
            if {$prev < 0.9 && $fck >= 0.9} { lappend ups [lindex $c 0] }
            set prev $fck
        }
        if {[llength $ups] >= 3} {
            file mkdir $pdata
            set tin 0.5e-9
            set t0 [expr {[lindex $ups 1] - 4 * $tin}]
            set t1 [expr {[lindex $ups 2] + 6 * $tin}]
            set dat [file join $pdata switch33.dat]
            set fh [open $dat w]
            foreach line $rows {
                set c [regexp -all -inline {\S+} $line]
                if {[llength $c] < 24} continue
                set tt [lindex $c 0]
                if {$tt < $t0 || $tt > $t1} continue
                set ov [list [format %.4f [expr {($tt - $t0) / $tin}]]]
                foreach k {1 3 5} { lappend ov [lindex $c $k] }
                for {set k 0} {$k < 8} {incr k} { lappend ov [lindex $c [expr {7 + 2 * $k}]] }
                puts $fh [join $ov " "]
            }
            close $fh
            set pl "plot '$dat' u 1:(\$2+20) w l lw 2 t 'fck (prescaler out)', '' u 1:(\$3+18) w l t 'MX (mux, restored)', '' u 1:(\$4+16) w l t 'MC'"
            for {set k 0} {$k < 8} {incr k} { append pl ", '' u 1:(\$[expr {5 + $k}]+[expr {14 - 2 * $k}]) w l t 'SEL$k'" }
            gnuplot "set terminal pngcairo noenhanced size 1000,600
set output '[file join $plots switch33.png]'
set xlabel 'time (input periods from 4 Tin before the 2nd fck edge after reset)'
set ytics ()
set grid x
set key outside right
set title 'Transistor-level prescaler, N = 519 (S = 7), tt: a 33-cycle period (make-before-break phase step)'
$pl"
            lappend figs switch33.png "32/33 switching: the pointer adds the lagging phase (SELk+1) before it drops SELk (ngspice, tt)"
        }
    }
    if {[dict exists $seqs 519 ngspice] && [dict exists $seqs 519 verilog]} {
        file mkdir $pdata
        set dat [file join $pdata seq519.dat]
        set fh [open $dat w]
        set i 0
        set vp [dict get $seqs 519 verilog prescaler]
        foreach c [dict get $seqs 519 ngspice prescaler] { puts $fh "[incr i] $c [lindex $vp [expr {$i - 1}]]" }
        close $fh
        gnuplot "set terminal pngcairo noenhanced size 1000,400
set output '[file join $plots seq519.png]'
set xlabel 'prescaler period after reset'
set ylabel 'input cycles'
set yrange \[31.5:33.5\]
set ytics (32, 33)
set grid
set title 'N = 519: input cycles per prescaler period (ngspice bars, Verilog points)'
plot '$dat' u 1:2 w impulses lw 6 t 'ngspice', '' u 1:3 w p pt 7 ps 1 t 'Verilog model'"
        lappend figs seq519.png "N = 519 count sequence: ngspice and the Verilog model, period by period"
    }
    set out {}
    set reldir [::fileutil::relative $outdir $plots]
    foreach {png cap} $figs {
        lappend out [list [file join $reldir $png] [sha1_file [file join $plots $png]] $cap]
    }
    return $out
}

# ---------------------------------------------------------------- text
# The datasheet's text from a bundle; name/sha1: the inputs file it names.
proc dsheet::render {b inputs_name inputs_sha1} {
    variable here
    set meas [meas $b]
    set sources {}; set forms {}
    dict for {f r} [dict get $b rows] {
        set pv [dict get $r prov]
        dict lappend forms [form_of $pv] $f
        lappend sources "$f ([llength [dict get $r lines]] rows, sha1 [string range [dict get $r sha1] 0 11]; [prov_text $pv])"
    }
    if {[llength [dict get $b seq]]} {
        lappend sources "the Lab 5 grader's $::dsheet::seqname ([prov_text [dict get $b seqprov]])"
    }
    lassign [sequences [dict get $b seq]] seqs seqidd

    set L {}
    lappend L "# Divider datasheet (SKY130, N = 32P + S = 512..519)" ""
    lappend L "GENERATED by \`labs/lab5-handover/datasheet.tcl\` (\`make datasheet\`) from the rows the graders saved; do not edit."
    lappend L "Every figure below is read from these rows files, each measured by the benches in the form and at the commit it names:"
    lappend L "[expr {[llength $sources] ? [join $sources ", "] : "no saved rows yet (run make test)"}]."
    set fl {}
    foreach {form what} {short "short form: the benches as \`make test\` runs them on every landing, which fails when a figure here is no longer what the graders measure" \
                         full "full form: the benches as \`make\` runs them (more corners and points; CI does not measure them again)"} {
        if {[dict exists $forms $form]} { lappend fl "[join [dict get $forms $form] {, }]: $what" }
    }
    if {[dict exists $forms ?]} { lappend fl "[join [dict get $forms ?] {, }]: saved without a form; nothing checks them against the graders" }
    if {[llength $fl]} { lappend L "Forms: [join $fl {; }]." }
    lappend L "Generated from \`$inputs_name\` (sha1 $inputs_sha1), the copy of those rows and of the Lab 5 grader's sequences and LEF views kept beside this file: the check (\`dsheet::check\`, \`tests/test_datasheet.tcl\`) renders the text again from it and requires it equal." ""
    lappend L "## Specification table" ""
    lappend L "min / typ / max over the conditions measured (typ = tt, 1.8 V, 27 C; a mismatch Monte Carlo is never typ); where the block was measured RC-extracted under a condition, the figure there is the extracted block's (the schematic's under the same condition is listed among the conditions, not shown as a figure); a band checked at single input frequencies (\"checked at\") shows no edge from those points; margin = worst figure shown against the limit; a verdict is PASS only when every saved entry passed."
    lappend L ""
    lappend L "| [join $::dsheet::cols { | }] |"
    lappend L "|[string repeat ---| [llength $::dsheet::cols]]"
    set ntot 0; set nmeas 0
    foreach r [ivdl::spec::load] {
        incr ntot
        set id [dict get $r id]
        set q [string map {| /} [dict get $r quantity]]
        set lt [string map {| /} [ivdl::spec::limit_text $id]]
        set br [string map {| /} [dict get $r brief]]
        if {$id eq $::dsheet::self_row} {
            incr ntot -1
            lappend L "| `$id` | $q | - | - | - | $lt | $br | - | $::dsheet::self_verdict | this file, against the rows saved under build/results/ (not a figure of the design) |"
            continue
        }
        if {![dict exists $meas $id]} {
            lappend L "| `$id` | $q | - | - | - | $lt | $br | - | not yet measured | - |"
            continue
        }
        incr nmeas
        set s [summary $r [dict get $meas $id]]
        set v [expr {[dict get $s npass] == [dict get $s n] ? "PASS" : "FAIL"}]
        set cs [dict get $s conds]
        set ct [join [lrange $cs 0 2] "; "]
        if {[llength $cs] > 3} { append ct "; +[expr {[llength $cs] - 3}] more" }
        set ct [string map {| /} $ct]
        lappend L "| `$id` | $q | [dict get $s min] | [dict get $s typ] | [dict get $s max] | $lt | $br | [dict get $s margin] | $v | [dict get $s npass]/[dict get $s n] pass: $ct |"
    }
    lappend L "" "$nmeas of $ntot spec rows measured (and \`$::dsheet::self_row\`, the row of this file)."

    # current
    lappend L "" "## Supply current" ""
    lappend L "| what | measured (worst over corners) | limit | source |" "|---|---|---|---|"
    foreach id {ilfd_current prescaler_current} {
        if {[dict exists $meas $id]} {
            set s [summary [ivdl::spec::row $id] [dict get $meas $id]]
            lappend L "| `$id` | [dict get $s max] mA | [ivdl::spec::limit_text $id] | [dict get [ivdl::spec::row $id] lab] grader |"
        } else {
            lappend L "| `$id` | not yet measured | [ivdl::spec::limit_text $id] | [dict get [ivdl::spec::row $id] lab] grader |"
        }
    }
    dict for {n v} $seqidd {
        lassign $v i sd
        lappend L "| prescaler without ILFD + counters, N = $n, tt (Lab 5 sequence bench, mean from reset release) | [f $i] mA | - | lab5 grader |"
    }

    # area
    set lefs [dict get $b lef]
    lappend L "" "## Area (LEF views, \`build/lab5/lef/\`)" ""
    lappend L "| block | LEF SIZE (um) | area (mm2) | pins |" "|---|---|---|---|"
    dict for {blk d} [lab5::blocks] {
        set cell [dict get $d cell]
        if {[dict exists $lefs $cell]} {
            set p [dict get $lefs $cell]
            lassign [dict get $p size] w h
            lappend L "| $blk | $w x $h | [format %.6f [expr {$w * $h * 1e-6}]] | [llength [dict get $p pins]] |"
        } else {
            lappend L "| $blk | not yet available ([dict get $d lab] layout) | - | - |"
        }
    }

    # pins
    lappend L "" "## Pins (xschem symbols in \`labs/lab5-handover/reference/\`)" ""
    foreach blk {divider ilfd prescaler} {
        set sym [file join $here reference $blk.sym]
        if {[catch {lab5::sym_pins $sym} pins]} { lappend L "$blk: $pins" ""; continue }
        # the LEF the grader wrote from the signed-off layout, where there is one
        set info {}
        set cell [dict get [lab5::blocks] $blk cell]
        if {[dict exists $lefs $cell]} { set info [dict get $lefs $cell info] }
        lappend L "**$blk** ([llength $pins] pins, symbol order[expr {[dict size $info] ? "; LEF columns from build/lab5/lef/$cell.lef" : "; no LEF yet"}])" ""
        lappend L "| pin | direction | LEF DIRECTION / USE | LEF pin layers |" "|---|---|---|---|"
        foreach p $pins {
            set n [lindex $p 0]
            if {[dict exists $info $n]} {
                set x [dict get $info $n]
                lappend L "| $n | [lindex $p 1] | [dict get $x direction] / [dict get $x use] | [join [dict get $x layers] {, }] |"
            } else {
                lappend L "| $n | [lindex $p 1] | - | - |"
            }
        }
        lappend L ""
    }

    # sequences
    lappend L "## Count sequence (Verilog model vs ngspice, tt)" ""
    if {[dict size $seqs]} {
        foreach n [lsort -integer [dict keys $seqs]] {
            foreach w {verilog ngspice} {
                if {[dict exists $seqs $n $w]} {
                    lappend L "- N = $n, $w: prescaler periods \`[dict get $seqs $n $w prescaler]\`, output periods \`[dict get $seqs $n $w output]\`"
                }
            }
            if {[dict exists $seqidd $n]} {
                lassign [dict get $seqidd $n] i sd
                lappend L "- N = $n: ngspice max step Tin/$sd"
            }
        }
    } else { lappend L "not yet measured (Lab 5 grader)" }
    lappend L ""
    if {[llength [dict get $b plots]]} {
        lappend L "## Plots" ""
        foreach p [dict get $b plots] {
            lassign $p rel sha cap
            lappend L "!\[$cap\]($rel)" "" "*$cap*" ""
        }
    }
    if {![llength [lock_points $meas]]} { lappend L "Lock range per PVT point: no Lab 2 rows yet (plotted when \`ilfd_lock_range\` / \`ilfd_common_band\` are saved)." }
    return "[join $L \n]\n"
}

# Write the inputs file and the datasheet from a bundle; returns the text.
proc dsheet::write {b out} {
    set inputs [file rootname $out].rows
    set bt [bundle_text $b [file tail $out]]
    spit $inputs $bt
    set t [render $b [file tail $inputs] [sha1_text $bt]]
    spit $out $t
    return $t
}

# opts: dict out plots results lab5 inputs (as the command line's)
proc dsheet::generate {opts} {
    set out [file normalize [dict get $opts out]]
    set plots [expr {[dict get $opts plots] eq "" ? [file dirname $out] : [file normalize [dict get $opts plots]]}]
    file mkdir [file dirname $out] $plots
    if {[dict get $opts inputs] ne ""} {
        # render again from a saved inputs file: its plots are kept as they are
        set b [bundle_parse [slurp [dict get $opts inputs]]]
    } else {
        set lab5 [dict get $opts lab5]
        set b [collect [dict get $opts results] $lab5]
        # the hand-over datasheet holds one form's figures: the one CI re-measures
        if {[dict exists $opts form] && [dict get $opts form] ne ""} {
            set want [dict get $opts form]
            set other {}
            dict for {f r} [dict get $b rows] {
                set fo [form_of [dict get $r prov]]
                if {$fo ne $want} { lappend other "$f ([expr {$fo eq "?" ? "unrecorded" : $fo}])" }
            }
            if {[llength $other]} {
                error "[shown [dict get $opts results]]/ holds rows not of the $want form: [join $other {, }] (the hand-over datasheet takes the rows of one `make test`; -out elsewhere for another form)"
            }
            if {![dict size [dict get $b rows]]} { error "no rows saved in [shown [dict get $opts results]]/ (run make test first)" }
        }
        # gnuplot's data files are build products; only the PNGs sit beside the datasheet
        set pdata [expr {[dict exists $opts plotdata] && [dict get $opts plotdata] ne "" ?
                         [file normalize [dict get $opts plotdata]] : [file join [ivdl::top] build lab5 plotdata]}]
        dict set b plots [make_plots $b $lab5 $plots [file dirname $out] $pdata]
    }
    write $b $out
    set nmeas 0
    set meas [meas $b]
    foreach r [ivdl::spec::load] { if {[dict exists $meas [dict get $r id]]} { incr nmeas } }
    return "datasheet: $out ($nmeas of [llength [ivdl::spec::load]] rows measured, [llength [dict get $b plots]] plots; inputs [file rootname $out].rows)"
}

# ---------------------------------------------------------------- check
# Lines of a section ("## TITLE" up to the next "## ") of a text
proc dsheet::section {lines title} {
    set in 0; set out {}
    foreach l $lines {
        if {[string match "## *" $l]} { set in [expr {$l eq "## $title"}]; continue }
        if {$in} { lappend out $l }
    }
    return $out
}
# spec-table lines by row id
proc dsheet::table_rows {lines} {
    set d {}
    foreach l [section $lines "Specification table"] {
        if {[regexp {^\| `([A-Za-z0-9_]+)` \|} $l -> id]} { dict set d $id $l }
    }
    return $d
}
proc dsheet::cells {l} {
    lmap c [lrange [split $l |] 1 end-1] { string trim $c }
}

# Problems of a datasheet (empty list: it passes).
#   MD          the datasheet
#   -inputs F   its inputs file (default: the one its stamp names, beside it)
#   -results D  also against the rows saved in D (stale against the saved rows)
#   -lab5 D     with -results: also against the sequences and LEF views in D
# Rules:
#   1. every spec row of spec/spec.tcl has its line in the specification
#      table, with a verdict (PASS/FAIL) or "not yet measured"
#   2. the datasheet names its inputs file and that file's sha1; the file is
#      there, has that sha1, and each rows file copied in it has the digest
#      recorded for it
#   3. the text equals what datasheet.tcl renders from those inputs, byte for
#      byte (a row's line that differs is named, with the cells that differ)
#   4. every plot the inputs list is beside the datasheet with the sha1 recorded
#   5. with -results: its figures are the ones the graders saved there now
#      (dsheet::against: every row entry, both ways, the same verdict and
#      figure; with -lab5 the sequences and LEF views as well); -partial 1
#      skips the rows files not saved there yet (the Lab 5 grader, while the
#      other labs' tests still run)
proc dsheet::check {md args} {
    set o [dict merge {-inputs "" -results "" -lab5 "" -partial 0} $args]
    set bad {}
    if {![file isfile $md]} { return [list "no datasheet $md"] }
    set t [slurp $md]
    set lines [split $t \n]
    set tab [table_rows $lines]

    # 1. every spec row, with figures or "not yet measured"
    set vcol [lsearch $::dsheet::cols verdict]
    foreach r [ivdl::spec::load] {
        set id [dict get $r id]
        if {![dict exists $tab $id]} { lappend bad "row $id missing"; continue }
        set v [lindex [cells [dict get $tab $id]] $vcol]
        set allowed [expr {$id eq $::dsheet::self_row ? [list $::dsheet::self_verdict] : {PASS FAIL {not yet measured}}}]
        if {$v ni $allowed} { lappend bad "row $id: verdict column '$v' (not [join $allowed { or }])" }
    }

    # 2. the inputs it names
    set b ""
    if {![regexp -line {^Generated from `([^`]+)` \(sha1 ([0-9a-f]{40})\)} $t -> iname isha]} {
        lappend bad "no generation stamp naming its inputs file (not written by datasheet.tcl?)"
        set iname ""; set isha ""
    }
    set inputs [expr {[dict get $o -inputs] ne "" ? [dict get $o -inputs] : ($iname eq "" ? "" : [file join [file dirname $md] $iname])}]
    if {$inputs ne ""} {
        if {![file isfile $inputs]} {
            lappend bad "inputs file [file tail $inputs] missing"
        } else {
            set bt [slurp $inputs]
            if {$isha ne "" && [sha1_text $bt] ne $isha} {
                lappend bad "stale: [file tail $inputs] has sha1 [string range [sha1_text $bt] 0 11], the datasheet was generated from [string range $isha 0 11]"
            }
            if {[catch {bundle_parse $bt} b]} { lappend bad "[file tail $inputs]: $b"; set b "" }
        }
    }
    if {$b ne ""} {
        dict for {f r} [dict get $b rows] {
            if {[rows_digest [dict get $r lines]] ne [dict get $r sha1]} {
                lappend bad "[file tail $inputs]: the lines kept of $f are not the rows file of digest [string range [dict get $r sha1] 0 11] (edited)"
            }
        }
        # 3. the text as rendered from them
        set bad [concat $bad [compare $lines [render $b [file tail $inputs] [sha1_text $bt]] "its inputs file [file tail $inputs] gives"]]
        # 4. plots
        foreach p [dict get $b plots] {
            lassign $p rel sha
            set png [file join [file dirname $md] $rel]
            if {![file isfile $png]} { lappend bad "plot $rel not written" } elseif {[sha1_file $png] ne $sha} { lappend bad "plot $rel is not the one generated with the datasheet (sha1)" }
        }
    }

    # 5. against the rows the graders saved (and the Lab 5 outputs)
    if {[dict get $o -results] ne ""} {
        if {$b eq ""} {
            lappend bad "no inputs to hold against [shown [dict get $o -results]]/"
        } else {
            lassign [against $b [dict get $o -results] [dict get $o -lab5] [dict get $o -partial]] p
            set bad [concat $bad $p]
        }
    }
    set u {}
    foreach x $bad { if {$x ni $u} { lappend u $x } }
    return $u
}

# A bundle's figures against the rows saved in RESULTS now (and, LAB5 not
# empty, the Lab 5 sequences and LEF views there).  Rows files are matched by
# name; within a file every entry {id cond} both ways, with the same verdict
# and the same figure (numbers within ivdl::open::same_figure's tolerance, the
# last digits ngspice moves between machines, or the row's resolution where
# that is more; words exactly).  A file saved
# in another form of the benches cannot confirm the datasheet's.  PARTIAL:
# files (and Lab 5 outputs) not saved yet are skipped, not problems.
# Returns {problems compared skipped}: compared/skipped name the files.
proc dsheet::against {b results lab5 partial} {
    set bad {}; set compared {}; set skipped {}
    set res [shown $results]
    set now [collect_rows $results]
    set old [dict get $b rows]
    dict for {f r} $now {
        if {![dict exists $old $f]} { lappend bad "stale: $f is saved in $res/ but the datasheet has no figures from it" }
    }
    dict for {f r} $old {
        if {![dict exists $now $f]} {
            if {$partial} { lappend skipped "$f (not saved yet)" } else { lappend bad "stale: the datasheet's figures from $f are not confirmed: no $f saved in $res/" }
            continue
        }
        set fo [form_of [dict get $r prov]]
        set fn [form_of [dict get $now $f prov]]
        # a file saved without its form (before lib/rows.tcl wrote one) is compared figure by figure
        if {$fo ne $fn && "?" ni [list $fo $fn]} {
            if {$partial} { lappend skipped "$f ($fn form saved, the datasheet's is $fo)" } else {
                lappend bad "stale: $f in $res/ is the $fn form's, the datasheet's the $fo form's: not the same figures" }
            continue
        }
        lappend compared $f
        set eo [entries [dict get $r lines]]
        set en [entries [dict get $now $f lines]]
        dict for {k vs} $en {
            lassign $k id cond
            if {![dict exists $eo $k]} { lappend bad "row $id stale: $f now measures it at '$cond' ([show $vs]), the datasheet does not"; continue }
            set vo [dict get $eo $k]
            set same [expr {[llength $vo] == [llength $vs]}]
            foreach a $vo n $vs {
                if {!$same} break
                if {[lindex $a 0] ne [lindex $n 0] || ![ivdl::open::same_figure [lindex $a 1] [lindex $n 1] [ivdl::spec::resolution $id]]} { set same 0 }
            }
            if {!$same} { lappend bad "row $id stale: at '$cond' the datasheet gives [show $vo] where $f saved now gives [show $vs]" }
        }
        dict for {k vo} $eo {
            if {![dict exists $en $k]} { lappend bad "row [lindex $k 0] stale: the datasheet gives [show $vo] at '[lindex $k 1]', which $f no longer measures" }
        }
    }
    if {$lab5 ne ""} {
        set c [collect $results $lab5]
        foreach k {seq lef} what {"the Lab 5 sequences" "the LEF views"} {
            if {![llength [dict get $c $k]]} {
                if {$partial} { lappend skipped "$what (not written yet)" } else { lappend bad "stale: $what of the datasheet are not confirmed: none in [shown $lab5]/" }
                continue
            }
            # the sequences are measured in a form of the bench (max step): another form's cannot confirm them
            if {$k eq "seq"} {
                set fo [form_of [dict get $b seqprov]]
                set fn [form_of [dict get $c seqprov]]
                if {$fo ne $fn && "?" ni [list $fo $fn]} {
                    if {$partial} { lappend skipped "$what ($fn form written, the datasheet's are $fo)" } else {
                        lappend bad "stale: $what in [shown $lab5]/ are the $fn form's, the datasheet's the $fo form's: not the same figures" }
                    continue
                }
            }
            lappend compared $what
            if {$k eq "lef"} {
                set same [expr {[dict get $c lef] eq [dict get $b lef]}]
            } else {
                set same [expr {[llength [dict get $c seq]] == [llength [dict get $b seq]]}]
                foreach a [dict get $b seq] n [dict get $c seq] { if {$same && ![ivdl::open::same_figure $a $n]} { set same 0 } }
            }
            if {!$same} { lappend bad "stale: $what in the datasheet differ from those in [shown $lab5]/" }
        }
    }
    return [list $bad $compared $skipped]
}
# {id cond} -> list of {verdict measured}, in the order saved
proc dsheet::entries {lines} {
    set d {}
    foreach l $lines {
        set e [lindex $l 0]
        dict lappend d [list [dict get $e id] [dict get $e cond]] [list [dict get $e verdict] [dict get $e measured]]
    }
    return $d
}
proc dsheet::show {vs} { join [lmap v $vs { string range "[lindex $v 0] [lindex $v 1]" 0 60 }] ", " }

# Problems of text lines against the text expected: spec rows by name (the
# cells that differ), the other lines by content.
proc dsheet::compare {lines expected from} {
    set bad {}
    set elines [split $expected \n]
    if {$lines eq $elines} { return {} }
    set et [table_rows $elines]
    set at [table_rows $lines]
    dict for {id al} $at {
        if {![dict exists $et $id]} { lappend bad "row $id is in the datasheet, not in what $from (not a spec row?)" }
    }
    dict for {id el} $et {
        if {![dict exists $at $id]} { lappend bad "row $id missing"; continue }
        set al [dict get $at $id]
        if {$al eq $el} continue
        set ac [cells $al]; set ec [cells $el]
        set diffs {}
        foreach col $::dsheet::cols a $ac e $ec {
            if {$a ne $e} { lappend diffs "$col '$a' where $from '$e'" }
        }
        lappend bad "row $id stale: [join $diffs {, }]"
    }
    # other lines: what is there and not generated, what is generated and not there
    set skip [concat [dict values $et] [dict values $at]]
    set cnt {}
    foreach l $elines { if {$l ni $skip} { dict incr cnt $l } }
    set extra {}
    foreach l $lines {
        if {$l in $skip} continue
        if {[dict exists $cnt $l] && [dict get $cnt $l] > 0} { dict incr cnt $l -1 } else { lappend extra $l }
    }
    set missing [lmap {l n} $cnt { if {$n <= 0} continue; set l }]
    set more [expr {[llength $extra] + [llength $missing] > 4 ? " (and more)" : ""}]
    foreach l [lrange $extra 0 1] { lappend bad "line '[string range $l 0 120]' is not in what $from" }
    foreach l [lrange $missing 0 1] { lappend bad "line missing that $from: '[string range $l 0 120]'$more" }
    if {![llength $bad]} { lappend bad "text differs from what $from (line order or white space)" }
    return $bad
}

# The Lab 5 grader's handover_datasheet row: {verdict cond note}.
# The datasheet judged is the one handed in (SUB/datasheet.md, with the
# inputs file it names: the Lab 5 reference hands in the project's) when the
# submission has one, else the one datasheet.tcl generates now into
# WORK/datasheet from RESULTS and LAB5.  It must pass dsheet::check against its
# inputs and against the rows saved in RESULTS now (partial: a lab whose rows
# are not saved yet is named in the note, not judged).  With no rows saved
# there is nothing to hold a datasheet against: not measured.
proc dsheet::row_cond {sub results} {
    expr {[file isfile [file join $sub datasheet.md]] ? "datasheet.md handed in, vs [shown $results]/*.rows" : "generated from [shown $results]/*.rows"}
}
proc dsheet::grade {sub work results lab5} {
    variable here
    set given [file join $sub datasheet.md]
    set cond [row_cond $sub $results]
    if {![llength [glob -nocomplain -directory $results *.rows]]} {
        return [list unmeasured $cond "no rows saved under [shown $results]/ to hold a datasheet against"]
    }
    set dir [file join $work datasheet]
    file delete -force $dir
    file mkdir $dir
    set gen [file join $dir datasheet.md]
    # the generator as `make` runs it (a separate process: its failure is the row's)
    if {[catch {exec [info nameofexecutable] [file join $here datasheet.tcl] -out $gen -plots $dir \
                    -results $results -lab5 $lab5 -plotdata [file join $work datasheet_plotdata] 2>@1} out]} {
        return [list unmeasured $cond "datasheet.tcl failed: [string range $out end-300 end]"]
    }
    set md [expr {[file isfile $given] ? $given : $gen}]
    # its own consistency (rules 1-4), then its figures against the saved rows
    set bad [check $md]
    set skipped {}; set compared {}
    if {![catch {bundle_parse [slurp [file join [file dirname $md] datasheet.rows]]} b]} {
        lassign [against $b $results $lab5 1] p compared skipped
        set bad [concat $bad $p]
    }
    if {[llength $bad]} {
        set more [expr {[llength $bad] > 4 ? " (+[expr {[llength $bad] - 4}] more)" : ""}]
        return [list mismatch $cond "[join [lrange $bad 0 3] {; }]$more"]
    }
    set t [slurp $md]
    set nmeas [regexp -all -line {^\| `[a-z0-9_]+` \|[^\n]*\| (PASS|FAIL) \|} $t]
    set sk [expr {[llength $skipped] ? "; not judged: [join $skipped {, }]" : ""}]
    return [list match $cond "[llength [ivdl::spec::load]] spec rows, $nmeas measured; its figures are the saved ones of [join $compared {, }]$sk"]
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opts [list [list out.arg [file join $dsheet::here reference datasheet.md] "datasheet file (its inputs file: same name, .rows)"] \
                  [list form.arg "" "refuse rows files not measured in this form (short or full)"] \
                  [list plots.arg "" "folder of the PNG plots (default: beside the datasheet)"] \
                  [list results.arg [file join [ivdl::top] build results] "folder of saved *.rows"] \
                  [list lab5.arg [file join [ivdl::top] build lab5] "the Lab 5 grader's outputs (sequences, lef/, seq/)"] \
                  [list inputs.arg "" "render from this saved inputs file instead (plots kept)"] \
                  [list plotdata.arg "" "folder of gnuplot's data files (default build/lab5/plotdata)"]]
    if {[catch {array set o [cmdline::getoptions argv $opts "datasheet.tcl ?options?"]} msg]} {
        puts stderr $msg; exit 2
    }
    if {$o(form) ni {"" short full}} { puts stderr "datasheet.tcl: -form takes short or full, not '$o(form)'"; exit 2 }
    if {[catch {dsheet::generate [array get o]} msg]} { puts stderr "datasheet.tcl: $msg"; exit 2 }
    puts $msg
}
