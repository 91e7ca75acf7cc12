# Planted layout faults (CI): a registry of layouts, each with the faults
# to plant into it, and the cheap checks that must catch them (Magic
# drc(full), the KLayout full deck, netgen LVS).  Faults are made at test
# time from the good layout, never stored.  tests/test_faults.tcl drives it;
# tests/cases/faults/layouts.tcl registers the layouts (one call each).
#
#   ivdl::plant::register NAME PREPARE FAULTS
#     PREPARE  command prefix, called with a work folder; returns a dict:
#                cell       top cell
#                mag DIR  | gds FILE   the good layout (.mag folder or GDS)
#                schematic  SPICE netlist LVS compares with; schcell (default cell)
#                own_cells  cells netgen must not flatten (default the cell)
#                port_order (GDS only) the interface's pin order: a GDS holds no
#                           port order, so the extraction numbers the ports so
#     FAULTS   list of dicts, one per fault:
#                name       short id
#                kind       passed to the planter as IVDL_FAULT_KIND
#                planter    Magic script sourced on the loaded good cell
#                           (default lib/plant_magic.tcl: spacing/short/open
#                           by label); "" plants nothing in the layout
#                args       dict for the planter (IVDL_FAULT_ARGS); env: more env vars
#                schematic  command prefix called with {in out}: writes the
#                           schematic with the fault (a mis-size on the reference side)
#                expect     what must catch it, the right way:
#                  lvs         match | mismatch (no property error) | property (only)
#                              | pins (the pin list or its order only)
#                  drc_magic   same | RE (a drc(full) rule matching RE gains errors)
#                  drc_klayout same | RE (a deck category matching RE gains errors)
#                why        one line for the test name
#
#   ivdl::plant::check NAME FAULT DIR   -> result dict (FAULT "" = the good layout)
#   ivdl::plant::judge BASE RESULT EXPECT -> list of problems (empty: caught right)
#
# The KLayout deck's rule groups (below): one shape per group, each reported by
# that group alone, planted into a good layout's GDS (lib/plant_klayout.py):
#   ivdl::plant::check_groups BASE DIR ?OFF? -> result dict (BASE: the good check's result)
#   ivdl::plant::groups_expected ?OFF?      -> dict category -> items the deck must add
#   ivdl::plant::judge_groups BASE RESULT EXPECTED -> list of problems
namespace eval ivdl::plant {
    variable layouts {}
    variable prepared {}
    variable here [file dirname [file normalize [info script]]]
    # The groups ivdl::eda::klayout_cmd turns on, each with a shape only it reports
    # (sky130A_mr.drc; measured on the Lab 1 leaf: the deck with that group off does
    # not report it, every other group's shape still is): shape {layer/datatype W H}
    # in um; category and items: what the deck adds for it; needs: the groups the
    # deck runs it under (its floating-metal checks sit inside the back-end group).
    variable rule_groups {
        feol         {shape {66/20 0.10 1.0}  category poly.1a    items 1 needs {}
                      why "poly sliver 0.10 um wide (poly.1a: 0.15 um)"}
        beol         {shape {67/20 0.10 1.0}  category li.1       items 1 needs {}
                      why "local-interconnect sliver 0.10 um wide (li.1: 0.17 um)"}
        offgrid      {shape {67/20 1.003 1.0} category li_OFFGRID items 2 needs {}
                      why "li square whose right edge is 3 nm off the 5 nm grid (x.1b: its two vertices)"}
        floating_met {shape {68/20 1.0 1.0}   category m1.x       items 1 needs beol
                      why "met1 square on no contact or via (m1.x)"}
    }
}

proc ivdl::plant::register {name prepare faults} {
    variable layouts
    set names {}
    foreach f $faults {
        foreach k {name kind expect} {
            if {![dict exists $f $k]} { error "plant: layout $name: a fault without '$k'" }
        }
        if {[dict get $f name] in $names} { error "plant: layout $name: fault [dict get $f name] twice" }
        lappend names [dict get $f name]
    }
    dict set layouts $name [dict create prepare $prepare faults $faults]
}
proc ivdl::plant::names {} { variable layouts; dict keys $layouts }
proc ivdl::plant::faults {name} { variable layouts; dict get $layouts $name faults }

# The good layout of NAME, made once per run.
proc ivdl::plant::prepared {name dir} {
    variable layouts
    variable prepared
    if {![dict exists $prepared $name]} {
        set p [{*}[dict get $layouts $name prepare] [file join $dir prepare]]
        foreach k {schcell own_cells} {
            if {![dict exists $p $k]} { dict set p $k [dict get $p cell] }
        }
        dict set prepared $name $p
    }
    return [dict get $prepared $name]
}

