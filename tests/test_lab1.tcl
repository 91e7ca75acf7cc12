# Lab 1: the grader on the reference (every row PASSes or is on spec/open.tcl),
# the template (FAIL, readable), every known-bad case (FAILs on its row and only
# there, where the reference PASSes it), and the schematic and hand analysis.
set lab1_dir [file normalize [file join $here .. labs lab1-delaycell]]
set lab1_grader [file join $lab1_dir grade.tcl]
source [file join $here cases lab1 cases.tcl]
set casedir [ivdl::build cases lab1]

proc grade_lab1 {dir args} {
    grade $::lab1_grader {*}$args -work [file join $::casedir work [file tail $dir]] $dir
}

test "lab1: reference: every row PASSes or is on the open list (spec/open.tcl); rcx rows PASS; RC-extracted rows measured" {
    set before [tree_state [file join $lab1_dir reference]]
    set save [file join $casedir reference.rows]
    lassign [grade_lab1 [file join $lab1_dir reference] -save $save] code out
    set rows [saved_rows $save]
    present_rows lab1 $save
    set seen {}
    foreach e $rows { dict set seen [dict get $e id] 1 }
    foreach r {cell_dc_gain cell_delay cell_offset leaf_drc_magic leaf_drc_klayout leaf_lvs rcx_net_c rcx_terminals} {
        if {![dict exists $seen $r]} { error "row $r missing" }
    }
    # the leaf's R+C netlist passes its check, and the RC-extracted figures are measured on it
    foreach e $rows {
        if {[dict get $e id] in {rcx_net_c rcx_terminals}} {
            if {[dict get $e cond] ne "leaf, R+C vs C-only" || [dict get $e verdict] ne "PASS"} {
                error "[dict get $e id] [dict get $e verdict] at [dict get $e cond]\n$out"
            }
        }
        if {[string match "*RC-extracted" [dict get $e cond]]} { dict set seen rc_[dict get $e id] 1 }
    }
    foreach r {cell_dc_gain cell_delay} {
        if {![dict exists $seen rc_$r]} { error "no RC-extracted $r row\n$out" }
    }
    open_check $rows
    reference_rows lab1 $rows
    set nfail [llength [lmap e $rows { expr {[dict get $e verdict] eq "PASS" ? [continue] : 1} }]]
    expr {$code == ($nfail ? 1 : 0) && [tree_state [file join $lab1_dir reference]] eq $before}
}

test "lab1: untouched template FAILs with readable reasons" {
    lassign [grade_lab1 [file join $lab1_dir template]] code out
    set v [row_verdicts $out]
    # the template's sizes are TODOs: layout rows say so
    expr {$code == 1 && [verdict $v leaf_lvs] eq "FAIL" && [regexp {TODO} $out]}
}

# A layout LVS does not match is not the cell: no figure is simulated on its extraction.  Its
# RC-extracted gain and delay rows FAIL as not measured for that reason, while the schematic's
# rows are still measured (the gain row at tt).  Also CI time: each such case ran two RC
# transients for nothing (about 40 s each).
proc lab1_rc_not_simulated {out} {
    set rc [lsearch -all -inline -regexp [split $out \n] {^(PASS|FAIL)\s+cell_(dc_gain|delay)\s.*RC-extracted}]
    if {[llength $rc] != 2} { error "expected the gain and delay rows RC-extracted at tt, got: $rc" }
    foreach l $rc {
        # (a short can also stop the R+C extraction first: no netlist, nothing simulated either)
        if {![regexp {^FAIL .*not measured: RC-extracted leaf not simulated: (the layout does not match the schematic \(leaf_lvs\)|no R\+C netlist: )} $l]} { error "an RC-extracted row of a layout that fails LVS: $l" }
    }
    set sch [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL)\s+cell_dc_gain\s.*tt_1.8V_27C$}]
    if {$sch eq "" || [regexp {not measured} $sch]} { error "the schematic's gain row at tt was not measured: $sch" }
    return 1
}
foreach c [lab1_cases] {
    set name [dict get $c name]
    test "lab1 known-bad $name: [dict get $c why]" {
        set d [file join $casedir $name]
        lab1_case_make $name $d
        lassign [grade_lab1 $d -corners typical] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]
              && [proven_where_reference_passes lab1 $out [dict get $c fail]]
              && ("leaf_lvs" ni [dict get $c fail] || [lab1_rc_not_simulated $out])}
    }
}

