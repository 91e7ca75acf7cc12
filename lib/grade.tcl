# What every grader shares: argument parsing, a private copy of the
# submission (the submission folder is only ever read), required-file checks,
# reading a sizes file safely, and checking a subcircuit's pin list.
namespace eval ivdl::grade {}

# Parse grader arguments.  Returns dict {sub DIR save FILE work DIR} plus
# one key per extra option (cmdline form {name.arg default help}).
# Usage errors exit 2 with a one-line message.
proc ivdl::grade::args {lab argv {extra {}}} {
    package require cmdline
    set usage "usage: tclsh grade.tcl ?-save FILE? ?-work DIR?[join [lmap e $extra { format " ?-%s %s?" [lindex [split [lindex $e 0] .] 0] [string toupper [lindex [split [lindex $e 0] .] 0]] }] ""] SUBMISSION_DIR"
    set opts [concat {{save.arg "" "save measured rows to FILE (for the spec table)"}
              {work.arg "" "work folder (default build/grade/LAB/NAME)"}} $extra]
    if {[catch {array set o [cmdline::getoptions argv $opts $usage]} msg]} {
        puts stderr [lindex [split $msg \n] 0]; puts stderr $usage; exit 2
    }
    if {[llength $argv] != 1} { puts stderr $usage; exit 2 }
    set sub [file normalize [lindex $argv 0]]
    set name [regsub -all {[^A-Za-z0-9_.-]} [file tail $sub] _]
    set work [expr {$o(work) ne "" ? [file normalize $o(work)] : [file join [ivdl::top] build grade $lab $name]}]
    set r [dict create sub $sub save $o(save) work $work]
    foreach e $extra {
        set k [lindex [split [lindex $e 0] .] 0]
        dict set r $k $o($k)
    }
    return $r
}

# A grader option that takes some of a fixed set of values (Lab 3: -mc of
# {0 1 2}, -fins of {1.6 2.0 2.4}).  VALUE is a Tcl list; numbers compare by
# value (2 is 2.0).  Returns the values chosen, in ALLOWED's spelling and
# order, each once ({} for an empty VALUE: the grader's default); a bad value
# is an error with a one-line message that names the option and its values.
proc ivdl::grade::subset {opt value allowed} {
    set want "$opt takes [join [lrange $allowed 0 end-1] {, }] and/or [lindex $allowed end]"
    set shown [string range [regsub -all {\s+} $value " "] 0 60]
    if {[catch {llength $value}]} { error "$want, not '$shown' (not a list)" }
    set picked {}
    foreach v $value {
        set i [lsearch -exact $allowed $v]
        if {$i < 0 && [string is double -strict $v]} {
            set i [lsearch -exact [lmap x $allowed { expr {[string is double -strict $x] && $x == $v} }] 1]
        }
        if {$i < 0} { error "$want, not '[string range [regsub -all {\s+} $v " "] 0 60]'" }
        lappend picked $i
    }
    return [lmap i [lsort -integer -unique $picked] { lindex $allowed $i }]
}

# subset for a grader's command line: a bad value prints "LAB grade: MESSAGE"
# (one line, stderr) and exits 2.
proc ivdl::grade::subset_option {lab opt value allowed} {
    if {[catch {subset $opt $value $allowed} r]} { puts stderr "$lab grade: $r"; exit 2 }
    return $r
}

# Copy the submission into WORK/sub.  Returns {ok reason}.
proc ivdl::grade::copy_submission {sub work} {
    if {![file exists $sub]} { return [list 0 "submission folder $sub does not exist"] }
    if {![file isdirectory $sub]} { return [list 0 "$sub is not a folder"] }
    if {![file readable $sub]} { return [list 0 "submission folder $sub is not readable"] }
    file delete -force $work
    file mkdir $work
    set dst [file join $work sub]
    if {[catch {file copy $sub $dst} err]} { return [list 0 "cannot copy the submission: $err"] }
    # the copy must be writable even when the submission was handed in read-only
    catch {exec chmod -R u+w $dst}
    return [list 1 ""]
}

# Files that must be present in the copy; returns the list of missing ones.
proc ivdl::grade::missing {dir files} {
    set m {}
    foreach f $files {
        if {![file isfile [file join $dir $f]]} { lappend m $f }
    }
    return $m
}

