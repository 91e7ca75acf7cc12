# Wrappers for Magic (batch), KLayout's full sky130 deck and netgen LVS,
# each with a verdict that fails closed: anything unexpected is a failure.
namespace eval ivdl::eda {}

# Run a command with a timeout, output to a log file.
# Returns {status text}.
proc ivdl::eda::_exec {dir log timeout cmd} {
    # absolute paths: the command runs in dir
    set dir [file normalize $dir]
    set log [file normalize $log]
    set cwd [pwd]
    cd $dir
    set status [catch {exec timeout -k 5 $timeout {*}$cmd < /dev/null >& $log} msg opts]
    cd $cwd
    set code 0
    if {$status} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code -1 }
    }
    set fh [open $log r]; set text [read $fh]; close $fh
    return [list $code $text]
}

# Run a Magic Tcl script in batch with the kit's magicrc, in dir.
# env: dict of environment variables for the script.
proc ivdl::eda::magic {dir script {env {}} {timeout 600}} {
    file mkdir $dir
    dict for {k v} $env { set ::env($k) $v }
    lassign [_exec $dir [file join $dir magic.log] $timeout \
                 [list magic -dnull -noconsole -rcfile [ivdl::magicrc] $script]] code text
    dict for {k v} $env { unset -nocomplain ::env($k) }
    return [list $code $text]
}

# Magic DRC count printed by lib/magic_checks.tcl as "DRC_COUNT n".
proc ivdl::eda::magic_drc_count {text} {
    if {[regexp {DRC_COUNT (\d+)} $text -> n]} { return $n }
    return ""
}

# The kit's full KLayout deck on GDS (top cell TOP), report to RPT.  The deck runs a
# rule group only when told to: every group a block's layout can break is turned on
# here (seal, the seal-ring group, has nothing to check in a block).  Each group has a
# planted shape that only it reports (ivdl::plant::rule_groups, tests/test_faults.tcl).
proc ivdl::eda::klayout_cmd {gds top rpt} {
    return [list klayout -b -r [ivdl::pdk libs.tech klayout drc sky130A_mr.drc] \
                -rd input=[file normalize $gds] -rd top_cell=$top -rd report=[file normalize $rpt] \
                -rd feol=true -rd beol=true -rd offgrid=true -rd floating_met=true \
                -rd thr=[ivdl::njobs]]
}

# KLayout full deck on a GDS.  Returns {count|"" reason}.
# off: rule groups to turn off (a test's proof that each planted shape is reported by
# its own group alone); every grader and flow runs the deck whole.
proc ivdl::eda::klayout_drc {gds top dir {off {}} {timeout 900}} {
    file mkdir $dir
    set rpt [file normalize [file join $dir $top.lyrdb]]
    file delete -force $rpt
    set cmd [klayout_cmd $gds $top $rpt]
    foreach g $off {
        set i [lsearch -exact $cmd $g=true]
        if {$i < 0} { error "klayout_drc: rule group '$g' is not on in the deck's command" }
        lset cmd $i $g=false
    }
    lassign [_exec $dir [file join $dir klayout.log] $timeout $cmd] code text
    if {![file exists $rpt]} { return [list "" "KLayout wrote no report (exit $code)"] }
    return [list [lyrdb_count $rpt] ""]
}

# Number of violations in a .lyrdb (<item> elements); also per category.
proc ivdl::eda::lyrdb_count {rpt} {
    set fh [open $rpt r]; set x [read $fh]; close $fh
    return [regexp -all {<item>} $x]
}
proc ivdl::eda::lyrdb_categories {rpt} {
    set fh [open $rpt r]; set x [read $fh]; close $fh
    set cats {}
    foreach {- c} [regexp -all -inline {<item>\s*(?:<tags/>\s*|<tags>[^<]*</tags>\s*)?<category>'?([^<']*)'?</category>} $x] {
        dict incr cats $c
    }
    return $cats
}

