# YOLT library: `make` builds the cells and their views, `make test` runs the tests and sign-off.

PYTHON_BASE ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CENTRAL := yolt_inv_1 yolt_tap_1 yolt_th22_1 yolt_th22n_1 yolt_th23_1 yolt_th34w2_1
FILLS := yolt_fill_1 yolt_fill_2 yolt_fill_4 yolt_fill_8
CELLS := $(CENTRAL) yolt_inv_4 yolt_buf_2 yolt_th12_1 yolt_tie_1 $(FILLS) yolt_th22d_1 yolt_th33_1
LOGIC := yolt_inv_1 yolt_th22_1 yolt_th22n_1 yolt_th23_1 yolt_th34w2_1 yolt_inv_4 yolt_buf_2 yolt_th12_1 yolt_th22d_1 \
	yolt_th33_1
MODELS := $(LOGIC) yolt_tie_1 yolt_tap_1 $(FILLS)
OTHERS := $(filter-out $(CENTRAL),$(CELLS))
JOBS ?= $(shell nproc)
LAYOUT := yolt/pcells.py yolt/row.py yolt/stack.py yolt/wiring.py yolt/template.py yolt/gds.py yolt/cells/__init__.py
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/yolt_site.lef
CENTRAL_LEF := $(CENTRAL:%=build/lef/%.lef) build/lef/yolt_site.lef
CENTRAL_EXTRACTED := $(CENTRAL:%=build/extracted/%.spice)
OTHER_EXTRACTED := $(OTHERS:%=build/extracted/%.spice)
EXTRACTED := $(CENTRAL_EXTRACTED) $(OTHER_EXTRACTED)
LIBS := build/lib/yolt_tt_0p50v_25c.lib build/lib/yolt_ss_0p50v_n40c.lib
CENTRAL_LIBS := $(LIBS:build/lib/%=build/lib/central/%)
VERILOG := $(MODELS:%=build/verilog/%.v)
TECH_LEF := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
FLOW := flow/block.tcl flow/fill.tcl flow/timing.tcl

# Shares of the plan's three stages in seconds on 2 cores (doc/ci.rst)
SHARE_1 := 1200
SHARE_2 := 1200
SHARE_3 := 300

# Each step prints its wall time. Each stage prints its time beside its share, and stage 1 counts from CI_START
# where .ci/run sets it, so that it holds the venv's setup too.
step = @start=$$(date +%s); $(1); status=$$?; echo "step $(2): $$(( $$(date +%s) - start )) s"; exit $$status
plan_stage = @start=$(if $(3),$${$(3):-$$(date +%s)},$$(date +%s)); $(MAKE) --no-print-directory stage-$(1); status=$$?; \
	spent=$$(( $$(date +%s) - start )); echo "stage $(1), $(2): $$spent s, share $(SHARE_$(1)) s"; \
	[ $$spent -le $(SHARE_$(1)) ] || echo "stage $(1): over its share"; exit $$status

.PHONY: all gds extract switch switch-central switch-library lef lib verilog macro block macro-block parts datasheets status status-check paths period vmin leakage compare-extracted icarus icarus-macro views \
	test stage-1 stage-2 stage-3 pytest signoff signoff-library pending clean
.DELETE_ON_ERROR:

all: gds extract lef lib verilog macro block macro-block parts datasheets

$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layout
gds: $(GDS)

build/gds/%.gds: yolt/cells/%.py $(LAYOUT) | $(VENV)/stamp
	$(PYTHON) -m yolt.gds $* $@

# extraction by signoff, for characterisation and benches, the central cells first
extract: $(EXTRACTED)

$(CENTRAL_EXTRACTED) &: $(CENTRAL:%=build/gds/%.gds) $(CENTRAL:%=cells/%.cdl)
	$(SIGNOFF) extract signoff/yolt.toml $(CENTRAL)

$(OTHER_EXTRACTED) &: $(OTHERS:%=build/gds/%.gds) $(OTHERS:%=cells/%.cdl)
	$(SIGNOFF) extract signoff/yolt.toml $(OTHERS)

# switch-level check: every state node and output driven to one rail in every settled state
switch: $(EXTRACTED) | $(VENV)/stamp
	$(PYTHON) -m yolt.switch $(LOGIC)

