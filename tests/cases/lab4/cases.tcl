# Lab 4 counters: known-bad submissions, generated at test time from the
# reference counters.v by a text edit (never committed as files).
#
#   lab4_cases               list of {name from to args {grader options} fail {rows} pass {rows} why}
#   lab4_case_make NAME FILE writes the bad counters.v to FILE
set lab4_ref [file normalize [file join [file dirname [info script]] .. .. .. labs lab4-divider reference counters.v]]

proc lab4_cases {} {
    return {
        {name mc_inverted
         from {mc   <= (sc_next != 0);} to {mc   <= (sc_next == 0);}
         args {-steps {rtl gate}}
         fail {counters_ratio_rtl counters_ratio_gate counters_sequence} pass {}
         why "MC polarity inverted: 16-S periods of 33, N = 528-S"}
        {name swallow_stops_at_one
         from {mc   <= (sc_next != 0);} to {mc   <= (sc_next > 1);}
         args {-steps {rtl gate}}
         fail {counters_ratio_rtl counters_ratio_gate counters_sequence} pass {}
         why "swallow count ends one period early (MC from count > 1): S-1 periods of 33, ratios off by one"}
        {name swallow_reload_late
         from {wire          load    = (pcnt == 1);} to {wire          load    = (pcnt == 0);}
         args {-steps {rtl gate}}
         fail {counters_sequence} pass {counters_ratio_rtl counters_ratio_gate}
         why "swallow counter reloaded one fck period late: the 33-block moves to periods 1..S (ratios unchanged)"}
    }
}

proc lab4_case_make {name file} {
    foreach c [lab4_cases] {
        if {[dict get $c name] ne $name} continue
        set fh [open $::lab4_ref r]; set t [read $fh]; close $fh
        set from [dict get $c from]
        if {[string first $from $t] < 0} { error "lab4 case $name: '$from' not in counters.v" }
        set t [string map [list $from [dict get $c to]] $t]
        file mkdir [file dirname $file]
        set fh [open $file w]; puts -nonewline $fh $t; close $fh
        return $file
    }
    error "unknown lab4 case $name"
}

# Known-bad RC extraction of the routed counters (row counters_spice_rcx):
# the reference's routed GDS extracted as a student writing their own Magic
# script would (and as this flow first did): every option off, then the ones
# that sound needed turned back on.  In Magic 8.3 that leaves a hidden option
# off: node area/perimeter 0 and coupling C far too large (102 pF in all
# against 0.36 pF), and the counters no longer count.  DRC and LVS (their own
# extraction) cannot see it, nor the R+C vs C-only check (both netlists come
# from the same extraction): only the simulation of the extraction does.
source [file normalize [file join [file dirname [info script]] .. .. .. labs lab4-divider extract_rc.tcl]]
set lab4_rcx_bad_settings {"extract no all" "extract do local" "extract do capacitance"
                           "extract do coupling" "extract do resistance"}

# Writes WORK/pnr/rcx/divider_counters_rc.spice and the C-only
# divider_counters_rc_conly.spice beside it (where counters_flow.tcl's rcx
# step reads them) from the routed GDS; returns extract_rc's dict.
proc lab4_rcx_case_make {gds work} {
    lab4::extract_rc $gds divider_counters [file join $work pnr rcx] $::lab4_rcx_bad_settings
}