# Read a sizes file (a Tcl script that sets `sizes`, or a bare dict) in a
# safe interpreter.  Returns {ok sizes|reason}.  Every listed device must
# have numeric w, l, nf.
proc ivdl::grade::read_sizes {file devices} {
    set fh [open $file r]; fconfigure $fh -encoding utf-8
    set text [read $fh]; close $fh
    set i [interp create -safe]
    set rc [catch {
        $i eval $text
        if {[$i eval {info exists sizes}]} { $i eval {set sizes} } else { set text }
    } sizes]
    interp delete $i
    if {$rc} { return [list 0 "sizes file does not load: [lindex [split $sizes \n] 0]"] }
    if {[catch {dict size $sizes}]} { return [list 0 "sizes file does not give a dict"] }
    foreach d $devices {
        if {![dict exists $sizes $d]} { return [list 0 "sizes: device $d missing"] }
        foreach k {w l nf} {
            if {![dict exists $sizes $d $k] || ![string is double -strict [dict get $sizes $d $k]]} {
                return [list 0 "sizes: $d has no numeric '$k' (TODO left in?)"]
            }
        }
    }
    return [list 1 $sizes]
}

# Check that FILE defines .subckt CELL with exactly PINS in order.
# Returns {ok reason}.  Continuation lines (+) are joined.
proc ivdl::grade::check_subckt {file cell pins} {
    set fh [open $file r]; fconfigure $fh -encoding binary
    set text [read $fh]; close $fh
    if {![string is ascii $text]} {
        return [list 0 "[file tail $file] has non-ASCII characters (ngspice reads ASCII)"]
    }
    regsub -all {\n\+} $text " " text
    # the bench sets the analysis, options and temperature: a card of the
    # student's own test bench left in the netlist would change or skip them
    if {[regexp -nocase -line {^\s*(\.(?:tran|ac|dc|op|noise|pz|sens|tf|disto|control|endc|options?|temp|ic|nodeset)\M.*)$} $text -> card]} {
        return [list 0 "[file tail $file] has a test-bench card '[string range [string trim $card] 0 40]': the grader's bench sets the analysis; remove it"]
    }
    if {[regexp -line {^[^*].*\mTODO\M} $text line]} {
        return [list 0 "[file tail $file] still has a TODO: [string trim $line]"]
    }
    if {[catch {ivdl::spice::subckt_pins $file $cell} got]} {
        return [list 0 "[file tail $file] has no .subckt $cell"]
    }
    set got [string toupper $got]
    if {$got ne [string toupper $pins]} {
        return [list 0 "subckt $cell pins are '$got', expected '$pins' (this order)"]
    }
    return [list 1 ""]
}

