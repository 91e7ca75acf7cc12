#!/usr/bin/env tclsh
# Lab 4 grader: the programmable divider N = 32P + S (swallow and program
# counters around the 32/33 prescaler).
#   tclsh labs/lab4-divider/grade.tcl ?-save FILE? ?-work DIR?
#         ?-prescaler FILE? ?-ilfd FILE|ideal? ?-svals LIST? SUBMISSION_DIR
# The submission holds counters.v (module divider_counters, ports clk rst_n
# s[2:0] mc out).  The grader takes it from RTL to a routed, extracted
# layout (counters_flow.tcl: rows counters_ratio_rtl, counters_ratio_gate,
# counters_sequence, counters_drc_klayout, counters_lvs, and the check of
# the RC extraction rcx_net_c, rcx_terminals; step rcx:
# counters_spice_rcx, the RC-extracted counters alone) and simulates the
# chain at transistor level (benches/chain.spice, chain.tcl):
#   chain_ratio         ideal 8-phase stand-in for the ILFD + prescaler
#                       (-prescaler, default the Lab 3 reference) + the
#                       counters RC-extracted from the routed layout; S stepped 0..7 by the bench,
#                       three transients per corner (S 0-2, 3-5, 6-7); every
#                       output period of the window must count exactly 512 + S
#                       input cycles with S x 33 then (16-S) x 32 prescaler
#                       cycles (short form: tt, one period per S; full:
#                       tt/ss/ff, two periods per S).  -svals LIST checks only
#                       those S values (at most three per transient; `make
#                       test` runs -svals {0 7}: N = 512 and 519 in one
#                       transient); every row's cond says which S were checked
#   counters_mc_slack   MC edge to the prescaler's sampling edge, same runs
#   chain_519_sequence  the chain driven by RF at 2.0 GHz through the ILFD
#                       at N = 519 (chain519.tcl, run beside the ratio
#                       transients with these counters RC-extracted; -ilfd
#                       and -prescaler519 default to the Lab 2 array and the
#                       Lab 3 prescaler, both RC-extracted by their flows):
#                       two consecutive output periods of 7 x 33 then 9 x 32,
#                       the ILFD locked before the reset release.  PASS needs
#                       all three DUTs RC-extracted; the row says which are not.
# A netlist given to -prescaler (and to -ilfd, -prescaler519: chain519.tcl) holds kit
# devices only (ivdl::grade::check_devices; an extraction's R and C are its wiring).
# -steps STEPS grades only those of rtl gate pnr rcx chain; chain without pnr
# reuses the counters an earlier grade of the same counters.v routed in the
# same -work folder (when they are current; else it routes them first).
# Exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here chain.tcl]

set flow_rows {counters_ratio_rtl counters_ratio_gate counters_sequence counters_drc_klayout counters_lvs}
set chain_rows {chain_ratio counters_mc_slack chain_519_sequence}
set a [ivdl::grade::args lab4 $argv [list \
    [list prescaler.arg [file join $here .. lab3-prescaler reference prescaler.spice] "prescaler netlist (.subckt prescaler)"] \
    [list ilfd.arg build "ILFD for the N=519 chain: 'build' (the Lab 2 array, RC-extracted by its flow), a netlist with .subckt ilfd or delaycell, or 'ideal'"] \
    [list prescaler519.arg build "prescaler for the N=519 chain: 'build' (Lab 3 layout flow, RC-extracted) or a netlist"] \
    [list tstep519.arg "" "max step of the N=519 chain transient, s (default: chain519.tcl's for the form, 50 ps short, 25 ps full; see the Lab 4 README)"] \
    [list steps.arg "rtl gate pnr rcx chain" "grade only these steps (rows of the others are not printed)"] \
    [list tstep.arg 100e-12 "max step of the chain transients, s (see chain_timing.tcl)"] \
    [list corners.arg "" "corners of the ratio transients: a set name (typical three five) or p/vdd/temp points, e.g. {ss/1.62/125 ff/1.98/-40} (default typical, full form three)"] \
    [list periods.arg "" "output periods per S in the ratio transients (default 1, full form 2)"] \
    [list svals.arg "" "S values of the ratio transients, e.g. {0 7} (default: all eight, 0..7)"] \
    [list chain519.arg 1 "run the RF-driven N=519 chain (0: skip it and its row)"]]]
