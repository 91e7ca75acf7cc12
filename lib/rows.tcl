# PASS/FAIL rows.  One line per check:
#   PASS|FAIL  row-id  measured  limit  (brief: figure)  conditions
# A grader calls `row` (or `unmeasured`) per check and `finish` at the end,
# which prints the summary line, saves the measured figures for the spec
# table printer, and returns the exit code (1 on any FAIL).
namespace eval ivdl::rows {
    variable log {}
}

proc ivdl::rows::reset {} { variable log; set log {} }

proc ivdl::rows::_fmt {v} {
    # a measured value the judge FAILs (NaN, not a list) prints as it came
    if {[string is double -strict $v] && ![string is integer -strict $v]} {
        if {[catch {format %.4g $v} s]} { return $v }
        return $s
    }
    if {![string is list $v]} { return $v }
    if {[llength $v] > 1} {
        set o {}
        foreach x $v { lappend o [_fmt $x] }
        return [join $o -]
    }
    return $v
}

proc ivdl::rows::_print {verdict id measured cond} {
    set r [ivdl::spec::row $id]
    set line [format "%-4s  %-20s %-18s %-22s (brief: %s)  %s" $verdict $id $measured \
                  [ivdl::spec::limit_text $id] [dict get $r brief] $cond]
    puts $line
}

# Judge and print one row.  measured is a number / list / verdict word.
proc ivdl::rows::row {id measured {cond ""} {note ""}} {
    variable log
    set v [ivdl::spec::judge $id $measured]
    set shown [_fmt $measured]
    if {$note ne ""} { append shown " ($note)" }
    _print $v $id $shown $cond
    lappend log [dict create id $id verdict $v measured $measured cond $cond note $note]
    return $v
}

# A check that could not be measured: always FAIL, with the reason.
proc ivdl::rows::unmeasured {id reason {cond ""}} {
    variable log
    # keep the reason on one line so it stays readable in a table
    set reason [string map {\n " "} [string range $reason 0 200]]
    _print FAIL $id "(not measured: $reason)" $cond
    lappend log [dict create id $id verdict FAIL measured "" cond $cond reason $reason]
    return FAIL
}

# Print the summary, save the figures (when save is a file name), return exit code.
proc ivdl::rows::finish {title {save ""}} {
    variable log
    set p 0; set f 0
    foreach e $log { if {[dict get $e verdict] eq "PASS"} { incr p } else { incr f } }
    puts "$title: $p rows PASS, $f rows FAIL"
    if {$save ne ""} {
        file mkdir [file dirname $save]
        # written whole, then renamed: a reader of build/results (the Lab 5
        # grader, the datasheet check) never sees half a file
        set fh [open $save.tmp w]; fconfigure $fh -encoding utf-8
        puts $fh [provenance]
        foreach e $log { puts $fh [list $e] }
        close $fh
        file rename -force $save.tmp $save
    }
    return [expr {($f > 0 || $p == 0) ? 1 : 0}]
}

