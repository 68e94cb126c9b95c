PDK ?= sky130A
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG = signoff/thyristor_ring.toml
STAGE_LAYOUT = layout/thyristor_stage.tcl layout/stage_plan.tcl layout/draw.tcl layout/netlist.tcl cells/thyristor_stage.spice
LIBRARY_LAYOUT = layout/thyristor_stage.tcl layout/stage_plan.tcl layout/draw.tcl layout/netlist.tcl
RING_LAYOUT = layout/thyristor_ring.tcl layout/ring_plan.tcl layout/stage_plan.tcl layout/draw.tcl layout/netlist.tcl cells/thyristor_ring.spice cells/thyristor_stage.spice

# Each step writes build/logs/NAME.log and prints one line. A failed step prints the last 40 lines of its log, and -show prints the whole log.
STEP = sh tools/step

.PHONY: all views test check-kit

all: views
	@$(STEP) -show signoff_sim signoff sim $(CONFIG) stage_delay tuning current startup --corner tt --schematic

views: build/gds/thyristor_stage.gds build/gds/thyristor_ring.gds build/gds/thyristor_stage_min.gds build/gds/thyristor_stage_max.gds

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc || { echo "no Magic set-up for $(PDK) under PDK_ROOT"; exit 1; }

# The old GDS goes first, so a failed run leaves none behind
build/gds/thyristor_stage.gds: $(STAGE_LAYOUT) | check-kit
	@rm -f $@
	@$(STEP) -makes $@ magic_thyristor_stage $(MAGIC) layout/thyristor_stage.tcl < /dev/null

# The grid's least and largest stages, whose netlists cedryn size writes
build/gds/thyristor_stage_%.gds: cells/thyristor_stage_%.spice $(LIBRARY_LAYOUT) | check-kit
	@rm -f $@
	@STAGE_CELL=thyristor_stage_$* $(STEP) -makes $@ magic_thyristor_stage_$* $(MAGIC) layout/thyristor_stage.tcl < /dev/null

# The ring places the stage's views from build/mag
build/gds/thyristor_ring.gds: $(RING_LAYOUT) build/gds/thyristor_stage.gds | check-kit
	@rm -f $@
	@$(STEP) -makes $@ magic_thyristor_ring $(MAGIC) layout/thyristor_ring.tcl < /dev/null

test: views
	@$(STEP) -show tests tclsh tests/all.tcl; suite=$$?; \
	$(STEP) -show signoff_run signoff run $(CONFIG); signoff=$$?; \
	test $$suite -eq 0 -a $$signoff -eq 0
