#!/usr/bin/env tclsh
# Print the open list (spec/open.tcl): "open figures: N", then one line each.
#
#   tclsh spec/print_open.tcl ?-confirmed FILES? ?-rows FILES?
#
# -confirmed: the files tests/run.tcl wrote (IVDL_OPEN_CONFIRMED), one per
#   runner of `make test`: every entry whose source is `test` must have been
#   confirmed by a test of this run (exit 1 otherwise: the list says CI
#   measures a row that no test measured).
# -rows: rows files saved by `make` (build/results/*.rows): held against the
#   list (a FAIL not listed, a listed row that PASSes, a listed figure that
#   changed are printed as problems; exit 1).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require ivdl
package require cmdline

set usage "usage: tclsh spec/print_open.tcl ?-confirmed \"FILE ...\"? ?-rows \"FILE ...\"?"
if {[catch {array set o [cmdline::getoptions argv {
    {confirmed.arg "" "files of confirmed entries, one per test runner"}
    {rows.arg "" "rows files saved by make"}
} $usage]} msg] || [llength $argv]} {
    puts stderr [expr {[info exists msg] && $msg ne "" && ![llength $argv] ? [lindex [split $msg \n] 0] : $usage}]
    exit 2
}
if {[catch {ivdl::open::load} err]} { puts stderr "print_open: $err"; exit 2 }

set status {}
set problems {}
if {[llength $o(confirmed)]} {
    set got {}
    foreach f $o(confirmed) {
        if {![file exists $f]} { lappend problems "no confirmations from a test runner: $f missing"; continue }
        set fh [open $f r]
        foreach line [split [read $fh] \n] { if {[string trim $line] ne ""} { lappend got [lindex $line 0] } }
        close $fh
    }
    foreach e [ivdl::open::load] {
        set k [list [dict get $e id] [dict get $e cond]]
        if {$k in $got} {
            dict set status $k "confirmed by make test"
        } elseif {[dict get $e source] eq "test"} {
            dict set status $k "NOT confirmed: no test measured it"
            lappend problems "[dict get $e id] at '[dict get $e cond]' is listed as measured in CI, but no test of this run measured it"
        }
    }
}
if {[llength $o(rows)]} {
    set files [lmap f $o(rows) { expr {[file exists $f] ? $f : [continue]} }]
    lassign [ivdl::open::check [ivdl::rows::read_saved $files]] p confirmed
    lappend problems {*}$p
    foreach k $confirmed { dict set status $k "confirmed by the saved rows" }
}
ivdl::open::print $status
foreach p $problems { puts "OPEN-LIST PROBLEM: $p" }
exit [expr {[llength $problems] ? 1 : 0}]
