#!/usr/bin/env tclsh
# Lab 3 grader: the phase-switching 32/33 prescaler.
#   tclsh labs/lab3-prescaler/grade.tcl ?-save FILE? ?-work DIR? ?-mc {0 1 2}? ?-fins {1.6 2.0 2.4}? ?-extracted? SUBMISSION_DIR
# The submission holds prescaler.spice (.subckt prescaler, pins below, kit
# devices and sky130_fd_sc_hd cells only, checked before anything runs:
# ivdl::grade::check_devices; internal select nets SEL0..SEL7).  -extracted:
# the netlist is the layout flow's RC extraction (its R and C are the wiring's).
# One transistor-level transient per corner and fin (MC=0 and MC=1 looped in
# the process), driven by an ideal 8-phase stand-in for the ILFD.
# Rows: prescaler_ratio (every period 32 with MC=0, 33 with MC=1, per corner,
# fin, MC), prescaler_glitch, prescaler_current, prescaler_timing_margin (per
# corner).  Exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl

set cell prescaler
set pins {VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT}
set rows {prescaler_ratio prescaler_glitch prescaler_current prescaler_timing_margin}
set a [ivdl::grade::args lab3 $argv {{mc.arg "" "modulus-control points to run (subset of 0 1 2; default all)"}
                                   {fins.arg "" "input frequencies in GHz (subset of 1.6 2.0 2.4; default: the form's)"}
                                   {extracted "prescaler.spice is the layout's RC extraction (layout_flow.tcl): R and C with plain values are its wiring"}}]
set work [dict get $a work]
# -mc: a subset of the MC points (CI's extracted bench runs MC=1 only: the
# 33 count and the timing margin of every step, at a third of the cost);
# -fins: a subset of the input frequencies (one fin of the full grid rerun
# alone).  Checked before anything runs: a bad value exits 2 with one line.
set mc_only [ivdl::grade::subset_option lab3 -mc [dict get $a mc] {0 1 2}]
set fins_only [ivdl::grade::subset_option lab3 -fins [dict get $a fins] {1.6 2.0 2.4}]

proc fail_all {rows reason} { foreach r $rows { ivdl::rows::unmeasured $r $reason } }
proc done {} {
    global a
    exit [ivdl::rows::finish "lab3 [file tail [dict get $a sub]]" [dict get $a save]]
}

lassign [ivdl::grade::copy_submission [dict get $a sub] $work] ok why
if {!$ok} { fail_all $rows $why; done }
set sub [file join $work sub]
set dut [file join $sub prescaler.spice]
if {![file isfile $dut]} { fail_all $rows "missing file prescaler.spice"; done }
set fh [open $dut r]; set text [read $fh]; close $fh
if {[regexp -line {^.*\mTODO\M.*$} $text line]} {
    fail_all $rows "prescaler.spice still has a TODO: [string trim $line]"; done
}
lassign [ivdl::grade::check_subckt $dut $cell $pins] ok why
if {!$ok} { fail_all $rows $why; done }
# kit devices and cells only: no ideal element in the graded block
lassign [ivdl::grade::check_devices [list $dut] [expr {[dict get $a extracted] ? "extracted" : "schematic"}]] ok why
if {!$ok} { fail_all $rows $why; done }

