# Lab 5 known-bad inputs, generated from the reference at test time.
#   lab5_case_make NAME DIR   writes the case into DIR
#   lab5_cases                list of {name kind fail {rows} pass {rows} why}
# kind grade: DIR is a submission for labs/lab5-handover/grade.tcl
# kind lef:   DIR holds a LEF (made from the Lab 1 leaf) for lab5::lef_check
# leaf_lef: the good LEF of the Lab 1 leaf (for the LEF cases)

set lab5_ref [file normalize [file join [file dirname [info script]] .. .. .. labs lab5-handover reference]]

proc lab5_cases {} {
    return {
        {name mc_one_period_late kind grade fail {handover_sequence} pass {handover_datasheet}
         why "the model samples MC on the falling edge of out but applies it one prescaler period later (a second register): still 32/33 and N = 519 per output period, but the 33-periods sit one period late - the sequence differs from ngspice"}
        {name lef_missing_pin kind lef fail {handover_lef} pass {}
         why "the leaf's LEF with the PIN block of RFN deleted: the read-back pin list misses a layout port"}
        {name lef_missing_pin_graded kind grade fail {handover_lef} pass {handover_sequence}
         why "the reference hand-over set with lef/delaycell.lef handed in, its PIN RFN deleted: the grader's LEF row fails on the leaf"}
        {name ilfd_lef_wrong_direction kind grade fail {handover_lef} pass {handover_sequence}
         why "lef/ilfd.lef handed in as Magic wrote it from the signed-off ILFD layout, but with RFP's DIRECTION turned to OUTPUT: the LEF row fails on the pin direction the symbol gives"}
        {name symbol_pin_swapped kind grade fail {handover_symbol} pass {handover_sequence}
         why "prescaler.sym with MC and RST swapped in order: xschem would netlist the instance with MC on the reset pin"}
    }
}

proc lab5_edit {file from to} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set n [regsub -all -line -- $from $t $to t]
    if {$n == 0} { error "case edit: '$from' not found in [file tail $file]" }
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}

# For kind lef: leaf -> the reference LEF written from the leaf layout;
# returns the path of the case's LEF.
proc lab5_case_make {name dir {leaf_lef ""}} {
    file delete -force $dir
    file mkdir [file dirname $dir]
    switch -- $name {
        mc_one_period_late {
            file copy $::lab5_ref $dir
            set f [file join $dir prescaler_3233.v]
            lab5_edit $f {^(\s*)reg       mcl;.*$} "\\1reg       mcl, mcl_early;  // MC one out period late"
            lab5_edit $f {^(\s*)if \(!q1 && q2\) mcl <= mc;} "\\1if (!q1 \\&\\& q2) begin mcl_early <= mc; mcl <= mcl_early; end"
            lab5_edit $f {mcl <= 1'b0;} "mcl <= 1'b0; mcl_early <= 1'b0;"
        }
        symbol_pin_swapped {
            file copy $::lab5_ref $dir
            set f [file join $dir prescaler.sym]
            set fh [open $f r]; set t [read $fh]; close $fh
            # swap the names of the two pins (their order in the file stays)
            set t [string map {name=MC name=@TMP@ {T {MC}} {T {@TMPT@}}} $t]
            set t [string map {name=RST name=MC {T {RST}} {T {MC}}} $t]
            set t [string map {name=@TMP@ name=RST {T {@TMPT@}} {T {RST}}} $t]
            set fh [open $f w]; puts -nonewline $fh $t; close $fh
        }
        lef_missing_pin_graded {
            file copy $::lab5_ref $dir
            lab5_case_make lef_missing_pin [file join $dir lef] $leaf_lef
            return $dir
        }
        ilfd_lef_wrong_direction {
            # leaf_lef: here the ILFD's LEF written from its signed-off layout
            file copy $::lab5_ref $dir
            file mkdir [file join $dir lef]
            set fh [open $leaf_lef r]; set t [read $fh]; close $fh
            set n [regsub {(\n\s*PIN RFP\n\s*)DIRECTION INPUT ;} $t "\\1DIRECTION OUTPUT ;" t]
            if {$n != 1} { error "case ilfd_lef_wrong_direction: no 'PIN RFP / DIRECTION INPUT' in [file tail $leaf_lef]" }
            set fh [open [file join $dir lef ilfd.lef] w]; puts -nonewline $fh $t; close $fh
            return $dir
        }
        lef_missing_pin {
            file mkdir $dir
            set fh [open $leaf_lef r]; set t [read $fh]; close $fh
            set n [regsub {\n\s*PIN RFN\n.*?\n\s*END RFN\n} $t "\n" t]
            if {$n != 1} { error "case lef_missing_pin: no PIN RFN block in [file tail $leaf_lef]" }
            set out [file join $dir delaycell.lef]
            set fh [open $out w]; puts -nonewline $fh $t; close $fh
            return $out
        }
        default { error "unknown lab5 case $name" }
    }
    return $dir
}
