# Lab 1 bad inputs that only its submission can have (sizes file, Magic
# layout script); the generic ones are in generic.tcl.
#   badinput_lab1_make CASE DIR   edits DIR, a copy of the reference

proc badinput_lab1_make {name dir} {
    switch -- $name {
        missing_sizes      { file delete [file join $dir sizes.tcl] }
        magic_script_error {
            # halfway through the script: a command that does not exist
            badinput_edit [file join $dir layout_delaycell.tcl] {^# -+ rows} "paint_everything_now\n&"
        }
        mag_does_not_load {
            # the script hands over a drawn delaycell.mag shipped in the
            # folder, and that file is not a Magic layout (a GDS saved as .mag)
            set fh [open [file join $dir delaycell.mag] w]
            fconfigure $fh -translation binary
            puts -nonewline $fh "\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02\xe6\x00\x0c\x00\x0e\x00\x10"
            close $fh
            set fh [open [file join $dir layout_delaycell.tcl] w]
            puts $fh {file copy -force [file join [file dirname [info script]] delaycell.mag] $::env(IVDL_OUTDIR)}
            puts $fh {quit -noprompt}
            close $fh
        }
        sizes_not_tcl      { badinput_edit [file join $dir sizes.tcl] {^set sizes \{} "set sizes \{\{" }
        default { error "unknown bad-input case lab1 $name" }
    }
}
