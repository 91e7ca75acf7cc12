#!/usr/bin/env tclsh
# Lab 4, counters: swallow counter + program counter (reference/counters.v)
# from RTL to a routed, checked layout, with one PASS/FAIL row per check.
#
#   tclsh labs/lab4-divider/counters_flow.tcl ?-rtl FILE? ?-work DIR?
#         ?-steps {rtl gate pnr spice}? ?-save ROWSFILE?
#
# Steps (all by default; output only under -work, default build/lab4):
#   rtl    iverilog: RTL + behavioural 32/33 prescaler (benches/tb_counters.v),
#          every output period for S = 0..7 -> counters_ratio_rtl, counters_sequence
#   gate   yosys to kit cells (tt liberty), gate-level iverilog with the kit's
#          Verilog models -> counters_ratio_gate, counters_sequence
#   pnr    OpenROAD flow (reference/config.mk, sky130hd) on a copy of the RTL;
#          KLayout full deck on the GDS -> counters_drc_klayout; Magic
#          extraction vs openroad write_verilog -include_pwr_gnd (netgen)
#          -> counters_lvs; and the RC extraction of the routed layout
#          (extract_rc.tcl) -> pnr/rcx/divider_counters_rc.spice, checked
#          against the C-only netlist of the same extraction (beside it,
#          divider_counters_rc_conly.spice) -> rcx_net_c, rcx_terminals
#   spice  the gate netlist at transistor level (kit cell SPICE) in ngspice,
#          S = 0 and 7 (full form: 0..7) at three corners -> counters_spice
#   rcx    the same bench on the RC-extracted counters (needs pnr; refused
#          when the netlist fails ivdl::rcx::verify): short
#          form tt, S = 7 (one transient, ~1 min); full form S = 0 and 7 at
#          three corners -> counters_spice_rcx
# Exit code 1 on any FAIL.  IVDL_FORM=full|short (default short).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here vlog2spice.tcl]
source [file join $here extract_rc.tcl]

set opt [dict create -rtl [file join $here reference counters.v] \
             -work [file join [ivdl::top] build lab4] \
             -steps {rtl gate pnr spice rcx} -save ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} {
        puts stderr "usage: counters_flow.tcl ?-rtl FILE? ?-work DIR? ?-steps {rtl gate pnr spice rcx}? ?-save FILE?"
        exit 2
    }
    dict set opt $k $v
}
foreach st [dict get $opt -steps] {
    if {$st ni {rtl gate pnr spice rcx}} { puts stderr "-steps: unknown step '$st' (rtl gate pnr spice rcx)"; exit 2 }
}
set rtl  [file normalize [dict get $opt -rtl]]
set work [file normalize [dict get $opt -work]]
set steps [dict get $opt -steps]
file mkdir $work
set top divider_counters
set P 16
set LIB [ivdl::pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set VMOD [ivdl::pdk libs.ref sky130_fd_sc_hd verilog]
set bench [file join $here benches tb_counters.v]
set ::times {}

proc info_line {args} { puts "INFO  [join $args]" }
proc timed {name script} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $script} res opts]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set ::times $name $dt
    puts [format "TIME  %-22s %7.1f s" $name $dt]
    return -options $opts $res
}
# run a command in dir with output to log; error with the log tail on failure
proc run_log {dir log cmd {timeout 1800}} {
    set cwd [pwd]; cd $dir
    set rc [catch {exec timeout -k 5 $timeout {*}$cmd < /dev/null >& $log} msg]
    cd $cwd
    if {$rc} {
        set fh [open [file join $dir $log] r]; set t [read $fh]; close $fh
        error "[lindex $cmd 0] failed ([string trim $msg]): [string range [string trim $t] end-600 end]"
    }
    set fh [open [file join $dir $log] r]; set t [read $fh]; close $fh
    return $t
}

# The instance line of the counters subckt in FILE for counters_tran.spice,
# pins matched by name
proc lab4::tran_instance {file top} {
    set pins [ivdl::spice::subckt_pins $file $top]
    set map {clk clk rst_n rst_n s[0] s0 s[1] s1 s[2] s2 mc mc out out VDD vdd VSS 0}
    set nets {}
    foreach p $pins {
        if {![dict exists $map $p]} { error "$top pin '$p' is not one of: [dict keys $map]" }
        lappend nets [dict get $map $p]
    }
    return "XDUT [join $nets] $top"
}

