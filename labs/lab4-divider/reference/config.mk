# OpenROAD flow (ORFS) configuration of the Lab 4 counters, platform sky130hd.
# Run (the driver labs/lab4-divider/counters_flow.tcl does this):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/config.mk WORK_HOME=<abs build dir>
# A small fixed die keeps the run short (CI: 2 cores): ~30 cells in 50 x 50 um,
# large enough for one met4/met5 power strap of the platform's PDN (pitch 27 um).
export DESIGN_NAME     = divider_counters
export DESIGN_NICKNAME = lab4_counters
export PLATFORM        = sky130hd

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))counters.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))counters.sdc

export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# no adders / no fill-in-the-blank extras: keep the run short
export ADDER_MAP_FILE :=
export SKIP_LAST_GASP = 1

# a 40-cell block needs neither timing- nor routability-driven global
# placement (their iterations were most of the placement time)
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
