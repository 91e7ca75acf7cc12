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
#   flow       instead of layouts: the lab's own sign-off flow (repo-relative
#              script and options; `-work DIR` is added).  The hand-over runs
#              it (lab5::signoff_layout) and takes the layout only when every
#              sign-off row of the flow PASSes, so a change in that lab (a
#              leaf resized, buffers added) is followed, never copied
#   sources    with flow: the files/folders whose contents key the cached run
#   made_by    the command that builds the layout (printed when it is missing)
# A block whose layout does not exist yet gets FAIL rows "not yet available".
proc lab5::blocks {} {
    return {
        delaycell {
            lab lab1 cell delaycell
            schematic labs/lab1-delaycell/reference/delaycell.spice symbol ""
            flow {labs/lab5-handover/leaf_signoff.tcl}
            sources {labs/lab5-handover/leaf_signoff.tcl labs/lab1-delaycell/reference
                     lib/eda.tcl lib/magic_checks.tcl lib/magic_conly.tcl lib/pdk.tcl lib/spice.tcl lib/rcx.tcl
                     lib/rows.tcl lib/spec.tcl spec/spec.tcl}
            made_by "the Lab 1 leaf's layout sign-off (leaf_signoff.tcl: Lab 1 reference script, the Lab 1 grader's layout checks)"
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
            flow {labs/lab2-ilfd/layout/flow.tcl signoff -rc 0}
            sources {labs/lab2-ilfd/layout labs/lab2-ilfd/reference labs/lab1-delaycell/reference
                     lib/eda.tcl lib/magic_checks.tcl lib/magic_conly.tcl lib/pdk.tcl lib/spice.tcl lib/rcx.tcl
                     lib/rows.tcl lib/spec.tcl spec/spec.tcl}
            made_by "Lab 2 layout/flow.tcl signoff"
        }
        prescaler {
            lab lab3 cell prescaler
            schematic labs/lab3-prescaler/reference/prescaler.spice symbol prescaler.sym
            flow {labs/lab3-prescaler/layout_flow.tcl}
            sources {labs/lab3-prescaler/layout_flow.tcl labs/lab3-prescaler/layout labs/lab3-prescaler/reference
                     lib/eda.tcl lib/magic_checks.tcl lib/magic_conly.tcl lib/pdk.tcl lib/spice.tcl lib/rcx.tcl
                     lib/rows.tcl lib/spec.tcl spec/spec.tcl}
            made_by "Lab 3 layout_flow.tcl"
        }
        divider {
            lab lab4 cell divider
            schematic labs/lab4-divider/reference/divider.spice symbol divider.sym
            flow {labs/lab5-handover/divider_flow.tcl} saves 1
            sources {labs/lab5-handover/divider_flow.tcl labs/lab5-handover/divider_layout.tcl labs/lab5-handover/handover.tcl
                     labs/lab4-divider/reference labs/lab4-divider/counters_flow.tcl labs/lab4-divider/extract_rc.tcl
                     labs/lab4-divider/vlog2spice.tcl
                     labs/lab2-ilfd/layout labs/lab2-ilfd/reference labs/lab1-delaycell/reference
                     labs/lab3-prescaler/layout_flow.tcl labs/lab3-prescaler/layout labs/lab3-prescaler/reference
                     lib/eda.tcl lib/magic_checks.tcl lib/magic_conly.tcl lib/pdk.tcl lib/spice.tcl lib/rcx.tcl
                     lib/rows.tcl lib/spec.tcl spec/spec.tcl}
            made_by "the whole-divider assembly (divider_flow.tcl: the signed-off ILFD and prescaler layouts, the routed counters, top wiring; Magic and KLayout DRC, hierarchical LVS, RC extraction checked against C-only)"
        }
    }
}

# The layout of a block (absolute .mag or GDS), or "".  A block with a
# flow: the signed-off layout of lab5::signoff_layout (the flow is run when
# its sources changed since the last run); else the first existing
# candidate.
proc lab5::layout_of {b} {
    set d [dict get [blocks] $b]
    if {[dict exists $d flow]} {
        set r [signoff_layout $b]
        return [expr {[dict get $r ok] ? [dict get $r layout] : ""}]
    }
    foreach rel [dict get $d layouts] {
        set f [file join [ivdl::top] $rel]
        if {[file isfile $f]} { return $f }
    }
    return ""
}

