#!/usr/bin/env tclsh
# Lab 5 grader: the hand-over set of the divider.
#   tclsh labs/lab5-handover/grade.tcl ?-save FILE? ?-work DIR? SUBMISSION_DIR
# The submission holds
#   prescaler_3233.v   behavioural 32/33 prescaler (module prescaler_3233)
#   divider.v          the whole divider (module divider: prescaler + counters)
#   prescaler.sym ilfd.sym divider.sym   xschem symbols
#   lef/CELL.lef       optional: LEF views handed in; checked instead of the
#                      ones Magic writes from the layouts into build/lab5/lef/
# Rows (one per N, per block; exit 1 on any FAIL):
#   handover_sequence  the Verilog model (iverilog) and ngspice (Lab 3
#       transistor prescaler + Lab 4 counters in kit cells, ideal 8-phase
#       source) give the same input-cycle counts per prescaler period and per
#       output period, N = 512 and 519, over two output periods after reset
#   handover_symbol    each symbol's pins = its .subckt (names and order, also
#       as xschem netlists an instance) = the ports of its layout
#   handover_lef       Magic `lef write` of every signed-off layout; the LEF
#       read back (Magic `lef read`, and its text) has the layout's pins and size
#   handover_datasheet the datasheet (datasheet.md handed in, optional, with
#       its datasheet.rows and plots, as the reference hands in the project's;
#       else generated now from the saved rows) lists every spec row, is what
#       datasheet.tcl renders from its inputs, and its figures are the ones the
#       graders saved under build/results now: a missing row or a stale figure
#       FAILs; with no rows saved there it is not measured
# A block whose layout has not landed is a FAIL "not yet available".
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here handover.tcl]
source [file join $here datasheet.tcl]

set files {prescaler_3233.v divider.v prescaler.sym ilfd.sym divider.sym}
set a [ivdl::grade::args lab5 $argv]
set work [dict get $a work]
set full [expr {[ivdl::form] eq "full"}]
proc done {} {
    global a
    exit [ivdl::rows::finish "lab5 [file tail [dict get $a sub]]" [dict get $a save]]
}
proc note {args} { puts "INFO  [join $args]" }
set ::t_start [clock milliseconds]
proc part_time {what} { puts stderr [format "lab5: %-10s done at %6.1f s" $what [expr {([clock milliseconds] - $::t_start) / 1000.0}]] }

lassign [ivdl::grade::copy_submission [dict get $a sub] $work] ok why
if {!$ok} {
    foreach r {handover_sequence handover_symbol handover_lef handover_datasheet} { ivdl::rows::unmeasured $r $why }
    done
}
set sub [file join $work sub]
set missing [ivdl::grade::missing $sub $files]

