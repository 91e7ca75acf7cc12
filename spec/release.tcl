#!/usr/bin/env tclsh
# `make release`: tag the next version (v0.N) only when the open list
# (spec/open.tcl) is empty and `make test` passes on a clean tree.
#
#   tclsh spec/release.tcl ?-dry-run?
#
# With a row on the list it prints the list and exits 1 before anything runs.
# -dry-run: check the list and the tree, then say what would be run and tagged.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require ivdl

set dry 0
foreach a $argv {
    if {$a eq "-dry-run"} { set dry 1 } else { puts stderr "usage: tclsh spec/release.tcl ?-dry-run?"; exit 2 }
}
cd [ivdl::top]
if {[catch {ivdl::open::count} n]} { puts stderr "release refused: $n"; exit 2 }
if {$n > 0} {
    ivdl::open::print
    puts "release refused: $n open figure[expr {$n == 1 ? "" : "s"}] on [file tail [ivdl::open::path]] (fix them first)"
    exit 1
}
# (-dry-run skips this: it checks the list gate, e.g. in a test on a working tree)
if {!$dry && ([catch {exec git status --porcelain --untracked-files=no} dirty] || [string trim $dirty] ne "")} {
    puts "release refused: the tree has uncommitted changes (or is not a git checkout)"
    exit 1
}
set tags [split [string trim [exec git tag -l v0.*]] \n]
set last [tcl::mathfunc::max 0 {*}[lmap t $tags { expr {[regexp {^v0\.(\d+)$} $t -> k] ? $k : [continue]} }]]
set tag v0.[expr {$last + 1}]
if {$dry} {
    puts "release: open list empty; would run make test, then tag $tag on [exec git rev-parse --short HEAD]"
    exit 0
}
puts "release: open list empty; running make test"
set rc [catch {exec make test >@ stdout 2>@ stderr} err]
if {$rc} { puts "release refused: make test failed"; exit 1 }
exec git tag -a $tag -m "release $tag: make test green, spec/open.tcl empty"
puts "release: tagged $tag"
