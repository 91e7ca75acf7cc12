#!/usr/bin/env tclsh
# chain519.tcl -- the full RC-extracted chain at N = 519 (issue 6, row
# chain_519_sequence): the Lab 2 ILFD array (RC-extracted), the Lab 3
# prescaler (RC-extracted, supply mesh merged into its pins as in Lab 3's
# extracted bench) and the Lab 4 counters (RC-extracted from the routed
# layout), driven by the RF input (differential sine at RFP/RFN, 0.8 V DC,
# 0.5 V peak per side, as labs/lab2-ilfd/benches/ilfd_lock.spice) at -fin GHz.
# The prescaler and counters are held in reset for -trst while the ILFD pulls
# in; the judge (lab4chain::judge519) reads the output periods with S = 7
# from the waveforms (two in the full form, one in the short form) and prints
# their prescaler moduli; it also checks from the phase-0 waveform that the
# ILFD locked before the reset release.
#
#   tclsh labs/lab4-divider/chain519.tcl ?-ilfd build|FILE? ?-prescaler build|FILE?
#         ?-counters build|FILE? ?-corner tt|ss|ff? ?-fin GHz? ?-tstep S?
#         ?-trst S? ?-periods 1|2? ?-tstop S? ?-arf V? ?-solver klu|sparse? ?-work DIR?
#         ?-save ROWS? ?-judge DATFILE?
#
# Forms (IVDL_FORM, as every grader): the same deck, DUTs, RF drive and judge.
# The short form (`make test`, every landing) judges one output period, the
# first after the reset (its seven 33s step the prescaler's phase pointer from
# its reset phase 6 through the wrap 7 -> 0), at a coarser max step and after a
# shorter reset; the full form (`make`) judges two consecutive periods at the
# max step the study chose (Lab 4 README: the runs held against each other edge
# by edge):
#   short  -periods 1  -tstep 50e-12  -trst 20e-9   (ILFD pull-in ~1.7 ns)
#   full   -periods 2  -tstep 25e-12  -trst 100e-9
# Options given override the form's.
# -solver: KLU (default; 3x faster than Sparse on this deck, where Sparse spends
#     most of its time factoring; same iterations) or Sparse.
# -ilfd build (default): runs `tclsh labs/lab2-ilfd/layout/flow.tcl rc` every
#     time (seconds), so a changed ILFD (leaf, bias, array) is what runs.
# -prescaler build / -counters build (default): the Lab 3 layout flow / the
#     Lab 4 counters flow (pnr step), re-run only when their netlist is missing
#     or older than the sources it is made from.
# -tstop: stop early (the max-step study; no verdict then), or run longer
#     than the schedule (judged as usual).
# -arf: RF amplitude per side (0: the ILFD runs free, loaded by the prescaler).
# -judge FILE: only judge an existing chain.dat (no simulation).
# ngspice runs in the foreground with its progress ("Reference value : t")
# streaming into WORK/sim/ngspice.log; wall time is printed.  Exit 1 on a FAIL.
set here [file dirname [file normalize [info script]]]
set top [file normalize [file join $here .. ..]]
lappend auto_path [file join $top lib]
package require ivdl
source [file join $here chain.tcl]

# each form's output periods judged, max step (s) and reset release (s)
set forms [dict create short {periods 1 tstep 50e-12 trst 20e-9} full {periods 2 tstep 25e-12 trst 100e-9}]
set form [ivdl::form]
set opt [dict create -ilfd build -prescaler build -counters build -corner tt -fin 2.0 \
             -tstep [dict get $forms $form tstep] -trst [dict get $forms $form trst] \
             -periods [dict get $forms $form periods] -arf 0.5 \
             -solver klu -tstop "" -work "" -save "" -judge ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} {
        puts stderr "usage: chain519.tcl ?-ilfd build|FILE? ?-prescaler build|FILE? ?-counters build|FILE? ?-corner tt|ss|ff? ?-fin GHz? ?-tstep S? ?-trst S? ?-periods 1|2? ?-tstop S? ?-arf V? ?-solver klu|sparse? ?-work DIR? ?-save ROWS? ?-judge DATFILE?"
        exit 2
    }
    dict set opt $k $v
}
dict with opt {}
set cset [dict create tt {tt 1.8 27} ss {ss 1.62 125} ff {ff 1.98 -40}]
if {![dict exists $cset ${-corner}]} { puts stderr "-corner: tt, ss or ff"; exit 2 }
lassign [dict get $cset ${-corner}] proc vdd temp
if {![string is double -strict ${-arf}] || ${-arf} < 0} { puts stderr "-arf: V per side, >= 0"; exit 2 }
if {${-solver} ni {klu sparse}} { puts stderr "-solver: klu or sparse"; exit 2 }
set solvername [dict get {klu KLU sparse Sparse} ${-solver}]
if {${-periods} ni {1 2}} { puts stderr "-periods: 1 or 2 (output periods judged)"; exit 2 }
set nper ${-periods}
foreach k {-fin -tstep -trst} {
    if {![string is double -strict [dict get $opt $k]] || [dict get $opt $k] <= 0} { puts stderr "$k: a positive number"; exit 2 }
}
set fin ${-fin}
set work [expr {${-work} eq "" ? [ivdl::build lab4 chain519 ${-corner}] : [file normalize ${-work}]}]
file mkdir $work
set cond [format "%s/%g V/%g C, RF %g GHz (0.8 V DC, 0.5 V/side), N=519, %s output period%s" $proc $vdd $temp $fin \
              [lindex {"" one two} $nper] [expr {$nper > 1 ? "s" : ""}]]

