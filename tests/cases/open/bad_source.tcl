# An entry with a source that is not one of test make tool notrun.
set ::ivdl_open_rows {
    {id ilfd_current cond "tt" measured 2.5 source ci reason "unknown source" evidence "x"}
}
