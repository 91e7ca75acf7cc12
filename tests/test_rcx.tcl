# The check every extracted netlist passes before a figure is simulated on it
# (lib/rcx.tcl, issue 14): each net's total C in the R+C netlist equals the C-only
# netlist's within 3 % (row rcx_net_c), and every device terminal on a net with
# wiring R sits behind a resistor (row rcx_terminals).  The Lab 1 leaf is drawn and
# extracted here (a few seconds); the blocks' own flows print the same rows and their
# tests require them to PASS.  Here the check is shown able to FAIL: one net's C
# doubled, every parasitic dropped, and the extraction as it was before the fix.
set rcx_dir [ivdl::build cases rcx]
set rcx_ref [file normalize [file join $here .. labs lab1-delaycell reference]]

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

test "rcx: the flat C-only extraction of its own Magic run (step conly) agrees with the RC extraction's on every net" {
    set d [ivdl::rcx::compare [dict get $rcx_lay c_spice] [dict get $rcx_lay rc_conly]]
    lassign [rcx_rows [dict get $rcx_lay rc_spice] [dict get $rcx_lay rc_conly] leaf [dict get $rcx_lay c_spice]] v out
    puts "      [string trim [lindex [regexp -all -inline -line {^PASS +rcx_net_c.*$|^FAIL +rcx_net_c.*$} $out] 0]]"
    # every labelled net is in both, and the whole C too
    set hc [ivdl::rcx::net_caps [ivdl::rcx::parse [dict get $rcx_lay c_spice]]]
    foreach net {OUTP OUTN INP INN CPP CPN RFP RFN VBN VBP} { if {![dict exists $hc $net]} { error "no net $net" } }
    expr {[llength [dict get $d bad]] == 0 && [dict get $d nets] >= 10 &&
          abs([dict get $d total_rc] - [dict get $d total_c]) <= 0.03 * [dict get $d total_c] &&
          [verdict $v rcx_net_c] eq "PASS" && [regexp {figures' C-only netlist delaycell_c.spice} $out]}
}

# The figures' C-only netlist with every C on OUTP scaled by F (OUTP's total by F).
proc rcx_fig_scaled {f name} {
    rcx_doctor [dict get $::rcx_lay c_spice] [file join $::rcx_dir $name] [string map [list @F@ $f] {
        if {[regexp {^(C\S*\s+(\S+)\s+(\S+)\s+)([0-9.eE+-]+)f(.*)$} $line -> pre a b v post] &&
            ("OUTP" in [list [ivdl::rcx::net_of $a] [ivdl::rcx::net_of $b]])} {
            return "$pre[expr {@F@ * $v}]f$post"
        }
        return $line
    }]]
}

test "rcx: the figures' C-only netlist 3.1 % high or low on one net FAILs rcx_net_c, 2.9 % high PASSes (gate edges of the second extraction)" {
    set got {}
    foreach {f want} {1.031 FAIL 0.969 FAIL 1.029 PASS} {
        set fig [rcx_fig_scaled $f leaf_fig_outp_$f.spice]
        lassign [rcx_rows [dict get $rcx_lay rc_spice] [dict get $rcx_lay rc_conly] leaf $fig] v out
        lappend got $f [verdict $v rcx_net_c] [verdict $v rcx_terminals]
        if {$want eq "FAIL" && ![regexp {worst OUTP} $out]} { error "$f: OUTP not named:\n$out" }
        set bad [catch {ivdl::rcx::verify [dict get $rcx_lay rc_spice] [dict get $rcx_lay rc_conly] $fig} msg]
        if {$bad != ($want eq "FAIL")} { error "$f: verify [expr {$bad ? "refused" : "let it pass"}]: $msg" }
    }
    puts "      $got"
    expr {$got eq {1.031 FAIL PASS 0.969 FAIL PASS 1.029 PASS PASS}}
}

test "rcx: a figures' C-only netlist named but missing leaves rcx_net_c not measured (a FAIL)" {
    lassign [rcx_rows [dict get $rcx_lay rc_spice] [dict get $rcx_lay rc_conly] leaf [file join $rcx_dir no_such_c.spice]] v out
    expr {[verdict $v rcx_net_c] eq "FAIL" && [regexp {not measured.*no C-only netlist for the per-net C figures} $out]}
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