# The first line of a saved rows file: which form of the benches measured the
# rows and at which commit, so that a figure copied elsewhere (the hand-over
# datasheet) names where it came from.
#   # ivdl-rows form short|full commit SHA12[+changes] date YYYY-MM-DD
proc ivdl::rows::provenance {} {
    set commit unknown
    if {![catch {exec git -C [ivdl::top] rev-parse --short=12 HEAD 2>/dev/null} c]} {
        set commit [string trim $c]
        if {![catch {exec git -C [ivdl::top] status --porcelain --untracked-files=no 2>/dev/null} st] && [string trim $st] ne ""} {
            append commit +changes
        }
    }
    return "# ivdl-rows [list form [ivdl::form] commit $commit date [clock format [clock seconds] -gmt 1 -format %Y-%m-%d]]"
}
# The provenance dict of a rows file's text (form commit date), empty when it has none.
proc ivdl::rows::provenance_of {text} {
    foreach line [split $text \n] {
        if {[regexp {^# ivdl-rows (.*)$} $line -> d] && ![catch {dict size $d}]} { return $d }
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} break
    }
    return {}
}

# The rows saved by `finish` in FILES (missing files are skipped; comment
# lines, the provenance among them, are not rows), one list.
proc ivdl::rows::read_saved {files} {
    set rows {}
    foreach f $files {
        if {![file exists $f]} continue
        set fh [open $f r]; fconfigure $fh -encoding utf-8
        foreach line [split [read $fh] \n] {
            if {[string trim $line] ne "" && [string index $line 0] ne "#"} { lappend rows [lindex $line 0] }
        }
        close $fh
    }
    return $rows
}

# The whole spec table with measured figures from saved grader results.
# Rows with no saved figure print "not yet measured" and are never PASS.
proc ivdl::rows::table {resultfiles} {
    set meas {}
    foreach e [read_saved $resultfiles] { dict lappend meas [dict get $e id] $e }
    puts [format "%-6s %-20s %-26s %-30s %s" verdict row limit measured "brief figure"]
    foreach r [ivdl::spec::load] {
        set id [dict get $r id]
        if {![dict exists $meas $id]} {
            set verdict "-"; set shown "not yet measured"
        } else {
            set es [dict get $meas $id]
            set verdict PASS; set parts {}
            foreach e $es {
                if {[dict get $e verdict] ne "PASS"} { set verdict FAIL }
                lappend parts "[_fmt [dict get $e measured]]@[dict get $e cond]"
            }
            set shown [join $parts "; "]
        }
        puts [format "%-6s %-20s %-26s %-30s %s" $verdict $id [ivdl::spec::limit_text $id] $shown [dict get $r brief]]
        set rev [dict get $r revised]
        if {[dict size $rev]} {
            puts [format "%-6s %-20s revised from %s: %s" "" "" [dict get $r limit] [dict get $rev reason]]
        }
    }
}

# The worst of several measured points, the one value a row judges: SENSE min (the
# least: a pulse width, a margin, a slack) or max (the greatest: a current, an error);
# POINTS a list of {value tag ...}.  Returns the point with the least / greatest value
# (the first of equal ones).  Every grader takes its worst over points here, so that
# one test on unequal inputs in both orders (tests/test_lib.tcl) holds them all.
proc ivdl::rows::worst {sense points} {
    if {$sense ni {min max}} { error "worst: sense is min or max, not '$sense'" }
    if {![llength $points]} { error "worst: no points" }
    foreach p $points {
        if {![string is double -strict [lindex $p 0]]} { error "worst: '[lindex $p 0]' is not a number" }
    }
    set w [lindex $points 0]
    foreach p [lrange $points 1 end] {
        set v [lindex $p 0]; set b [lindex $w 0]
        if {$sense eq "min" ? $v < $b : $v > $b} { set w $p }
    }
    return $w
}

# Like `row`, but the conditions narrow the spec row's set to `expected`
# (e.g. the ratio row allows {32 33}; with MC=1 every period must be 33).
# PASS only when the spec row passes and every measured value is expected.
proc ivdl::rows::row_expect {id measured expected {cond ""} {note ""}} {
    variable log
    set v [ivdl::spec::judge $id $measured]
    # (the judge FAILs a measured value that is not a list before it is narrowed)
    if {$v eq "PASS"} { foreach m $measured { if {$m ni $expected} { set v FAIL } } }
    set shown [_fmt $measured]
    if {$note ne ""} { append shown " ($note)" }
    _print $v $id $shown $cond
    lappend log [dict create id $id verdict $v measured $measured cond $cond note $note]
    return $v
}

# Like `row` for a band row checked only at a few points: the conditions check
# the spec band only over SPAN {lo hi} (the checked points' span inside it), so
# a short form that checks one point PASSes when the DUT holds that point.  The
# conditions must say so (e.g. "checked at 2.2 GHz").  SPAN outside the spec's
# band is an error (it would loosen the row).
proc ivdl::rows::row_within {id measured span {cond ""} {note ""}} {
    variable log
    set r [ivdl::spec::row $id]
    set l [ivdl::spec::limit $id]
    if {[dict get $r kind] ne "band" || [llength $span] != 2 ||
        [lindex $span 0] < [lindex $l 0] || [lindex $span 1] > [lindex $l 1] || [lindex $span 0] > [lindex $span 1]} {
        error "row_within $id: span {$span} is not inside the row's band {$l}"
    }
    set v [ivdl::spec::judge_limit band $span $measured]
    set shown [_fmt $measured]
    append shown " (judged over [_fmt $span] [dict get $r unit][expr {$note ne "" ? "; $note" : ""}])"
    _print $v $id $shown $cond
    lappend log [dict create id $id verdict $v measured $measured cond $cond note $note]
    return $v
}