# Plant FAULT (a dict from FAULTS, or "" for none) into NAME's good layout
# and run the checks.  Returns dict:
#   ok reason drc_magic N drc_why {rule n ...} klayout N klayout_cats {cat n ...}
#   lvs {verdict reasons report} plant_log
proc ivdl::plant::check {name fault dir} {
    variable here
    set p [prepared $name $dir]
    set tag [expr {$fault eq "" ? "good" : [dict get $fault name]}]
    set d [file join $dir $tag]
    file delete -force $d
    set cell [dict get $p cell]
    set res [dict create ok 0 reason "" drc_magic "" drc_why {} klayout "" klayout_cats {} lvs {} plant_log ""]
    set env {}
    if {$fault ne "" && [dict exists $fault planter] && [dict get $fault planter] eq ""} {
        # nothing planted in the layout
    } elseif {$fault ne ""} {
        set pl [expr {[dict exists $fault planter] ? [dict get $fault planter] : [file join $here plant_magic.tcl]}]
        dict set env IVDL_FAULT $pl
        dict set env IVDL_FAULT_KIND [dict get $fault kind]
        if {[dict exists $fault args]} { dict set env IVDL_FAULT_ARGS [dict get $fault args] }
        if {[dict exists $fault env]} { set env [dict merge $env [dict get $fault env]] }
    }
    set chk [file join $d magic]
    if {[dict exists $p mag]} {
        dict set env IVDL_MAGDIR [dict get $p mag]
        dict set env IVDL_NO_RC 1
        set script [file join $here magic_checks.tcl]
        set lay [file join $chk ${cell}_lvs.spice]
    } else {
        dict set env IVDL_GDS [dict get $p gds]
        if {[dict exists $p port_order]} { dict set env IVDL_PORT_ORDER [dict get $p port_order] }
        set script [file join $here plant_gds_checks.tcl]
        set lay [file join $chk ${cell}_lay.spice]
    }
    dict set env IVDL_CELL $cell
    dict set env IVDL_OUTDIR $chk
    lassign [ivdl::eda::magic $chk $script $env] code text
    dict set res plant_log [join [regexp -all -inline -line {^PLANT: .*$} $text] \n]
    if {[regexp -line {^CHECK_ERROR (.*)$} $text -> err]} {
        dict set res reason $err
        return $res
    }
    if {![regexp {CHECK_DONE} $text]} {
        set err ""
        regexp -line {^Error parsing "[^"]*": (.*)$} $text -> err
        regexp -line {^plant.*: .*$} $text err
        dict set res reason "Magic checks did not finish: [string trim $err] (see [file join $chk magic.log])"
        return $res
    }
    dict set res drc_magic [ivdl::eda::magic_drc_count $text]
    set why {}
    foreach {- r n} [regexp -all -inline -line {^DRC_WHY \{(.*)\} (\d+)$} $text] { dict incr why $r $n }
    dict set res drc_why $why
    lassign [ivdl::eda::klayout_drc [file join $chk $cell.gds] $cell [file join $d klayout]] n why
    if {$n eq ""} { dict set res reason "KLayout: $why"; return $res }
    dict set res klayout $n
    dict set res klayout_cats [ivdl::eda::lyrdb_categories [file join $d klayout $cell.lyrdb]]
    dict set res gds [file join $chk $cell.gds]
    dict set res cell $cell
    set sch [dict get $p schematic]
    if {$fault ne "" && [dict exists $fault schematic]} {
        set s2 [file join $d [file tail $sch]]
        {*}[dict get $fault schematic] $sch $s2
        set sch $s2
    }
    if {![file exists $lay]} { dict set res reason "no extracted netlist $lay"; return $res }
    dict set res lvs [ivdl::eda::lvs $lay $cell $sch [dict get $p schcell] [file join $d lvs] [dict get $p own_cells]]
    dict set res ok 1
    return $res
}

proc ivdl::plant::_count {d re} {
    set n 0
    dict for {k v} $d { if {[regexp -- $re $k]} { incr n $v } }
    return $n
}

# Did the right check catch the fault, for the right reason, and only it?
proc ivdl::plant::judge {base res expect} {
    if {![dict get $res ok]} { return [list [dict get $res reason]] }
    set bad {}
    set lvs [dict get $res lvs]
    set reasons [dict get $lvs reasons]
    set prop [expr {"device property (W/L) errors" in $reasons}]
    set mism [expr {[lsearch -regexp $reasons {do not match}] >= 0}]
    set pins [expr {[lsearch -regexp $reasons {^pin}] >= 0}]
    switch -- [dict get $expect lvs] {
        match    { if {[dict get $lvs verdict] ne "match"} { lappend bad "LVS should still match: $reasons" } }
        mismatch { if {!$mism || $prop} { lappend bad "LVS should fail on connectivity only, got: [expr {$reasons eq {} ? {match} : $reasons}]" } }
        property { if {!$prop || $mism || $pins} { lappend bad "LVS should fail on device properties only, got: [expr {$reasons eq {} ? {match} : $reasons}]" } }
        pins     { if {!$pins || $prop || $mism} { lappend bad "LVS should fail on the pin list only, got: [expr {$reasons eq {} ? {match} : $reasons}]" } }
        default  { error "plant: expect lvs [dict get $expect lvs]?" }
    }
    foreach {k count cats label} {drc_magic drc_magic drc_why "Magic drc(full)" drc_klayout klayout klayout_cats "KLayout deck"} {
        set e [dict get $expect $k]
        if {$e eq "same"} {
            if {[dict get $res $count] != [dict get $base $count]} {
                lappend bad "$label count changed [dict get $base $count] -> [dict get $res $count]: [dict get $res $cats]"
            }
        } elseif {[_count [dict get $res $cats] $e] <= [_count [dict get $base $cats] $e]} {
            lappend bad "$label shows no new '$e' error (got [dict get $res $cats])"
        }
    }
    return $bad
}