proc finish {} {
    global opt
    exit [ivdl::rows::finish "lab4 chain519" [dict get $opt -save]]
}
proc newest {paths} {
    set m 0
    foreach p $paths {
        foreach f [expr {[file isdirectory $p] ? [glob -nocomplain -directory $p *] : [list $p]}] {
            if {[file isfile $f]} { set m [expr {max($m, [file mtime $f])}] }
        }
    }
    return $m
}
proc flow {log args} {
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args >& $log} err]
    puts [format "TIME  %-28s %7.1f s  (log %s)" [file tail [lindex $args 1]] \
              [expr {([clock milliseconds] - $t0) / 1000.0}] $log]
    return $rc
}

# ---- judge only
if {${-judge} ne ""} {
    set d [lab4chain::read_data [file normalize ${-judge}] $vdd]
    # only the sequence and the lock are judged here: the DUTs are unknown
    set kinds {}
    lassign [lab4chain::judge519 $d $fin [expr {${-trst} * 1e9}] $kinds $nper] v shown note
    puts "INFO  chain N=519 sequences (prescaler cycles per output period): $shown"
    ivdl::rows::row chain_519_sequence $v "$cond; judged from [file tail ${-judge}] only" "sequences $shown; $note"
    finish
}

# ---- the three extracted DUTs
set logs [file join $work logs]
file mkdir $logs
set duts [dict create]
if {${-ilfd} eq "build"} {
    set f [file join $top build lab2 ilfd_rc.spice]
    file delete $f
    flow [file join $logs lab2_rc.log] tclsh [file join $top labs lab2-ilfd layout flow.tcl] rc
    if {![file exists $f]} { ivdl::rows::unmeasured chain_519_sequence "the Lab 2 RC flow made no [file tail $f] (see $logs/lab2_rc.log)" $cond; finish }
    dict set duts ilfd $f
} elseif {${-ilfd} eq "ideal"} {
    dict set duts ilfd ideal
} else { dict set duts ilfd [file normalize ${-ilfd}] }
if {${-prescaler} eq "build"} {
    set f [file join $top build lab3 prescaler_rc.spice]
    set src [list [file join $top labs lab3-prescaler reference] [file join $top labs lab3-prescaler layout] \
                 [file join $top labs lab3-prescaler layout_flow.tcl]]
    if {![file exists $f] || [file mtime $f] < [newest $src]} {
        flow [file join $logs lab3_layout.log] tclsh [file join $top labs lab3-prescaler layout_flow.tcl]
    } else { puts "INFO  prescaler RC netlist up to date: $f" }
    if {![file exists $f]} { ivdl::rows::unmeasured chain_519_sequence "the Lab 3 layout flow made no [file tail $f]" $cond; finish }
    dict set duts prescaler_raw $f
} else { dict set duts prescaler_raw [file normalize ${-prescaler}] }
if {${-counters} eq "build"} {
    set f [file join $top build lab4 pnr rcx divider_counters_rc.spice]
    set src [list [file join $top labs lab4-divider reference] [file join $top labs lab4-divider counters_flow.tcl] \
                 [file join $top labs lab4-divider extract_rc.tcl] [file join $top lib rcx.tcl]]
    if {![file exists $f] || [file mtime $f] < [newest $src]} {
        flow [file join $logs lab4_pnr.log] tclsh [file join $top labs lab4-divider counters_flow.tcl] -steps pnr
    } else { puts "INFO  counters RC netlist up to date: $f" }
    if {![file exists $f]} { ivdl::rows::unmeasured chain_519_sequence "the counters flow made no [file tail $f]" $cond; finish }
    dict set duts counters $f
} else { dict set duts counters [file normalize ${-counters}] }
foreach k {ilfd prescaler_raw counters} {
    if {[dict get $duts $k] eq "ideal"} continue
    if {![file isfile [dict get $duts $k]]} { ivdl::rows::unmeasured chain_519_sequence "no file [dict get $duts $k]" $cond; finish }
}
# an ILFD or prescaler netlist given here (not built by the flows) holds kit devices only: an
# ideal element would pass the row unseen; an extraction's R and C are its wiring
foreach {k o} {ilfd -ilfd prescaler_raw -prescaler} {
    if {[set $o] in {build ideal}} continue
    lassign [lab4chain::check_dut [dict get $duts $k]] ok why
    if {!$ok} { ivdl::rows::unmeasured chain_519_sequence "$o: $why" $cond; finish }
}
# the counters' RC netlist from the Lab 4 flow (build, or a file with the
# C-only netlist of the same extraction beside it, as the grader passes):
# no chain on a netlist that fails its check (rows rcx_net_c, rcx_terminals)
set f [dict get $duts counters]
set conly [file rootname $f]_conly.spice
if {${-counters} eq "build" || [file exists $conly]} {
    if {[catch {ivdl::rcx::verify $f $conly} err]} { ivdl::rows::unmeasured chain_519_sequence $err $cond; finish }
}

