# Lab 3 known-bad submissions, generated from the reference at test time.
#   lab3_case_make NAME DIR   writes the submission for case NAME into DIR
#   lab3_cases                list of {name fail {rows} pass {rows} why}

set lab3_ref [file normalize [file join [file dirname [info script]] .. .. .. labs lab3-prescaler reference]]

proc lab3_cases {} {
    return {
        {name enable_wrong_edge fail {prescaler_timing_margin} pass {prescaler_current}
         why "phase-change commit (copy register C) clocked on the rising mux edge, the edge the /4 output switches on, instead of the falling one: the old phase is dropped one mux cycle late, outside the window the step is timed for (timing-margin row; the count survives because make-before-break lands in the next clean window)"}
        {name leading_phase fail {prescaler_ratio} pass {prescaler_glitch prescaler_current}
         why "pointer steps to the leading phase (k -> k-1): MC=1 gives 31"}
        {name mc_without_enable fail {prescaler_ratio} pass {prescaler_glitch prescaler_current prescaler_timing_margin}
         why "MC used as the step enable without the /4 decode: the pointer steps every mux cycle, MC=1 gives 36"}
    }
}

proc lab3_edit {file from to} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set n [regsub -all -line -- $from $t $to t]
    if {$n == 0} { error "case edit: '$from' not found in [file tail $file]" }
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}

proc lab3_case_make {name dir} {
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy $::lab3_ref $dir
    set f [file join $dir prescaler.spice]
    switch -- $name {
        enable_wrong_edge { lab3_edit $f {^(XC[0-7]) MXB0 } {\1 MX } }
        leading_phase {
            # mux2 A1 input of bit k: R(k-1) -> R(k+1)
            for {set k 0} {$k < 8} {incr k} {
                set p [expr {($k + 7) % 8}]; set n [expr {($k + 1) % 8}]
                lab3_edit $f "^(XMR$k R$k) R$p " "\\1 R$n "
            }
        }
        mc_without_enable {
            lab3_edit $f {^XST MCL Q1 Q2B VSS VSS VDD VDD STEP sky130_fd_sc_hd__and3_1$} \
                {XST MCL VSS VSS VDD VDD STEP sky130_fd_sc_hd__buf_2}
        }
        default { error "unknown lab3 case $name" }
    }
}