# ------------------------------------------------------------ 0. the inputs
# One pass over every file handed in, in seconds, before any flow runs: a
# missing or broken file fails every row at once (each with the problem of
# its own file, or what to fix first), so a careless submission costs no
# transistor-level run and no layout flow.
set problems {}
proc problem {key why} { dict lappend ::problems $key $why }
foreach f $missing { problem $f "missing file $f" }
set counters_rtl [file join $here .. lab4-divider reference counters.v]
foreach {f top ports extra} [list prescaler_3233.v prescaler_3233 {fin mc rst out} {} \
                                  divider.v divider {fin rst s fck mc out} [list $counters_rtl]] {
    if {$f in $missing} continue
    set fh [open [file join $sub $f] r]; fconfigure $fh -encoding binary; set t [read $fh]; close $fh
    if {[regexp -line {^.*\mTODO\M.*$} $t line]} { problem $f "$f still has a TODO: [string trim $line]"; continue }
    # divider.v instantiates the prescaler model: compile them together
    set fs [list [file join $sub $f]]
    if {$f eq "divider.v"} {
        if {"prescaler_3233.v" in $missing || [dict exists $problems prescaler_3233.v]} continue
        set fs [list [file join $sub prescaler_3233.v] [file join $sub divider.v]]
    }
    lassign [ivdl::grade::check_verilog $fs $top $ports [file join $work check $top] $extra] ok why
    if {!$ok} { problem $f "$f: $why" }
}
foreach f {prescaler.sym ilfd.sym divider.sym} {
    if {$f in $missing} continue
    set fh [open [file join $sub $f] r]; fconfigure $fh -encoding binary; set t [read $fh]; close $fh
    if {![string is ascii $t]} { problem $f "$f has non-ASCII characters: xschem pin names are ASCII"; continue }
    if {[catch {lab5::sym_pins [file join $sub $f]} e]} { problem $f "$f: [lindex [split $e \n] 0]" }
}
# LEF views handed in: lef/CELL.lef of a block of the hand-over, a MACRO CELL in it
set cells [lmap {b d} [lab5::blocks] {dict get $d cell}]
foreach f [glob -nocomplain -directory [file join $sub lef] *] {
    set n [file tail $f]
    set cell [file rootname $n]
    if {[file extension $n] ne ".lef" || $cell ni $cells} {
        problem lef/$n "lef/$n: not a LEF of the hand-over (expected lef/CELL.lef, CELL one of [join $cells {, }])"
    } elseif {[catch {lab5::lef_parse $f $cell} e]} {
        problem lef/$n "lef/$n: [lindex [split $e \n] 0]"
    }
}
if {[dict size $problems]} {
    set first [lindex [dict values $problems] 0 0]
    set others [expr {[dict size $problems] > 1 ? " (and [expr {[dict size $problems] - 1}] more file(s))" : ""}]
    proc own {keys} {
        foreach k $keys { if {[dict exists $::problems $k]} { return [lindex [dict get $::problems $k] 0] } }
        return "not checked until the inputs are fixed: $::first$::others"
    }
    foreach n {512 519} { ivdl::rows::unmeasured handover_sequence [own {prescaler_3233.v divider.v}] "N=$n" }
    foreach b {delaycell prescaler ilfd divider} {
        ivdl::rows::unmeasured handover_symbol [own [expr {$b eq "delaycell" ? {} : [list $b.sym]}]] \
            [expr {$b eq "delaycell" ? "delaycell.sym (Lab 1 reference)" : "$b.sym"}]
    }
    dict for {b d} [lab5::blocks] {
        ivdl::rows::unmeasured handover_lef [own [list lef/[dict get $d cell].lef]] "[dict get $d cell] ([dict get $d lab])"
    }
    ivdl::rows::unmeasured handover_datasheet [own {}] [dsheet::row_cond $sub [ivdl::build results]]
    done
}

