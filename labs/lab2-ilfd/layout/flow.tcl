# flow.tcl -- the ILFD array's layout flow and sign-off rows (lab 2), on top of lib/eda.tcl.
#
# As a library (graders, benches):
#   source labs/lab2-ilfd/layout/flow.tcl
#   set r [ivdl::ilfd::signoff -work DIR ?-layout SCRIPT? ?-sizes FILE? ?-schematic ILFD_SPICE?
#                              ?-bias BIAS_SPICE? ?-leafsch DELAYCELL_SPICE? ?-rc 1? ?-klayout 1?
#                              ?-fault PLANTER -kind KIND?]
#   ivdl::ilfd::rows $r          ;# rows ilfd_drc_magic ilfd_drc_klayout ilfd_lvs
#                                ;#      ilfd_layout_check ilfd_area
#   dict get $r rc_spice         ;# RC-extracted subckt `ilfd`, pins in the schematic's order
#
# From the shell:
#   tclsh labs/lab2-ilfd/layout/flow.tcl rc       -> draws, extracts, copies the RC netlist to
#                                                    build/lab2/ilfd_rc.spice (C-only beside it)
#                                                    and prints its path last
#   tclsh labs/lab2-ilfd/layout/flow.tcl signoff  -> prints the sign-off rows, exit 1 on a FAIL
#
# Defaults: the layout script labs/lab2-ilfd/reference/layout_ilfd.tcl, the Lab 1 reference sizes, the schematic
# labs/lab2-ilfd/reference/ilfd.spice (and ilfd_bias.spice), the leaf schematic
# labs/lab1-delaycell/reference/delaycell.spice when the array schematic does not define it.
set ::ivdl_ilfd_here [file dirname [file normalize [info script]]]
lappend auto_path [file join $::ivdl_ilfd_here .. .. .. lib]
package require ivdl

namespace eval ivdl::ilfd {
    variable here $::ivdl_ilfd_here
    variable cell ilfd
    variable leaf delaycell
    # the array's pins when no schematic gives them (INTERFACE.md)
    variable default_pins {VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP}
}

proc ivdl::ilfd::defaults {} {
    variable here
    set top [ivdl::top]
    return [dict create \
        work [file join $top build lab2 signoff] \
        layout [file join $here .. reference layout_ilfd.tcl] \
        sizes [file join $top labs lab1-delaycell reference sizes.tcl] \
        schematic [file join $here .. reference ilfd.spice] \
        bias [file join $here .. reference ilfd_bias.spice] \
        leafsch [file join $top labs lab1-delaycell reference delaycell.spice] \
        leafscript "" rc 1 klayout 1 fault "" kind ""]
}

# One LVS source: the array schematic with its .include files pulled in (model .lib
# lines dropped), plus the leaf (and bias) schematic when the array file does not
# define them.  Returns {ok reason cells}: cells = subckt names found.
proc ivdl::ilfd::lvs_source {schematic extra out} {
    if {![file exists $schematic]} { return [list 0 "no array schematic $schematic" {}] }
    set text ""
    set seen {}
    set todo [list [file normalize $schematic]]
    while {[llength $todo]} {
        set todo [lassign $todo f]
        if {$f in $seen} continue
        lappend seen $f
        set fh [open $f r]; set t [read $fh]; close $fh
        foreach line [split $t \n] {
            if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
                set p [file normalize [file join [file dirname $f] $inc]]
                if {[file exists $p]} { lappend todo $p }
                continue
            }
            if {[regexp -nocase {^\s*\.(lib|end|option|param|temp)\M} $line] && ![regexp -nocase {^\s*\.ends} $line]} continue
            append text $line\n
        }
    }
    foreach f $extra {
        if {![file exists $f]} continue
        set fh [open $f r]; set t [read $fh]; close $fh
        set defs [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $t]
        set have 1
        foreach {- c} $defs { if {![regexp -line -nocase "^\\s*\\.subckt\\s+$c\\M" $text]} { set have 0 } }
        if {!$have} {
            foreach line [split $t \n] {
                if {[regexp -nocase {^\s*\.(include|lib|end|option|param)\M} $line] && ![regexp -nocase {^\s*\.ends} $line]} continue
                append text $line\n
            }
        }
    }
    set cells [lmap {- c} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {set c}]
    set fh [open $out w]; puts -nonewline $fh $text; close $fh
    return [list 1 "" $cells]
}

