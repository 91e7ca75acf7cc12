# Lab 2 layout: the ILFD array drawn from the Lab 1 leaf, signed off (Magic and KLayout
# DRC, hierarchical LVS, layout check, area), RC-extracted; every planted fault is
# caught by its row and only there.  Faults are planted at test time into the
# reference layout by tests/cases/lab2/plant_fault.tcl.
#
# The array schematic is labs/lab2-ilfd/reference/ilfd.spice (IVDL_LAB2_SCHEMATIC
# names another one, e.g. to check the layout against a schematic in progress).
set lab2_flow [file normalize [file join $here .. labs lab2-ilfd layout flow.tcl]]
source $lab2_flow
set lab2_planter [file normalize [file join $here cases lab2 plant_fault.tcl]]
set lab2_sch [file normalize [file join $here .. labs lab2-ilfd reference ilfd.spice]]
if {[info exists ::env(IVDL_LAB2_SCHEMATIC)] && $::env(IVDL_LAB2_SCHEMATIC) ne ""} {
    set lab2_sch [file normalize $::env(IVDL_LAB2_SCHEMATIC)]
}
set lab2_dir [ivdl::build cases lab2layout]

proc lab2_signoff {name args} {
    grade $::lab2_flow signoff -schematic $::lab2_sch -work [file join $::lab2_dir $name] {*}$args
}

# The reference's sign-off output (the first test's, or a run of its own), and the
# per-net C a line of it prints, as a dict net -> fF.
proc lab2_ref_run {} {
    if {![info exists ::lab2_ref_out]} { lassign [lab2_signoff reference -klayout 0] code ::lab2_ref_out }
    return $::lab2_ref_out
}
proc lab2_printed_caps {out pat} {
    if {![regexp -line $pat $out -> caps]} { error "no line $pat in:\n$out" }
    set d {}
    foreach item [split $caps ,] { lassign $item n v; dict set d $n $v }
    return $d
}

test "lab2 layout: reference array signs off (DRC both tools, LVS, layout check, area, extracted netlist checked), RC netlist has the schematic's pins" {
    lassign [lab2_signoff reference] code out
    set ::lab2_ref_out $out
    set v [row_verdicts $out]
    foreach r {ilfd_drc_magic ilfd_drc_klayout ilfd_lvs ilfd_layout_check ilfd_area rcx_net_c rcx_terminals} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n$out" }
    }
    open_check [printed_rows $out]
    reference_rows lab2_layout [printed_rows $out]
    if {![regexp {RC (\d+) R (\d+) C, C-only (\d+) C} $out -> nr nc ncc] || $nr == 0 || $nc == 0 || $ncc == 0} {
        error "no RC counts: $out"
    }
    set rc [file join $::lab2_dir reference magic rc ilfd_rc.spice]
    lassign [ivdl::grade::check_subckt $rc ilfd [ivdl::ilfd::pins_of $::lab2_sch ilfd]] ok why
    if {!$ok} { error "RC netlist: $why" }
    puts "      [lindex [regexp -inline -line {^lab2 layout: RC.*$} $out] 0]"
    puts "      [lindex [regexp -inline -line {^lab2 layout: wiring C.*$} $out] 0]"
    puts "      [lindex [regexp -inline -line {^lab2 layout: effective phase C.*$} $out] 0]"
    # layout symmetry: the eight phases' effective wiring C within 15 % of each other,
    # RF+ and RF- wiring C within 20 %
    set capsd(eff) [lab2_printed_caps $out {^lab2 layout: effective phase C[^:]*: (.*)$}]
    set capsd(raw) [lab2_printed_caps $out {^lab2 layout: wiring C per node[^:]*: (.*)$}]
    set ph [dict values $capsd(eff)]
    set lo [tcl::mathfunc::min {*}$ph]; set hi [tcl::mathfunc::max {*}$ph]
    if {[llength $ph] != 8 || $lo <= 0 || $hi / $lo > 1.15} { error "effective phase C spread $lo..$hi fF" }
    set rp [dict get $capsd(raw) RFP]; set rn [dict get $capsd(raw) RFN]
    if {$rp <= 0 || $rn <= 0 || max($rp,$rn) / min($rp,$rn) > 1.2} { error "RF C $rp / $rn fF" }
    expr {$code == 0}
}

