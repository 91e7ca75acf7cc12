# Checks on an extracted netlist before any figure is simulated on it: each net's
# capacitance in the R+C netlist (and in the C-only netlist per-net C figures are read
# from) against the C-only netlist of the same flat extraction, and the device
# terminals that sit behind the wiring R.
#
# Magic's R+C netlist (extresist, ext2spice extresist on) splits a net NAME into
# sub-nodes NAME.nK (inside the wiring) and NAME.tK (a device terminal); the C-only
# netlist keeps one node per net.  A capacitor is counted on each net it touches
# (coupling on both sides, to VSS on the signal side); one between two sub-nodes of
# the same net lies inside that net and is not part of its total.
namespace eval ivdl::rcx {}

# The net a node of an R+C netlist belongs to.
proc ivdl::rcx::net_of {node} {
    regexp {^(.+)\.[ntr][0-9]+$} $node -> node
    return [regsub {[#!]$} $node ""]
}

# SPICE value with an optional scale suffix, in the unit given (1e-15 for fF).
proc ivdl::rcx::value {text unit} {
    array set mult {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?} $text -> v s]} {
        error "not a SPICE value: $text"
    }
    set s [string tolower $s]
    return [expr {$v * ($s eq "" ? 1.0 : $mult($s)) / $unit}]
}

# Read a flat extracted netlist (one .subckt, or cards outside any).  Returns a dict:
#   caps {{a b fF} ...}  res {{a b ohm} ...}  devs {{name {node ...}} ...}
#   ports {pin ...} (of the .subckt, empty when there is none)
# Device terminals: an X card's nodes are all words before the first word with '=' and
# its model name (the last such word); M cards: the 4 nodes after the name.
proc ivdl::rcx::parse {file} {
    if {![file readable $file]} { error "no netlist $file" }
    set fh [open $file r]; set text [read $fh]; close $fh
    # join continuation lines, drop comments
    regsub -all {\n\+} $text " " text
    set d [dict create caps {} res {} devs {} ports {}]
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line "" line
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [string index [lindex $w 0] 0]]
        switch -- $k {
            c { dict lappend d caps [list [lindex $w 1] [lindex $w 2] [value [lindex $w 3] 1e-15]] }
            r { dict lappend d res  [list [lindex $w 1] [lindex $w 2] [value [lindex $w 3] 1.0]] }
            x {
                set nodes {}
                foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} break; lappend nodes $t }
                dict lappend d devs [list [lindex $w 0] [lrange $nodes 0 end-1]]
            }
            m { dict lappend d devs [list [lindex $w 0] [lrange $w 1 4]] }
            . {
                if {[string equal -nocase [lindex $w 0] .subckt]} { dict set d ports [lrange $w 2 end] }
            }
        }
    }
    return $d
}

# Total capacitance per net, fF (dict net -> fF).  A capacitor inside one net (both
# ends on sub-nodes of it) is left out.
proc ivdl::rcx::net_caps {parsed} {
    set tot [dict create]
    foreach c [dict get $parsed caps] {
        lassign $c a b ff
        set na [net_of $a]; set nb [net_of $b]
        if {$na eq $nb} continue
        foreach n [list $na $nb] {
            dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $ff}]
        }
    }
    return $tot
}

# Device terminals on nets that have wiring R: {on behind}.  A terminal sits behind
# the wiring when its node is a sub-node of the net's R network (NAME.tK / NAME.nK),
# not the net's own node (where the ports and a dead-end R stub would meet).
# count_once never puts a net's own node on a device terminal, so on a sound flat
# extraction every terminal is behind.
proc ivdl::rcx::terminals {parsed} {
    set rnets [dict create]
    foreach r [dict get $parsed res] {
        lassign $r a b
        if {[net_of $a] eq [net_of $b]} { dict set rnets [net_of $a] 1 }
    }
    set on 0; set behind 0
    foreach dv [dict get $parsed devs] {
        foreach n [lindex $dv 1] {
            if {![dict exists $rnets [net_of $n]]} continue
            incr on
            if {[regexp {\.[ntr][0-9]+$} $n]} { incr behind }
        }
    }
    return [list $on $behind]
}

