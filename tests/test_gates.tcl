# Gates at their limits, generated from spec/spec.tcl (issue 15 item 6): for
# every row (no hand list of ids) and every side of its kind, a value just past
# the limit FAILs and one just inside PASSes; physically impossible values
# (NaN, Inf, -Inf, empty, a unit typo, a negative figure in a nonneg domain, a
# fraction or negative count, a reversed band, not a list) FAIL.  Every case is
# judged through ivdl::spec::judge ID, so the limit in force (revised or not)
# and the row's domain are the ones used.

namespace eval gates {
    variable total 0
    variable rows_done {}
    variable kinds_done {}
    # the sides every row of a kind must have cases on
    variable need {
        min   {lo-at lo-inside lo-past}
        max   {hi-at hi-inside hi-past}
        range {lo-at lo-inside lo-past hi-at hi-inside hi-past}
        band  {lo-at lo-inside lo-past hi-at hi-inside hi-past}
        set   {member all-members below-min above-max between outsider-in-list}
        list  {exact first-off last-off too-few too-many swapped}
        zero  {zero one}
        match {match mismatch}
    }
    # impossible values every row must FAIL, besides its kind's own
    variable need_impossible {nan inf -inf empty unit-typo not-a-list}
}

# a relative step of 1e-6 of the figure (1e-6 at 0): the next value "just" off
proc gates::step {x} { expr {$x == 0 ? 1e-6 : 1e-6 * abs($x)} }
proc gates::up {x} { expr {$x + [step $x]} }
proc gates::dn {x} { expr {$x - [step $x]} }
# the unit glued on or spaced (a figure written with its unit) and an SI prefix
proc gates::typos {v unit} {
    set u [lindex [split $unit] 0]
    if {$u eq "" || [string is double $u]} { set u x }
    return [list "$v$u" "$v $u" "${v}m" "${v}k" "${v}e" "$v%"]
}