# The gain row on cells of both kinds (issue 48): each case graded at the grader's own
# corners; per condition the gain row's verdict and the kind its note names, the layout rows
# PASS, and the reference PASSes where the case FAILs.  gain_monostable is issue 48's hand-in:
# when the case folder is beside the checkout, the copy made here must be that hand-in.
set lab1_gain_case_dir [file join [file dirname [file normalize [file join $here ..]]] shared cases c-lab1-gain-monostable sub]
foreach c [lab1_gain_cases] {
    set name [dict get $c name]
    test "lab1 gain case $name: cell_dc_gain's verdict and kind at each corner" {
        set d [file join $casedir $name]
        lab1_gain_case_make $c $d
        if {$name eq "gain_monostable" && [file isdirectory $lab1_gain_case_dir]} {
            # the design, not its notes: the netlist's device lines, the sizes (not the
            # hand sizing's derived figures, which follow the reference's bias), the layout script
            foreach f {delaycell.spice sizes.tcl layout_delaycell.tcl} {
                set fa [open [file join $d $f] r]; set fb [open [file join $lab1_gain_case_dir $f] r]
                set a [read $fa]; set b [read $fb]
                close $fa; close $fb
                switch -- $f {
                    delaycell.spice { set a [lsearch -all -inline -not [split $a \n] {[*]*}]; set b [lsearch -all -inline -not [split $b \n] {[*]*}] }
                    sizes.tcl { set a [lab1_sizes_of $a]; set b [lab1_sizes_of $b] }
                }
                if {$a ne $b} { error "$f differs from issue 48's hand-in $lab1_gain_case_dir" }
            }
        }
        set save [file join $casedir $name.rows]
        lassign [grade_lab1 $d -save $save] code out
        set rows [lmap r [saved_rows $save] { expr {[dict get $r id] eq "cell_dc_gain" ? $r : [continue]} }]
        dict for {cond want} [dict get $c expect] {
            lassign $want verdict kind
            set r [lsearch -inline -index 1 -exact [lmap r $rows { list $r [dict get $r cond] }] $cond]
            if {$r eq ""} { error "no cell_dc_gain row at $cond\n$out" }
            set r [lindex $r 0]
            set got [list [dict get $r verdict] [lab1_gain_kind [dict get $r note]]]
            if {$got ne $want} { error "cell_dc_gain at $cond: [dict get $r verdict] [dict get $r measured] ([dict get $r note]), expected $want" }
        }
        expr {$code == 1 && [expect_rows $out cell_dc_gain {leaf_drc_magic leaf_drc_klayout leaf_lvs}]
              && [proven_where_reference_passes lab1 $out cell_dc_gain]}
    }
}

