# Opwor slice library

PYTHON_EXE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := opwor_tap_1 opwor_domino_or8_1 opwor_pseudo_nor8_1
CELL ?= $(CELLS)
STAGE := $(PY) -m opwor.stage

export PDK_ROOT

.PHONY: all check tools venv gds lef extract char lib verilog views test signoff pending clean

all: tools venv gds lef extract char lib verilog

check: all test signoff pending

# tools that the flow calls
tools:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "tools: PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	@for tool in magic netgen klayout ngspice iverilog signoff; do \
		command -v $$tool >/dev/null || { echo "tools: $$tool is not on PATH"; exit 1; }; \
	done

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON_EXE) -m opwor.stage setup sh -c '$(PYTHON_EXE) -m venv --system-site-packages $(VENV) && \
		$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt'
	$(PY) -c "import klayout.db, numpy, jinja2, pytest"
	touch $@

gds: venv
	$(STAGE) layouts $(PY) -m opwor.layout $(CELL)

lef: gds
	$(STAGE) lef $(PY) -m opwor.views.lef $(CELL)

extract: gds
	$(STAGE) extraction signoff extract signoff/opwor.toml

# characterise the extracted netlists at every corner, dropping the views made from older results first
char: extract
	rm -f build/lib/*.lib build/verilog/*.v
	$(STAGE) characterisation $(PY) -m opwor.char $(CELLS)

lib: char
	$(STAGE) liberty $(PY) -m opwor.char.liberty $(CELLS)

verilog: lib
	$(STAGE) verilog $(PY) -m opwor.views.verilog --lib-dir build/lib $(CELLS)

# copy the built views over the committed ones
views: lef lib verilog
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test: venv verilog
	$(STAGE) tests $(PY) -m pytest tests

signoff: all
	$(STAGE) signoff signoff run signoff/opwor.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
