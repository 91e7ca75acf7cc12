# rc_lump_supply.tcl -- lab3::rc_lump_supply IN OUT ?nets?
# The RC netlist with the resistor mesh of the supply nets merged into their
# pins: every resistor whose two nodes both belong to VDD (or both to VSS) is
# removed and its nodes renamed to the pin; signal nets keep every R and every
# C (to the supplies too).  Why: most resistors of the extraction are the
# rails and straps of the logic rows, which carry 0.2-0.3 mA on average; they
# make the transient ~5x slower without moving a signal edge.
# A node belongs to a supply by its name: VDD/VSS and their .nK/.tK sub-nodes,
# and (a hierarchical extraction only) the kit cells' VPWR/VPB/VGND/VNB.  The
# R+C extraction is flat and keeps only the top cell's labels (issue 14), so
# the rails and wells of the kit cells are sub-nodes of VDD/VSS there: 5824 of
# 9058 resistors merged (the hierarchical extraction before: 8896 of 12651).
namespace eval lab3 {}
proc lab3::rc_lump_supply {in out {supplies {VDD VSS}}} {
    set fh [open $in r]; set t [read $fh]; close $fh
    array set cls {}
    foreach s $supplies { set cls($s) $s }
    set pat(VDD) {^(VDD(\.[nt]\d+)?|.*/(VPWR|VPB)(\.[nt]\d+)?)$}
    set pat(VSS) {^(VSS(\.[nt]\d+)?|.*/(VGND|VNB)(\.[nt]\d+)?)$}
    proc ::lab3::_sup {n pv} {
        upvar $pv pat
        foreach s {VDD VSS} { if {[regexp $pat($s) $n]} { return $s } }
        return ""
    }
    set lines [split $t \n]
    # resistors between two nodes of the same supply (by name) are dropped
    set keep {}; set map {}; set dropped 0
    foreach l $lines {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+\S+} $l -> a b]} {
            set sa [_sup $a pat]; set sb [_sup $b pat]
            if {$sa ne "" && $sa eq $sb} {
                dict set map $a $sa; dict set map $b $sb; incr dropped
                continue
            }
        }
        lappend keep $l
    }
    # rename supply sub-nodes to the pin on every remaining line
    set o {}
    foreach l $keep {
        if {[regexp {^[RCXM]} $l]} {
            set w [split $l " "]
            set nw {}
            foreach x $w { if {[dict exists $map $x]} { lappend nw [dict get $map $x] } else { lappend nw $x } }
            set l [join $nw " "]
        }
        lappend o $l
    }
    set fh [open $out w]
    puts $fh "* [file tail $in] with the supply resistor mesh merged into VDD/VSS ($dropped resistors; lab3::rc_lump_supply)"
    puts -nonewline $fh [join $o \n]
    close $fh
    return $dropped
}
