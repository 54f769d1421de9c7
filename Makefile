# Makefile -- axle-duals sign-off (the specification, sections 11 and 15).
#
#   make check     the CI set: build the spine cells, run every gate at the
#                  CI corners (spec.json ci_corners), route and sign off the
#                  block spine3, then judge every report (scripts/summary.py)
#   make test      pytest (tests/), which reads the reports of `make check`
#   make corners   Liberty pieces of the spine cells at every corner of the
#                  specification, section 5, into $(BUILD)/corners
#   make cells     build the cells only (VIEWS=layout: layout, netlists and
#                  LEF, no characterization)
#   make G1 .. G13 balance pins   one gate on every subject
#
# Every gate writes $(BUILD)/reports/<gate>/<subject>.rpt whose first line is
# `verdict: pass|fail`; a gate call that fails or crashes leaves its report
# (or none), and the summary fails the run on any fail or missing report.
# Views regenerated here go to $(BUILD)/views and are compared with the
# committed lef/, lib/ and verilog/ (G7, G8); the block and the users read
# the committed ones.

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD   ?= $(if $(AXLE_BUILD),$(abspath $(AXLE_BUILD)),$(ROOT)/build)
export AXLE_BUILD := $(BUILD)
export AXLE_VIEWS := $(BUILD)/views
PYTHON  ?= python3
AXLE    := $(ROOT)/bin/axle
SPECTCL := tclsh $(ROOT)/flow/common/spec.tcl
R       := $(BUILD)/reports
VIEWS   ?= all

# the spine cells of issue 2; more cells join this list as they are built
CELLS   ?= dpl_nand2_1 dpl_tap_1 dpl_fill_1
PHYS    := $(filter dpl_tap_% dpl_fill_%,$(CELLS))
LOGIC   := $(filter-out $(PHYS),$(CELLS))
CORNERS := $(shell $(SPECTCL) corners)
ALL_CORNERS := $(shell echo 'lappend auto_path $(ROOT)/tcl; package require axle; puts [dict keys [axle::spec corners]]' | tclsh)
TT      := tt_025C_1v80
NPROC   := $(shell nproc)
space   := $(eval) $(eval)
ABUT    := abut__$(subst $(space),__,$(strip $(CELLS)))

drive   = $(lastword $(subst _, ,$(1)))
name    = $(patsubst %_$(call drive,$(1)),%,$(1))
cdir    = $(BUILD)/cells/$(1)
ref     = $(ROOT)/cells/$(call name,$(1))/$(1).ref.spice
SRC     := $(wildcard $(ROOT)/tcl/*.tcl $(ROOT)/cells/*/*.tcl $(ROOT)/bench/*.sp) $(ROOT)/docs/spec/spec.json

.PHONY: check test corners cells views arrays summary clean \
        G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 balance pins yosys
.DELETE_ON_ERROR:

# the start of the run: the summary takes no report older than this stamp
START   := $(BUILD)/check.start

check:
	@mkdir -p $(BUILD) && touch $(START)
	rm -rf $(R) $(REP_G12) $(basename $(REP_G12)).*.rpt
	$(MAKE) --no-print-directory -k -j$(NPROC) gates; \
	$(PYTHON) $(ROOT)/scripts/summary.py --since $(START) $(R) $(EXPECTED)

gates: G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 balance pins yosys compare

# the README's test command: the gates, then the tests (which read the gate
# reports); both run to the end, and either failing fails the target
test:
	rc=0; $(MAKE) --no-print-directory check || rc=$$?; \
	$(PYTHON) -m pytest -q -n $(NPROC) -p no:cacheprovider $(ROOT)/tests || rc=$$?; exit $$rc

summary:
	$(PYTHON) $(ROOT)/scripts/summary.py --since $(START) $(R) $(EXPECTED)

# ---- cells ------------------------------------------------------------------
STAMP = $(BUILD)/stamps/$(1).$(VIEWS)

$(BUILD)/stamps/%.$(VIEWS): $(SRC) $(wildcard $(ROOT)/cells/*/*.spice)
	@mkdir -p $(@D)
	$(AXLE) cell $(call name,$*) -drive $(call drive,$*) -views $(VIEWS)
	touch $@

cells: $(foreach c,$(CELLS),$(call STAMP,$(c)))