# issue 38: the wiring and phase C figures the flow prints are read from a C-only
# extraction that agrees net by net with the RC extraction's (row rcx_net_c holds it);
# here they are recomputed from the RC extraction's C-only netlist, independently of
# the flow's code (its own parse, its own 1 - cos weighting).
test "lab2 layout: the printed wiring and effective phase C are those of the RC extraction's C-only netlist, every net within 0.05 fF" {
    set out [lab2_ref_run]
    set raw [lab2_printed_caps $out {^lab2 layout: wiring C per node[^:]*: (.*)$}]
    set eff [lab2_printed_caps $out {^lab2 layout: effective phase C[^:]*: (.*)$}]
    set conly [file join $::lab2_dir reference magic rc ilfd_rc_conly.spice]
    # C cards: name a b value f|p (a trailing comment allowed)
    set caps {}
    set fh [open $conly r]
    while {[gets $fh line] >= 0} {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp])} $line -> a b v u]} {
            lappend caps [list $a $b [expr {$u eq "p" ? 1000.0 * $v : $v}]]
        }
    }
    close $fh
    set lag {o1p o2p o3p o4p o1n o2n o3n o4n}
    set pi [expr {acos(-1)}]
    set n 0
    foreach net [dict keys $raw] {
        set t 0.0; set e 0.0
        foreach c $caps {
            lassign $c a b v
            if {$a ne $net && $b ne $net} continue
            set o [expr {$a eq $net ? $b : $a}]
            set ka [lsearch $lag $net]; set kb [lsearch $lag $o]
            set t [expr {$t + $v}]
            set e [expr {$e + ($ka >= 0 && $kb >= 0 ? 1.0 - cos(($ka - $kb) * $pi / 4) : 1.0) * $v}]
        }
        if {abs($t - [dict get $raw $net]) > 0.05} { error "$net: printed [dict get $raw $net] fF, C-only [format %.3f $t] fF" }
        if {[dict exists $eff $net] && abs($e - [dict get $eff $net]) > 0.05} {
            error "$net: printed effective [dict get $eff $net] fF, C-only [format %.3f $e] fF"
        }
        incr n
    }
    puts "      [llength $caps] C cards; [dict size $raw] nets and [dict size $eff] phases agree"
    expr {$n == 12 && [dict size $eff] == 8}
}

test "lab2 layout known-bad: the hierarchical C-only extraction (the figures' netlist before issue 38) FAILs rcx_net_c, o4n 17 % short" {
    set d [file join $::lab2_dir reference magic]
    lab2_ref_run
    set w [file join $::lab2_dir conly_hier]
    lassign [ivdl::eda::magic $w [file join $::here cases rcx extract_unfixed.tcl] \
                 [dict create IVDL_MAGDIR [file join $d check] IVDL_CELL ilfd IVDL_OUTDIR $w IVDL_UNFIXED conly]] code text
    set hier [file join $w ilfd_c_hier.spice]
    if {![file exists $hier]} { error "Magic wrote no hierarchical C-only netlist (exit $code)" }
    lassign [rcx_rows [file join $d rc ilfd_rc.spice] [file join $d rc ilfd_rc_conly.spice] "ILFD array" $hier] v out
    puts "      [string trim [lindex [regexp -all -inline -line {^\S+ +rcx_net_c.*$} $out] 0]]"
    # its subcells' nets are named apart (X1/...), and o4n, named alike, is 17 % short
    set o4n [lsearch -inline -index 0 [dict get [ivdl::rcx::compare $hier [file join $d rc ilfd_rc_conly.spice]] bad] o4n]
    if {$o4n eq ""} { error "o4n not off in the hierarchical netlist" }
    puts [format "      o4n: %.2f fF hierarchical vs %.2f fF flat" {*}[lrange $o4n 1 2]]
    expr {[verdict $v rcx_net_c] eq "FAIL" && [verdict $v rcx_terminals] eq "PASS" && [lindex $o4n 3] > 0.1}
}

# issue 14 item 3: an independent hand count of the ring node o1p's wiring C
# (labs/lab2-ilfd/layout/hand_cap.tcl) against its total C in the C-only netlist of the
# flat extraction, on the reference layout the first test built (built here when that
# test did not run).
set lab2_hand [file normalize [file join $here .. labs lab2-ilfd layout hand_cap.tcl]]
proc lab2_hand_ref {} {
    set d [file join $::lab2_dir reference magic]
    if {![file exists [file join $d check ilfd.mag]] || ![file exists [file join $d rc ilfd_rc_conly.spice]]} {
        lassign [lab2_signoff reference -klayout 0] code out
    }
    foreach f [list [file join $d check ilfd.mag] [file join $d rc ilfd_rc_conly.spice]] {
        if {![file exists $f]} { error "no reference layout: $f" }
    }
    return $d
}