# Compare an R+C netlist with the C-only netlist of the same layout.
#   tol   relative difference allowed per net (0.03)
#   floor nets whose C-only total is below this many fF are compared by absolute
#         difference (floor * tol): a fraction of an aF is not a 3 % question
# Returns a dict:
#   nets       number of nets compared (every net of either netlist)
#   worst      {net rc_fF c_fF rel} of the largest relative difference
#   bad        {{net rc_fF c_fF rel} ...} nets outside the tolerance
#   total_rc total_c   sum of all capacitors, fF
#   resistors  number of R in the R+C netlist
#   terminals  {on behind} (see terminals)
#   devices    {rc c} device counts
proc ivdl::rcx::compare {rcfile cfile {tol 0.03} {floor 0.1}} {
    set rc [parse $rcfile]
    set co [parse $cfile]
    set crc [net_caps $rc]
    set cc  [net_caps $co]
    set bad {}
    set worst {}
    set wrel -1
    set nets [lsort -unique [concat [dict keys $crc] [dict keys $cc]]]
    foreach net $nets {
        set a [expr {[dict exists $crc $net] ? [dict get $crc $net] : 0.0}]
        set b [expr {[dict exists $cc $net] ? [dict get $cc $net] : 0.0}]
        set diff [expr {abs($a - $b)}]
        set rel [expr {$b > 0 ? $diff / $b : ($a > 0 ? Inf : 0.0)}]
        set over [expr {$b >= $floor ? $rel > $tol : $diff > $floor * $tol}]
        if {$over} { lappend bad [list $net $a $b $rel] }
        if {$b >= $floor && $rel > $wrel} { set wrel $rel; set worst [list $net $a $b $rel] }
    }
    set sum {{p} { set s 0.0; foreach c [dict get $p caps] { set s [expr {$s + [lindex $c 2]}] }; return $s }}
    return [dict create nets [llength $nets] \
                worst $worst bad $bad \
                total_rc [apply $sum $rc] total_c [apply $sum $co] \
                resistors [llength [dict get $rc res]] \
                terminals [terminals $rc] \
                devices [list [llength [dict get $rc devs]] [llength [dict get $co devs]]]]
}

