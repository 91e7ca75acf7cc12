# handover.tcl -- what the Lab 5 grader, the datasheet generator and the
# tests share: the blocks handed over (where their layouts are built), the
# count sequence of the Verilog model and of ngspice, symbol pin lists, and
# the LEF views (Magic `lef write`, read back with `lef read`).
#   source labs/lab5-handover/handover.tcl     (after `package require ivdl`)
namespace eval lab5 {
    variable here [file dirname [file normalize [info script]]]
}
source [file join [file dirname [file normalize [info script]]] .. lab4-divider vlog2spice.tcl]

# ------------------------------------------------------------------ blocks
# The blocks of the hand-over.  For each:
#   lab        the lab that draws and signs it off
#   schematic  the netlist with its .subckt (pin order of the symbol), or ""
#   symbol     the xschem symbol shipped (in the submission folder), or ""
#   layouts    candidate layouts, repo-relative, the first that exists is used:
#              a .mag (its folder holds the subcells) or a GDS; where each
#              lab's grader / flow leaves its signed-off layout
#   made_by    the command that builds the layout (printed when it is missing)
# A block whose layout does not exist yet gets FAIL rows "not yet available".
proc lab5::blocks {} {
    return {
        delaycell {
            lab lab1 cell delaycell
            schematic labs/lab1-delaycell/reference/delaycell.spice symbol ""
            layouts {build/grade/lab1/reference/magic/layout/delaycell.mag
                     build/cases/lab1/work/reference/magic/layout/delaycell.mag}
            made_by "Lab 1 grader"
        }
        divider_counters {
            lab lab4 cell divider_counters
            schematic "" symbol ""
            layouts {build/grade/lab4/reference/flow/pnr/orfs/results/sky130hd/lab4_counters/base/6_final.gds
                     build/lab4/pnr/orfs/results/sky130hd/lab4_counters/base/6_final.gds
                     build/cases/lab4/work/reference/flow/pnr/orfs/results/sky130hd/lab4_counters/base/6_final.gds
                     build/test/lab4/reference/pnr/orfs/results/sky130hd/lab4_counters/base/6_final.gds}
            made_by "Lab 4 grader / counters_flow.tcl pnr"
        }
        ilfd {
            lab lab2 cell ilfd
            schematic labs/lab2-ilfd/reference/ilfd.spice symbol ilfd.sym
            layouts {build/lab2/signoff/magic/layout/ilfd.mag
                     build/cases/lab2layout/reference/magic/layout/ilfd.mag}
            made_by "Lab 2 layout/flow.tcl signoff"
        }
        prescaler {
            lab lab3 cell prescaler
            schematic labs/lab3-prescaler/reference/prescaler.spice symbol prescaler.sym
            layouts {build/lab3/layout/magic/layout/prescaler.mag
                     build/cases/lab3/layout/ref/magic/layout/prescaler.mag}
            made_by "Lab 3 layout_flow.tcl"
        }
        divider {
            lab lab4 cell divider
            schematic labs/lab4-divider/reference/divider.spice symbol divider.sym
            layouts {build/lab4/divider/magic/layout/divider.mag
                     build/grade/lab4/reference/divider/magic/layout/divider.mag}
            made_by "a whole-divider layout (none planned yet)"
        }
    }
}

# The first existing layout of a block (absolute), or "".
proc lab5::layout_of {b} {
    foreach rel [dict get [blocks] $b layouts] {
        set f [file join [ivdl::top] $rel]
        if {[file isfile $f]} { return $f }
    }
    return ""
}

# "not yet available" reason for a block without layout.
proc lab5::missing_layout {b} {
    set d [dict get [blocks] $b]
    return "layout of $b not yet available: no [join [dict get $d layouts] " or "] (made by [dict get $d made_by])"
}

# ---------------------------------------------------------------- netlists
# Pins of .subckt CELL in FILE (in order), or error.
proc lab5::subckt_pins {file cell} {
    set fh [open $file r]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t " " t
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            return [lmap w $rest { if {[string first = $w] >= 0} continue; set w }]
        }
    }
    error "[file tail $file] has no .subckt $cell"
}