test "lab2 layout: the hand count of o1p's wiring C is within 15 % of the C-only extraction" {
    set d [lab2_hand_ref]
    lassign [grade $::lab2_hand -magdir [file join $d check] -conly [file join $d rc ilfd_rc_conly.spice] \
                 -net o1p -work [file join $::lab2_dir handcap_o1p]] code out
    if {![regexp -line {^HAND_CAP_TOTAL .* ratio (\S+)$} $out line ratio]} { error "no total:\n$out" }
    foreach l [regexp -all -inline -line {^HAND_CAP (?:\S+ +[0-9.]+ |total).*$} $out] { puts "      $l" }
    puts "      $line"
    # the wiring must have been measured on the metals the ring is drawn in
    if {![regexp -line {^HAND_CAP allm4 +[1-9]} $out]} { error "no metal4 wiring of o1p measured:\n$out" }
    expr {$code == 0 && abs($ratio - 1.0) <= 0.15 && [regexp -line {^HAND_CAP PASS } $out]}
}

# Every phase net's hand count against its printed wiring C figure, within 5 %: the hand
# count leaves out cross-layer fringe and comes out 0.96-0.98 of the flat extraction on
# the phases; the hierarchical figure of issue 38 had o4n 1.16 off.
test "lab2 layout: the hand count of each phase net's wiring C is within 5 % of the printed figure" {
    set d [lab2_hand_ref]
    set figs [lab2_printed_caps [lab2_ref_run] {^lab2 layout: wiring C per node[^:]*: (.*)$}]
    set got {}
    foreach net {o1p o1n o2p o2n o3p o3n o4p o4n} {
        lassign [grade $::lab2_hand -magdir [file join $d check] -conly [file join $d rc ilfd_rc_conly.spice] \
                     -net $net -work [file join $::lab2_dir handcap_$net]] code out
        if {$code != 0 || ![regexp -line "^HAND_CAP_TOTAL net $net hand (\\S+) fF" $out -> hand]} { error "$net: no total (exit $code):\n$out" }
        set r [expr {$hand / [dict get $figs $net]}]
        lappend got [format "%s %.2f/%.1f" $net $hand [dict get $figs $net]]
        if {abs($r - 1.0) > 0.05} { error "$net: hand count $hand fF vs printed [dict get $figs $net] fF" }
    }
    puts "      hand count / printed fF: [join $got {, }]"
    expr {[llength $got] == 8}
}

test "lab2 layout known-bad hand count: another net's geometry (VBN) against o1p's C-only figure FAILs" {
    set d [lab2_hand_ref]
    lassign [grade $::lab2_hand -magdir [file join $d check] -conly [file join $d rc ilfd_rc_conly.spice] \
                 -net VBN -refnet o1p -work [file join $::lab2_dir handcap_VBN]] code out
    if {![regexp -line {^HAND_CAP_TOTAL .* ratio (\S+)$} $out line ratio]} { error "no total:\n$out" }
    puts "      $line"
    expr {$code == 1 && abs($ratio - 1.0) > 0.15 && [regexp -line {^HAND_CAP FAIL } $out]}
}

test "lab2 layout: the array follows a resized leaf (DC tails MT1/MT2 at W=2 um in 2 fingers)" {
    set d [file join $::lab2_dir resized_src]
    file mkdir $d
    set ref1 [file normalize [file join $::here .. labs lab1-delaycell reference]]
    set fh [open [file join $ref1 sizes.tcl] r]; set t [read $fh]; close $fh
    set n [regsub -all -line {^(\s*MT[12]\s+)\{[^\}]*\}} $t {\1{w 2.00 l 1.0 nf 2}} t]
    if {$n != 2} { error "MT1/MT2 not found in sizes.tcl" }
    set fh [open [file join $d sizes.tcl] w]; puts -nonewline $fh $t; close $fh
    # the schematic: the leaf with the same tails, the array subckt(s) from the reference
    set fh [open [file join $ref1 delaycell.spice] r]; set leaf [read $fh]; close $fh
    set n [regsub -all -line {^(XMT[12] .* sky130_fd_pr__nfet_01v8) W=\S+ L=\S+ nf=\S+} $leaf {\1 W=2 L=1 nf=2} leaf]
    if {$n != 2} { error "XMT1/XMT2 not found in delaycell.spice" }
    set fh [open [file join $d delaycell.spice] w]; puts -nonewline $fh $leaf; close $fh
    lassign [ivdl::ilfd::lvs_source $::lab2_sch {} [file join $d array.spice]] ok why
    set fh [open [file join $d array.spice] r]; set a [read $fh]; close $fh
    # drop the reference leaf from the array source: the resized one replaces it
    regsub -all -nocase {\.subckt delaycell .*?\.ends[^\n]*\n} $a "" a
    set fh [open [file join $d ilfd.spice] w]; puts $fh ".include delaycell.spice"; puts -nonewline $fh $a; close $fh
    lassign [grade $::lab2_flow signoff -schematic [file join $d ilfd.spice] -sizes [file join $d sizes.tcl] \
                 -leafsch [file join $d delaycell.spice] -rc 0 -work [file join $::lab2_dir resized]] code out
    set v [row_verdicts $out]
    if {![regexp {XMT1 .* W=2 L=1 nf=2} $leaf]} { error "schematic edit failed" }
    expect_rows $out {} {ilfd_drc_magic ilfd_drc_klayout ilfd_lvs ilfd_layout_check ilfd_area}
}