# copies for the deck: kit-cell subckts renamed (prepare_dut), the
# prescaler's supply mesh merged into VDD/VSS (Lab 3's extracted bench)
source [file join $top labs lab3-prescaler layout rc_lump_supply.tcl]
set dd [file join $work dut]
file mkdir $dd
set lumped [file join $dd prescaler_lumped.spice]
set nl [lab3::rc_lump_supply [dict get $duts prescaler_raw] $lumped]
set prescaler [file join $dd prescaler.spice]
lab4chain::prepare_dut $lumped $prescaler pre
set counters [file join $dd counters.spice]
lab4chain::prepare_dut [dict get $duts counters] $counters cnt
if {[dict get $duts ilfd] eq "ideal"} {
    set ilfd ideal
    set ilfdkind "ideal stand-in"
} else {
    set ilfd [file join $dd ilfd.spice]
    lab4chain::prepare_dut [dict get $duts ilfd] $ilfd ilfd
    set ilfdkind [lab4chain::extraction $ilfd]
}
set kinds [dict create ILFD $ilfdkind prescaler [lab4chain::extraction $prescaler] \
               counters [lab4chain::extraction $counters]]
puts "INFO  DUTs: ILFD [dict get $kinds ILFD] ([dict get $duts ilfd]); prescaler [dict get $kinds prescaler] ($nl supply-mesh R merged; [dict get $duts prescaler_raw]); counters [dict get $kinds counters] ([dict get $duts counters])"

# ---- the deck
# Solver: the chain deck's own (lab4chain::deck: KLU with a pivot threshold of 0.1, not
# ngspice's 1e-3, which crawled on this chain with one order of the ILFD's C cards: 14 ns of
# 336 in 38 min; the measurements are in labs/lab4-divider/README.md).  -solver sparse:
# ngspice's default solver, no option.
set dopts [dict create corner $proc vdd $vdd temp $temp fin $fin prescaler $prescaler counters $counters \
               ilfd $ilfd schedule [list [list 7 $nper]] tstep ${-tstep} trst ${-trst} arf ${-arf}]
if {${-solver} eq "sparse"} { dict set dopts tranopts "" }
if {[catch {lab4chain::deck $dopts} res]} { ivdl::rows::unmeasured chain_519_sequence "chain deck: $res" $cond; finish }
lassign $res text tstop
# -tstop shorter than the schedule's: a study run (no verdict); longer: the
# whole judgement on a longer run (e.g. an ILFD locked /9 needs 9/8 of it)
set study 0
if {${-tstop} ne ""} {
    set study [expr {${-tstop} < $tstop}]
    dict set dopts tstop ${-tstop}
    lassign [lab4chain::deck $dopts] text tstop
}
set sim [file join $work sim]
file delete -force $sim
ivdl::spice::prepare $sim $text
set log [file join $sim ngspice.log]
puts [format "INFO  ngspice (%s form): tstop %.1f ns, max step %g ps, %s, 1 thread, reset release %g ns; progress: tail -c 200 %s" \
          $form [expr {$tstop * 1e9}] [expr {${-tstep} * 1e12}] $solvername [expr {${-trst} * 1e9}] $log]
