# An empty open list: `make release` may go on (tests/test_open.tcl, -dry-run).
set ::ivdl_open_rows {}