test "lab2 layout: the bias cell follows its schematic (MS2 at W=2 in 2 fingers, R1 at l=6)" {
    set d [file join $::lab2_dir bias_resized_src]
    file mkdir $d
    set fh [open [file join [file dirname $::lab2_sch] ilfd_bias.spice] r]; set t [read $fh]; close $fh
    set n [regsub -line {^(XMS2 .* sky130_fd_pr__nfet_01v8) W=\S+ L=(\S+) nf=\S+} $t {\1 W=2 L=\2 nf=2} t]
    incr n [regsub -line {^(XR1 .* sky130_fd_pr__res_high_po_0p35) l=\S+} $t {\1 l=6} t]
    if {$n != 2} { error "MS2 / R1 not found in ilfd_bias.spice" }
    set fh [open [file join $d ilfd_bias.spice] w]; puts -nonewline $fh $t; close $fh
    lassign [lab2_signoff bias_resized -bias [file join $d ilfd_bias.spice] -rc 0 -klayout 0] code out
    # LVS with sizes against the edited schematic: the drawn bias follows it
    expect_rows $out {} {ilfd_drc_magic ilfd_lvs ilfd_layout_check ilfd_area}
}

source [file join $here cases lvs_edges.tcl]
# issue 36: the layout numbers its ports in the interface's order
# (reference/INTERFACE.md), not in the schematic's, so two ports swapped on a
# .subckt line alone fail LVS: the array's by the pin order, the bias's (which the
# array instantiates by position) by the array's connectivity
test "lab2 layout: two ports swapped on the .subckt line of ilfd, or of ilfd_bias, fail ilfd_lvs; DRC unchanged" {
    set d [file join $::lab2_dir ports_swapped_src]
    file mkdir $d
    foreach {f cell a b} {ilfd.spice ilfd o1p o1n ilfd_bias.spice ilfd_bias VBP VBN} {
        lvs_edges_swap_pins $cell $a $b [file join [file dirname $::lab2_sch] $f] [file join $d $f]
    }
    lassign [lab2_signoff ports_ilfd -schematic [file join $d ilfd.spice] -rc 0 -klayout 0] code out
    expect_rows $out ilfd_lvs {ilfd_drc_magic ilfd_layout_check}
    if {![regexp -line {^FAIL\s+ilfd_lvs\s+mismatch \(pin order differs: layout \(VDD VSS RFP RFN o1p o1n} $out]} { error "ilfd: not the pin order:\n$out" }
    lassign [lab2_signoff ports_bias -bias [file join $d ilfd_bias.spice] -rc 0 -klayout 0] code out
    expect_rows $out ilfd_lvs {ilfd_drc_magic ilfd_layout_check}
}

test "lab2 layout: the bias generator draws resistors of one size more than once, and res_xhigh_po (the reference's servo bias)" {
    # the servo bias: 17 res_high_po, 16 of them one unit size (Magic makes them one child
    # cell); two units switched to res_xhigh_po (the generator's other resistor kind)
    set d [file join $::lab2_dir bias_units_src]
    file mkdir $d
    set fh [open [file join [file dirname $::lab2_sch] ilfd_bias.spice] r]; set t [read $fh]; close $fh
    set n [regsub -all -line {^(XR[NM]8 .*) sky130_fd_pr__res_high_po_0p35 } $t {\1 sky130_fd_pr__res_xhigh_po_0p35 } t]
    if {$n != 2} { error "XRN8 / XRM8 not found in the reference's bias" }
    set fh [open [file join $d ilfd_bias.spice] w]; puts -nonewline $fh $t; close $fh
    lassign [lab2_signoff bias_units -bias [file join $d ilfd_bias.spice] -rc 0 -klayout 0] code out
    set fh [open [file join $::lab2_dir bias_units magic layout magic.log] r]; set log [read $fh]; close $fh
    if {![regexp -line {ilfd_bias: (\d+) devices} $log -> nd] || $nd != 36} { error "bias devices drawn: [expr {[info exists nd] ? $nd : "none"}] of 36" }
    expect_rows $out {} {ilfd_drc_magic ilfd_lvs ilfd_layout_check ilfd_area}
}

test "lab2 layout: the re-centring note is what tools/ilfd_attempts.tcl writes from the saved study reports" {
    set out [file join $::lab2_dir NOTES-recentre.md]
    lassign [run_tcl [file join $::here .. tools ilfd_attempts.tcl] -md $out] code log
    if {$code != 0} { error "ilfd_attempts.tcl failed:\n$log" }
    set fh [open $out r]; set new [read $fh]; close $fh
    set fh [open [file join $::here .. labs lab2-ilfd layout NOTES-recentre.md] r]; set old [read $fh]; close $fh
    if {$new ne $old} { error "NOTES-recentre.md is stale: tclsh tools/ilfd_attempts.tcl -md labs/lab2-ilfd/layout/NOTES-recentre.md" }
    # the README's statement quotes the figures the note gives: the reference's (attempt 3's)
    # tt band and common band, and the constant-gm bias's tt band
    set fh [open [file join $::here .. README.md] r]; set readme [read $fh]; close $fh
    regsub -all {\s+} $readme " " readme
    foreach {pat what} {
        {servo-vsd026-slow\*\*: ilfd_lock_range PASS \(([\d.]+-[\d.]+) GHz\)} "the reference's tt band"
        {servo-vsd026-slow\*\*: ilfd_lock_range \S+ \([\d.-]+ GHz\), ilfd_common_band FAIL \(([\d.]+-[\d.]+) GHz\)} "the reference's common band"
        {constgm\*\*: ilfd_lock_range FAIL \(([\d.]+-[\d.]+) GHz\)} "the constant-gm bias's tt band"
    } {
        if {![regexp $pat $new -> fig]} { error "the note gives no $what" }
        if {[string first "$fig GHz" $readme] < 0} { error "README does not quote $what, $fig GHz" }
    }
    # the verdicts the note prints are the rows' (spec limits), one line per attempt
    expr {[regexp -all -line {^- \*\*\S+\*\*: ilfd_lock_range (PASS|FAIL) } $new] == 4}
}

# name kind fail pass why
set lab2_layout_cases {
    {ring_tap_open ring_tap_open {ilfd_lvs} {ilfd_drc_magic ilfd_drc_klayout}
     "one ring tap opened in the layout (stage 3 input column cut): LVS fails"}
    {net_short short {ilfd_lvs} {ilfd_drc_magic ilfd_drc_klayout}
     "phase tracks o1p/o1n shorted in met4: LVS fails"}
    {spacing_cut spacing {ilfd_drc_magic ilfd_drc_klayout} {ilfd_lvs ilfd_layout_check}
     "met1 0.07 um from the VDD rail: DRC fails in both tools"}
    {guard_ring_removed no_guard_ring {ilfd_layout_check} {ilfd_lvs ilfd_drc_magic ilfd_drc_klayout}
     "guard-ring taps removed: the layout check fails"}
    {guard_ring_gap ring_gap {ilfd_layout_check} {ilfd_lvs ilfd_drc_magic ilfd_drc_klayout}
     "1 um gap in the guard ring (DRC-clean cut): the layout check fails"}
    {no_dummies no_dummies {ilfd_layout_check ilfd_lvs} {ilfd_drc_magic}
     "both dummy cells left out: the layout check (and LVS) fail"}
}
foreach c $lab2_layout_cases {
    lassign $c name kind fail pass why
    test "lab2 layout known-bad $name: $why" {
        lassign [lab2_signoff $name -rc 0 -fault $::lab2_planter -kind $kind] code out
        if {![regexp "fault planted: $kind" $out]} { error "fault not planted:\n$out" }
        expr {$code == 1 && [expect_rows $out $fail $pass] && [proven_where_reference_passes lab2_layout $out $fail]}
    }
}
