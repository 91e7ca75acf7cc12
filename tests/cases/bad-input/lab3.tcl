# Lab 3 bad inputs that only its submission can have: a prescaler with an ideal element
# hidden in it, each refused by name before any simulation (ivdl::grade::check_devices;
# issue 32: the reference with one capacitor added passed every row).
#   badinput_lab3_make CASE DIR   edits DIR, a copy of the reference

proc badinput_lab3_make {name dir} {
    set sp [file join $dir prescaler.spice]
    switch -- $name {
        ideal_capacitor {
            # issue 32's case as it was handed in (tests/fixtures/c-lab3-ideal-element)
            file copy -force [file join $::badinput_top tests fixtures c-lab3-ideal-element prescaler.spice] $sp
        }
        ideal_in_own_subckt {
            # a resistor on SEL0, inside a subcircuit of the student's own that the block calls
            badinput_edit $sp {^(\.ends prescaler)} "XSLOW SEL0 VSS sel_load\n\\1\n.subckt sel_load A B\nRSEL A B 50k\n.ends sel_load"
        }
        include_card {
            # the same load from a file of its own, pulled in by .include
            badinput_edit $sp {^(\.ends prescaler)} "XSLOW SEL0 VSS sel_load\n\\1\n.include sel_load.spice"
            set fh [open [file join $dir sel_load.spice] w]
            puts $fh ".subckt sel_load A B\nCSEL A B 50f\n.ends sel_load"
            close $fh
        }
        fake_kit_device {
            # a kit-looking name the kit does not have (the bench could define it)
            badinput_edit $sp {^(\.ends prescaler)} "XCX MX VSS sky130_fd_pr__cap_ideal\n\\1"
        }
        default { error "unknown bad-input case lab3 $name" }
    }
}
