# ==============================================================================
# Makefile   build and sign-off of the shareddiff library
# ==============================================================================

VENV     := .venv
PYTHON   := $(VENV)/bin/python
RULES    := rules/hs333.py
CELLS    := inv_1 celem2_1 celem2rn_1 tap_1 fill_1
CONFIG   := signoff/shareddiff.toml
LOCK     := ../shared/lock

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

CASES    := $(wildcard tests/cases/*.sp)
FAMILIES := npc ports
NONDUAL  := $(wildcard tests/cases/nondual/*.sp)

# Each stage prints its CPU and wall time on one line that starts with 'stage'.
STAGE = /usr/bin/time -f "stage $(1): cpu %U+%S s, wall %e s" --append -o build/stages.txt

SOURCES  := $(wildcard shareddiff/*.py) $(RULES)
GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds lef extract install test char-tests probes signoff cases check char views study study-cells margins block lock refresh clean

all: gds lef

# ------------------------------------------------------------------------------
# Synthesis and abstract
# ------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: cells/%.sp $(SOURCES) | build $(VENV)/installed
	$(call STAGE,synth $*) $(PYTHON) -m shareddiff synth $< --rules $(RULES) -o build/gds

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/%.sp | build
	@mkdir -p build/lef
	$(call STAGE,abstract $*) $(PYTHON) -m shareddiff abstract $< --rules $(RULES) --netlist cells/$*.sp > $@.part
	mv $@.part $@

extract: all
	$(call STAGE,extract) $(PYTHON) tools/extract_cells.py $(CONFIG)

# ------------------------------------------------------------------------------
# Characterisation and views
# ------------------------------------------------------------------------------

char: extract
	$(call STAGE,characterisation) $(PYTHON) -m shareddiff char --config $(CONFIG)

# The datasheets take celem2_1's thresholds from their own slow-slope runs,
# because the sign-off's runs of the same bench come after the views.
views: char
	$(call STAGE,thresholds celem2_1) $(PYTHON) tools/slow_slope.py build/extracted/celem2_1.spice \
	    --inverter build/extracted/inv_1.spice --write build/thresholds/celem2_1.json
	$(call STAGE,thresholds celem2rn_1) $(PYTHON) tools/slow_slope.py build/extracted/celem2rn_1.spice \
	    --inverter build/extracted/inv_1.spice --hold RN=1 --write build/thresholds/celem2rn_1.json
	$(call STAGE,views) $(PYTHON) -m shareddiff views --config $(CONFIG) --thresholds build/thresholds

# The study document names its commit and CPU time, so check does not write
# it; the extracted tests hold its figures to the Liberty.
study: char study-cells margins
	$(call STAGE,study) $(PYTHON) -m tools.celem2_study

# The C-elements' thresholds under the kit's mismatch, 62 ngspice runs a cell,
# written to signoff/CELL.margins.toml, whose limits the margin rows repeat.
margins: extract
	$(call STAGE,margins celem2_1) $(PYTHON) -m tools.margins build/extracted/celem2_1.spice \
	    --inverter build/extracted/inv_1.spice
	$(call STAGE,margins celem2rn_1) $(PYTHON) -m tools.margins build/extracted/celem2rn_1.spice \
	    --inverter build/extracted/inv_1.spice --hold RN=1

# The conventional C-element is no library cell and carries no Liberty, so
# only drc, abutment, lvs, lef and pex judge it.
study-cells: build/gds/tap_1.gds | build $(VENV)/installed
	$(call STAGE,study synthesis) $(PYTHON) -m shareddiff synth cells/study/celem2_conventional.sp --rules $(RULES) \
	    -o build/study/gds
	@mkdir -p build/study/lef
	$(PYTHON) -m shareddiff abstract build/study/gds/celem2_conventional.gds --rules $(RULES) \
	    --netlist cells/study/celem2_conventional.sp > build/study/lef/celem2_conventional.lef.part
	mv build/study/lef/celem2_conventional.lef.part build/study/lef/celem2_conventional.lef
	$(call STAGE,study cells) signoff run signoff/celem2_study.toml --only drc,abutment,lvs,lef,pex

build:
	mkdir -p build

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The project's own environment, made once and renewed when pyproject.toml changes.
$(VENV)/installed: pyproject.toml | build
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(call STAGE,set-up) $(PYTHON) -m pip install -q -e ".[test]"
	touch $@

install: $(VENV)/installed

test: install | build
	$(call STAGE,unit tests) $(PYTHON) -m pytest -q -m "not extracted" tests

# Tests that read build/extracted and build/lib; check runs them after the sign-off has built both.
char-tests: | build
	$(call STAGE,characterisation tests) $(PYTHON) -m pytest -q -m extracted tests

probes: install | build
	$(call STAGE,rule probes) $(PYTHON) tests/rules/probes.py build/rules

signoff: all extract char views
	$(call STAGE,signoff) signoff run $(CONFIG) | tee build/signoff.txt; status=$${PIPESTATUS[0]}; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Stages of the plan not built yet
# ------------------------------------------------------------------------------

block:
	@echo "make block: the routed FIFO block is not built yet (block:fifo4 in signoff/pending)" >&2; exit 1

# ------------------------------------------------------------------------------
# Case suite
# ------------------------------------------------------------------------------

# The cases are no library cells, so only drc and lvs judge them, with the
# planted faults. case_score fails the run below 27 clean cases of the suite.
# The families of tests/cases/ guard one repair each; a family case that fails
# and is not in signoff/pending fails the sign-off run. The non-dual family is
# scored on its own, without its gate of 8 clean cases until it reaches it
# (synth:nondual_gate in signoff/pending).
cases: build/gds/tap_1.gds build/lef/tap_1.lef | build
	$(call STAGE,case synthesis) $(PYTHON) tools/synth_cases.py build/cases $(CASES)
	$(call STAGE,case families synthesis) $(PYTHON) tools/synth_cases.py build/cases \
	    $(foreach family,$(FAMILIES),$(wildcard tests/cases/$(family)/*.sp))
	$(call STAGE,non-dual case synthesis) $(PYTHON) tools/synth_cases.py build/cases $(NONDUAL)
	$(call STAGE,case suite) signoff run signoff/cases.toml --only drc,lvs,faults
	$(PYTHON) tools/case_score.py build/signoff/cases/report.json --cases tests/cases --least 27
	for family in $(FAMILIES); do \
	    $(PYTHON) tools/case_score.py build/signoff/cases/report.json --cases tests/cases/$$family || exit 1; done
	$(PYTHON) tools/case_score.py build/signoff/cases/report.json --cases tests/cases/nondual

check: | build
	rm -f build/stages.txt
	$(MAKE) test
	$(MAKE) probes
	$(MAKE) signoff
	$(MAKE) char-tests
	$(MAKE) cases
	$(MAKE) study-cells
	@cat build/stages.txt

signoff: SHELL := /bin/bash

# ------------------------------------------------------------------------------
# Maintainers only
# ------------------------------------------------------------------------------

# Copy the locked specification files; CI never runs this.
lock:
	rsync -rl --exclude pending $(LOCK)/ .

# Copy the built views over the committed ones once a change is accepted.
refresh: lef views
	cp $(LEF) lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/*.rst doc/datasheets/

clean:
	rm -rf build
