PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := pair_split pair_split_abba ring_nwell ring_sub res_array res_array_wide mirror_degen mirror_degen_tail \
	mirror_degen_small mirror_degen_tail_small \
	pseudo_res pr_bias mirror_cascode mirror_cascode_half cascode_stack cascode_stack_half cap_array cap_array_small
# cells with a schematic and no layout yet
SCHEMATICS := bias ota
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard eurymatch/*.py eurymatch/magic/*.py)

.PHONY: all setup netlists views layouts check test clean
.DELETE_ON_ERROR:

all: setup netlists layouts check

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: $(SOURCES) | setup
	$(PY) -m eurymatch.build netlist $*

# committed views, which sign-off compares with a fresh build
views: netlists
	cp $(NETLISTS) netlist/

layouts: $(GDS)

build/tcl/%.tcl build/gds/%.json: $(SOURCES) | setup
	$(PY) -m eurymatch.build tcl $*

# Magic writes build/mag/CELL.mag beside the GDS
build/gds/%.gds: build/tcl/%.tcl
	$(MAGIC) $< > build/$*.magic.log 2>&1 || { tail -20 build/$*.magic.log; exit 1; }
	test -s $@

check: $(GDS)
	$(PY) -m eurymatch.geometry $(foreach cell,$(CELLS),build/gds/$(cell).gds build/gds/$(cell).json)

.PHONY: hdl21

# Hdl21 view in a venv of its own
$(VENV)-hdl21/.done: requirements-hdl21.txt
	rm -rf $(VENV)-hdl21
	$(PYTHON) -m venv $(VENV)-hdl21
	$(VENV)-hdl21/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

hdl21: $(VENV)-hdl21/.done
	$(VENV)-hdl21/bin/python -m eurymatch.hdl21_view build/hdl21 $(CELLS) $(SCHEMATICS)

test: setup
	$(PY) -m pytest -q tests

clean:
	rm -rf build

.PHONY: area

# box, fill and budget of every cell from its GDS; a cell over budget fails unless signoff/pending lists it
area: $(GDS)
	$(PY) -m eurymatch.area --pending signoff/pending $(GDS)

.PHONY: input-cap

# a stale netlist must not pass for a fresh one
input-cap: setup
	rm -f build/extracted/cap_array.spice
	signoff extract signoff/preamp.toml cap_array
	$(PY) -m eurymatch.input_cap build/extracted/cap_array.spice inn inp