set work [dict get $a work]
set steps [dict get $a steps]
foreach st $steps {
    if {$st ni {rtl gate pnr rcx chain}} { puts stderr "-steps: unknown step '$st' (rtl gate pnr rcx chain)"; exit 2 }
}
if {"rcx" in $steps && "pnr" ni $steps} { puts stderr "-steps: rcx needs pnr (the extracted counters)"; exit 2 }
# chain without pnr: the chain takes the counters that an earlier grade of the
# same counters.v routed and RC-extracted in this -work folder (WORK/flow/pnr,
# kept across the fresh copy of the submission) when they are current
# (pnr_current); else the pnr step runs first, with its rows
set reuse_pnr [expr {"chain" in $steps && "pnr" ni $steps}]
set grade_steps $steps
set flow_rows [concat [expr {"rtl" in $steps ? "counters_ratio_rtl" : ""}] \
                   [expr {"gate" in $steps ? "counters_ratio_gate" : ""}] \
                   [expr {"rtl" in $steps || "gate" in $steps ? "counters_sequence" : ""}] \
                   [expr {"pnr" in $steps ? "counters_drc_klayout counters_lvs rcx_net_c rcx_terminals" : ""}] \
                   [expr {"rcx" in $steps ? "counters_spice_rcx" : ""}]]
if {"chain" ni $steps} { set chain_rows {} }
if {[dict get $a chain519] ni {0 1}} { puts stderr "-chain519: 0 or 1"; exit 2 }
if {![dict get $a chain519]} { set chain_rows [lsearch -all -inline -not $chain_rows chain_519_sequence] }
set tstep519 [dict get $a tstep519]
if {$tstep519 ne "" && (![string is double -strict $tstep519] || $tstep519 <= 0 || $tstep519 > 1e-9)} {
    puts stderr "-tstep519: a max step in s, up to 1e-9"; exit 2
}
# S values of the ratio transients (a bad value: one line, exit 2)
set chain_svals [ivdl::grade::subset_option lab4 -svals [dict get $a svals] {0 1 2 3 4 5 6 7}]
if {![llength $chain_svals]} { set chain_svals {0 1 2 3 4 5 6 7} }
# in every chain_ratio and counters_mc_slack cond: which S the run checked
set schecked [expr {[llength $chain_svals] == 8 ? "S checked: 0..7" : "S checked: [join $chain_svals ,] of 0..7"}]

proc fail_all {rows reason} { foreach r $rows { ivdl::rows::unmeasured $r $reason } }
proc slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
# "" when PNR (an earlier grade's WORK/flow/pnr) holds the RC-extracted
# counters of RTL, routed with this grader's config.mk and counters.sdc, and
# newer than the scripts that made them; else why not
proc pnr_current {pnr rtl} {
    global here
    set rc [file join $pnr rcx divider_counters_rc.spice]
    if {![file exists $rc]} { return "no RC-extracted counters from an earlier grade in [file dirname $pnr]" }
    foreach {f want} [list [file join $pnr src counters.v] $rtl [file join $pnr src config.mk] [file join $here reference config.mk] \
                          [file join $pnr src counters.sdc] [file join $here reference counters.sdc]] {
        if {![file isfile $f] || [slurp $f] ne [slurp $want]} { return "the earlier grade routed another [file tail $f]" }
    }
    foreach s [list [file join $here counters_flow.tcl] [file join $here extract_rc.tcl] [file join $here vlog2spice.tcl] \
                   [file join $here .. .. lib rcx.tcl] [file join $here .. .. lib eda.tcl]] {
        if {[file mtime $s] > [file mtime $rc]} { return "the earlier grade's extraction is older than [file tail $s]" }
    }
    return ""
}
proc done {} {
    global a
    exit [ivdl::rows::finish "lab4 [file tail [dict get $a sub]]" [dict get $a save]]
}

