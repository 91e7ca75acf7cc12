# Reading the spec table (spec/spec.tcl) and judging a measured value.
namespace eval ivdl::spec {
    variable rows {}
}

proc ivdl::spec::load {} {
    variable rows
    if {[llength $rows]} { return $rows }
    set f [file join [ivdl::top] spec spec.tcl]
    # The table is data: read it in a safe interpreter so it cannot run code.
    set i [interp create -safe]
    set fh [open $f r]; fconfigure $fh -encoding utf-8
    set text [read $fh]; close $fh
    $i eval $text
    set rows [$i eval {set ::ivdl_spec_rows}]
    interp delete $i
    set seen {}
    foreach r $rows {
        foreach k {id lab quantity kind limit unit cond brief revised} {
            if {![dict exists $r $k]} { error "spec row [dict get $r id]: field '$k' missing" }
        }
        if {[dict get $r id] in $seen} { error "spec row [dict get $r id] appears twice" }
        lappend seen [dict get $r id]
    }
    return $rows
}

proc ivdl::spec::row {id} {
    foreach r [load] { if {[dict get $r id] eq $id} { return $r } }
    error "no spec row '$id' in spec/spec.tcl"
}

# The limit in force: the revised one when Lab 1 revised it.
proc ivdl::spec::limit {id} {
    set r [row $id]
    set rev [dict get $r revised]
    if {[dict size $rev] && [dict exists $rev limit]} { return [dict get $rev limit] }
    return [dict get $r limit]
}

proc ivdl::spec::limit_text {id} {
    set r [row $id]
    set l [limit $id]
    set u [dict get $r unit]
    switch -- [dict get $r kind] {
        min   { return ">= $l $u" }
        max   { return "<= $l $u" }
        set   { return "in {$l}" }
        list  { return "= {$l}" }
        band  { return "covers [lindex $l 0]-[lindex $l 1] $u" }
        range { return "[lindex $l 0]..[lindex $l 1] $u" }
        zero  { return "0 $u" }
        match { return "match" }
    }
}

# Judge a measured value against row id.  Returns PASS or FAIL.
# A value that is not a proper measurement is always FAIL.
proc ivdl::spec::judge {id measured} {
    return [judge_limit [dict get [row $id] kind] [limit $id] $measured]
}

# The comparison itself, for a kind and a limit.
proc ivdl::spec::judge_limit {kind l measured} {
    switch -- $kind {
        min - max {
            if {![string is double -strict $measured]} { return FAIL }
            if {$kind eq "min"} { set ok [expr {$measured >= $l}] } else { set ok [expr {$measured <= $l}] }
        }
        range {
            if {![string is double -strict $measured]} { return FAIL }
            set ok [expr {$measured >= [lindex $l 0] && $measured <= [lindex $l 1]}]
        }
        zero {
            if {![string is integer -strict $measured]} { return FAIL }
            set ok [expr {$measured == 0}]
        }
        set {
            if {![llength $measured]} { return FAIL }
            set ok 1
            foreach m $measured { if {$m ni $l} { set ok 0 } }
        }
        list {
            # one measured value per setting, in order, each equal to its limit
            if {[llength $measured] != [llength $l]} { return FAIL }
            set ok 1
            foreach m $measured x $l { if {$m ne $x} { set ok 0 } }
        }
        band {
            if {[llength $measured] != 2} { return FAIL }
            lassign $measured lo hi
            if {![string is double -strict $lo] || ![string is double -strict $hi]} { return FAIL }
            set ok [expr {$lo <= [lindex $l 0] && $hi >= [lindex $l 1]}]
        }
        match { set ok [expr {$measured eq "match"}] }
        default { error "unknown spec kind '$kind'" }
    }
    return [expr {$ok ? "PASS" : "FAIL"}]
}
