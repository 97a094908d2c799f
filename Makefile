# ovrail flow

VENV ?= .venv
PYTHON := PYTHONPATH=src $(VENV)/bin/python
SITE := ovrail12t
# Where to look after a sign-off
SIGNED = echo "make: the sign-off's items are in build/signoff/ovrail/report.json and the open items in signoff/pending"
# ngspice sessions at once, one for each core that this process may use
JOBS ?= $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')

.PHONY: all setup template cells lef extract lib verilog views netlist block taps pin-access published model-sets study derate chain timing kit-tree tree-check history datasheets signoff unit test report pass-driver clean

all: signoff

# Python environment
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@echo "setup: creating the virtual environment in $(VENV)"
	python3 -m venv $(VENV)
	@echo "setup: upgrading pip"
	$(VENV)/bin/pip install --quiet --upgrade pip
	@echo "setup: installing gdstk, lclayout, liberty-parser and pytest from PyPI, which takes about half a minute"
	$(VENV)/bin/pip install --quiet gdstk==1.0.2 lclayout==0.0.18 liberty-parser==0.0.29 pytest
	@echo "setup: done"
	touch $@

# Site LEF, tracks and lclayout's technology module
template: setup
	$(PYTHON) -m ovrail.template --out build/tech

# Layouts
cells: template
	$(PYTHON) -m ovrail.cells --gds build/gds

# Abstracts
lef: template
	$(PYTHON) -m ovrail.cells --gds build/gds --lef build/lef
	cp build/tech/$(SITE).lef build/lef/$(SITE).lef

# Netlists that signoff extracts from the GDS, which the characteriser measures
extract: lef
	signoff extract signoff/ovrail.toml

# Liberty at tt and ss
lib: extract
	$(PYTHON) -m ovrail.characterize --jobs $(JOBS) --out build/lib

# Verilog models from the tt Liberty, xor2pn_1 from its own
verilog: lib
	$(PYTHON) -m ovrail.verilog --lib build/lib/ovrail_tt.lib --cells cells --out build/verilog
	$(PYTHON) -m ovrail.verilog --lib build/lib/ovrail_pn_tt.lib --cells cells --out build/verilog

# Late derate of the pass cells, with inv_1 driving every pass input
derate: lib
	$(PYTHON) -m ovrail.derate --lib-dir build/lib --out build/derate

# Committed views, copied before a commit and never in CI
views: lef lib verilog derate netlist
	@if [ -n "$$CI" ]; then echo "views: not run in CI, which compares the committed views"; exit 1; fi
	@if [ -n "$(WIDTH)" ]; then echo "views: the committed netlist is the tree of 16 inputs, so run it without WIDTH"; exit 1; fi
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/derate/ovrail_derate.tcl lib/
	cp build/block/parity.v block/parity.v

# Parity netlist of WIDTH inputs, 16 unless named
netlist: setup
	$(PYTHON) -m ovrail.block $(if $(WIDTH),--width $(WIDTH)) --out build/block/parity.v

# Parity block: place and route on the committed views, stream-out
block: lef netlist
	$(PYTHON) -m ovrail.route --netlist build/block/parity.v --out build/block

# Access points of xor2tg_1's pins in a filled row, unflipped and flipped
pin-access: lef
	PLATFORM_DIR=$(FLOW_HOME)/platforms/sky130hd OVRAIL_LEF_DIR=lef OVRAIL_TRACKS=build/tech/tracks.tcl \
		openroad -exit -no_init -python block/pin_access.py build/pin_access > build/pin_access.log 2>&1 \
		|| { tail -20 build/pin_access.log; exit 1; }
	cat build/pin_access/xor2tg_1.md

# The template's tap rule on the routed block as it stands; the tap fault runs it on a changed DEF
taps:
	$(PYTHON) -m ovrail.taps build/block/parity.def

# Sign-off of the committed views, with the files to read afterwards
signoff: lef lib verilog derate block
	$(PYTHON) -m ovrail.taps build/block/parity.def
	@status=0; signoff run signoff/ovrail.toml || status=$$?; $(SIGNED); exit $$status

unit: setup
	$(PYTHON) -m pytest -q tests

# The CI job: every stage once, with its time; -o keeps a later stage from redrawing the cells
test:
	@rm -f build/stages.txt
	@mkdir -p build && git describe --always --dirty --abbrev=7 > build/commit.txt 2>/dev/null || echo unknown > build/commit.txt
	@python3 -c 'import os, itertools; cpus = sorted(os.sched_getaffinity(0)); runs = [[cpu for _, cpu in run] for _, run in itertools.groupby(enumerate(cpus), lambda pair: pair[1] - pair[0])]; print(",".join(f"{run[0]}-{run[-1]}" if len(run) > 2 else ",".join(map(str, run)) for run in runs), len(cpus))' > build/cores.txt
	tools/stage.sh setup $(MAKE) --no-print-directory setup
	tools/stage.sh unit $(MAKE) --no-print-directory unit
	tools/stage.sh layout $(MAKE) --no-print-directory lef
	tools/stage.sh liberty $(MAKE) --no-print-directory -o lef verilog derate
	tools/stage.sh block $(MAKE) --no-print-directory -o lef block taps pin-access
	tools/stage.sh signoff signoff run signoff/ovrail.toml
	tools/stage.sh study $(MAKE) --no-print-directory kit-tree timing tree-check history study published chain model-sets
	@echo "stage times:"; cat build/stages.txt
	@$(SIGNED); echo "make: the stage times are in build/stages.txt"