# Check a Verilog submission before any flow runs on it (fast, seconds):
# ASCII code (comments may hold any text), that iverilog compiles FILES
# (plus EXTRA, e.g. a reference module they instantiate), that module TOP
# has every port of PORTS (a wrapper connects them by name), and that a
# short simulation of it advances time (a zero-delay loop hangs a simulator
# forever: killed after SMOKE seconds, at most IVDL_JOB_TIMEOUT).
# DIR: a scratch folder (in the grader's work area).  Returns {ok reason};
# the reason is one line naming the file and what to fix.
proc ivdl::grade::check_verilog {files top ports dir {extra {}} {smoke 10}} {
    foreach f $files {
        set fh [open $f r]; fconfigure $fh -encoding binary; set t [read $fh]; close $fh
        # code only: comments may be in any language
        regsub -all {/\*.*?\*/} $t "" code
        regsub -all -line {//.*$} $code "" code
        if {![string is ascii $code]} {
            set n 0
            foreach line [split $code \n] { incr n; if {![string is ascii $line]} break }
            return [list 0 "[file tail $f] has non-ASCII characters in its code (about line $n): Verilog names and text outside comments must be ASCII"]
        }
    }
    file delete -force $dir
    file mkdir $dir
    # the wrapper: every port by name, inputs toggled, a few hundred ns
    set w "`timescale 1ns/1ps\nmodule ivdl_check_top;\n    reg \[31:0\] ivdl_in = 0;\n    always #1 ivdl_in = ivdl_in + 1;\n"
    set conn {}
    set i 0
    foreach p $ports {
        append w "    wire \[31:0\] w_$p = ivdl_in >> $i;\n"
        lappend conn ".$p\(w_$p\)"
        incr i
    }
    append w "    $top dut ([join $conn {, }]);\n    initial begin #300; \$display(\"IVDL_SMOKE_DONE\"); \$finish; end\nendmodule\n"
    set wf [file join $dir ivdl_check_top.v]
    set fh [open $wf w]; puts -nonewline $fh $w; close $fh
    set vvp [file join $dir check.vvp]
    if {[catch {exec timeout -k 2 60 iverilog -g2012 -s ivdl_check_top -o $vvp {*}$files {*}$extra $wf 2>@1} msg]} {
        set lines [split [string trim $msg] \n]
        # the first line that names an error (a port the wrapper asked for comes out as
        # "port ``x'' is not a port of dut")
        set first [lsearch -inline -regexp $lines {(?i)error|syntax|not a port|unknown module}]
        if {$first eq ""} { set first [lindex $lines 0] }
        if {[regexp {port ``(\S+)'' is not a port of} $first -> p]} {
            return [list 0 "module $top has no port '$p' (it needs ports [join $ports {, }])"]
        }
        if {[regexp {Unknown module type: (\S+)} $first -> m] && $m eq $top} {
            return [list 0 "no module $top in [join [lmap f $files {file tail $f}] {, }]"]
        }
        # iverilog names the file with its path in the grader's copy: the tail is enough
        regsub -all {/\S*/([^/\s:]+):} $first {\1:} first
        return [list 0 "iverilog cannot compile it: [string range [string trim $first] 0 200]"]
    }
    if {[info exists ::env(IVDL_JOB_TIMEOUT)] && [string is integer -strict $::env(IVDL_JOB_TIMEOUT)]} {
        set smoke [expr {min($smoke, max(1, $::env(IVDL_JOB_TIMEOUT)))}]
    }
    set rc [catch {exec timeout -k 2 $smoke vvp -n $vvp 2>@1} out opts]
    if {![regexp {IVDL_SMOKE_DONE} $out]} {
        set code [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : ""}]
        if {$code == 124 || $code == 137} {
            return [list 0 "a 300 ns simulation of $top did not finish in $smoke s: a zero-delay loop (a block that re-triggers itself with no delay)?"]
        }
        return [list 0 "simulating $top stopped early: [string range [lindex [split [string trim $out] \n] 0] 0 200]"]
    }
    return [list 1 ""]
}

# Check the subcircuit calls of SPICE netlists before any simulation or
# layout (milliseconds): every X line calls a subcircuit one of FILES
# defines, with as many nodes as its pins, or a kit device with its terminal
# count (sky130_fd_pr__ fets 4, resistors 3).  A line cut short or a typo'd
# cell name fails here with the line, instead of as an ngspice or LVS error
# minutes later.  Returns {ok reason}.
proc ivdl::grade::check_instances {files} {
    set pins {}
    set texts {}
    foreach f $files {
        set fh [open $f r]; fconfigure $fh -encoding binary; set t [read $fh]; close $fh
        regsub -all {\n\+} $t " " t
        dict set texts $f $t
        foreach {- c rest} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)(.*)$} $t] {
            dict set pins [string tolower $c] [llength [lmap w $rest { if {[string first = $w] >= 0} continue; set w }]]
        }
    }
    dict for {f t} $texts {
        set n 0
        foreach line [split $t \n] {
            incr n
            if {![regexp -nocase {^\s*(x\S*)\s+(.*)$} $line -> inst rest]} continue
            # strip inline comments; tokens before the first param= are nodes + cell
            regsub {\s[;$].*$} $rest "" rest
            set words {}
            foreach w $rest { if {[string first = $w] >= 0} break; lappend words $w }
            # ngspice's optional params: word before the parameters
            if {[string tolower [lindex $words end]] eq "params:"} { set words [lrange $words 0 end-1] }
            set cell [string tolower [lindex $words end]]
            set nodes [expr {[llength $words] - 1}]
            if {[dict exists $pins $cell]} {
                set want [dict get $pins $cell]
            } elseif {[regexp {^sky130_fd_pr__(nfet|pfet)_} $cell]} {
                set want 4
            } elseif {[regexp {^sky130_fd_pr__res_} $cell]} {
                set want 3
            } elseif {[string match sky130_* $cell]} {
                continue
            } else {
                return [list 0 "[file tail $f]: $inst calls subcircuit '[lindex $words end]', which no file defines (a line cut short or a name mistyped?)"]
            }
            if {$nodes != $want} {
                return [list 0 "[file tail $f]: $inst connects $nodes nodes, subcircuit [lindex $words end] has $want pins"]
            }
        }
    }
    return [list 1 ""]
}

