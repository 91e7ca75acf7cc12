# The one list of figures not yet met (spec/open.tcl): reading it, printing
# it, and holding a run's rows against it.
#
# A row that FAILs must be on the list (same id, same conditions); a listed
# row that PASSes must come off it; a listed figure that a run measures again
# must still be the figure the list holds (within `tolerance`).  Tests, `make`
# and `make release` use only this list: no other file pins a failing row.
namespace eval ivdl::open {
    variable entries {}
    variable file ""
    # relative difference between a listed and a re-measured figure that is
    # still "the same figure" (ngspice on another machine moves the last digits)
    variable tolerance 0.02
    # where an entry's figure comes from:
    #   test    a test in `make test` measures the row at this condition
    #   make    `make` (the full form) measures it; its saved rows confirm it
    #   tool    only the entry's evidence command measures it
    #   notrun  the bench does not fit CI yet: the row is not measured in CI
    variable sources {test make tool notrun}
}

# The list file: IVDL_OPEN_LIST (a test's own list) or spec/open.tcl.
proc ivdl::open::path {} {
    if {[info exists ::env(IVDL_OPEN_LIST)] && $::env(IVDL_OPEN_LIST) ne ""} {
        return [file normalize $::env(IVDL_OPEN_LIST)]
    }
    return [file join [ivdl::top] spec open.tcl]
}

proc ivdl::open::load {} {
    variable entries
    variable file
    variable sources
    set f [path]
    if {$file eq $f} { return $entries }
    if {![file readable $f]} { error "open list $f: no such file" }
    # data, read in a safe interpreter like the spec table
    set i [interp create -safe]
    set fh [open $f r]; fconfigure $fh -encoding utf-8
    set text [read $fh]; close $fh
    if {[catch {$i eval $text; $i eval {set ::ivdl_open_rows}} list]} {
        interp delete $i
        error "open list [file tail $f]: [lindex [split $list \n] 0]"
    }
    interp delete $i
    set seen {}
    set n 0
    foreach e $list {
        incr n
        if {[catch {dict size $e}]} { error "open list [file tail $f]: entry $n is not a dict" }
        foreach k {id cond measured reason evidence source} {
            if {![dict exists $e $k] || [string trim [dict get $e $k]] eq ""} {
                error "open list [file tail $f]: entry $n ([expr {[dict exists $e id] ? [dict get $e id] : {no id}}]): field '$k' missing or empty"
            }
        }
        set id [dict get $e id]
        ivdl::spec::row $id
        if {[dict get $e source] ni $sources} {
            error "open list [file tail $f]: $id: source '[dict get $e source]' is not one of $sources"
        }
        if {[string first \n [dict get $e reason]] >= 0} { error "open list [file tail $f]: $id: the reason must be one line" }
        set key [list $id [dict get $e cond]]
        if {$key in $seen} { error "open list [file tail $f]: $id at '[dict get $e cond]' appears twice" }
        lappend seen $key
    }
    set entries $list
    set file $f
    return $entries
}

# The entry for row ID at conditions COND, or {}.
proc ivdl::open::entry {id cond} {
    foreach e [load] {
        if {[dict get $e id] eq $id && [dict get $e cond] eq $cond} { return $e }
    }
    return {}
}

proc ivdl::open::count {} { llength [load] }

# One line per entry, after a count line.
proc ivdl::open::print {{status {}}} {
    set l [load]
    puts "open figures: [llength $l]  ([file tail [path]]; a row leaves the list only by being fixed)"
    foreach e $l {
        set id [dict get $e id]
        set st [expr {[dict exists $status [list $id [dict get $e cond]]] ? "  \[[dict get $status [list $id [dict get $e cond]]]\]" : ""}]
        set m [dict get $e measured]
        puts [format "OPEN  %-20s %-34s %-22s %-20s %s  (%s: %s)%s" $id [dict get $e cond] \
                  [expr {[string match "not *" $m] ? $m : [ivdl::rows::_fmt $m]}] [ivdl::spec::limit_text $id] \
                  [dict get $e reason] [dict get $e source] [dict get $e evidence] $st]
    }
}

# Is the re-measured figure M the listed figure L?  Numbers (and lists of
# numbers) within the tolerance, or within RESOLUTION (the row's, in its unit:
# ivdl::spec::resolution) where that is more; anything else by text.
proc ivdl::open::same_figure {l m {resolution 0}} {
    variable tolerance
    if {[catch {llength $l}] || [catch {llength $m}] || [llength $l] != [llength $m] || ![llength $l]} {
        return [expr {$l eq $m}]
    }
    foreach a $l b $m {
        if {[string is double -strict $a] && [string is double -strict $b]} {
            if {[catch {expr {abs($a - $b) > max($tolerance * max(abs($a), abs($b)), $resolution) + 1e-12}} off] || $off} { return 0 }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

# Hold a run's rows (dicts with id verdict measured cond, as lib/rows.tcl
# saves them; `reason` on an unmeasured row) against the list.  Returns
# {problems confirmed}: problems, one line each (an empty list: the run
# agrees with the list); confirmed, the {id cond} of every entry this run
# measured failing with the listed figure.
proc ivdl::open::check {rows} {
    set problems {}
    set confirmed {}
    # a row measured at several points under one cond FAILs if any FAILs
    set verdict {}; set figure {}
    foreach r $rows {
        set key [list [dict get $r id] [dict get $r cond]]
        set m [expr {[dict exists $r reason] ? "not measured" : [dict get $r measured]}]
        if {![dict exists $verdict $key] || [dict get $r verdict] ne "PASS"} {
            dict set verdict $key [dict get $r verdict]
            dict set figure $key $m
        }
    }
    dict for {key v} $verdict {
        lassign $key id cond
        set e [entry $id $cond]
        set m [dict get $figure $key]
        if {$v eq "PASS"} {
            if {[llength $e]} { lappend problems "$id at '$cond' PASSes now ([ivdl::rows::_fmt $m]): take it off [file tail [path]]" }
            continue
        }
        if {![llength $e]} {
            lappend problems "$id at '$cond' FAILs ([ivdl::rows::_fmt $m]) and is not on [file tail [path]]"
            continue
        }
        set l [dict get $e measured]
        if {$m eq "not measured"} {
            if {![string match "not measured*" $l] && ![string match "not run*" $l]} {
                lappend problems "$id at '$cond' was not measured, but [file tail [path]] lists [ivdl::rows::_fmt $l]"
                continue
            }
        } elseif {![same_figure $l $m [ivdl::spec::resolution $id]]} {
            lappend problems "$id at '$cond' measures [ivdl::rows::_fmt $m], [file tail [path]] lists [ivdl::rows::_fmt $l]: update the entry"
            continue
        }
        lappend confirmed $key
    }
    return [list $problems $confirmed]
}
