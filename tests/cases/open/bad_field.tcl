# An entry without its reason: the list must not load.
set ::ivdl_open_rows {
    {id ilfd_current cond "tt" measured 2.5 source tool evidence "x"}
}
