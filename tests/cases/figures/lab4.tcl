# Lab 4 figure cross-checks (issue 35): chain_ratio, counters_mc_slack (and the
# "fck rise to MC at most X ns" of its conditions), counters_ratio_rtl /
# counters_ratio_gate, counters_sequence, counters_spice, counters_spice_rcx.
#
# Known answers (fig::kat): the lab's own measuring code on made-up DUTs whose
# edges are placed by hand: the chain bench (benches/chain.spice and chain.tcl's
# read_data / periods / mc_slack / mc_worst), the transistor-level counters bench
# (benches/counters_tran.spice and counters_flow.tcl's tran_judge) and the Verilog
# bench (benches/tb_counters.v and counters_flow.tcl's judge_periods).
# Independent (fig::indep): own Tcl edge code on the chain run's saved waveforms
# (test_lab4's CI chain form leaves chain.dat in its run folder), an own Verilog
# bench (a prescaler model that samples MC on the falling edge of its output, as
# the Lab 3 prescaler does) on the RTL and the gate netlist, and an own deck of
# the gate netlist in kit cells.
set lab4fig_dir [file normalize [file join $here .. labs lab4-divider]]
namespace eval lab4fig {}
source [file join $lab4fig_dir chain.tcl]

# counters_flow.tcl defines its bench procs (lab4::tran_jobs, tran_judge, simulate,
# judge_periods) at its top level, beside the flow: sourced in a child interpreter
# with no step to run, so that none of its globals reach the runner's.
proc lab4fig::flow {} {
    variable flow
    if {[info exists flow]} { return $flow }
    set flow [interp create]
    $flow eval [list lappend auto_path [file join $::lab4fig_dir .. .. lib]]
    $flow eval { package require ivdl }
    $flow eval [list set ::argv [list -steps {} -work [ivdl::build figures lab4_flow]]]
    $flow eval { set ::lab4_flow_embedded 1 }
    $flow eval [list source [file join $::lab4fig_dir counters_flow.tcl]]
    return $flow
}

proc lab4fig::spit {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}
proc lab4fig::slurp {file} { set fh [open $file r]; set t [read $fh]; close $fh; return $t }

# A PWL voltage source text from a list of {time_ns level} steps (0 or 1), each
# change a ramp of RISE / FALL ns (unequal: a rise taken for a fall moves an edge).
proc lab4fig::pwl {steps vdd rise fall {init 0}} {
    set pts [list 0 [expr {$init * $vdd}]]
    set lv $init
    foreach s $steps {
        lassign $s t l
        if {$l == $lv} continue
        set ramp [expr {$l ? $rise : $fall}]
        lappend pts [format %.6gn $t] [expr {$lv * $vdd}] [format %.6gn [expr {$t + $ramp}]] [expr {$l * $vdd}]
        set lv $l
    }
    return "pwl([join $pts])"
}

# ---------------------------------------------------------------- chain bench
# A made-up chain: the prescaler's OUT (fck) and the counters' mc and out are PWL
# sources placed by hand behind the lab's own chain deck (lab4chain::deck, ideal
# phases, S = 7 schedule); chain.dat read back by the lab's read_data and judged by
# periods / mc_slack.  fck rises at r(k) with the moduli MODS (input cycles, Tin =
# 0.5 ns), high for HIGH(k) ns (unequal: the falling edge is where the prescaler
# samples MC); MC edges at r(k)+d for {k d} in MCE (rise, fall, rise); out rises
# 0.45 ns after r(1) and r(17) and falls 0.5 ns after r(5) and 8.5 ns after r(17)
# (its falls are not a period apart: falls taken for rises give no 519).
proc lab4fig::chain_case {name mods highs mce} {
    set tin 0.5
    set r [list 20.2]
    foreach m $mods { lappend r [expr {[lindex $r end] + $m * $tin}] }
    set fck {}
    foreach rk [lrange $r 0 end-1] h $highs { lappend fck [list $rk 1] [list [expr {$rk + $h}] 0] }
    set mc {}; set lv 0
    foreach e $mce { lassign $e k d; set lv [expr {!$lv}]; lappend mc [list [expr {[lindex $r $k] + $d}] $lv] }
    set out [list [list [expr {[lindex $r 1] + 0.45}] 1] [list [expr {[lindex $r 5] + 0.5}] 0] \
                  [list [expr {[lindex $r 17] + 0.45}] 1] [list [expr {[lindex $r 17] + 8.5}] 0]]
    set d [ivdl::build figures lab4_chain_dut $name]
    set pre [spit [file join $d prescaler.spice] [join [list \
        "* made-up prescaler: OUT placed by hand (test fixture)" \
        ".subckt prescaler VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT" \
        "VOUT OUT VSS [pwl $fck 1.8 0.08 0.21]" \
        "RL OUT VSS 100k" ".ends"] \n]\n]
    set cnt [spit [file join $d counters.spice] [join [list \
        "* made-up counters: mc and out placed by hand (test fixture)" \
        ".subckt divider_counters VDD VSS clk out rst_n s\[0\] s\[1\] s\[2\] mc" \
        "VMC mc VSS [pwl $mc 1.8 0.12 0.3]" \
        "VO out VSS [pwl $out 1.8 0.1 0.35]" \
        "RC clk VSS 100k" ".ends"] \n]\n]
    lassign [lab4chain::deck [dict create corner tt vdd 1.8 temp 27 fin 2.0 prescaler $pre counters $cnt \
                                  ilfd ideal schedule {{7 1}} tstep 100e-12]] text tstop
    return [list $name $text {npts} $r]
}

