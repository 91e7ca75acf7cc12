# An entry naming no spec row: the list must not load.
set ::ivdl_open_rows {
    {id ilfd_curent cond "tt" measured 2.5 source tool reason "typo in the id" evidence "x"}
}