# The pin list of .subckt CELL in FILE ("" when absent).
proc ivdl::ilfd::pins_of {file cell} {
    if {![file exists $file] || [catch {ivdl::spice::subckt_pins $file $cell} pins]} { return "" }
    return $pins
}

# Count R and C elements of an extracted netlist.
proc ivdl::ilfd::rc_counts {file} {
    if {$file eq "" || ![file exists $file]} { return {r 0 c 0} }
    set fh [open $file r]; set t [read $fh]; close $fh
    return [dict create r [regexp -all -line -nocase {^R} $t] c [regexp -all -line -nocase {^C} $t]]
}

# Total capacitance (fF) on each of NETS in a C-only netlist (the flat one of
# lib/magic_conly.tcl): every C element touching the net (to ground or coupling), as a
# dict net -> fF (ivdl::rcx::net_caps, which reads commented cards too).
proc ivdl::ilfd::node_caps {file nets} {
    set out {}
    foreach n $nets { dict set out $n 0.0 }
    if {$file eq "" || ![file exists $file]} { return $out }
    set all [ivdl::rcx::net_caps [ivdl::rcx::parse $file]]
    foreach n $nets { if {[dict exists $all $n]} { dict set out $n [dict get $all $n] } }
    return $out
}

# Effective (switched) capacitance of each phase node (lag order o1p o2p o3p o4p o1n o2n
# o3n o4n), fF: ivdl::spice::phase_c's weighting (1 - cos of the phase step).  The measure
# of how evenly the wiring loads the eight phases.
proc ivdl::ilfd::phase_ceff {file} {
    set lag {o1p o2p o3p o4p o1n o2n o3n o4n}
    set out {}
    foreach n $lag { dict set out $n 0.0 }
    if {$file eq "" || ![file exists $file]} { return $out }
    set map {}
    foreach n $lag k {0 1 2 3 4 5 6 7} { dict set map $n $k }
    set eff [lindex [ivdl::spice::phase_c $file $map] 1]
    foreach n $lag k {0 1 2 3 4 5 6 7} { dict set out $n [dict get $eff $k] }
    return $out
}

