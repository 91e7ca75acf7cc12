# Lab 4 chain: build the chain bench (benches/chain.spice) from DUT netlists
# and judge its waveforms.  Sourced by grade.tcl and chain_timing.tcl.
#
#   lab4chain::prepare_dut FILE OUTFILE PREFIX
#       copy a DUT netlist, renaming any sky130_fd_sc_hd__* subckt it defines
#       (an extracted netlist carries its own cell subckts, with another pin
#       order than the kit's) to PREFIX_sky130_fd_sc_hd__*, so that it cannot
#       clash with the kit's cells that the prescaler uses.
#   lab4chain::counters_instance FILE  -> the X line of divider_counters,
#       pins matched by name (clk rst_n s[0..2] mc out VDD VSS)
#   lab4chain::deck OPTS -> deck text.  OPTS: corner vdd temp fin prescaler
#       counters ilfd (ideal | FILE with .subckt ilfd, the Lab 2 array |
#       FILE with .subckt delaycell, a 4-cell ring) schedule ({S periods} ...)
#       tstep trst
#   lab4chain::read_data FILE -> dict of edge lists (ns) and s samples
#       (and ph_rise: rising crossings of the phase-0 differential)
#   lab4chain::ilfd_lock DATA FIN TFROM -> the ILFD's lock and pull-in
#   lab4chain::judge519 DATA FIN TRST KINDS ?NPER? -> {verdict sequences note}
#       of the chain_519_sequence row over the last NPER (2) output periods
#       (used by chain519.tcl)
#   lab4chain::periods DATA FIN -> list of output periods, each a dict
#       {t N S seq ok why} (N in input cycles, seq the prescaler moduli)
#   lab4chain::mc_slack DATA -> smallest time (ns) from an MC edge to the
#       next falling edge of the prescaler output (where it samples MC)
#   lab4chain::mc_worst RUNS -> the counters_mc_slack figures over runs
#   lab4chain::corner_rows ... -> the chain_ratio and counters_mc_slack rows of
#       one corner (grade.tcl)
namespace eval lab4chain {
    variable here [file dirname [file normalize [info script]]]
    # default prescaler/counters reset release (s); the ideal phases start
    # 1 ns later.  An injection-locked ILFD needs its pull-in time first.
    variable trst 2e-9
    variable P 16
}

proc lab4chain::prepare_dut {file out prefix} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set own [regexp -all -inline -line -nocase {^\s*\.subckt\s+(sky130_fd_sc_hd__\w+)} $t]
    set names {}
    foreach {- n} $own { lappend names $n }
    if {[llength $names]} {
        # every reference and definition of those cells, whole words only
        foreach n [lsort -unique $names] {
            regsub -all "(?w)(^|\\s)${n}(\\s|$)" $t "\\1${prefix}_$n\\2" t
        }
    }
    set fh [open $out w]; puts -nonewline $fh $t; close $fh
    return [llength [lsort -unique $names]]
}