# ------------------------------------------------------------------ symbols
# Pins of an xschem symbol in file order (the order xschem netlists them):
# list of {name dir}.
proc lab5::sym_pins {file} {
    set fh [open $file r]; set t [read $fh]; close $fh
    if {![regexp {K \{[^\}]*type=subcircuit} $t]} { error "[file tail $file] is not a subcircuit symbol (no K {type=subcircuit})" }
    set pins {}
    foreach {- attrs} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{([^\}]*)\}} $t] {
        if {![regexp {(?:^|\s)name=(\S+)} $attrs -> n]} { error "[file tail $file]: a pin box without name=" }
        set dir inout
        regexp {(?:^|\s)dir=(\S+)} $attrs -> dir
        lappend pins [list $n $dir]
    }
    if {![llength $pins]} { error "[file tail $file] has no pins" }
    return $pins
}

# Write a symbol: pins = list of {name dir side} (side l r t b), in the order
# the .subckt lists them.  Used by make_symbols.tcl.
proc lab5::write_sym {file cell pins} {
    set per {l 0 r 0 t 0 b 0}
    foreach p $pins { dict incr per [lindex $p 2] }
    set n [expr {max([dict get $per l], [dict get $per r], 2)}]
    set h [expr {20 * $n + 20}]
    set w [expr {max(120, 40 * max([dict get $per t], [dict get $per b]) + 40)}]
    set x0 [expr {-$w / 2}]; set x1 [expr {$w / 2}]
    set y0 [expr {-$h / 2}]; set y1 [expr {$h / 2}]
    set s "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\n"
    append s "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append s "B 4 $x0 $y0 $x1 $y1 {}\n"
    append s "T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}\n"
    append s "T {@name} 0 [expr {$y0 - 30}] 0 0 0.25 0.25 {hcenter=true}\n"
    set k {l 0 r 0 t 0 b 0}
    foreach p $pins {
        lassign $p name dir side
        set i [dict get $k $side]; dict incr k $side
        switch -- $side {
            l { set x [expr {$x0 - 20}]; set y [expr {$y0 + 20 + 20 * $i}]; set lx $x0; set ly $y
                set tx [expr {$x0 + 5}]; set ty [expr {$y - 8}]; set tf 0 }
            r { set x [expr {$x1 + 20}]; set y [expr {$y0 + 20 + 20 * $i}]; set lx $x1; set ly $y
                set tx [expr {$x1 - 5}]; set ty [expr {$y - 8}]; set tf 1 }
            t { set x [expr {$x0 + 40 + 40 * $i}]; set y [expr {$y0 - 20}]; set lx $x; set ly $y0
                set tx [expr {$x + 3}]; set ty [expr {$y0 + 5}]; set tf 0 }
            b { set x [expr {$x0 + 40 + 40 * $i}]; set y [expr {$y1 + 20}]; set lx $x; set ly $y1
                set tx [expr {$x + 3}]; set ty [expr {$y1 - 20}]; set tf 0 }
        }
        append s "L 7 $x $y $lx $ly {}\n"
        append s "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$dir}\n"
        append s "T {$name} $tx $ty 0 $tf 0.2 0.2 {}\n"
    }
    set fh [open $file w]; puts -nonewline $fh $s; close $fh
}

# xschem (headless) netlists a one-instance schematic of the symbol with a
# net label named after each pin: returns the nets of the instance line in
# the order xschem wrote them (must equal the .subckt's pins), or error.
proc lab5::xschem_instance_pins {symfile dir} {
    file delete -force $dir
    file mkdir $dir
    set sym [file normalize $symfile]
    file copy $sym [file join $dir [file tail $sym]]
    set name [file rootname [file tail $sym]]
    set pins [sym_pins $sym]
    set sch "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append sch "C {[file tail $sym]} 0 0 0 0 {name=x1}\n"
    # a net label on every pin (at the pin box's centre): net name = pin
    # name, so the instance line shows the order xschem netlists the pins in
    set fh [open $sym r]; set st [read $fh]; close $fh
    set i 0
    foreach {- x0 y0 x1 y1 attrs} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $st] {
        regexp {(?:^|\s)name=(\S+)} $attrs -> n
        set x [expr {($x0 + $x1) / 2.0}]; set y [expr {($y0 + $y1) / 2.0}]
        append sch "C {lab_pin.sym} $x $y 0 0 {name=l[incr i] sig_type=std_logic lab=$n}\n"
    }
    set fh [open [file join $dir top.sch] w]; puts -nonewline $fh $sch; close $fh
    set cwd [pwd]; cd $dir
    set rc [catch {exec timeout 60 xschem -n -s -q -x --rcfile [ivdl::pdk libs.tech xschem xschemrc] \
                       --tcl "set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :[file normalize $dir]" \
                       -o [file normalize $dir] -N top.spice top.sch < /dev/null >& xschem.log} msg]
    cd $cwd
    set out [file join $dir top.spice]
    if {![file exists $out]} { error "xschem wrote no netlist ($msg)" }
    set fh [open $out r]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t " " t
    foreach line [split $t \n] {
        if {[regexp -nocase {^x1\s+(.*)$} $line -> rest]} {
            set w [lmap x $rest { if {[string first = $x] >= 0} continue; set x }]
            if {[lindex $w end] ne $name} { error "xschem instance line does not call $name: $line" }
            return [lrange $w 0 end-1]
        }
    }
    error "xschem netlist has no x1 instance"
}

