#!/usr/bin/env tclsh
# Write the xschem symbols of the hand-over into reference/ (committed; run
# again when a block's pins change, the grader's handover_symbol row checks
# them against the .subckt, xschem and the layout):
#   tclsh labs/lab5-handover/make_symbols.tcl ?OUTDIR?
# Pin order = the .subckt's where one exists (xschem netlists the symbol's
# pins in file order).  The ILFD's pins are read from
# labs/lab2-ilfd/reference/ilfd.spice (the list below is the Lab 2 interface,
# INTERFACE.md, used only if that file is missing).  The whole divider's
# pins are read from labs/lab4-divider/reference/divider.spice (the list
# below, the hand-over's first proposal: RF pair, S, RST, OUT, only if that
# file is missing); its layout (divider_flow.tcl) has the same ports.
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
set ilfd_sch [file join $here .. lab2-ilfd reference ilfd.spice]
if {[file exists $ilfd_sch]} {
    set ilfd_pins [ivdl::spice::subckt_pins $ilfd_sch ilfd]
} else {
    set ilfd_pins {VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP}
}
set pres [ivdl::spice::subckt_pins [file join $here .. lab3-prescaler reference prescaler.spice] prescaler]
set div_sch [file join $here .. lab4-divider reference divider.spice]
set div_pins [expr {[file exists $div_sch] ? [ivdl::spice::subckt_pins $div_sch divider] : {VDD VSS RFP RFN S0 S1 S2 RST OUT}}]
set lists [dict create \
    prescaler $pres \
    ilfd $ilfd_pins \
    divider $div_pins]
dict for {cell pins} $lists {
    set l {}
    foreach p $pins {
        lassign [dir_side $p] d s
        # the ILFD drives its phases
        if {$cell eq "ilfd" && [regexp {^(o[1-4][pn]|VB[NP])$} $p]} { set d out; set s r }
        lappend l [list $p $d $s]
    }
    lab5::write_sym [file join $out $cell.sym] $cell $l
    puts "wrote [file join $out $cell.sym] ([llength $pins] pins)"
}