# counters_tran.spice jobs: one per corner and S
proc lab4::tran_jobs {net top corners svals tstep prefix} {
    set here $::here
    set jobs {}
    foreach c $corners {
        dict with c {}
        foreach s $svals {
            set sub [dict create netlist $net xdut [tran_instance $net $top] s $s corner $process \
                         vdd $vdd temp $temp vhalf [expr {$vdd / 2.0}] tstep $tstep \
                         spp [expr {round(16e-9 / $tstep)}]]
            foreach b {0 1 2} { dict set sub s$b [expr {($s >> $b) & 1 ? $vdd : 0}] }
            lappend jobs [dict create name ${prefix}${name}_s$s \
                text [ivdl::spice::deck [file join $here benches counters_tran.spice] $sub] \
                expect {starts} corner $name s $s]
        }
    }
    return $jobs
}

# Run the jobs, judge them: out period 16 clocks, MC high exactly for the
# first S periods of two output periods.  Counters that do not count (out
# rising fewer than 3 times in the 50 sampled clocks: no period to measure)
# are a mismatch that says so.  Returns {verdict notes}.
proc lab4::tran_judge {jobs area} {
    set r [ivdl::spice::run_jobs $jobs -area $area -timeout 1800]
    set bad {}
    foreach j $jobs {
        set x [dict get $r [dict get $j name]]
        if {![dict get $x ok]} { lappend bad "[dict get $j name]: [dict get $x error]"; continue }
        set m [dict get $x results]
        set s [dict get $j s]
        if {[dict get $m starts] < 3} {
            info_line [format "spice %-26s out rose %s times in 50 clocks (%.0f s)" \
                           [dict get $j name] [dict get $m starts] [dict get $x seconds]]
            lappend bad "[dict get $j name]: out rose [dict get $m starts] times in 50 clocks (3 output periods needed): the counters do not count"
            continue
        }
        set miss [lmap k {out_period mc_high mc_first mc_high2} { expr {[dict exists $m $k] ? [continue] : $k} }]
        if {[llength $miss]} { lappend bad "[dict get $j name]: no [join $miss {, }] in the log"; continue }
        info_line [format "spice %-26s out period %s clocks, MC high %s / %s periods, first S: %s (%.0f s)" \
                       [dict get $j name] [dict get $m out_period] [dict get $m mc_high] [dict get $m mc_high2] \
                       [dict get $m mc_first] [dict get $x seconds]]
        if {[dict get $m out_period] != 16 || [dict get $m mc_high] != $s || [dict get $m mc_high2] != $s || [dict get $m mc_first] != 1} {
            lappend bad "[dict get $j name]: period [dict get $m out_period], MC high [dict get $m mc_high]/[dict get $m mc_high2]"
        }
    }
    return [list [expr {[llength $bad] ? "mismatch" : "match"}] $bad]
}

# ---------------------------------------------------------------- iverilog
# Simulate bench + sources; parse "PERIOD K= S= N= SEQ=" lines.
# Returns dict S -> list of {K N SEQ}; error when the bench did not finish.
proc simulate {dir sources defines} {
    file mkdir $dir
    set cmd [list iverilog -g2012 -o sim.vvp]
    foreach d $defines { lappend cmd -D$d }
    run_log $dir iverilog.log [concat $cmd $sources]
    set out [run_log $dir vvp.log [list vvp -n sim.vvp] 600]
    if {![regexp -line {^DONE (\d+)} $out -> n]} {
        error "bench did not finish (no DONE line[expr {[regexp {TIMEOUT} $out] ? ", TIMEOUT" : ""}])"
    }
    set per {}
    foreach {- k s n seq} [regexp -all -inline -line {^PERIOD K=(\d+) S=(\d+) N=(\d+) SEQ=(.*)$} $out] {
        dict lappend per $s [list $k $n [string trim $seq]]
    }
    return $per
}