# Case A: the right sequence (7 x 33 then 9 x 32, N = 519); MC edges with slacks
# 4.7 (first, the least), 6.2, 7.5 ns; delays 1.3, 0.8, 2.4 ns (the greatest last).
# Case B: a 32 among the 33s (3 x 33, 32, 5 x 33, 7 x 32: N = 520); slacks 7.3,
# 7.1, 4.2 ns (the least last, on the third edge), delays 2.7 (greatest, first),
# 0.9, 1.9 ns.
# The MC fall (second edge) is neither least nor greatest in either: its count (3
# edges) shows when falls are left out.
set lab4fig::chain_cases [list \
    A [dict create mods [concat 32 [lrepeat 7 33] [lrepeat 9 32] 33] \
           mce {{0 1.3} {7 0.8} {16 2.4}} \
           want_n 519 want_seq [concat [lrepeat 7 33] [lrepeat 9 32]] ok 1 \
           slack 4.7 nmc 3 dmax 2.4 highs_at {0 6.0 7 7.0 16 9.9}] \
    B [dict create mods [concat 32 33 33 33 32 33 33 33 33 33 [lrepeat 7 32] 33] \
           mce {{0 2.7} {7 0.9} {16 1.9}} \
           want_n 520 want_seq {33 33 33 32 33 33 33 33 33 32 32 32 32 32 32 32} ok 0 \
           slack 4.2 nmc 3 dmax 2.7 highs_at {0 10.0 7 8.0 16 6.1}]]

proc lab4fig::chain_jobs {} {
    set jobs {}
    dict for {n c} $::lab4fig::chain_cases {
        set h [lrepeat 18 8.0]
        foreach {k v} [dict get $c highs_at] { lset h $k $v }
        lappend jobs [chain_case lab4_chain_kat_$n [dict get $c mods] $h [dict get $c mce]]
    }
    return $jobs
}

fig::kat "lab4 chain bench + judge (chain.spice, read_data, periods, mc_slack, corner_rows) on made-up waveforms: N, sequence, least slack first and last, greatest delay" {
    set pers {}
    set jobs [lab4fig::chain_jobs]
    set res [fig::run_all [lmap j $jobs { lrange $j 0 2 }]]
    set got {}
    foreach j $jobs {
        lassign $j name - - r
        set c [dict get $::lab4fig::chain_cases [string index $name end]]
        set d [lab4chain::read_data [file join [ivdl::build figures $name] chain.dat] 1.8]
        set ps [lab4chain::periods $d 2.0]
        if {[llength $ps] != 1} { error "$name: [llength $ps] output periods, want 1: $ps" }
        set p [lindex $ps 0]
        if {[dict get $p N] != [dict get $c want_n]} { error "$name: N [dict get $p N], want [dict get $c want_n]" }
        if {[dict get $p seq] ne [dict get $c want_seq]} { error "$name: sequence {[dict get $p seq]}, want {[dict get $c want_seq]}" }
        if {[dict get $p S] ne 7} { error "$name: S '[dict get $p S]', want 7" }
        if {[lab4chain::period_ok $p] != [dict get $c ok]} { error "$name: period_ok [lab4chain::period_ok $p], want [dict get $c ok]" }
        lassign [lab4chain::mc_slack $d] sl n dm
        # the PWL's ramps: the MC crossing lags its start by half its ramp (0.06 /
        # 0.15 ns), fck's fall by 0.105 ns, its rise by 0.04 ns: within 0.2 ns, far
        # below the 1.4 ns and more between the planted slacks and delays
        fig::near "$name least MC slack" $sl [dict get $c slack] 0 0.2
        fig::near "$name greatest fck-rise-to-MC delay" $dm [dict get $c dmax] 0 0.2
        if {$n != [dict get $c nmc]} { error "$name: $n MC edges, want [dict get $c nmc]" }
        dict set got $name [lab4chain::mc_slack $d]
        dict set pers $name $ps
    }
    # the rows the grader makes of them (lab4chain::corner_rows): A's N 519 PASSes,
    # B's 520 with its sequence FAILs; the slack row over both runs takes B's least
    # slack and greatest delay, 6 MC edges
    # (the rows are logged, not printed: a FAIL row in the runner's output would read
    # as a failed test)
    set saved $::ivdl::rows::log
    set ::ivdl::rows::log {}
    rename ivdl::rows::_print ::lab4fig::_print_saved
    proc ivdl::rows::_print {args} {}
    try {
        foreach n {A B} {
            lab4chain::corner_rows tt [dict get $pers lab4_chain_kat_$n] [list [dict get $got lab4_chain_kat_$n]] "" 7 1 "S checked: 7" kat
        }
        lab4chain::corner_rows tt {} [dict values $got] "" {} 1 "S checked: 7" kat
    } finally {
        rename ivdl::rows::_print {}
        rename ::lab4fig::_print_saved ivdl::rows::_print
        set rows $::ivdl::rows::log
        set ::ivdl::rows::log $saved
    }
    set cr [lmap r $rows { expr {[dict get $r id] eq "chain_ratio" ? [list [dict get $r verdict] [dict get $r measured]] : [continue]} }]
    if {$cr ne {{PASS 519} {FAIL {520 wrong-sequence}}}} { error "chain_ratio rows {$cr}, want {PASS 519} {FAIL {520 wrong-sequence}}" }
    set ms [lmap r $rows { expr {[dict get $r id] eq "counters_mc_slack" ? $r : [continue]} }]
    if {[llength $ms] != 3} { error "[llength $ms] counters_mc_slack rows, want 3" }
    foreach r $ms want [list [dict get $got lab4_chain_kat_A] [dict get $got lab4_chain_kat_B] [dict get $got lab4_chain_kat_B]] \
            nmc {3 3 6} {
        fig::near "counters_mc_slack row" [dict get $r measured] [lindex $want 0] 0 1e-9
        if {![string match "tt, $nmc MC edges, fck rise to MC at most [format %.2f [lindex $want 2]] ns, *" [dict get $r cond]]} {
            error "counters_mc_slack cond '[dict get $r cond]', want $nmc edges, at most [format %.2f [lindex $want 2]] ns"
        }
    }
    # the grader's reduction over runs (lab4chain::mc_worst) in both orders
    set a [dict get $got lab4_chain_kat_A]; set b [dict get $got lab4_chain_kat_B]
    foreach order [list [list $a {"" 0 ""} $b] [list $b $a]] {
        lassign [lab4chain::mc_worst $order] sl n dm
        fig::near "mc_worst least slack over runs {$order}" $sl [lindex $b 0] 0 1e-9
        fig::near "mc_worst greatest delay over runs {$order}" $dm [lindex $b 2] 0 1e-9
        if {$n != 6} { error "mc_worst: $n MC edges over {$order}, want 6" }
    }
    expr 1
}

