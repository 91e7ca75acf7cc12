# Lab 4: RC extraction of the routed counters (Magic), sourced by
# counters_flow.tcl and by the tests' known-bad extraction
# (tests/cases/lab4/cases.tcl).
namespace eval lab4 {}

# RC extraction of the routed counters for the chain and the rcx bench:
# the GDS flattened (the flow writes its vias as GDS cells; extresist on
# abutted cells of a hierarchy is not reliable), every signal net as an R
# network with its C (coupling and to ground), the two supply nets with
# their C only (their R networks were 5400 of 7100 resistors and made the
# transient 5x slower; a 50 um block on full rails).  Defaults of the
# extractor are kept: `extract no all` followed by `extract do ...` left a
# hidden option off in Magic 8.3 and gave coupling caps ~90x too large (a
# 24 pF block; the inverter's A-Y 4.26 fF instead of 0.048 fF) -- that
# was why the first RC netlist never toggled.  ngspice does not take
# Magic's "**FLOATING" remark after a capacitor value: it is removed.
# SETTINGS: the Magic extract options before `extract all` (default the
# flow's); tests/cases/lab4 passes the old broken set to make a known-bad
# RC netlist.  Returns a dict {file R C ctotal_ff}.
proc lab4::extract_rc {gds top dir {settings {"extract do local" "extract do resistance"}}} {
    file mkdir $dir
    set flat ${top}_flat
    set fh [open [file join $dir rcx.tcl] w]
    puts $fh [join [list "gds read $gds" "load $top" "select top cell" "flatten $flat" \
        "load $flat" "select top cell" {*}$settings \
        "extract all" "ext2sim labels on" "ext2sim" "extresist tolerance 10" \
        "extresist ignore VDD" "extresist ignore VSS" "extresist all" \
        "ext2spice subcircuit top on" "ext2spice cthresh 0" "ext2spice rthresh 0" \
        "ext2spice extresist on" "ext2spice -o ${flat}.spice" "quit -noprompt"] \n]
    close $fh
    foreach f [glob -nocomplain -directory $dir *.ext *.spice *.res.ext *.sim *.nodes] { file delete $f }
    lassign [ivdl::eda::magic $dir [file join $dir rcx.tcl]] code text
    set raw [file join $dir ${flat}.spice]
    if {![file exists $raw]} { error "Magic wrote no RC netlist (exit $code): [string range $text end-400 end]" }
    set fh [open $raw r]; set n [read $fh]; close $fh
    if {![regsub -line "^\\.subckt $flat " $n ".subckt $top " n]} { error "RC netlist has no .subckt $flat" }
    regsub -all -line {\s+\*\*FLOATING\s*$} $n "" n
    set nr 0; set nc 0; set ct 0.0
    foreach line [split $n \n] {
        if {[regexp {^R\S*\s+\S+\s+\S+\s+[0-9.]} $line]} { incr nr }
        if {[regexp {^C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([fp]?)\s*$} $line -> v u]} {
            incr nc
            set ct [expr {$ct + $v * ($u eq "p" ? 1000.0 : $u eq "f" ? 1.0 : 1e15)}]
        }
    }
    if {$nr == 0 || $nc == 0} { error "RC netlist has $nr resistors and $nc capacitors" }
    set out [file join $dir ${top}_rc.spice]
    set fh [open $out w]; puts -nonewline $fh $n; close $fh
    return [dict create file $out R $nr C $nc ctotal_ff $ct]
}
