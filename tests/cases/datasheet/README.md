# Datasheet check fixtures (tests/test_datasheet.tcl)

Small inputs for `dsheet::check` (labs/lab5-handover/datasheet.tcl).  The
figures are invented for the test, not measured: they only have the shape of
what the graders save.

- `results/*.rows`: rows files as `ivdl::rows::finish` writes them (the
  provenance line `# ivdl-rows form short commit fixture ...`, then one Tcl
  list a line holding the dict `id verdict measured cond`); lab2.rows has two
  lock bands (the lock-range plot), a point check of the lock row and the
  phase error at tt as schematic, RC-extracted and Monte Carlo entries (which
  one is typ), lab3.rows the ratio at tt from the schematic (MC=0, MC=1) and
  the extracted block (MC=1), lab1.rows an unmeasured entry.
- `lab5/sequence_tt_1.8V_27C.txt`: the Lab 5 grader's sequence lines, after its provenance line (N = 512
  and 519: the supply-current lines, the sequence section and its plot).
- `lab5/lef/delaycell.lef`: a two-pin LEF (the area table and a LEF read back
  through the inputs file).

The tests copy these into build/cases/datasheet and plant the faults there:
a spec row's line deleted, a figure edited, rows "saved now" that differ
from the ones the datasheet was generated from.
