# Lab 4 bad inputs (the submission is counters.v): made from the reference.
#   badinput_lab4_make CASE DIR   edits DIR, a copy of the reference

proc badinput_lab4_make {name dir} {
    set f [file join $dir counters.v]
    switch -- $name {
        verilog_syntax_error {
            # a semicolon dropped
            badinput_edit $f {^(\s*pcnt <= 1);} {\1}
        }
        wrong_port_names {
            # the reset port typed without its underscore (and used so)
            badinput_edit $f {\mrst_n\M} rstn
            set fh [open $f r]; set t [read $fh]; close $fh
            regsub -all {\mrst_n\M} $t rstn t
            set fh [open $f w]; puts -nonewline $fh $t; close $fh
        }
        wrong_module_name {
            badinput_edit $f {^module divider_counters\M} "module counters"
        }
        non_ascii_names {
            # an identifier with an umlaut (a comment with one is fine)
            set fh [open $f r]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
            regsub -all {\mload\M} $t "l\u00e4dt" t
            set fh [open $f w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $t; close $fh
        }
        runs_forever {
            # a register that re-triggers itself with no delay: once clk
            # ticks, simulation time never advances
            badinput_edit $f {^endmodule} "    reg spin = 1'b0;\n    always @(spin) spin <= ~spin;\n    always @(posedge clk) spin <= 1'b1;\nendmodule"
        }
        default { error "unknown bad-input case lab4 $name" }
    }
}
