# An open list with one row: `make release` must refuse it (tests/test_open.tcl).
set ::ivdl_open_rows {
    {id ilfd_current cond "tt_1.8V_27C RC-extracted" measured 2.5 source tool
     reason "a made-up entry for the release gate's test"
     evidence "tests/test_open.tcl"}
}