# The extracted LVS netlist beside a Magic layout (.../magic/layout/CELL.mag
# -> .../magic/check/CELL_lvs.spice, where lib/magic_checks.tcl writes it), or "".
proc lab5::lvs_netlist_of {b} {
    set lay [layout_of $b]
    if {$lay eq "" || ![string match *.mag $lay]} { return "" }
    set cell [dict get [blocks] $b cell]
    set f [file join [file dirname [file dirname $lay]] check ${cell}_lvs.spice]
    return [expr {[file isfile $f] ? $f : ""}]
}

# Reason for a block without layout: "not yet available" when nothing
# builds it, else why its sign-off flow gave none.
proc lab5::missing_layout {b} {
    set d [dict get [blocks] $b]
    if {[dict exists $d flow]} {
        set r [signoff_layout $b]
        return "layout of $b not signed off: [dict get $r why] ([dict get $d made_by], log [dict get $r log])"
    }
    return "layout of $b not yet available: no [join [dict get $d layouts] " or "] (made by [dict get $d made_by])"
}

# Key of a flow block's sources: md5 over the names and contents of every
# file under its sources (sorted), so an edit anywhere re-runs the flow.
proc lab5::sources_key {b} {
    package require md5
    set files {}
    foreach rel [dict get [blocks] $b sources] {
        set p [file join [ivdl::top] $rel]
        if {[file isfile $p]} { lappend files $p; continue }
        lappend files {*}[split [string trim [exec find $p -type f -not -name *.pyc]] \n]
    }
    set ctx [md5::MD5Init]
    foreach f [lsort $files] {
        md5::MD5Update $ctx "[string range $f [string length [ivdl::top]] end]\n"
        set fh [open $f rb]; md5::MD5Update $ctx [read $fh]; close $fh
    }
    return [string tolower [string range [md5::Hex [md5::MD5Final $ctx]] 0 11]]
}

# Run (or reuse) a block's sign-off flow.  The run goes into
# build/lab5/layouts/BLOCK-KEY (KEY = sources_key), its verdict into
# result.tcl there; a second grader asking for the same key waits for the
# first (lock file with the owner's pid) instead of running it twice.
# Returns dict ok 0|1 layout MAG why TEXT log FILE seconds S cached 0|1.
proc lab5::signoff_layout {b} {
    variable signoff_memo
    if {[info exists signoff_memo($b)]} { return $signoff_memo($b) }
    set d [dict get [blocks] $b]
    set cell [dict get $d cell]
    set key [sources_key $b]
    set dir [ivdl::build lab5 layouts $b-$key]
    set res [file join $dir result.tcl]
    set lock [file join [file dirname $dir] $b-$key.lock]
    set waited 0
    while {![file exists $res]} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} fh]} {
            puts $fh [pid]; close $fh
            set r [_run_signoff $b $dir]
            set fh [open $res.tmp w]; puts -nonewline $fh $r; close $fh
            file rename -force $res.tmp $res
            file delete $lock
            # runs of older sources are of no use any more
            foreach old [glob -nocomplain -type d -directory [file dirname $dir] $b-*] {
                if {$old ne $dir} { file delete -force $old }
            }
            break
        }
        # another grader is running this flow: wait, unless it died
        set owner ""
        catch { set fh [open $lock r]; set owner [string trim [read $fh]]; close $fh }
        if {$owner ne "" && ![file exists /proc/$owner]} { file delete $lock; continue }
        if {$waited == 0} { puts stderr "lab5: waiting for the $b sign-off flow run by pid $owner" }
        after 5000
        incr waited 5
        if {$waited > 2400} { return [dict create ok 0 layout "" why "waited $waited s for the $b flow of pid $owner" log $lock seconds 0 cached 0] }
    }
    set fh [open $res r]; set r [read $fh]; close $fh
    if {![dict exists $r cached]} { dict set r cached 1 }
    set signoff_memo($b) $r
    return $r
}

