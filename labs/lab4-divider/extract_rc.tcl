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
#
# Each capacitance is counted once (issue 14, lib/rcx.tcl): the flatten
# keeps only the top cell's labels (-dotoplabels; the kit cells' pin labels
# would name 78 nets by aliases such as sky130_fd_sc_hd__dfrtp_1_3.Q, which
# extresist then used for the sub-nodes of a net the .ext calls otherwise),
# and ivdl::rcx::count_once rewrites the .res.ext before ext2spice reads it.
# The C-only netlist of the same flat extraction (`ext2spice extresist off`)
# is written beside the R+C one, for ivdl::rcx::rows / ivdl::rcx::verify.
#
# SETTINGS: the Magic extract options before `extract all` (default the
# flow's); tests/cases/lab4 passes the old broken set to make a known-bad
# RC netlist.  Returns a dict {file conly R C ctotal_ff count_once seconds}:
# file the R+C netlist TOP_rc.spice, conly the C-only TOP_rc_conly.spice.
proc lab4::extract_rc {gds top dir {settings {"extract do local" "extract do resistance"}}} {
    set gds [file normalize $gds]
    set dir [file normalize $dir]
    file mkdir $dir
    set flat ${top}_flat
    set rcxlib [file join [ivdl::top] lib rcx.tcl]
    set fh [open [file join $dir rcx.tcl] w]
    puts $fh [join [list "gds read $gds" "load $top" "select top cell" "flatten -dotoplabels $flat" \
        "load $flat" "select top cell" {*}$settings \
        "extract all" "ext2sim labels on" "ext2sim" "extresist tolerance 10" \
        "extresist ignore VDD" "extresist ignore VSS" "extresist all" \
        "source $rcxlib" \
        "if {\[catch {ivdl::rcx::count_once ${flat}.ext ${flat}.res.ext} r\]} { puts \"RCX_ERROR \[string map {\\n { }} \$r\]\"; quit -noprompt }" \
        "puts \"RCX_COUNT_ONCE \$r\"" \
        "ext2spice subcircuit top on" "ext2spice cthresh 0" "ext2spice rthresh 0" \
        "ext2spice extresist on" "ext2spice -o ${flat}.spice" \
        "ext2spice extresist off" "ext2spice -o ${flat}_conly.spice" "quit -noprompt"] \n]
    close $fh
    foreach f [glob -nocomplain -directory $dir *.ext *.spice *.res.ext *.sim *.nodes] { file delete $f }
    set t0 [clock milliseconds]
    lassign [ivdl::eda::magic $dir [file join $dir rcx.tcl]] code text
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[regexp -line {^RCX_ERROR (.*)$} $text -> why]} { error "count_once on the counters' extraction: $why" }
    if {![regexp -line {^RCX_COUNT_ONCE (.*)$} $text -> once]} {
        error "Magic did not reach count_once (exit $code): [string range $text end-400 end]"
    }
    set out [file join $dir ${top}_rc.spice]
    set conly [file join $dir ${top}_rc_conly.spice]
    lassign [post_rc [file join $dir ${flat}.spice] $flat $top $out] nr nc ct
    if {$nr == 0 || $nc == 0} { error "RC netlist has $nr resistors and $nc capacitors" }
    lassign [post_rc [file join $dir ${flat}_conly.spice] $flat $top $conly] - ncc
    if {$ncc == 0} { error "C-only netlist has no capacitor" }
    return [dict create file $out conly $conly R $nr C $nc ctotal_ff $ct count_once $once seconds $secs]
}

# Magic's netlist RAW of the flat cell -> OUT: .subckt FLAT renamed TOP, the
# **FLOATING remarks stripped.  Returns {resistors capacitors total_C_fF}.
proc lab4::post_rc {raw flat top out} {
    if {![file exists $raw]} { error "Magic wrote no [file tail $raw]" }
    set fh [open $raw r]; set n [read $fh]; close $fh
    if {![regsub -line "^\\.subckt $flat " $n ".subckt $top " n]} { error "[file tail $raw] has no .subckt $flat" }
    regsub -all -line {\s+\*\*FLOATING\s*$} $n "" n
    set nr 0; set nc 0; set ct 0.0
    foreach line [split $n \n] {
        if {[regexp {^R\S*\s+\S+\s+\S+\s+[0-9.]} $line]} { incr nr }
        if {[regexp {^C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([fp]?)\s*$} $line -> v u]} {
            incr nc
            set ct [expr {$ct + $v * ($u eq "p" ? 1000.0 : $u eq "f" ? 1.0 : 1e15)}]
        }
    }
    set fh [open $out w]; puts -nonewline $fh $n; close $fh
    return [list $nr $nc $ct]
}