# lab4chain::mc_worst alone, on unequal runs in both orders (the least slack and the
# greatest delay in different runs, a run without an MC edge among them)
fig::kat "lab4 mc slack: mc_worst over runs takes the least slack and greatest delay, both orders" {
    set runs {{4.7 3 2.4} {"" 0 ""} {3.9 2 1.1} {5.2 4 3.3}}
    foreach order [list $runs [lreverse $runs]] {
        lassign [lab4chain::mc_worst $order] sl n dm
        if {$sl != 3.9 || $n != 9 || $dm != 3.3} { error "mc_worst {$order}: $sl $n $dm, want 3.9 9 3.3" }
    }
    expr {[lab4chain::mc_worst {{"" 0 ""}}] eq {{} 0 {}}}
}

# lab4chain::ilfd_lock (the N=519 judge's lock check): the phase drift is the greatest
# minus the least deviation of phase 0's rising crossings from a fixed grid (4 ns at
# 2 GHz / 8); made-up crossings with +0.08 ns and -0.05 ns among exact ones, the
# greatest first and the least first: 0.13 ns of 4 ns = 11.7 degrees either way.
fig::kat "lab4 ilfd lock: phase drift = greatest - least deviation, both orders" {
    foreach devs {{0 0.08 0.02 -0.05 0 0.01 0 0 0 0 0 0} {0 -0.05 0.01 0.08 0 0.02 0 0 0 0 0 0}} {
        set ph {}; set i 0
        foreach dv $devs { lappend ph [expr {10.0 + 4.0 * $i + $dv}]; incr i }
        set r [lab4chain::ilfd_lock [dict create ph_rise $ph] 2.0 5.0]
        fig::near "drift (deg) for deviations {$devs}" [dict get $r drift_deg] 11.7 0 0.05
        fig::near "period error (%)" [dict get $r per_err_pct] 0 0 0.001
    }
    expr 1
}

# ---------------------------------------------------------------- counters_tran.spice
# A made-up counters block: mc and out PWL sources (each change 3 ns after a clock
# edge, rise 0.2 ns, fall 1 ns); the lab's deck samples them at mid-period.  O, M:
# the clock indices where out / mc are high.
proc lab4fig::tran_dut {name ohigh mhigh} {
    set o {}; set m {}
    for {set k 0} {$k < 52} {incr k} {
        lappend o [list [expr {8 + 16 * $k + 3}] [expr {$k in $ohigh}]]
        lappend m [list [expr {8 + 16 * $k + 3}] [expr {$k in $mhigh}]]
    }
    spit [file join [ivdl::build figures lab4_tran_dut] $name.spice] [join [list \
        "* made-up counters for counters_tran.spice (test fixture)" \
        ".subckt divider_counters clk rst_n s\[0\] s\[1\] s\[2\] mc out VDD VSS" \
        "VMC mc VSS [pwl $m 1.8 0.2 1.0]" "VO out VSS [pwl $o 1.8 0.2 1.0]" \
        "RC clk VSS 100k" ".ends"] \n]\n]
}
proc lab4fig::range {a b} { set l {}; for {set i $a} {$i <= $b} {incr i} { lappend l $i }; return $l }

