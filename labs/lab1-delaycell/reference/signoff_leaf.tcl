#!/usr/bin/env tclsh
# signoff_leaf.tcl -- generate the delaycell leaf and run all sign-off checks.
#
#   tclsh labs/lab1-delaycell/reference/signoff_leaf.tcl -sizes SIZES -out OUTDIR \
#         [-sch SCHEMATIC.spice] [-resize-sch] [-fault spacing|width|open|short]
#
#   -sizes       sizes dict file (default: sizes.tcl beside this script)
#   -out         work directory under build/ (default build/lab1/signoff)
#   -sch         schematic for LVS (default: delaycell.spice beside this script)
#   -resize-sch  LVS against a copy of the schematic with W/L/nf taken from
#                -sizes (for testing the generator with other size sets)
#   -fault       plant a known fault (tests/cases/lab1/plant_fault.tcl) after
#                loading the good layout, before the checks
# Steps: 1 layout (layout_delaycell.tcl)  2 Magic checks (checks_leaf.tcl:
# GDS, drc(full), LVS and RC extraction)  3 KLayout full deck  4 netgen LVS.
# Prints one "ROW <check> PASS|FAIL <detail>" per check and "TIME <step> <s>".
# Exit status 0 only if every row passes.

set here [file dirname [file normalize [info script]]]
set repo [file normalize [file join $here .. .. ..]]
set pdk  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/sky130A
array set opt [list -sizes [file join $here sizes.tcl] -out [file join $repo build lab1 signoff] \
    -sch [file join $here delaycell.spice] -fault "" -resize-sch 0]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-resize-sch"} {set opt($a) 1; continue}
    if {![info exists opt($a)]} {puts stderr "unknown option $a"; exit 2}
    set opt($a) [lindex $argv [incr i]]
}
set out [file normalize $opt(-out)]
file mkdir $out
set magicrc [file join $pdk libs.tech magic sky130A.magicrc]

proc run {name log args} {
    set t0 [clock milliseconds]
    catch {exec {*}$args >& $log}
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    puts [format "TIME %-8s %6.1f s" $name $dt]
    set fh [open $log r]; set txt [read $fh]; close $fh
    return $txt
}
set fails 0
proc row {check ok detail} {
    puts [format "ROW %-10s %s %s" $check [expr {$ok ? "PASS" : "FAIL"}] $detail]
    if {!$ok} {incr ::fails}
}

# 1 layout
set ::env(IVDL_SIZES)  [file normalize $opt(-sizes)]
set ::env(IVDL_OUTDIR) [file join $out layout]
set txt [run layout [file join $out layout.log] magic -dnull -noconsole -rcfile $magicrc \
    [file join $here layout_delaycell.tcl]]
regexp {IVDL: delaycell bbox (\S+) x (\S+) um = (\S+) um\^2} $txt -> bw bh area
row layout [file exists [file join $out layout delaycell.mag]] \
    "bbox [expr {[info exists bw] ? "$bw x $bh um = $area um^2" : "?"}]"

# 2 Magic checks (optionally on a faulted copy)
set ::env(IVDL_MAGDIR) [file join $out layout]
set ::env(IVDL_CELL)   delaycell
set ::env(IVDL_OUTDIR) [file join $out check]
if {$opt(-fault) ne ""} {
    set ::env(IVDL_FAULT) [file join $repo tests cases lab1 plant_fault.tcl]
    set ::env(IVDL_FAULT_KIND) $opt(-fault)
} else {
    set ::env(IVDL_FAULT) ""
}
file delete -force [file join $out check]
set txt [run magic [file join $out check.log] magic -dnull -noconsole -rcfile $magicrc \
    [file join $repo lib magic_checks.tcl]]
set ndrc [expr {[regexp {DRC_COUNT (\d+)} $txt -> n] ? $n : ""}]
row magic_drc [expr {$ndrc eq "0"}] "drc(full) count=$ndrc [join [regexp -all -inline {\(\S+\)\} \d+} $txt]]"
set lay [file join $out check delaycell_lvs.spice]
set rc  [file join $out check delaycell_rc.spice]
row extract [regexp {CHECK_DONE} $txt] "lvs netlist [file exists $lay], rc netlist [file exists $rc]"

# 3 KLayout full deck
set gds [file join $out check delaycell.gds]
set rpt [file join $out check delaycell.lyrdb]
file delete -force $rpt
run klayout [file join $out klayout.log] klayout -b -r [file join $pdk libs.tech klayout drc sky130A_mr.drc] \
    -rd input=$gds -rd top_cell=delaycell -rd report=$rpt -rd feol=true -rd beol=true \
    -rd offgrid=true -rd floating_met=true -rd thr=4
if {[file exists $rpt]} {
    set fh [open $rpt r]; set x [read $fh]; close $fh
    set nk [regexp -all {<item>} $x]
    set cats [lsort -unique [regexp -all -inline {<category>[^<]*</category>} [regsub -all {<categories>.*?</categories>} $x ""]]]
    row klayout_drc [expr {$nk == 0}] "items=$nk [string map {<category> "" </category> ""} [join [lrange $cats 0 5]]]"
} else {
    row klayout_drc 0 "no report"
}

# 4 netgen LVS
set sch [file normalize $opt(-sch)]
if {$opt(-resize-sch)} {
    # copy of the schematic with W/L/nf from the sizes file
    set fh [open $::env(IVDL_SIZES) r]; set sz [regsub -all -line {^\s*#.*$} [read $fh] ""]; close $fh
    if {[catch {dict exists $sz M1} ok] || !$ok} {
        set ip [interp create]
        $ip eval [list source $::env(IVDL_SIZES)]
        set sz [$ip eval {set sizes}]
        interp delete $ip
    }
    set fh [open $sch r]; set s [read $fh]; close $fh
    set new {}
    foreach line [split $s \n] {
        if {[regexp {^X(M\w+)\s} $line -> dev] && [dict exists $sz $dev]} {
            set p [dict get $sz $dev]
            regsub {W=\S+} $line "W=[dict get $p w]" line
            regsub {L=\S+} $line "L=[dict get $p l]" line
            regsub {nf=\S+} $line "nf=[dict get $p nf]" line
        }
        lappend new $line
    }
    set sch [file join $out delaycell_sized.spice]
    set fh [open $sch w]; puts $fh [join $new \n]; close $fh
}
set lvsout [file join $out check lvs.out]
set txt [run netgen [file join $out netgen.log] netgen -batch lvs "$lay delaycell" "$sch delaycell" \
    [file join $pdk libs.tech netgen sky130A_setup.tcl] $lvsout]
set rep ""
if {[file exists $lvsout]} {set fh [open $lvsout r]; set rep [read $fh]; close $fh}
set all "$rep\n$txt"
set bad {}
if {![regexp {Final result: Circuits match uniquely\.} $all]} {lappend bad "no unique match"}
if {[regexp -nocase {property errors} $all]} {lappend bad "property errors"}
if {[regexp {pin lists are not equivalent|Mismatch|do not match} $all]} {lappend bad "mismatch/pins"}
if {[regexp {Flattening unmatched subcell delaycell} $all]} {lappend bad "delaycell flattened"}
set verdict [lindex [regexp -inline {Final result: [^\n]*} $all] 0]
row lvs [expr {[llength $bad] == 0}] "[expr {$verdict eq "" ? "no final result" : $verdict}] [join $bad {; }]"
puts "SIGNOFF [expr {$fails ? "FAIL" : "PASS"}] ($fails failing rows)"
exit [expr {$fails ? 1 : 0}]
