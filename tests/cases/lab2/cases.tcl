# Lab 2 known-bad submissions, generated from the reference at test time.
# Each case: a name, how it is made from a copy of the reference (plus the Lab 1 leaf the
# reference uses), the rows that must FAIL and rows that must still PASS.
#   lab2_case_make NAME DIR   writes the submission for case NAME into DIR
#   lab2_cases                list of {name fins GHZ fail {rows} pass {rows} why}
#                             (fins: the tt lock point, one the reference holds)
# Layout faults (ring tap opened, ...) are added by the layout side in the same form.

set lab2_ref [file normalize [file join [file dirname [info script]] .. .. .. labs lab2-ilfd reference]]
set lab2_leaf [file normalize [file join [file dirname [info script]] .. .. .. labs lab1-delaycell reference]]

proc lab2_cases {} {
    return {
        {name inj_tail_quarter fins 2.2 fail {ilfd_lock_range} pass {ilfd_lvs}
         why "injection tails MB1/MB2 at a quarter of their width (schematic and layout agree): the RC-extracted array no longer locks at 2.2 GHz, where the reference does"}
    }
}

proc lab2_copy_ref {dir} {
    file delete -force $dir
    file copy $::lab2_ref $dir
}
proc lab2_edit {file from to} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set n [regsub -all -line -- $from $t $to t]
    if {$n == 0} { error "case edit: '$from' not found in [file tail $file]" }
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}
# the submission carries its own leaf (schematic, sizes, layout script) from Lab 1
proc lab2_own_leaf {dir} {
    foreach f {delaycell.spice sizes.tcl layout_delaycell.tcl} {
        if {![file exists [file join $dir $f]]} { file copy [file join $::lab2_leaf $f] [file join $dir $f] }
    }
}

proc lab2_case_make {name dir} {
    lab2_copy_ref $dir
    switch -- $name {
        inj_tail_quarter {
            lab2_own_leaf $dir
            set f [file join $dir sizes.tcl]
            set fh [open $f r]; set t [read $fh]; close $fh
            regexp -line {^\s*MB1\s+\{w\s+([0-9.]+)} $t -> w
            set q [format %.2f [expr {$w / 4.0}]]
            lab2_edit $f {^(\s*MB[12]\s+\{w\s+)[0-9.]+} "\\1$q"
            lab2_edit [file join $dir delaycell.spice] {^(XMB[12] .* W=)[0-9.]+} "\\1[expr {$q + 0}]"
        }
        default { error "unknown lab2 case $name" }
    }
}
