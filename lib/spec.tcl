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
    set all [$i eval {set ::ivdl_spec_rows}]
    interp delete $i
    # checked whole before it is kept: a table with a bug stays an error on every load
    set seen {}
    foreach r $all {
        foreach k {id lab quantity kind limit unit cond brief revised} {
            if {![dict exists $r $k]} { error "spec row [dict get $r id]: field '$k' missing" }
        }
        set id [dict get $r id]
        if {$id in $seen} { error "spec row $id appears twice" }
        lappend seen $id
        # the limits must be well formed for the kind and domain: a spec bug is an error here,
        # not a FAIL (or a PASS) of some measurement later
        set dom [expr {[dict exists $r domain] ? [dict get $r domain] : ""}]
        set why [check_limit [dict get $r kind] [dict get $r limit] $dom]
        if {$why ne ""} { error "spec row $id: $why" }
        set rev [dict get $r revised]
        if {[llength $rev]} {
            if {[llength $rev] % 2 || ![dict exists $rev limit] || ![dict exists $rev reason]} {
                error "spec row $id: revised is not {limit L reason R}"
            }
            set why [check_limit [dict get $r kind] [dict get $rev limit] $dom]
            if {$why ne ""} { error "spec row $id: revised $why" }
        }
        set why [check_resolution $r]
        if {$why ne ""} { error "spec row $id: $why" }
    }
    set rows $all
    return $rows
}

proc ivdl::spec::row {id} {
    foreach r [load] { if {[dict get $r id] eq $id} { return $r } }
    error "no spec row '$id' in spec/spec.tcl"
}

# A row's optional resolution field: "" when absent or well formed ({value V
# reason R}, V > 0, on a min, max or range row), else what is wrong.
proc ivdl::spec::check_resolution {r} {
    if {![dict exists $r resolution]} { return "" }
    set res [dict get $r resolution]
    if {[catch {llength $res} n] || $n % 2 || ![dict exists $res value] || ![dict exists $res reason]} {
        return "resolution is not {value V reason R}"
    }
    if {![string is double -strict [dict get $res value]] || [dict get $res value] <= 0} {
        return "resolution value '[dict get $res value]' is not a positive number"
    }
    if {[string trim [dict get $res reason]] eq ""} { return "resolution has no reason" }
    if {[dict get $r kind] ni {min max range}} { return "resolution on a [dict get $r kind] row (min, max or range only)" }
    return ""
}

