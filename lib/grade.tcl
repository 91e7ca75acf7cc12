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
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set got {}
            foreach w $rest { if {[string first = $w] < 0} { lappend got [string toupper $w] } }
            if {$got ne [string toupper $pins]} {
                return [list 0 "subckt $cell pins are '$got', expected '$pins' (this order)"]
            }
            return [list 1 ""]
        }
    }
    return [list 0 "[file tail $file] has no .subckt $cell"]
}
