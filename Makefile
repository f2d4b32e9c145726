# YOLT library: `make` builds the cells and their views, `make test` runs the tests and sign-off.

PYTHON_BASE ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := yolt_inv_1 yolt_tap_1 yolt_th22_1
SOURCES := $(wildcard yolt/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/yolt_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

# Each stage prints its wall time.
stage = @start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all gds extract lef views test pytest signoff pending clean
.DELETE_ON_ERROR:

all: gds extract lef

$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layout
gds: $(GDS)

build/gds/%.gds: yolt/cells/%.py $(SOURCES) | $(VENV)/stamp
	$(PYTHON) -m yolt.gds $* $@

# extraction by signoff, for characterisation and benches
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.cdl) signoff/central.toml
	$(SIGNOFF) extract signoff/central.toml $(CELLS)

# abstracts, compared with the committed lef/ by signoff's rebuilt check
lef: $(LEF)

build/lef/yolt_site.lef: yolt/lef.py yolt/template.py | $(VENV)/stamp
	$(PYTHON) -m yolt.lef site $@

build/lef/%.lef: build/gds/%.gds cells/%.cdl yolt/lef.py | $(VENV)/stamp
	$(PYTHON) -m yolt.lef cell $* $< cells/$*.cdl $@

# copy the rebuilt abstracts into the committed views
views: lef
	cp $(LEF) lef/

test:
	$(call stage,$(MAKE) --no-print-directory gds,layout)
	$(call stage,$(MAKE) --no-print-directory extract,extraction)
	$(call stage,$(MAKE) --no-print-directory lef,abstracts)
	$(call stage,$(MAKE) --no-print-directory pytest,pytest)
	$(call stage,$(MAKE) --no-print-directory signoff,signoff central)
	@$(MAKE) --no-print-directory pending

pytest: | $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/central.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
