# flow/Makefile -- the routed block of the specification, section 10
# (gate G12): `make -C flow spine3`.
#
# Steps (each log written to a temporary name, renamed when the step ends;
# reports in $(BUILD)/blocks/<block>/, each starting `verdict: pass|fail`):
#   row file (axle::tile), SDC from spec.json, OpenROAD floorplan/place/
#   power/route (common/route.tcl), OpenRCX per RC corner (common/rcx.tcl),
#   OpenSTA per CI corner (common/sta.tcl), the DEF and cell GDS merged by
#   Magic and checked in KLayout (scripts/def2gds.py, common/def2gds.tcl),
#   Magic DRC and extraction (common/magic_signoff.tcl),
#   KLayout DRC and netgen LVS (common/signoff.tcl), the block simulated
#   after extraction at each CI corner (common/blocksim.py, below), and the
#   block verdict (common/verdict.py) in <block>.rpt. The target fails when
#   the block verdict is fail or a step cannot run.
#
# The block works after extraction (the specification, section 10.2):
#   magic_signoff.tcl also writes magic/pex/<block>.pex.spice, Magic's flat
#   extraction of the merged GDS with every parasitic capacitance; sta.tcl
#   also writes the latest rise arrival at each output at two input delays
#   (sdc.input_delay_ns after CLK, functional.input_lead_ns before it);
#   blocksim.py runs ngspice on the extraction at each CI corner with the
#   clocked return-to-zero stream of section 7 on the primary inputs (every
#   input vector up to block.sim_vectors, in counting order), judges every
#   phase against the block's Verilog model ($(B)/$(B).v with the cell
#   models, run by iverilog/vvp on the same edges) and compares the latest
#   simulated arrival with OpenSTA's; report <block>.sim.<corner>.rpt.
#   Steady state: each vector is driven for two full periods before its
#   measured period (the specification, section 6), and the measured
#   arrival must agree with the one a period earlier within the tolerance
#   of G8 (liberty.regen_tol_rel, regen_tol_abs_ns). The corners run side by
#   side, at most nproc at a time, one ngspice thread each.
#
# Inputs may be moved for a trial with stand-in views (never committed):
#   make -C flow spine3 LEF_DIR=... LIB_DIR=... CELL_GDS_DIR=... REF_SPICE="..." VERILOG_DIR=...

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COMMON    := $(ROOT)/flow/common
BUILD     ?= $(if $(AXLE_BUILD),$(abspath $(AXLE_BUILD)),$(ROOT)/build)
PDK       ?= $(if $(AXLE_PDK),$(AXLE_PDK),sky130A)
TLEF      ?= $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
TRACKS    ?= $(PDK_ROOT)/$(PDK)/libs.tech/openlane/sky130_fd_sc_hd/tracks.info
MAGICRC   ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SPEC      ?= $(if $(AXLE_SPEC),$(AXLE_SPEC),$(ROOT)/docs/spec/spec.json)
LEF_DIR   ?= $(ROOT)/lef
LIB_DIR   ?= $(ROOT)/lib
CELL_GDS_DIR ?= $(BUILD)/cells
VERILOG_DIR ?= $(ROOT)/verilog
CELLS     ?= dpl_nand2_1 dpl_tap_1 dpl_fill_1
REF_SPICE ?= $(foreach c,$(CELLS),$(firstword $(wildcard $(ROOT)/cells/*/$(c).ref.spice) $(ROOT)/cells/missing/$(c).ref.spice))
NPROC     := $(shell nproc)
PYTHON    ?= python3
KLAYOUT   ?= klayout
SPECTCL   := tclsh $(COMMON)/spec.tcl
RUN       := $(COMMON)/run.sh

.PHONY: all spine3 block clean-spine3
all: spine3

# one target per block; B is inherited by the `block` recipe
spine3: B := spine3
spine3: block

OUT = $(BUILD)/blocks/$(B)

# The old reports and figures go first, before the tools and inputs are
# checked: a run that stops early leaves no report of an earlier run.
block:
	@test -n "$(B)" || { echo "flow: B (the block) is not set" >&2; exit 1; }
	rm -f $(OUT)/$(B).rpt $(OUT)/$(B).*.rpt $(OUT)/$(B).sta.*.txt $(OUT)/$(B).route.txt \
	  $(OUT)/$(B).*.spef.done
	rm -rf $(OUT)/sim $(OUT)/magic/pex
	@test -n "$(PDK_ROOT)" || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }
	@for t in tclsh openroad sta magic netgen ngspice iverilog vvp $(KLAYOUT) $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "flow: missing tool: $$t" >&2; exit 1; }; done
	mkdir -p $(OUT)
	$(RUN) $(OUT)/log/tile.log $(SPECTCL) tile $(B) $(LEF_DIR)
	$(RUN) $(OUT)/log/sdc.log $(SPECTCL) sdc $(B) $(OUT)/$(B).sdc
	$(RUN) $(OUT)/log/route.log env AXLE_BLOCK=$(B) AXLE_OUT=$(OUT) \
	  AXLE_VERILOG=$(ROOT)/flow/$(B)/$(B).v AXLE_TLEF=$(TLEF) AXLE_THREADS=$(NPROC) AXLE_TRACKS=$(TRACKS) \
	  AXLE_LEFS="$(ROOT)/lef/axle_dh.site.lef $(foreach c,$(CELLS),$(LEF_DIR)/$(c).lef)" \
	  openroad -no_splash -no_init -exit $(COMMON)/route.tcl
	$(PYTHON) $(COMMON)/verdict.py route $(OUT)/$(B).route.txt $(OUT)/$(B).drt.rpt $(OUT)/$(B).route.rpt
	for c in $$($(SPECTCL) corners); do \
	  rc=$$($(SPECTCL) rc $$c) && rules=$$($(SPECTCL) rules $$rc) || exit 1; \
	  if [ ! -f $(OUT)/$(B).$$rc.spef.done ]; then \
	    $(RUN) $(OUT)/log/rcx.$$rc.log env AXLE_BLOCK=$(B) AXLE_OUT=$(OUT) AXLE_RC=$$rc \
	      AXLE_RCX_RULES=$$rules AXLE_THREADS=$(NPROC) \
	      openroad -no_splash -no_init -exit $(COMMON)/rcx.tcl || exit 1; \
	    touch $(OUT)/$(B).$$rc.spef.done; fi; \
	  $(RUN) $(OUT)/log/sta.$$c.log env AXLE_BLOCK=$(B) AXLE_OUT=$(OUT) AXLE_CORNER=$$c \
	    AXLE_RC=$$rc AXLE_RCX_RULES=$$rules AXLE_LIB=$(LIB_DIR)/axle__$$c.lib \
	    AXLE_SDC=$(OUT)/$(B).sdc AXLE_INPUT_DELAY=$$($(SPECTCL) value sdc input_delay_ns) \
	    AXLE_INPUT_LEAD=$$($(SPECTCL) value functional input_lead_ns) \
	    sta -no_init -exit $(COMMON)/sta.tcl || exit 1; \
	  $(PYTHON) $(COMMON)/verdict.py timing $(OUT)/$(B).sta.$$c.txt \
	    $(OUT)/$(B).timing.$$c.rpt $(SPEC) $$c || exit 1; \
	done; rm -f $(OUT)/$(B).*.spef.done
	$(RUN) $(OUT)/log/def2gds.log $(KLAYOUT) -b -r $(ROOT)/scripts/def2gds.py \
	  -rd def=$(OUT)/$(B).def -rd top=$(B) -rd out=$(OUT)/$(B).gds \
	  -rd magicrc=$(MAGICRC) \
	  -rd lefs="$(TLEF) $(ROOT)/lef/axle_dh.site.lef $(foreach c,$(CELLS),$(LEF_DIR)/$(c).lef)" \
	  -rd gds="$(foreach c,$(CELLS),$(CELL_GDS_DIR)/$(c)/$(c).gds)"
	$(RUN) $(OUT)/log/magic.log env AXLE_BLOCK=$(B) AXLE_OUT=$(OUT) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(COMMON)/magic_signoff.tcl
	$(RUN) $(OUT)/log/drc_klayout.log tclsh $(COMMON)/signoff.tcl drc_klayout $(B) $(OUT)
	$(RUN) $(OUT)/log/v2spice.log $(PYTHON) $(COMMON)/v2spice.py $(B) $(OUT)/$(B).pwr.v \
	  $(OUT)/magic/$(B).lvs.spice $(OUT)/$(B).ref.spice $(REF_SPICE)
	$(RUN) $(OUT)/log/lvs.log tclsh $(COMMON)/signoff.tcl lvs $(B) $(OUT)
	$(SPECTCL) corners | tr ' ' '\n' | xargs -P $(NPROC) -I{} sh -c '\
	  echo "flow: $(B) at {}: ngspice on the extraction, iverilog on the model"; \
	  $(RUN) $(OUT)/log/sim.{}.log $(PYTHON) $(COMMON)/blocksim.py run --block $(B) --corner {} \
	    --spec $(SPEC) --netlist $(OUT)/magic/pex/$(B).pex.spice --verilog $(ROOT)/flow/$(B)/$(B).v \
	    --cells $(foreach c,$(CELLS),$(VERILOG_DIR)/$(c).v) --sta $(OUT)/$(B).sta.{}.txt \
	    --sdc $(OUT)/$(B).sdc --dir $(OUT)/sim/{} --out $(OUT)/$(B).sim.{}.rpt && \
	  echo "flow: $(B) at {}: $$(head -1 $(OUT)/$(B).sim.{}.rpt)"'
	$(PYTHON) $(COMMON)/verdict.py block $(OUT)/$(B).rpt $(SPEC) $(OUT)/$(B).route.rpt \
	  $(foreach c,$(shell $(SPECTCL) corners),$(OUT)/$(B).timing.$(c).rpt) \
	  $(OUT)/$(B).drc_magic.rpt $(OUT)/$(B).drc_klayout.rpt $(OUT)/$(B).lvs.rpt \
	  $(foreach c,$(shell $(SPECTCL) corners),$(OUT)/$(B).sim.$(c).rpt)

clean-spine3:
	rm -rf $(BUILD)/blocks/spine3