# ------------------------------------------------------------ 1. sequence
set nvals {512 519}
set corners [ivdl::corners [expr {$full ? "three" : "typical"}]]
set stepdiv [expr {$full ? 6 : 3}]
set vfiles [list [file join $sub prescaler_3233.v] [file join $sub divider.v]]
set verr ""
foreach f {prescaler_3233.v divider.v} {
    if {$f in $missing} { set verr "missing file $f"; break }
    set fh [open [file join $sub $f] r]; set t [read $fh]; close $fh
    if {[regexp -line {^.*\mTODO\M.*$} $t line]} { set verr "$f still has a TODO: [string trim $line]"; break }
}
# the Verilog side first: cheap, and a broken model needs no transistor run
set vseq {}
if {$verr eq ""} {
    foreach n $nvals {
        if {[catch {lab5::verilog_edges $vfiles [expr {$n - 512}] [file join $work verilog n$n]} e]} {
            set verr $e; break
        }
        dict set vseq $n [lab5::counts [dict get $e fck] [dict get $e out] 0]
    }
}
if {$verr ne ""} {
    foreach n $nvals { ivdl::rows::unmeasured handover_sequence $verr "N=$n" }
} else {
    set counters_v [file join $work counters synth divider_counters.v]
    set cerr ""
    if {[catch {exec tclsh [file join $here .. lab4-divider counters_flow.tcl] -steps gate \
                    -work [file join $work counters] 2>@1} out] && ![file exists $counters_v]} {
        set cerr "counters synthesis: [string range $out end-300 end]"
    } elseif {![file exists $counters_v]} { set cerr "counters synthesis wrote no netlist" }
    foreach c $corners {
        if {$cerr ne ""} {
            foreach n $nvals { ivdl::rows::unmeasured handover_sequence $cerr "N=$n [dict get $c name]" }
            continue
        }
        puts stderr "lab5: ngspice, transistor prescaler + counters, N = [join $nvals " and "], [dict get $c name], max step Tin/$stepdiv"
        set t0 [clock milliseconds]
        set sp [lab5::spice_edges [lmap n $nvals {expr {$n - 512}}] $counters_v -corner $c -stepdiv $stepdiv]
        set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
        foreach n $nvals {
            set s [expr {$n - 512}]
            set j [dict get $sp $s]
            set cond "N=$n [dict get $c name], 2 output periods after reset"
            if {![dict get $j ok]} { ivdl::rows::unmeasured handover_sequence [dict get $j error] $cond; continue }
            set sq [lab5::counts [dict get $j fck] [dict get $j out]]
            set vq [dict get $vseq $n]
            puts [lab5::side_by_side "N=$n [dict get $c name]: input cycles per prescaler period and per output period" $vq $sq]
            note [format "ngspice N=%d %s: %.1f s%s (wall of this corner %.1f s), IDD prescaler+counters %.3f mA" \
                      $n [dict get $c name] [dict get $j seconds] [expr {[dict get $j cached] ? " (cached run)" : ""}] \
                      $wall [dict get $j idd]]
            # for the datasheet (sequence table and plot), when the rows are saved
            if {[dict get $a save] ne ""} {
            set fh [open [file join [ivdl::build lab5] sequence_[dict get $c name].txt] [expr {$n == [lindex $nvals 0] ? "w" : "a"}]]
            # the form and commit of the run, as a rows file's first line
            if {$n == [lindex $nvals 0]} { puts $fh [ivdl::rows::provenance] }
            puts $fh "N=$n verilog prescaler {[dict get $vq prescaler]} output {[dict get $vq output]}"
            puts $fh "N=$n ngspice prescaler {[dict get $sq prescaler]} output {[dict get $sq output]}"
            puts $fh "N=$n ngspice idd [dict get $j idd] seconds [dict get $j seconds] stepdiv $stepdiv"
            close $fh
            }
            set bad {}
            if {[dict get $vq prescaler] ne [dict get $sq prescaler]} { lappend bad "prescaler counts differ" }
            if {[dict get $vq output] ne [dict get $sq output]} { lappend bad "output counts differ" }
            set no [llength [dict get $sq output]]
            if {$no < 2} { lappend bad "only $no output periods in ngspice" }
            if {[llength [dict get $vq output]] < 2} { lappend bad "only [llength [dict get $vq output]] output periods in Verilog" }
            ivdl::rows::row handover_sequence [expr {[llength $bad] ? "mismatch" : "match"}] $cond \
                [expr {[llength $bad] ? [join $bad "; "] : "[llength [dict get $sq prescaler]] prescaler periods, output {[dict get $sq output]}"}]
        }
    }
}

