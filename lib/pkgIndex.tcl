package ifneeded ivdl 0.1 [list apply {{dir} {
    foreach f {pdk spec open spice rows eda grade plant rcx} { source [file join $dir $f.tcl] }
    package provide ivdl 0.1
}} $dir]
