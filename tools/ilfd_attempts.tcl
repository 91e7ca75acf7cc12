#!/usr/bin/env tclsh
# ilfd_attempts.tcl -- the re-centring attempts of the ILFD, side by side, from their saved
# study reports (issue 34).  Every figure of labs/lab2-ilfd/layout/NOTES-recentre.md is read
# here from a report that tools/ilfd_sizing_study.tcl -swept 1 printed; nothing is typed in.
#
#   tclsh tools/ilfd_attempts.tcl ?-md FILE?
#
# Reads labs/lab2-ilfd/layout/recentre/ATTEMPT.txt (the study's stdout: one `swept` line per
# PVT point and the common band) for the attempts listed in ATTEMPTS below, prints the table,
# and with -md writes the note from NOTES-recentre.md.in (@TABLE@, @VERDICTS@ and @FIG:...@
# placeholders: @FIG:REPORT:POINT:lo|hi|idd@ a point's band edge or current, @TT:ATTEMPT@ and
# @COMMON:ATTEMPT@ the row figures, @LOAD:REPORT@ the extra load per tap of a check,
# @WLOAD:ATTEMPT@ the load width Lab 1's hand_sizing.tcl derives at that attempt's bias).  A test
# regenerates the note and compares it with the committed copy.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl
package require cmdline
if {[catch {cmdline::getoptions argv {{md.arg "" "write the note to FILE"}} \
        "usage: tclsh tools/ilfd_attempts.tcl ?-md FILE?"} o]} { puts stderr $o; exit 2 }
set dir [file join [ivdl::top] labs lab2-ilfd layout]
set rdir [file join $dir recentre]
# the attempts in the order they were made: the constant-gm bias (the reference before issue 49)
# first, the last (servo-vsd026-slow) the reference since
set ATTEMPTS {constgm servo-vsd033 servo-vsd026 servo-vsd026-slow}
set REFERENCE servo-vsd026-slow
# single-point checks of attempts under another load (tt, + the assembled divider's top wiring
# per tap as a grounded proxy: ilfd_sizing_study.tcl -tapc), quoted in the prose only
set CHECKS {servo-vsd026-tapc servo-vsd026-slow-tapc}
# the bias each attempt simulated (bias_op.txt: tools/ilfd_bias_op.tcl on these files)
proc bias_of {a} {
    expr {$a eq $::REFERENCE ? "labs/lab2-ilfd/reference/ilfd_bias.spice" : "labs/lab2-ilfd/layout/recentre/$a.bias.spice"}
}

# one report -> dict: points {tag {lo hi lock idd}} common {lo hi}
proc read_report {f} {
    set fh [open $f r]; set t [read $fh]; close $fh
    set pts {}; set common {}; set tapc 0
    foreach line [split $t \n] {
        regexp {^study \S+: extra tap load ([\d.]+) fF per ILFD pin} $line -> tapc
        if {[regexp {^swept (\S+)\s+band ([\d.]+)-([\d.]+) GHz\s+at 2.0 GHz lock (\d) ph ([\d.]+) % idd ([\d.]+) mA} $line -> tag lo hi lk ph idd]} {
            dict set pts $tag [dict create lo $lo hi $hi lock $lk ph $ph idd $idd]
        } elseif {[regexp {^common band over (\d+) points, swept: ([\d.]+)-([\d.]+) GHz} $line -> n lo hi]} {
            set common [list $lo $hi]
        }
    }
    if {![dict size $pts] || ![llength $common]} { error "$f: no swept study report (tools/ilfd_sizing_study.tcl -swept 1)" }
    dict create points $pts common $common tapc $tapc
}

