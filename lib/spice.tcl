# ngspice runner: deck templates, a parallel job pool with a per-job timeout,
# log scanning and RESULT parsing.
#
# Deck convention: a bench prints its figures from .control as
#     echo RESULT <key> <value> [<value> ...]
# and the runner returns them as a dict.  A bench that must report a key and
# does not is an error (never a pass): see `expect` in run_jobs.
namespace eval ivdl::spice {
    variable pool
}

# Fill a bench template: @KEY@ -> value.  Known keys get defaults.
# An @KEY@ left unfilled is an error, so a typo cannot run silently.
proc ivdl::spice::deck {template subst} {
    set fh [open $template r]; set text [read $fh]; close $fh
    set map [list @MODELLIB@ [ivdl::model_lib] @BENCHDIR@ [file dirname [file normalize $template]]]
    dict for {k v} $subst { lappend map @[string toupper $k]@ $v }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        error "deck [file tail $template]: placeholder $left not filled"
    }
    return $text
}

# Every `.lib <kit library> CORNER` line of a deck calls the one-section copy of the
# kit's library instead (ivdl::corner_lib: the same model files, 20x faster to load).
# Applied where every deck is written (prepare).
proc ivdl::spice::corner_libs {text} {
    set kit [ivdl::model_lib]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $line -> path corner] && $path eq $kit} {
            set line ".lib [ivdl::corner_lib $corner] $corner"
        }
        lappend out $line
    }
    return [join $out \n]
}

# The pins of `.subckt CELL` in FILE, in order (continuation lines joined,
# NAME=VALUE parameters left out), looked up through FILE's `.include`s as
# netgen and ngspice read them; an error when no file defines CELL.
proc ivdl::spice::subckt_pins {file cell {seen {}}} {
    set fh [open $file r]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t " " t
    if {[regexp -line -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)\$" $t -> pins]} {
        return [lmap p $pins { if {[string match *=* $p]} continue; set p }]
    }
    lappend seen [file normalize $file]
    foreach {- inc} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)} $t] {
        set inc [file normalize [file join [file dirname $file] $inc]]
        if {$inc in $seen || ![file readable $inc]} continue
        lappend seen $inc
        if {![catch {subckt_pins $inc $cell $seen} pins]} { return $pins }
    }
    error "[file tail $file] has no .subckt $cell"
}

