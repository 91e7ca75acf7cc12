# PDK paths, repository paths and the corner set.
namespace eval ivdl {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    namespace export *
}

# Repository root and build folder (git-ignored; every generated file lives there).
proc ivdl::top {} { variable top; return $top }
proc ivdl::build {args} {
    set d [file join [top] build {*}$args]
    file mkdir $d
    return $d
}

proc ivdl::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)]} { set r $::env(PDK_ROOT) } else { set r /opt/pdk }
    if {![file isdirectory [file join $r sky130A]]} {
        error "PDK not found: $r/sky130A is missing (set PDK_ROOT)"
    }
    return $r
}
proc ivdl::pdk {args} { return [file join [pdk_root] sky130A {*}$args] }
proc ivdl::model_lib {} { return [pdk libs.tech combined sky130.lib.spice] }
# The kit's library cut down to one corner's section (build/models/sky130_CORNER.lib.spice):
# the section's lines as they are, each relative .include made absolute, so the kit's files
# are read where they lie.  Why: ngspice reads the include files of every section of a .lib
# file, not only the one called; the kit's file has 19 sections, and loading it cost 7.9 s
# per ngspice run against 0.36 s for one section (a deck with no devices; a Lab 1 gain deck
# 8.9 s against 0.7 s, every RESULT the same).  Written to a temporary name and renamed, so
# that workers writing it at once leave one whole file (the content is the same); rewritten
# when the kit's file changes (its path, size and time are on the first line).
proc ivdl::corner_lib {corner} {
    set kit [model_lib]
    set out [file join [build models] sky130_$corner.lib.spice]
    set stamp "* one section ($corner) of $kit, [file size $kit] bytes, mtime [file mtime $kit]"
    if {[file readable $out]} {
        set fh [open $out r]; set first [gets $fh]; close $fh
        if {$first eq $stamp} { return $out }
    }
    set fh [open $kit r]; set text [read $fh]; close $fh
    set lines [list $stamp]
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+(\S+)\s*$} $line -> name]} { set in [expr {$name eq $corner}] }
        if {!$in} continue
        if {[regexp {^(\.include\s+)"?([^"\s]+)"?\s*$} $line -> inc path] && [file pathtype $path] eq "relative"} {
            set line "$inc[file join [file dirname $kit] $path]"
        }
        lappend lines $line
        if {[regexp {^\.endl\M} $line]} break
    }
    if {[llength $lines] < 3 || ![regexp {^\.endl\M} [lindex $lines end]]} {
        error "model library $kit has no section '.lib $corner'"
    }
    set tmp $out.[pid].tmp
    set fh [open $tmp w]; puts $fh [join $lines \n]; close $fh
    file rename -force $tmp $out
    return $out
}
proc ivdl::magicrc {} { return [pdk libs.tech magic sky130A.magicrc] }

# Number of parallel jobs: IVDL_JOBS overrides, else the cores we may use.
proc ivdl::njobs {} {
    if {[info exists ::env(IVDL_JOBS)] && [string is integer -strict $::env(IVDL_JOBS)]} {
        return [expr {max(1, $::env(IVDL_JOBS))}]
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { set n 2 }
    return $n
}

# Short form (CI, `make test`) or full form (`make`): IVDL_FORM=short|full.
proc ivdl::form {} {
    if {[info exists ::env(IVDL_FORM)] && $::env(IVDL_FORM) eq "full"} { return full }
    return short
}

# A corner point: process, supply, temperature.
proc ivdl::corner {process vdd temp} {
    return [dict create process $process vdd $vdd temp $temp \
                name [format %s_%sV_%sC $process $vdd $temp]]
}

# Corner sets.  "three": typical and the two extremes of speed, each with
# the supply and temperature that make it slowest / fastest.
# IVDL_CORNERS=<set> replaces the sweep sets (three, five) with another set:
# the tests grade known-bad and bad-input cases at typical only, where the
# fault is what is tested and not the corner.
proc ivdl::corners {set} {
    if {$set in {three five} && [info exists ::env(IVDL_CORNERS)] && $::env(IVDL_CORNERS) ne ""} {
        set set $::env(IVDL_CORNERS)
    }
    switch -- $set {
        typical { return [list [corner tt 1.8 27]] }
        three {
            return [list [corner tt 1.8 27] [corner ss 1.62 125] [corner ff 1.98 -40]]
        }
        five {
            # the three plus the skewed corners at their worst supply/temperature
            return [concat [corners three] [list [corner sf 1.62 125] [corner fs 1.98 -40]]]
        }
        pvt16 {
            set l {}
            foreach p {ss ff sf fs} { foreach v {1.62 1.98} { foreach t {-40 125} {
                lappend l [corner $p $v $t]
            }}}
            return $l
        }
        pvt_short {
            # short form: the four points that bound the frequency and the
            # headroom (slowest, fastest, the two skewed at low VDD / hot)
            return [list [corner ss 1.62 125] [corner ff 1.98 -40] \
                        [corner sf 1.62 125] [corner fs 1.98 -40]]
        }
        default { error "unknown corner set '$set' (typical three five pvt16 pvt_short)" }
    }
}

# The names a block netlist may call as kit devices, read from the kit where it lies:
# every .subckt and every top-level .model of a primitive device, sky130_fd_pr__* (bin
# suffix .N cut; not the legacy parasitic models such as mcm1f, which stand for wiring),
# of the files the model library's tt section includes (the same files at every corner),
# and every .subckt of the kit's sky130_fd_sc_hd.spice.  Returns dict {subckt NAMES model NAMES},
# names lower-case; read once per process.
proc ivdl::kit_devices {} {
    variable kit_devices
    if {[info exists kit_devices]} { return $kit_devices }
    set subckts {}; set models {}
    set todo [list [corner_lib tt] [pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set seen {}
    while {[llength $todo]} {
        set todo [lassign $todo f]
        if {[dict exists $seen $f]} continue
        dict set seen $f 1
        set fh [open $f r]; set text [read $fh]; close $fh
        set depth 0
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
                lappend todo [file join [file dirname $f] $inc]
            } elseif {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} {
                dict set subckts [string tolower $n] 1
                incr depth
            } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
                incr depth -1
            } elseif {$depth <= 0 && [regexp -nocase {^\s*\.model\s+(sky130_fd_pr__\S+)} $line -> n]} {
                dict set models [string tolower [regsub {\.\d+$} $n ""]] 1
            }
        }
    }
    if {![dict size $subckts]} { error "no device found in the kit's model library [model_lib]" }
    set kit_devices [dict create subckt $subckts model $models]
    return $kit_devices
}