proc lab5::_run_signoff {b dir} {
    set d [dict get [blocks] $b]
    set cell [dict get $d cell]
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir flow.log]
    set flow [dict get $d flow]
    set script [file join [ivdl::top] [lindex $flow 0]]
    puts stderr "lab5: running the $b sign-off flow ([lindex $flow 0]) into $dir"
    # a flow that saves its rows (-save) leaves them beside its log: the
    # divider's sign-off rows, which `make test` keeps as the graders' present rows
    set save {}
    if {[dict exists $d saves] && [dict get $d saves]} { set save [list -save [file join $dir rows.rows]] }
    set t0 [clock milliseconds]
    set rc [catch {exec timeout -k 5 2400 tclsh $script {*}[lrange $flow 1 end] -work [file join $dir work] {*}$save \
                       < /dev/null >& $log} msg]
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set fh [open $log r]; set text [read $fh]; close $fh
    set rows [regexp -all -inline -line {^(?:PASS|FAIL)\s+\S+.*$} $text]
    set fails [lsearch -all -inline -glob $rows FAIL*]
    set mag [file join $dir work magic layout $cell.mag]
    set why ""
    if {$rc} {
        set why "flow exited non-zero[expr {[llength $fails] ? "" : ": [string range [string trim $msg] end-200 end]"}]"
    }
    if {![llength $rows]} { set why [string trim "$why; the flow printed no sign-off row" "; "] }
    if {[llength $fails]} {
        set why [string trim "$why; [join [lmap l [lrange $fails 0 2] {regsub -all {\s+} [string range $l 0 140] " "}] "; "]" "; "]
    }
    if {$why eq "" && ![file isfile $mag]} { set why "the flow left no $cell.mag" }
    set ok [expr {$why eq ""}]
    return [dict create ok $ok layout [expr {$ok ? $mag : ""}] why $why log $log seconds $secs cached 0 \
                rows [lmap l $rows {lrange $l 0 2}]]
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
    set ports {}; set uses {}; set classes {}
    foreach {- i n u c} [regexp -all -inline -line {^VIEW_PORT (\d+) (\S+) (\S+) (\S+)} $text] {
        lappend ports $n; dict set uses $n $u; dict set classes $n $c
    }
    if {![regexp -line {^VIEW_BBOX (\S+) (\S+)} $text -> w h]} { error "Magic ($mode) printed no bounding box" }
    set r [dict create ports $ports uses $uses classes $classes bbox [list $w $h]]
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
# Directions and uses the LEF carries, from the hand-over's reference symbol
# of the block (Lab 1's for the leaf): lines "NAME CLASS USE", or "" when the
# block has no symbol (the counters: their P&R ports keep what OpenROAD gave).
proc lab5::port_dirs {cell} {
    variable here
    set sym [expr {$cell eq "delaycell" ? [file join $here .. lab1-delaycell reference delaycell.sym] \
                       : [file join $here reference $cell.sym]}]
    if {![file isfile $sym] || [catch {sym_pins $sym} pins]} { return "" }
    set l {}
    foreach p $pins {
        lassign $p n d
        set use [expr {$n eq "VDD" ? "power" : ($n eq "VSS" ? "ground" : "signal")}]
        set class [dict get {in input out output inout bidirectional} $d]
        lappend l "$n $class $use"
    }
    return [join $l \n]
}