# The smallest difference row ID's measurement resolves, in its unit (its
# `resolution` field), or 0 (none given, or no such row): two figures closer
# than this are the same figure (ivdl::open::same_figure).
proc ivdl::spec::resolution {id} {
    if {[catch {row $id} r] || ![dict exists $r resolution]} { return 0 }
    return [dict get $r resolution value]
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

# The domain of a row's measured value: its `domain` field, or the kind's
# default (nonneg for min/max/range/band; "" for zero/set/list/match).
proc ivdl::spec::domain {id} {
    set r [row $id]
    if {[dict exists $r domain]} { return [dict get $r domain] }
    return [default_domain [dict get $r kind]]
}

# Judge a measured value against row id (its limit in force and its domain).
# Returns PASS or FAIL, never an error for any measured string: a value that
# is not a proper measurement (see the header of spec/spec.tcl) is FAIL.
proc ivdl::spec::judge {id measured} {
    return [judge_limit [dict get [row $id] kind] [limit $id] $measured [domain $id]]
}

# The comparison itself, for a kind and a limit (and the measured value's
# domain: nonneg or signed, for the numeric kinds; "" takes the kind's default).
# A value that is not a proper measurement is always FAIL; judge_limit never
# raises an error for any measured string.  A malformed limit or an unknown
# kind or domain is an error: that is a bug of the spec, not of the measurement.
proc ivdl::spec::judge_limit {kind l measured {domain ""}} {
    set why [check_limit $kind $l $domain]
    if {$why ne ""} { error $why }
    if {$domain eq ""} { set domain [default_domain $kind] }
    if {[catch {_judge $kind $l $measured $domain} v]} { return FAIL }
    return $v
}

proc ivdl::spec::_judge {kind l measured domain} {
    switch -- $kind {
        min - max {
            if {![number $measured $domain x]} { return FAIL }
            if {$kind eq "min"} { set ok [expr {$x >= $l}] } else { set ok [expr {$x <= $l}] }
        }
        range {
            if {![number $measured $domain x]} { return FAIL }
            set ok [expr {$x >= [lindex $l 0] && $x <= [lindex $l 1]}]
        }
        band {
            if {![string is list $measured] || [llength $measured] != 2} { return FAIL }
            lassign $measured lo hi
            if {![number $lo $domain lo] || ![number $hi $domain hi] || $lo > $hi} { return FAIL }
            set ok [expr {$lo <= [lindex $l 0] && $hi >= [lindex $l 1]}]
        }
        zero {
            if {![count $measured n]} { return FAIL }
            set ok [expr {$n == 0}]
        }
        set {
            if {![string is list $measured] || ![llength $measured]} { return FAIL }
            set ok 1
            foreach m $measured {
                if {![count $m n]} { return FAIL }
                if {![_in $n $l]} { set ok 0 }
            }
        }
        list {
            # one measured value per setting, in order, each equal to its limit
            if {![string is list $measured] || [llength $measured] != [llength $l]} { return FAIL }
            set ok 1
            foreach m $measured x $l {
                if {![count $m n]} { return FAIL }
                if {$n != $x} { set ok 0 }
            }
        }
        match { set ok [expr {$measured eq "match"}] }
        default { error "unknown spec kind '$kind'" }
    }
    return [expr {$ok ? "PASS" : "FAIL"}]
}

proc ivdl::spec::_in {n l} {
    foreach x $l { if {$n == $x} { return 1 } }
    return 0
}

# A plain decimal number, finite, in the domain: sets varname to its value.
# "1.5", "-0.25", "4.17e-10" are numbers; "1.5mA", "2 GHz", " 1.5", "0x10",
# "017", "NaN", "Inf", "1e999" (overflows to Inf) and "" are not.
proc ivdl::spec::number {s domain varname} {
    upvar 1 $varname x
    if {![regexp {^[-+]?(0|[1-9][0-9]*)?(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $s] || ![regexp {[0-9]} [lindex [split $s eE] 0]]} { return 0 }
    if {[catch {expr {double($s)}} v]} { return 0 }
    # finite: NaN is not equal to itself, Inf is beyond the largest double
    if {$v != $v || abs($v) > 1.7976931348623157e308} { return 0 }
    if {$domain eq "nonneg" && $v < 0} { return 0 }
    set x $v
    return 1
}

# A count or a number of cycles: a plain non-negative decimal integer.
proc ivdl::spec::count {s varname} {
    upvar 1 $varname n
    if {![regexp {^(0|[1-9][0-9]*)$} $s]} { return 0 }
    set n $s
    return 1
}

proc ivdl::spec::default_domain {kind} {
    expr {$kind in {min max range band} ? "nonneg" : ""}
}

# Why a limit is malformed for its kind and domain ("" when it is well formed).
proc ivdl::spec::check_limit {kind l {domain ""}} {
    if {$kind ni {min max range band zero set list match}} { return "unknown spec kind '$kind'" }
    if {$domain ne "" && $kind ni {min max range band}} { return "a $kind row takes no domain (got '$domain')" }
    if {$domain eq ""} { set domain [default_domain $kind] }
    if {$kind in {min max range band} && $domain ni {nonneg signed}} { return "unknown domain '$domain' (nonneg or signed)" }
    switch -- $kind {
        min - max {
            if {![number $l $domain -]} { return "$kind limit '$l' is not a finite number in domain $domain" }
        }
        range - band {
            if {![string is list $l] || [llength $l] != 2} { return "$kind limit '$l' is not {lo hi}" }
            lassign $l lo hi
            if {![number $lo $domain a] || ![number $hi $domain b]} { return "$kind limit '$l' is not two finite numbers in domain $domain" }
            if {$a > $b} { return "$kind limit '$l': lo > hi" }
        }
        zero { if {$l ne "0"} { return "zero limit '$l' is not 0" } }
        set - list {
            if {![string is list $l] || ![llength $l]} { return "$kind limit '$l' is not a list" }
            foreach x $l { if {![count $x -]} { return "$kind limit '$l': '$x' is not a non-negative integer" } }
        }
        match { if {$l ne "match"} { return "match limit '$l' is not 'match'" } }
    }
    return ""
}