# What a block netlist may hold: a graded block is a circuit of real devices, so an ideal
# element in it would hide the very faults the rows are for (a capacitor on a select line,
# a resistor, a behavioural source) and no LVS stands beside every grader.  Allowed inside
# .subckt definitions: X instances of a kit device (a .subckt of the kit's model library:
# sky130_fd_pr__nfet_01v8, __res_high_po_0p35, __cap_mim_m3_1, ...), of a sky130_fd_sc_hd
# cell, or of a subcircuit FILES define (its body checked the same way); an element of
# another letter only with a model of the kit (a metal resistor R ... sky130_fd_pr__res_generic_m1);
# .param.  Refused, naming the file and the element: an ideal R, C, L, K, source or switch,
# a behavioural (B) or XSPICE (A) element, a device on a model of its own, an element
# outside every .subckt (it would sit in the bench), a call of a name that neither the kit
# nor FILES define, a .subckt that takes a kit name, and every other card (.include, .lib,
# .model, .global, .func, .if, ...: the grader reads the handed-in files and the kit,
# nothing else).  MODE extracted: a netlist a layout extraction wrote, whose R and C with a
# plain value are the wiring's parasitics and which may define the kit cells it extracted
# (and carry Magic's .option scale); every other rule holds.  check_instances runs after
# the cards and elements, before a call of an unknown name is judged (a line cut short is
# named as such).  Returns {ok reason}.
proc ivdl::grade::check_devices {files {mode schematic}} {
    if {$mode ni {schematic extracted}} { error "check_devices: mode schematic or extracted, not '$mode'" }
    set kit [ivdl::kit_devices]
    set kind {r "an ideal resistor" c "an ideal capacitor" l "an ideal inductor" k "a coupling of ideal inductors"
              v "an ideal voltage source" i "an ideal current source" e "an ideal controlled source"
              f "an ideal controlled source" g "an ideal controlled source" h "an ideal controlled source"
              b "a behavioural source" a "an XSPICE code model" s "an ideal switch" w "an ideal switch"
              d "a diode on a model of its own" q "a bipolar on a model of its own" j "a JFET on a model of its own"
              m "a MOSFET on a model of its own" z "a MESFET on a model of its own" n "a compact device of its own"
              t "an ideal transmission line" o "an ideal transmission line" u "an ideal RC line"
              y "an ideal transmission line" p "an ideal coupled line"}
    set allowed "inside a block only X instances of kit devices (sky130_fd_pr__*), sky130_fd_sc_hd cells or your own subcircuits"
    # every file's lines, continuation lines joined and comments cut
    set lines {}
    set own {}
    foreach f $files {
        set fh [open $f r]; fconfigure $fh -encoding binary; set t [read $fh]; close $fh
        regsub -all {\r} $t "" t
        regsub -all {\n[ \t]*\+} $t " " t
        set l {}
        foreach line [split $t \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            regsub {;.*$} $line "" line
            regsub {\s\$.*$} $line "" line
            regsub {\s//.*$} $line "" line
            if {[set line [string trim $line]] eq ""} continue
            lappend l $line
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} { dict set own [string tolower $n] 1 }
        }
        dict set lines $f $l
    }
    dict for {f l} $lines {
        set where [file tail $f]
        set depth 0
        foreach line $l {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {[string index $first 0] eq "."} {
                switch -- $first {
                    .subckt {
                        set n [string tolower [lindex $words 1]]
                        if {[regexp {^sky130_} $n] || [dict exists $kit subckt $n]} {
                            if {!($mode eq "extracted" && [regexp {^sky130_fd_sc_hd__} $n])} {
                                return [list 0 "$where: .subckt [lindex $words 1] takes a kit name: call the kit's device or cell by reference, do not define it"]
                            }
                        }
                        incr depth
                    }
                    .ends { incr depth -1 }
                    .end - .param {}
                    .option - .options {
                        if {$mode ne "extracted"} {
                            return [list 0 "$where: card '[string range $line 0 40]' is not allowed in a block netlist: the bench sets the options"]
                        }
                    }
                    default {
                        return [list 0 "$where: card '[string range $line 0 40]' is not allowed in a block netlist: the grader reads only the handed-in files and the kit (.subckt, .ends, .param, X instances)"]
                    }
                }
                continue
            }
            set name [lindex $words 0]
            set letter [string tolower [string index $name 0]]
            if {$depth <= 0} {
                return [list 0 "$where: element $name is outside every .subckt: the block is its subcircuit, the bench supplies what is around it"]
            }
            if {$letter eq "x"} {
                # the called name: the last word before the first param=value (and an ngspice params: word)
                set call {}
                foreach w [lrange $words 1 end] { if {[string first = $w] >= 0} break; lappend call $w }
                if {[string tolower [lindex $call end]] eq "params:"} { set call [lrange $call 0 end-1] }
                set n [string tolower [lindex $call end]]
                if {[dict exists $own $n] || [dict exists $kit subckt $n]} continue
                if {![info exists unknown]} {
                    set unknown "$where: $name calls '[lindex $call end]', which is not a kit device, a sky130_fd_sc_hd cell or a subcircuit of the files handed in"
                }
                continue
            }
            if {$mode eq "extracted" && $letter in {r c} && [llength $words] >= 4 && [regexp {^[0-9.]} [lindex $words 3]]} continue
            # a device on one of the kit's models (the submission can define none: .model is refused)
            set onkit 0
            foreach w [lrange $words 1 end] {
                if {[string first = $w] >= 0} break
                if {[dict exists $kit model [string tolower $w]]} { set onkit 1; break }
            }
            if {$onkit} continue
            set what [expr {[dict exists $kind $letter] ? [dict get $kind $letter] : "not a SPICE element"}]
            return [list 0 "$where: element $name is not a kit device ($what): $allowed"]
        }
    }
    lassign [check_instances $files] ok why
    if {!$ok} { return [list 0 $why] }
    if {[info exists unknown]} { return [list 0 $unknown] }
    return [list 1 ""]
}