# Delay that Liberty leaves out when inv_1 drives the pass inputs of xor2tg_1
pass-driver: cells
	signoff extract signoff/ovrail.toml inv_1 xor2tg_1
	$(PYTHON) benches/pass_driver.py --out build/pass_driver

# Four levels of inv_1 and xor2tg_1 in ngspice against OpenSTA with and without the committed derate
chain: setup
	$(PYTHON) benches/chain.py --out build/chain

# The routed block's worst paths from OpenSTA with its own parasitics and the committed derate, then each tree's
# cells, area, delays and switching energy, the rest current of the xor2pn_1 tree's receivers from the last
# sign-off's study, and one table of every tree with the kit tree of make kit-tree where it has run
timing:
	mkdir -p build/block/timing
	OVRAIL_OUT=build/block/timing openroad -exit -no_init block/timing.tcl > build/block/timing.log 2>&1 \
		|| { tail -20 build/block/timing.log; exit 1; }
	@grep -E '^(tt|ss) worst input to output' build/block/timing/timing.rpt || { echo 'timing: build/block/timing/timing.rpt has no summary'; exit 1; }
	$(PYTHON) block/trees.py --netlist build/block/parity_final.v --lef lef --lib-dir lib \
		--values build/signoff/ovrail/spec/values.csv --kit-report build/kit/timing/timing.rpt \
		--report build/block/timing/timing.rpt
	@echo "timing: the paths are in build/block/timing/timing.rpt"

# The worst path of the xor2s_1 tree at tt in ngspice from the extracted cells with the routed wire of make timing,
# against OpenSTA; make extract and make timing come first
tree-check: setup
	$(PYTHON) benches/tree_check.py --out build/tree_check

# The committed Liberty at the points of benches/history.toml, each edge from rest and 6 ns after the opposite
# edge, in ngspice on the extracted cells; make extract comes first
history: setup
	$(PYTHON) benches/history.py --jobs $(JOBS) --out build/history

# The users' tree of sky130_fd_sc_hd__xor2_1 on the sky130hd platform, placed, routed and timed as the block with
# the kit cells measured at our own tt and ss, and checked at tt against the kit's own Liberty
KIT_PLATFORM = $(FLOW_HOME)/platforms/sky130hd
KIT_LEF = $(KIT_PLATFORM)/lef/sky130_fd_sc_hd_merged.lef
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
kit-tree: setup
	signoff extract signoff/kit.toml --to build/kit/extracted
	$(PYTHON) -m ovrail.characterize --list block/kit_cells.toml --kit-lef $(KIT_LEF) --extracted build/kit/extracted \
		--runs build/kit/characterize --out build/kit --jobs $(JOBS)
	$(PYTHON) -m ovrail.kit_tree --out build/kit/parity.v
	$(PYTHON) -m ovrail.route --netlist build/kit/parity.v --liberty build/kit/kit_tt.lib --site unithd \
		--site-lef $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef --cell-lef $(KIT_LEF) \
		--tap sky130_fd_sc_hd__tapvpwrvgnd_1 --diode sky130_fd_sc_hd__diode_2 \
		--fill sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1 \
		--gds $(KIT_PLATFORM)/gds --tracks $(KIT_PLATFORM)/make_tracks.tcl --out build/kit
	mkdir -p build/kit/timing
	OVRAIL_ODB=build/kit/parity.odb OVRAIL_DERATE=none OVRAIL_TREE_CELLS=sky130_fd_sc_hd__xor2_1 \
		OVRAIL_LIBERTY_TT=build/kit/kit_tt.lib OVRAIL_LIBERTY_SS=build/kit/kit_ss.lib OVRAIL_OUT=build/kit/timing \
		openroad -exit -no_init block/timing.tcl > build/kit/timing.log 2>&1 || { tail -20 build/kit/timing.log; exit 1; }
	$(PYTHON) block/trees.py --kit --netlist build/kit/parity_final.v --lef $(KIT_LEF) \
		--liberty tt=build/kit/kit_tt.lib ss=build/kit/kit_ss.lib --cross-check $(KIT_LIBERTY) \
		--report build/kit/timing/timing.rpt
	@echo "kit-tree: the paths and figures are in build/kit/timing/timing.rpt"

# Datasheets in doc/datasheets from the last make test; you run it before a commit, and CI never does
datasheets: setup
	$(PYTHON) benches/input_energy.py
	$(PYTHON) -m ovrail.datasheet --out doc/datasheets

# The published XOR netlists through the study's bench, beside their published figures
published: setup
	$(PYTHON) benches/published.py --out build/published

# The study's tg_delay under the kit's combined and ngspice model sets, checked against the last sign-off
model-sets: setup
	$(PYTHON) benches/model_sets.py --out build/model_sets

# build/study.md from the last sign-off's values
study: setup
	$(PYTHON) -m ovrail.study --values build/signoff/ovrail/spec/values.csv --out build/study.md

# doc/cells.md from the last make test
report: setup
	$(PYTHON) -m ovrail.report --out doc/cells.md

clean:
	rm -rf build
