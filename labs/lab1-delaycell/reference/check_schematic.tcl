# check_schematic.tcl -- the committed xschem schematic must be the circuit of delaycell.spice
#
# usage: tclsh check_schematic.tcl WORKDIR ?SCH?
#   WORKDIR : scratch directory, under <repo>/build/ or a temp dir (never the source tree)
#   SCH     : schematic to check (default: delaycell.sch beside this script)
#
# Netlists SCH headless with xschem (LVS netlist, top as .subckt; HOME is pointed
# at WORKDIR/home so xschem's ~/.xschem stays contained), checks the .subckt
# port order, then runs netgen LVS against delaycell.spice (sizes compared).
# Prints one line `SCHEMATIC match` (exit 0) or `SCHEMATIC mismatch: reason` (exit 1).

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require ivdl
set cell delaycell
set ports_expected {VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP}

proc fail {reason} { puts "SCHEMATIC mismatch: $reason"; exit 1 }

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh check_schematic.tcl WORKDIR ?SCH?"; exit 2
}
set work [file normalize [lindex $argv 0]]
set sch  [file normalize [expr {[llength $argv] == 2 ? [lindex $argv 1] : "$here/$cell.sch"}]]
set ref  $here/$cell.spice

# WORKDIR must be a build or temp dir
set repo [file normalize $here/../../..]
set ok 0
set roots [list $repo/build]
foreach v {TMPDIR TMP TEMP} { if {[info exists env($v)]} { lappend roots [file normalize $env($v)] } }
lappend roots /tmp /var/tmp
foreach r $roots {
    if {[string first "$r/" "$work/"] == 0 && $work ne $r} { set ok 1 }
}
if {!$ok} { fail "WORKDIR $work is not under $repo/build/ or a temp dir" }
if {[string first "$here/" "$work/"] == 0} { fail "WORKDIR $work is inside the source tree" }

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set rc $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach f [list $sch $ref $rc $setup] {
    if {![file readable $f]} { fail "missing $f" }
}

# scratch copy of the schematic (and its symbol), netlisted there
file delete -force $work/src $work/net $work/home
file mkdir $work/src $work/net $work/home
file copy $sch $work/src/$cell.sch
set sym [file rootname $sch].sym
if {[file exists $sym]} { file copy $sym $work/src/$cell.sym }

set env(HOME) $work/home
set t0 [clock milliseconds]
set xrc [catch {exec xschem -n -s -q -x --rcfile $rc \
    --tcl {set top_subckt 1; set lvs_netlist 1} \
    -o $work/net -N $cell.spice $work/src/$cell.sch \
    >& $work/xschem.log} xerr]
set net $work/net/$cell.spice
if {$xrc || ![file exists $net] || [file size $net] == 0} {
    fail "xschem netlisting failed (see $work/xschem.log)"
}
set f [open $work/xschem.log]; set xlog [read $f]; close $f
if {[regexp -nocase -line {^.*\m(error|not found|cannot|can't)\M.*$} $xlog line]} {
    fail "xschem: [string trim $line]"
}

# .subckt line must list the ports in the reference order
set f [open $net]; set ntext [read $f]; close $f
if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $ntext -> sname sports]} {
    fail "no .subckt line in the netlist"
}
if {$sname ne $cell} { fail "netlist subckt is '$sname', expected '$cell'" }
if {[string trim $sports] ne $ports_expected} {
    fail "port order '[string trim $sports]', expected '$ports_expected'"
}

# netgen LVS, judged by the shared verdict (property errors, pins, flattening)
set v [ivdl::eda::lvs $net $cell $ref $cell $work $cell]
set t1 [clock milliseconds]
if {[dict get $v verdict] ne "match"} {
    fail "[join [dict get $v reasons] {; }], see [dict get $v report]"
}
puts "SCHEMATIC match"
puts stderr "check_schematic: [file tail $sch] vs [file tail $ref], [expr {($t1-$t0)/1000.0}] s, report [dict get $v report]"
exit 0