# ------------------------------------------------------------------ LEF
# Run lef_magic.tcl.  Returns dict ports {names in index order} uses {name use}
# bbox {w h} lef PATH (write) / error.
proc lab5::magic_view {mode cell dir args} {
    variable here
    set env [dict create IVDL_MODE $mode IVDL_CELL $cell IVDL_OUTDIR [file normalize $dir]]
    foreach {k v} $args { dict set env $k [file normalize $v] }
    file delete -force $dir
    file mkdir $dir
    lassign [ivdl::eda::magic $dir [file join $here lef_magic.tcl] $env] code text
    if {![regexp {VIEW_DONE} $text]} {
        set e ""; regexp -line {^Error[^\n]*} $text e
        error "Magic ($mode) did not finish: $e (see [file join $dir magic.log])"
    }
    set ports {}; set uses {}
    foreach {- i n u} [regexp -all -inline -line {^VIEW_PORT (\d+) (\S+) (\S+)} $text] {
        lappend ports $n; dict set uses $n $u
    }
    if {![regexp -line {^VIEW_BBOX (\S+) (\S+)} $text -> w h]} { error "Magic ($mode) printed no bounding box" }
    set r [dict create ports $ports uses $uses bbox [list $w $h]]
    if {$mode eq "write"} {
        set lef [file join $dir $cell.lef]
        if {![file exists $lef]} { error "Magic wrote no $cell.lef" }
        dict set r lef $lef
    }
    return $r
}

# magic_view write, reused while the layout is unchanged (same path, size
# and modification time): the view is a function of the layout alone, so
# grading a second submission does not re-read a P&R GDS.  Returns the
# same dict as magic_view (the LEF in dir).
proc lab5::layout_view {cell layout dir} {
    set key [list $layout [file size $layout] [file mtime $layout] [_slurp [file join $::lab5::here lef_magic.tcl]]]
    set cdir [ivdl::build lab5 views $cell]
    set cf [file join $cdir view.tcl]
    if {[file exists $cf]} {
        set c [_slurp $cf]
        if {[dict get $c key] eq $key && [file exists [dict get $c view lef]]} {
            file delete -force $dir; file mkdir $dir
            set v [dict get $c view]
            file copy -force [dict get $v lef] [file join $dir $cell.lef]
            dict set v lef [file join $dir $cell.lef]
            dict set v cached 1
            return $v
        }
    }
    set v [magic_view write $cell $dir IVDL_LAYOUT $layout]
    file copy -force [dict get $v lef] [file join $cdir $cell.lef]
    set keep $v; dict set keep lef [file join $cdir $cell.lef]
    set fh [open $cf w]; puts -nonewline $fh [dict create key $key view $keep]; close $fh
    dict set v cached 0
    return $v
}

# The LEF text itself: MACRO, SIZE and PIN names (Tcl parse, independent of Magic).
proc lab5::lef_parse {file cell} {
    set fh [open $file r]; set t [read $fh]; close $fh
    # plain string search: a non-greedy regexp over a P&R LEF took seconds
    set i [string first "MACRO $cell\n" $t]
    set j [string first "END $cell\n" $t]
    if {$i < 0 || $j < $i} { error "[file tail $file] has no MACRO $cell ... END $cell" }
    set body [string range $t $i $j]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]} { error "MACRO $cell has no SIZE" }
    set pins {}
    foreach {- p} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} $body] { lappend pins $p }
    return [dict create pins $pins size [list $w $h]]
}