# Count each capacitance once in Magic's R+C extraction: rewrite the .res.ext that
# `extresist` wrote, before `ext2spice extresist on` reads it.
#
# Why: Magic 8.3's extresist gives every sub-node of a net an "rnode" capacitance that
# adds up to the net's coupling C ("coupling capacitors are added twice, moving the
# capacitance to the substrate", resis/ResReadSim.c); ext2spice then adds those to
# the net's own node (which keeps its C to substrate and every coupling capacitor):
# the coupling C is counted a second time, to VSS.  A net without a label is
# "killnode"d instead: its own node, with its C to substrate and its coupling
# capacitors, is dropped, and only the moved coupling C is left.
#
# The rewrite keeps Magic's R network and the weights with which it spread the C over
# the sub-nodes (each sub-node's share of the rnode C, i.e. of the wiring around
# it; a negative one counts as none), and puts back the net's C to substrate (from
# its "node" line in the .ext) in those shares: sub-node i gets G * w_i, and the net's own node, which ext2spice
# gives G from the .ext, gets G * w_own - G more.  A killed net keeps its own node
# instead, never on a device terminal (as Magic does for a labelled net: its own node
# is where the label is): the heaviest wiring sub-node (NAME.nK) is renamed to it; a
# net with terminal sub-nodes only (NAME.tK: the diffusion between two stacked
# transistors of a kit cell) gets a new node halfway along its largest resistor.
# Coupling capacitors stay on the net's own node, as written in the .ext.
# Returns a dict {nets N anchored K split J}: nets rewritten, killed nets given back
# their node, and those of them whose node splits a resistor.
proc ivdl::rcx::count_once {ext resext} {
    foreach f [list $ext $resext] { if {![file readable $f]} { error "no extraction file $f" } }
    set fh [open $ext r]; set et [read $fh]; close $fh
    set cs_ext 1.0
    regexp -line {^scale\s+\S+\s+(\S+)\s+\S+} $et -> cs_ext
    # net key (name without a trailing # or !) -> {name C_substrate_aF}
    set nodes [dict create]
    foreach {- name c} [regexp -all -inline -line {^(?:node|substrate)\s+"([^"]+)"\s+\S+\s+(\S+)} $et] {
        dict set nodes [regsub {[#!]$} $name ""] [list $name [expr {$c * $cs_ext}]]
    }
    set fh [open $resext r]; set rt [read $fh]; close $fh
    set cs_res 1.0
    regexp -line {^scale\s+\S+\s+(\S+)\s+\S+} $rt -> cs_res
    set killed [dict create]
    foreach {- n} [regexp -all -inline -line {^killnode\s+"([^"]+)"} $rt] { dict set killed $n 1 }
    # rnodes grouped by net: key -> {{name C_aF} ...}; their positions: name -> {x y}
    set groups [dict create]
    set pos [dict create]
    foreach {- n c x y} [regexp -all -inline -line {^rnode\s+"([^"]+)"\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)} $rt] {
        set key [regsub {[#!]$} [regsub {\.[ntr][0-9]+$} $n ""] ""]
        # a negative rnode C (Magic writes some) gets no share: ext2spice drops it
        dict lappend groups $key [list $n [expr {max(0.0, $c * $cs_res)}]]
        dict set pos $n [list $x $y]
    }
    # resistors by net: key -> {{a b ohm} ...}
    set res [dict create]
    foreach {- a b r} [regexp -all -inline -line {^resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)} $rt] {
        dict lappend res [regsub {[#!]$} [regsub {\.[ntr][0-9]+$} $a ""] ""] [list $a $b $r]
    }
    set newc [dict create]
    set rename {}
    set split [dict create]
    set anchored 0
    dict for {key subs} $groups {
        if {![dict exists $nodes $key]} { error "extresist net $key has no node in [file tail $ext]" }
        lassign [dict get $nodes $key] own g
        set w 0.0
        foreach s $subs { set w [expr {$w + [lindex $s 1]}] }
        if {[dict exists $killed $own]} {
            set wires [lsearch -all -inline -regexp -index 0 $subs {\.n[0-9]+$}]
            if {[llength $wires] || ![dict exists $res $key]} {
                set heavy [lindex [lsort -real -decreasing -index 1 [expr {[llength $wires] ? $wires : $subs}]] 0 0]
                lappend rename "\"$heavy\"" "\"$own\""
                set subs [lmap s $subs { expr {[lindex $s 0] eq $heavy ? [list $own [lindex $s 1]] : $s} }]
            } else {
                dict set split [lrange [lindex [lsort -real -decreasing -index 2 [dict get $res $key]] 0] 0 1] $own
                lappend subs [list $own 0.0]
            }
            dict unset killed $own
            incr anchored
        }
        set hasown 0
        foreach s $subs {
            lassign $s n c
            set share [expr {$w > 0 ? $c / $w : 1.0 / [llength $subs]}]
            set v [expr {$g * $share}]
            if {$n eq $own} { set v [expr {$v - $g}]; set hasown 1 }
            dict set newc $n $v
        }
        if {!$hasown} { error "extresist net $own keeps no node of its own and was not killed" }
    }
    set nsplit [dict size $split]
    set out {}
    foreach line [split [string trimright $rt \n] \n] {
        if {[regexp {^killnode\s+"([^"]+)"} $line -> n] && ![dict exists $killed $n]} continue
        if {[regexp {^resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)} $line -> a b r] && [dict exists $split [list $a $b]]} {
            # the killed net's own node, halfway along its largest resistor
            set own [dict get $split [list $a $b]]
            dict unset split [list $a $b]
            lassign [dict get $pos $a] xa ya
            lassign [dict get $pos $b] xb yb
            lappend out [format {rnode "%s" 0 %.6g %d %d 0} $own [expr {[dict get $newc $own] / $cs_res}] \
                             [expr {($xa + $xb) / 2}] [expr {($ya + $yb) / 2}]]
            lappend out [format {resist "%s" "%s" %.6g} $a $own [expr {$r / 2.0}]]
            lappend out [format {resist "%s" "%s" %.6g} $own $b [expr {$r / 2.0}]]
            continue
        }
        set line [string map $rename $line]
        if {[regexp {^rnode\s+"([^"]+)"\s+(\S+)\s+\S+\s+(.*)$} $line -> n r rest] && [dict exists $newc $n]} {
            set line [format {rnode "%s" %s %.6g %s} $n $r [expr {[dict get $newc $n] / $cs_res}] $rest]
        }
        lappend out $line
    }
    if {[dict size $split]} { error "count_once: no resistor [join [dict keys $split] { / }] in [file tail $resext]" }
    set fh [open $resext w]; puts $fh [join $out \n]; close $fh
    return [dict create nets [dict size $groups] anchored $anchored split $nsplit]
}

# The two rows of an extracted netlist's check, printed by each block's flow before
# any figure is simulated on its R+C netlist:
#   rcx_net_c      largest per-net difference of total C against the C-only netlist
#                  of the flat RC extraction (CFILE): of the R+C netlist, and of
#                  FIGFILE when given (the C-only netlist the flow reads per-net C
#                  figures from, a second extraction of the same layout), %
#   rcx_terminals  device terminals on nets with wiring R that sit on the net's own
#                  node (not behind a resistor)
# A netlist with no resistor at all is not an R+C netlist: rcx_terminals FAILs.
# Returns the compare dict of the R+C netlist (empty when a netlist is missing), with
# key fig: the compare dict of FIGFILE (empty without one).
proc ivdl::rcx::rows {rcfile cfile block {figfile ""}} {
    set cond "$block, R+C vs C-only"
    if {$rcfile eq "" || $cfile eq "" || ![file exists $rcfile] || ![file exists $cfile]} {
        set why "no R+C or C-only netlist ($rcfile / $cfile)"
        ivdl::rows::unmeasured rcx_net_c $why $cond
        ivdl::rows::unmeasured rcx_terminals $why $cond
        return {}
    }
    set d [compare $rcfile $cfile]
    set pct [worst_pct $d]
    set note [format "%d nets, %.1f vs %.1f fF in all" [dict get $d nets] [dict get $d total_rc] [dict get $d total_c]]
    append note [worst_note $d]
    dict set d fig {}
    if {$figfile ne ""} {
        if {![file exists $figfile]} {
            ivdl::rows::unmeasured rcx_net_c "no C-only netlist for the per-net C figures ($figfile)" $cond
            set pct ""
        } else {
            set f [compare $figfile $cfile]
            dict set d fig $f
            set pct [expr {max($pct, [worst_pct $f])}]
            append note [format "; figures' C-only netlist %s: %.1f fF in all" [file tail $figfile] [dict get $f total_rc]]
            append note [worst_note $f]
        }
    }
    if {$pct ne ""} { ivdl::rows::row rcx_net_c $pct $cond $note }
    lassign [dict get $d terminals] on behind
    set nr [dict get $d resistors]
    if {$nr == 0} {
        ivdl::rows::unmeasured rcx_terminals "the R+C netlist has no resistor" $cond
    } else {
        ivdl::rows::row rcx_terminals [expr {$on - $behind}] $cond \
            "$behind of $on terminals behind wiring R, $nr R"
    }
    return $d
}

# The largest per-net difference of a compare dict, %: of the nets outside the
# tolerance when there are any, else of the worst net.
proc ivdl::rcx::worst_pct {d} {
    set bad [lsort -real -decreasing -index 3 [dict get $d bad]]
    if {[llength $bad]} { return [expr {100.0 * [lindex $bad 0 3]}] }
    set w [dict get $d worst]
    return [expr {[llength $w] ? 100.0 * [lindex $w 3] : 0.0}]
}

# "; N nets off, worst NET a vs b fF" or "; worst NET a vs b fF" of a compare dict;
# "; every net equal" when no net differs by 1e-6 or more (which net is "worst" among
# equal ones would depend on the last bit of a sum, and the note must not).
proc ivdl::rcx::worst_note {d} {
    set bad [lsort -real -decreasing -index 3 [dict get $d bad]]
    if {[llength $bad]} {
        lassign [lindex $bad 0] n a b
        return [format "; %d nets off, worst %s %.3f vs %.3f fF" [llength $bad] $n $a $b]
    }
    if {[llength [dict get $d worst]]} {
        lassign [dict get $d worst] n a b rel
        if {$rel < 1e-6} { return "; every net equal" }
        return [format "; worst %s %.3f vs %.3f fF" $n $a $b]
    }
    return ""
}

# An error unless the R+C netlist passes both checks (and FIGFILE, when given, agrees
# with CFILE net by net): for flows that hand an extracted netlist to a bench, so that
# no figure is simulated on, or read from, a netlist that failed them.
proc ivdl::rcx::verify {rcfile cfile {figfile ""}} {
    set d [compare $rcfile $cfile]
    set why {}
    foreach b [lrange [lsort -real -decreasing -index 3 [dict get $d bad]] 0 2] {
        lappend why [format "net %s %.3f fF R+C vs %.3f fF C-only" {*}[lrange $b 0 2]]
    }
    if {$figfile ne ""} {
        foreach b [lrange [lsort -real -decreasing -index 3 [dict get [compare $figfile $cfile] bad]] 0 2] {
            lappend why [format "net %s %.3f fF in the figures' C-only netlist vs %.3f fF C-only" {*}[lrange $b 0 2]]
        }
    }
    lassign [dict get $d terminals] on behind
    if {[dict get $d resistors] == 0} { lappend why "no resistor" }
    if {$on != $behind} { lappend why "[expr {$on - $behind}] of $on device terminals not behind wiring R" }
    if {[llength $why]} { error "extracted netlist [file tail $rcfile] fails its check: [join $why {; }]" }
    return $d
}