# The gain row against the ground truth it stands for: a ring of four of the cell
# (tests/cases/lab1/ring4_start.spice) at each schematic corner, for the reference and the
# gain cases (their rows saved above).  A PASS must come with a ring that runs (over 0.5 V
# p-p); a figure under the bare start condition (A(0) 1/cos45 = 1.41 for a monostable cell,
# 2 L / trip width 1 for a bistable one: the row's limit 2.0 adds the margin) with a ring
# that stands still (under 1 mV p-p after 120 ns).  A figure between the two claims nothing.
# (Each ring run takes 3-7 s; the 600 s guard is there for a hung ngspice.)
test "lab1: the gain row's verdict against a ring of four of the cells (reference and gain cases, schematic corners)" {
    set subs [list reference [file join $lab1_dir reference delaycell.spice]]
    foreach c [lab1_gain_cases] { lappend subs [dict get $c name] [file join $casedir [dict get $c name] delaycell.spice] }
    set jobs {}; set claims {}
    foreach {name dut} $subs {
        foreach r [saved_rows [file join $casedir $name.rows]] {
            if {[dict get $r id] ne "cell_dc_gain" || [string match "*RC*" [dict get $r cond]]} continue
            set kind [lab1_gain_kind [dict get $r note]]
            set bare [expr {$kind eq "monostable" ? 1.0 / cos(atan(1)) : 1.0}]
            if {[dict get $r verdict] eq "PASS"} {
                set claim runs
            } elseif {[string is double -strict [dict get $r measured]] && [dict get $r measured] < $bare} {
                set claim stalls
            } else continue
            if {![regexp {^(\w+)_([0-9.]+)V_(-?[0-9]+)C$} [dict get $r cond] -> p vdd temp]} { error "condition [dict get $r cond]: not a corner" }
            set job ring_${name}_[dict get $r cond]
            dict set claims $job [list $claim [dict get $r measured] $kind]
            lappend jobs [dict create name $job expect pp text [ivdl::spice::deck [file join $here cases lab1 ring4_start.spice] \
                [dict create corner $p vdd $vdd temp $temp dut $dut labs [file dirname $lab1_dir]]]]
        }
    }
    if {[llength $jobs] < 8} { error "[llength $jobs] claims to hold, fewer than the cases give" }
    set res [ivdl::spice::run_jobs $jobs -area [file join $casedir ring4] -timeout 600]
    set bad {}
    dict for {job claim} $claims {
        set j [dict get $res $job]
        if {![dict get $j ok]} { lappend bad "$job: [dict get $j error]"; continue }
        set pp [dict get $j results pp]
        lassign $claim want fig kind
        puts [format "      %-44s %-10s gain %-8.4g ring %.3g V p-p, %s" $job $kind $fig $pp $want]
        if {($want eq "runs" && $pp < 0.5) || ($want eq "stalls" && $pp > 1e-3)} {
            lappend bad "$job: gain $fig ($kind) says the ring $want, ring $pp V p-p"
        }
    }
    if {[llength $bad]} { error [join $bad \n] }
    expr 1
}

# LVS at its edges (issue 36): the reference with each case file as its
# delaycell.spice (pins swapped on the .subckt line, a W or L just past or just
# inside the kit's netgen tolerance); leaf_lvs says what lvs_edges_expect worked
# out, for LVS's own reason, and the layout rows PASS
source [file join $here cases lvs_edges.tcl]
dict for {n f} [lvs_edges_files] {
    set e [lvs_edges_expect [file join $lab1_dir reference delaycell.spice] $f delaycell]
    test "lab1 LVS edge [file rootname $n]: leaf_lvs [expr {$e eq "match" ? "PASSes" : "FAILs on $e"}], the DRC rows PASS" {
        set d [file join $casedir lvs_edge_[file rootname $n]]
        lab1_copy_ref $d
        file copy -force $f [file join $d delaycell.spice]
        lassign [grade_lab1 $d -corners typical] code out
        set line [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL)\s+leaf_lvs\s}]
        set drc {leaf_drc_magic leaf_drc_klayout}
        switch -- $e {
            match    { expect_rows $out {} [concat leaf_lvs $drc] }
            pins     { expect_rows $out leaf_lvs $drc; set re {mismatch \((?:[^)]*; )?pin order differs} }
            property { expect_rows $out leaf_lvs $drc; set re {mismatch \((?:[^)]*; )?device property} }
        }
        if {$e ne "match" && ![regexp $re $line]} { error "leaf_lvs fails for another reason: $line" }
        expr {$e eq "match" || ($code == 1 && [proven_where_reference_passes lab1 $out leaf_lvs])}
    }
}