set oldpnr [file join $work flow pnr]
set kept ""
if {$reuse_pnr && [file isdirectory $oldpnr]} {
    set kept $work.pnr-kept
    file delete -force $kept
    file rename $oldpnr $kept
}
lassign [ivdl::grade::copy_submission [dict get $a sub] $work] ok why
if {$kept ne ""} {
    file mkdir [file dirname $oldpnr]
    file rename $kept $oldpnr
}
if {!$ok} { fail_all [concat $flow_rows $chain_rows] $why; done }
set sub [file join $work sub]
set rtl [file join $sub counters.v]
if {![file isfile $rtl]} { fail_all [concat $flow_rows $chain_rows] "missing file counters.v"; done }
set fh [open $rtl r]; set text [read $fh]; close $fh
if {[regexp -line {^.*\mTODO\M.*$} $text line]} {
    fail_all [concat $flow_rows $chain_rows] "counters.v still has a TODO: [string trim $line]"; done
}
if {![regexp {\mmodule\s+divider_counters\M} $text]} {
    fail_all [concat $flow_rows $chain_rows] "counters.v has no module divider_counters"; done
}
# compiles, has the ports, simulates (seconds): a broken file fails here, not
# after synthesis and P&R
lassign [ivdl::grade::check_verilog [list $rtl] divider_counters {clk rst_n s mc out} [file join $work check]] ok why
if {!$ok} { fail_all [concat $flow_rows $chain_rows] $why; done }
foreach k {prescaler ilfd prescaler519} {
    set f [dict get $a $k]
    if {$f ni {ideal build} && ![file isfile $f]} {
        fail_all $chain_rows "-$k: no file $f"
        set f ""
    }
    set dut($k) [expr {$f in {ideal build ""} ? $f : [file normalize $f]}]
}
# a DUT netlist given here holds kit devices only (an ideal element would pass the chain rows
# unseen); an extraction's R and C are its wiring.  chain519.tcl checks -ilfd and -prescaler519.
if {$dut(prescaler) ne ""} {
    lassign [lab4chain::check_dut $dut(prescaler)] ok why
    if {!$ok} { fail_all $chain_rows "-prescaler: $why"; set dut(prescaler) "" }
}

if {$reuse_pnr} {
    set why [pnr_current $oldpnr $rtl]
    if {$why eq ""} {
        puts "INFO  chain: the counters routed and RC-extracted by an earlier grade of this counters.v: $oldpnr"
    } else {
        puts "INFO  chain: routing the counters first (pnr step and its rows): $why"
        file delete -force $oldpnr
        lappend grade_steps pnr
        set steps $grade_steps
    }
}

# ---- counters: RTL, gate level, P&R, DRC, LVS, extraction
puts stderr "lab4: counters flow (RTL, synthesis, P&R, DRC, LVS, extraction)"
set ::lab4_flow_embedded 1
set flow_work [file join $work flow]
set ::argv [list -rtl $rtl -work $flow_work -steps [lsearch -all -inline -not $grade_steps chain]]
source [file join $here counters_flow.tcl]
# the flow's globals (work, rtl, steps, ...) are its own: take the grader's back
set work [dict get $a work]
set rtl [file join $sub counters.v]
set steps $grade_steps
if {"chain" ni $steps} done
# the counters RC-extracted from the routed layout (counters_flow.tcl,
# lab4::extract_rc: signal nets R + C, supply nets C)
set rcnet [file join $flow_work pnr rcx divider_counters_rc.spice]
if {![file exists $rcnet]} { fail_all $chain_rows "no RC-extracted counters (the P&R or extraction step failed)"; done }
# no chain on a netlist that fails its check (rows rcx_net_c, rcx_terminals)
if {[catch {ivdl::rcx::verify $rcnet [file join $flow_work pnr rcx divider_counters_rc_conly.spice]} err]} {
    fail_all $chain_rows $err; done
}
# a missing DUT file: the chain rows said so above
if {$dut(prescaler) eq "" || $dut(ilfd) eq "" || $dut(prescaler519) eq ""} done

