# Structural gate-level Verilog (one module, sky130_fd_sc_hd instances with
# named pin connections) -> SPICE subcircuit calling the kit's cells.
#
#   lab4::vlog2spice VFILE SPICEOUT ?-power {VPWR VDD VGND VSS VPB VDD VNB VSS}?
#                    ?-include 1|0? ?-ports {pin order}?
#
# Pin order of each cell is read from the kit's sky130_fd_sc_hd.spice
# (.subckt lines).  Cells with no devices there (fill, tap) are dropped:
# the layout extraction has nothing for them either.  -power gives the nets
# of cell power pins that the Verilog does not connect (a yosys netlist);
# a power-aware netlist (openroad write_verilog -include_pwr_gnd) connects
# them itself.  Bus ports s[2:0] become s[0] s[1] s[2] (Magic's names).
# Returns a dict: cells (instance count per cell type), ports, open
# (instance.pin left unconnected in the Verilog, each given a net of its own).
namespace eval lab4 {
    # The interface of divider_counters, in the order every netlist of it is
    # written in and reference/divider.spice instantiates it: the RTL's ports,
    # then the supplies.  The LVS extraction of its routed GDS numbers the
    # layout's ports in this order (a GDS holds none).
    variable counters_pins {clk rst_n s[0] s[1] s[2] mc out VDD VSS}
}

proc lab4::kit_cells_spice {} {
    return [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# cell -> {pins ndevices}
proc lab4::kit_cells {} {
    variable kit
    if {[info exists kit]} { return $kit }
    set fh [open [kit_cells_spice] r]; set t [read $fh]; close $fh
    set kit {}
    set cur ""
    foreach line [split $t \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> c pins]} {
            set cur $c; dict set kit $c [list [string trim $pins] 0]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cur ""
        } elseif {$cur ne "" && [regexp {^[XxMm]} $line]} {
            dict set kit $cur [list [lindex [dict get $kit $cur] 0] [expr {[lindex [dict get $kit $cur] 1] + 1}]]
        }
    }
    return $kit
}

proc lab4::_net {n} {
    set n [string trim $n]
    # escaped identifier: \name  (ends at white space)
    if {[string index $n 0] eq "\\"} { set n [string range $n 1 end] }
    return [string trim $n]
}

proc lab4::vlog2spice {vfile out args} {
    set opt [dict merge [dict create -power {VPWR VDD VGND VSS VPB VDD VNB VSS} -include 1] $args]
    set kit [kit_cells]
    set fh [open $vfile r]; set t [read $fh]; close $fh
    regsub -all {/\*.*?\*/} $t "" t
    regsub -all -line {//.*$} $t "" t
    if {![regexp {module\s+(\S+)\s*\(([^;]*)\)\s*;(.*)endmodule} $t -> top portlist body]} {
        error "vlog2spice: no module in $vfile"
    }
    # port widths
    set width {}
    foreach {- dir rng names} [regexp -all -inline {(input|output|inout)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]*);} $body] {
        foreach p [split $names ,] {
            set p [_net $p]
            if {$p eq ""} continue
            if {$rng ne "" && [regexp {\[\s*(\d+)\s*:\s*(\d+)\s*\]} $rng -> hi lo]} {
                dict set width $p [list $hi $lo]
            } else { dict set width $p {} }
        }
    }
    set ports {}
    foreach p [split $portlist ,] {
        set p [_net $p]
        if {$p eq ""} continue
        if {[dict exists $width $p] && [llength [dict get $width $p]]} {
            lassign [dict get $width $p] hi lo
            for {set i [expr {min($hi,$lo)}]} {$i <= max($hi,$lo)} {incr i} { lappend ports "$p\[$i\]" }
        } else { lappend ports $p }
    }
    # instances: CELL NAME ( .PIN(NET), ... );
    set lines {}
    set count {}
    set open {}
    set re {(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(((?:[^;])*?)\)\s*;}
    foreach {- cell inst conns} [regexp -all -inline $re $body] {
        if {![dict exists $kit $cell]} { error "vlog2spice: cell $cell not in the kit's spice netlist" }
        lassign [dict get $kit $cell] pins ndev
        if {$ndev == 0} continue
        set map {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $conns] {
            dict set map $pin [_net $net]
        }
        set nets {}
        foreach pin $pins {
            if {[dict exists $map $pin] && [dict get $map $pin] ne ""} {
                lappend nets [dict get $map $pin]
            } elseif {[dict exists [dict get $opt -power] $pin]} {
                lappend nets [dict get [dict get $opt -power] $pin]
            } else {
                # pin left open (a CTS dummy load's output): a net of its own
                lappend nets "nc_[string map {[ _ ] _ $ _ . _} [_net $inst]]_$pin"
                lappend open "$inst.$pin"
            }
        }
        set iname [string map {[ _ ] _ $ _ . _} [_net $inst]]
        lappend lines "X$iname [join $nets] $cell"
        dict incr count $cell
    }
    # power nets of a yosys netlist become ports too
    if {[dict get $opt -power] ne ""} {
        foreach n [lsort -unique [dict values [dict get $opt -power]]] {
            if {$n ni $ports} { lappend ports $n }
        }
    }
    # a fixed pin order for benches: the same set of pins, reordered
    if {[dict exists $opt -ports]} {
        set want [dict get $opt -ports]
        if {[lsort $want] ne [lsort $ports]} {
            error "vlog2spice: pins of $top are {$ports}, not {$want}"
        }
        set ports $want
    }
    set fh [open $out w]
    puts $fh "* $top from [file tail $vfile] (lab4::vlog2spice)"
    if {[dict get $opt -include]} { puts $fh ".include [kit_cells_spice]" }
    puts $fh ".subckt $top [join $ports]"
    puts $fh [join $lines \n]
    puts $fh ".ends $top"
    close $fh
    return [dict create cells $count ports $ports top $top open $open]
}
