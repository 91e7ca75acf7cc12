# Figure cross-checks (issue 35): every figure a grader reports is held against a
# measurement that shares none of its bench's measuring code (tests/cases/figures/:
# common.tcl says how), tightly enough that a factor of 2, a swapped edge or sense and
# a min reported for a max FAIL.  Runs after both runners (tests/run_split.sh): the
# independent checks compare with the rows the lab tests saved in this run.
source [file join $here cases figures common.tcl]
foreach fig_file [lsort [glob -directory [file join $here cases figures] lab*.tcl]] { source $fig_file }