proc lab4chain::has_subckt {file cell} {
    set fh [open $file r]; set t [read $fh]; close $fh
    return [regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s" $t]
}

# The Lab 2 array (.subckt ilfd VDD VSS RFP RFN o1p o1n ... o4n VBN VBP,
# labs/lab2-ilfd/reference/INTERFACE.md): phases in lag order o1p o2p o3p
# o4p o1n o2n o3n o4n = phase 0..7, i.e. net pk; VBN/VBP are monitors (left
# open on nets vbnm/vbpm: the bias is inside).  The prescaler's Nk is the
# complement of Pk, phase k+4: no separate n nets (prescaler_nets).
proc lab4chain::ilfd_instance {file} {
    set map {VDD vddi VSS 0 RFP rfp RFN rfn VBN vbnm VBP vbpm
             O1P p0 O2P p1 O3P p2 O4P p3 O1N p4 O2N p5 O3N p6 O4N p7}
    set nets {}
    set pins [ivdl::spice::subckt_pins $file ilfd]
    foreach p $pins {
        set u [string toupper $p]
        if {![dict exists $map $u]} { error "ilfd pin '$p' is not one of: [dict keys $map]" }
        lappend nets [dict get $map $u]
    }
    foreach u {VDD VSS RFP RFN O1P O2P O3P O4P O1N O2N O3N O4N} {
        if {$u ni [lmap p $pins { string toupper $p }]} { error "ilfd has no pin $u (pins: $pins)" }
    }
    return "XILFD [join $nets] ilfd"
}

# The prescaler's phase nets P0..P7 N0..N7: pk and nk for the ideal source
# and the 4-cell ring, pk and p(k+4) for the ILFD array (one net per tap)
proc lab4chain::prescaler_nets {kind} {
    if {$kind eq "array"} {
        return [concat [lmap k {0 1 2 3 4 5 6 7} { string cat p $k }] \
                       [lmap k {0 1 2 3 4 5 6 7} { string cat p [expr {($k + 4) % 8}] }]]
    }
    return [concat [lmap k {0 1 2 3 4 5 6 7} { string cat p $k }] [lmap k {0 1 2 3 4 5 6 7} { string cat n $k }]]
}

# How a DUT netlist was made: "RC-extracted" (Magic, with R and C),
# "C-extracted", or "schematic"
proc lab4chain::extraction {file} {
    set fh [open $file r]; set t [read $fh]; close $fh
    if {![regexp -nocase {file created from \S+\.ext} $t]} { return schematic }
    set nr [regexp -all -line -nocase {^R\S*\s+\S+\s+\S+\s+[0-9.]} $t]
    set nc [regexp -all -line -nocase {^C\S*\s+\S+\s+\S+\s+[0-9.]} $t]
    if {$nr > 0 && $nc > 0} { return RC-extracted }
    if {$nc > 0} { return C-extracted }
    return "extracted without parasitics"
}

# A DUT netlist given on a command line (the grader's -prescaler, chain519.tcl's -ilfd and
# -prescaler) holds kit devices only: ivdl::grade::check_devices, in the mode its header
# gives (an extraction's R and C are its wiring).  Returns {ok reason}.
proc lab4chain::check_dut {file} {
    ivdl::grade::check_devices [list $file] [expr {[extraction $file] eq "schematic" ? "schematic" : "extracted"}]
}

proc lab4chain::counters_instance {file} {
    set map {clk fck rst_n rstn s[0] s0 s[1] s1 s[2] s2 mc mc out out VDD vddc VSS 0}
    set nets {}
    set pins [ivdl::spice::subckt_pins $file divider_counters]
    foreach p $pins {
        if {![dict exists $map $p]} { error "divider_counters pin '$p' is not one of: [dict keys $map]" }
        lappend nets [dict get $map $p]
    }
    if {[llength [lsort -unique $pins]] != [dict size $map]} {
        error "divider_counters pins {$pins}: want each of [dict keys $map] once"
    }
    return "XCNT [join $nets] divider_counters"
}

# S schedule -> the PWL of one s bit.  sched: list of {S nperiods}; the first
# entry holds from time 0, each change is made half an output period after
# the nominal start of the previous S's last period, well away from the load
# edge that samples s (one fck period before an output period starts).
# Returns {pwl0 pwl1 pwl2 tstop windows} with windows a list of {S nper}.
proc lab4chain::schedule {sched fin vdd trst} {
    variable P
    set tin [expr {1e-9 / $fin}]
    # first output period start: reset release, one fck period to load, one to start
    set t [expr {$trst + 2 * 32 * $tin + 8 * $tin}]
    set pts {0 {} 1 {} 2 {}}
    set tr 100e-12
    set prev ""
    set first 1
    foreach e $sched {
        lassign $e s n
        if {$prev ne ""} {
            # change half an output period before the end of the previous block
            set tc [expr {$t - 0.5 * (32 * $P + $prev) * $tin}]
            foreach b {0 1 2} {
                set v0 [expr {($prev >> $b) & 1 ? $vdd : 0}]
                set v1 [expr {($s >> $b) & 1 ? $vdd : 0}]
                dict lappend pts $b [format %.6g $tc] $v0 [format %.6g [expr {$tc + $tr}]] $v1
            }
        } else {
            foreach b {0 1 2} { dict lappend pts $b 0 [expr {($s >> $b) & 1 ? $vdd : 0}] }
        }
        set t [expr {$t + $n * (32 * $P + $s) * $tin}]
        set prev $s
        set first 0
    }
    foreach b {0 1 2} { dict lappend pts $b [format %.6g [expr {$t + 100e-9}]] [lindex [dict get $pts $b] end] }
    # one more fck period so that the last output period's closing edge is in
    set tstop [expr {$t + 40 * $tin}]
    return [list [dict get $pts 0] [dict get $pts 1] [dict get $pts 2] $tstop]
}

# tranopts: KLU with a pivot threshold of 0.1, not ngspice's 1e-3: with some orders of an
# extraction's cards KLU at 1e-3 solves the chain poorly (Newton 34-44 iterations a point, the
# run crawls; README, "The forms held against each other").  On the CI ratio run (S = 7) 0.1
# gave the same 3191 points and both currents to the last digit, every node within 0.4 uV.
proc lab4chain::deck {opts} {
    variable here
    set o [dict merge [dict create trst $::lab4chain::trst fin 2.0 tstep 50e-12 tranopts {klu pivrel=0.1} vcm 1.45 vsw 0.35 trf 1 rsrc 1000 \
                           vrfcm 0.8 arf 0.5 cw 15e-15 vbp 0 vbn 0] $opts]
    dict with o {}
    lassign [schedule $schedule $fin $vdd $trst] p0 p1 p2 tstop
    # a shorter run (the max-step study): tstop given
    if {[dict exists $o tstop]} { set tstop [dict get $o tstop] }
    set phkind pair
    if {$ilfd eq "ideal"} {
        set ph [ivdl::spice::deck [file join $here benches phases_ideal.spice] \
                    [dict create fin $fin t0 [format %g [expr {$trst + 1e-9}]] vcm $vcm vsw $vsw trf $trf rsrc $rsrc]]
    } elseif {[has_subckt $ilfd ilfd]} {
        set ph [ivdl::spice::deck [file join $here benches phases_ilfd.spice] \
                    [dict create ilfd $ilfd fin $fin vrfcm $vrfcm arf $arf vdd $vdd \
                         xilfd [ilfd_instance $ilfd]]]
        set phkind array
    } else {
        ivdl::spice::subckt_pins $ilfd delaycell
        set ph [ivdl::spice::deck [file join $here benches phases_ring4.spice] \
                    [dict create ilfd $ilfd fin $fin vrfcm $vrfcm arf $arf cw $cw vbp $vbp vbn $vbn vddi $vdd]]
    }
    set text [ivdl::spice::deck [file join $here benches chain.spice] [dict create \
        corner $corner vdd $vdd temp $temp \
        stdcells [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        prescaler $prescaler counters $counters phases $ph phnets [prescaler_nets $phkind] \
        xcounters [counters_instance $counters] \
        spwl0 $p0 spwl1 $p1 spwl2 $p2 trst [format %g $trst] \
        tranopts $tranopts tstep [format %g $tstep] tstop [format %.6g $tstop]]]
    return [list $text $tstop]
}

# Crossings of column col through th (rising r / falling f), linear
# interpolation, times in ns.
proc lab4chain::edges {tv vv th} {
    set r {}; set f {}
    set pt [lindex $tv 0]; set pv [lindex $vv 0]
    foreach t [lrange $tv 1 end] v [lrange $vv 1 end] {
        if {$pv < $th && $v >= $th} {
            lappend r [expr {($pt + ($th - $pv) * ($t - $pt) / ($v - $pv)) * 1e9}]
        } elseif {$pv >= $th && $v < $th} {
            lappend f [expr {($pt + ($th - $pv) * ($t - $pt) / ($v - $pv)) * 1e9}]
        }
        set pt $t; set pv $v
    }
    return [list $r $f]
}

proc lab4chain::read_data {file vdd} {
    if {![file exists $file]} { error "no waveform file [file tail $file] (ngspice wrote none)" }
    set fh [open $file r]; gets $fh hdr; set t [read $fh]; close $fh
    # columns: time fck out mc s0 s1 s2, and ph (phase-0 differential) when written
    set cols {time fck out mc s0 s1 s2}
    if {[llength $hdr] == 8} { lappend cols ph }
    set nc [llength $cols]
    foreach c $cols { set v_$c {} }
    foreach line [split $t \n] {
        if {[llength $line] != $nc} continue
        lassign $line {*}$cols
        foreach c $cols { lappend v_$c [set $c] }
    }
    if {[llength $v_time] < 100} { error "waveform file [file tail $file] is empty" }
    set th [expr {$vdd / 2.0}]
    set d [dict create tend [expr {[lindex $v_time end] * 1e9}]]
    foreach c {fck out mc} {
        lassign [edges $v_time [set v_$c] $th] r f
        dict set d ${c}_rise $r
        dict set d ${c}_fall $f
    }
    if {"ph" in $cols} {
        dict set d ph_rise [lindex [edges $v_time $v_ph 0.0] 0]
    }
    # s: sampled by value at any time (ns) through a coarse table of changes
    set sv {}
    set last ""
    foreach tt $v_time a $v_s0 b $v_s1 c $v_s2 {
        set s [expr {($a > $th) + 2 * ($b > $th) + 4 * ($c > $th)}]
        if {$s ne $last} { lappend sv [expr {$tt * 1e9}] $s; set last $s }
    }
    dict set d s_changes $sv
    return $d
}

# Lock of the ILFD, from the rising zero crossings of phase 0 (o1p - o1n):
# the output phase against the RF input grid (one input cycle = 45 output
# degrees), as labs/lab2-ilfd/benches/ilfd_lock.spice judges it.  Over the
# crossings from tfrom (ns) to the end: mean period 8/fin within 0.1 %, drift
# of the phase (max - min) under 20 output degrees; pull-in = the last
# crossing (whole run) more than 10 degrees (mod one input cycle) from the
# final phase.  Returns dict {ok n per_err_pct drift_deg pullin_ns why}.
proc lab4chain::ilfd_lock {d fin tfrom} {
    set r [dict create ok 0 n 0 per_err_pct "" drift_deg "" pullin_ns "" why ""]
    if {![dict exists $d ph_rise]} { dict set r why "no phase-0 waveform (ph) in the data"; return $r }
    set all [dict get $d ph_rise]
    set w [lmap t $all { if {$t < $tfrom} continue; set t }]
    dict set r n [llength $w]
    if {[llength $w] < 10} { dict set r why "[llength $w] phase-0 cycles after $tfrom ns: not oscillating"; return $r }
    set tnom [expr {8.0 / $fin}]
    set tper [expr {([lindex $w end] - [lindex $w 0]) / ([llength $w] - 1)}]
    set perr [expr {($tper - $tnom) / $tnom * 100}]
    set dev [lmap t $w { expr {($t - [lindex $w 0] - round(($t - [lindex $w 0]) / $tnom) * $tnom) / $tnom * 360} }]
    set pts [lmap x $dev { list $x }]
    set drift [expr {[lindex [ivdl::rows::worst max $pts] 0] - [lindex [ivdl::rows::worst min $pts] 0]}]
    set tl [lindex $all end]
    set tpull [lindex $all 0]
    foreach t $all {
        set e [expr {($t - $tl) * $fin}]
        set e [expr {abs($e - floor($e + 0.5)) * 45}]
        if {$e > 10} { set tpull $t }
    }
    dict set r per_err_pct [format %.3f $perr]
    dict set r drift_deg [format %.1f $drift]
    dict set r pullin_ns [format %.1f $tpull]
    set why {}
    if {abs($perr) >= 0.1} { lappend why [format "period %+.3f %% off 8/fin" $perr] }
    if {$drift >= 20} { lappend why [format "phase drifts %.1f deg" $drift] }
    if {$tpull >= $tfrom} { lappend why [format "pull-in at %.1f ns, after the reset release %.1f ns" $tpull $tfrom] }
    dict set r why [join $why "; "]
    dict set r ok [expr {[llength $why] == 0}]
    return $r
}

# The N = 519 judgement: the last NPER output periods with S = 7 (two in the
# full form, one in the short form) must each be 7 x 33 then 9 x 32
# (period_ok), the ILFD locked before the reset release (ilfd_lock, when the
# phase waveform is there).  kinds: dict DUT -> extraction (RC-extracted
# needed for a match).  Returns {verdict shown note}: verdict match |
# mismatch | not-extracted | not-locked.
proc lab4chain::judge519 {d fin trst_ns kinds {nper 2}} {
    set per [periods $d $fin]
    set s7 [lmap p $per { if {[dict get $p S] ne 7} continue; set p }]
    set last [lrange $s7 end-[expr {$nper - 1}] end]
    set shown [join [lmap p $last { format "N=%s: %s" [dict get $p N] [seq_text [dict get $p seq]] }] " | "]
    if {$shown eq ""} { set shown "no output period with S=7" }
    set ok [expr {[llength $last] == $nper}]
    set bad {}
    foreach p $last {
        if {![period_ok $p]} { set ok 0; lappend bad "seq {[dict get $p seq]} [join [dict get $p why] {; }]" }
    }
    set notex {}
    dict for {k v} $kinds { if {$v ne "RC-extracted"} { lappend notex "$k $v" } }
    set lk ""
    if {[dict exists $d ph_rise]} {
        set lk [ilfd_lock $d $fin $trst_ns]
        set lknote [format "ILFD pull-in %s ns (reset release %.0f ns), period %s %%, drift %s deg" \
                        [dict get $lk pullin_ns] $trst_ns [dict get $lk per_err_pct] [dict get $lk drift_deg]]
    } else {
        set lknote "ILFD lock not checked (no phase waveform)"
    }
    set note $lknote
    if {[llength $bad]} { append note "; [llength $last] periods: [join $bad { | }]" }
    if {[llength $last] < $nper} { append note "; [llength $last] of $nper periods with S=7" }
    if {[llength $notex]} { append note "; not extracted: [join $notex {, }]" }
    set v ""
    if {!$ok} { set v mismatch }
    if {$lk ne "" && ![dict get $lk ok]} {
        if {$v eq ""} { set v not-locked }
        append note "; ILFD not locked /8: [dict get $lk why]"
    }
    # an ILFD off 8/fin (e.g. locked /9): the prescaler moduli counted in
    # the ILFD's own phase steps (its measured period / 8) tell whether the
    # prescaler and counters still do 7 x 33 + 9 x 32
    if {$lk ne "" && [dict get $lk per_err_pct] ne "" && abs([dict get $lk per_err_pct]) >= 0.1} {
        set feff [expr {$fin / (1 + [dict get $lk per_err_pct] / 100.0)}]
        set pe [lmap p [periods $d $feff] { if {[dict get $p S] ne 7} continue; set p }]
        append note [format "; counted in ILFD phase steps (%.4f GHz = 8/its period): %s" $feff \
            [join [lmap p [lrange $pe end-[expr {$nper - 1}] end] { format "N=%s: %s" [dict get $p N] [seq_text [dict get $p seq]] }] " | "]]
    }
    if {$v eq ""} { set v [expr {[llength $notex] ? "not-extracted" : "match"}] }
    return [list $v $shown $note]
}

proc lab4chain::s_at {d t} {
    # before the first sample: the value at time 0 (the bench holds s from 0)
    set s [lindex [dict get $d s_changes] 1]
    foreach {tc v} [dict get $d s_changes] { if {$tc <= $t} { set s $v } }
    return $s
}

# Output periods: out rising edge to the next.  For each: N (input cycles,
# must be whole within 0.25), the prescaler moduli of the fck periods that
# start in it (an fck edge starts an output period about a clock-to-q
# before out rises), S (s at the load edge, one fck period before the
# period starts, and unchanged over the two fck periods around it).
proc lab4chain::periods {d fin} {
    variable P
    set tin [expr {1.0 / $fin}]
    set orise [dict get $d out_rise]
    set frise [dict get $d fck_rise]
    set out {}
    for {set i 0} {$i + 1 < [llength $orise]} {incr i} {
        set ta [lindex $orise $i]; set tb [lindex $orise [expr {$i + 1}]]
        set q [expr {($tb - $ta) / $tin}]
        set n [expr {round($q)}]
        set why {}
        if {abs($q - $n) > 0.25} { lappend why [format "period %.2f input cycles, not whole" $q]; set n [format %.2f $q] }
        # fck edges belonging to this output period: the last fck edge at or
        # before ta starts it
        set k0 -1; set k1 -1
        for {set k 0} {$k < [llength $frise]} {incr k} {
            if {[lindex $frise $k] <= $ta} { set k0 $k }
            if {[lindex $frise $k] <= $tb} { set k1 $k }
        }
        set seq {}
        if {$k0 < 1 || $k1 < 0} {
            lappend why "no prescaler edge before the output period"
        } else {
            for {set k $k0} {$k < $k1} {incr k} {
                set m [expr {([lindex $frise [expr {$k + 1}]] - [lindex $frise $k]) / $tin}]
                lappend seq [expr {abs($m - round($m)) < 0.25 ? round($m) : [format %.2f $m]}]
            }
        }
        set s ""
        if {$k0 >= 1} {
            set tl [lindex $frise [expr {$k0 - 1}]]
            set s [s_at $d [expr {$tl - 32 * $tin}]]
            set s2 [s_at $d [expr {$tl + 16 * $tin}]]
            if {$s ne $s2} { lappend why "s changed at the load edge ($s -> $s2)"; set s "" }
        }
        lappend out [dict create t $ta N $n S $s seq $seq why $why]
    }
    return $out
}

# Does a period have its S's sequence and ratio?
proc lab4chain::period_ok {p} {
    variable P
    set s [dict get $p S]
    if {![string is integer -strict $s]} { return 0 }
    set want [concat [lrepeat $s 33] [lrepeat [expr {$P - $s}] 32]]
    return [expr {[llength [dict get $p why]] == 0 && [dict get $p seq] eq $want
                  && [dict get $p N] == 32 * $P + $s}]
}

# The sequence as text: "7x33 9x32" (runs in order)
proc lab4chain::seq_text {seq} {
    set o {}; set prev ""; set n 0
    foreach m $seq {
        if {$m eq $prev} { incr n; continue }
        if {$prev ne ""} { lappend o ${n}x$prev }
        set prev $m; set n 1
    }
    if {$prev ne ""} { lappend o ${n}x$prev }
    return [join $o " "]
}

# MC timing: the prescaler samples MC on the falling edge of its output,
# half an fck period after the rising edge that clocks the counters.  For
# every MC edge: slack = (first fck falling edge after the fck rising edge
# that precedes the MC edge) - (MC edge), ns; negative = MC too late.
# Returns {smallest slack, number of MC edges, largest fck-rise-to-MC delay}
# ("" "" for no MC edge); the least and greatest through ivdl::rows::worst.
proc lab4chain::mc_slack {d} {
    set fr [dict get $d fck_rise]
    set ff [dict get $d fck_fall]
    set slacks {}; set delays {}
    foreach tm [concat [dict get $d mc_rise] [dict get $d mc_fall]] {
        set tr ""
        foreach x $fr { if {$x <= $tm} { set tr $x } else break }
        if {$tr eq ""} continue
        foreach tf $ff {
            if {$tf > $tr} {
                lappend slacks [list [expr {$tf - $tm}] $tm]
                lappend delays [list [expr {$tm - $tr}] $tm]
                break
            }
        }
    }
    if {![llength $slacks]} { return [list "" 0 ""] }
    return [list [lindex [ivdl::rows::worst min $slacks] 0] [llength $slacks] [lindex [ivdl::rows::worst max $delays] 0]]
}

# The counters_mc_slack figures of one corner over its runs: RUNS a list of
# mc_slack results; runs without an MC edge are left out.  Returns {least slack,
# MC edges in all, greatest fck-rise-to-MC delay} ("" 0 "" for no MC edge).
proc lab4chain::mc_worst {runs} {
    set sl {}; set dl {}; set n 0
    foreach m $runs {
        lassign $m s k d
        if {$k == 0} continue
        lappend sl [list $s]; lappend dl [list $d]
        incr n $k
    }
    if {!$n} { return [list "" 0 ""] }
    return [list [lindex [ivdl::rows::worst min $sl] 0] $n [lindex [ivdl::rows::worst max $dl] 0]]
}

# The chain_ratio rows (one per S in SVALS) and the counters_mc_slack row of corner CN:
# PS its output periods (periods), MCS its runs' mc_slack results, WHY the failed
# runs' errors ("" for none), NPER output periods wanted per S; SCHECKED, DUTNOTE
# text for the conditions.
proc lab4chain::corner_rows {cn ps mcs why svals nper schecked dutnote} {
    foreach s $svals {
        set ns {}; set bad {}; set seq ""
        foreach p $ps {
            if {[dict get $p S] ne $s} continue
            lappend ns [dict get $p N]
            if {$seq eq ""} { set seq [seq_text [dict get $p seq]] }
            if {![period_ok $p]} {
                lappend bad "[seq_text [dict get $p seq]] [join [dict get $p why] {; }]"
            }
        }
        if {![llength $ns] && $why ne ""} { ivdl::rows::unmeasured chain_ratio $why "$cn S=$s, $schecked"; continue }
        set note ""
        if {[llength $ns] < $nper} { set note "[llength $ns] of $nper periods"; lappend ns short }
        if {[llength $bad]} { lappend ns wrong-sequence; set note [string trim "$note sequence [lindex $bad 0]"] }
        ivdl::rows::row_expect chain_ratio $ns [list [expr {512 + $s}]] "$cn S=$s ($seq), $schecked, ideal 8-phase, $dutnote" $note
    }
    lassign [mc_worst $mcs] sl n dmax
    if {$n == 0} {
        set nomc [expr {$svals eq "0" ? "no MC edge in the run (S = 0 only: MC stays low)" : "no MC edge in the run"}]
        ivdl::rows::unmeasured counters_mc_slack [expr {$why ne "" ? $why : $nomc}] "$cn, $schecked"
    } else {
        ivdl::rows::row counters_mc_slack $sl "$cn, $n MC edges, fck rise to MC at most [format %.2f $dmax] ns, $schecked" \
            [expr {$why ne "" ? "one run failed: $why" : ""}]
        if {$why ne ""} { ivdl::rows::unmeasured counters_mc_slack $why "$cn, $schecked" }
    }
}