# Compare a LEF with the layout it came from.  layout: dict from magic_view write.
# Returns {verdict notes}.
proc lab5::lef_check {lef cell layout dir} {
    set notes {}
    set ok 1
    if {[catch {lef_parse $lef $cell} p]} { return [list mismatch [list $p]] }
    if {[catch {magic_view read $cell $dir IVDL_LEF $lef} back]} { return [list mismatch [list "lef read: $back"]] }
    set lp [lsort [dict get $layout ports]]
    foreach {what pins} [list "LEF PIN list" [dict get $p pins] "Magic lef read ports" [dict get $back ports]] {
        set got [lsort $pins]
        if {$got ne $lp} {
            set ok 0
            set miss [lmap x $lp { if {$x in $got} continue; set x }]
            set extra [lmap x $got { if {$x in $lp} continue; set x }]
            lappend notes "$what differs from the layout ports: missing {$miss} extra {$extra}"
        }
    }
    lassign [dict get $layout bbox] lw lh
    foreach {what wh} [list "LEF SIZE" [dict get $p size] "Magic lef read bbox" [dict get $back bbox]] {
        lassign $wh w h
        # LEF coordinates are on the 0.005 um grid; allow one grid step
        if {abs($w - $lw) > 0.0051 || abs($h - $lh) > 0.0051} {
            set ok 0
            lappend notes "$what $w x $h um, layout $lw x $lh um"
        }
    }
    return [list [expr {$ok ? "match" : "mismatch"}] $notes]
}

# ---------------------------------------------------------------- sequences
# Verilog model: iverilog on the submission's prescaler_3233.v and divider.v
# with the Lab 4 counters RTL and the sequence bench.  Returns dict
# fck {fin-edge indices} out {indices}, or error.
proc lab5::verilog_edges {files s dir} {
    variable here
    file mkdir $dir
    set counters [file join $here .. lab4-divider reference counters.v]
    set bench [file join $here benches tb_sequence.v]
    set cmd [concat [list iverilog -g2012 -o [file join $dir seq.vvp]] $files [list $counters $bench]]
    if {[catch {exec {*}$cmd 2>@1} msg]} { error "iverilog: [string range $msg 0 400]" }
    if {[catch {exec timeout 120 vvp -n [file join $dir seq.vvp] +S=$s 2>@1} out]} {
        error "vvp: [string range $out 0 400]"
    }
    if {![regexp -line {^DONE$} $out]} {
        error "Verilog bench did not finish (S=$s)[expr {[regexp TIMEOUT $out] ? ": TIMEOUT, no third out edge" : ""}]"
    }
    set fck {}; set o {}
    foreach {- k n} [regexp -all -inline -line {^(FCK|OUT) (\d+)$} $out] {
        if {$k eq "FCK"} { lappend fck $n } else { lappend o $n }
    }
    return [dict create fck $fck out $o]
}

# Counts from edge positions (in input cycles): prescaler periods from the
# first fck edge up to the last out edge, output periods between out edges.
# pos: edge positions in input periods (integers for Verilog, t/Tin for
# ngspice; within 0.25 of a whole count, else the fraction is kept).
proc lab5::counts {fck out {slack 0.5}} {
    set last [lindex $out end]
    set f {}
    foreach t $fck { if {$t <= $last + $slack} { lappend f $t } }
    set pc {}
    foreach a [lrange $f 0 end-1] b [lrange $f 1 end] { lappend pc [_whole [expr {$b - $a}]] }
    set oc {}
    foreach a [lrange $out 0 end-1] b [lrange $out 1 end] { lappend oc [_whole [expr {$b - $a}]] }
    return [dict create prescaler $pc output $oc]
}
proc lab5::_whole {q} {
    set r [expr {round($q)}]
    if {abs($q - $r) < 0.25} { return $r }
    return [format %.2f $q]
}

