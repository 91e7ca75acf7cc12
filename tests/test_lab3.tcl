# Lab 3: the grader on the reference (all PASS), the template (FAIL,
# readable), and every known-bad case (FAILs on its row and only there).
set lab3_dir [file normalize [file join $here .. labs lab3-prescaler]]
set lab3_grader [file join $lab3_dir grade.tcl]
source [file join $here cases lab3 cases.tcl]
set lab3_casedir [ivdl::build cases lab3]

proc grade_lab3 {dir args} {
    grade $::lab3_grader {*}$args -work [file join $::lab3_casedir work [file tail $dir]] $dir
}

test "lab3: reference grades all PASS" {
    set ref [file join $lab3_dir reference]
    set before [tree_state $ref]
    set save [file join $lab3_casedir reference.rows]
    lassign [grade_lab3 $ref -save $save] code out
    set rows [saved_rows $save]
    present_rows lab3 $save
    set v [row_verdicts $out]
    foreach r {prescaler_ratio prescaler_glitch prescaler_current prescaler_timing_margin} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n$out" }
    }
    open_check $rows
    reference_rows lab3 $rows
    expr {$code == 0 && [tree_state $ref] eq $before}
}

test "lab3: untouched template FAILs with readable reasons" {
    lassign [grade_lab3 [file join $lab3_dir template]] code out
    set v [row_verdicts $out]
    expr {$code == 1 && [verdict $v prescaler_ratio] eq "FAIL" && [regexp {TODO} $out]}
}

foreach c [lab3_cases] {
    set name [dict get $c name]
    test "lab3 known-bad $name: [dict get $c why]" {
        set d [file join $lab3_casedir $name]
        lab3_case_make $name $d
        lassign [grade_lab3 $d -corners typical -mc [dict get $c mc]] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]
              && [proven_where_reference_passes lab3 $out [dict get $c fail]]}
    }
}