part_time sequence
# ------------------------------------------------------------ 2. symbols
# the Lab 1 leaf's own symbol too (its layout exists: the whole check runs)
foreach b {delaycell prescaler ilfd divider} {
    set d [dict get [lab5::blocks] $b]
    if {$b eq "delaycell"} {
        set sym delaycell.sym
        set symf [file join [ivdl::top] labs lab1-delaycell reference delaycell.sym]
        set cond "delaycell.sym (Lab 1 reference)"
    } else {
        set sym [dict get $d symbol]
        set symf [file join $sub $sym]
        set cond "$b.sym"
        if {$sym in $missing} { ivdl::rows::unmeasured handover_symbol "missing file $sym" $cond; continue }
    }
    if {[catch {lab5::sym_pins $symf} sp]} { ivdl::rows::unmeasured handover_symbol $sp $cond; continue }
    set names [lmap p $sp {lindex $p 0}]
    set bad {}
    set checked {}
    unset -nocomplain sub_pins
    # the schematic netlist
    set schf [file join [ivdl::top] [dict get $d schematic]]
    if {![file exists $schf]} {
        lappend bad "schematic [dict get $d schematic] not yet available"
    } elseif {[catch {ivdl::spice::subckt_pins $schf [dict get $d cell]} sub_pins]} {
        lappend bad $sub_pins
    } else {
        lappend checked ".subckt"
        if {$names ne $sub_pins} { lappend bad "symbol pins {$names} != .subckt {$sub_pins}" }
    }
    # xschem reads the symbol and netlists its pins in that order
    if {[catch {lab5::xschem_instance_pins $symf [file join $work xschem $b]} xp]} {
        lappend bad "xschem: $xp"
    } else {
        lappend checked "xschem netlist"
        if {[string toupper $xp] ne [string toupper $names]} { lappend bad "xschem netlists the instance as {$xp}, symbol pins {$names}" }
        if {[info exists sub_pins] && [string toupper $xp] ne [string toupper $sub_pins]} { lappend bad "xschem netlists {$xp} != .subckt {$sub_pins}" }
    }
    # the layout's ports
    set lay [lab5::layout_of $b]
    if {$lay eq ""} {
        lappend bad [lab5::missing_layout $b]
    } elseif {[catch {lab5::layout_view [dict get $d cell] $lay [file join $work view $b]} lv]} {
        lappend bad "layout ports: $lv"
    } else {
        lappend checked layout
        if {[lsort [dict get $lv ports]] ne [lsort $names]} {
            lappend bad "symbol pins {$names} != layout ports {[dict get $lv ports]}"
        }
        # the extracted netlist LVS matched: its .subckt line, names and order
        set lvsnet [lab5::lvs_netlist_of $b]
        if {$lvsnet eq ""} {
            lappend bad "no extracted LVS netlist beside [file tail $lay]"
        } elseif {[catch {ivdl::spice::subckt_pins $lvsnet [dict get $d cell]} lp]} {
            lappend bad "LVS netlist: $lp"
        } else {
            lappend checked "LVS netlist"
            if {[string toupper $lp] ne [string toupper $names]} { lappend bad "symbol pins {$names} != extracted LVS netlist {$lp}" }
        }
    }
    if {[llength $bad]} {
        ivdl::rows::row handover_symbol mismatch $cond "checked: [join $checked ", "]; [join $bad "; "]"
    } else {
        ivdl::rows::row handover_symbol match $cond "[llength $names] pins = [join $checked " = "]"
    }
}

part_time symbols
# ------------------------------------------------------------ 3. LEF
set lefdir [ivdl::build lab5 lef]
foreach b {delaycell divider_counters ilfd prescaler divider} {
    set d [dict get [lab5::blocks] $b]
    set cell [dict get $d cell]
    set lay [lab5::layout_of $b]
    set cond "$cell ([dict get $d lab])"
    if {$lay eq ""} { ivdl::rows::unmeasured handover_lef [lab5::missing_layout $b] $cond; continue }
    if {[catch {lab5::layout_view $cell $lay [file join $work lef $b]} lv]} {
        ivdl::rows::unmeasured handover_lef $lv $cond; continue
    }
    # a LEF handed in with the submission (lef/CELL.lef) is checked as it is;
    # otherwise the one Magic just wrote, kept in build/lab5/lef/
    # (where it came from goes into the note: the cond names the block, so a handed-in
    # LEF is judged at the same point as the reference's)
    set given [file join $sub lef $cell.lef]
    set from ""
    if {[file isfile $given]} {
        set lef $given
        set from "submitted lef/$cell.lef: "
    } else {
        set lef [file join $lefdir $cell.lef]
        file copy -force [dict get $lv lef] $lef
    }
    lassign [lab5::lef_check $lef $cell $lv [file join $work lef $b read]] v notes
    lassign [dict get $lv bbox] w h
    ivdl::rows::row handover_lef $v $cond $from[expr {$v eq "match" ? \
        "[llength [dict get $lv ports]] pins[expr {[lab5::port_dirs $cell] ne "" ? " (DIRECTION/USE as the symbol)" : ""}], $w x $h um, OBS, read back, [file tail $lef]" : [join $notes "; "]}]
}

part_time LEF
# ------------------------------------------------------------ 4. datasheet
# The datasheet judged: datasheet.md handed in with the submission (with the
# inputs file it names, datasheet.rows, and its plots) when there is one,
# else the one datasheet.tcl generates now from build/results/*.rows and
# build/lab5.  FAIL when a spec row is missing, when its text is not what
# datasheet.tcl renders from its inputs, or when its figures are not the ones
# saved under build/results now (stale); dsheet::grade in datasheet.tcl.
lassign [dsheet::grade $sub $work [ivdl::build results] [ivdl::build lab5]] v cond note
if {$v eq "unmeasured"} {
    ivdl::rows::unmeasured handover_datasheet $note $cond
} else {
    ivdl::rows::row handover_datasheet $v $cond $note
}
part_time datasheet
done