# netgen LVS.  Returns dict {verdict match|mismatch reasons {...} report PATH}.
# own_cells: the project's cells; netgen flattening one of them silently is a failure.
proc ivdl::eda::lvs {layspice laycell schspice schcell dir {own_cells {}} {timeout 600}} {
    file mkdir $dir
    set out [file normalize [file join $dir lvs.out]]
    file delete -force $out
    lassign [_exec $dir [file join $dir netgen.log] $timeout \
                 [list netgen -batch lvs "[file normalize $layspice] $laycell" \
                      "[file normalize $schspice] $schcell" \
                      [ivdl::pdk libs.tech netgen sky130A_setup.tcl] $out]] code text
    if {![file exists $out]} {
        return [dict create verdict mismatch reasons [list "netgen wrote no report"] report $out]
    }
    set fh [open $out r]; set rep [read $fh]; close $fh
    set v [lvs_verdict $rep $text $own_cells $out]
    # netgen pairs a top cell's pins by name ("Cell pin lists are equivalent"
    # for INP and INN swapped on the .subckt line); a parent instantiates the
    # cell by position, so the order is part of what must match
    foreach {side f c} [list layout $layspice $laycell schematic $schspice $schcell] {
        if {[catch {ivdl::spice::subckt_pins $f $c} p]} {
            set why "$side: $p"
            break
        }
        set pins($side) $p
    }
    if {![info exists why]} { set why [pin_order $pins(layout) $pins(schematic)] }
    if {$why ne ""} {
        dict lappend v reasons $why
        dict set v verdict mismatch
    }
    return $v
}

# "" when the layout's .subckt pins are the schematic's, in the same order
# (SPICE names are case-blind), else the reason.  Pure: tested on lists.
proc ivdl::eda::pin_order {laypins schpins} {
    set l [string toupper $laypins]
    set s [string toupper $schpins]
    if {$l eq $s} { return "" }
    if {[lsort $l] eq [lsort $s]} {
        return "pin order differs: layout ($laypins), schematic ($schpins)"
    }
    return "pins differ: layout ($laypins), schematic ($schpins)"
}

# The kit's netgen tolerance on DEV's properties, as the setup LVS reads states it:
# dict {w 0.01 l 0.01} for the 1.8 V MOS.  Planted mis-sizes are set just past and
# just inside it (tests/cases/faults/layouts.tcl).  An error for a device the setup
# does not list.
proc ivdl::eda::netgen_tolerance {dev {setup ""}} {
    if {$setup eq ""} { set setup [ivdl::pdk libs.tech netgen sky130A_setup.tcl] }
    set fh [open $setup r]; set t [read $fh]; close $fh
    # the setup lists a class of devices (set devices {}; lappend devices ...),
    # then sets their properties in one foreach loop
    foreach seg [lrange [split [string map [list "set devices \{\}" \x01] $t] \x01] 1 end] {
        if {![regexp -line "^\\s*lappend devices [string map {. \\.} $dev]\\s*$" $seg]} continue
        if {![regexp {tolerance((?:\s+\{\w+ [0-9.eE+-]+\})+)} $seg -> tl]} break
        set tol {}
        foreach pair $tl { dict set tol {*}$pair }
        return $tol
    }
    error "the netgen setup [file tail $setup] states no tolerance for $dev"
}

# The verdict from a netgen report (and its console log).  Pure: tested on fixtures.
proc ivdl::eda::lvs_verdict {rep log own_cells {path ""}} {
    set reasons {}
    set all "$rep\n$log"
    if {![regexp {Final result: Circuits match uniquely\.} $all]} {
        lappend reasons "netgen: circuits do not match uniquely"
    }
    if {[regexp -nocase {property errors|Property error} $all]} {
        lappend reasons "device property (W/L) errors"
    }
    if {[regexp {Cell pin lists are not equivalent|failed pin matching|pin lists? (?:are |is )?not (?:equivalent|matching)} $all]} {
        lappend reasons "pin lists differ"
    }
    if {[regexp {Netlists do not match|do not match} $all]} {
        lappend reasons "netlists do not match"
    }
    foreach c $own_cells {
        if {[regexp "Flattening unmatched subcell $c\\M" $all]} {
            lappend reasons "own cell $c was flattened (names differ between layout and schematic)"
        }
    }
    # netgen calls the kit's device models black boxes on every run; only an
    # own cell treated as a black box (or an empty one) is a failure
    foreach c $own_cells {
        if {[regexp "Circuit $c contains no devices" $all]} {
            lappend reasons "own cell $c is empty"
        }
        if {[regexp -nocase "$c\\M\[^\n\]*black ?box|black ?box\[^\n\]*\\m$c\\M" $all]} {
            lappend reasons "own cell $c treated as a black box"
        }
    }
    set reasons [lsort -unique $reasons]
    return [dict create verdict [expr {[llength $reasons] ? "mismatch" : "match"}] \
                reasons $reasons report $path]
}