# ngspice: transistor-level prescaler + counters in kit cells, one job per S
# (run in parallel).  counters_v: the yosys netlist of the counters.
# options: -fin GHz -corner {ivdl::corner} -stepdiv (max step = Tin/stepdiv) -nout
# (out edges to reach) or -ncyc (input cycles simulated), -tag (folder suffix)
# Returns dict S -> {ok 0|1 error E fck {t/Tin} out {t/Tin} idd mA seconds s wave FILE}.
proc lab5::spice_edges {svals counters_v args} {
    variable here
    set opt [dict merge [dict create -fin 2.0 -corner [ivdl::corner tt 1.8 27] -stepdiv 3 -nout 3 -ncyc 0 -tag ""] $args]
    set fin [dict get $opt -fin]
    set tin [expr {1e-9 / $fin}]
    set c [dict get $opt -corner]
    # one fixed folder per corner and step: the cache and the waves live there
    set area [file join lab5 seq [dict get $c name]_d[dict get $opt -stepdiv][dict get $opt -tag]]
    set d [ivdl::build $area]
    set net [file join $d divider_counters_cells.spice]
    lab4::vlog2spice $counters_v $net -ports {clk rst_n s[0] s[1] s[2] mc out VDD VSS} -include 0
    set jobs {}
    foreach s $svals {
        # reset + first fck (<= 2 prescaler periods) + (nout-1) output periods + slack
        set ncyc [expr {80 + ([dict get $opt -nout] - 1) * (512 + $s) + 16}]
        if {[dict get $opt -ncyc] > 0} { set ncyc [dict get $opt -ncyc] }
        set vdd [dict get $c vdd]
        set sub [dict create corner [dict get $c process] vdd $vdd temp [dict get $c temp] \
                     stdcells [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
                     prescaler [file join $here .. lab3-prescaler reference prescaler.spice] \
                     counters $net fin $fin trel 1.6n \
                     s0 [expr {$s & 1 ? $vdd : 0}] s1 [expr {$s & 2 ? $vdd : 0}] s2 [expr {$s & 4 ? $vdd : 0}] \
                     tstop [format %.4g [expr {$ncyc * $tin}]] \
                     tstep [format %.4g [expr {$tin / [dict get $opt -stepdiv]}]] \
                     vcm 1.45 vsw 0.35 rsrc 1000 trf 1 wave wave.dat]
        lappend jobs [dict create name s$s text [ivdl::spice::deck [file join $here benches divider_seq.spice] $sub] \
                          expect {tin fck_edges out_edges idd}]
    }
    # cache: a result is reused only for the same deck, prescaler and
    # counters netlist (md5 of their texts), so a known-bad Verilog model
    # graded after the reference does not re-run the transistor level
    package require md5
    set cache [ivdl::build $area cache]
    set torun {}
    set r {}
    foreach j $jobs {
        set key [md5::md5 -hex "[dict get $j text]\n[_slurp [file join $here .. lab3-prescaler reference prescaler.spice]]\n[_slurp $net]"]
        set cf [file join $cache $key.result]
        dict set j cachefile $cf
        if {[file exists $cf]} {
            dict set r [dict get $j name] [dict merge [_slurp $cf] [dict create cached 1]]
        } else { lappend torun $j }
    }
    if {[llength $torun]} {
        set rr [ivdl::spice::run_jobs $torun -area [file join $area runs] -timeout 1500]
        foreach j $torun {
            set x [dict get $rr [dict get $j name]]
            if {[dict get $x ok]} {
                set fh [open [dict get $j cachefile] w]; puts -nonewline $fh $x; close $fh
            }
            dict set r [dict get $j name] [dict merge $x [dict create cached 0]]
        }
    }
    set res {}
    foreach s $svals {
        set j [dict get $r s$s]
        set e [dict create ok [dict get $j ok] error [dict get $j error] seconds [dict get $j seconds] cached [dict get $j cached] \
                   wave [file join $d runs s$s wave.dat] fck {} out {} idd ""]
        if {[dict get $j ok]} {
            set m [dict get $j results]
            dict set e fck [lmap t [dict get $m fck_edges] { expr {$t / $tin} }]
            dict set e out [lmap t [dict get $m out_edges] { expr {$t / $tin} }]
            dict set e idd [dict get $m idd]
        }
        dict set res $s $e
    }
    return $res
}

proc lab5::_slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# Side-by-side print of two count lists, 16 prescaler periods a block:
#   period   1  2  3 ...
#   Verilog 32 33 33 ...
#   ngspice 32 33 33 ...
#            ^  marks a difference
proc lab5::side_by_side {label va sa} {
    set pv [dict get $va prescaler]; set ps [dict get $sa prescaler]
    set n [expr {max([llength $pv], [llength $ps])}]
    set lines [list $label]
    for {set i0 0} {$i0 < $n} {incr i0 16} {
        set i1 [expr {min($n, $i0 + 16) - 1}]
        set h "  period "; set a "  Verilog"; set b "  ngspice"; set m "         "
        for {set i $i0} {$i <= $i1} {incr i} {
            set x [lindex $pv $i]; set y [lindex $ps $i]
            append h [format %6d [expr {$i + 1}]]
            append a [format %6s [expr {$x eq "" ? "-" : $x}]]
            append b [format %6s [expr {$y eq "" ? "-" : $y}]]
            append m [format %6s [expr {$x eq $y ? "" : "^"}]]
        }
        lappend lines $h $a $b
        if {[string trim $m] ne ""} { lappend lines $m }
    }
    lappend lines "  output periods: Verilog {[dict get $va output]}   ngspice {[dict get $sa output]}"
    return [join $lines \n]
}
