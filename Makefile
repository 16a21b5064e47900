# detrak: build the library into build/, check it, and refresh the committed views

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CORNERS := tt_025C_0v60 ss_n40C_0v60
TYPICAL := build/lib/detrak__tt_025C_0v60.lib
SIGNOFF ?= signoff

# read before the venv exists, so with the plain interpreter (detrak.library needs no packages)
CELLS := $(shell $(PYTHON) -m detrak.library cells)

# a cell is rebuilt when its schematic, the rule table or the generator changes
RULES := detrak/rules/sky130_12t.toml
SOURCES := $(addprefix detrak/,build.py cells.py checks.py layout.py lef.py netlist.py rules.py) \
  $(wildcard detrak/solve/*.py)

.PHONY: all venv cells solve-report structures extract lib screencheck verilog block pictures views doc check test own signoff clean

all: verilog structures block

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# one make job a cell, so that make -j solves the cells side by side; each job also
# writes the site LEF, which detrak.build renames into place whole
cells: $(foreach cell,$(CELLS),build/solve/$(cell).json build/gds/$(cell).gds build/lef/$(cell).lef)
	@test -n "$(strip $(CELLS))" || { echo "error: no cells to build" >&2; exit 1; }

build/solve/%.json build/gds/%.gds build/lef/%.lef: cells/%.spice $(RULES) $(SOURCES) $(STAMP)
	$(PY) -m detrak.build $*

solve-report: cells
	$(PY) -m detrak.solvereport $(CELLS)

structures: $(STAMP)
	$(PY) -m detrak.structures

extract: cells
	$(SIGNOFF) extract signoff/detrak.toml $(CELLS)

# one ngspice process a corner, the two corners side by side
lib: extract
	@pids=""; for corner in $(CORNERS); do \
	  $(PY) -m detrak.characterise --corner $$corner --out build/lib $(CELLS) & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# every side state at every slew for the cells named (CELLS=...), against the screened
# tables that make lib left in build/lib
screencheck: extract
	@pids=""; for corner in $(CORNERS); do \
	  $(PY) -m detrak.screencheck --corner $$corner $(CELLS) > build/screencheck.$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(CORNERS),build/screencheck.$(corner).txt); exit $$status

verilog: lib
	$(PY) -m detrak.verilog --lib $(TYPICAL) --out build/verilog $(CELLS)

# the routed top: the multipliers and the row test, Yosys, OpenROAD, KLayout, all on the
# views just built, never on the committed ones
block: lib
	mkdir -p build/block
	$(PY) -m detrak.multiplier --out build/block/mul4x4.v
	$(PY) -m detrak.rowtest --out build/block/rowtest.v
	$(PY) -m detrak.flowvars > build/block/rules.tcl
	TMPDIR=/tmp yosys -q -l build/block/1_synth.txt block/synth.ys
	DESIGN=top NETLIST=build/block/1_synth.v OUT=build/block CELLS="$(CELLS)" \
	  openroad -exit -no_init -threads 1 -log build/block/flow.log block/flow.tcl > /dev/null
	CELLS="$(CELLS)" $(PY) block/def2gds.py build/block/6_final.def build/block/6_final.gds
	for corner in $(CORNERS); do \
	  OUT=build/block LIB=build/lib/detrak__$$corner.lib openroad -exit -no_init -threads 1 block/sta.tcl \
	    > build/block/sta.$$corner.txt || exit 1; \
	done

# the cell reference, from the committed views, a DC run of the extracted netlists and
# the vmin figures of the last signoff run signoff/detrak.toml
LOGIC = $(shell $(PY) -m detrak.library logic)
UNBUILT =

doc: extract
	$(PY) -m detrak.celldoc --out doc/cells.rst $(LOGIC) --schematic-only $(UNBUILT)
	$(PY) -m detrak.multiplier --doc > doc/mul4x4_tables.rst

pictures: extract
	$(PY) -m detrak.pictures build/pictures build/gds/*.gds build/structures/*.gds build/block/6_final.gds
	$(PY) -m detrak.stinv --svg build/pictures/detrak__stinv_1_transfer.svg $(addprefix --corner ,$(CORNERS))

views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/block/rowtest.v block/rowtest.v
	cp build/block/mul4x4.v block/mul4x4.v

test: $(STAMP)
	$(PY) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/template.toml
	$(SIGNOFF) run signoff/detrak.toml

# figures that signoff cannot simulate: pin access on the built and the committed LEF,
# the routed block's pin access and utilisation, and the multipliers' error tables
own:
	$(PY) -m detrak.pinaccess $(addprefix build/lef/,$(addsuffix .lef,$(CELLS)))
	$(PY) -m detrak.pinaccess $(addprefix lef/,$(addsuffix .lef,$(CELLS)))
	$(PY) -m detrak.blockbench --dir build/block --pending signoff/pending
	$(PY) -m detrak.errortable --lib $(TYPICAL) --models build/verilog \
	  --block build/block/1_synth.v --block build/block/6_final.v

# pytest runs beside the own checks and signoff, which only read what was built, and
# its report is printed once both are done
check: $(STAMP)
	@mkdir -p build
	@$(MAKE) --no-print-directory test > build/pytest.txt 2>&1 & tests=$$!; \
	status=0; { $(MAKE) own && $(MAKE) signoff; } || status=1; \
	wait $$tests || status=1; \
	echo "pytest:"; cat build/pytest.txt; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
