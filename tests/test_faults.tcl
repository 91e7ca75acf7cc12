# Planted faults (brief: "CI also plants faults ... fails unless the
# specification, LVS and DRC checks catch them").  Every layout registered in
# tests/cases/faults/layouts.tcl is checked good first, then each fault is
# planted into a fresh copy at test time (lib/plant.tcl) and must be caught by
# the right check for the right reason: a spacing cut by the layer's spacing
# rule in Magic drc(full) AND the KLayout deck (LVS unchanged), a short or an
# open by an LVS connectivity mismatch (no property error, DRC unchanged), a
# mis-size by an LVS property error only.  Cheap checks only: no simulation.
source [file join $here cases faults layouts.tcl]
set fault_dir [ivdl::build faults]
set faults_caught 0
set faults_total 0
array unset fault_base

foreach layout [ivdl::plant::names] {
    test "faults $layout: the good layout is DRC-clean (Magic, KLayout) and matches in LVS" {
        set b [ivdl::plant::check $layout "" [file join $fault_dir $layout]]
        if {![dict get $b ok]} { error [dict get $b reason] }
        if {[dict get $b drc_magic] != 0 || [dict get $b klayout] != 0 || [dict get $b lvs verdict] ne "match"} {
            error "good layout: Magic [dict get $b drc_why], KLayout [dict get $b klayout_cats], LVS [dict get $b lvs reasons]"
        }
        set fault_base($layout) $b
        expr 1
    }
    foreach f [ivdl::plant::faults $layout] {
        incr faults_total
        test "fault $layout [dict get $f name]: [dict get $f why]" {
            if {![info exists fault_base($layout)]} { error "no good-layout result to compare with" }
            set r [ivdl::plant::check $layout $f [file join $fault_dir $layout]]
            set bad [ivdl::plant::judge $fault_base($layout) $r [dict get $f expect]]
            if {[llength $bad]} { error "[join $bad {; }] ([dict get $r plant_log])" }
            incr faults_caught
            expr 1
        }
    }
}

# The judge itself: the good layout offered as each fault is "not caught".
test "faults: the judge calls an unplanted layout not caught, for every expectation" {
    set n 0
    foreach layout [array names fault_base] {
        foreach f [ivdl::plant::faults $layout] {
            set e [dict get $f expect]
            if {![llength [ivdl::plant::judge $fault_base($layout) $fault_base($layout) $e]]} {
                error "$layout [dict get $f name]: the good layout passes as caught"
            }
            incr n
        }
    }
    expr {$n == $faults_total}
}

puts "faults caught $faults_caught/$faults_total"
