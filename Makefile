# Opwor slice library

PYTHON_EXE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAGE := $(PY) -m opwor.stage

# Every make run gets its own name, so build/stages.tsv holds the stages of one run.
export OPWOR_RUN := $(shell echo $$PPID-$$(date +%s%N))
export PDK_ROOT
export FLOW_HOME

# check the interpreter
INTERPRETER := $(shell $(PYTHON_EXE) -c 'import sys; print(sys.executable, sys.prefix, sys.version.split()[0])' 2>/dev/null)
ifeq ($(INTERPRETER),)
$(error PYTHON_EXE=$(PYTHON_EXE) does not run; set it to a Python 3.11 with the klayout module)
endif

# read the cells that signoff/opwor.toml lists
CELLS := $(shell $(PYTHON_EXE) -m opwor.library cells)
ifeq ($(CELLS),)
$(error no cell list could be read from signoff/opwor.toml)
endif

# check CELL
CELL ?= $(CELLS)
ifeq ($(strip $(CELL)),)
$(error CELL is empty; set it to one or more of $(CELLS), or leave it unset for all of them)
endif
ifneq ($(filter-out $(CELLS),$(CELL)),)
$(error CELL names $(filter-out $(CELLS),$(CELL)), which signoff/opwor.toml does not list)
endif

# A venv made by another interpreter is made again.
ifneq ($(INTERPRETER),$(shell cat $(VENV)/interpreter 2>/dev/null))
.PHONY: $(VENV)/done
endif

# What each stage writes for the cells in $(1), with all that is made from it later. A stage removes
# these before it starts and again if it fails, so nothing of an older or failed run is left in build/.
made_verilog = build/verilog/*.v
made_lib = build/lib/*.lib $(made_verilog)
made_char = build/char/*/*.json $(made_lib)
made_block = build/block
made_extract = $(1:%=build/extracted/%.spice) $(made_char) $(made_block)
made_lef = build/lef/opwor_sites.lef $(1:%=build/lef/%.lef)
made_gds = $(1:%=build/gds/%.gds) $(call made_lef,$(1)) $(call made_extract,$(1))

.PHONY: all check tools venv gds lef extract char lib verilog block views test signoff pending study clean

all: tools venv gds lef extract char lib verilog block

check: all test signoff pending

# Only gds, lef and extract take CELL. The later targets cover the whole library.
all check char lib verilog block views test signoff study: override CELL := $(CELLS)

# tools that the flow calls
tools:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "tools: PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules" || { echo "tools: FLOW_HOME must hold platforms/ihp-sg13g2"; exit 1; }
	@for tool in magic netgen klayout ngspice iverilog openroad signoff; do \
		command -v $$tool >/dev/null || { echo "tools: $$tool is not on PATH"; exit 1; }; \
	done

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_EXE) -m opwor.stage setup sh -c '$(PYTHON_EXE) -m venv --system-site-packages $(VENV) && \
		$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt'
	$(PY) -c "import klayout.db, numpy, jinja2, pytest"
	echo '$(INTERPRETER)' > $(VENV)/interpreter
	touch $@

gds: venv
	$(STAGE) layouts --clear '$(call made_gds,$(CELL))' $(PY) -m opwor.layout $(CELL)

lef: gds
	$(STAGE) lef --clear '$(call made_lef,$(CELL))' $(PY) -m opwor.views.lef $(CELL)

extract: gds
	$(STAGE) extraction --clear '$(call made_extract,$(CELL))' signoff extract signoff/opwor.toml $(CELL)

char: extract
	$(STAGE) characterisation --clear '$(made_char)' $(PY) -m opwor.char $(CELLS)

lib: char
	$(STAGE) liberty --clear '$(made_lib)' $(PY) -m opwor.char.liberty $(CELLS)

verilog: lib
	$(STAGE) verilog --clear '$(made_verilog)' $(PY) -m opwor.views.verilog --lib-dir build/lib $(CELLS)

# place and route the column block with the slices as now drawn, then check and time it
block: extract
	$(STAGE) block --clear '$(made_block)' $(PY) -m opwor.block

# copy the built views of the listed cells over the committed ones
views: lef lib verilog
	$(PY) -m opwor.views.publish

test: venv verilog
	$(STAGE) tests $(PY) -m pytest tests

signoff: all
	$(STAGE) signoff signoff run signoff/opwor.toml

# compare the wide gates with the kit-cell trees of a row flow, then write doc/study/wide_gates.rst
study: extract
	$(STAGE) study --clear 'build/study' $(PY) -m opwor.study run
	$(PY) -m opwor.study report

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