# The cases of one row: a list of {side measured expected}.
proc gates::cases {id} {
    set r [ivdl::spec::row $id]
    set kind [dict get $r kind]
    set l [ivdl::spec::limit $id]
    set dom [ivdl::spec::domain $id]
    set unit [dict get $r unit]
    set c {}
    switch -- $kind {
        min {
            lappend c [list lo-at $l PASS] [list lo-inside [up $l] PASS] [list lo-past [dn $l] FAIL]
            set ok [up $l]
            set int [expr {int(ceil($l)) + 1}]
        }
        max {
            lappend c [list hi-at $l PASS] [list hi-inside [dn $l] PASS] [list hi-past [up $l] FAIL]
            set ok [dn $l]
            set int [expr {int(floor($l))}]
        }
        range {
            lassign $l lo hi
            lappend c [list lo-at $lo PASS] [list lo-inside [up $lo] PASS] [list lo-past [dn $lo] FAIL] \
                      [list hi-at $hi PASS] [list hi-inside [dn $hi] PASS] [list hi-past [up $hi] FAIL] \
                      [list middle [expr {($lo + $hi) / 2.0}] PASS]
            set ok [expr {($lo + $hi) / 2.0}]
            set int [expr {int(ceil($lo))}]
            if {$int > $hi} { set int "" }
        }
        band {
            # the measured band must cover the limit band: wider is inside, narrower is past
            lassign $l lo hi
            set wlo [expr {$dom eq "nonneg" && [dn $lo] < 0 ? 0.0 : [dn $lo]}]
            lappend c [list lo-at [list $lo $hi] PASS] [list hi-at [list $lo $hi] PASS] \
                      [list lo-inside [list $wlo $hi] PASS] [list lo-past [list [up $lo] $hi] FAIL] \
                      [list hi-inside [list $lo [up $hi]] PASS] [list hi-past [list $lo [dn $hi]] FAIL] \
                      [list both-inside [list $wlo [up $hi]] PASS] \
                      [list reversed [list $hi $lo] FAIL] [list reversed-wide [list [up $hi] $wlo] FAIL] \
                      [list one-number $lo FAIL] [list three-numbers [list $wlo [up $hi] [up $hi]] FAIL] \
                      [list half-infinite [list $wlo Inf] FAIL] [list half-infinite [list -Inf [up $hi]] FAIL] \
                      [list nan-end [list $wlo NaN] FAIL] [list nan-end [list NaN [up $hi]] FAIL] \
                      [list empty-end [list {} [up $hi]] FAIL] \
                      [list unit-typo [list ${wlo}[lindex $unit 0] [up $hi][lindex $unit 0]] FAIL] \
                      [list unit-typo [list $wlo "[up $hi] [lindex $unit 0]"] FAIL] \
                      [list nothing-locked {0 0} FAIL]
            if {$dom eq "nonneg"} {
                lappend c [list negative [list [expr {-[up $hi]}] [up $hi]] FAIL]
            }
            set ok [list $wlo [up $hi]]
            set int ""
        }
        set {
            set mn [tcl::mathfunc::min {*}$l]; set mx [tcl::mathfunc::max {*}$l]
            foreach m $l { lappend c [list member $m PASS] [list member [list $m $m] PASS] }
            lappend c [list all-members $l PASS] [list all-members [lreverse $l] PASS] \
                      [list below-min [expr {$mn - 1}] FAIL] [list above-max [expr {$mx + 1}] FAIL] \
                      [list between [expr {$mn + 0.5}] FAIL] [list between [expr {$mx - 0.5}] FAIL] \
                      [list outsider-in-list [concat $l [expr {$mx + 1}]] FAIL] \
                      [list outsider-in-list [concat [expr {$mn - 1}] $l] FAIL] \
                      [list fraction [concat $l 0.5] FAIL] [list negative -$mn FAIL] [list negative -1 FAIL] \
                      [list as-real $mn.0 FAIL] [list hex [format 0x%x $mn] FAIL] [list leading-zero 0$mn FAIL] \
                      [list unit-typo [concat $l "${mn}cycles"] FAIL] [list nan-member [list $mn NaN] FAIL] \
                      [list sublist [list $l] FAIL]
            # a gap in the set: a value between members that is not one
            for {set i $mn} {$i <= $mx} {incr i} {
                if {$i ni $l} { lappend c [list gap $i FAIL] }
            }
            set ok $mn
            set int ""
        }
        list {
            set n [llength $l]
            lappend c [list exact $l PASS] \
                      [list first-off [lreplace $l 0 0 [expr {[lindex $l 0] - 1}]] FAIL] \
                      [list first-off [lreplace $l 0 0 [expr {[lindex $l 0] + 1}]] FAIL] \
                      [list last-off [lreplace $l end end [expr {[lindex $l end] - 1}]] FAIL] \
                      [list last-off [lreplace $l end end [expr {[lindex $l end] + 1}]] FAIL] \
                      [list too-few [lrange $l 0 end-1] FAIL] [list too-few [lrange $l 1 end] FAIL] \
                      [list too-many [concat $l [lindex $l end]] FAIL] \
                      [list too-many [concat $l [expr {[lindex $l end] + 1}]] FAIL]
            # every element off by one, both ways
            for {set i 0} {$i < $n} {incr i} {
                set x [lindex $l $i]
                lappend c [list element-off [lreplace $l $i $i [expr {$x - 1}]] FAIL] \
                          [list element-off [lreplace $l $i $i [expr {$x + 1}]] FAIL] \
                          [list element-fraction [lreplace $l $i $i $x.5] FAIL] \
                          [list element-real [lreplace $l $i $i $x.0] FAIL]
            }
            # two swapped (neighbours that differ)
            for {set i 0} {$i < $n - 1} {incr i} {
                set a [lindex $l $i]; set b [lindex $l [expr {$i + 1}]]
                if {$a ne $b} { lappend c [list swapped [lreplace $l $i [expr {$i + 1}] $b $a] FAIL] }
            }
            lappend c [list reversed [lreverse $l] [expr {[lreverse $l] eq $l ? "PASS" : "FAIL"}]] \
                      [list sorted-set [lsort -unique $l] [expr {[lsort -unique $l] eq $l ? "PASS" : "FAIL"}]] \
                      [list negative [lreplace $l 0 0 -[lindex $l 0]] FAIL] \
                      [list nan-member [lreplace $l 0 0 NaN] FAIL] \
                      [list hex [lreplace $l 0 0 [format 0x%x [lindex $l 0]]] FAIL] \
                      [list leading-zero [lreplace $l 0 0 0[lindex $l 0]] FAIL] \
                      [list unit-typo [lreplace $l 0 0 "[lindex $l 0]cycles"] FAIL] \
                      [list sublist [list $l] FAIL]
            set ok ""
            set int ""
        }
        zero {
            lappend c [list zero 0 PASS] [list one 1 FAIL] [list many 1000000 FAIL] \
                      [list negative -1 FAIL] [list fraction 0.5 FAIL] [list as-real 0.0 FAIL] \
                      [list negative-zero -0 FAIL] [list hex 0x0 FAIL] [list leading-zero 00 FAIL] \
                      [list unit-typo 0errors FAIL] [list unit-typo "0 errors" FAIL] [list unit-typo "0 $unit" FAIL] \
                      [list two-counts {0 0} FAIL] [list word none FAIL] [list padded " 0" FAIL]
            set ok ""
            set int ""
        }
        match {
            lappend c [list match match PASS] [list mismatch mismatch FAIL] \
                      [list case Match FAIL] [list case MATCH FAIL] [list padded " match" FAIL] \
                      [list padded "match " FAIL] [list words "match match" FAIL] [list braced "{match}" FAIL] \
                      [list unit-typo "match $unit" FAIL] [list unit-typo matched FAIL] \
                      [list number 1 FAIL] [list number 0 FAIL] [list word pass FAIL] [list word PASS FAIL]
            set ok ""
            set int ""
        }
        default { error "spec row $id: kind '$kind' has no gate cases" }
    }
    # ---- impossible values, every row
    lappend c [list nan NaN FAIL] [list nan nan FAIL] [list nan -NaN FAIL] \
              [list inf Inf FAIL] [list inf inf FAIL] [list inf Infinity FAIL] [list inf 1e999 FAIL] \
              [list -inf -Inf FAIL] [list -inf -inf FAIL] [list -inf -1e999 FAIL] \
              [list empty "" FAIL] [list empty " " FAIL] [list empty {{}} FAIL] \
              [list not-a-list "\{" FAIL] [list not-a-list "\{$l" FAIL] [list not-a-list "\"x" FAIL]
    if {$kind in {min max range}} {
        foreach t [typos $ok $unit] { lappend c [list unit-typo $t FAIL] }
        lappend c [list unit-typo "$ok\n" FAIL] [list padded " $ok" FAIL] [list padded "$ok " FAIL] \
                  [list two-numbers [list $ok $ok] FAIL] [list word none FAIL] [list word match FAIL]
        # a figure the judge would read as a passing number, written as hex / with a leading zero
        if {$int ne "" && ($dom eq "signed" || $int >= 0)} {
            lappend c [list hex [format 0x%x $int] FAIL] [list leading-zero 0$int FAIL]
        }
        if {$dom eq "nonneg"} {
            # the magnitude would pass a max row: only the domain fails it
            lappend c [list negative [expr {-$ok}] FAIL] [list negative -1 FAIL] [list negative -1e-300 FAIL]
            if {$kind eq "max"} { lappend c [list zero 0 PASS] [list zero 0.0 PASS] }
        } else {
            # signed: a negative figure is a measurement, judged by the limit alone
            lappend c [list signed-negative -1 [expr {-1 >= $l ? "PASS" : "FAIL"}]]
        }
    }
    return $c
}