test "lab1: the xschem schematic netlists headless to the reference circuit (LVS with sizes)" {
    lassign [run_tcl [file join $lab1_dir reference check_schematic.tcl] [ivdl::build cases lab1 schematic]] code out
    expr {$code == 0 && [string match "*SCHEMATIC match*" $out]}
}
test "lab1: a schematic with one width changed is caught" {
    set d [ivdl::build cases lab1 schematic_bad]
    file copy -force [file join $lab1_dir reference delaycell.sch] [file join $lab1_dir reference delaycell.sym] $d
    set f [file join $d delaycell.sch]
    set fh [open $f r]; set t [read $fh]; close $fh
    if {![regsub {(\{name=MB1\nL=[0-9.]+\nW=)[0-9.]+} $t {\199} t]} { error "MB1 width not found in the schematic" }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    lassign [run_tcl [file join $lab1_dir reference check_schematic.tcl] [file join $d work] [file join $d delaycell.sch]] code out
    expr {$code == 1 && [string match "*property*" $out]}
}

# The sizing at its fixed point (issue 49): hand_sizing.tcl, at the reference's bias and with
# k_ls calibrated on the measured tt band of the array drawn with these sizes, writes the
# committed sizes.tcl again, byte for byte (sizes and derived figures): the leaf is what the
# hand sizing gives for the array it is in.  (test_lab2 holds that band to the grader's.)
test "lab1: hand_sizing.tcl at the reference's bias gives back the committed sizes.tcl (the sizing's fixed point)" {
    set d [ivdl::build cases lab1 hand_sizing]
    lassign [run_tcl [file join $lab1_dir reference hand_sizing.tcl] [file join $d work] [file join $d sizes.tcl]] code log
    if {$code != 0} { error "hand_sizing.tcl failed:\n[string range $log end-800 end]" }
    set fh [open [file join $d sizes.tcl] r]; set new [read $fh]; close $fh
    set fh [open [file join $lab1_dir reference sizes.tcl] r]; set old [read $fh]; close $fh
    regexp -line {^CALIBRATE k_ls: .*$} $log cal
    puts "      $cal"
    if {$new ne $old} { error "sizes.tcl is not what hand_sizing.tcl derives now:\n$new" }
    expr {$new eq $old}
}

test "lab1: hand_sizing.tcl refuses a bias without its array's report, and a report with no tt band, in one line" {
    set d [ivdl::build cases lab1 hand_sizing_bad]
    set fh [open [file join $d no_tt.txt] w]; puts $fh "study nokit: Magic DRC 0, LVS match"; close $fh
    set hs [file join $lab1_dir reference hand_sizing.tcl]
    set bias [file join $lab1_dir .. lab2-ilfd reference ilfd_bias.spice]
    set bad {}
    foreach {opts want} [list [list -bias $bias] {^-bias and -report go together} \
                             [list -bias $bias -report [file join $d no_tt.txt]] {^no tt band in }] {
        lassign [run_tcl $hs [file join $d work] [file join $d sizes.tcl] {*}$opts] code out
        # (exec adds its own line for a child that exits non-zero)
        set out [string trim [regsub -line {^child process exited abnormally$} $out ""]]
        if {$code == 0 || [llength [split $out \n]] != 1 || ![regexp -- $want $out]} { lappend bad "$opts: exit $code, '$out'" }
    }
    if {[llength $bad]} { error [join $bad \n] }
    expr {![file exists [file join $d sizes.tcl]]}
}

test "lab1: hand analysis regenerates the committed hand-analysis.md and the derived limits in the spec table" {
    set out [file join [ivdl::build cases lab1] hand-analysis.md]
    lassign [run_tcl [file join $lab1_dir hand_analysis.tcl] -md $out] code log
    if {$code != 0} { error "hand_analysis.tcl failed:\n[string range $log end-800 end]" }
    set fig {}
    foreach line [split $log \n] { if {[regexp {^  (\S+)\s+(\S+)$} $line -> k v]} { dict set fig $k $v } }
    set fh [open $out r]; set new [read $fh]; close $fh
    set fh [open [file join $lab1_dir hand-analysis.md] r]; set old [read $fh]; close $fh
    if {$new ne $old} { error "hand-analysis.md is stale: run make" }
    # the derived rows hold the analysis' numbers (offset: the analysis may only loosen)
    expr {[ivdl::spec::limit cell_dc_gain] == [dict get $fig gain_row_limit] &&
          [ivdl::spec::limit cell_delay] eq [list [dict get $fig tpd_window_lo_ps] [dict get $fig tpd_window_hi_ps]] &&
          [ivdl::spec::limit cell_offset] <= [dict get $fig vos_limit_mV]}
}
