#!/usr/bin/env tclsh
# Generate the divider's datasheet from what the graders measured.
#   tclsh labs/lab5-handover/datasheet.tcl ?-out FILE? ?-plots DIR? ?-results DIR?
# Defaults: -out labs/lab5-handover/datasheet.md, -plots labs/lab5-handover
# (PNG files beside the datasheet), -results build/results.
# Inputs, all measured, none typed:
#   build/results/*.rows   rows saved by the graders (`make` runs them)
#   spec/spec.tcl          limits and the brief's figures
#   build/lab5/lef/*.lef   sizes of the LEF views (Lab 5 grader)
#   build/lab5/sequence_*.txt, build/lab5/seq/*/runs/s7/wave.dat
#                          count sequences and the N = 519 transient (Lab 5 grader)
#   labs/lab5-handover/reference/*.sym   pin tables
# A row nobody measured says "not yet measured"; it is never shown as met.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
package require cmdline
package require fileutil
source [file join $here handover.tcl]

set opts [list [list out.arg [file join $here datasheet.md] "datasheet file"] \
              [list plots.arg "" "folder of the PNG plots (default: beside the datasheet)"] \
              [list results.arg [file join [ivdl::top] build results] "folder of saved *.rows"]]
if {[catch {array set o [cmdline::getoptions argv $opts "datasheet.tcl ?options?"]} msg]} {
    puts stderr $msg; exit 2
}
set out [file normalize $o(out)]
set plots [expr {$o(plots) eq "" ? [file dirname $out] : [file normalize $o(plots)]}]
file mkdir [file dirname $out] $plots
# gnuplot's data files are build products; only the PNGs sit beside the datasheet
set pdata [ivdl::build lab5 plotdata]

# ---------------------------------------------------------------- rows
set meas {}
set sources {}
foreach rf [lsort [glob -nocomplain -directory $o(results) *.rows]] {
    set fh [open $rf r]; fconfigure $fh -encoding utf-8
    foreach line [split [read $fh] \n] {
        if {[string trim $line] eq ""} continue
        set e [lindex $line 0]
        dict lappend meas [dict get $e id] $e
    }
    close $fh
    lappend sources "[file tail $rf] ([clock format [file mtime $rf] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)"
}

proc num {x} { expr {[string is double -strict $x]} }
proc f {x} {
    if {![num $x]} { return $x }
    if {$x == round($x) && abs($x) < 1e6} { return [expr {int(round($x))}] }
    return [format %.4g $x]
}
proc is_typ {cond} { regexp {\mtt[_ ]|\mtt$|typical|tt_1\.8V_27C} $cond }

