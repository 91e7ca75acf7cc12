# Lab 2 bad inputs that only its submission can have (the Magic script of the
# array); the generic SPICE ones are in generic.tcl.
#   badinput_lab2_make CASE DIR   edits DIR, a copy of the reference

proc badinput_lab2_make {name dir} {
    set script [file join $dir layout_ilfd.tcl]
    switch -- $name {
        magic_script_error {
            # halfway through the script (after the cell is opened, before
            # anything is placed): a command that does not exist
            badinput_edit $script {^# -+ placement} "place_all_cells_now\n&"
        }
        mag_does_not_load {
            # the script hands over a drawn ilfd.mag shipped in the folder,
            # and that file is not a Magic layout (a GDS saved as .mag)
            set fh [open [file join $dir ilfd.mag] w]
            fconfigure $fh -translation binary
            puts -nonewline $fh "\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02\xe6\x00\x0c\x00\x0e\x00\x10"
            close $fh
            set fh [open $script w]
            puts $fh {file copy -force [file join [file dirname [info script]] ilfd.mag] $::env(IVDL_OUTDIR)}
            puts $fh {quit -noprompt}
            close $fh
        }
        ideal_in_leaf {
            # the leaf handed in beside the array (the grader takes it before Lab 1's), with
            # a capacitor on its output: the leaf is checked as the array and its bias are
            file copy -force [file join $::badinput_top labs lab1-delaycell reference delaycell.spice] $dir
            badinput_edit [file join $dir delaycell.spice] {^(\.ends delaycell)} "CL OUTP VSS 5f\n\\1"
        }
        diode_in_bias {
            # a clamp diode on a model of its own in the bias (the .model in the bench's place)
            badinput_edit [file join $dir ilfd_bias.spice] {^(\.ends ilfd_bias)} "DSU VSS SU dclamp\n\\1"
        }
        default { error "unknown bad-input case lab2 $name" }
    }
}
