# cells, views and sign-off of the Obrine library

CARGO ?= cargo
# a venv over the machine's python3, so that klayout stays visible and pip may install pytest
VENV := .venv
PYTHON := $(VENV)/bin/python
OBRINE := target/release/obrine
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
# output folders; build/lib and build/verilog make a rebuild that signoff compares with the committed views
LIB_OUT ?= lib
VERILOG_OUT ?= verilog

.PHONY: library setup cells pcells views extract liberty verilog signoff signoff-mag signoff-pcells check clean

library: setup cells pcells

setup: $(PYTHON)
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c 'import klayout.db' || { echo "python3 has no klayout module" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH; the project needs it" >&2; exit 1; }
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }

$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)

$(OBRINE): $(SOURCES)
	$(CARGO) build --release --locked

cells: $(OBRINE)
	$(OBRINE) build

# the PCell sweep arrays and their schematics, from one list
pcells: $(OBRINE)
	$(OBRINE) sweep tests/cases/pcell_sweep.txt

# committed views, compared with the built ones by signoff's rebuilt check
views: cells
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/

extract: cells
	signoff extract signoff/obrine.toml

# every cell at tt_025C_1v80 and ss_100C_1v80, nproc runs at once, then one Liberty file a corner
liberty: $(PYTHON) extract
	PYTHONPATH=python $(PYTHON) -m obrine.char.build --out $(LIB_OUT)

# behavioural models whose specify delays and limits come from the tt Liberty file
verilog: $(PYTHON)
	PYTHONPATH=python $(PYTHON) -m obrine.char.verilog $(LIB_OUT)/obrine__tt_025C_1v80.lib --out $(VERILOG_OUT)

signoff: cells
	signoff run signoff/obrine.toml

signoff-mag: cells
	signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec

signoff-pcells: pcells
	signoff run signoff/pcells.toml

check: setup cells extract
	$(CARGO) test --release --locked
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build $(VENV)