switch-central: $(CENTRAL_EXTRACTED) | $(VENV)/stamp
	$(PYTHON) -m yolt.switch $(filter $(CENTRAL),$(LOGIC))

switch-library: $(OTHER_EXTRACTED) | $(VENV)/stamp
	$(PYTHON) -m yolt.switch $(filter-out $(CENTRAL),$(LOGIC))

# abstracts, compared with the committed lef/ by signoff's rebuilt check
lef: $(LEF)

build/lef/yolt_site.lef: yolt/lef.py yolt/template.py | $(VENV)/stamp
	$(PYTHON) -m yolt.lef site $@

build/lef/%.lef: build/gds/%.gds cells/%.cdl yolt/lef.py | $(VENV)/stamp
	$(PYTHON) -m yolt.lef cell $* $< cells/$*.cdl $@

# timing views, compared with the committed lib/ and verilog/ by signoff's rebuilt check
# The central cells get a library of their own first, which signoff/central.toml judges, and the whole library then
# takes their results as that run left them.
lib: $(LIBS)

$(CENTRAL_LIBS) &: $(CENTRAL_EXTRACTED) $(CENTRAL_LEF) yolt/characterise.py yolt/liberty.py yolt/logic.py | $(VENV)/stamp
	$(PYTHON) -m yolt.characterise --jobs $(JOBS) --lib build/lib/central $(CENTRAL)

$(LIBS) &: $(CENTRAL_LIBS) $(EXTRACTED) $(LEF) | $(VENV)/stamp
	$(PYTHON) -m yolt.characterise --jobs $(JOBS) --lib build/lib --stored $(CENTRAL) -- $(CELLS)

verilog: $(VERILOG)

$(VERILOG) &: build/lib/yolt_tt_0p50v_25c.lib yolt/verilog.py yolt/logic.py | $(VENV)/stamp
	$(PYTHON) -m yolt.verilog $< build/verilog $(MODELS)

# datasheet pages from the committed views, compared with doc/cells/ by signoff's rebuilt check
DATASHEETS := $(CELLS:%=build/datasheets/%.rst) build/datasheets/index.rst

datasheets: $(DATASHEETS)