# bias_op.txt -> bias file -> {min max} of the load conductance relative to tt over the 16 PVT points
proc read_biasop {f} {
    set fh [open $f r]; set t [read $fh]; close $fh
    set g {}; set b ""
    foreach line [split $t \n] {
        if {[regexp {^bias (\S+)} $line -> b]} { dict set g $b {} ; continue }
        if {$b ne "" && [regexp {^\s+(ss|ff|sf|fs)\s+[\d.]+\s+(-?\d+)\s+[\d.]+\s+[\d.]+\s+[\d.]+\s+([\d.]+)} $line -> c t rel]} {
            if {$t != 27} { dict lappend g $b $rel }
        }
    }
    dict map {b l} $g { list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] }
}
set G [read_biasop [file join $rdir bias_op.txt]]
foreach a $ATTEMPTS {
    if {![dict exists $G [bias_of $a]] || [llength [dict get $G [bias_of $a]]] != 2} { puts stderr "bias_op.txt has no 16 points of [bias_of $a]"; exit 2 }
}
set R {}
foreach a [concat $ATTEMPTS $CHECKS] {
    set f [file join $rdir $a.txt]
    if {![file readable $f]} { puts stderr "no report $f"; exit 2 }
    dict set R $a [read_report $f]
}
# Lab 1's hand sizing at each attempt's bias, k_ls calibrated on the attempt's tt band: the load
# width it derives (the drawn leaf's is sizes.tcl's) -- is the attempt a fixed point of the sizing?
set hs [file join [ivdl::top] labs lab1-delaycell reference hand_sizing.tcl]
set SZ {}
foreach a $ATTEMPTS {
    set w [ivdl::build study hand_sizing $a]
    if {[catch {exec [info nameofexecutable] $hs $w [file join $w sizes.tcl] -bias [file join [ivdl::top] [bias_of $a]] \
                    -report [file join $rdir $a.txt] 2>@1} log]} { puts stderr "hand_sizing.tcl at $a:\n$log"; exit 1 }
    if {![regexp -line {^CALIBRATE k_ls: .* W ([\d.]+) R_ohm .* k_ls ([\d.]+)$} $log -> wd kls]
        || ![regexp -line {^DERIVE r_load_ohm .* -> W_load ([\d.]+) } $log -> wl]} { puts stderr "hand_sizing.tcl at $a: no k_ls or W_load:\n$log"; exit 1 }
    dict set SZ $a [dict create drawn $wd k_ls $kls w_load $wl]
}
lassign [ivdl::spec::limit ilfd_lock_range] tlo thi
lassign [ivdl::spec::limit ilfd_common_band] clo chi
set imax [ivdl::spec::limit ilfd_current]
set ttag tt_1.8V_27C

# the verdicts of each attempt against the two rows and the current row
proc verdicts {a} {
    global R ttag tlo thi clo chi imax
    set r [dict get $R $a]
    set tt [dict get $r points $ttag]
    set tpass [expr {[dict get $tt lo] <= $tlo && [dict get $tt hi] >= $thi}]
    # the common band over the 16 PVT points (tt not among them)
    set lo 0; set hi 1e9; set wlo ""; set whi ""; set imx 0; set iw ""
    dict for {t p} [dict get $r points] {
        if {[dict get $p idd] > $imx} { set imx [dict get $p idd]; set iw $t }
        if {$t eq $ttag} continue
        if {[dict get $p lo] > $lo} { set lo [dict get $p lo]; set wlo $t }
        if {[dict get $p hi] < $hi} { set hi [dict get $p hi]; set whi $t }
    }
    set cpass [expr {$lo <= $clo && $hi >= $chi}]
    dict create tt [list [dict get $tt lo] [dict get $tt hi]] tt_pass $tpass \
        common [list $lo $hi] common_pass $cpass wlo $wlo whi $whi idd $imx iw $iw idd_pass [expr {$imx <= $imax}]
}

set rows {}
set pts [dict keys [dict get $R [lindex $ATTEMPTS 0] points]]
lappend rows "| point | [join $ATTEMPTS { | }] |"
lappend rows "|---|[string repeat ---| [llength $ATTEMPTS]]"
foreach t $pts {
    set c {}
    foreach a $ATTEMPTS {
        set p [dict get $R $a points $t]
        lappend c [format "%.3f-%.3f" [dict get $p lo] [dict get $p hi]]
    }
    lappend rows "| $t | [join $c { | }] |"
}
set v {}
foreach a $ATTEMPTS { dict set v $a [verdicts $a] }
proc cells {key fmt} {
    global ATTEMPTS v
    join [lmap a $ATTEMPTS { format $fmt {*}[dict get $v $a $key] }] { | }
}
lappend rows "| **tt band (row: $tlo-$thi GHz)** | [cells tt %.3f-%.3f] |"
lappend rows "| **common band of the 16 PVT points (row: $clo-$chi GHz)** | [cells common %.3f-%.3f] |"
# the spread against the row, whatever the centre: scaling every band by 1/s fits 1.8-2.2 GHz
# only for maxlo/1.8 <= s <= minhi/2.2 (an empty interval: no re-centring alone can do it)
lappend rows "| bands scaled by 1/s fit the common row for s in (empty: no re-centring alone fits) | [join [lmap a $ATTEMPTS {
    lassign [dict get $v $a common] lo hi
    set s0 [expr {$lo / $clo}]; set s1 [expr {$hi / $chi}]
    format "%.3f-%.3f%s" $s0 $s1 [expr {$s0 > $s1 ? " (empty)" : ""}] }] { | }] |"
