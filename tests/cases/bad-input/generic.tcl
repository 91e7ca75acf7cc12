# Bad inputs a careless student hands to a grader, made at test time from
# the lab's reference (or template).  The table is {grader case reason}: add
# a grader with one line in badinput_graders and its lines in badinput_table.
#
#   badinput_graders            dict lab -> {grader ref netlist cell rows}
#   badinput_table              list of {lab case reason}; reason: a pattern the
#                               grader's one-line reason must match
#   badinput_make LAB CASE DIR  writes the submission for CASE into DIR
# Generic cases (any grader whose submission holds a SPICE netlist):
#   empty_folder no_such_folder wrong_file_name spice_syntax_error
#   spice_param_error wrong_pin_order wrong_pin_names non_ascii_netlist
#   ideal_source_short ideal_clock_source huge_timestep
# (ideal_source_short and ideal_clock_source were the non-convergent and the
# never-ending submissions; since issue 32 every grader refuses an ideal
# element by name before it simulates: spice_param_error is the netlist of kit
# devices that ngspice refuses, and a job past its time is killed in test_lib.)
# readonly_non_ascii_name is run by test_bad_input.tcl itself.  Lab-specific
# makers: badinput_<lab>_make (tests/cases/bad-input/<lab>.tcl); a grader
# whose submission is Verilog (kind verilog: Labs 4 and 5) gets only
# empty_folder, no_such_folder and wrong_file_name here, the rest from its
# maker (Verilog syntax error, port names, non-ASCII names, a zero-delay
# loop, and Lab 5's symbol and LEF files).
set badinput_top [file normalize [file join [file dirname [info script]] .. .. ..]]
foreach badinput_f {lab1.tcl lab2.tcl lab3.tcl lab4.tcl lab5.tcl} { source [file join [file dirname [info script]] $badinput_f] }

proc badinput_graders {} {
    set t $::badinput_top
    return [dict create \
        lab1 [dict create grader [file join $t labs lab1-delaycell grade.tcl] \
                  ref [file join $t labs lab1-delaycell reference] netlist delaycell.spice cell delaycell \
                  rows {cell_dc_gain cell_delay cell_offset leaf_drc_magic leaf_drc_klayout leaf_lvs rcx_net_c rcx_terminals}] \
        lab3 [dict create grader [file join $t labs lab3-prescaler grade.tcl] \
                  ref [file join $t labs lab3-prescaler reference] netlist prescaler.spice cell prescaler \
                  rows {prescaler_ratio prescaler_glitch prescaler_current prescaler_timing_margin}] \
        lab2 [dict create grader [file join $t labs lab2-ilfd grade.tcl] \
                  ref [file join $t labs lab2-ilfd reference] netlist ilfd.spice cell ilfd \
                  rows {ilfd_lock_range ilfd_common_band ilfd_phase_error ilfd_current
                        ilfd_drc_magic ilfd_drc_klayout ilfd_lvs ilfd_layout_check ilfd_area rcx_net_c rcx_terminals}] \
        lab4 [dict create grader [file join $t labs lab4-divider grade.tcl] \
                  ref [file join $t labs lab4-divider reference] netlist counters.v cell divider_counters kind verilog \
                  rows {counters_ratio_rtl counters_ratio_gate counters_sequence counters_drc_klayout counters_lvs counters_spice_rcx
                        rcx_net_c rcx_terminals chain_ratio counters_mc_slack chain_519_sequence}] \
        lab5 [dict create grader [file join $t labs lab5-handover grade.tcl] \
                  ref [file join $t labs lab5-handover reference] netlist prescaler_3233.v cell prescaler_3233 kind verilog \
                  rows {handover_sequence handover_symbol handover_lef handover_datasheet}]]
}

