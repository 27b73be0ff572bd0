SHELL = bash
PYTHON311 ?= python3.11
VENV = build/venv/installed
PYTHON = build/venv/bin/python
TRENZA = $(PYTHON) -m trenza.cli
SIGNOFF ?= signoff
PYTEST = $(PYTHON) -m pytest -q -n auto --dist worksteal

T16 = templates/t16.toml
HD = templates/hd.toml
T16_DRAWN = trz16_inv_4 trz16_buf_8 trz16_tie_1 trz16_tap_1 trz16_fill_1
T16_RETARGETED = trz16_dcvs_ao221_2 trz16_dcvs_oa22_2 trz16_dcvs_xnor2_2 trz16_dcvs_nor2_2 \
	trz16_dcvs_ao221_1 trz16_dcvs_oa22_1 trz16_dcvs_xnor2_1 trz16_dcvs_nor2_1
T16_CELLS = $(T16_DRAWN) $(T16_RETARGETED)
T16_TIMED = trz16_inv_4 trz16_buf_8 trz16_tie_1 $(T16_RETARGETED)
TRZ_CELLS = trz_dcvs_oa22_1 trz_dcvs_xnor2_1 trz_dcvs_ao221_1 trz_dcvs_nor2_1
MACROS = trz16_cmp42_opt trz16_cmp42_orig
SOURCES = $(wildcard trenza/*.py trenza/views/*.py)
CORNERS = tt_025C_1v80 ss_100C_1v60
T16_LIBS = $(CORNERS:%=build/views/trz16__%.lib)
TRZ_LIBS = $(CORNERS:%=build/views/trz__%.lib)
T16_MODELS = $(T16_CELLS:%=build/views/%.v)
TRZ_MODELS = $(TRZ_CELLS:%=build/views/%.v)
MACRO_MODELS = $(MACROS:%=build/views/%.v)
KIT_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: all venv layouts sources models views macros block block-slice4 block-trz_slice4 unit prove bench check-pins \
	check-block test clean

all: layouts models

# PYTHON ENVIRONMENT
venv: $(VENV)

$(VENV): pyproject.toml
	rm -rf build/venv
	$(PYTHON311) -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check -e '.[test]'
	$(PYTHON) -c 'import klayout.db, z3'
	touch $@

# LAYOUTS
layouts: $(T16_CELLS:%=build/gds/%.gds) build/lef/trz16.lef $(TRZ_CELLS:%=build/gds/%.gds) build/lef/trz.lef

# SOURCE LIBRARY
# Magic saves each drawing under build/source, and the committed .mag is rewritten only where the drawing differs,
# so a fresh clone redraws every source and a second make redraws none.
sources: $(TRZ_CELLS:%=build/source/%.mag)

build/source/%.mag: src/hd/%.tcl src/hd/trz.tcl $(VENV)
	$(TRENZA) source $< --scratch build/source --log build/log/$*.tcl.log

src/hd/%.mag: build/source/%.mag ;

build/gds/trz_%.gds: src/hd/trz_%.mag $(HD) $(SOURCES) $(VENV)
	$(TRENZA) gds $< --template $(HD) -o $@ --log build/log/trz_$*.gds.log

build/lef/trz.lef: $(TRZ_CELLS:%=src/hd/%.mag) $(HD) $(SOURCES) $(VENV)
	$(TRENZA) views src/hd --lef --template $(HD) -o build/lef

build/t16/%.mag: cells/%.cdl plans/%.toml $(T16) $(SOURCES) $(VENV)
	$(TRENZA) draw $* --template $(T16) -o build/t16

# Both drives of the target come from drive 1 of the source, drive 2 folded twice.
build/t16/trz16_dcvs_%_2.mag: src/hd/trz_dcvs_%_1.mag $(T16) $(SOURCES) $(VENV)
	$(TRENZA) retarget $< --template $(T16) --fold 2 --match-rails -o build/t16

build/t16/trz16_dcvs_%_1.mag: src/hd/trz_dcvs_%_1.mag $(T16) $(SOURCES) $(VENV)
	$(TRENZA) retarget $< --template $(T16) --fold 1 --match-rails -o build/t16

build/gds/%.gds: build/t16/%.mag $(T16) $(SOURCES) $(VENV)
	$(TRENZA) gds $< --template $(T16) -o $@ --log build/log/$*.gds.log

build/lef/trz16.lef build/lef/trz16_site.lef &: $(T16_CELLS:%=build/t16/%.mag) $(T16) $(SOURCES) $(VENV)
	$(TRENZA) views build/t16 --lef --template $(T16) -o build/lef

# EXTRACTION AND CHARACTERISATION
# signoff extract writes the netlist that its own checks simulate, so the Liberty is characterised on exactly that.
models: $(T16_LIBS) $(TRZ_LIBS) $(T16_MODELS) $(TRZ_MODELS) $(MACRO_MODELS)

EXTRACTED = $(T16_TIMED:%=build/extracted/%.spice) $(TRZ_CELLS:%=build/extracted/%.spice)

build/extracted/trz16_%.spice: build/gds/trz16_%.gds signoff/trz16.toml
	$(SIGNOFF) extract signoff/trz16.toml trz16_$*

build/extracted/trz_%.spice: build/gds/trz_%.gds signoff/trz.toml
	$(SIGNOFF) extract signoff/trz.toml trz_$*

$(T16_LIBS) $(T16_MODELS) &: $(T16_TIMED:%=build/extracted/%.spice) signoff/trz16.limits.toml $(SOURCES) $(VENV)
	$(TRENZA) views build/t16 --lib --verilog --netlists build/extracted --work build/characterise -o build/views

$(TRZ_LIBS) $(TRZ_MODELS) &: $(TRZ_CELLS:%=build/extracted/%.spice) signoff/trz.limits.toml $(SOURCES) $(VENV)
	$(TRENZA) views src/hd --lib --verilog --template $(HD) --netlists build/extracted --work build/characterise \
		-o build/views

# COMMITTED VIEWS
views: build/lef/trz16.lef build/lef/trz.lef models macros
	cp build/lef/trz16.lef build/lef/trz16_site.lef build/lef/trz.lef $(MACROS:%=build/lef/%.lef) lef/
	cp $(T16_LIBS) $(TRZ_LIBS) lib/
	cp $(T16_MODELS) $(TRZ_MODELS) $(MACRO_MODELS) verilog/

# COMPRESSOR MACROS
# Each macro is placed where its plan's rows say and routed by OpenROAD-flow-scripts on platform/trz16. Its layout of
# record is the flow's GDS with the macro's outline added, and its LEF is the flow's abstract.
macros: $(MACROS:%=build/macros/%.gds) $(MACROS:%=build/lef/%.lef)

block/trz16_cmp42_%.v block/trz16_cmp42_%.place.tcl build/views/trz16_cmp42_%.v &: block/trz16_cmp42_%.toml \
		trenza/block.py trenza/equations.py trenza/views/verilog.py lef/trz16.lef $(VENV)
	$(PYTHON) -m trenza.block $< --lef lef/trz16.lef -o block/trz16_cmp42_$*.v --placement block/trz16_cmp42_$*.place.tcl \
		--model build/views/trz16_cmp42_$*.v

# macro_flow NAME: the flow of block/NAME.mk, its abstract, and the finished GDS and LEF
define macro_flow
	$(call flow,$(1),trz16)
	$(FLOW) DESIGN_CONFIG=$(CURDIR)/block/$(1).mk generate_abstract >> build/block/$(1).flow.log 2>&1 || \
		{ tail -n 20 build/block/$(1).flow.log; exit 1; }
	$(PYTHON) -m trenza.macro build/block/results/trz16/$(1)/base/6_final.gds build/block/results/trz16/$(1)/base/$(1).lef \
		--gds build/macros/$(1).gds --lef build/lef/$(1).lef
endef

MACRO_INPUTS = block/macro.mk block/macro.sdc block/macro_supplies.tcl block/macro_pdn.tcl block/keep.tcl \
	$(wildcard platform/trz16/*) lef/trz16.lef lef/trz16_site.lef $(CORNERS:%=lib/trz16__%.lib) \
	$(T16_CELLS:%=build/gds/%.gds) $(VENV)

build/macros/trz16_cmp42_opt.gds build/lef/trz16_cmp42_opt.lef &: block/trz16_cmp42_opt.v block/trz16_cmp42_opt.place.tcl \
		block/trz16_cmp42_opt.mk $(MACRO_INPUTS)
	$(call macro_flow,trz16_cmp42_opt)

build/macros/trz16_cmp42_orig.gds build/lef/trz16_cmp42_orig.lef &: block/trz16_cmp42_orig.v \
		block/trz16_cmp42_orig.place.tcl block/trz16_cmp42_orig.mk $(MACRO_INPUTS)
	$(call macro_flow,trz16_cmp42_orig)

# PLACED AND ROUTED SLICES
# OpenROAD-flow-scripts runs in build/block, from a clean folder of each design each time, so that a block always
# holds the cells as now drawn. slice4 is on our platform/trz16, trz_slice4 on the kit's sky130hd platform with the
# trz cells added. The flow and the kit are read where they are installed.
SLICE4_RESULTS = build/block/results/trz16/slice4/base
TRZ_SLICE4_RESULTS = build/block/results/sky130hd/trz_slice4/base
FLOW = $(MAKE) -C build/block -f $(FLOW_HOME)/Makefile NUM_CORES=$(shell nproc)
SLICE4_INPUTS = block/slice4.v block/slice4.sdc block/slice4.mk block/keep.tcl \
	$(wildcard platform/trz16/*) lef/trz16.lef lef/trz16_site.lef $(CORNERS:%=lib/trz16__%.lib) \
	$(T16_CELLS:%=build/gds/%.gds)
TRZ_SLICE4_INPUTS = block/trz_slice4.v block/trz_slice4.sdc block/trz_slice4.mk block/keep.tcl \
	$(wildcard platform/trz16/*) lef/trz.lef lib/trz__tt_025C_1v80.lib $(TRZ_CELLS:%=build/gds/%.gds)

block: block-slice4 block-trz_slice4

block-slice4: $(SLICE4_RESULTS)/6_final.gds build/block/slice4.timing.rpt

block-trz_slice4: $(TRZ_SLICE4_RESULTS)/6_final.gds build/block/trz_slice4.timing.rpt

block/slice4.v: block/slice4.toml trenza/block.py $(VENV)
	$(PYTHON) -m trenza.block block/slice4.toml --lef lef/trz16.lef -o $@

block/trz_slice4.v: block/trz_slice4.toml trenza/block.py $(VENV)
	$(PYTHON) -m trenza.block block/trz_slice4.toml --lef lef/trz.lef --lef $(KIT_HD)/lef/sky130_fd_sc_hd.lef -o $@

# flow DESIGN PLATFORM: runs the flow of block/DESIGN.mk to the final GDS, with its log in build/block/DESIGN.flow.log
define flow
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set; it names OpenROAD-flow-scripts' flow folder"; exit 1; }
	rm -rf $(foreach folder,results logs objects reports,build/block/$(folder)/$(2)/$(1))
	@mkdir -p build/block
	@start=$$(date +%s); $(FLOW) DESIGN_CONFIG=$(CURDIR)/block/$(1).mk finish > build/block/$(1).flow.log 2>&1; \
		status=$$?; echo "flow $(1): $$(( $$(date +%s) - start )) s, exit status $$status, log build/block/$(1).flow.log"; \
		tail -n 20 build/block/$(1).flow.log; exit $$status
endef

$(SLICE4_RESULTS)/6_final.odb $(SLICE4_RESULTS)/6_final.gds $(SLICE4_RESULTS)/6_final.spef &: $(SLICE4_INPUTS)
	$(call flow,slice4,trz16)

$(TRZ_SLICE4_RESULTS)/6_final.odb $(TRZ_SLICE4_RESULTS)/6_final.gds $(TRZ_SLICE4_RESULTS)/6_final.spef &: \
		$(TRZ_SLICE4_INPUTS)
	$(call flow,trz_slice4,sky130hd)

# TIMING
# Both corners of each block, the cells' Liberty with the kit's for trz_slice4.
timing = REPORT=$@ DESIGN=$(1) ODB=$(2)/6_final.odb SPEF=$(2)/6_final.spef SDC=block/$(1).sdc \
	LIBERTY_TT="$(3)" LIBERTY_SS="$(4)" openroad -exit -no_init block/timing.tcl > $@.log 2>&1 || { tail -n 20 $@.log; exit 1; }

build/block/slice4.timing.rpt: $(SLICE4_RESULTS)/6_final.odb $(SLICE4_RESULTS)/6_final.spef block/timing.tcl
	$(call timing,slice4,$(SLICE4_RESULTS),lib/trz16__tt_025C_1v80.lib,lib/trz16__ss_100C_1v60.lib)

build/block/trz_slice4.timing.rpt: $(TRZ_SLICE4_RESULTS)/6_final.odb $(TRZ_SLICE4_RESULTS)/6_final.spef block/timing.tcl
	$(call timing,trz_slice4,$(TRZ_SLICE4_RESULTS),$(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
		lib/trz__tt_025C_1v80.lib,$(KIT_HD)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib lib/trz__ss_100C_1v60.lib)

# Reads the netlists that the flow left in build/block and rebuilds nothing, so a missing routed netlist fails.
check-block: $(VENV)
	$(PYTHON) -m trenza.checks.block $(SLICE4_RESULTS)/6_final.v --structural block/slice4.v --plan block/slice4.toml \
		--lef lef/trz16.lef --models verilog --run build/check-block/slice4
	$(PYTHON) -m trenza.checks.block $(TRZ_SLICE4_RESULTS)/6_final.v --structural block/trz_slice4.v \
		--plan block/trz_slice4.toml --lef lef/trz.lef --lef $(KIT_HD)/lef/sky130_fd_sc_hd.lef --models verilog \
		--models $(KIT_HD)/verilog/primitives.v --models $(KIT_HD)/verilog/sky130_fd_sc_hd.v \
		--run build/check-block/trz_slice4

# TESTS AND SIGN-OFF
# Each step of the test job appends its name and wall time to build/steps.tsv for .ci/run.
STEPS = build/steps.tsv
step = start=$$(date +%s); $(2); status=$$?; printf '%s\t%s\n' "$(1)" $$(( $$(date +%s) - start )) >> $(STEPS); exit $$status

unit: $(VENV)
	$(PYTEST)

prove: $(VENV)
	$(PYTHON) -m trenza.prove

# The kit bench runs under signoff sim, which extracts the kit's cells as it extracts ours.
bench: $(T16_TIMED:%=build/extracted/%.spice) $(VENV)
	$(PYTHON) -m trenza.bench --cell trz16_dcvs_oa22_2 --corner tt_025C_1v80
	$(SIGNOFF) sim signoff/trz16.toml kit
	@for corner in $(CORNERS); do echo; echo "kit bench at $$corner"; \
		cat build/signoff/trz16.sim.kit/spec/kit/$$corner/command.log; done

# Reads what the build left in build/gds and rebuilds nothing, so a missing cell fails the check.
check-pins: $(VENV)
	$(PYTHON) -m trenza.checks.pins build/gds --template $(T16) --cells $(T16_CELLS)
	$(PYTHON) -m trenza.checks.pins build/gds --template $(HD) --no-mirror --cells $(TRZ_CELLS)

# The netlists are extracted one at a time, and then both libraries' characterisation pools run side by side, so
# that the machine stays busy while each waits on its ao221 runs.
test: $(VENV)
	@mkdir -p build && rm -f $(STEPS)
	@$(call step,unit tests,$(PYTEST))
	@$(call step,prove,$(PYTHON) -m trenza.prove)
	@$(call step,layouts and LEF,$(MAKE) layouts)
	@$(call step,characterisation,$(MAKE) $(EXTRACTED) && $(MAKE) -j2 models)
	@$(call step,check-pins,$(MAKE) check-pins)
	@$(call step,macros,$(MAKE) macros)
	@$(call step,slice4 flow,$(MAKE) block-slice4)
	@$(call step,trz_slice4 flow,$(MAKE) block-trz_slice4)
	@$(call step,check-block,$(MAKE) check-block)
	@$(call step,signoff run trz16,$(SIGNOFF) run signoff/trz16.toml)
	@$(call step,signoff run trz,$(SIGNOFF) run signoff/trz.toml)
	@$(call step,tests of the build,$(PYTEST) -m built)

clean:
	rm -rf build/t16 build/source build/gds build/lef build/log build/signoff build/extracted build/characterise build/views \
		build/block build/check-block build/macros
