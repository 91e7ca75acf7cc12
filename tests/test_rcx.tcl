# The check every extracted netlist passes before a figure is simulated on it
# (lib/rcx.tcl, issue 14): each net's total C in the R+C netlist equals the C-only
# netlist's within 3 % (row rcx_net_c), and every device terminal on a net with
# wiring R sits behind a resistor (row rcx_terminals).  The Lab 1 leaf is drawn and
# extracted here (a few seconds); the blocks' own flows print the same rows and their
# tests require them to PASS.  Here the check is shown able to FAIL: one net's C
# doubled, every parasitic dropped, and the extraction as it was before the fix.
set rcx_dir [ivdl::build cases rcx]
set rcx_ref [file normalize [file join $here .. labs lab1-delaycell reference]]

# Rows printed by ivdl::rcx::rows for one pair of netlists, as a verdict dict.
proc rcx_rows {rc conly} {
    set ch [open |[list tclsh << "
        lappend auto_path [list [file join $::here .. lib]]
        package require ivdl
        ivdl::rcx::rows [list $rc] [list $conly] leaf
    "] r]
    set out [read $ch]
    catch {close $ch}
    return [list [row_verdicts $out] $out]
}

# A netlist rewritten line by line: BODY gets `line` and returns the new line ("" drops it).
proc rcx_doctor {in out body} {
    set fh [open $in r]; set t [read $fh]; close $fh
    set o {}
    foreach line [split $t \n] {
        set new [apply [list line $body] $line]
        if {$new ne ""} { lappend o $new }
    }
    set fh [open $out w]; puts $fh [join $o \n]; close $fh
    return $out
}

set rcx_lay [ivdl::eda::magic_flow [file join $rcx_ref layout_delaycell.tcl] [file join $rcx_ref sizes.tcl] \
                 delaycell [file join $rcx_dir leaf] "" "" {drc 0}]

test "rcx: the leaf's R+C netlist counts each C once and puts every terminal behind its R" {
    if {[dict get $rcx_lay rc_spice] eq ""} { error "no RC netlist: [dict get $rcx_lay reason]" }
    lassign [rcx_rows [dict get $rcx_lay rc_spice] [dict get $rcx_lay rc_conly]] v out
    puts "      [string trim [join [regexp -all -inline -line {^PASS.*$|^FAIL.*$} $out] "\n      "]]"
    set d [ivdl::rcx::compare [dict get $rcx_lay rc_spice] [dict get $rcx_lay rc_conly]]
    lassign [dict get $d terminals] on behind
    expr {[verdict $v rcx_net_c] eq "PASS" && [verdict $v rcx_terminals] eq "PASS" &&
          [dict get $d resistors] > 0 && $on > 0 && $on == $behind}
}

test "rcx: the labelled nets' C also matches the hierarchical C-only extraction (an independent run)" {
    set rc [ivdl::rcx::net_caps [ivdl::rcx::parse [dict get $rcx_lay rc_spice]]]
    set hc [ivdl::rcx::net_caps [ivdl::rcx::parse [dict get $rcx_lay c_spice]]]
    set n 0
    foreach net {OUTP OUTN INP INN CPP CPN RFP RFN VBN VBP} {
        set a [dict get $rc $net]; set b [dict get $hc $net]
        if {abs($a - $b) > 0.03 * $b} { error "$net: [format %.3f $a] fF R+C vs [format %.3f $b] fF hierarchical C-only" }
        incr n
    }
    expr {$n == 10}
}

test "rcx: one net's C doubled FAILs rcx_net_c (terminals still PASS)" {
    set f [rcx_doctor [dict get $rcx_lay rc_spice] [file join $rcx_dir leaf_outp_doubled.spice] {
        if {[regexp {^(C\S*\s+(\S+)\s+(\S+)\s+)([0-9.eE+-]+)f(.*)$} $line -> pre a b v post] &&
            ("OUTP" in [list [ivdl::rcx::net_of $a] [ivdl::rcx::net_of $b]])} {
            return "$pre[expr {2 * $v}]f$post"
        }
        return $line
    }]
    lassign [rcx_rows $f [dict get $rcx_lay rc_conly]] v out
    expr {[verdict $v rcx_net_c] eq "FAIL" && [verdict $v rcx_terminals] eq "PASS" && [regexp {worst OUTP} $out]}
}

test "rcx: every parasitic dropped (sub-nodes merged into their nets) FAILs both rows" {
    set f [rcx_doctor [dict get $rcx_lay rc_spice] [file join $rcx_dir leaf_no_parasitics.spice] {
        if {[regexp {^[RC]} $line]} { return "" }
        if {[regexp {^X} $line]} {
            return [join [lmap w [split $line " "] { expr {[string first = $w] < 0 ? [ivdl::rcx::net_of $w] : $w} }] " "]
        }
        return $line
    }]
    lassign [rcx_rows $f [dict get $rcx_lay rc_conly]] v out
    expr {[verdict $v rcx_net_c] eq "FAIL" && [verdict $v rcx_terminals] eq "FAIL" && [regexp {no resistor} $out]}
}

test "rcx: the extraction as it was before the fix (extresist on the hierarchy) FAILs both rows" {
    set d [file join $rcx_dir unfixed]
    lassign [ivdl::eda::magic $d [file join $::here cases rcx extract_unfixed.tcl] \
                 [dict create IVDL_MAGDIR [file join $rcx_dir leaf check] IVDL_CELL delaycell IVDL_OUTDIR $d]] code text
    set f [file join $d delaycell_rc_unfixed.spice]
    if {![file exists $f]} { error "Magic wrote no netlist (exit $code)" }
    # the hierarchical C-only netlist names the labelled nets alike
    lassign [rcx_rows $f [dict get $rcx_lay c_spice]] v out
    puts "      [string trim [join [regexp -all -inline -line {^FAIL.*$} $out] "\n      "]]"
    expr {[verdict $v rcx_net_c] eq "FAIL" && [verdict $v rcx_terminals] eq "FAIL"}
}

test "rcx: verify refuses a failing netlist with a one-line reason and passes the fixed one" {
    set ok [expr {![catch {ivdl::rcx::verify [dict get $rcx_lay rc_spice] [dict get $rcx_lay rc_conly]}]}]
    set bad [catch {ivdl::rcx::verify [file join $rcx_dir leaf_outp_doubled.spice] [dict get $rcx_lay rc_conly]} msg]
    expr {$ok && $bad && [regexp {net OUTP} $msg] && [llength [split $msg \n]] == 1}
}

test "rcx: net names: sub-nodes belong to their net, a trailing # is not part of the name" {
    expr {[ivdl::rcx::net_of o1p.n12] eq "o1p" && [ivdl::rcx::net_of o1p.t3] eq "o1p" &&
          [ivdl::rcx::net_of a_n772_215#] eq "a_n772_215" && [ivdl::rcx::net_of a_n772_215.n0] eq "a_n772_215" &&
          [ivdl::rcx::net_of XA/o1p] eq "XA/o1p" && [ivdl::rcx::value 1.5p 1e-15] == 1500.0 &&
          [ivdl::rcx::value 2.2meg 1.0] == 2.2e6}
}
