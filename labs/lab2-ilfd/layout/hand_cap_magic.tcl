# hand_cap_magic.tcl -- the Magic side of hand_cap.tcl: writes one net's geometry of a
# flattened layout, for a hand count of its wiring capacitance.
#
#   HC_MAGDIR=/abs/dir-with-mag HC_CELL=ilfd HC_NET=o1p HC_OUTDIR=/abs/out \
#   HC_ALIASES="allm1 *poly ..." \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         labs/lab2-ilfd/layout/hand_cap_magic.tcl
#
# In HC_OUTDIR (the .mag directory is only read: the cells are copied first):
#   hc_net.mag   the paint electrically connected to the label HC_NET in the cell
#                flattened (top labels only, as the RC extraction does): `goto` the
#                label, `select net`, `select save` (every tile once, on its home plane)
#   hc_other.mag the flattened cell with that net deleted: every other conductor
# Printed lines (parsed by hand_cap.tcl):
#   HC_SCALE um_per_unit     microns per coordinate unit of the saved .mag files
#   HC_LAMBDA um_per_lambda  microns per lambda (for a tech file without `units microns`)
#   HC_LABEL x1 y1 x2 y2     the label's box in those units (checked against hc_net.mag)
#   HC_CANON name canonical  the canonical name of each type written in hc_net/hc_other.mag
#   HC_ALIAS token: types    the types of each type list of the tech file's extract
#                            section (HC_ALIASES), as Magic expands them
#   The current style is "ngspice()".   (Magic's own line: the extract style in use)
#   HC_DONE | HC_ERROR why
set magdir [file normalize $::env(HC_MAGDIR)]
set cell   $::env(HC_CELL)
set net    $::env(HC_NET)
set outdir [file normalize $::env(HC_OUTDIR)]
file mkdir $outdir
foreach f [glob -directory $magdir *.mag] { file copy -force $f $outdir }
cd $outdir
file delete -force hc_flat.mag hc_net.mag hc_other.mag
load $cell
select top cell
set bb [box values]
if {[lindex $bb 2] - [lindex $bb 0] <= 1} {
    puts "HC_ERROR $cell.mag did not load or holds no layout"
    quit -noprompt
}
flatten -dotoplabels hc_flat
load hc_flat
units internal
# microns per internal unit, from a large box (the rounding of `units microns` is
# then far below the figures' precision)
box 0 0 10000000 10000000
units microns
set um [lindex [box values] 2]
units lambda
set lam [lindex [box values] 2]
units internal
puts [format "HC_SCALE %.9g" [expr {$um / 1e7}]]
puts [format "HC_LAMBDA %.9g" [expr {double($um) / $lam}]]
select clear
if {[catch {goto $net} err]} {
    puts "HC_ERROR no label $net in $cell: $err"
    quit -noprompt
}
# `goto` a label that is not there leaves the box where it was (the 1e7 box above)
if {[box values] eq {0 0 10000000 10000000}} {
    puts "HC_ERROR no label $net in $cell"
    quit -noprompt
}
puts "HC_LABEL [box values]"
select net
select save hc_net
# the rest of the layout (every other net, the substrate taps, the wells): what the
# net couples to and what shields it
delete
select clear
save hc_other
# canonical names of the types written (the .mag files use short names, the tech
# file's type lists expand to canonical ones)
set seen {}
foreach f {hc_net.mag hc_other.mag} {
    set fh [open $f r]; set t [read $fh]; close $fh
    foreach {- ty} [regexp -all -inline -line {^<< (\S+) >>$} $t] {
        if {$ty in {checkpaint labels properties end} || [dict exists $seen $ty]} continue
        dict set seen $ty 1
        if {![catch {tech layers $ty} c]} { puts "HC_CANON $ty $c" }
    }
}
if {[info exists ::env(HC_ALIASES)]} {
    foreach a $::env(HC_ALIASES) {
        if {[catch {tech layers $a} c]} { set c "" }
        puts "HC_ALIAS $a: $c"
    }
}
# the extract style in use (Magic prints 'The current style is "NAME(VARIANT)".')
extract style
puts "HC_DONE"
quit -noprompt