# good (S = 3): out rises at clock 1, 17, 33 (period 16), MC high for clocks 16-18
# and 32-34: the first 3 prescaler periods of both output periods -> match.
# bad (S = 3): out rises at 1, 17, 34 (17 clocks; high 4, 6, 3 clocks, so its
# falling edges are 18 and 14 apart); MC high at 16, 17, 18, 25 (4, not all first)
# and 33, 34 (2) -> period 17, MC high 4 / 2, first 0.
fig::kat "lab4 counters_tran.spice + tran_judge on made-up counters: out period, MC-high counts, rising starts" {
    set f [lab4fig::flow]
    set good [lab4fig::tran_dut good [concat [lab4fig::range 1 8] [lab4fig::range 17 24] [lab4fig::range 33 40]] {16 17 18 32 33 34}]
    set bad [lab4fig::tran_dut bad [concat [lab4fig::range 1 4] [lab4fig::range 17 22] [lab4fig::range 34 36]] {16 17 18 25 33 34}]
    set c [ivdl::corner tt 1.8 27]
    set jobs [concat [$f eval [list lab4::tran_jobs $good divider_counters [list $c] 3 0.5e-9 lab4_tran_good_]] \
                     [$f eval [list lab4::tran_jobs $bad divider_counters [list $c] 3 0.5e-9 lab4_tran_bad_]]]
    set res [fig::run_all [lmap j $jobs { list [dict get $j name] [dict get $j text] {starts} }]]
    set want [dict create lab4_tran_good_tt_1.8V_27C_s3 {starts 3 out_period 16 mc_high 3 mc_first 1 mc_high2 3} \
                          lab4_tran_bad_tt_1.8V_27C_s3 {starts 3 out_period 17 mc_high 4 mc_first 0 mc_high2 2}]
    dict for {n w} $want {
        dict for {k v} $w {
            set g [expr {[dict exists $res $n $k] ? [dict get $res $n $k] : "none"}]
            if {$g != $v} { error "$n: $k $g, want $v" }
        }
    }
    # the judge on the same DUTs (its own runs, area of the figures)
    lassign [$f eval [list lab4::tran_judge [lrange $jobs 0 0] figures/lab4_tran_judge]] v bad1
    if {$v ne "match"} { error "good made-up counters: $v $bad1" }
    lassign [$f eval [list lab4::tran_judge [lrange $jobs 1 1] figures/lab4_tran_judge]] v bad2
    if {$v ne "mismatch" || ![string match "*period 17, MC high 4/2*" $bad2]} { error "bad made-up counters: $v $bad2" }
    expr 1
}