proc badinput_table {} {
    return {
        {lab1 empty_folder        {missing file delaycell.spice}}
        {lab1 no_such_folder      {does not exist}}
        {lab1 wrong_file_name     {missing file delaycell.spice}}
        {lab1 missing_sizes       {missing file sizes.tcl}}
        {lab1 spice_syntax_error  {delaycell.spice: XM1 calls subcircuit 'INP', which no file defines}}
        {lab1 spice_param_error   {ngspice: Formula\(\) error}}
        {lab1 wrong_pin_order     {(?s)leaf_lvs +mismatch \((?:[^\n]*; )?pin order differs: layout.*pins are .* expected}}
        {lab1 wrong_pin_names     {(?s)leaf_lvs +mismatch \([^\n]*pins differ: layout.*pins are .* expected}}
        {lab1 non_ascii_netlist   {non-ASCII}}
        {lab1 ideal_source_short  {element Vshort is not a kit device}}
        {lab1 ideal_clock_source  {element Vclk is not a kit device}}
        {lab1 huge_timestep       {test-bench card '\.tran}}
        {lab1 magic_script_error  {layout script wrote no delaycell.mag}}
        {lab1 mag_does_not_load   {delaycell.mag did not load}}
        {lab1 sizes_not_tcl       {sizes file does not load}}
        {lab3 empty_folder        {missing file prescaler.spice}}
        {lab3 no_such_folder      {does not exist}}
        {lab3 wrong_file_name     {missing file prescaler.spice}}
        {lab3 spice_syntax_error  {prescaler.spice: XMBP calls subcircuit 'VSS', which no file defines}}
        {lab3 spice_param_error   {ngspice: Formula\(\) error}}
        {lab3 wrong_pin_order     {pins are .* expected}}
        {lab3 wrong_pin_names     {pins are .* expected}}
        {lab3 non_ascii_netlist   {non-ASCII}}
        {lab3 ideal_source_short  {element Vshort is not a kit device}}
        {lab3 ideal_clock_source  {element Vclk is not a kit device}}
        {lab3 huge_timestep       {test-bench card '\.tran}}
        {lab3 ideal_capacitor     {prescaler.spice: element CX is not a kit device \(an ideal capacitor\)}}
        {lab3 ideal_in_own_subckt {prescaler.spice: element RSEL is not a kit device \(an ideal resistor\)}}
        {lab3 include_card        {prescaler.spice: card '\.include sel_load.spice' is not allowed}}
        {lab3 fake_kit_device     {prescaler.spice: XCX calls 'sky130_fd_pr__cap_ideal', which is not a kit device}}
        {lab2 empty_folder        {missing file ilfd.spice}}
        {lab2 no_such_folder      {does not exist}}
        {lab2 wrong_file_name     {missing file ilfd.spice}}
        {lab2 spice_syntax_error  {ilfd.spice: X1 calls subcircuit 'VSS', which no file defines}}
        {lab2 wrong_pin_order     {(?s)ilfd_lvs +mismatch \((?:[^\n]*; )?pin order differs: layout.*pins are .* expected}}
        {lab2 wrong_pin_names     {(?s)ilfd_lvs +mismatch \([^\n]*pins differ: layout.*pins are .* expected}}
        {lab2 non_ascii_netlist   {non-ASCII}}
        {lab2 ideal_source_short  {element Vshort is not a kit device}}
        {lab2 ideal_clock_source  {element Vclk is not a kit device}}
        {lab2 ideal_in_leaf       {delaycell.spice: element CL is not a kit device \(an ideal capacitor\)}}
        {lab2 diode_in_bias       {ilfd_bias.spice: element DSU is not a kit device \(a diode on a model of its own\)}}
        {lab2 huge_timestep       {test-bench card '\.tran}}
        {lab2 magic_script_error  {layout script wrote no ilfd.mag}}
        {lab2 mag_does_not_load   {ilfd.mag did not load}}
        {lab4 empty_folder        {missing file counters.v}}
        {lab4 no_such_folder      {does not exist}}
        {lab4 wrong_file_name     {missing file counters.v}}
        {lab4 verilog_syntax_error {iverilog cannot compile it: counters.v:\d+: syntax error}}
        {lab4 wrong_port_names    {module divider_counters has no port 'rst_n'}}
        {lab4 wrong_module_name   {counters.v has no module divider_counters}}
        {lab4 non_ascii_names     {counters.v has non-ASCII characters in its code}}
        {lab4 runs_forever        {did not finish in \d+ s: a zero-delay loop}}
        {lab5 empty_folder        {missing file prescaler_3233.v}}
        {lab5 no_such_folder      {does not exist}}
        {lab5 wrong_file_name     {missing file prescaler_3233.v}}
        {lab5 verilog_syntax_error {prescaler_3233.v: iverilog cannot compile it: prescaler_3233.v:\d+: syntax error}}
        {lab5 wrong_port_names    {prescaler_3233.v: module prescaler_3233 has no port 'mc'}}
        {lab5 non_ascii_names     {prescaler_3233.v has non-ASCII characters in its code}}
        {lab5 runs_forever        {did not finish in \d+ s: a zero-delay loop}}
        {lab5 symbol_not_xschem   {prescaler.sym: prescaler.sym is not a subcircuit symbol}}
        {lab5 lef_not_lef         {lef/prescaler.lef: prescaler.lef has no MACRO prescaler}}
        {lab5 lef_unknown_cell    {lef/prescaler_v2.lef: not a LEF of the hand-over}}
    }
}

proc badinput_edit {file from to} {
    set fh [open $file r]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    set n [regsub -line -- $from $t $to t]
    if {$n == 0} { error "bad-input edit: '$from' not found in [file tail $file]" }
    set fh [open $file w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $t; close $fh
}


proc badinput_make {lab case dir} {
    set g [dict get [badinput_graders] $lab]
    file delete -force $dir
    file mkdir [file dirname $dir]
    switch -- $case {
        empty_folder   { file mkdir $dir; return }
        no_such_folder { return }
    }
    file copy [dict get $g ref] $dir
    # a Verilog submission: its own makers (the SPICE cases below do not apply)
    if {[dict exists $g kind] && [dict get $g kind] eq "verilog"} {
        if {$case eq "wrong_file_name"} {
            set f [file join $dir [dict get $g netlist]]
            file rename $f [file rootname $f].sv
            return
        }
        badinput_${lab}_make $case $dir
        return
    }
    set net [dict get $g netlist]
    set sp [file join $dir $net]
    set cell [dict get $g cell]
    set pins [ivdl::spice::subckt_pins $sp $cell]
    switch -- $case {
        wrong_file_name { file rename $sp [file join $dir [file rootname $net].sp] }
        spice_syntax_error {
            # the first instance line inside the subckt cut to two nodes
            badinput_edit $sp {^([XxMm]\S*\s+\S+\s+\S+)\s.*$} {\1}
        }
        spice_param_error {
            # kit devices only, but the first width an expression ngspice cannot parse
            badinput_edit $sp {^([Xx]\S*\s.*\msky130_fd_pr__\S+\s.*\m[Ww]=)([0-9.]+)} "\\1{\\2*}"
        }
        wrong_pin_order {
            lassign $pins a b
            badinput_edit $sp "^(\\s*\\.subckt\\s+$cell\\s+)$a\\s+$b\\M" "\\1$b $a"
        }
        wrong_pin_names {
            # the last pin renamed on the .subckt line only (a typo)
            set p [lindex $pins end]
            badinput_edit $sp "^(\\s*\\.subckt\\s+$cell\\s.*)\\m$p\\M" "\\1${p}_x"
        }
        non_ascii_netlist {
            badinput_edit $sp "^(\\s*\\.subckt\\s+$cell\\s)" "* Schaltung f\u00fcr \u00dcbung \u2014 Referenz\n\\1"
        }
        ideal_source_short {
            # supply shorted by a voltage source inside the block: the bench's
            # VDD source and this one would form a loop (singular matrix)
            badinput_edit $sp "^(\\s*\\.ends\\M)" "Vshort [lindex $pins 0] [lindex $pins 1] 0\n\\1"
        }
        ideal_clock_source {
            # a clock source with its period typed in fs instead of ns: every
            # edge would be a breakpoint, the transient crawling at 1 fs steps
            badinput_edit $sp "^(\\s*\\.ends\\M)" "Vclk ivdl_clk [lindex $pins 1] PULSE(0 0.1 0 1f 1f 1f 4f)\nCclk ivdl_clk [lindex $pins end] 1f\n\\1"
        }
        huge_timestep {
            # the student's own bench card left in: a 1 us step over 100 ms
            badinput_edit $sp "^(\\s*\\.ends\\M)" "\\1\n.tran 1u 100m"
        }
        default {
            if {[info commands badinput_${lab}_make] eq ""} { error "unknown bad-input case $lab $case" }
            badinput_${lab}_make $case $dir
        }
    }
}
