#!/usr/bin/env tclsh
# Print the whole spec table: limit in force, brief's figure, and the figures
# the graders saved under build/results/ (rows no lab measured yet say so).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require ivdl
ivdl::rows::table [lsort [glob -nocomplain [file join [ivdl::top] build results *.rows]]]