# ---------------------------------------------------------------- tb_counters.v
# A made-up divider_counters (Verilog): a 16-state counter c (a period of out is 16
# fck periods; out high for 5 then 2 fck periods, alternating, so its falling edges
# are not 16 fck periods apart); MC high for the prescaler periods LO(S) ..
# LO(S)+F(S)-1 of each output period.  F = S except F(2) = 3 (N 515, one more) and
# F(6) = 5 (N 517, one fewer) and F(5) = 5, 6 alternately (N 517 and 518: the ratio
# shows both, neither the least nor the greatest alone); LO = 0 except LO(4) = 1
# (the 33-block one period late: N 516 right, the sequence 32 then 4 x 33 wrong).
set lab4fig::tb_dut {
module divider_counters (input clk, input rst_n, input [2:0] s, output mc, output out);
    reg [3:0] c;
    reg t;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin c <= 4'd15; t <= 1'b0; end
        else begin c <= c + 4'd1; if (c == 4'd15) t <= ~t; end
    wire [3:0] j = c + 4'd1;          // the prescaler period that this state's MC sets
    wire [3:0] f = (s == 3'd2) ? 4'd3 : (s == 3'd6) ? 4'd5 : (s == 3'd5) ? 4'd5 + t : {1'b0, s};
    wire [3:0] lo = (s == 3'd4) ? 4'd1 : 4'd0;
    assign mc = (j >= lo) && (j < lo + f);
    assign out = c < (t ? 4'd2 : 4'd5);
endmodule
}
fig::kat "lab4 tb_counters.v + judge_periods on made-up counters: ratio list with one more / one fewer / two values, a 33 one period late" {
    set f [lab4fig::flow]
    set dut [lab4fig::spit [file join [ivdl::build figures lab4_tb_dut] counters.v] $::lab4fig::tb_dut]
    set per [$f eval [list simulate [ivdl::build figures lab4_tb_dut sim] [list [file join $::lab4fig_dir benches tb_counters.v] $dut] {}]]
    lassign [$f eval [list judge_periods $per 16]] ratios bad
    if {$ratios ne {512 513 515 515 516 517/518 517 519}} { error "ratios {$ratios}, want {512 513 515 515 516 517/518 517 519}" }
    # every period of S = 2, 4, 6 at both MC sample points (3 each) is wrong, and the
    # N = 518 ones of S = 5; no other
    set ss [lsort -unique [lmap b $bad { regexp {^S=(\d)} $b -> s; set s }]]
    set n5 [llength [lsearch -all $bad "S=5 *"]]
    if {$ss ne {2 4 5 6} || [llength $bad] != 18 + $n5 || [llength [lsearch -all $bad "S=5 *N=518 *"]] != $n5} {
        error "sequence faults at S {$ss} ([llength $bad]): $bad"
    }
    set s4 [lsearch -inline $bad "S=4 K=0*"]
    if {![string match "*N=516 seq \{32 33 33 33 33 32 *" $s4]} { error "S=4: $s4" }
    expr 1
}

# ---------------------------------------------------------------- independent
# The chain run of test_lab4's CI form (S = 7, tt, one output period): its waveform
# file, with columns named in its header.
proc lab4fig::chain_dat {} {
    set f [file join [ivdl::build cases lab4] work reference chain runs ratio_tt_1.8V_27C_S7 chain.dat]
    if {![file isfile $f]} { error "no $f: test_lab4's chain form has not run in this build" }
    return $f
}
# A wrdata file with one time column (wr_singlescale, names in the header) -> dict
# column -> list
proc lab4fig::read_single {file} {
    set fh [open $file r]; gets $fh hdr; set t [read $fh]; close $fh
    set cols [regexp -all -inline {\S+} $hdr]
    set w {}
    foreach c $cols { dict set w $c {} }
    foreach line [split $t \n] {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != [llength $cols]} continue
        foreach c $cols x $v { dict lappend w $c $x }
    }
    return $w
}
# Times (ns) of the crossings of V through LEVEL with sense SENSE (rise | fall).
proc lab4fig::edges {t v level sense} {
    lmap c [fig::crossings $t $v $level] { expr {[lindex $c 1] eq $sense ? [lindex $c 0] * 1e9 : [continue]} }
}
# Level of a logic signal at time X (ns): from its crossings (list of {t sense}, ns)
# and its level at 0
proc lab4fig::level_at {cross init x} {
    set l $init
    foreach c $cross { if {[lindex $c 0] <= $x} { set l [expr {[lindex $c 1] eq "rise"}] } else break }
    return $l
}

# Counters read at their outputs: for every output period (rising out edge to the
# next), the clock periods in it and which of them MC marks for the prescaler
# (MC as the prescaler samples it: at the clock's falling edge in the period before).
# CLK, MC, OUT: {t v} lists in s.  Returns a list of {nclk mcflags}.
proc lab4fig::out_periods {t clk mc out vth} {
    set cr [edges $t $clk $vth rise]; set cf [edges $t $clk $vth fall]
    set orise [edges $t $out $vth rise]
    set mcx [lmap c [fig::crossings $t $mc $vth] { list [expr {[lindex $c 0] * 1e9}] [lindex $c 1] }]
    set mc0 [expr {[lindex $mc 0] > $vth}]
    set res {}
    foreach a [lrange $orise 0 end-1] b [lrange $orise 1 end] {
        # the clock edges that start its periods: from the last at or before out's
        # rise to the one before the edge that launches the next output period
        set ka [lindex [lmap e $cr { expr {$e <= $a ? $e : [continue]} }] end]
        set kb [lindex [lmap e $cr { expr {$e <= $b ? $e : [continue]} }] end]
        if {$ka eq ""} continue
        set starts [lmap e $cr { expr {$e >= $ka && $e < $kb ? $e : [continue]} }]
        # each period's MC: sampled at the clock's last falling edge before its start
        set flags {}
        foreach e $starts {
            set fe ""
            foreach x $cf { if {$x < $e} { set fe $x } else break }
            lappend flags [expr {$fe eq "" ? "?" : [level_at $mcx $mc0 $fe]}]
        }
        lappend res [list [llength $starts] $flags]
    }
    return $res
}

fig::indep "lab4 mc slack: counters_mc_slack and its greatest fck-rise-to-MC delay from chain.dat, own edge code" {
    set w [lab4fig::read_single [lab4fig::chain_dat]]
    set t [dict get $w time]
    set fr [lab4fig::edges $t [dict get $w v(fck)] 0.9 rise]
    set ff [lab4fig::edges $t [dict get $w v(fck)] 0.9 fall]
    set mce [concat [lab4fig::edges $t [dict get $w v(mc)] 0.9 rise] [lab4fig::edges $t [dict get $w v(mc)] 0.9 fall]]
    set slacks {}; set delays {}
    foreach tm $mce {
        # the clock edge that launched it: the last fck rise before; the sampling edge:
        # fck's next fall after that rise
        set r [lindex [lmap x $fr { expr {$x <= $tm ? $x : [continue]} }] end]
        if {$r eq ""} continue
        set f [lindex [lmap x $ff { expr {$x > $r ? $x : [continue]} }] 0]
        lappend slacks [expr {$f - $tm}]; lappend delays [expr {$tm - $r}]
    }
    set row [fig::row lab4_chain counters_mc_slack tt_1.8V_27C*]
    puts "      MC edges: slacks [lmap s $slacks {format %.3f $s}] ns, delays [lmap s $delays {format %.3f $s}] ns"
    set least [lindex [lsort -real $slacks] 0]
    set most [lindex [lsort -real $delays] end]
    # the same samples, the same linear interpolation: equal but for rounding (1e-6
    # ns); the other edges' slacks (printed) differ from the least by 2 ps and more,
    # a factor 2 by 3 ns
    fig::near "counters_mc_slack (ns)" [dict get $row measured] $least 0 1e-6
    if {![regexp {(\d+) MC edges, fck rise to MC at most ([0-9.]+) ns} [dict get $row cond] -> n dm]} {
        error "no MC edge count and delay in '[dict get $row cond]'"
    }
    if {$n != [llength $slacks]} { error "cond says $n MC edges, counted [llength $slacks]" }
    # printed %.2f: within 0.006 ns
    fig::near "fck rise to MC at most (ns)" $dm $most 0 0.006
}

fig::indep "lab4 chain ratio: chain_ratio (N at S=7) and its sequence from chain.dat, input cycles from the phase waveform" {
    set w [lab4fig::read_single [lab4fig::chain_dat]]
    set t [dict get $w time]
    # one input cycle = 1/8 of phase 0's period (the ideal source's, measured: its
    # rising zero crossings after the reset release)
    set ph [lab4fig::edges $t [dict get $w ph] 0.0 rise]
    set ph [lmap x $ph { expr {$x > 10 ? $x : [continue]} }]
    set tin [expr {([lindex $ph end] - [lindex $ph 0]) / ([llength $ph] - 1) / 8.0}]
    set or [lab4fig::edges $t [dict get $w v(out)] 0.9 rise]
    if {[llength $or] < 2} { error "out rises [llength $or] times" }
    set ns [lmap a [lrange $or 0 end-1] b [lrange $or 1 end] { expr {($b - $a) / $tin} }]
    set fr [lab4fig::edges $t [dict get $w v(fck)] 0.9 rise]
    # the prescaler periods of the output period: fck rise to rise, from the fck edge
    # before out's first rise to the one before its second
    set a [lindex $or 0]; set b [lindex $or 1]
    set k0 [lindex [lmap x $fr { expr {$x <= $a ? $x : [continue]} }] end]
    set ks [lmap x $fr { expr {$x >= $k0 && $x <= $b ? $x : [continue]} }]
    set mods [lmap x [lrange $ks 0 end-1] y [lrange $ks 1 end] { expr {round(($y - $x) / $tin)} }]
    set row [fig::row lab4_chain chain_ratio "tt_1.8V_27C S=7 *"]
    puts [format "      Tin %.5f ns, output periods %s input cycles, moduli %s" $tin [lmap n $ns {format %.3f $n}] $mods]
    # a period is whole within 0.25 cycles (0.12 ns on 260 ns), a miscount is one cycle
    if {[llength $ns] != [llength [dict get $row measured]]} { error "[llength $ns] periods, the row has {[dict get $row measured]}" }
    foreach n $ns m [dict get $row measured] { fig::near "chain_ratio" $m $n 0 0.25 }
    set want [concat [lrepeat 7 33] [lrepeat 9 32]]
    if {$mods ne $want} { error "moduli {$mods}, want 7 x 33 then 9 x 32" }
    if {![string match "*(7x33 9x32)*" [dict get $row cond]]} { error "the row's sequence: [dict get $row cond]" }
    expr 1
}

# chain_519_sequence (issue 39): the RF-driven chain of test_lab4's CI form (chain519.tcl
# in its short form: the three blocks RC-extracted, S = 7), read from its own waveforms
# with this file's edge code.  One input cycle is 1/fin of the RF the row names; the
# ILFD's phase 0 (ph = p0 - p4) must run at 8 input cycles after the reset release; each
# judged output period (out rising to rising; as many as the row names, the last ones)
# must be 519 input cycles within 0.25 and its prescaler periods (fck rising to rising,
# from the fck edge at or before out's rise) 7 x 33 then 9 x 32.  The row (a verdict)
# must say match exactly when they all do, and its note must show the same sequences.
fig::indep "lab4 chain519: chain_519_sequence (match) and its sequences from the extracted chain's chain.dat, own edge code; the ILFD's phase 0 at 8 input cycles" {
    set f [file join [ivdl::build cases lab4] work reference chain chain519 sim chain.dat]
    if {![file isfile $f]} { error "no $f: test_lab4's chain form has not run chain519.tcl in this build" }
    set row [fig::row lab4_chain chain_519_sequence "*N=519*"]
    if {![regexp {RF ([0-9.]+) GHz} [dict get $row cond] -> fin] || ![regexp {reset release ([0-9.]+) ns} [dict get $row cond] -> trel]
        || ![regexp {N=519, (one|two) output period} [dict get $row cond] -> nword]} {
        error "no RF frequency, reset release or period count in '[dict get $row cond]'"
    }
    set nper [dict get {one 1 two 2} $nword]
    set tin [expr {1.0 / $fin}]
    set w [lab4fig::read_single $f]
    set t [dict get $w time]
    set ph [lmap x [lab4fig::edges $t [dict get $w ph] 0.0 rise] { expr {$x > $trel ? $x : [continue]} }]
    if {[llength $ph] < 10} { error "[llength $ph] phase-0 rises after the reset release" }
    set ph8 [expr {([lindex $ph end] - [lindex $ph 0]) / ([llength $ph] - 1) / $tin}]
    set or [lab4fig::edges $t [dict get $w v(out)] 0.9 rise]
    set fr [lab4fig::edges $t [dict get $w v(fck)] 0.9 rise]
    set periods {}
    foreach a [lrange $or 0 end-1] b [lrange $or 1 end] {
        set k0 [lindex [lmap x $fr { expr {$x <= $a ? $x : [continue]} }] end]
        set ks [lmap x $fr { expr {$x >= $k0 && $x <= $b ? $x : [continue]} }]
        set mods [lmap x [lrange $ks 0 end-1] y [lrange $ks 1 end] { expr {($y - $x) / $tin} }]
        lappend periods [list [expr {($b - $a) / $tin}] $mods]
    }
    puts [format "      phase 0: %.4f input cycles; output periods: %s" $ph8 \
              [join [lmap p $periods { format "%.3f (%s)" [lindex $p 0] [lmap m [lindex $p 1] { format %.2f $m }] }] ", "]]
    if {[llength $periods] < $nper} { error "[llength $periods] output periods in the run, the row judges $nper" }
    set want [concat [lrepeat 7 33] [lrepeat 9 32]]
    set ok [expr {abs($ph8 - 8) < 0.008}]
    set shown {}
    foreach p [lrange $periods end-[expr {$nper - 1}] end] {
        lassign $p n mods
        set whole [lmap m $mods { expr {abs($m - round($m)) < 0.25 ? round($m) : $m} }]
        if {abs($n - 519) > 0.25 || $whole ne $want} { set ok 0 }
        # the judge's text: runs of equal moduli in order
        set runs {}; set prev ""; set c 0
        foreach m $whole { if {$m eq $prev} { incr c } else { if {$prev ne ""} { lappend runs ${c}x$prev }; set prev $m; set c 1 } }
        lappend runs ${c}x$prev
        lappend shown "N=[expr {round($n)}]: [join $runs { }]"
    }
    set mine [expr {$ok ? "match" : "mismatch"}]
    if {[dict get $row measured] ne $mine} { error "chain_519_sequence [dict get $row measured], own reading $mine" }
    if {![string match "sequences [join $shown { | }];*" [dict get $row note]]} {
        error "the row's note '[dict get $row note]', own reading '[join $shown { | }]'"
    }
    expr 1
}

# The counters' verdict at S = 7 from waveforms W (clock vector CLK): match when at least
# MIN output periods are seen and each is 16 clock periods with MC high in the first 7 only.
# Returns {verdict periods}.
proc lab4fig::s7_verdict {w clk min} {
    set p [lab4fig::out_periods [dict get $w time] [dict get $w $clk] [dict get $w v(mc)] [dict get $w v(out)] 0.9]
    puts "      output periods: $p"
    set want [list 16 [concat [lrepeat 7 1] [lrepeat 9 0]]]
    return [list [expr {[llength $p] >= $min && [lsearch -not -exact $p $want] < 0 ? "match" : "mismatch"}] $p]
}

# counters_spice_rcx (match): the RC-extracted counters in the same chain run, read
# at their pins: 16 fck periods per output period, MC marking exactly the first 7
fig::indep "lab4 counters rcx: counters_spice_rcx (match) from the RC-extracted counters in chain.dat, own count" {
    set w [lab4fig::read_single [lab4fig::chain_dat]]
    lassign [lab4fig::s7_verdict $w v(fck) 1] v p
    set row [fig::row lab4 counters_spice_rcx *]
    if {[dict get $row measured] ne $v} { error "counters_spice_rcx [dict get $row measured], own count $v ($p)" }
    expr 1
}

# An own bench of the counters (RTL or gate netlist): a 32/33 prescaler model that
# samples MC on its output's falling edge (the Lab 3 prescaler's rule, not the
# lab bench's sample points), the time of every out rising edge printed; the
# ratio = the fin cycles between two out rising edges, counted here.
set lab4fig::own_tb {
`timescale 1ns/1ps
module lab4fig_tb;
    reg fin = 0;
    always #0.25 fin = ~fin;
    reg rst_n = 0;
    reg [2:0] s = 0;
    reg fck = 0;
    wire mc, out;
    divider_counters dut (.clk(fck), .rst_n(rst_n), .s(s), .mc(mc), .out(out));
    integer n = 0, len = 32;
    reg m = 0;
    always @(negedge fck) m = (mc === 1'b1);
    always @(posedge fin) begin
        n = n + 1;
        if (n == len) begin n = 0; len = m ? 33 : 32; fck <= 1; end
        else if (n == 16) fck <= 0;
    end
    always @(posedge out) $display("OUT %0d %0.4f", s, $realtime);
    integer si;
    initial begin
        for (si = 0; si < 8; si = si + 1) begin
            rst_n = 0; s = si;
            #20 rst_n = 1;
            #(4 * 520 * 0.5 + 50);
        end
        $finish;
    end
endmodule
}
proc lab4fig::own_ratios {dir sources defines} {
    file mkdir $dir
    set tb [spit [file join $dir tb.v] $::lab4fig::own_tb]
    exec iverilog -g2012 -o [file join $dir sim.vvp] {*}[lmap d $defines { string cat -D $d }] $tb {*}$sources
    set out [exec vvp -n [file join $dir sim.vvp]]
    set ts {}
    foreach {- s t} [regexp -all -inline -line {^OUT (\d) ([0-9.]+)$} $out] { dict lappend ts $s $t }
    # the output periods after the first (the one from reset), in fin cycles (0.5 ns)
    set ratios {}
    for {set s 0} {$s < 8} {incr s} {
        set e [expr {[dict exists $ts $s] ? [dict get $ts $s] : {}}]
        set ns [lsort -unique [lmap a [lrange $e 1 end-1] b [lrange $e 2 end] { expr {round(($b - $a) / 0.5)} }]]
        if {[llength $ns] != 1} { error "S=$s: out rising edges at {$e}: periods {$ns}" }
        lappend ratios $ns
    }
    return $ratios
}

fig::indep "lab4 counters ratio: counters_ratio_rtl and counters_ratio_gate against an own bench (MC sampled on fck's falling edge)" {
    set rtl [file join $::lab4fig_dir reference counters.v]
    set gate [file join [ivdl::build test lab4 reference] synth divider_counters.v]
    if {![file isfile $gate]} { error "no gate netlist $gate: test_lab4's counters flow has not run" }
    set vmod [ivdl::pdk libs.ref sky130_fd_sc_hd verilog]
    set r_rtl [lab4fig::own_ratios [ivdl::build figures lab4_own_rtl] [list $rtl] {}]
    set r_gate [lab4fig::own_ratios [ivdl::build figures lab4_own_gate] \
                    [list $gate [file join $vmod primitives.v] [file join $vmod sky130_fd_sc_hd.v]] {FUNCTIONAL UNIT_DELAY=#1}]
    puts "      own bench: RTL {$r_rtl}, gate {$r_gate}"
    # whole counts: equal, or off by at least one cycle
    foreach {id r src} [list counters_ratio_rtl $r_rtl lab4_counters counters_ratio_gate $r_gate lab4_counters] {
        set row [fig::row $src $id *]
        if {[dict get $row measured] ne $r} { error "$id {[dict get $row measured]}, own bench {$r}" }
    }
    # counters_sequence (match): the own bench's count is 512 + S for every S
    set row [fig::row lab4_counters counters_sequence *]
    set v [expr {$r_rtl eq {512 513 514 515 516 517 518 519} && $r_gate eq $r_rtl ? "match" : "mismatch"}]
    if {[dict get $row measured] ne $v} { error "counters_sequence [dict get $row measured], own bench $v" }
    expr 1
}

# counters_spice (match): the gate netlist in kit cells (the flow's own conversion),
# in an own deck at tt, S = 7: its own clock (asymmetric edges, 16 ns), out and MC
# written out and counted here.
fig::indep "lab4 counters spice: counters_spice (match) at tt S=7 against an own deck of the kit-cell counters" {
    set net [file join [ivdl::build test lab4 reference] spice divider_counters_cells.spice]
    if {![file isfile $net]} { error "no $net: test_lab4's counters flow has not run" }
    set deck [join [list "* lab4 figures: the kit-cell counters, own clock (test deck)" \
        ".lib [ivdl::model_lib] tt" ".include $net" ".temp 27" ".option klu" \
        "VDD vdd 0 1.8" "VCLK clk 0 PULSE(0 1.8 10n 0.15n 0.4n 7.7n 16n)" \
        "VRST rst_n 0 PWL(0 0 5n 0 5.1n 1.8)" "VS0 s0 0 1.8" "VS1 s1 0 1.8" "VS2 s2 0 1.8" \
        "XDUT clk rst_n s0 s1 s2 mc out vdd 0 divider_counters" "CMC mc 0 5f" "COUT out 0 5f" \
        ".control" "tran 0.5n 830n" "set wr_singlescale" "set wr_vecnames" \
        "wrdata lab4_counters.dat v(clk) v(mc) v(out)" "echo RESULT done 1" "quit" ".endc" ".end"] \n]
    fig::run lab4_counters_own $deck {done}
    set w [lab4fig::read_single [file join [ivdl::build figures lab4_counters_own] lab4_counters.dat]]
    lassign [lab4fig::s7_verdict $w v(clk) 2] v p
    set row [fig::row lab4_counters counters_spice *]
    if {[dict get $row measured] ne $v} { error "counters_spice [dict get $row measured], own deck $v ($p)" }
    expr 1
}