# ---- layout: the reference layout signs off; planted layout faults fail
# their rows and only those.  The fault cases reuse the reference run's routed
# logic (DEF): the faults are in the drawn part and the assembly.
set lab3_flow [file join $lab3_dir layout_flow.tcl]
set lab3_laydir [file join $lab3_casedir layout]
proc lab3_layout_rows {out} {
    if {[regexp {while executing|invoked from within} $out]} { error "layout_flow printed a Tcl traceback:\n[string range $out 0 600]" }
    return [row_verdicts $out]
}
# The reference layout run also extracts R+C and grades the extracted netlist
# (supply mesh merged, layout/rc_lump_supply.tcl) at tt, 2.0 GHz, MC=1: the
# 33 count, glitch, current and the timing margin of every step, one ngspice
# job (CI budget; `make` runs tt/ss/ff x 1.6/2.0/2.4 GHz in the full form).
set lab3_flow_out ""
test "lab3 layout: reference layout DRC-clean (KLayout full deck, Magic drc(full)) and LVS match with sizes" {
    set save [file join $lab3_laydir ref.rows]
    set bsave [file join $lab3_laydir ref_rc.rows]
    file delete $save $bsave
    lassign [run_tcl $lab3_flow -work [file join $lab3_laydir ref] -bench short -bench_mc 1 -save $save -bench_save $bsave] code out
    set ::lab3_flow_out $out
    # the layout rows and the extracted bench's, held against the open list; the
    # layout faults below are proven against these rows
    set rows [concat [saved_rows $save] [saved_rows $bsave]]
    present_rows lab3_layout $save
    present_rows lab3_rc $bsave
    open_check $rows
    reference_rows lab3_layout $rows
    set v [lab3_layout_rows $out]
    foreach r {prescaler_drc_klayout prescaler_drc_magic prescaler_lvs} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n[string range $out end-1500 end]" }
    }
    expr {[regexp {match \((\d+) devices} $out -> n] && $n > 800}
}
# issue 36: LVS holds the schematic's pin order to the layout's (the floorplan's
# order): MC and RST swapped on the reference's .subckt line alone FAIL, on the pin
# order only, against the reference layout the test above extracted
source [file join $here cases lvs_edges.tcl]
test "lab3 layout: MC and RST swapped on the reference's .subckt line alone: LVS of the reference layout FAILs on the pin order" {
    set lay [file join $lab3_laydir ref magic check prescaler_lvs.spice]
    if {![file exists $lay]} { error "no extracted LVS netlist of the reference layout (the test above did not run)" }
    set d [file join $lab3_laydir ports_swapped]
    file mkdir $d
    lvs_edges_swap_pins prescaler MC RST [file join $lab3_dir reference prescaler.spice] [file join $d prescaler.spice]
    lvs_edges_spit [file join $d prescaler_sch.spice] \
        ".include [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\n.include [file join $d prescaler.spice]\n"
    set v [ivdl::eda::lvs $lay prescaler [file join $d prescaler_sch.spice] prescaler [file join $d lvs] prescaler]
    puts "      [dict get $v reasons]"
    expr {[dict get $v verdict] eq "mismatch" && [llength [dict get $v reasons]] == 1
          && [string match "pin order differs: layout (VDD VSS P0 * MC RST OUT), schematic (VDD VSS P0 * RST MC OUT)" [lindex [dict get $v reasons] 0]]}
}
# issue 14: the flat R+C extraction counts each C once (per net against the
# C-only netlist of the same extraction) and puts the R between the devices;
# the flow hands no netlist that fails this to the bench
test "lab3 layout: reference R+C extraction -- rcx_net_c and rcx_terminals PASS" {
    set out $::lab3_flow_out
    set v [lab3_layout_rows $out]
    foreach r {rcx_net_c rcx_terminals} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n[string range $out end-1500 end]" }
    }
    regexp {INFO  RC netlist: } $out
}
test "lab3 layout: RC-extracted prescaler at tt, 2.0 GHz, MC=1 -- ratio 33, glitch, current and timing-margin rows PASS" {
    set out $::lab3_flow_out
    if {![regexp {extracted bench \(short form\)} $out]} { error "the layout flow ran no extracted bench:\n[string range $out end-1500 end]" }
    set n 0
    foreach r {prescaler_ratio prescaler_glitch prescaler_current prescaler_timing_margin} {
        # every row of the extracted bench says so in its conditions
        set lines {}
        foreach l [split $out \n] { if {[regexp "^(PASS|FAIL)\\s+$r\\s.*extracted RC" $l]} { lappend lines $l } }
        if {![llength $lines]} { error "no extracted-RC row $r:\n[string range $out end-2000 end]" }
        foreach l $lines { if {![string match PASS* $l]} { error "extracted: $l" }; incr n }
    }
    expr {$n >= 4}
}
# the four fault runs are independent (one Magic, one KLayout each): run them
# IVDL_JOBS at a time, then judge each from its log
proc lab3_layout_fault_runs {} {
    set def [file join $::lab3_laydir ref pnr prescaler_logic.def]
    if {![file exists $def]} { return "no routed logic from the reference layout run" }
    set queue [lab3_layout_cases]
    set running {}
    set nj [ivdl::njobs]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $nj} {
            set c [lindex $queue 0]; set queue [lrange $queue 1 end]
            set name [dict get $c name]
            set args [list -def $def -work [file join $::lab3_laydir $name]]
            if {[dict get $c kind] eq "width"} {
                lappend args -netlist [lab3_missized_netlist [file join $::lab3_laydir ${name}_src]]
            } else {
                lappend args -fault $::lab3_planter -fault_kind [dict get $c kind]
            }
            set log [file join $::lab3_laydir $name.log]
            set ::env(IVDL_JOBS) 1
            set pid [exec tclsh $::lab3_flow {*}$args >& $log &]
            lappend running $pid
        }
        after 1000
        set still {}
        # a finished child stays a zombie (Tcl does not reap background
        # execs): running = /proc entry present and state not Z
        foreach pid $running {
            if {[catch {open /proc/$pid/stat r} fh]} continue
            set st [read $fh]; close $fh
            if {[lindex [regexp -inline {\) (\S)} $st] 1] ne "Z"} { lappend still $pid }
        }
        set running $still
    }
    return ""
}
set lab3_jobs_saved [expr {[info exists ::env(IVDL_JOBS)] ? $::env(IVDL_JOBS) : ""}]
set lab3_fault_err [lab3_layout_fault_runs]
if {$lab3_jobs_saved eq ""} { unset -nocomplain ::env(IVDL_JOBS) } else { set ::env(IVDL_JOBS) $lab3_jobs_saved }
foreach c [lab3_layout_cases] {
    set name [dict get $c name]
    test "lab3 layout fault $name: [dict get $c why]" {
        if {$lab3_fault_err ne ""} { error $lab3_fault_err }
        set fh [open [file join $lab3_laydir $name.log] r]; set out [read $fh]; close $fh
        lab3_layout_rows $out
        expr {[regexp {, (\d+) rows FAIL} $out -> nf] && $nf > 0 && [expect_rows $out [dict get $c fail] [dict get $c pass]]
              && [proven_where_reference_passes lab3_layout $out [dict get $c fail]]}
    }
}