lappend rows "| highest low edge | [join [lmap a $ATTEMPTS {dict get $v $a wlo}] { | }] |"
lappend rows "| lowest high edge | [join [lmap a $ATTEMPTS {dict get $v $a whi}] { | }] |"
lappend rows "| load conductance at Vsd 0.35 V over the 16 points, /tt (bias_op.txt) | [join [lmap a $ATTEMPTS {format %.3f-%.3f {*}[dict get $G [bias_of $a]]}] { | }] |"
lappend rows "| Lab 1 hand sizing at this bias: k_ls from the tt band | [join [lmap a $ATTEMPTS {dict get $SZ $a k_ls}] { | }] |"
lappend rows "| ... the load width it derives, µm (drawn: [dict get $SZ [lindex $ATTEMPTS 0] drawn]) | [join [lmap a $ATTEMPTS {dict get $SZ $a w_load}] { | }] |"
lappend rows "| worst current at 2.0 GHz, mA (row: $imax) | [join [lmap a $ATTEMPTS {format "%.3f (%s)" [dict get $v $a idd] [dict get $v $a iw]}] { | }] |"
set table [join $rows \n]
set verd {}
foreach a $ATTEMPTS {
    set x [dict get $v $a]
    lappend verd [format "- **%s**: ilfd_lock_range %s (%.3f-%.3f GHz), ilfd_common_band %s (%.3f-%.3f GHz), ilfd_current %s (%.3f mA)" $a \
        [expr {[dict get $x tt_pass] ? "PASS" : "FAIL"}] {*}[dict get $x tt] \
        [expr {[dict get $x common_pass] ? "PASS" : "FAIL"}] {*}[dict get $x common] \
        [expr {[dict get $x idd_pass] ? "PASS" : "FAIL"}] [dict get $x idd]]
}
set verd [join $verd \n]
puts $table
puts ""
puts $verd

if {[dict get $o md] ne ""} {
    set fh [open [file join $dir NOTES-recentre.md.in] r]; set tpl [read $fh]; close $fh
    # @FIG:ATTEMPT:POINT:lo|hi@ and @COMMON:ATTEMPT@, @TT:ATTEMPT@ in the prose
    set out [string map [list @TABLE@ $table @VERDICTS@ $verd] $tpl]
    foreach {m a t k} [regexp -all -inline {@FIG:([^:@]+):([^:@]+):(lo|hi|idd)@} $out] {
        if {![dict exists $R $a points $t]} { puts stderr "$m: no such attempt or point"; exit 2 }
        set out [string map [list $m [dict get $R $a points $t $k]] $out]
    }
    foreach {m k a} [regexp -all -inline {@(COMMON|TT):([^@]+)@} $out] {
        if {![dict exists $v $a]} { puts stderr "$m: no such attempt"; exit 2 }
        set out [string map [list $m [format %.3f-%.3f {*}[dict get $v $a [string tolower $k]]]] $out]
    }
    foreach {m a} [regexp -all -inline {@WLOAD:([^@]+)@} $out] {
        if {![dict exists $SZ $a]} { puts stderr "$m: no such attempt"; exit 2 }
        set out [string map [list $m [dict get $SZ $a w_load]] $out]
    }
    foreach {m a} [regexp -all -inline {@LOAD:([^@]+)@} $out] {
        if {![dict exists $R $a]} { puts stderr "$m: no such report"; exit 2 }
        set out [string map [list $m [dict get $R $a tapc]] $out]
    }
    if {[regexp {@[A-Z]+[:@]} $out m]} { puts stderr "unfilled placeholder $m"; exit 2 }
    set fh [open [dict get $o md] w]; puts -nonewline $fh $out; close $fh
}