# The ratio list (one N per S, in order) and the sequence verdict.
proc judge_periods {per P} {
    set ratios {}
    set bad {}
    for {set s 0} {$s < 8} {incr s} {
        if {![dict exists $per $s]} { lappend ratios none; lappend bad "S=$s: no period"; continue }
        set ns [lsort -unique [lmap e [dict get $per $s] {lindex $e 1}]]
        lappend ratios [expr {[llength $ns] == 1 ? $ns : [join $ns /]}]
        set want [concat [lrepeat $s 33] [lrepeat [expr {$P - $s}] 32]]
        foreach e [dict get $per $s] {
            lassign $e k n seq
            if {$seq ne $want || $n != 32 * $P + $s} {
                lappend bad "S=$s K=$k: N=$n seq {$seq}"
            }
        }
        # 2 sample points x 3 periods each
        if {[llength [dict get $per $s]] < 6} { lappend bad "S=$s: only [llength [dict get $per $s]] periods" }
    }
    return [list $ratios $bad]
}

proc show_sequences {per} {
    foreach s [lsort -integer [dict keys $per]] {
        set e [lindex [dict get $per $s] 0]
        set seq [lindex $e 2]
        set n33 [llength [lsearch -all $seq 33]]; set n32 [llength [lsearch -all $seq 32]]
        info_line [format "S=%d N=%s moduli: %d x 33, %d x 32 (%s)" $s [lindex $e 1] $n33 $n32 $seq]
    }
}

set sequence_verdicts {}

if {"rtl" in $steps} {
    if {[catch {
        timed rtl_sim { set per [simulate [file join $work rtl] [list $bench $rtl] {}] }
        lassign [judge_periods $per $P] ratios bad
        show_sequences $per
        ivdl::rows::row counters_ratio_rtl $ratios "RTL, S=0..7, MC sampled at the fck edge and 16 fin cycles before"
        lappend sequence_verdicts rtl $bad
    } err]} {
        ivdl::rows::unmeasured counters_ratio_rtl $err "RTL"
        lappend sequence_verdicts rtl [list "RTL: $err"]
    }
}