# Errors that ngspice reports in its log while still exiting 0.
namespace eval ivdl::spice { variable error_patterns {
    {\merror\M} {\mfatal\M} {\maborted\M} {there aren't any circuits}
    {no such file} {could not find} {unknown subckt} {timestep too small}
    {singular matrix} {simulation interrupted}
}
# lines that mention a pattern but are not failures (a warning that
# names an error is still judged by the \merror\M rule below)
variable allow_patterns {{^\s*warning} {gmin step} {source step}}
}

# Scan a log; returns a list of offending lines (empty = clean).
proc ivdl::spice::scan_log {text} {
    variable error_patterns
    variable allow_patterns
    set bad {}
    foreach line [split $text \n] {
        set l [string tolower $line]
        if {[string match "result *" $l]} continue
        set hit 0
        foreach p $error_patterns { if {[regexp -- $p $l]} { set hit 1; break } }
        if {!$hit} continue
        foreach p $allow_patterns {
            if {[regexp -- $p $l] && ![regexp {\merror\M|\mfatal\M} $l]} { set hit 0; break }
        }
        if {$hit} { lappend bad [string trim $line] }
    }
    return $bad
}

# Parse RESULT lines into a dict key -> value (a list when several values).
proc ivdl::spice::parse_results {text} {
    set d {}
    foreach line [split $text \n] {
        if {[regexp {^\s*RESULT\s+(\S+)\s*(.*)$} $line -> k v]} {
            set v [string trim $v]
            # ngspice prints vectors as "name = value"; keep only the value
            regsub {^\S+\s*=\s*} $v {} v
            dict set d $k $v
        }
    }
    return $d
}

# Prepare a run folder: the deck and the kit's spinit as .spiceinit.
proc ivdl::spice::prepare {dir text} {
    file mkdir $dir
    set fh [open [ivdl::pdk libs.tech combined spinit] r]; set init [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]
    # one thread per process: the pool runs processes in parallel instead
    puts $fh "$init\nset num_threads=1"
    close $fh
    # the one-corner model library, for template and hand-written decks alike
    set fh [open [file join $dir deck.spice] w]; puts $fh [corner_libs $text]; close $fh
}

# Run jobs in parallel.  jobs: list of dicts with keys
#   name   unique job name (folder under build/<area>/)
#   text   deck text (from deck)
#   expect list of RESULT keys that must appear (missing -> error)
# options: -area DIR (under build/, or an absolute folder: graders run in their own work
#   folder, so two grades of folders with the same name never share a run folder),
#   -timeout seconds, -jobs N, -quiet 0|1
# Returns dict name -> {ok 0|1 results DICT error MSG log PATH seconds S}
proc ivdl::spice::run_jobs {jobs args} {
    variable pool
    set opt [dict merge [dict create -area spice -timeout 600 -jobs [ivdl::njobs] -quiet 0] $args]
    # IVDL_JOB_TIMEOUT caps every job's timeout (the bad-input tests: a
    # submission that runs forever costs that long, not the bench's budget)
    if {[info exists ::env(IVDL_JOB_TIMEOUT)] && [string is integer -strict $::env(IVDL_JOB_TIMEOUT)]} {
        dict set opt -timeout [expr {min([dict get $opt -timeout], max(1, $::env(IVDL_JOB_TIMEOUT)))}]
    }
    set area [ivdl::build [dict get $opt -area]]
    set pool [dict create queue $jobs running 0 done {} total [llength $jobs] \
                  max [dict get $opt -jobs] timeout [dict get $opt -timeout] \
                  area $area quiet [dict get $opt -quiet] finished 0]
    set names {}
    foreach j $jobs {
        if {[dict get $j name] in $names} { error "job name [dict get $j name] twice" }
        lappend names [dict get $j name]
    }
    _fill
    while {[dict get $pool finished] < [dict get $pool total]} {
        vwait ivdl::spice::pool
    }
    return [dict get $pool done]
}

proc ivdl::spice::_fill {} {
    variable pool
    while {[dict get $pool running] < [dict get $pool max] && [llength [dict get $pool queue]]} {
        set q [dict get $pool queue]
        set job [lindex $q 0]
        dict set pool queue [lrange $q 1 end]
        _start $job
    }
}

proc ivdl::spice::_start {job} {
    variable pool
    set name [dict get $job name]
    set dir [file join [dict get $pool area] $name]
    file delete -force $dir
    prepare $dir [dict get $job text]
    set log [file join $dir ngspice.log]
    set t [dict get $pool timeout]
    # coreutils timeout: the job is killed when over time (KILL 5 s later)
    set cmd [list timeout -k 5 $t ngspice -b deck.spice]
    set cwd [pwd]
    cd $dir
    # stderr to its own file, not joined to the pipe: ngspice's stdout into a pipe is written
    # in blocks and its stderr at once, so a note on stderr could land inside a RESULT line
    # (issue 51).  The log is stdout, then stderr.
    set fh [open |[concat $cmd [list 2> ngspice.stderr]] r]
    cd $cwd
    fconfigure $fh -blocking 0
    set st [dict create fh $fh log $log buf "" t0 [clock milliseconds] job $job dir $dir]
    dict set pool jobs $name $st
    dict incr pool running
    fileevent $fh readable [list ivdl::spice::_read $name]
}

proc ivdl::spice::_read {name} {
    variable pool
    set fh [dict get $pool jobs $name fh]
    set chunk [read $fh]
    dict set pool jobs $name buf "[dict get $pool jobs $name buf]$chunk"
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set status 0
    if {[catch {close $fh} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    set st [dict get $pool jobs $name]
    set text [dict get $st buf]
    set res [parse_results $text]
    set errf [file join [dict get $st dir] ngspice.stderr]
    if {[file exists $errf]} {
        set fh2 [open $errf r]; set etext [read $fh2]; close $fh2
        file delete $errf
        if {$etext ne ""} { append text "\n--- ngspice stderr ---\n$etext" }
    }
    set fh2 [open [dict get $st log] w]; puts -nonewline $fh2 $text; close $fh2
    set secs [expr {([clock milliseconds] - [dict get $st t0]) / 1000.0}]
    set err ""
    if {$status == 124 || $status == 137} {
        set err "timed out after [dict get $pool timeout] s"
    } else {
        set bad [scan_log $text]
        if {[llength $bad]} {
            set err "ngspice: [lindex $bad 0]"
        } elseif {$status != 0} {
            set err "ngspice exited with status $status"
        }
    }
    if {$err eq "" && [dict exists $st job expect]} {
        foreach k [dict get $st job expect] {
            if {![dict exists $res $k]} { set err "measurement '$k' missing from the log"; break }
            set v [dict get $res $k]
            foreach x $v {
                if {![string is double -strict $x]} { set err "measurement '$k' not a number: $v"; break }
            }
            if {$err ne ""} break
        }
    }
    dict set pool done $name [dict create ok [expr {$err eq ""}] results $res error $err \
                                  log [dict get $st log] seconds $secs]
    dict unset pool jobs $name
    dict incr pool running -1
    dict incr pool finished
    if {![dict get $pool quiet]} {
        puts stderr [format "  ngspice %d/%d %-34s %6.1f s %s" [dict get $pool finished] \
                         [dict get $pool total] $name $secs [expr {$err eq "" ? "ok" : "ERROR: $err"}]]
    }
    _fill
}

# Convenience: one job, returns its result dict.
proc ivdl::spice::run1 {name text expect args} {
    set r [run_jobs [list [dict create name $name text $text expect $expect]] {*}$args]
    return [dict get $r $name]
}

# Phase capacitance of a C-only netlist (ext2spice cthresh 0), fF.  NETMAP: net -> phase
# index 0..7 (45 deg steps).  Returns {total effective}, dicts index -> fF: coupling to a
# net that does not swing counts fully, coupling between two phases k*45 deg apart by
# 1 - cos(k*45 deg) (0 in phase, 2 in antiphase: the Miller factor of a sine-like swing);
# a C between two nets of one phase is inside the phase and skipped.  Used by the Lab 2
# array flow and the whole divider's flow.
proc ivdl::spice::phase_c {file netmap} {
    set pi [expr {acos(-1)}]
    foreach k {0 1 2 3 4 5 6 7} { dict set tot $k 0.0; dict set eff $k 0.0 }
    # ivdl::rcx::parse reads every C card (a trailing "$ **FLOATING" comment too)
    foreach c [dict get [ivdl::rcx::parse $file] caps] {
        lassign $c a b ff
        set a [ivdl::rcx::net_of $a]; set b [ivdl::rcx::net_of $b]
        set ia [expr {[dict exists $netmap $a] ? [dict get $netmap $a] : -1}]
        set ib [expr {[dict exists $netmap $b] ? [dict get $netmap $b] : -1}]
        if {$ia >= 0 && $ia == $ib} continue
        set w [expr {$ia >= 0 && $ib >= 0 ? 1.0 - cos(($ia - $ib) * $pi / 4) : 1.0}]
        foreach i [list $ia $ib] {
            if {$i >= 0} { dict set tot $i [expr {[dict get $tot $i] + $ff}]; dict set eff $i [expr {[dict get $eff $i] + $w * $ff}] }
        }
    }
    return [list $tot $eff]
}
