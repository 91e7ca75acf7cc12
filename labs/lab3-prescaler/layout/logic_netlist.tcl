# logic_netlist.tcl -- the slow logic of a prescaler netlist as structural
# Verilog for the router: every sky130_fd_sc_hd instance of the .subckt
# prescaler, connected by name, power pins left to the router's global connect.
#   lab3::logic_verilog SPICE VOUT   -> dict {cells N ports {...}}
# Ports of prescaler_logic: what the cells share with the analog front end
# (PH0..PH7 in, the restored phases), the block pins (MC RST in, OUT out) and
# MX, SEL0..SEL7 (out: the mux output and selects, so that the top level can
# name the nets the bench probes).
namespace eval lab3 {}

proc lab3::kit_pins {} {
    set f [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set fh [open $f r]; set t [read $fh]; close $fh
    set d {}
    foreach {- c pins} [regexp -all -inline -line {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $t] {
        dict set d $c [string trim $pins]
    }
    return $d
}

proc lab3::logic_verilog {spice vout} {
    set fh [open $spice r]; set t [read $fh]; close $fh
    set i [string first "\n.subckt prescaler " "\n$t"]
    set e [string first "\n.ends" "\n$t" [expr {$i + 1}]]
    if {$i < 0 || $e < 0} { error "no .subckt prescaler ... .ends in $spice" }
    set body [string range $t $i $e]
    set kit [kit_pins]
    set inputs {MC RST}
    set outputs {OUT MX}
    for {set k 0} {$k < 8} {incr k} { lappend inputs PH$k; lappend outputs SEL$k }
    set lines {}; set n 0
    foreach line [split $body \n] {
        if {![regexp {^(X\S+)\s+(.*\S)\s+(sky130_fd_sc_hd__\S+)\s*$} $line -> inst nets cell]} continue
        if {![dict exists $kit $cell]} { error "cell $cell not in the kit" }
        set pins [dict get $kit $cell]
        if {[llength $pins] != [llength $nets]} { error "$inst: [llength $nets] nets for $cell ($pins)" }
        set conn {}
        foreach p $pins net $nets {
            if {$p in {VPWR VGND VPB VNB}} continue
            lappend conn ".$p\($net\)"
        }
        lappend lines "  $cell $inst ([join $conn {, }]);"
        incr n
    }
    set fh [open $vout w]
    puts $fh "// prescaler_logic: sky130_fd_sc_hd cells of [file tail $spice] (generated)"
    puts $fh "module prescaler_logic ([join [concat $inputs $outputs] {, }]);"
    puts $fh "  input [join $inputs {, }];"
    puts $fh "  output [join $outputs {, }];"
    puts $fh [join $lines \n]
    puts $fh "endmodule"
    close $fh
    return [dict create cells $n ports [concat $inputs $outputs]]
}
