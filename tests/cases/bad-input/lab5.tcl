# Lab 5 bad inputs (the hand-over set: Verilog models, xschem symbols,
# optional LEF views): made from the reference.
#   badinput_lab5_make CASE DIR   edits DIR, a copy of the reference

proc badinput_lab5_make {name dir} {
    set f [file join $dir prescaler_3233.v]
    switch -- $name {
        verilog_syntax_error {
            # "end" of the always block dropped
            badinput_edit $f {^endmodule} "    always @(posedge fin) begin\nendmodule"
        }
        wrong_port_names {
            # the modulus-control port renamed everywhere in the model
            set fh [open $f r]; set t [read $fh]; close $fh
            regsub -all {\mmc\M} $t modc t
            set fh [open $f w]; puts -nonewline $fh $t; close $fh
        }
        non_ascii_names {
            set fh [open $f r]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
            if {![regsub -all {\mmcl\M} $t "mc_gr\u00fc\u00df" t]} { error "lab5 non_ascii_names: no mcl in the model" }
            set fh [open $f w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $t; close $fh
        }
        runs_forever {
            badinput_edit $f {^endmodule} "    reg spin = 1'b0;\n    always @(spin) spin <= ~spin;\n    always @(posedge fin) spin <= 1'b1;\nendmodule"
        }
        symbol_not_xschem {
            # a netlist saved under the symbol's name
            set fh [open [file join $dir prescaler.sym] w]
            puts $fh ".subckt prescaler VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT\n.ends"
            close $fh
        }
        lef_not_lef {
            file mkdir [file join $dir lef]
            set fh [open [file join $dir lef prescaler.lef] w]
            puts $fh "VERSION 5.7 ;\nMACRO prescaler_old\n  SIZE 1 BY 1 ;\nEND prescaler_old\nEND LIBRARY"
            close $fh
        }
        lef_unknown_cell {
            file mkdir [file join $dir lef]
            set fh [open [file join $dir lef prescaler_v2.lef] w]
            puts $fh "VERSION 5.7 ;\nEND LIBRARY"
            close $fh
        }
        default { error "unknown bad-input case lab5 $name" }
    }
}
