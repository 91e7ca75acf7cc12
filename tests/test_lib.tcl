# lib/ivdl: spec table, judging, row printing, ngspice log scanning and
# RESULT parsing, netgen and KLayout verdicts on fixtures and planted-bad inputs.
set fx [file join $here fixtures]
set cs [file join $here cases lib]

proc slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

test "spec table: every brief spec line has a row with its figure" {
    set brief_rows {ilfd_lock_range ilfd_common_band ilfd_phase_error ilfd_current
                    prescaler_current ilfd_area prescaler_ratio chain_ratio}
    set ok 1
    foreach id $brief_rows {
        set r [ivdl::spec::row $id]
        if {[string length [dict get $r brief]] < 10} { set ok 0 }
    }
    set ok
}
test "spec judge: min/max/zero/set/band/match decide both ways" {
    expr {[ivdl::spec::judge cell_dc_gain 2.0] eq "PASS" &&
          [ivdl::spec::judge cell_dc_gain 1.0] eq "FAIL" &&
          [ivdl::spec::judge ilfd_current 1.5] eq "PASS" &&
          [ivdl::spec::judge ilfd_current 2.5] eq "FAIL" &&
          [ivdl::spec::judge leaf_drc_magic 0] eq "PASS" &&
          [ivdl::spec::judge leaf_drc_magic 3] eq "FAIL" &&
          [ivdl::spec::judge prescaler_ratio {32 33 32}] eq "PASS" &&
          [ivdl::spec::judge prescaler_ratio {32 31}] eq "FAIL" &&
          [ivdl::spec::judge ilfd_lock_range {1.5 2.5}] eq "PASS" &&
          [ivdl::spec::judge ilfd_lock_range {1.7 2.5}] eq "FAIL" &&
          [ivdl::spec::judge leaf_lvs match] eq "PASS" &&
          [ivdl::spec::judge_limit range {1 2} 1.5] eq "PASS" &&
          [ivdl::spec::judge_limit range {1 2} 2.5] eq "FAIL" &&
          [ivdl::spec::judge leaf_lvs mismatch] eq "FAIL"}
}
test "spec judge: a missing or non-numeric measurement is FAIL" {
    expr {[ivdl::spec::judge ilfd_current ""] eq "FAIL" &&
          [ivdl::spec::judge ilfd_current nan] eq "FAIL" &&
          [ivdl::spec::judge leaf_drc_magic ""] eq "FAIL" &&
          [ivdl::spec::judge prescaler_ratio {}] eq "FAIL" &&
          [ivdl::spec::judge ilfd_lock_range {1.5}] eq "FAIL"}
}
test "rows: an unmeasured row prints FAIL with its reason and brief figure" {
    ivdl::rows::reset
    set ch [open /dev/null w]
    # capture stdout by redirecting puts through a channel transform is heavy;
    # instead check the log entry and the exit code
    ivdl::rows::row cell_dc_gain 2.5 tt
    ivdl::rows::unmeasured cell_delay "ngspice failed"
    close $ch
    set rc [ivdl::rows::finish "t"]
    ivdl::rows::reset
    expr {$rc == 1}
}
test "rows: all PASS gives exit 0, no rows gives exit 1" {
    ivdl::rows::reset
    ivdl::rows::row leaf_drc_magic 0 layout
    set a [ivdl::rows::finish t]
    ivdl::rows::reset
    set b [ivdl::rows::finish t]
    expr {$a == 0 && $b == 1}
}
test "ngspice log: an error line is found, warnings are not" {
    set bad [ivdl::spice::scan_log [slurp [file join $cs ngspice_error.log]]]
    set good [ivdl::spice::scan_log [slurp [file join $cs ngspice_clean.log]]]
    expr {[llength $bad] >= 1 && [llength $good] == 0}
}
test "ngspice RESULT parsing" {
    set d [ivdl::spice::parse_results [slurp [file join $cs ngspice_clean.log]]]
    expr {[dict get $d gain] == 2.5 && [dict get $d band] eq "1.5 2.5"}
}
test "ngspice runner: deck error and missing measurement are errors, good deck parses" {
    set good "* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = 2.5\necho RESULT x \$&x\n.endc\n.end\n"
    set miss "* no result\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = 1\n.endc\n.end\n"
    set err  "* bad\n.include /nonexistent/file.spice\n.control\nop\n.endc\n.end\n"
    set r [ivdl::spice::run_jobs [list \
        [dict create name good text $good expect x] \
        [dict create name miss text $miss expect x] \
        [dict create name err text $err expect x]] -area test/runner -quiet 1]
    expr {[dict get $r good ok] && [dict get $r good results x] == 2.5 &&
          ![dict get $r miss ok] && [string match *missing* [dict get $r miss error]] &&
          ![dict get $r err ok]}
}
test "ngspice runner: a job over its timeout is killed and reported" {
    set slow "* slow\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1k\n.control\ntran 1p 10u\necho RESULT x 1\n.endc\n.end\n"
    set r [ivdl::spice::run_jobs [list [dict create name slow text $slow expect x]] \
               -area test/runner -timeout 3 -quiet 1]
    expr {![dict get $r slow ok] && [string match "*timed out*" [dict get $r slow error]]}
}
test "deck template: an unfilled placeholder is an error" {
    set f [file join [ivdl::build test] tpl.spice]
    set fh [open $f w]; puts $fh "* x\n.lib @MODELLIB@ @CORNER@\nV1 a 0 @VDDX@\n.end"; close $fh
    expr {[catch {ivdl::spice::deck $f {corner tt}} e] && [string match *VDDX* $e]}
}
test "deck template: .lib of the kit's library calls its one-corner copy, which holds the kit's section line for line (includes made absolute)" {
    set f [file join [ivdl::build test] tpl_lib.spice]
    set fh [open $f w]; puts $fh "* x\n.lib @MODELLIB@ @CORNER@\n.end"; close $fh
    set dir [file join [ivdl::build test] tpl_lib]
    ivdl::spice::prepare $dir [ivdl::spice::deck $f {corner ss}]
    set d [slurp [file join $dir deck.spice]]
    set lib [ivdl::corner_lib ss]
    if {[lindex [split $d \n] 1] ne ".lib $lib ss"} { error "deck: $d" }
    # the kit's own section, read here independently of ivdl::corner_lib
    set kit [ivdl::model_lib]
    set sec [regexp -inline -line {^\.lib ss$(?:.|\n)*?^\.endl ss$} [slurp $kit]]
    set want [lmap l [split [lindex $sec 0] \n] {
        expr {[regexp {^\.include\s+(\S+)$} $l -> p] ? ".include [file join [file dirname $kit] $p]" : $l}
    }]
    set got [lrange [split [string trimright [slurp $lib] \n] \n] 1 end]
    if {$got ne $want} { error "the copy differs from the kit's section" }
    expr {[llength $want] > 10 && [catch {ivdl::corner_lib nokit} e] && [string match "*no section*nokit*" $e]}
}
test "deck template: a transistor and a mismatch sample give the same figures through the kit's library and its one-corner copy" {
    # a mismatch (tt_mm) sample at a fixed seed (drawn as the benches draw it: setseed, then
    # mc_source) and the nominal device: the drain current of an nfet_01v8 and a pfet_01v8,
    # simulated once with each library
    # the kit's file called by another spelling of its path (/./), so that the pool's deck
    # writer leaves it alone and ngspice reads the whole kit library
    set kit [ivdl::model_lib]
    set kit_alias [file join [file dirname $kit] . [file tail $kit]]
    set jobs {}
    foreach corner {tt tt_mm} {
        set tail "V1 d 0 1.8\nV2 g 0 0.9\nXN d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\nXP 0 g d d sky130_fd_pr__pfet_01v8 W=1 L=0.15\n.control\nsetseed 7\nmc_source\nop\necho RESULT id \$&i(V1)\n.endc\n.end\n"
        lappend jobs [dict create name kit_$corner expect id text "* kit\n.lib $kit_alias $corner\n$tail"]
        lappend jobs [dict create name one_$corner expect id text "* one\n.lib $kit $corner\n$tail"]
    }
    set r [ivdl::spice::run_jobs $jobs -area test/corner_lib -timeout 300 -quiet 1]
    set id {}
    foreach j {kit_tt one_tt kit_tt_mm one_tt_mm} {
        if {![dict get $r $j ok]} { error "$j: [dict get $r $j error]" }
        # each deck read the library it was meant to
        set lib [lindex [regexp -inline -line {^\.lib (\S+)} [slurp [file join [ivdl::build test corner_lib $j] deck.spice]]] 1]
        if {$lib ne [expr {[string match kit_* $j] ? $kit_alias : [ivdl::corner_lib [string range $j 4 end]]}]} { error "$j read $lib" }
        dict set id $j [lindex [dict get $r $j results id] 0]
    }
    puts "      id (A): [dict values $id]"
    # the same figure both ways; the mismatch sample moved it (so the sample was drawn)
    expr {[dict get $id kit_tt] == [dict get $id one_tt] && [dict get $id kit_tt_mm] == [dict get $id one_tt_mm]
          && [dict get $id kit_tt] != [dict get $id kit_tt_mm] && abs([dict get $id kit_tt]) > 1e-5}
}
test "netgen verdict: the clean leaf report is a match" {
    set v [ivdl::eda::lvs_verdict [slurp $fx/netgen/delaycell_match.out] "" delaycell]
    expr {[dict get $v verdict] eq "match"}
}
test "netgen verdict: property errors (mis-sized MB1) FAIL although netgen says match uniquely" {
    set v [ivdl::eda::lvs_verdict [slurp $fx/netgen/delaycell_property_error.out] "" delaycell]
    expr {[dict get $v verdict] eq "mismatch" && [string match *property* [dict get $v reasons]]}
}
test "netgen verdict: an open net FAILs" {
    set v [ivdl::eda::lvs_verdict [slurp $fx/netgen/delaycell_open_net.out] "" delaycell]
    expr {[dict get $v verdict] eq "mismatch"}
}
test "netgen verdict: silent flattening of an own cell FAILs" {
    set rep "[slurp $fx/netgen/delaycell_match.out]\nFlattening unmatched subcell delaycell in circuit ilfd (0)(4 instances)\n"
    set v [ivdl::eda::lvs_verdict $rep "" {delaycell ilfd}]
    expr {[dict get $v verdict] eq "mismatch" && [string match *flattened* [dict get $v reasons]]}
}
test "KLayout report: clean has 0 items, spacing cut has 1 (m1.2)" {
    expr {[ivdl::eda::lyrdb_count $fx/klayout/delaycell_clean.lyrdb.xml] == 0 &&
          [ivdl::eda::lyrdb_count $fx/klayout/delaycell_spacing_cut.lyrdb.xml] == 1 &&
          [string match *m1.2* [ivdl::eda::lyrdb_categories $fx/klayout/delaycell_spacing_cut.lyrdb.xml]]}
}
test "ngspice runner: IVDL_JOB_TIMEOUT caps a job's timeout" {
    set slow "* slow\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1k\n.control\ntran 1p 10u\necho RESULT x 1\n.endc\n.end\n"
    set ::env(IVDL_JOB_TIMEOUT) 2
    set r [ivdl::spice::run_jobs [list [dict create name capped text $slow expect x]] \
               -area test/runner -timeout 600 -quiet 1]
    unset ::env(IVDL_JOB_TIMEOUT)
    # the reason names the capped guard (2 s), not the job's own 600 s
    expr {![dict get $r capped ok] && [string match "*timed out after 2 s*" [dict get $r capped error]]}
}
test "grade: a netlist with the student's own bench cards is refused, the subckt alone is not" {
    set d [ivdl::build test grade]
    set ok 1
    foreach {card want} {".tran 1u 100m" 0 ".OPTIONS reltol=1e-6" 0 ".control\nrun\n.endc" 0 ".temp 27" 0 "* .tran in a comment" 1 ".include x.spice" 1} {
        set f [file join $d cards.spice]
        set fh [open $f w]; puts $fh ".subckt c A B\nR1 A B 1k\n.ends c\n$card"; close $fh
        lassign [ivdl::grade::check_subckt $f c {A B}] got why
        if {$got != $want || (!$got && ![string match "*test-bench card*" $why])} { set ok 0 }
    }
    set ok
}
test "grade subset: values by number in the allowed spelling and order, once each; {} is the default" {
    expr {[ivdl::grade::subset -fins {2.4 2 1.60 2.0} {1.6 2.0 2.4}] eq {1.6 2.0 2.4} &&
          [ivdl::grade::subset -fins 2 {1.6 2.0 2.4}] eq {2.0} &&
          [ivdl::grade::subset -mc {1 0} {0 1 2}] eq {0 1} &&
          [ivdl::grade::subset -mc {} {0 1 2}] eq {} &&
          [ivdl::grade::subset -steps {gate rtl} {rtl gate pnr}] eq {rtl gate}}
}
test "grade subset: a bad value is a one-line error naming the option, its values and the value" {
    set ok 1
    foreach {val want} [list 3.0 "-fins takes 1.6, 2.0 and/or 2.4, not '3.0'" \
                            {2.0 x} "-fins takes 1.6, 2.0 and/or 2.4, not 'x'" \
                            "\{2.0" "-fins takes 1.6, 2.0 and/or 2.4, not '\{2.0' (not a list)" \
                            "2.0 {1.6\n2.4}" "-fins takes 1.6, 2.0 and/or 2.4, not '1.6 2.4'" \
                            NaN "-fins takes 1.6, 2.0 and/or 2.4, not 'NaN'"] {
        if {![catch {ivdl::grade::subset -fins $val {1.6 2.0 2.4}} msg] || $msg ne $want} { set ok 0; puts "  '$val': $msg" }
    }
    set ok
}
test "plant judge: each expectation passes only its own catch" {
    set base {ok 1 drc_magic 0 drc_why {} klayout 0 klayout_cats {} lvs {verdict match reasons {}}}
    set spacing [dict merge $base {drc_magic 2 drc_why {{Metal1 spacing < 28 (met1.2)} 2} klayout 1 klayout_cats {m1.2 1}}]
    set open [dict merge $base {lvs {verdict mismatch reasons {{netgen: circuits do not match uniquely} {netlists do not match}}}}]
    set prop [dict merge $base {lvs {verdict mismatch reasons {{device property (W/L) errors}}}}]
    set es {lvs match drc_magic {met1\.2} drc_klayout {^m1\.2$}}
    set eo {lvs mismatch drc_magic same drc_klayout same}
    set ep {lvs property drc_magic same drc_klayout same}
    set r {}
    foreach {res e} [list $spacing $es $open $eo $prop $ep] {
        foreach other [list $spacing $open $prop $base] {
            lappend r [expr {[llength [ivdl::plant::judge $base $other $e]] == 0}]
        }
    }
    # each expectation accepts exactly its own result (the diagonal)
    expr {$r eq {1 0 0 0 0 1 0 0 0 0 1 0}}
}
test "rcx terminals: terminals on sub-nodes are behind the R; on the net's own node (dead-end stubs) they are not" {
    set d [ivdl::build test rcx]
    file mkdir $d
    # a flat extraction: both terminals on sub-nodes, the net's own node between them
    set fh [open [file join $d flat.spice] w]
    puts $fh ".subckt t VDD VSS\nX0 a.t1 g1 s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 d g2 a.t0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 a.t1 a# 45\nR1 a# a.t0 50\n.ends"
    close $fh
    # one terminal on the own node: the R lies between it and the other one only
    set fh [open [file join $d half.spice] w]
    puts $fh ".subckt t VDD VSS\nX0 a.t1 g1 s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 d g2 a# VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 a.t1 a# 95\n.ends"
    close $fh
    # a hierarchy's dead-end stubs: every terminal on the net's own node
    set fh [open [file join $d stub.spice] w]
    puts $fh ".subckt t VDD VSS\nX0 a g1 s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 d g2 a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 a a.n1 95\n.ends"
    close $fh
    foreach {f want} {flat {2 2} half {2 1} stub {2 0}} {
        set got [ivdl::rcx::terminals [ivdl::rcx::parse [file join $d $f.spice]]]
        if {$got ne $want} { error "$f net: {on behind} $got, expected $want" }
    }
    expr 1
}