set t0 [clock milliseconds]
set cwd [pwd]; cd $sim
# IVDL_JOB_TIMEOUT caps the run (as ivdl::spice::run_jobs); default 4 h
set tmo 14400
if {[info exists ::env(IVDL_JOB_TIMEOUT)] && [string is integer -strict $::env(IVDL_JOB_TIMEOUT)]} {
    set tmo [expr {min($tmo, max(1, $::env(IVDL_JOB_TIMEOUT)))}]
}
set rc [catch {exec timeout -k 5 $tmo ngspice -b deck.spice >& $log} err eopts]
set status [expr {$rc ? [lindex [dict get $eopts -errorcode] end] : 0}]
cd $cwd
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set fh [open $log r]; set ltext [read $fh]; close $fh
set bad [ivdl::spice::scan_log $ltext]
set res [ivdl::spice::parse_results $ltext]
set npts [expr {[dict exists $res npts] ? [dict get $res npts] : "?"}]
puts [format "RESULT wall %.1f s  points %s  max step %g ps  1 thread  tstop %.1f ns" $wall $npts \
          [expr {${-tstep} * 1e12}] [expr {$tstop * 1e9}]]
set fh [open [file join $work wall.txt] w]
puts $fh [list wall $wall npts $npts tstep ${-tstep} threads 1 tstop $tstop trst ${-trst} solver ${-solver} form $form \
              cpu_count [ivdl::njobs] date [clock format [clock seconds] -gmt 1]]
close $fh
# a short study run stops before the deck's current measurements (their
# window starts at the reset release): those errors are not the run's
if {$study && ${-tstop} <= ${-trst}} {
    set bad [lsearch -all -inline -not -regexp $bad {measure\s+idd[pc]}]
    set rc 0
}
if {[llength $bad] || $rc} {
    ivdl::rows::unmeasured chain_519_sequence "ngspice: [expr {[llength $bad] ? [lindex $bad 0] : "[expr {$status in {124 137} ? "timed out" : "exit status $status"}] after [format %.0f $wall] s (limit ${tmo} s)"}]" $cond
    finish
}
set dutnote "ILFD [dict get $kinds ILFD], prescaler [dict get $kinds prescaler] (supply mesh merged), counters [dict get $kinds counters]"
if {[catch {lab4chain::read_data [file join $sim chain.dat] $vdd} d]} {
    ivdl::rows::unmeasured chain_519_sequence $d $cond; finish
}
if {$study} {
    # study run: edges only
    set lk [lab4chain::ilfd_lock $d $fin [expr {${-trst} * 1e9}]]
    puts "INFO  short run (tstop given): [llength [dict get $d fck_rise]] prescaler rising edges, ILFD lock: $lk"
    set r [dict get $d ph_rise]
    if {[llength $r] > 6} {
        set w [lrange $r end-5 end]
        puts [format "INFO  phase 0: last 5 periods %.4f ns (%.2f MHz), %.4f input periods" \
                  [expr {([lindex $w end] - [lindex $w 0]) / 5}] [expr {5e3 / ([lindex $w end] - [lindex $w 0])}] \
                  [expr {([lindex $w end] - [lindex $w 0]) / 5 * $fin}]]
    }
    puts "INFO  prescaler rising edges (ns): [lmap x [dict get $d fck_rise] { format %.3f $x }]"
    exit 0
}
lassign [lab4chain::judge519 $d $fin [expr {${-trst} * 1e9}] $kinds $nper] v shown note
puts "INFO  chain N=519 sequences (prescaler cycles per output period): $shown"
set s7 [lmap p [lab4chain::periods $d $fin] { if {[dict get $p S] ne 7} continue; set p }]
foreach p [lrange $s7 end-[expr {$nper - 1}] end] {
    puts "INFO  output period at [format %.2f [dict get $p t]] ns: N=[dict get $p N], moduli [dict get $p seq]"
}
# the conditions say what was simulated (the open list and the known-bad cases match
# on them); the figures go into the note, which the saved row keeps for grade.tcl
ivdl::rows::row chain_519_sequence $v [format "%s; %s; max step %g ps, reset release %g ns, %s" $cond $dutnote \
    [expr {${-tstep}*1e12}] [expr {${-trst}*1e9}] $solvername] \
    "sequences $shown; $note; 1 thread, wall [format %.0f $wall] s"
finish