set gate_v [file join $work synth $top.v]
if {"gate" in $steps} {
    if {[catch {
        set d [file join $work synth]
        file mkdir $d
        set fh [open [file join $d synth.ys] w]
        puts $fh [join [list \
            "read_verilog -sv $rtl" \
            "synth -top $top -flatten" \
            "dfflibmap -liberty $LIB" \
            "abc -liberty $LIB -dont_use *lpflow* -dont_use *probe*" \
            "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
            "splitnets" "opt_clean -purge" "stat -liberty $LIB" \
            "write_verilog -noattr -noexpr $gate_v"] \n]
        close $fh
        file delete -force $gate_v
        timed synth { set ylog [run_log $d yosys.log [list yosys -q -l yosys.out synth.ys]] }
        if {![file exists $gate_v]} { error "yosys wrote no netlist" }
        set fh [open [file join $d yosys.out] r]; set yo [read $fh]; close $fh
        regexp {Chip area for module '\\?divider_counters':\s*([0-9.]+)} $yo -> area
        set cells [regexp -all -line {^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(} [read [set fh [open $gate_v]]][close $fh]]
        info_line "synthesis: $cells cells, cell area [expr {[info exists area] ? $area : "?"}] um2"
        timed gate_sim {
            set per [simulate [file join $work gate] \
                         [list $bench $gate_v [file join $VMOD primitives.v] [file join $VMOD sky130_fd_sc_hd.v]] \
                         {FUNCTIONAL UNIT_DELAY=#1}]
        }
        lassign [judge_periods $per $P] ratios bad
        ivdl::rows::row counters_ratio_gate $ratios "gate netlist, unit delay, S=0..7, both MC sample points"
        lappend sequence_verdicts gate $bad
    } err]} {
        ivdl::rows::unmeasured counters_ratio_gate $err "gate level"
        lappend sequence_verdicts gate [list "gate: $err"]
    }
}

if {[llength $sequence_verdicts]} {
    set bad {}; set where {}
    foreach {w b} $sequence_verdicts { lappend where $w; set bad [concat $bad $b] }
    # one condition for both verdicts: a known-bad case is held against the reference's row
    set cond "[join $where " + "], S=0..7: S x 33 then (16-S) x 32"
    if {[llength $bad]} {
        ivdl::rows::row counters_sequence mismatch $cond [join [lrange $bad 0 2] "; "]
    } else {
        ivdl::rows::row counters_sequence match $cond
    }
}

# ---------------------------------------------------------------- P&R
if {"pnr" in $steps} {
    set d [file join $work pnr]
    file delete -force $d
    file mkdir [file join $d src] [file join $d orfs]
    foreach f {config.mk counters.sdc} { file copy [file join $here reference $f] [file join $d src $f] }
    file copy $rtl [file join $d src counters.v]
    set gds ""
    if {![info exists ::env(FLOW_HOME)]} { set ::env(FLOW_HOME) /opt/orfs/flow }
    # OpenMP threads that spin while waiting made global placement of this
    # 40-cell block take 73 s instead of 1 s on a loaded machine
    if {![info exists ::env(OMP_WAIT_POLICY)]} { set ::env(OMP_WAIT_POLICY) PASSIVE }
    if {[catch {
        timed pnr {
            run_log [file join $d orfs] make.log [list make -f [file join $::env(FLOW_HOME) Makefile] \
                DESIGN_CONFIG=[file join $d src config.mk] WORK_HOME=[file join $d orfs]] 3000
        }
        set res [file join $d orfs results sky130hd lab4_counters base]
        set gds [file join $res 6_final.gds]
        if {![file exists $gds]} { error "the flow wrote no 6_final.gds" }
        set fh [open [file join $res 6_final.def] r]; set def [read $fh]; close $fh
        if {[regexp {UNITS DISTANCE MICRONS (\d+)} $def -> u] &&
            [regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $def -> x0 y0 x1 y1]} {
            info_line [format "die %.1f x %.1f um" [expr {($x1-$x0)/double($u)}] [expr {($y1-$y0)/double($u)}]]
        }
    } err]} {
        foreach r {counters_drc_klayout counters_lvs rcx_net_c rcx_terminals} { ivdl::rows::unmeasured $r $err }
        set gds ""
    }
    if {$gds ne ""} {
        # KLayout full deck (no density rules: not a finished tile)
        if {[catch {
            timed drc_klayout { lassign [ivdl::eda::klayout_drc $gds $top [file join $d drc]] n why }
            if {$n eq ""} { error $why }
            if {$n > 0} { info_line "DRC categories: [ivdl::eda::lyrdb_categories [file join $d drc $top.lyrdb]]" }
            ivdl::rows::row counters_drc_klayout $n "GDS of the OpenROAD flow, feol/beol/offgrid/floating_met"
        } err]} { ivdl::rows::unmeasured counters_drc_klayout $err }
        # LVS: Magic extraction vs power-aware netlist
        if {[catch {
            set lv [file join $d lvs]
            file mkdir $lv
            set fh [open [file join $lv write_pwr.tcl] w]
            puts $fh "read_db [file join $res 6_final.odb]\nwrite_verilog -include_pwr_gnd [file join $lv ${top}_pwr.v]\nexit"
            close $fh
            timed lvs {
                run_log $lv openroad.log [list openroad -no_init -exit write_pwr.tcl]
                set fh [open [file join $lv extract.tcl] w]
                # a GDS holds no port order: the ports are numbered in the
                # interface's order (lab4::counters_pins), which the schematic
                # side is written in too; a pin with no label is left out and
                # LVS reports the pin lists differ
                set pidx 0
                set order [lmap p $lab4::counters_pins { format {catch {port %s index %d}} [list $p] [incr pidx] }]
                puts $fh [join [list "gds read $gds" "load $top" "select top cell" {*}$order \
                    "extract no all" "extract do local" "extract all" "ext2spice lvs" \
                    "ext2spice -o ${top}_lay.spice" "quit -noprompt"] \n]
                close $fh
                lassign [ivdl::eda::magic $lv [file join $lv extract.tcl]] code text
                if {![file exists [file join $lv ${top}_lay.spice]]} { error "Magic extraction wrote no netlist" }
                set sch [lab4::vlog2spice [file join $lv ${top}_pwr.v] [file join $lv ${top}_sch.spice] -power {} -ports $lab4::counters_pins]
                set v [ivdl::eda::lvs [file join $lv ${top}_lay.spice] $top [file join $lv ${top}_sch.spice] $top $lv $top]
            }
            set n 0; set logic {}
            dict for {c k} [dict get $sch cells] { incr n $k }
            info_line "routed netlist: $n cells with devices (fill/tap cells without devices left out)"
            set fh [open [file join $lv ${top}_pwr.v] r]; set pv [read $fh]; close $fh
            info_line "routed netlist: [regexp -all {sky130_fd_sc_hd__tapvpwrvgnd_1 } $pv] tap, [regexp -all {sky130_fd_sc_hd__fill_\d+ } $pv] fill cells"
            if {[dict get $v verdict] eq "match"} {
                ivdl::rows::row counters_lvs match "Magic extraction vs write_verilog -include_pwr_gnd"
            } else {
                ivdl::rows::row counters_lvs mismatch "Magic extraction vs write_verilog -include_pwr_gnd" \
                    [join [dict get $v reasons] "; "]
            }
        } err]} { ivdl::rows::unmeasured counters_lvs $err }
        # RC extraction for the chain and the rcx step, and its check against
        # the C-only netlist of the same extraction (rows rcx_net_c,
        # rcx_terminals; the rcx step and the chain judge the netlist by
        # simulating it, after ivdl::rcx::verify)
        set x {}
        if {[catch {
            timed rcx_extract { set x [lab4::extract_rc $gds $top [file join $d rcx]] }
            info_line [format "RC extraction: %d resistors, %d capacitors, %.0f fF in all (count_once: %s) -> %s" \
                           [dict get $x R] [dict get $x C] [dict get $x ctotal_ff] [dict get $x count_once] [dict get $x file]]
        } err]} { info_line "RC extraction failed: $err" }
        if {[llength $x]} {
            ivdl::rcx::rows [dict get $x file] [dict get $x conly] counters
        } else {
            ivdl::rcx::rows "" "" counters
        }
    }
}

# ---------------------------------------------------------------- ngspice
# the job pool writes under build/: the work folder must be there
proc build_area {d sub} {
    set b [ivdl::build]/
    if {[string first $b $d/] != 0} { error "-work must be under $b" }
    return [file join [string range $d [string length $b] end] $sub]
}
if {"spice" in $steps} {
    if {[catch {
        if {![file exists $gate_v]} { error "no gate netlist (run the gate step)" }
        set d [file join $work spice]
        file mkdir $d
        set net [file join $d ${top}_cells.spice]
        lab4::vlog2spice $gate_v $net -ports $lab4::counters_pins
        set svals [expr {[ivdl::form] eq "full" ? {0 1 2 3 4 5 6 7} : {0 7}}]
        set jobs [lab4::tran_jobs $net $top [ivdl::corners three] $svals 0.5e-9 ""]
        timed spice { lassign [lab4::tran_judge $jobs [build_area $d runs]] verdict bad }
        ivdl::rows::row counters_spice $verdict \
            "S={$svals} x tt/ss/ff, 62.5 MHz clk" [join [lrange $bad 0 1] "; "]
    } err]} { ivdl::rows::unmeasured counters_spice $err }
}

if {"rcx" in $steps} {
    if {[catch {
        set net [file join $work pnr rcx ${top}_rc.spice]
        if {![file exists $net]} { error "no RC-extracted counters (run the pnr step)" }
        # no figure from a netlist that fails its check (rows rcx_net_c, rcx_terminals)
        ivdl::rcx::verify $net [file join $work pnr rcx ${top}_rc_conly.spice]
        # short form: one transient (tt, S = 7: MC toggles, both counters
        # reload); 2 ns max step (README: samples equal to the 0.5 ns run)
        if {[ivdl::form] eq "full"} {
            set corners [ivdl::corners three]; set svals {0 7}
        } else {
            set corners [ivdl::corners typical]; set svals {7}
        }
        set jobs [lab4::tran_jobs $net $top $corners $svals 2e-9 rcx_]
        timed spice_rcx { lassign [lab4::tran_judge $jobs [build_area [file join $work spice] runs]] verdict bad }
        ivdl::rows::row counters_spice_rcx $verdict \
            "RC-extracted layout, S={$svals} x [join [lmap c $corners {dict get $c name}] /], 62.5 MHz clk" \
            [join [lrange $bad 0 1] "; "]
    } err]} { ivdl::rows::unmeasured counters_spice_rcx $err }
}

# the grader sources this file with ::lab4_flow_embedded set: it goes on
# with the chain and finishes the rows itself
if {![info exists ::lab4_flow_embedded]} {
    exit [ivdl::rows::finish "lab4 counters" [dict get $opt -save]]
}