# Run a submission's Magic layout script once, before the sign-off flow and
# the benches, and check that it writes CELL.mag and that the file loads in
# Magic with some layout in it (seconds for a leaf or an array).  A script
# that stops halfway or hands over a file that is not a Magic layout fails
# every row here, instead of after minutes of benches.  env: the script's
# environment (IVDL_OUTDIR is set to DIR/layout).  Returns {ok reason}.
proc ivdl::grade::check_magic_script {script cell dir {env {}} {timeout 300}} {
    if {[info exists ::env(IVDL_JOB_TIMEOUT)] && [string is integer -strict $::env(IVDL_JOB_TIMEOUT)]} {
        set timeout [expr {min($timeout, max(10, $::env(IVDL_JOB_TIMEOUT)))}]
    }
    file delete -force $dir
    set laydir [file join $dir layout]
    file mkdir $laydir
    lassign [ivdl::eda::magic $laydir $script [dict merge $env [dict create IVDL_OUTDIR $laydir]] $timeout] code text
    if {![file exists [file join $laydir $cell.mag]]} {
        # Magic reports a script error as 'Error parsing "FILE": MESSAGE'
        set err ""
        regexp -line {^Error parsing "[^"]*": (.*)$} $text -> err
        return [list 0 "layout script wrote no $cell.mag[expr {$code == 124 ? " (timed out after $timeout s)" : ""}]: [string trim $err]"]
    }
    # load it from a copy (Magic may write into the folder it loads from)
    set ld [file join $dir load]
    file mkdir $ld
    foreach f [glob -directory $laydir *.mag] { file copy -force $f $ld }
    set chk [file join $dir load_check.tcl]
    set fh [open $chk w]
    puts $fh "cd [list $ld]\nload [list $cell]\nselect top cell\nset bb \[box values\]\n"
    puts $fh "if {\[lindex \$bb 2\] - \[lindex \$bb 0\] > 1 && \[lindex \$bb 3\] - \[lindex \$bb 1\] > 1} { puts LOAD_OK } else { puts LOAD_EMPTY }\nquit -noprompt"
    close $fh
    lassign [ivdl::eda::magic $ld $chk {} 60] code text
    if {![regexp -line {^LOAD_OK} $text]} {
        return [list 0 "$cell.mag did not load in Magic or holds no layout (is it a Magic .mag file?)"]
    }
    return [list 1 ""]
}