# ---- chain benches
set full [expr {[ivdl::form] eq "full"}]
set cset [dict get $a corners]
if {$cset eq ""} { set cset [expr {$full ? "three" : "typical"}] }
if {[llength $cset] == 1 && ![string match */* $cset]} {
    if {[catch {ivdl::corners $cset} corners]} { puts stderr "-corners: $corners"; exit 2 }
} else {
    set corners {}
    foreach pt $cset {
        lassign [split $pt /] pr v tc
        if {$pr ni {tt ss ff sf fs} || ![string is double -strict $v] || ![string is double -strict $tc]} {
            puts stderr "-corners: '$pt' is not process/vdd/temp (e.g. ss/1.62/125)"; exit 2
        }
        lappend corners [ivdl::corner $pr $v $tc]
    }
}
set nper [dict get $a periods]
if {$nper eq ""} { set nper [expr {$full ? 2 : 1}] }
if {![string is integer -strict $nper] || $nper < 1 || $nper > 4} { puts stderr "-periods: 1..4"; exit 2 }
set fin 2.0
# settings of the transient (chain_timing.tcl measured them; see README)
set tstep [dict get $a tstep]
if {![string is double -strict $tstep] || $tstep <= 0 || $tstep > 1e-9} { puts stderr "-tstep: a max step in s, up to 1e-9"; exit 2 }
set cdir [file join $work chain]
file mkdir $cdir
set counters [file join $cdir counters_rc.spice]
lab4chain::prepare_dut $rcnet $counters cnt
set prescaler [file join $cdir prescaler.spice]
lab4chain::prepare_dut $dut(prescaler) $prescaler pre
lassign [ivdl::grade::check_subckt $prescaler prescaler {VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT}] ok why
if {!$ok} { fail_all $chain_rows "prescaler: $why"; done }
set kinds [dict create counters [lab4chain::extraction $counters] prescaler [lab4chain::extraction $prescaler]]

# the S values in ceil(n/3) transients per corner, the longer ones first
# (S = 0..7: S 0-2, 3-5, 6-7; -svals {0 7}: one), each S held for nper
# output periods
set chunks {}
set nsv [llength $chain_svals]
set nt [expr {($nsv + 2) / 3}]
set i 0
for {set k 0} {$k < $nt} {incr k} {
    set m [expr {$nsv / $nt + ($k < $nsv % $nt)}]
    lappend chunks [lrange $chain_svals $i [expr {$i + $m - 1}]]
    incr i $m
}
set njobs [expr {[llength $corners] * [llength $chunks]}]
set jobs {}
# the N = 519 chain (chain519.tcl: builds the extracted ILFD and prescaler,
# one long transient) runs beside the ratio transients (the pool runs
# IVDL_JOBS - 1 of them)
set p519 ""
if {[dict get $a chain519]} {
    set save519 [file join $cdir chain519.rows]
    file delete $save519
    set cmd [list [info nameofexecutable] [file join $here chain519.tcl] -counters $rcnet -ilfd $dut(ilfd) \
                 -prescaler $dut(prescaler519) -work [file join $cdir chain519] -save $save519]
    if {$tstep519 ne ""} { lappend cmd -tstep $tstep519 }
    puts stderr "lab4: N=519 chain (chain519.tcl) in the background: [file join $cdir chain519 sim ngspice.log]"
    set t519 [clock milliseconds]
    set p519 [open "|$cmd 2>@1" r]
}
if {[catch {
    foreach c $corners {
        foreach h $chunks {
            set sched [lmap s $h { list $s $nper }]
            lassign [lab4chain::deck [dict create corner [dict get $c process] vdd [dict get $c vdd] \
                temp [dict get $c temp] fin $fin prescaler $prescaler counters $counters ilfd ideal \
                schedule $sched tstep $tstep]] text tstop
            lappend jobs [dict create name ratio_[dict get $c name]_S[join $h ""] text $text expect {npts} \
                              corner $c what ratio]
        }
    }
} err]} {
    fail_all $chain_rows "chain bench: $err"; done
}
puts stderr "lab4: [llength $jobs] chain transients ([ivdl::form] form, $schecked, $nper period(s) per S, max step [format %g [expr {$tstep*1e12}]] ps)"
# hang guard, not a limit on the design: the CI form's transient (S = 7, one period) took
# 640 s on one core in a slow hour
set r [ivdl::spice::run_jobs $jobs -area [file join $work chain runs] -timeout 7200 \
           -jobs [expr {max(1, [ivdl::njobs] - ($p519 ne ""))}]]

set dutnote "counters [dict get $kinds counters], prescaler [dict get $kinds prescaler]"
# waveforms -> output periods, per corner (both halves of S together)
set per {}; set mcs {}; set errs {}
foreach j $jobs {
    set x [dict get $r [dict get $j name]]
    set cn [dict get $j corner name]
    set data ""
    if {[dict get $x ok]} {
        if {[catch {lab4chain::read_data [file join [file dirname [dict get $x log]] chain.dat] [dict get $j corner vdd]} data]} {
            dict set x ok 0; dict set x error $data
        }
    }
    puts stderr [format "lab4: %-28s %6.0f s wall %s" [dict get $j name] [dict get $x seconds] \
                     [expr {[dict get $x ok] ? "" : [dict get $x error]}]]
    if {![dict get $x ok]} { dict lappend errs [dict get $j what]/$cn "[dict get $j name]: [dict get $x error]"; continue }
    # every output period from the first out rising edge after reset: the
    # swallow counter is loaded one fck edge before it, as in every later one
    dict lappend per [dict get $j what]/$cn {*}[lab4chain::periods $data $fin]
    dict lappend mcs [dict get $j what]/$cn [lab4chain::mc_slack $data]
}

foreach c $corners {
    set cn [dict get $c name]
    lab4chain::corner_rows $cn [expr {[dict exists $per ratio/$cn] ? [dict get $per ratio/$cn] : {}}] \
        [expr {[dict exists $mcs ratio/$cn] ? [dict get $mcs ratio/$cn] : {}}] \
        [expr {[dict exists $errs ratio/$cn] ? [join [dict get $errs ratio/$cn] "; "] : ""}] \
        $chain_svals $nper $schecked $dutnote
}

# the extracted chain at N = 519 (chain519.tcl): its row joins ours
if {$p519 eq ""} done
set out519 [read $p519]
catch {close $p519}
puts stderr [format "lab4: %-28s %6.0f s wall" chain519 [expr {([clock milliseconds] - $t519) / 1000.0}]]
foreach l [split $out519 \n] { if {[regexp {^(INFO|RESULT|TIME)\s} $l]} { puts $l } }
set got 0
if {[file exists $save519]} {
    foreach e [ivdl::rows::read_saved [list $save519]] {
        if {[dict get $e id] ne "chain_519_sequence"} continue
        if {[dict get $e measured] eq ""} {
            ivdl::rows::unmeasured chain_519_sequence [dict get $e reason] [dict get $e cond]
        } else {
            ivdl::rows::row chain_519_sequence [dict get $e measured] [dict get $e cond] \
                [expr {[dict exists $e note] ? [dict get $e note] : ""}]
        }
        incr got
    }
}
if {!$got} {
    ivdl::rows::unmeasured chain_519_sequence "chain519.tcl gave no row: [string range [string trim $out519] end-300 end]"
}
done
