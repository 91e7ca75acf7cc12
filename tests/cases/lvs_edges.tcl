# LVS at its edges (issue 36): the Lab 1 reference schematic with one edit
# each, against the unchanged reference leaf layout: two ports swapped on the
# .subckt line only, a W or L just past the kit's netgen tolerance, one just
# inside it.  test_faults.tcl runs LVS alone on each (lib/plant.tcl),
# test_lab1.tcl the Lab 1 grader.
#
#   lvs_edges_files              dict file-name -> path
#   lvs_edges_expect REF FILE CELL   pins | property | match (worked out without netgen)
#   lvs_edges_swap_pins CELL A B IN OUT   IN with pins A and B swapped on .subckt CELL only
set lvs_edges_top [file normalize [file join [file dirname [info script]] .. ..]]

# The case files: the issue's case folder beside the checkout (or
# IVDL_LVS_CASE_DIR), else their copies in tests/fixtures/lvs-ports-tol; a
# name found twice runs once, the case folder's.
proc lvs_edges_dirs {} {
    list [expr {[info exists ::env(IVDL_LVS_CASE_DIR)] ? $::env(IVDL_LVS_CASE_DIR)
                : [file join [file dirname $::lvs_edges_top] shared cases c-lvs-ports-tol]}] \
         [file join $::lvs_edges_top tests fixtures lvs-ports-tol]
}
proc lvs_edges_files {} {
    set files {}
    foreach d [lvs_edges_dirs] {
        foreach f [lsort [glob -nocomplain -directory $d delaycell_*.spice]] {
            if {![dict exists $files [file tail $f]]} { dict set files [file tail $f] $f }
        }
    }
    return $files
}

proc lvs_edges_swap_pins {cell a b in out} {
    set t [lvs_edges_slurp $in]
    set pins [ivdl::spice::subckt_pins $in $cell]
    set ia [lsearch -exact $pins $a]; set ib [lsearch -exact $pins $b]
    if {$ia < 0 || $ib < 0} { error "$a or $b is not a pin of $cell ($pins)" }
    lset pins $ia $b; lset pins $ib $a
    set re "(?n)^(\\s*\\.subckt\\s+$cell\\s)\[^\\n\]*(?:\\n\\+\[^\\n\]*)*"
    if {![regsub -nocase $re $t "\\1[string map {& \\& \\ \\\\} [join $pins]]" t]} { error "no .subckt $cell in [file tail $in]" }
    lvs_edges_spit $out $t
}
proc lvs_edges_slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
proc lvs_edges_spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# What LVS of the good layout must say of a damaged schematic FILE, worked out
# from FILE against the reference REF without netgen: pins (the .subckt pin list
# of CELL differs, in names or order), property (a device's W or L differs from
# the reference's by more than the kit's netgen tolerance for its model,
# ivdl::eda::netgen_tolerance) or match (within it).  An error for a file with
# two damages, a device added or taken away, or a change within 10 % of the
# tolerance (too close to call).
proc lvs_edges_expect {ref file cell} {
    set why {}
    if {[ivdl::spice::subckt_pins $ref $cell] ne [ivdl::spice::subckt_pins $file $cell]} { lappend why pins }
    set dev {}
    foreach {k f} [list ref $ref new $file] {
        regsub -all {\n\+} [lvs_edges_slurp $f] " " t
        dict set dev $k {}
        foreach line [split $t \n] {
            if {![regexp -nocase {^\s*(X\S+)\s+(.*)$} $line -> name rest]} continue
            set p [dict create model [lindex [lmap w $rest { if {[string match *=* $w]} continue; set w }] end]]
            foreach {- key v} [regexp -all -inline -nocase {\m([wl])=(\S+)} $rest] { dict set p [string tolower $key] $v }
            dict set dev $k [string toupper $name] $p
        }
    }
    if {[lsort [dict keys [dict get $dev ref]]] ne [lsort [dict keys [dict get $dev new]]]} {
        error "[file tail $file]: not the reference's devices"
    }
    set worst 0.0
    dict for {name p} [dict get $dev ref] {
        set q [dict get $dev new $name]
        if {![dict exists $p w] || ![dict exists $p l]} continue
        set tol [ivdl::eda::netgen_tolerance [dict get $p model]]
        foreach key {w l} {
            set r [expr {abs([dict get $q $key] / double([dict get $p $key]) - 1) / [dict get $tol $key]}]
            if {$r > 0.9 && $r < 1.1} { error "[file tail $file]: $name $key is off by [format %.2f $r] times the tolerance, too close to call" }
            set worst [expr {max($worst, $r)}]
        }
    }
    if {$worst > 1} { lappend why property }
    if {[llength $why] > 1} { error "[file tail $file]: more than one damage ($why)" }
    return [expr {[llength $why] ? [lindex $why 0] : "match"}]
}