proc lab5::layout_view {cell layout dir} {
    set dirs [port_dirs $cell]
    set key [list $layout [file size $layout] [file mtime $layout] [_slurp [file join $::lab5::here lef_magic.tcl]] $dirs]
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
    set extra {}
    if {$dirs ne ""} {
        file mkdir $cdir
        set df [file join $cdir port_dirs.txt]
        set fh [open $df w]; puts $fh $dirs; close $fh
        set extra [list IVDL_PORT_DIRS_FILE $df]
    }
    set v [magic_view write $cell $dir IVDL_LAYOUT $layout {*}$extra]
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
    set info {}
    # each PIN ... END name block (line by line: a regexp over a P&R LEF is slow):
    # DIRECTION, USE, and the shapes and layers of its PORT
    set cur ""; set obs 0
    foreach line [split $body \n] {
        set l [string trim $line]
        if {$cur eq ""} {
            if {[regexp {^PIN\s+(\S+)$} $l -> cur]} {
                lappend pins $cur
                dict set info $cur [dict create direction "" use "" shapes 0 layers {}]
            } elseif {$l eq "OBS"} { set obs 1 }
            continue
        }
        if {$l eq "END $cur"} { set cur ""; continue }
        if {[regexp {^DIRECTION\s+(\S+)\s*;} $l -> x]} { dict set info $cur direction $x }
        if {[regexp {^USE\s+(\S+)\s*;} $l -> x]} { dict set info $cur use $x }
        if {[regexp {^(RECT|POLYGON)\M} $l]} { dict set info $cur shapes [expr {[dict get $info $cur shapes] + 1}] }
        if {[regexp {^LAYER\s+(\S+)\s*;} $l -> x] && $x ni [dict get $info $cur layers]} { dict lappend info $cur layers $x }
    }
    return [dict create pins $pins size [list $w $h] info $info obs $obs]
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
    # every pin has a shape on a layer; the macro has an obstruction
    dict for {pin x} [dict get $p info] {
        if {[dict get $x shapes] == 0} { set ok 0; lappend notes "PIN $pin has no shape (no RECT/POLYGON in its PORT)" }
    }
    if {![dict get $p obs]} { set ok 0; lappend notes "MACRO $cell has no OBS (obstruction) section" }
    # directions and uses as set from the symbol (where the layout view has them)
    set lefdir {input INPUT output OUTPUT bidirectional INOUT}
    if {[dict exists $layout classes]} {
        dict for {pin c} [dict get $layout classes] {
            if {![dict exists $p info $pin]} continue
            set want [expr {[dict exists $lefdir $c] ? [dict get $lefdir $c] : ""}]
            set got [dict get $p info $pin direction]
            if {$want ne "" && $got ne $want} { set ok 0; lappend notes "PIN $pin DIRECTION '$got', the symbol says $want" }
            set u [string toupper [dict get $layout uses $pin]]
            if {$u in {POWER GROUND} && [dict get $p info $pin use] ne $u} {
                set ok 0; lappend notes "PIN $pin USE '[dict get $p info $pin use]', expected $u"
            }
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
    # the bench takes well under a second: a model that hangs is killed
    # (120 s, or IVDL_JOB_TIMEOUT when smaller)
    set tmo 120
    if {[info exists ::env(IVDL_JOB_TIMEOUT)] && [string is integer -strict $::env(IVDL_JOB_TIMEOUT)]} {
        set tmo [expr {min($tmo, max(1, $::env(IVDL_JOB_TIMEOUT)))}]
    }
    if {[catch {exec timeout -k 2 $tmo vvp -n [file join $dir seq.vvp] +S=$s 2>@1} out]} {
        if {[regexp {^\s*$} $out]} { set out "killed after $tmo s (a model that never reaches the third out edge?)" }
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
# ngspice; within 0.4 of a whole count, else the fraction is kept).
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
# Tolerance 0.4: ngspice edges are interpolated crossings at a max step of
# Tin/3, after the per-phase converters and the logic; a period (difference of
# two edges) was measured up to 0.25 from whole (31.75 in a run of 32s whose
# output periods sum to 512), so 0.25 called a numerical error a miscount.  A
# real miscount is a whole input cycle; 0.4 still keeps half-cycle glitches.
proc lab5::_whole {q} {
    set r [expr {round($q)}]
    if {abs($q - $r) < 0.4} { return $r }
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
    lab4::vlog2spice $counters_v $net -ports $lab4::counters_pins -include 0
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
        # hang guard, not a limit on the design: a sequence at tt took up to ~600 s on one
        # core in a slow hour (ff runs longer: its open-list entry)
        set rr [ivdl::spice::run_jobs $torun -area [file join $area runs] -timeout 7200]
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