# Draw the array, run Magic DRC / extraction, KLayout, netgen LVS, the layout check.
proc ivdl::ilfd::signoff {args} {
    variable cell
    variable leaf
    variable here
    set o [defaults]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "ivdl::ilfd::signoff: unknown option -$k" }
        dict set o $k $v
    }
    set work [file normalize [dict get $o work]]
    file mkdir $work
    set t0 [clock milliseconds]
    set lenv [dict create IVDL_ILFD_SPICE [dict get $o schematic] IVDL_BIAS_SPICE [dict get $o bias] IVDL_REPO [ivdl::top]]
    if {[dict get $o leafscript] ne ""} { dict set lenv IVDL_LEAF_SCRIPT [dict get $o leafscript] }
    set res [dict create ok 0 reason "" node_caps {} phase_ceff {} drc_magic "" drc_why {} drc_klayout "" klayout_cats {} \
                 klayout_why "" lvs {} lvs_why "" check "" check_lines {} area_mm2 "" bbox {} \
                 rc_spice "" rc_conly "" c_spice "" rc_counts {} c_counts {} rc_seconds "" seconds "" work $work]
    puts stderr "lab2 layout: drawing the array and running Magic checks"
    set flow [ivdl::eda::magic_flow [dict get $o layout] [dict get $o sizes] $cell [file join $work magic] \
                  [dict get $o fault] [dict get $o kind] \
                  [dict create hier 1 rc [dict get $o rc] env $lenv]]
    dict set res reason [dict get $flow reason]
    dict set res drc_magic [dict get $flow drc]
    dict set res drc_why [dict get $flow drc_why]
    dict set res bbox [dict get $flow bbox]
    if {[llength [dict get $flow bbox]] == 3} {
        dict set res area_mm2 [format %.6f [expr {[lindex [dict get $flow bbox] 2] * 1e-6}]]
    }
    foreach k {rc_spice rc_conly c_spice rc_seconds} { dict set res $k [dict get $flow $k] }
    dict set res rc_counts [rc_counts [dict get $flow rc_spice]]
    dict set res node_caps [node_caps [dict get $flow c_spice] {o1p o1n o2p o2n o3p o3n o4p o4n RFP RFN VBN VBP}]
    dict set res phase_ceff [phase_ceff [dict get $flow c_spice]]
    dict set res c_counts [rc_counts [dict get $flow c_spice]]
    # pins of the extracted netlists in the schematic's order
    set spins [pins_of [dict get $o schematic] $cell]
    if {$spins eq ""} { variable default_pins; set spins $default_pins }
    dict set res pins $spins
    foreach k {rc_spice c_spice} {
        set f [dict get $flow $k]
        if {$f ne "" && [pins_of $f $cell] ne $spins} {
            dict set res reason "$k pins [pins_of $f $cell] differ from the schematic's $spins"
            dict set res $k ""
        }
    }
    # KLayout full deck
    if {[dict get $o klayout] && [dict get $flow gds] ne ""} {
        puts stderr "lab2 layout: KLayout full deck"
        lassign [ivdl::eda::klayout_drc [dict get $flow gds] $cell [file join $work klayout]] n kwhy
        dict set res drc_klayout $n
        dict set res klayout_why $kwhy
        if {$n ne ""} { dict set res klayout_cats [ivdl::eda::lyrdb_categories [file join $work klayout $cell.lyrdb]] }
    } elseif {[dict get $o klayout]} {
        dict set res klayout_why "no GDS: [dict get $flow reason]"
    } else {
        dict set res klayout_why "KLayout deck not run (-klayout 0)"
    }
    # LVS against the hierarchical schematic
    if {[dict get $flow lvs_spice] eq ""} {
        dict set res lvs_why "no extracted netlist: [dict get $flow reason]"
    } else {
        set src [file join $work lvs_source.spice]
        lassign [lvs_source [dict get $o schematic] [list [dict get $o leafsch] [dict get $o bias]] $src] ok why cells
        if {!$ok} {
            dict set res lvs_why $why
        } else {
            set own [lsearch -all -inline -not -glob $cells sky130_*]
            set v [ivdl::eda::lvs [dict get $flow lvs_spice] $cell $src $cell [file join $work lvs] $own]
            dict set res lvs $v
            dict set res lvs_why [join [dict get $v reasons] "; "]
        }
        # the layout check reads the .mag copy and the hierarchical netlist
        set chk [file join $work magic check]
        lassign [ivdl::eda::magic [file join $work layout_check] [file join $here layout_check.tcl] \
                     [dict create IVDL_MAGDIR $chk IVDL_CELL $cell IVDL_LVS_SPICE [dict get $flow lvs_spice] IVDL_LEAF $leaf]] code text
        dict set res check_lines [regexp -all -inline -line {^LAYOUT_CHECK (?:PASS|FAIL) .*$} $text]
        if {[regexp -line {^LAYOUT_CHECK_VERDICT (\S+)} $text -> verdict]} { dict set res check $verdict }
    }
    # a planted fault (tests) must have been planted
    dict set res planted ""
    set mlog [file join $work magic check magic.log]
    if {[dict get $o fault] ne "" && [file exists $mlog]} {
        set fh [open $mlog r]; set t [read $fh]; close $fh
        regexp -line {^PLANT: (\S+) done} $t -> k
        if {[info exists k]} { dict set res planted $k }
    }
    dict set res ok [dict get $flow ok]
    dict set res seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $res
}