# Summary of one spec row over its saved entries: dict min typ max margin n npass conds
proc summary {r es} {
    set kind [dict get $r kind]
    set lim [ivdl::spec::limit [dict get $r id]]
    set vals {}; set typ ""; set conds {}; set npass 0
    foreach e $es {
        if {[dict get $e verdict] eq "PASS"} { incr npass }
        set c [dict get $e cond]
        if {$c ni $conds} { lappend conds $c }
        set m [dict get $e measured]
        # an unmeasured entry (FAIL with a reason) has no figure: counted, not shown
        if {$m eq ""} continue
        if {$kind eq "band"} {
            if {[llength $m] == 2 && [num [lindex $m 0]] && [num [lindex $m 1]]} {
                lappend vals $m
                if {$typ eq "" && [is_typ $c]} { set typ $m }
            }
        } elseif {$kind in {min max range zero}} {
            if {[num $m]} { lappend vals $m; if {$typ eq "" && [is_typ $c]} { set typ $m } }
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

# ---------------------------------------------------------------- plots
proc gnuplot {script} {
    # noenhanced: corner names carry underscores, not subscripts
    if {[catch {exec gnuplot << "set termoption noenhanced\n$script" 2>@1} msg]} { error "gnuplot: $msg" }
}
set figs {}

# 1. lock range per PVT point (Lab 2 rows: ilfd_lock_range / ilfd_common_band)
set lock {}
foreach id {ilfd_lock_range ilfd_common_band} {
    if {![dict exists $meas $id]} continue
    foreach e [dict get $meas $id] {
        set m [dict get $e measured]
        if {[llength $m] == 2 && [num [lindex $m 0]] && [num [lindex $m 1]]} { lappend lock [list [dict get $e cond] {*}$m] }
    }
}
if {[llength $lock]} {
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
set wave ""
foreach w [lsort [glob -nocomplain [file join [ivdl::top] build lab5 seq tt_1.8V_27C_d* runs s7 wave.dat]]] { set wave $w }
set seqf [file join [ivdl::top] build lab5 sequence_tt_1.8V_27C.txt]
set seqs {}
set seqidd {}
if {[file exists $seqf]} {
    set fh [open $seqf r]
    foreach line [split [read $fh] \n] {
        if {[regexp {^N=(\d+) ngspice idd (\S+) seconds (\S+) stepdiv (\S+)} $line -> n i sec sd]} {
            dict set seqidd $n [list $i $sec $sd]
        }
        if {[regexp {^N=(\d+) (verilog|ngspice) prescaler \{([^\}]*)\} output \{([^\}]*)\}} $line -> n w p op]} {
            dict set seqs $n $w [dict create prescaler $p output $op]
        }
    }
    close $fh
}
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
if {[dict exists $seqs 519 ngspice]} {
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

# ---------------------------------------------------------------- text
set L {}
lappend L "# Divider datasheet (SKY130, N = 32P + S = 512..519)" ""
lappend L "GENERATED by \`labs/lab5-handover/datasheet.tcl\` (\`make\` runs it after the graders); do not edit."
lappend L "Every figure below is read from the rows the graders saved:"
lappend L "[expr {[llength $sources] ? [join $sources ", "] : "no saved rows yet (run make)"}]." ""
lappend L "## Specification table" ""
lappend L "min / typ / max over the corners measured (typ = tt, 1.8 V, 27 C); margin = worst measured against the limit; a verdict is PASS only when every saved entry passed."
lappend L ""
lappend L "| row | quantity | min | typ | max | limit | brief | margin | verdict | conditions measured |"
lappend L "|---|---|---|---|---|---|---|---|---|---|"
set ntot 0; set nmeas 0
foreach r [ivdl::spec::load] {
    incr ntot
    set id [dict get $r id]
    set q [string map {| /} [dict get $r quantity]]
    set lt [string map {| /} [ivdl::spec::limit_text $id]]
    set br [string map {| /} [dict get $r brief]]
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
lappend L "" "$nmeas of $ntot spec rows measured."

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
    lassign $v i sec sd
    lappend L "| prescaler without ILFD + counters, N = $n, tt (Lab 5 sequence bench, mean from reset release) | [f $i] mA | - | lab5 grader |"
}

# area
lappend L "" "## Area (LEF views, \`build/lab5/lef/\`)" ""
lappend L "| block | LEF SIZE (um) | area (mm2) | pins |" "|---|---|---|---|"
dict for {b d} [lab5::blocks] {
    set lef [file join [ivdl::top] build lab5 lef [dict get $d cell].lef]
    if {[file exists $lef] && ![catch {lab5::lef_parse $lef [dict get $d cell]} p]} {
        lassign [dict get $p size] w h
        lappend L "| $b | $w x $h | [format %.6f [expr {$w * $h * 1e-6}]] | [llength [dict get $p pins]] |"
    } else {
        lappend L "| $b | not yet available ([dict get $d lab] layout) | - | - |"
    }
}

# pins
lappend L "" "## Pins (xschem symbols in \`labs/lab5-handover/reference/\`)" ""
foreach b {divider ilfd prescaler} {
    set sym [file join $here reference $b.sym]
    if {[catch {lab5::sym_pins $sym} pins]} { lappend L "$b: $pins" ""; continue }
    # the LEF the grader wrote from the signed-off layout, where there is one
    set info {}
    set lef [file join [ivdl::top] build lab5 lef $b.lef]
    if {[file exists $lef] && ![catch {lab5::lef_parse $lef $b} lp]} { set info [dict get $lp info] }
    lappend L "**$b** ([llength $pins] pins, symbol order[expr {[dict size $info] ? "; LEF columns from build/lab5/lef/$b.lef" : "; no LEF yet"}])" ""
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
            lassign [dict get $seqidd $n] i sec sd
            lappend L "- N = $n: ngspice run [f $sec] s wall (max step Tin/$sd, the machine shared)"
        }
    }
} else { lappend L "not yet measured (Lab 5 grader)" }
lappend L ""
if {[llength $figs]} {
    lappend L "## Plots" ""
    foreach {png cap} $figs {
        set rel [file join [::fileutil::relative [file dirname $out] $plots] $png]
        lappend L "!\[$cap\]($rel)" "" "*$cap*" ""
    }
}
if {![llength $lock]} { lappend L "Lock range per PVT point: no Lab 2 rows yet (plotted when \`ilfd_lock_range\` / \`ilfd_common_band\` are saved)." }

set fh [open $out w]; fconfigure $fh -encoding utf-8
puts $fh [join $L \n]
close $fh
puts "datasheet: $out ($nmeas of $ntot rows measured, [expr {[llength $figs] / 2}] plots)"
