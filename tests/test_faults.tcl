# Planted faults (brief: "CI also plants faults ... fails unless the
# specification, LVS and DRC checks catch them").  Every layout registered in
# tests/cases/faults/layouts.tcl is checked good first, then each fault is
# planted into a fresh copy at test time (lib/plant.tcl) and must be caught by
# the right check for the right reason: a spacing cut by the layer's spacing
# rule in Magic drc(full) AND the KLayout deck (LVS unchanged), a short or an
# open by an LVS connectivity mismatch (no property error, DRC unchanged), a
# mis-size by an LVS property error only; two ports swapped on the schematic's
# .subckt line by LVS's pin order only; a W or L 1.2x the kit's netgen tolerance
# off by a property error, 0.8x off matches (issue 36: the case's four files on
# the Lab 1 leaf, the same damages on the Lab 4 counters).  Cheap checks only:
# no simulation.
source [file join $here cases faults layouts.tcl]

test "faults: the issue-36 files are read, three fail LVS alone, the one inside the tolerance matches" {
    set want {delaycell_port_swap pins delaycell_w_past property delaycell_l_past property delaycell_w_within match}
    set got {}
    foreach f $faults_lab1_lvs { dict set got [dict get $f name] [dict get $f expect lvs] }
    puts "      [dict size [lvs_edges_files]] files: [join [lmap d [lvs_edges_dirs] { expr {[file isdirectory $d] ? $d : [continue]} }] {, }]"
    dict for {n e} $want {
        if {![dict exists $got $n] || [dict get $got $n] ne $e} { error "$n: expected LVS $e, the case gives [expr {[dict exists $got $n] ? [dict get $got $n] : {no file}}]" }
    }
    # the expectation is worked out from the files: a damage too close to the tolerance, or two at once, is refused
    set d [ivdl::build faults expect]
    file mkdir $d
    set ref [file join $faults_top labs lab1-delaycell reference delaycell.spice]
    lvs_edges_spit $d/near.spice [string map {"W=5 L=0.15 nf=1\nXM8" "W=5.05 L=0.15 nf=1\nXM8"} [lvs_edges_slurp $ref]]
    lvs_edges_spit $d/both.spice [string map {"W=5 L=0.15 nf=1\nXM8" "W=5.1 L=0.15 nf=1\nXM8" "INP INN CPP" "INN INP CPP"} [lvs_edges_slurp $ref]]
    foreach f {near both} {
        if {![catch {lvs_edges_expect $ref $d/$f.spice delaycell} e]} { error "$f.spice: judged $e" }
    }
    expr {[lvs_edges_expect $ref $ref delaycell] eq "match"}
}
set fault_dir [ivdl::build faults]
set faults_caught 0
set faults_total 0
array unset fault_base

foreach layout [ivdl::plant::names] {
    test "faults $layout: the good layout is DRC-clean (Magic, KLayout) and matches in LVS" {
        set b [ivdl::plant::check $layout "" [file join $fault_dir $layout]]
        if {![dict get $b ok]} { error [dict get $b reason] }
        if {[dict get $b drc_magic] != 0 || [dict get $b klayout] != 0 || [dict get $b lvs verdict] ne "match"} {
            error "good layout: Magic [dict get $b drc_magic] {[dict get $b drc_why]}, KLayout [dict get $b klayout] {[dict get $b klayout_cats]}, LVS [dict get $b lvs verdict] {[dict get $b lvs reasons]}"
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

# The KLayout deck's rule groups (issue 37): the deck runs a group only when told to,
# and a group switched off reports nothing, so each group the graders run gets a shape
# that only it reports (ivdl::plant::rule_groups), planted beside a real layout: the
# Lab 1 leaf (every row's KLayout figure comes from the one command,
# ivdl::eda::klayout_cmd; the leaf is the quickest layout to draw and check).  The
# deck as every grader runs it must add exactly those items, read the same by
# ivdl::eda and by KLayout's own report reader; the second test proves the shapes:
# with one group off, that group's items (and only they) are gone.
set groups_layout lab1_leaf
set groups_names [dict keys [ivdl::plant::rule_groups]]
test "faults $groups_layout: the KLayout full deck, as the graders run it, reports each rule group's planted shape ([join [lmap {g r} [ivdl::plant::rule_groups] { expr {"$g [dict get $r category]"} }] {, }])" {
    if {![info exists fault_base($groups_layout)]} { error "no good-layout result to plant into" }
    set bad {}
    # the deck's rule groups (each read as `if $NAME == "1" || $NAME == "true"`): the
    # ones the command turns on are the ones planted for
    set cmd [ivdl::eda::klayout_cmd x.gds $groups_layout x.lyrdb]
    set deck [lvs_edges_slurp [lindex $cmd [expr {[lsearch -exact $cmd -r] + 1}]]]
    set deck_groups [lmap {- g} [regexp -all -inline {if \$(\w+) *== *"1" *\|\| *\$\w+ *== *"true"} $deck] { set g }]
    set on {}
    foreach g $deck_groups {
        if {[lsearch -exact $cmd $g=true] >= 0 || [lsearch -exact $cmd $g=1] >= 0} { lappend on $g }
    }
    if {[lsort $on] ne [lsort $groups_names]} { lappend bad "the deck's command turns on {$on} of its groups {$deck_groups}, shapes are planted for {$groups_names}" }
    set r [ivdl::plant::check_groups $fault_base($groups_layout) [file join $fault_dir $groups_layout]]
    set bad [concat $bad [ivdl::plant::judge_groups $fault_base($groups_layout) $r [ivdl::plant::groups_expected]]]
    if {[llength $bad]} { error [join $bad {; }] }
    dict for {g x} [ivdl::plant::rule_groups] {
        puts "      $g: [dict get $x why] -> [dict get $x category] [dict get $r klayout_cats [dict get $x category]]"
    }
    puts "      [dict get $r klayout] items added (KLayout's own reader: [dict get $r rdb])"
    expr 1
}
test "faults $groups_layout: each planted rule-group shape is reported by its own group alone (the deck run with each group off in turn)" {
    if {![info exists fault_base($groups_layout)]} { error "no good-layout result to plant into" }
    set bad {}
    foreach g $groups_names {
        set r [ivdl::plant::check_groups $fault_base($groups_layout) [file join $fault_dir $groups_layout] $g]
        set p [ivdl::plant::judge_groups $fault_base($groups_layout) $r [ivdl::plant::groups_expected $g]]
        if {[llength $p]} { lappend bad "$g off: [join $p {, }]" }
        puts "      $g off: [dict get $r klayout_cats]"
    }
    if {[llength $bad]} { error [join $bad {; }] }
    expr 1
}

# The judge itself: the good layout offered as each fault is "not caught"; a
# damage inside the tolerance (LVS must match, DRC the same: the good layout's
# own answer) is offered a property error instead, which must not pass as a match.
test "faults: the judge calls an unplanted layout not caught, for every expectation" {
    set n 0
    foreach layout [array names fault_base] {
        foreach f [ivdl::plant::faults $layout] {
            set e [dict get $f expect]
            set offered $fault_base($layout)
            if {[dict get $e lvs] eq "match" && [dict get $e drc_magic] eq "same" && [dict get $e drc_klayout] eq "same"} {
                dict set offered lvs reasons [list "device property (W/L) errors"]
                dict set offered lvs verdict mismatch
            }
            if {![llength [ivdl::plant::judge $fault_base($layout) $offered $e]]} {
                error "$layout [dict get $f name]: the good layout passes as caught"
            }
            incr n
        }
    }
    expr {$n == $faults_total}
}

puts "faults caught $faults_caught/$faults_total"