# The sign-off rows from a signoff result.
proc ivdl::ilfd::rows {r} {
    set lay "layout"
    if {[dict get $r drc_magic] eq ""} {
        ivdl::rows::unmeasured ilfd_drc_magic "no Magic DRC count: [dict get $r reason]" $lay
    } else {
        ivdl::rows::row ilfd_drc_magic [dict get $r drc_magic] $lay [join [lrange [dict get $r drc_why] 0 2] "; "]
    }
    if {[dict get $r drc_klayout] eq ""} {
        ivdl::rows::unmeasured ilfd_drc_klayout [dict get $r klayout_why] $lay
    } else {
        ivdl::rows::row ilfd_drc_klayout [dict get $r drc_klayout] $lay [join [lrange [dict get $r klayout_cats] 0 5]]
    }
    if {[dict get $r lvs] eq ""} {
        ivdl::rows::unmeasured ilfd_lvs [dict get $r lvs_why] "layout vs schematic"
    } else {
        ivdl::rows::row ilfd_lvs [dict get [dict get $r lvs] verdict] "layout vs schematic (hierarchical)" [dict get $r lvs_why]
    }
    if {[dict get $r check] eq ""} {
        ivdl::rows::unmeasured ilfd_layout_check "layout check did not run: [dict get $r reason] [dict get $r lvs_why]" $lay
    } else {
        set fails [lsearch -all -inline -glob [dict get $r check_lines] "LAYOUT_CHECK FAIL*"]
        set note [expr {[llength $fails] ? [join [lmap l $fails {string range $l 18 end}] "; "] : "dummies, closed guard ring on VSS"}]
        ivdl::rows::row ilfd_layout_check [dict get $r check] $lay $note
    }
    if {[dict get $r area_mm2] eq ""} {
        ivdl::rows::unmeasured ilfd_area "no layout bounding box: [dict get $r reason]" $lay
    } else {
        lassign [dict get $r bbox] w h
        ivdl::rows::row ilfd_area [dict get $r area_mm2] "layout bounding box" [format "%.2f x %.2f um" $w $h]
    }
    if {[dict exists $r rc_conly] && [dict get $r rc_conly] ne ""} {
        # c_spice: the C-only netlist the per-node and phase C figures are read from
        ivdl::rcx::rows [dict get $r rc_spice] [dict get $r rc_conly] "ILFD array" [dict get $r c_spice]
    }
}

# The RC netlist for benches: draw and extract (no KLayout, no LVS), copy to DEST.
# Returns the path of the RC netlist (an error when it could not be made).
proc ivdl::ilfd::rc {{dest ""} args} {
    if {$dest eq ""} { set dest [file join [ivdl::build lab2] ilfd_rc.spice] }
    set r [signoff {*}$args -klayout 0 -work [file join [ivdl::build lab2] rc]]
    if {[dict get $r rc_spice] eq ""} { error "ilfd RC extraction failed: [dict get $r reason]" }
    ivdl::rcx::verify [dict get $r rc_spice] [dict get $r rc_conly] [dict get $r c_spice]
    file copy -force [dict get $r rc_spice] $dest
    if {[dict get $r c_spice] ne ""} { file copy -force [dict get $r c_spice] [file join [file dirname $dest] ilfd_c.spice] }
    puts stderr [format "lab2 layout: RC netlist %s: %d R, %d C (C-only: %d C), extraction %s s" $dest \
        [dict get $r rc_counts r] [dict get $r rc_counts c] [dict get $r c_counts c] [dict get $r rc_seconds]]
    return $dest
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh flow.tcl rc ?DEST? | signoff ?-option value ...?"
    switch -- [lindex $::argv 0] {
        rc      { puts [ivdl::ilfd::rc {*}[lrange $::argv 1 end]] }
        signoff {
            set r [ivdl::ilfd::signoff {*}[lrange $::argv 1 end]]
            if {[dict get $r planted] ne ""} { puts "lab2 layout: fault planted: [dict get $r planted]" }
            ivdl::ilfd::rows $r
            puts [format "lab2 layout: RC %d R %d C, C-only %d C; extraction %s s; flow %s s" \
                [dict get $r rc_counts r] [dict get $r rc_counts c] [dict get $r c_counts c] \
                [dict get $r rc_seconds] [dict get $r seconds]]
            puts "lab2 layout: wiring C per node (flat C-only extraction, fF): [join [lmap {n c} [dict get $r node_caps] {format {%s %.1f} $n $c}] {, }]"
            puts "lab2 layout: effective phase C (couplings weighted by 1-cos of the phase step, fF): [join [lmap {n c} [dict get $r phase_ceff] {format {%s %.1f} $n $c}] {, }]"
            exit [ivdl::rows::finish "lab2 layout"]
        }
        default { puts stderr $usage; exit 2 }
    }
}