# Judge every case of a row; an error lists the cases that went wrong.
proc gates::check {id cases} {
    variable need
    variable need_impossible
    set kind [dict get [ivdl::spec::row $id] kind]
    set bad {}
    set sides {}
    foreach e $cases {
        lassign $e side m want
        dict set sides $side 1
        if {[catch {ivdl::spec::judge $id $m} got]} { set got "error: $got" }
        if {$got ne $want} { lappend bad "$side [list $m]: $got, expected $want" }
    }
    set req [concat [dict get $need $kind] $need_impossible]
    if {$kind in {min max range band} && [ivdl::spec::domain $id] eq "nonneg"} { lappend req negative }
    if {$kind in {zero set}} { lappend req negative fraction }
    if {$kind eq "band"} { lappend req reversed }
    foreach s $req { if {![dict exists $sides $s]} { lappend bad "no case on side '$s'" } }
    if {[llength $bad]} { error "[llength $bad] of [llength $cases] cases wrong: [join [lrange $bad 0 5] {; }]" }
    return 1
}

foreach gates::r [ivdl::spec::load] {
    set gates::id [dict get $gates::r id]
    set gates::kind [dict get $gates::r kind]
    set gates::c [gates::cases $gates::id]
    incr gates::total [llength $gates::c]
    lappend gates::rows_done $gates::id
    lappend gates::kinds_done $gates::kind
    test "gate $gates::id ($gates::kind): [llength $gates::c] cases" [list gates::check $gates::id $gates::c]
}

test "gate: a signed domain takes a negative figure, a nonneg one does not; bad limits are spec errors" {
    set ok [expr {[ivdl::spec::judge_limit min -1 -0.5 signed] eq "PASS" &&
                  [ivdl::spec::judge_limit min -1 -1.5 signed] eq "FAIL" &&
                  [ivdl::spec::judge_limit max 1 -0.5 signed] eq "PASS" &&
                  [ivdl::spec::judge_limit max 1 -0.5 nonneg] eq "FAIL" &&
                  [ivdl::spec::judge_limit max 1 -0.5] eq "FAIL" &&
                  [ivdl::spec::judge_limit range {-2 -1} -1.5 signed] eq "PASS" &&
                  [ivdl::spec::judge_limit band {0 1} {-0.5 1.5} signed] eq "PASS" &&
                  [ivdl::spec::judge_limit band {0 1} {-0.5 1.5}] eq "FAIL"}]
    foreach {kind l dom} {max -1 "" min NaN "" min Inf "" max 1e999 "" range {2 1} "" range {1} "" band {1 Inf} ""
                          band {2.4 1.6} "" set {} "" set {32 33.5} "" list {512 -1} "" zero 1 "" match yes ""
                          zero 0 signed max 1 positive between 1 ""} {
        if {![catch {ivdl::spec::judge_limit $kind $l 1 $dom}]} { puts "  limit $kind {$l} $dom accepted"; set ok 0 }
        if {[ivdl::spec::check_limit $kind $l $dom] eq ""} { puts "  check_limit $kind {$l} $dom empty"; set ok 0 }
    }
    set ok
}

test "gate: every row of spec/spec.tcl and every kind has its gate cases" {
    set rows [ivdl::spec::load]
    set m [llength $gates::rows_done]
    puts "gate cases: $gates::total over $m rows (every row of spec/spec.tcl)"
    set ids [lmap r $rows {dict get $r id}]
    set kinds [lsort -unique $gates::kinds_done]
    expr {$m == [llength $rows] && $ids eq $gates::rows_done &&
          $kinds eq [lsort {min max range band zero set list match}]}
}