# Operating points.  Short form: tt/ss/ff x 1.6/2.0/2.4 GHz x MC 0/1, 1 output
# period skipped after reset, 4 judged; full form: five corners, 2 skipped,
# 8 judged (every phase step including the wrap 7 -> 0), finer time step.
set full [expr {[ivdl::form] eq "full"}]
set corners [ivdl::corners [expr {$full ? "five" : "three"}]]
# short form (CI): 2.0 GHz, the fin with the MC-toggled point, at every corner (CI's 60-minute
# budget on 2 cores); full form: 1.6, 2.0 and 2.4 GHz
set fins [expr {$full ? {1.6 2.0 2.4} : {2.0}}]
set mcs {0 1}
# MC toggled by a kit flop on OUT, as the counters drive it (mode 2): the
# sequence must follow MC period by period.  One fin per corner (2.0 GHz).
set mc_toggle_fin 2.0
# IVDL_CORNERS=typical (known-bad and bad-input cases: the fault is tested, not the corner or
# the input frequency): the one fin that carries the MC-toggled point, so that CI's 60-minute
# budget holds; the reference is graded at every fin.
if {[info exists ::env(IVDL_CORNERS)] && $::env(IVDL_CORNERS) eq "typical"} { set fins [list $mc_toggle_fin] }
if {[llength $fins_only]} { set fins $fins_only }
set nskip [expr {$full ? 2 : 1}]
set nper  [expr {$full ? 8 : 4}]
set bench [dict create vcm 1.45 vsw 0.35 rsrc 1000 trf 1 stepdiv [expr {$full ? 10 : 6}] \
               nskip $nskip nper $nper \
               stdcells [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
# A mux after per-phase level restoring (nets PH0..PH7, the restored phases,
# as in the reference): the phases that must agree during a select change are
# PHk, so the timing window is taken at them (their measured delay from the
# ideal phases moves the window); otherwise at the ideal phases.
set phref [regexp -line -nocase {^\s*[xm]\S*\s.*\mPH0\M} $text]
dict set bench phref $phref
set tpl [file join $here benches prescaler_ratio.spice]
set jobs {}
set sim_ns 0
foreach c $corners {
    foreach f $fins {
        set ms [expr {$f eq $mc_toggle_fin ? [concat $mcs 2] : $mcs}]
        if {[llength $mc_only]} { set ms [lmap m $ms { expr {$m in $mc_only ? $m : [continue]} }] }
        if {![llength $ms]} continue
        set s [dict merge $bench [dict create corner [dict get $c process] vdd [dict get $c vdd] \
                                      temp [dict get $c temp] dut $dut fin $f mc $ms]]
        set expect {}
        foreach m $ms {
            foreach k {counts glitch idd steps} { lappend expect ${k}_${f}_$m }
            if {$phref} { lappend expect phdelay_${f}_$m }
        }
        if {2 in $ms} { lappend expect mcbits_${f}_2 }
        lappend jobs [dict create name [dict get $c name]_$f expect $expect text [ivdl::spice::deck $tpl $s]]
        # simulated time of the job (ns): one transient per MC mode, from t0 = 2 ns
        set tstop_ns [expr {2.0 + (($nskip + $nper + 1) * 33 + 2) / $f}]
        set sim_ns [expr {max($sim_ns, [llength $ms] * $tstop_ns * [dict get $bench stepdiv] / 6.0)}]
    }
}
puts stderr "lab3: [llength $jobs] ngspice jobs ([ivdl::form] form)"
# hang guard, not a limit on the design, scaled by what the longest job simulates: the
# slowest point, ff/1.98 V/-40 C at 2.0 GHz (18 Newton iterations per timepoint), ran 3 CPU-s
# per simulated ns at a step of Tin/6 (915 s for MC 0/1/2, machine loaded 8 of 8); the guard
# is 10x that.  An extracted netlist (~1.7 MB of R and C, 0.8 MB with the supply mesh merged)
# runs several times longer than the schematic: 4x more.
set big [expr {[file size $dut] > 300000 ? 4 : 1}]
set r [ivdl::spice::run_jobs $jobs -area [file join $work spice] \
           -timeout [expr {round(10 * 3.0 * $sim_ns * $big)}]]

# counts as printed by ngspice -> integers where whole
proc norm {l} {
    set o {}
    foreach x $l {
        if {[string is double -strict $x] && abs($x - round($x)) < 1e-9} { lappend o [expr {int(round($x))}] } else { lappend o $x }
    }
    return $o
}
set ilfd [ivdl::spec::limit ilfd_current]
# IVDL_VIEW (e.g. "extracted RC") is put in front of every row's conditions,
# so that figures of the extracted netlist stand beside the schematic's
set view [expr {[info exists ::env(IVDL_VIEW)] && $::env(IVDL_VIEW) ne "" ? "$::env(IVDL_VIEW) " : ""}]
foreach c $corners {
    set cn $view[dict get $c name]
    set gl {}; set id {}; set mg {}; set err ""
    foreach f $fins {
        if {![dict exists $r [dict get $c name]_$f]} continue
        set j [dict get $r [dict get $c name]_$f]
        set ms [expr {$f eq $mc_toggle_fin ? [concat $mcs 2] : $mcs}]
        if {[llength $mc_only]} { set ms [lmap m $ms { expr {$m in $mc_only ? $m : [continue]} }] }
        foreach m $ms {
            set cond "$cn fin $f GHz MC=[expr {$m == 2 ? "toggled on OUT" : $m}]"
            if {![dict get $j ok]} {
                ivdl::rows::unmeasured prescaler_ratio [dict get $j error] $cond
                set err [dict get $j error]
                continue
            }
            set res [dict get $j results]
            set counts [norm [dict get $res counts_${f}_$m]]
            if {$m == 2} {
                # period by period: 32 + MC 16 Tin before the period starts
                # (held by the counters through the middle of the period before)
                set want {}
                foreach b [norm [dict get $res mcbits_${f}_2]] { lappend want [expr {32 + $b}] }
                set note "expected [join $want -]"
                set ok [expr {[llength $counts] >= $nper && $counts eq $want && 32 in $want && 33 in $want}]
                if {[llength $counts] < $nper} { set note "only [llength $counts] of $nper periods, $note"; lappend counts short }
                ivdl::rows::row_expect prescaler_ratio $counts [expr {$ok ? {32 33} : {}}] "$cond, $nskip skipped" $note
            } else {
                set want [expr {32 + $m}]
                set note "expected $want"
                if {[llength $counts] < $nper} {
                    set note "only [llength $counts] of $nper periods, expected $want"
                    lappend counts short
                }
                ivdl::rows::row_expect prescaler_ratio $counts [list $want] "$cond, $nskip skipped" $note
            }
            lappend gl [list [dict get $res glitch_${f}_$m] "fin $f MC=$m"]
            lappend id [list [dict get $res idd_${f}_$m] "fin $f MC=$m"]
            if {$m == 1} {
                if {[dict exists $res margin_${f}_$m]} {
                    set at [expr {[dict exists $res phdelay_${f}_$m] ?
                                  ", window at PH0..PH7 (delay rise [format %.2f [lindex [dict get $res phdelay_${f}_$m] 0]] fall [format %.2f [lindex [dict get $res phdelay_${f}_$m] 1]] Tin)" : ""}]
                    lappend mg [list [dict get $res margin_${f}_$m] "fin $f add [format %.2f [dict get $res margin_add_${f}_$m]] remove [format %.2f [dict get $res margin_rem_${f}_$m]]$at"]
                } else {
                    lappend mg [list none "fin $f: no phase step seen"]
                }
            }
        }
    }
    set why [expr {$err ne "" ? $err : "no point simulated"}]
    # narrowest pulse over every fin and MC of this corner
    if {[llength $gl]} {
        lassign [ivdl::rows::worst min $gl] v w
        ivdl::rows::row prescaler_glitch $v "$cn, every pulse" "worst at $w, [llength $gl] points"
    } else { ivdl::rows::unmeasured prescaler_glitch $why $cn }
    # current: measured part (mux, converter, /4, enable, pointer) + the ILFD's budget
    if {[llength $id]} {
        lassign [ivdl::rows::worst max $id] v w
        ivdl::rows::row prescaler_current [expr {$v + $ilfd}] $cn \
            [format "worst at %s: measured %.3f mA without ILFD + ILFD budget %g mA from ilfd_current" $w $v $ilfd]
    } else { ivdl::rows::unmeasured prescaler_current $why $cn }
    if {[llength $mg]} {
        set num {}; set bad {}
        foreach e $mg { if {[string is double -strict [lindex $e 0]]} { lappend num $e } else { lappend bad $e } }
        if {[llength $bad]} {
            ivdl::rows::unmeasured prescaler_timing_margin [lindex $bad 0 1] "$cn MC=1"
        } else {
            lassign [ivdl::rows::worst min $num] v w
            ivdl::rows::row prescaler_timing_margin $v "$cn MC=1" "worst at $w"
        }
    } else { ivdl::rows::unmeasured prescaler_timing_margin $why "$cn MC=1" }
}
done
