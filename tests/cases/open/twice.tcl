# The same row and condition twice: the list must not load.
set ::ivdl_open_rows {
    {id ilfd_current cond "tt" measured 2.5 source tool reason "one" evidence "x"}
    {id ilfd_current cond "tt" measured 2.6 source tool reason "two" evidence "x"}
}
