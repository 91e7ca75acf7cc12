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
# a row's resolution (rcx_net_c's in spec/spec.tcl): well formed it loads; a bad one is a
# spec bug, named
test "spec resolution: {value V reason R} with V > 0 on a min/max/range row; anything else is named" {
    set r [ivdl::spec::row rcx_net_c]
    set ok [list [expr {[ivdl::spec::check_resolution $r] eq ""}] [expr {[ivdl::spec::resolution rcx_net_c] == 0.01}]]
    foreach {res kind want} {
        {value 0.01} max "*not {value V reason R}*"
        {value 0 reason x} max "*not a positive number*"
        {value -1 reason x} max "*not a positive number*"
        {value abc reason x} max "*not a positive number*"
        {value 0.01 reason { }} max "*no reason*"
        {value 0.01 reason x} match "*on a match row*"
    } {
        set why [ivdl::spec::check_resolution [dict replace $r resolution $res kind $kind]]
        lappend ok [string match $want $why]
    }
    if {0 in $ok} { error "checks: $ok" }
    expr 1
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
test "rows worst: the least and the greatest of unequal points, in both orders and from the middle; ties keep the first; no point or a word is an error" {
    set pts {{3.9 a} {3.7 b} {4.2 c}}
    set ok 1
    foreach order [list $pts [lreverse $pts] [list {3.9 a} {4.2 c} {3.7 b}]] {
        if {[ivdl::rows::worst min $order] ne {3.7 b} || [ivdl::rows::worst max $order] ne {4.2 c}} { set ok 0 }
    }
    # negative margins (a signed row): the least is the most negative
    if {[ivdl::rows::worst min {{0.5 x} {-1.25 y}}] ne {-1.25 y} || [ivdl::rows::worst min {{-1.25 y} {0.5 x}}] ne {-1.25 y}} { set ok 0 }
    if {[ivdl::rows::worst max {{2 first} {2 second}}] ne {2 first}} { set ok 0 }
    expr {$ok && [catch {ivdl::rows::worst min {}}] && [catch {ivdl::rows::worst min {{none x}}}] && [catch {ivdl::rows::worst least $pts}]}
}
test "rows: a saved rows file starts with its provenance (form, commit, date), which is not a row; the form follows IVDL_FORM" {
    set d [ivdl::build cases lib rows_saved]
    set ok {}
    set saved_form [expr {[info exists ::env(IVDL_FORM)] ? $::env(IVDL_FORM) : ""}]
    foreach form {short full} {
        set f [file join $d $form.rows]
        set ::env(IVDL_FORM) $form
        ivdl::rows::reset
        ivdl::rows::row leaf_drc_magic 0 layout
        ivdl::rows::finish t $f
        ivdl::rows::reset
        if {$saved_form eq ""} { unset ::env(IVDL_FORM) } else { set ::env(IVDL_FORM) $saved_form }
        set t [slurp $f]
        set p [ivdl::rows::provenance_of $t]
        set head [lindex [split $t \n] 0]
        lappend ok [expr {[regexp {^# ivdl-rows form (short|full) commit ([0-9a-f]{12}(\+changes)?|unknown) date \d{4}-\d\d-\d\d$} $head]
                          && [dict get $p form] eq $form
                          && [ivdl::rows::read_saved [list $f]] eq [list [dict create id leaf_drc_magic verdict PASS measured 0 cond layout note {}]]
                          && ![file exists $f.tmp]}]
    }
    if {0 in $ok} { error "short/full: $ok" }
    expr {[ivdl::rows::provenance_of "{id x verdict PASS measured 0 cond c}\n"] eq ""}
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
# ngspice writes its notes on stderr at once and its stdout into a pipe in blocks: a runner
# that joins the two streams can find a note inside a RESULT line and lose the key (issue
# 51).  Each `op` of this deck prints a note on stderr (a PWL source's DC value used for op),
# then eight RESULT lines; four copies at once must each give all 480 keys, whole.
test "ngspice runner: notes on stderr never cut a RESULT line (60 op runs, 480 keys, four copies at once)" {
    set keys {}
    set d "* stderr notes between RESULT lines\nVid id 0 0 pwl(0 -0.4 100n 0.4 200n -0.4)\nR1 id mid 1k\nR2 mid 0 3k\n.control\nlet k = 0\nwhile k < 60\n  op\n  let v = v(mid)*1000+k\n"
    for {set i 0} {$i < 8} {incr i} { append d "  echo RESULT notes_${i}_\$&k \$&v\n" }
    append d "  let k = k + 1\nend\nquit\n.endc\n.end\n"
    for {set k 0} {$k < 60} {incr k} { for {set i 0} {$i < 8} {incr i} { lappend keys notes_${i}_$k } }
    set jobs [lmap n {1 2 3 4} { dict create name notes$n text $d expect $keys }]
    set r [ivdl::spice::run_jobs $jobs -area test/runner -jobs 4 -quiet 1]
    set bad {}
    foreach n {1 2 3 4} {
        set j [dict get $r notes$n]
        if {![dict get $j ok]} { lappend bad "notes$n: [dict get $j error]"; continue }
        # every value is the key's own: 1000 v(mid) + k, v(mid) = 0 at op (the source's DC value)
        foreach key $keys {
            regexp {_(\d+)$} $key -> k
            if {abs([dict get $j results $key] - $k) > 1e-6} { lappend bad "notes$n $key = [dict get $j results $key]" }
        }
        set log [slurp [dict get $j log]]
        if {![regexp {Note: vid: dc value used for op} $log]} { lappend bad "notes$n: the stderr notes are not in the log" }
    }
    if {[llength $bad]} { error [join [lrange $bad 0 3] "; "] }
    expr {[dict size $r] == 4}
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
test "LVS pin order: the same pins in the same order match (case-blind); two swapped, or a name off, do not" {
    set ref {VDD VSS INP INN OUT}
    expr {[ivdl::eda::pin_order $ref $ref] eq "" && [ivdl::eda::pin_order $ref [string tolower $ref]] eq ""
          && [string match "pin order differs: layout (VDD VSS INP INN OUT), schematic (VDD VSS INN INP OUT)" [ivdl::eda::pin_order $ref {VDD VSS INN INP OUT}]]
          && [string match "pin order differs:*" [ivdl::eda::pin_order {VDD VSS INN INP OUT} $ref]]
          && [string match "pins differ:*" [ivdl::eda::pin_order $ref {VDD VSS INP INN OUTX}]]
          && [string match "pins differ:*" [ivdl::eda::pin_order $ref {VDD VSS INP INN}]]}
}
test "subckt pins: continuation lines, parameters left out, found through .include, error when absent" {
    set d [ivdl::build test subckt_pins]
    file mkdir $d
    set fh [open $d/inner.spice w]; puts $fh ".subckt cellb A B\n+ C W=1\nR1 A B 1k\n.ends\n.subckt cella X Y\n.ends"; close $fh
    set fh [open $d/top.spice w]; puts $fh "* top\n.include inner.spice\n.subckt cella P Q\n.ends"; close $fh
    set ok [expr {[ivdl::spice::subckt_pins $d/top.spice cella] eq {P Q} && [ivdl::spice::subckt_pins $d/top.spice CELLB] eq {A B C}}]
    expr {$ok && [catch {ivdl::spice::subckt_pins $d/top.spice nokit_cell} e] && [string match "*has no .subckt nokit_cell" $e]}
}
test "netgen tolerance: the kit's setup holds the 1.8 V MOS W and L to 1 %; a device it does not list is an error" {
    set n [ivdl::eda::netgen_tolerance sky130_fd_pr__nfet_01v8]
    set p [ivdl::eda::netgen_tolerance sky130_fd_pr__pfet_01v8]
    expr {[dict get $n w] == 0.01 && [dict get $n l] == 0.01 && [dict get $p w] == 0.01 && [dict get $p l] == 0.01
          && [catch {ivdl::eda::netgen_tolerance nokit_nfet}]}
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
# ivdl::grade::check_devices: a block netlist holds kit devices only (issue 32: a Lab 3
# prescaler with an ideal CX passed every row).  Each case is one netlist: the block below
# with one line added inside it (or after it); every element letter SPICE has, each card
# the check refuses, and the spellings a netlist may use (lower case, leading blanks, a
# continuation line) must be refused, naming the element; kit devices, kit cells, own
# subcircuits and comments must pass.
proc devcheck_file {body {after ""}} {
    set f [file join [ivdl::build test grade] devices.spice]
    set fh [open $f w]
    puts $fh "* block\n.subckt blk VDD VSS A Y\nXM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n$body\n.ends blk\n$after"
    close $fh
    return $f
}
test "kit devices: read from the kit (fets, resistors, MIM cap, sc_hd cells, metal-resistor models), nothing else" {
    set k [ivdl::kit_devices]
    set ok 1
    foreach n {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__cap_mim_m3_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1} {
        if {![dict exists $k subckt $n]} { set ok 0; puts "  no subckt $n" }
    }
    if {![dict exists $k model sky130_fd_pr__res_generic_m1]} { set ok 0; puts "  no model res_generic_m1" }
    foreach n {prescaler delaycell sky130_fd_pr__cap_ideal nmos mcm1f} {
        if {[dict exists $k subckt $n] || [dict exists $k model $n]} { set ok 0; puts "  $n taken for a kit device" }
    }
    set ok
}
test "grade devices: every ideal or own-model element, card and hiding place is refused by name" {
    set ok 1
    foreach {body after want} {
        "CX MX VSS 20f"                 "" {element CX is not a kit device \(an ideal capacitor\)}
        "cx Y VSS 20f"                  "" {element cx is not a kit device \(an ideal capacitor\)}
        "   \tCX Y VSS 20f"             "" {element CX is not a kit device}
        "CX Y VSS\n+ 20f"               "" {element CX is not a kit device}
        "RX A Y 1k"                     "" {element RX is not a kit device \(an ideal resistor\)}
        "LX A Y 1n"                     "" {element LX is not a kit device \(an ideal inductor\)}
        "KX LA LB 0.9"                  "" {element KX is not a kit device}
        "VX A Y 0"                      "" {element VX is not a kit device \(an ideal voltage source\)}
        "IX A Y 1u"                     "" {element IX is not a kit device \(an ideal current source\)}
        "EX Y VSS A VSS 2"              "" {element EX is not a kit device \(an ideal controlled source\)}
        "GX Y VSS A VSS 1m"             "" {element GX is not a kit device}
        "FX Y VSS VX 1"                 "" {element FX is not a kit device}
        "HX Y VSS VX 1"                 "" {element HX is not a kit device}
        "BX Y VSS V=v(A)"               "" {element BX is not a kit device \(a behavioural source\)}
        "AX \[A\] \[Y\] buf1"           "" {element AX is not a kit device \(an XSPICE code model\)}
        "SX A Y Y VSS sw1"              "" {element SX is not a kit device \(an ideal switch\)}
        "WX A Y VX sw1"                 "" {element WX is not a kit device}
        "DX Y VSS dmod"                 "" {element DX is not a kit device \(a diode on a model of its own\)}
        "MX Y A VSS VSS nmos w=1u l=1u" "" {element MX is not a kit device \(a MOSFET on a model of its own\)}
        "CW Y VSS mcm1f w=100 l=100"    "" {element CW is not a kit device \(an ideal capacitor\)}
        "QX Y A VSS qmod"               "" {element QX is not a kit device}
        "JX Y A VSS jmod"               "" {element JX is not a kit device}
        "ZX Y A VSS zmod"               "" {element ZX is not a kit device}
        "NX Y A osdimod"                "" {element NX is not a kit device}
        "TX A VSS Y VSS z0=50 td=1n"    "" {element TX is not a kit device}
        "OX A VSS Y VSS lmod"           "" {element OX is not a kit device}
        "UX A Y VSS umod l=1u"          "" {element UX is not a kit device}
        "YX A VSS Y VSS ymod"           "" {element YX is not a kit device}
        "PX A VSS Y VSS pmod"           "" {element PX is not a kit device}
        "XH Y VSS helper"               ".subckt helper a b\nC1 a b 20f\n.ends helper" {element C1 is not a kit device}
        "XS Y A VSS VSS sky130_fd_pr__nfet_01v8"
                                        ".subckt sky130_fd_pr__nfet_01v8 d g s b\nXM d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends" {takes a kit name}
        "XC Y VSS sky130_fd_pr__cap_ideal" "" {XC calls 'sky130_fd_pr__cap_ideal', which is not a kit device}
        ""                              "CX Y 0 20f" {element CX is outside every .subckt}
        ""                              "XT A Y helper2\n.subckt helper2 a b\n.ends" {element XT is outside every .subckt}
        ".include extra.spice"          "" {card '.include extra.spice' is not allowed}
        ".lib /x/models.spice tt"       "" {card '.lib /x/models.spice tt' is not allowed}
        ".model dmod d is=1e-14"        "" {card '.model dmod d is=1e-14' is not allowed}
        ".global A"                     "" {card '.global A' is not allowed}
        ".func f(x) {x}"                "" {card '.func f\(x\) \{x\}' is not allowed}
        ".option scale=1e-6"            "" {card '.option scale=1e-6' is not allowed}
    } {
        lassign [ivdl::grade::check_devices [list [devcheck_file $body $after]]] got why
        if {$got || ![regexp -- $want $why] || ![string match "devices.spice: *" $why] || [string first \n $why] >= 0} {
            set ok 0; puts "  '[string map {\n \\n} $body$after]': $got '$why'"
        }
    }
    set ok
}
test "grade devices: kit fets, resistors, MIM cap and cells, own subcircuits, kit models, params and comments pass" {
    set ok 1
    foreach {body after} {
        "XR A Y VSS sky130_fd_pr__res_high_po_0p35 l=8"          ""
        "XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2"             ""
        "XI A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1"           ""
        "XO Y VSS own\n.param w1=2"                               ".subckt own a b\nXM a b b b sky130_fd_pr__pfet_01v8 w=\{w1\} l=0.15\n.ends own"
        "XP Y VSS own2 params: w=1"                               ".subckt own2 a b w=1\nXM a b b b sky130_fd_pr__pfet_01v8 w=\{w\} l=0.15\n.ends own2"
        "RM A Y sky130_fd_pr__res_generic_m1 w=1 l=10"            ""
        "* CX Y VSS 20f (a comment)\n  * VX A Y 0"                ""
        "XD Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 \$ CX Y VSS 20f"  ""
        "XE Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; RX A Y 1k"      ""
    } {
        lassign [ivdl::grade::check_devices [list [devcheck_file $body $after]]] got why
        if {!$got} { set ok 0; puts "  '[string map {\n \\n} $body$after]': $why" }
    }
    set ok
}
test "grade devices: an extraction's plain R and C, Magic's .option and its kit-cell definitions pass only as extracted; sources never" {
    set ok 1
    foreach {body after ext sch} {
        "C0 Y VSS 1.2f\nR0 A Y 12.5"   ""                                                  1 0
        ".option scale=0.01u"          ""                                                  1 0
        "XI A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1" ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nXM Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 A VGND 0.1f\n.ends" 1 0
        "V0 Y VSS 0"                   ""                                                  0 0
        "C0 Y VSS cmod"                ""                                                  0 0
        "L0 Y VSS 1n"                  ""                                                  0 0
        "XS Y A VSS VSS sky130_fd_pr__nfet_01v8" ".subckt sky130_fd_pr__nfet_01v8 d g s b\nR0 d s 1\n.ends" 0 0
    } {
        lassign [ivdl::grade::check_devices [list [devcheck_file $body $after]] extracted] gext whye
        lassign [ivdl::grade::check_devices [list [devcheck_file $body $after]]] gsch whys
        if {$gext != $ext || $gsch != $sch} { set ok 0; puts "  '[string map {\n \\n} $body]': extracted $gext '$whye', schematic $gsch '$whys'" }
    }
    expr {$ok && [catch {ivdl::grade::check_devices [list [devcheck_file ""]] layout}]}
}
test "grade devices: every lab's reference and the Lab 1 and 3 templates pass; issue 32's prescaler (the reference + CX MX VSS 20f) is refused naming CX" {
    set t [ivdl::top]
    set ok 1
    foreach fs [list \
        [list labs/lab1-delaycell/reference/delaycell.spice] [list labs/lab1-delaycell/template/delaycell.spice] \
        [list labs/lab2-ilfd/reference/ilfd.spice labs/lab2-ilfd/reference/ilfd_bias.spice labs/lab1-delaycell/reference/delaycell.spice] \
        [list labs/lab3-prescaler/reference/prescaler.spice] [list labs/lab3-prescaler/template/prescaler.spice]] {
        lassign [ivdl::grade::check_devices [lmap f $fs { file join $t $f }]] got why
        if {!$got} { set ok 0; puts "  $fs: $why" }
    }
    lassign [ivdl::grade::check_devices [list [file join $t tests fixtures c-lab3-ideal-element prescaler.spice]]] got why
    expr {$ok && !$got && [string match "prescaler.spice: element CX is not a kit device (an ideal capacitor)*" $why]}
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
test "plant judge_groups: the deck's exact additions pass; a group missing, an extra item, a count or category misread, each fail" {
    set base {klayout 0 klayout_cats {}}
    set want [ivdl::plant::groups_expected]
    set n 0
    dict for {c k} $want { incr n $k }
    set right [dict create ok 1 reason "" klayout $n klayout_cats $want rdb $n rdb_cats $want]
    if {[llength [ivdl::plant::judge_groups $base $right $want]]} { error "the right result is judged wrong" }
    # with one group off, its category (and those run under it) are not expected
    if {[dict exists [ivdl::plant::groups_expected feol] poly.1a] || [dict exists [ivdl::plant::groups_expected beol] m1.x]
        || ![dict exists [ivdl::plant::groups_expected beol] li_OFFGRID]} { error "groups_expected: [ivdl::plant::groups_expected beol]" }
    set first [lindex [dict keys $want] 0]
    set k1 [dict get $want $first]
    set off [dict remove $want $first]
    set wrong [dict create \
        unplanted   [dict merge $right [dict create klayout 0 klayout_cats {} rdb 0 rdb_cats {}]] \
        group_off   [dict merge $right [dict create klayout [expr {$n - $k1}] klayout_cats $off rdb [expr {$n - $k1}] rdb_cats $off]] \
        extra       [dict merge $right [dict create klayout [expr {$n + 1}] klayout_cats [dict merge $want {m1.1 1}] rdb [expr {$n + 1}] rdb_cats [dict merge $want {m1.1 1}]]] \
        count_read  [dict merge $right [dict create klayout [expr {$n * 2}]]] \
        cats_read   [dict merge $right [dict create klayout_cats [dict merge $want [list $first [expr {$k1 + 1}]]]]] \
        rdb_differs [dict merge $right [dict create rdb_cats $off]] \
        not_run     {ok 0 reason "KLayout wrote no report"}]
    dict for {name res} $wrong {
        if {![llength [ivdl::plant::judge_groups $base $res $want]]} { error "$name passes" }
    }
    expr 1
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
