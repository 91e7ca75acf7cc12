# delaycell leaf: generator and sign-off commands

All outputs go under build/ (git-ignored). From the repository root:

    # everything (layout, Magic DRC and extraction, KLayout, netgen, benches), PASS/FAIL rows
    tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference

Single steps (what the grader runs through lib/eda.tcl):

    IVDL_SIZES=<sizes> IVDL_OUTDIR=<abs out>/layout magic -dnull -noconsole \
        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc labs/lab1-delaycell/reference/layout_delaycell.tcl
    IVDL_MAGDIR=<abs out>/layout IVDL_CELL=delaycell IVDL_OUTDIR=<abs out>/check \
        [IVDL_FAULT=$PWD/tests/cases/lab1/plant_fault.tcl IVDL_FAULT_KIND=<kind>] \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lib/magic_checks.tcl
        # prints DRC_COUNT n (drc(full), counted from drc listall why), writes check/delaycell.gds,
        # delaycell_lvs.spice (ext2spice lvs, hierarchy off, subcircuit top on), delaycell_rc.spice (extresist)
    klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=<out>/check/delaycell.gds \
        -rd top_cell=delaycell -rd report=<abs out>/check/delaycell.lyrdb -rd feol=true -rd beol=true \
        -rd offgrid=true -rd floating_met=true -rd thr=4          # count <item> in the lyrdb
    netgen -batch lvs "<out>/check/delaycell_lvs.spice delaycell" "labs/lab1-delaycell/reference/delaycell.spice delaycell" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl <out>/check/lvs.out

Pitfalls met while writing the generator:
- gencell in batch fails ("Can't place a cell on an exact copy of itself") when a cell with
  identical parameters already exists; the generator passes a dummy `ivdl_dev <name>` parameter
  so every device gets its own cell.
- `writeall force <cell>` writes device cells in lambda units (no `magscale` line); parse with
  that in mind (1 lambda = 2 internal units).
- `what -list` reports the selection, not the box: `select area metal1` first.
- `findlabel` needs the box tool; use `goto LABEL` in batch.
- The kit devices appear in netgen output as "placeholder, treated as a black box": a verdict
  regexp on "black box" (lib/eda.tcl lvs_verdict) would fail every good run.
