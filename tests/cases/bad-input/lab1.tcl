# Bad inputs a careless student hands to the Lab 1 grader, made from the
# reference at test time.  Each: name, how it is made, and a pattern the
# grader's reason must contain (one line a student can act on).
#   badinput_lab1_make NAME DIR

proc badinput_lab1_cases {} {
    return {
        {name empty_folder        reason {missing file delaycell.spice}}
        {name no_such_folder      reason {does not exist}}
        {name missing_sizes       reason {missing file sizes.tcl}}
        {name spice_syntax_error  reason {ngspice: }}
        {name wrong_pin_order     reason {pins are .* expected}}
        {name magic_script_error  reason {layout script wrote no delaycell.mag}}
        {name sizes_not_tcl       reason {sizes file does not load}}
        {name non_ascii_netlist   reason {non-ASCII}}
    }
}

proc badinput_lab1_make {name dir} {
    file delete -force $dir
    switch -- $name {
        empty_folder   { file mkdir $dir; return }
        no_such_folder { return }
    }
    file copy $::lab1_ref $dir
    set sp [file join $dir delaycell.spice]
    switch -- $name {
        missing_sizes      { file delete [file join $dir sizes.tcl] }
        spice_syntax_error {
            # a device line cut short: too few nodes for a MOSFET subckt
            lab1_edit $sp {^XM5 OUTN OUTN VDD VDD } {XM5 OUTN OUTN }
        }
        wrong_pin_order    { lab1_edit $sp {^\.subckt delaycell VDD VSS INP INN} {.subckt delaycell VDD VSS INN INP} }
        magic_script_error {
            # halfway through the script: a command that does not exist
            lab1_edit [file join $dir layout_delaycell.tcl] {^# -+ rows} "paint_everything_now\n&"
        }
        sizes_not_tcl      { lab1_edit [file join $dir sizes.tcl] {^set sizes \{} "set sizes \{\{" }
        non_ascii_netlist  { lab1_edit $sp {^\* pair 1: M1/M2} "* pair 1: M1/M2 \u2014 Eingangspaar f\u00fcr Stufe 1" }
        default { error "unknown bad-input case $name" }
    }
}