# ---- the KLayout deck's rule groups

proc ivdl::plant::rule_groups {} { variable rule_groups; return $rule_groups }

# What the deck must add for the planted shapes with the groups OFF turned off:
# dict category -> items, for every group that still runs (with all it needs).
proc ivdl::plant::groups_expected {{off {}}} {
    variable rule_groups
    set want {}
    dict for {g r} $rule_groups {
        set runs 1
        foreach n [concat $g [dict get $r needs]] { if {$n in $off} { set runs 0 } }
        if {$runs} { dict set want [dict get $r category] [dict get $r items] }
    }
    return $want
}

# Plant every group's shape into the good layout's GDS (BASE: the result of
# `check NAME "" DIR`), run the deck with the groups OFF turned off, and read its
# report twice: ivdl::eda's count and categories, and KLayout's own report reader.
# Returns dict ok reason klayout N klayout_cats {cat n ...} rdb N rdb_cats {cat n ...}.
proc ivdl::plant::check_groups {base dir {off {}}} {
    variable here
    variable rule_groups
    set res [dict create ok 0 reason "" klayout "" klayout_cats {} rdb "" rdb_cats {}]
    set cell [dict get $base cell]
    set py [file join $here plant_klayout.py]
    # planted once per good GDS (the runs with a group off read the same file)
    set gds [file join $dir groups_planted ${cell}.gds]
    if {![file exists $gds] || [file mtime $gds] < [file mtime [dict get $base gds]]} {
        file delete -force [file dirname $gds]
        file mkdir [file dirname $gds]
        set shapes [lmap {g r} $rule_groups { join [dict get $r shape] : }]
        if {[catch {exec klayout -b -r $py -rd job=plant -rd src=[dict get $base gds] -rd cell=$cell \
                        -rd dst=$gds -rd shapes=$shapes 2>@1} out] || ![file exists $gds]} {
            dict set res reason "planting the rule-group shapes failed: [string range $out 0 300]"
            return $res
        }
    }
    set d [file join $dir groups[expr {[llength $off] ? "_[join $off _]_off" : ""}]]
    file delete -force $d
    lassign [ivdl::eda::klayout_drc $gds $cell [file join $d klayout] $off] n why
    if {$n eq ""} { dict set res reason "KLayout: $why"; return $res }
    set rpt [file join $d klayout $cell.lyrdb]
    dict set res klayout $n
    dict set res klayout_cats [ivdl::eda::lyrdb_categories $rpt]
    if {[catch {exec klayout -b -r $py -rd job=read -rd rpt=$rpt 2>@1} out]
        || ![regexp -line {^ITEMS (\d+)$} $out -> nr]} {
        dict set res reason "KLayout's report reader failed: [string range $out 0 300]"
        return $res
    }
    dict set res rdb $nr
    foreach {- c k} [regexp -all -inline -line {^CATEGORY (\S+) (\d+)$} $out] { dict set res rdb_cats $c $k }
    dict set res ok 1
    return $res
}

# Did the deck add exactly the EXPECTED items (dict category -> n) over the good
# layout's BASE, and is its report read right (count = the items the categories
# hold = KLayout's own reading)?  Returns the problems (empty: right).
proc ivdl::plant::judge_groups {base res expected} {
    if {![dict get $res ok]} { return [list [dict get $res reason]] }
    set bad {}
    set cats [dict get $res klayout_cats]
    set sum 0
    dict for {c n} $cats { incr sum $n }
    if {$sum != [dict get $res klayout]} { lappend bad "the report's count [dict get $res klayout] is not the $sum items its categories hold" }
    if {[dict get $res rdb] != [dict get $res klayout]} { lappend bad "the report is read as [dict get $res klayout] items, KLayout reads [dict get $res rdb]" }
    if {[lsort -stride 2 $cats] ne [lsort -stride 2 [dict get $res rdb_cats]]} {
        lappend bad "the report's categories are read as {$cats}, KLayout reads {[dict get $res rdb_cats]}"
    }
    set want 0
    dict for {c n} $expected { incr want $n }
    set added [expr {[dict get $res klayout] - [dict get $base klayout]}]
    if {$added != $want} { lappend bad "the deck added $added items, $want expected" }
    set bcats [dict get $base klayout_cats]
    foreach c [lsort -unique [concat [dict keys $bcats] [dict keys $cats] [dict keys $expected]]] {
        set got [expr {([dict exists $cats $c] ? [dict get $cats $c] : 0) - ([dict exists $bcats $c] ? [dict get $bcats $c] : 0)}]
        set exp [expr {[dict exists $expected $c] ? [dict get $expected $c] : 0}]
        if {$got != $exp} { lappend bad "$c: $got items added, $exp expected" }
    }
    return $bad
}