# the merged Liberty and the Verilog models, once every piece is in
$(BUILD)/stamps/views: $(foreach c,$(CELLS),$(call STAMP,$(c)))
	for c in $(CORNERS); do \
	  $(AXLE) merge_liberty $$c $(AXLE_VIEWS)/lib/pieces $(AXLE_VIEWS)/lib/axle__$$c.lib || exit 1; done
	for c in $(CELLS); do n=$${c%_*}; d=$${c##*_}; \
	  $(AXLE) write_verilog $$n $$d $(AXLE_VIEWS)/lib/axle__$(TT).lib $(AXLE_VIEWS)/verilog/$$c.v || exit 1; done
	touch $@

views: $(BUILD)/stamps/views

# each cell between two taps, and the abutment array of every cell
$(BUILD)/arrays/taps__%.mag: $(call STAMP,%) $(call STAMP,dpl_tap_1)
	$(AXLE) array_between_taps $* $(BUILD)/arrays

$(BUILD)/arrays/$(ABUT).mag: $(foreach c,$(CELLS),$(call STAMP,$(c)))
	$(AXLE) array_abut "$(CELLS)" $(BUILD)/arrays

ARRAYS := $(foreach c,$(CELLS),taps__$(c)) $(ABUT)
arrays: $(foreach a,$(ARRAYS),$(BUILD)/arrays/$(a).mag)

# ---- gates --------------------------------------------------------------------
# A gate call exits non-zero on a fail after writing its report; `-` lets the
# other gates run, and the summary judges every report.

$(R)/G1/%.rpt: $(BUILD)/arrays/%.mag
	-$(AXLE) drc_magic $* $< $@
$(R)/G2/%.rpt: $(BUILD)/arrays/%.mag
	-$(AXLE) drc_klayout $* $(BUILD)/arrays/$*.gds $* $@
$(R)/G3/%.rpt: $(call STAMP,%) $(ROOT)/scripts/netgen_setup.tcl
	-$(AXLE) lvs $* $(call cdir,$*)/$*.lvs.spice $(call ref,$*) $* $@
$(R)/G3/taps__%.rpt: $(BUILD)/arrays/taps__%.mag $(ROOT)/scripts/netgen_setup.tcl
	-$(AXLE) lvs_array taps__$* $(BUILD)/arrays $@
$(R)/G3/$(ABUT).rpt: $(BUILD)/arrays/$(ABUT).mag $(ROOT)/scripts/netgen_setup.tcl
	-$(AXLE) lvs_array $(ABUT) $(BUILD)/arrays $@
$(R)/G11/%.rpt: $(call STAMP,%)
	-$(AXLE) xor_hd $* $(call cdir,$*)/$*.gds $@
$(R)/G13/%.rpt: $(call STAMP,%)
	-$(AXLE) lint $* -report $@
$(R)/pins/%.rpt: $(call STAMP,%)
	-$(AXLE) pins $* $(ROOT)/lef/$*.lef $(call cdir,$*)/$*.gds $@
$(R)/G7/%.rpt: $(call STAMP,%)
	-$(AXLE) g7 $* $(ROOT)/lef/$*.lef $(AXLE_VIEWS)/lef/$*.lef $@
$(R)/G9/%.rpt: $(BUILD)/stamps/views
	-$(AXLE) g9 $(call name,$*) $(call drive,$*) $(ROOT)/verilog/$*.v $(ROOT)/lib/axle__$(TT).lib
$(R)/G6/axle.rpt: $(BUILD)/stamps/views
	-$(AXLE) g6 axle "$(foreach c,$(CORNERS),$(ROOT)/lib/axle__$(c).lib)"
# G8 of each merged Liberty file users read, against the one merged from the
# regenerated pieces (same rules as a piece; the shorter stem wins over the
# piece rule below)
$(R)/G8/axle__%.rpt: $(BUILD)/stamps/views
	-$(AXLE) liberty_compare $(ROOT)/lib/axle__$*.lib $(AXLE_VIEWS)/lib/axle__$*.lib $@
# Yosys reads the committed merged Liberty files and Verilog models, as a
# synthesis user would
$(R)/yosys/axle.rpt: $(wildcard $(ROOT)/lib/axle__*.lib $(ROOT)/verilog/*.v) $(ROOT)/tcl/yosys.tcl
	-$(AXLE) yosys axle "$(CELLS)" "$(foreach c,$(CORNERS),$(ROOT)/lib/axle__$(c).lib)" $(ROOT)/verilog $@
$(R)/balance/%.rpt: $(call STAMP,%)
	-$(AXLE) balance $* $(call cdir,$*)/$*.pex.spice $@

# per cell and corner: CN__CORNER
cn_of     = $(firstword $(subst __, ,$(1)))
corner_of = $(lastword $(subst __, ,$(1)))
.SECONDEXPANSION:
$(R)/G4/%.rpt: $$(call STAMP,$$(call cn_of,$$*))
	-$(AXLE) func $(call cn_of,$*) $(call corner_of,$*) $(call cdir,$(call cn_of,$*))/$(call cn_of,$*).pex.spice $@
$(R)/G8/%.rpt: $(BUILD)/stamps/views
	-$(AXLE) liberty_compare $(ROOT)/lib/pieces/$*.lib $(AXLE_VIEWS)/lib/pieces/$*.lib $@
$(R)/G10/%.rpt: $$(call STAMP,$$(call cn_of,$$*))
	-$(PYTHON) $(ROOT)/scripts/resim.py --cell $(call cn_of,$*) \
	  --netlist $(call cdir,$(call cn_of,$*))/$(call cn_of,$*).pex.spice \
	  --lib $(ROOT)/lib/axle__$(call corner_of,$*).lib --corner $(call corner_of,$*) --report $@
$(R)/G5/%.rpt: $$(call STAMP,$$*)
	-$(AXLE) $(if $(filter dpl_tap_%,$*),dc_tap,dc_fill) $* $(call cdir,$*)/$*.pex.spice $@

REP_G1  := $(foreach a,$(ARRAYS),$(R)/G1/$(a).rpt)
REP_G2  := $(foreach a,$(ARRAYS),$(R)/G2/$(a).rpt)
REP_G3  := $(foreach c,$(CELLS),$(R)/G3/$(c).rpt) $(foreach a,$(ARRAYS),$(R)/G3/$(a).rpt)
REP_G4  := $(foreach c,$(LOGIC),$(foreach k,$(CORNERS),$(R)/G4/$(c)__$(k).rpt))
REP_G5  := $(foreach c,$(PHYS),$(R)/G5/$(c).rpt)
REP_G6  := $(R)/G6/axle.rpt
REP_G7  := $(foreach c,$(CELLS),$(R)/G7/$(c).rpt)
REP_G8  := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(R)/G8/$(c)__$(k).rpt)) \
           $(foreach k,$(CORNERS),$(R)/G8/axle__$(k).rpt)
REP_G9  := $(foreach c,$(CELLS),$(R)/G9/$(c).rpt)
REP_G10 := $(foreach c,$(LOGIC),$(foreach k,$(CORNERS),$(R)/G10/$(c)__$(k).rpt))
REP_G11 := $(foreach c,$(CELLS),$(R)/G11/$(c).rpt)
REP_G12 := $(BUILD)/blocks/spine3/spine3.rpt
REP_G13 := $(foreach c,$(CELLS),$(R)/G13/$(c).rpt)
REP_bal := $(foreach c,$(LOGIC),$(R)/balance/$(c).rpt)
REP_pin := $(foreach c,$(CELLS),$(R)/pins/$(c).rpt)
REP_yosys := $(R)/yosys/axle.rpt

G1: $(REP_G1)
G2: $(REP_G2)
G3: $(REP_G3)
G4: $(REP_G4)
G5: $(REP_G5)
G6: $(REP_G6)
G7: $(REP_G7)
G8: $(REP_G8)
G9: $(REP_G9)
G10: $(REP_G10)
G11: $(REP_G11)
G13: $(REP_G13)
balance: $(REP_bal)
pins: $(REP_pin)
yosys: $(REP_yosys)

# G12: the routed block, on the committed LEF and Liberty and this build's
# cell GDS (flow/Makefile)
G12: $(foreach c,$(CELLS),$(call STAMP,$(c)))
	-$(MAKE) --no-print-directory -C $(ROOT)/flow spine3 BUILD=$(BUILD) CELL_GDS_DIR=$(BUILD)/cells

# ---- speed, energy and area beside the kit (the specification, section 16) ----
# Each logic cell beside the kit cell of the same function and drive
# (scripts/compare.py: the kit cell extracted from the kit's GDS into the run
# folder, one bench for both); then docs/compare.md from the reports. A
# missed target is a field of a passing report (the unmet list holds it); a
# bench that cannot run fails its report.
.PHONY: compare
$(R)/compare/%.rpt: $(call STAMP,%) $(ROOT)/scripts/compare.py
	-$(PYTHON) $(ROOT)/scripts/compare.py --cell $* --netlist $(call cdir,$*)/$*.pex.spice --report $@
REP_cmp := $(foreach c,$(LOGIC),$(R)/compare/$(c).rpt)
compare: $(REP_cmp)
	$(PYTHON) $(ROOT)/scripts/compare.py --doc $(ROOT)/docs/compare.md $(REP_cmp)

EXPECTED = $(REP_G1) $(REP_G2) $(REP_G3) $(REP_G4) $(REP_G5) $(REP_G6) $(REP_G7) \
           $(REP_G8) $(REP_G9) $(REP_G10) $(REP_G11) $(REP_G12) $(REP_G13) \
           $(REP_pin) $(REP_bal) $(REP_yosys) $(REP_cmp)

# ---- every corner of section 5 (not in CI) ------------------------------------
corners: VIEWS := all
corners:
	for c in $(LOGIC) $(PHYS); do n=$${c%_*}; d=$${c##*_}; \
	  AXLE_VIEWS=$(BUILD)/corners $(AXLE) cell $$n -drive $$d -corners "$(ALL_CORNERS)" || exit 1; done

clean:
	rm -rf $(BUILD)
