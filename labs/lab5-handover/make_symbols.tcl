#!/usr/bin/env tclsh
# Write the xschem symbols of the hand-over into reference/ (committed; run
# again when a block's pins change, the grader's handover_symbol row checks
# them against the .subckt, xschem and the layout):
#   tclsh labs/lab5-handover/make_symbols.tcl ?OUTDIR?
# Pin order = the .subckt's where one exists (xschem netlists the symbol's
# pins in file order).  The ILFD and the whole divider have no netlist on
# this branch yet: their pin lists below are the hand-over's proposal
# (RF pair in, 8 differential phases out; divider: RF pair, S, RST, OUT) and
# the grader FAILs them until a layout with these ports lands.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here handover.tcl]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $here reference]}]

proc dir_side {p} {
    switch -regexp -- $p {
        {^(VDD)$}        { return {inout t} }
        {^(VSS)$}        { return {inout b} }
        {^(RFP|RFN|MC|RST|S[0-9])$} { return {in l} }
        {^[PN][0-7]$}    { return {in l} }
        default          { return {out r} }
    }
}
set phases {}
foreach k {0 1 2 3 4 5 6 7} { lappend phases P$k }
foreach k {0 1 2 3 4 5 6 7} { lappend phases N$k }
set pres [lab5::subckt_pins [file join $here .. lab3-prescaler reference prescaler.spice] prescaler]
set lists [dict create \
    prescaler $pres \
    ilfd [concat VDD VSS RFP RFN $phases] \
    divider {VDD VSS RFP RFN S0 S1 S2 RST OUT}]
dict for {cell pins} $lists {
    set l {}
    foreach p $pins {
        lassign [dir_side $p] d s
        # the ILFD drives its phases
        if {$cell eq "ilfd" && [regexp {^[PN][0-7]$} $p]} { set d out; set s r }
        lappend l [list $p $d $s]
    }
    lab5::write_sym [file join $out $cell.sym] $cell $l
    puts "wrote [file join $out $cell.sym] ([llength $pins] pins)"
}
