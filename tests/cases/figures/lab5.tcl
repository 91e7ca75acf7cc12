# Lab 5 figure cross-checks (issue 35): handover_sequence.  The grader's figures
# behind that verdict: the input cycles per prescaler period and per output period
# on both sides (Verilog: benches/tb_sequence.v, ngspice: benches/divider_seq.spice,
# both counted by lab5::counts), shown in the row's note ("33 prescaler periods,
# output {519 519}") and in build/lab5/sequence_CORNER.txt with the ngspice run's
# supply current (IDD, the datasheet's sequence table).
#
# Known answers (fig::kat): lab5::counts on made-up edge positions; the lab's
# divider_seq.spice deck on a made-up prescaler and counters (PWL sources placed by
# hand); tb_sequence.v through lab5::verilog_edges on a made-up divider model.
# Independent (fig::indep): own Tcl edge code on the saved ngspice waveforms of the
# reference's run (wave.dat), and an own Verilog bench of the reference model.
set lab5fig_dir [file normalize [file join $here .. labs lab5-handover]]
namespace eval lab5fig {}
source [file join $lab5fig_dir handover.tcl]

proc lab5fig::spit {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

# ---------------------------------------------------------------- lab5::counts
# Edge positions in input cycles: fck every 32 with one 33 (the 6th period), out
# every 16 fck periods; the last out edge is followed by one more fck edge (beyond
# the half-cycle slack: not counted).  The same with the 33 at the 2nd period from
# the end, and the output periods 519 then 513 / 513 then 519.
fig::kat "lab5 counts: one 33 among 32s at a known place, output periods unequal in both orders, fck after the last out edge left out" {
    foreach {mods want} [list \
        [concat [lrepeat 5 32] 33 [lrepeat 10 32] [lrepeat 7 33] [lrepeat 9 32]] {513 519} \
        [concat [lrepeat 7 33] [lrepeat 9 32] [lrepeat 14 32] 33 32] {519 513}] {
        # ngspice-like positions: a fixed 0.3-cycle offset and +-0.1 jitter
        set f [list 40.3]
        set i 0
        foreach m $mods { lappend f [expr {[lindex $f end] + $m + (($i % 3) - 1) * 0.1}]; incr i }
        set o [list [expr {[lindex $f 0] + 0.8}] [expr {[lindex $f 16] + 0.8}] [expr {[lindex $f 32] + 0.8}]]
        lappend f [expr {[lindex $f end] + 32}]
        set c [lab5::counts $f $o]
        if {[dict get $c output] ne $want} { error "output {[dict get $c output]}, want {$want}" }
        if {[dict get $c prescaler] ne $mods} { error "prescaler {[dict get $c prescaler]}, want {$mods}" }
    }
    # a half cycle off whole is kept as it is, not rounded to a count
    set c [lab5::counts {0 32 64.5 96.5} {0 96.5} 0]
    expr {[dict get $c prescaler] eq {32 32.50 32} && [dict get $c output] eq {96.50}}
}

# ---------------------------------------------------------------- divider_seq.spice
# Made-up prescaler (fck) and counters (mc, out) for the lab's deck: fck rises at
# r(k) (moduli MODS, Tin = 0.5 ns), high for 7 or 9 ns alternately (its falls are
# not a period apart); out rises 0.4 ns after r(1), r(17), r(33), high for 3, 5, 2 ns;
# a 2.2 kohm load on the prescaler's supply: IDD = 1.8 V / 2.2 kohm = 0.8182 mA.
# Expected: the fck and out rising edges as placed (+ half the 60 ps ramp), the
# prescaler counts MODS (the fck edge after the last out edge left out), the output
# counts {519 513}.
set lab5fig::seq_mods [concat 32 [lrepeat 7 33] [lrepeat 9 32] [lrepeat 5 32] 33 [lrepeat 10 32] 32]
proc lab5fig::pwl {steps rise fall} {
    set pts {0 0}; set lv 0
    foreach s $steps {
        lassign $s t l
        if {$l == $lv} continue
        lappend pts [format %.6gn $t] [expr {$lv * 1.8}] [format %.6gn [expr {$t + ($l ? $rise : $fall)}]] [expr {$l * 1.8}]
        set lv $l
    }
    return "pwl([join $pts])"
}
proc lab5fig::seq_deck {} {
    set r [list 10.0]
    foreach m $::lab5fig::seq_mods { lappend r [expr {[lindex $r end] + $m * 0.5}] }
    set fck {}; set i 0
    foreach rk $r { lappend fck [list $rk 1] [list [expr {$rk + ($i % 2 ? 9.0 : 7.0)}] 0]; incr i }
    set out {}
    foreach k {1 17 33} h {3 5 2} { lappend out [list [expr {[lindex $r $k] + 0.4}] 1] [list [expr {[lindex $r $k] + 0.4 + $h}] 0] }
    set d [ivdl::build figures lab5_seq_dut]
    set pre [spit [file join $d prescaler.spice] [join [list \
        "* made-up prescaler: fck placed by hand (test fixture)" \
        ".subckt prescaler VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT" \
        "VOUT OUT VSS [pwl $fck 0.06 0.3]" "RLOAD VDD VSS 2.2k" \
        "RMX mx VSS 1k" {*}[lmap k {0 1 2 3 4 5 6 7} { string cat "RS$k sel$k VSS 1k" }] ".ends"] \n]\n]
    set cnt [spit [file join $d counters.spice] [join [list \
        "* made-up counters: out placed by hand (test fixture)" \
        ".subckt divider_counters clk rst_n s\[0\] s\[1\] s\[2\] mc out VDD VSS" \
        "VO out VSS [pwl $out 0.06 0.3]" "VMC mc VSS 0" "RC clk VSS 100k" ".ends"] \n]\n]
    set text [ivdl::spice::deck [file join $::lab5fig_dir benches divider_seq.spice] [dict create \
        corner tt vdd 1.8 temp 27 stdcells [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        prescaler $pre counters $cnt fin 2.0 trel 1.6n s0 1.8 s1 1.8 s2 1.8 \
        tstop [format %.4g [expr {([lindex $r end] + 4) * 1e-9}]] tstep [format %.4g [expr {0.5e-9 / 3}]] \
        vcm 1.45 vsw 0.35 rsrc 1000 trf 1 wave wave.dat]]
    return [list $text $r]
}
fig::kat "lab5 divider_seq.spice on a made-up prescaler and counters: fck / out rising edges, counts with a 33 at a known place, IDD" {
    lassign [lab5fig::seq_deck] text r
    set m [fig::run lab5_seq_kat $text {tin fck_edges out_edges idd}]
    set tin [dict get $m tin]
    fig::near "tin" $tin 0.5e-9 1e-9
    # crossings at half the 60 ps ramp; the deck's measure interpolates its samples
    # (max step Tin/3): within 20 ps; a falling edge is 7 or 9 ns away, a period 16 ns
    set fe [dict get $m fck_edges]; set oe [dict get $m out_edges]
    if {[llength $fe] != [llength $r]} { error "[llength $fe] fck edges, placed [llength $r]" }
    foreach t $fe rk $r { fig::near "fck edge" [expr {$t * 1e9}] [expr {$rk + 0.03}] 0 0.02 }
    if {[llength $oe] != 3} { error "[llength $oe] out edges, placed 3" }
    foreach t $oe k {1 17 33} { fig::near "out edge" [expr {$t * 1e9}] [expr {[lindex $r $k] + 0.43}] 0 0.02 }
    set c [lab5::counts [lmap t $fe { expr {$t / $tin} }] [lmap t $oe { expr {$t / $tin} }]]
    if {[dict get $c output] ne {519 513}} { error "output {[dict get $c output]}, want {519 513}" }
    if {[dict get $c prescaler] ne [lrange $::lab5fig::seq_mods 0 end-1]} { error "prescaler {[dict get $c prescaler]}" }
    # the load's current (1.8 V / 2.2 kohm) as the deck reports it, mA
    fig::near "idd (mA)" [dict get $m idd] [expr {1.8 / 2.2}] 0.005
}

# ---------------------------------------------------------------- tb_sequence.v
# A made-up divider model: fck periods of 32 input cycles, 33 at period 3+S and at
# 21 and 25 (output periods 513 and 514), fck high 12-16 cycles (unequal); out rises
# one cycle after the fck edge that starts periods 1, 17, 33 and falls 4, 5, 6 cycles
# after it (its falls are not a period apart).
set lab5fig::tb_dut {
`timescale 1ns/1ps
module divider (input wire fin, input wire rst, input wire [2:0] s,
                output reg fck, output wire mc, output reg out);
    integer c, p;
    assign mc = 1'b0;
    function integer len(input integer k);
        len = (k == 3 + s || k == 21 || k == 25) ? 33 : 32;
    endfunction
    always @(posedge fin or posedge rst)
        if (rst) begin c = 0; p = 0; fck <= 1'b0; out <= 1'b0; end
        else begin
            c = c + 1;
            if (c == len(p)) begin c = 0; p = p + 1; fck <= 1'b1; end
            else begin
                if (c == 12 + p % 5) fck <= 1'b0;
                if (c == 1 && p % 16 == 1) out <= 1'b1;
                if (c == 4 + p / 16) out <= 1'b0;
            end
        end
endmodule
}
fig::kat "lab5 tb_sequence.v + verilog_edges on a made-up divider: counts with the 33 at a known place (S=1, S=6), output periods 513 and 514" {
    set d [ivdl::build figures lab5_tb_dut]
    set f [lab5fig::spit [file join $d divider.v] $::lab5fig::tb_dut]
    foreach s {1 6} {
        set e [lab5::verilog_edges [list $f] $s [file join $d s$s]]
        set c [lab5::counts [dict get $e fck] [dict get $e out] 0]
        set want [lrepeat 32 32]
        foreach k [list [expr {3 + $s}] 21 25] { lset want [expr {$k - 1}] 33 }
        if {[dict get $c prescaler] ne $want} { error "S=$s: prescaler {[dict get $c prescaler]}, want {$want}" }
        if {[dict get $c output] ne {513 514}} { error "S=$s: output {[dict get $c output]}, want {513 514}" }
    }
    expr 1
}

# ---------------------------------------------------------------- independent
# The reference's sequence file (written by its graded run with -save) -> dict
# "N side" -> {prescaler LIST output LIST}
proc lab5fig::sequence_file {corner} {
    set f [file join [ivdl::build lab5] sequence_$corner.txt]
    if {![file isfile $f]} { error "no $f: test_lab5's reference grade has not run in this build" }
    set fh [open $f r]; set t [read $fh]; close $fh
    set d {}
    foreach {- n side p o} [regexp -all -inline -line {^N=(\d+) (verilog|ngspice) prescaler \{([^\}]*)\} output \{([^\}]*)\}$} $t] {
        dict set d "$n $side" [dict create prescaler $p output $o]
    }
    return $d
}
# Own count from edge times (ns) and Tin (ns): output periods between out rising
# edges; prescaler periods between fck rising edges from the first one up to the
# one that launches the last out edge (the last fck rise at or before it).
proc lab5fig::own_counts {fr orr tin} {
    set last [lindex $orr end]
    set f [lmap x $fr { expr {$x <= $last ? $x : [continue]} }]
    set pc [lmap a [lrange $f 0 end-1] b [lrange $f 1 end] { expr {($b - $a) / $tin} }]
    set oc [lmap a [lrange $orr 0 end-1] b [lrange $orr 1 end] { expr {($b - $a) / $tin} }]
    return [list $pc $oc]
}
# whole counts within 0.3 cycles (ngspice edges at a Tin/3 step), else the number
proc lab5fig::whole {l} { lmap x $l { expr {abs($x - round($x)) < 0.3 ? round($x) : [format %.2f $x]} } }

fig::indep "lab5 sequence: the ngspice counts (N=512, 519, tt) from the saved waveforms, own edge code" {
    set seq [lab5fig::sequence_file tt_1.8V_27C]
    foreach n {512 519} {
        set dir [file join [ivdl::build lab5 seq tt_1.8V_27C_d3 runs] s[expr {$n - 512}]]
        set fh [open [file join $dir deck.spice] r]; set deck [read $fh]; close $fh
        if {![regexp -line {^\.param vdd=(\S+) fin=(\S+)} $deck -> vdd fin]} { error "no vdd, fin in $dir/deck.spice" }
        set tin [expr {1.0 / $fin}]
        set w [fig::wave [file join $dir wave.dat] {fck mx mc s0 s1 s2 s3 s4 s5 s6 s7 out}]
        # rising edges after the reset release (the deck's 1.6 ns)
        set fr [lmap c [fig::crossings [dict get $w t] [dict get $w fck] [expr {$vdd / 2}] 1.6e-9] { expr {[lindex $c 1] eq "rise" ? [lindex $c 0] * 1e9 : [continue]} }]
        set orr [lmap c [fig::crossings [dict get $w t] [dict get $w out] [expr {$vdd / 2}] 1.6e-9] { expr {[lindex $c 1] eq "rise" ? [lindex $c 0] * 1e9 : [continue]} }]
        lassign [lab5fig::own_counts $fr $orr $tin] pc oc
        set pc [lab5fig::whole $pc]; set oc [lab5fig::whole $oc]
        puts "      N=$n: own count prescaler {$pc} output {$oc}"
        set g [dict get $seq "$n ngspice"]
        # whole counts: equal, or a cycle apart
        if {[dict get $g prescaler] ne $pc} { error "N=$n ngspice prescaler {[dict get $g prescaler]}, own {$pc}" }
        if {[dict get $g output] ne $oc} { error "N=$n ngspice output {[dict get $g output]}, own {$oc}" }
        set row [fig::row lab5 handover_sequence "N=$n tt_1.8V_27C*"]
        if {![regexp {^(\d+) prescaler periods, output \{([^\}]*)\}$} [dict get $row note] -> np o] || $np != [llength $pc] || $o ne $oc} {
            error "N=$n row note '[dict get $row note]', own count [llength $pc] prescaler periods, output {$oc}"
        }
        if {$oc ne [list $n $n]} { error "N=$n: own count of the output periods {$oc}" }
    }
    expr 1
}

# The Verilog side: an own bench of the reference model (prescaler_3233.v, divider.v,
# the Lab 4 counters) printing the time of every fck and out rising edge after the
# reset; counted here in input cycles (0.5 ns).
set lab5fig::own_tb {
`timescale 1ns/1ps
module lab5fig_tb;
    reg fin = 0;
    always #0.25 fin = ~fin;
    reg rst = 0;   // raised at 0.1 ns: an initial 1 is no edge for the async reset
    reg [2:0] s;
    wire fck, mc, out;
    integer nout = 0, sv;
    divider dut (.fin(fin), .rst(rst), .s(s), .fck(fck), .mc(mc), .out(out));
    always @(posedge fck) if (!rst) $display("F %0.4f", $realtime);
    always @(posedge out) if (!rst) begin
        $display("O %0.4f", $realtime);
        nout = nout + 1;
        if (nout == 3) $finish;
    end
    initial begin
        if (!$value$plusargs("S=%d", sv)) $finish;
        s = sv;
        #0.1 rst = 1;
        #3.0 rst = 0;
        #2000 $finish;
    end
endmodule
}
fig::indep "lab5 sequence: the Verilog counts (N=512, 519) against an own bench of the reference model" {
    set seq [lab5fig::sequence_file tt_1.8V_27C]
    set d [ivdl::build figures lab5_own_tb]
    set tb [lab5fig::spit [file join $d tb.v] $::lab5fig::own_tb]
    set ref [file join $::lab5fig_dir reference]
    exec iverilog -g2012 -o [file join $d sim.vvp] [file join $ref prescaler_3233.v] [file join $ref divider.v] \
        [file join $::lab5fig_dir .. lab4-divider reference counters.v] $tb
    foreach n {512 519} {
        set out [exec vvp -n [file join $d sim.vvp] +S=[expr {$n - 512}]]
        set fr [lmap {- t} [regexp -all -inline -line {^F ([0-9.]+)$} $out] { set t }]
        set orr [lmap {- t} [regexp -all -inline -line {^O ([0-9.]+)$} $out] { set t }]
        lassign [lab5fig::own_counts $fr $orr 0.5] pc oc
        set pc [lab5fig::whole $pc]; set oc [lab5fig::whole $oc]
        puts "      N=$n: own bench prescaler {$pc} output {$oc}"
        set g [dict get $seq "$n verilog"]
        if {[dict get $g prescaler] ne $pc} { error "N=$n verilog prescaler {[dict get $g prescaler]}, own {$pc}" }
        if {[dict get $g output] ne $oc} { error "N=$n verilog output {[dict get $g output]}, own {$oc}" }
    }
    # the verdict: both sides count alike (the rows say match)
    foreach n {512 519} {
        set row [fig::row lab5 handover_sequence "N=$n tt_1.8V_27C*"]
        set v [expr {[dict get $seq "$n verilog"] eq [dict get $seq "$n ngspice"] ? "match" : "mismatch"}]
        if {[dict get $row measured] ne $v} { error "N=$n: handover_sequence [dict get $row measured], the counts say $v" }
    }
    expr 1
}