# Draw a cell with a layout script (Magic Tcl reading IVDL_SIZES, writing
# into IVDL_OUTDIR), then run lib/magic_checks.tcl on it: GDS, drc(full),
# LVS and RC extraction.  fault: optional fault-planter script (tests only).
# opts (dict, all optional): hier 1 (hierarchical LVS netlist), rc 0 (no RC
# extraction, no c_spice), drc 0 (no Magic DRC), env {NAME VALUE ...} (more
# environment for the layout script).
# Returns dict: ok reason drc (count or "") drc_why bbox {w h area_um2}
#               gds lvs_spice rc_spice dir rc_seconds
#               rc_conly (the C-only netlist of the flat extraction rc_spice came from)
#               c_spice (a C-only netlist of the flattened cell from a Magic run of its
#                        own: the one per-net C figures are read from; "" when it failed)
proc ivdl::eda::magic_flow {script sizes cell dir {fault ""} {fault_kind ""} {opts {}}} {
    file delete -force $dir
    set laydir [file join $dir layout]
    set chkdir [file join $dir check]
    file mkdir $laydir
    set res [dict create ok 0 reason "" drc "" drc_why {} bbox {} gds "" lvs_spice "" rc_spice "" rc_conly "" c_spice "" rc_seconds "" dir $dir]
    set lenv [dict create IVDL_SIZES $sizes IVDL_OUTDIR $laydir]
    if {[dict exists $opts env]} { set lenv [dict merge $lenv [dict get $opts env]] }
    lassign [magic $laydir $script $lenv] code text
    if {![file exists [file join $laydir $cell.mag]]} {
        # Magic reports a script error as 'Error parsing "FILE": MESSAGE'
        set err ""
        regexp -line {^Error parsing "[^"]*": (.*)$} $text -> err
        dict set res reason "layout script wrote no $cell.mag[expr {$code == 124 ? " (timed out)" : ""}]: [string trim $err]"
        return $res
    }
    set env [dict create IVDL_MAGDIR $laydir IVDL_CELL $cell IVDL_OUTDIR $chkdir IVDL_FAULT $fault IVDL_FAULT_KIND $fault_kind]
    foreach {k e v} {hier IVDL_EXT_HIER 1 rc IVDL_NO_RC 0 drc IVDL_NO_DRC 0} {
        if {[dict exists $opts $k] && [dict get $opts $k] == $v} { dict set env $e 1 }
    }
    dict set res rc_seconds ""
    lassign [magic $chkdir [file join [ivdl::top] lib magic_checks.tcl] $env] code text
    dict set res drc [magic_drc_count $text]
    foreach {- r n} [regexp -all -inline -line {^DRC_WHY \{(.*)\} (\d+)$} $text] { dict lappend res drc_why "$r: $n" }
    if {[regexp -line {^CHECK_BBOX (\S+) (\S+) (\S+)} $text -> w h a]} { dict set res bbox [list $w $h $a] }
    foreach {k f} [list gds $cell.gds lvs_spice ${cell}_lvs.spice] {
        if {[file exists [file join $chkdir $f]]} { dict set res $k [file join $chkdir $f] }
    }
    if {[regexp -line {^CHECK_ERROR (.*)$} $text -> err]} {
        dict set res reason $err
        return $res
    }
    if {![regexp {CHECK_DONE} $text]} {
        dict set res reason "Magic checks did not finish (see [file join $chkdir magic.log])"
        return $res
    }
    dict set res ok 1
    # RC extraction: its own Magic process on the checked cells (lib/magic_checks.tcl)
    if {![dict exists $env IVDL_NO_RC]} {
        set rcdir [file join $dir rc]
        lassign [magic $rcdir [file join [ivdl::top] lib magic_checks.tcl] \
                     [dict create IVDL_MAGDIR $chkdir IVDL_CELL $cell IVDL_OUTDIR $rcdir IVDL_CHECK_STEP rc]] code text
        if {[regexp -line {^CHECK_RC_SECONDS (\S+)} $text -> s]} { dict set res rc_seconds $s }
        set f [file join $rcdir ${cell}_rc.spice]
        if {[regexp {CHECK_RC_DONE} $text] && [file exists $f]} {
            dict set res rc_spice $f
            dict set res rc_conly [file join $rcdir ${cell}_rc_conly.spice]
        } else {
            dict set res reason "RC extraction did not finish[expr {$code == 124 ? " (timed out)" : ""}] (see [file join $rcdir magic.log])"
        }
        # the C-only netlist per-net C figures are read from: a third Magic process
        set cdir [file join $dir conly]
        lassign [magic $cdir [file join [ivdl::top] lib magic_checks.tcl] \
                     [dict create IVDL_MAGDIR $chkdir IVDL_CELL $cell IVDL_OUTDIR $cdir IVDL_CHECK_STEP conly]] code text
        set f [file join $cdir ${cell}_c.spice]
        if {[regexp {CHECK_CONLY_DONE} $text] && [file exists $f]} { dict set res c_spice $f }
    }
    return $res
}