$(DATASHEETS) &: $(GDS) $(EXTRACTED) $(wildcard lib/*.lib lef/*.lef) doc/cells/status.csv signoff/pending yolt/datasheet.py \
		| $(VENV)/stamp
	$(PYTHON) -m yolt.datasheet pages --out build/datasheets $(CELLS)

# The pages' sign-off status comes from the reports that signoff run leaves, so it is written after a run and checked
# after the runs of make test.
status:
	$(PYTHON) -m yolt.datasheet status --out doc/cells/status.csv $(CELLS)

status-check:
	$(PYTHON) -m yolt.datasheet status --check doc/cells/status.csv $(CELLS)

# netlists of the central block and of the full macro, whose divider is sized from the simulated output figures
macro: build/macro/yolt_central.v build/macro/yolt_macro.v

build/macro/yolt_central.v: yolt/macro.py yolt/logic.py | $(VENV)/stamp
	$(PYTHON) -m yolt.macro central $@

# The divider's length comes from simulated output edges and the ring's rail period, each on the extracted cells.
build/macro/outputs.csv: $(EXTRACTED) yolt/outputs.py yolt/macro.py yolt/characterise.py | $(VENV)/stamp
	$(PYTHON) -m yolt.outputs --jobs $(JOBS) --run-dir build/outputs --out $@

build/macro/yolt_macro.v: build/macro/outputs.csv yolt/macro.py yolt/logic.py | $(VENV)/stamp
	$(PYTHON) -m yolt.macro macro $@ --outputs $<

# Block flow: place, route, time and stream one block from the cells given, with the Liberty of the folder given.
# The flow stops on an instance pin that its cell lacks, on a tap further than the template allows or on an antenna
# violation.
define block_flow
build/$(1)/$(1).odb &: flow/$(1).tcl $(FLOW) build/flow/template.tcl build/macro/$(1).v $(3:%=build/lef/%.lef) \
		build/lef/yolt_site.lef $(2)/yolt_tt_0p50v_25c.lib $(2)/yolt_ss_0p50v_n40c.lib yolt/taps.py yolt/antennas.py
	mkdir -p build/$(1)
	OUT=build/$(1) MACRO_DIR=build/macro LEF_DIR=build/lef LIB_DIR=$(2) JOBS=$(JOBS) \
		TEMPLATE=build/flow/template.tcl openroad -no_init -exit flow/$(1).tcl > build/$(1)/flow.log 2>&1 \
		|| { tail -30 build/$(1)/flow.log; exit 1; }
	grep -E '^(flow |floorplan:|cells:|taps:|placement:|fill:)' build/$(1)/flow.log
	cat build/$(1)/timing.rpt
	$(PYTHON) -m yolt.taps build/$(1)/placed.def --lef-dir build/lef
	$(PYTHON) -m yolt.taps build/$(1)/$(1).def --lef-dir build/lef
	$(PYTHON) -m yolt.antennas build/$(1)/flow.log build/$(1)/antenna.rpt

build/$(1)/$(1).gds: build/$(1)/$(1).odb flow/stream.py flow/layers.map $(3:%=build/gds/%.gds)
	$(PYTHON) flow/stream.py build/$(1)/$(1).def build/gds $$@ $(TECH_LEF) $(3:%=build/lef/%.lef) build/lef/yolt_site.lef
endef

build/flow/template.tcl: yolt/template.py | $(VENV)/stamp
	mkdir -p build/flow
	$(PYTHON) -m yolt.template > $@

$(eval $(call block_flow,yolt_central,build/lib/central,$(CENTRAL)))
$(eval $(call block_flow,yolt_macro,build/lib,$(CELLS)))

block: build/yolt_central/yolt_central.gds

macro-block: build/yolt_macro/yolt_macro.gds

# the full macro's parts as routed, each net with its wire capacitance from the SPEF, for the macro benches
PARTS := build/parts/ring.spice build/parts/chain.spice build/parts/adder.spice

parts: $(PARTS)

$(PARTS) &: build/yolt_macro/yolt_macro.odb yolt/parts.py yolt/paths.py | $(VENV)/stamp
	$(PYTHON) -m yolt.parts build/parts --netlist build/macro/yolt_macro.v --spef build/yolt_macro/yolt_macro.spef

# slowest path of the central block in ngspice at both corners, against the block's timing report
paths: build/yolt_central/yolt_central.odb $(EXTRACTED) | $(VENV)/stamp
	$(PYTHON) -m yolt.paths --run-dir build/paths

# ring period and chain delay against the Liberty arcs, from the benches of the last signoff run signoff/yolt.toml
period:
	$(PYTHON) -m yolt.period --check

# lowest supply of the routed ring at tt and ss, its cross-check and the ss sweep at ten times lower gmin, outside
# make test; the record and plot in doc/ are the ones that doc/results.rst shows
vmin: $(EXTRACTED) build/yolt_macro/yolt_macro.odb | $(VENV)/stamp
	$(PYTHON) -m yolt.vmin --jobs $(JOBS) --record doc/vmin.csv --plot doc/vmin.png

# each cell's ss leakage against ten times lower gmin, from the characterisation (design review R14)
leakage:
	$(PYTHON) -m yolt.leakage --check

# our cells against the kit's cells extracted from its own layout, reported only and outside make test
KIT_COMPARED := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__maj3_1

compare-extracted: $(EXTRACTED) | $(VENV)/stamp
	$(SIGNOFF) extract signoff/yolt.toml $(KIT_COMPARED) --to build/compare/kit_extracted --out build/compare/kit_extracted/signoff
	$(PYTHON) -m yolt.compare --extracted-kit build/compare/kit_extracted

# Icarus testbenches on the committed cell models: the central block's adder, and the full macro's ring, adder stage
# and divider. The result line decides, since vvp also ends with status 0 when a bench runs out of events without
# one. The divider bench reads the number of toggles from the netlist.
icarus:
	@mkdir -p build/icarus
	iverilog -gspecify -o build/icarus/adder.vvp -c tests/icarus/adder.f
	vvp -n build/icarus/adder.vvp > build/icarus/adder.log; status=$$?; cat build/icarus/adder.log; exit $$status
	grep -qx 'adder bench: 8 handshakes, PASS' build/icarus/adder.log

icarus-macro: | $(VENV)/stamp
	@mkdir -p build/icarus
	iverilog -gspecify -o build/icarus/ring.vvp -c tests/icarus/macro.f tests/icarus/ring.v
	vvp -n build/icarus/ring.vvp > build/icarus/ring.log; status=$$?; cat build/icarus/ring.log; exit $$status
	grep -qx 'ring bench: 36 handshakes, PASS' build/icarus/ring.log

	iverilog -gspecify -o build/icarus/adder_stage.vvp -c tests/icarus/macro.f tests/icarus/adder_stage.v
	vvp -n build/icarus/adder_stage.vvp > build/icarus/adder_stage.log; status=$$?; cat build/icarus/adder_stage.log; \
		exit $$status
	grep -qx 'adder stage bench: 8 handshakes, PASS' build/icarus/adder_stage.log

	$(PYTHON) tests/icarus/toggles.py macro/yolt_macro.v build/icarus/toggles.vh
	iverilog -gspecify -I build/icarus -o build/icarus/divider.vvp -c tests/icarus/macro.f tests/icarus/divider.v
	vvp -n build/icarus/divider.vvp > build/icarus/divider.log; status=$$?; cat build/icarus/divider.log; exit $$status
	grep -qx 'divider bench: 6 edges, PASS' build/icarus/divider.log

# copy the rebuilt views into the committed ones
views: lef lib verilog macro datasheets
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp build/macro/yolt_central.v build/macro/yolt_macro.v build/macro/outputs.csv macro/
	cp $(DATASHEETS) $(wildcard build/datasheets/*.png) doc/cells/

test:
	$(call plan_stage,1,central cells,CI_START)
	$(call plan_stage,2,other cells and the full macro)
	$(call plan_stage,3,floating-gate macro)
	@$(MAKE) --no-print-directory pending

stage-1:
	$(call step,$(MAKE) --no-print-directory $(CENTRAL:%=build/gds/%.gds),central layout)
	$(call step,$(MAKE) --no-print-directory $(CENTRAL_EXTRACTED),central extraction)
	$(call step,$(MAKE) --no-print-directory switch-central,central switch)
	$(call step,$(MAKE) --no-print-directory $(CENTRAL_LEF),central abstracts)
	$(call step,$(MAKE) --no-print-directory $(CENTRAL_LIBS),central characterisation)
	$(call step,$(MAKE) --no-print-directory block,block)
	$(call step,$(MAKE) --no-print-directory icarus,icarus)
	$(call step,$(MAKE) --no-print-directory signoff,signoff central)

stage-2:
	$(call step,$(MAKE) --no-print-directory gds,library layout)
	$(call step,$(MAKE) --no-print-directory $(OTHER_EXTRACTED),library extraction)
	$(call step,$(MAKE) --no-print-directory switch-library,library switch)
	$(call step,$(MAKE) --no-print-directory lef,library abstracts)
	$(call step,$(MAKE) --no-print-directory lib,library characterisation)
	$(call step,$(MAKE) --no-print-directory verilog,verilog)
	$(call step,$(MAKE) --no-print-directory build/macro/yolt_macro.v,macro netlist)
	$(call step,$(MAKE) --no-print-directory icarus-macro,icarus macro)
	$(call step,$(MAKE) --no-print-directory datasheets,datasheets)
	$(call step,$(MAKE) --no-print-directory macro-block,macro block)
	$(call step,$(MAKE) --no-print-directory parts,macro parts)
	$(call step,$(MAKE) --no-print-directory pytest,pytest)
	$(call step,$(MAKE) --no-print-directory signoff-library,signoff library)
	$(call step,$(MAKE) --no-print-directory period,period study)
	$(call step,$(MAKE) --no-print-directory leakage,leakage study)
	$(call step,$(MAKE) --no-print-directory status-check,status check)

# The floating-gate macro is not built yet. It is the row brief:phase2:yolt_fgth23 of signoff/pending.
stage-3:
	@echo "stage 3: nothing built yet"

# Workers take whole files, so that the signoff runs of one file never share a folder. The tap test reads the full
# macro's placement.
pytest: $(GDS) $(EXTRACTED) build/yolt_macro/yolt_macro.odb | $(VENV)/stamp
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests

signoff:
	$(SIGNOFF) run signoff/central.toml

signoff-library: $(PARTS)
	$(SIGNOFF) run signoff/yolt.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
