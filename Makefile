# GRIVA build, tests and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PATH := $(CURDIR)/$(BIN):$(PATH)

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
ROW_BENCHES := transfer thd step loop noise offset startup gain_change overload pd_current wake acquisition supply_rejection cosim cosim_sampled logic flow model
BLOCK_BENCHES := icmr swing startup_slow startup_lag noise_shares stage_gain
# benches that probe devices by name, which only the schematic keeps
SCHEMATIC_BENCHES := icmr swing noise_shares

.PHONY: all venv model logic flow layout extracted line picture timing linearity test pytest signoff typical blocks crossings mismatch budget sensitivity datasheet clean

all: venv

venv: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# tests: pytest, then every sign-off configuration whole
test: pytest signoff

# pytest exits 5 when it collects nothing, which must fail here too
pytest: venv
	@$(BIN)/python -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; fi; exit $$status

# the op-amp model, compiled with OpenVAF for ngspice's pre_osdi
model: build/model/griva_opamp.osdi

build/model/griva_opamp.osdi: model/griva_opamp.va
	@mkdir -p build/model
	openvaf $< -o $@

# the controller compiled for d_cosim, which the cosim benches run through $ROOT; the sampled
# bench runs it with the converter's sequencer, its fixture, in one design
logic: build/logic/griva_ctrl.vvp build/logic/cosim_sampled.vvp

build/logic/griva_ctrl.vvp: rtl/griva_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

build/logic/cosim_sampled.vvp: benches/cosim_sampled_top.sv rtl/griva_ctrl.sv benches/sar_timing.sv
	@mkdir -p build/logic
	iverilog -g2012 -s cosim_sampled_top -o $@ $^

# griva_ctrl placed and routed by the stock flow into build/flow, which the flow bench reads
flow:
	flow/run

# the drawn blocks, each from its Magic script into build/layout/BLOCK.gds, then the macro griva
# from their GDS, with its LEF in build/layout/griva.lef, which must obstruct every routing layer
# but at its pins
# Magic goes on after a Tcl error and exits 0, so the GDS is removed first and must be written anew.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := griva_opamp griva_feedback griva
layout: venv
	@mkdir -p build/layout
	@for block in $(LAYOUT_BLOCKS); do \
	  gds=build/layout/$$block.gds; log=build/layout/$$block.log; rm -f $$gds build/layout/$$block.lef; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$block.tcl < /dev/null > $$log 2>&1 \
	    || { cat $$log; exit 1; }; \
	  if grep -q '^Error' $$log || [ ! -s $$gds ]; then cat $$log; echo "make layout: no GDS written for $$block"; exit 1; fi; \
	  grep "^$$block:" $$log; done
	@$(BIN)/python -m griva.macro --check build/layout/griva.lef

# pictures of the drawn blocks and the macro for the README, from the built GDS with KLayout's
# Python module, and the macro's size and pin table for the datasheet from its LEF
PYTHON_EXE ?= python3
picture: venv layout
	$(PYTHON_EXE) layout/render_png.py build/layout/griva_opamp.gds doc/griva_opamp_layout.png
	$(PYTHON_EXE) layout/render_png.py build/layout/griva_feedback.gds doc/griva_feedback_layout.png 800 720
	$(PYTHON_EXE) layout/render_png.py build/layout/griva.gds doc/griva_layout.png 1600 600
	$(BIN)/python -m griva.macro build/layout/griva.lef doc/datasheet_macro.rst

signoff: venv model layout logic flow
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== griva_line against a fresh extraction"; $(MAKE) -s extracted && $(BIN)/python -m griva.line --check
	@echo "== signoff/pending"; cat signoff/pending

# the line between the blocks, cells/griva_line.spice, from the extractions of the macro and of both
# blocks; LINE_RUN names them in the cell's first line
LINE_RUN ?= signoff extract of griva (signoff/griva_macro.toml), griva_opamp and griva_feedback (their own configurations) on the GDS of make layout
extracted: venv layout
	signoff extract signoff/griva_macro.toml griva > /dev/null
	signoff extract signoff/griva_opamp.toml griva_opamp > /dev/null
	signoff extract signoff/griva_feedback.toml griva_feedback > /dev/null

line: extracted
	$(BIN)/python -m griva.line --run "$(LINE_RUN)"

# the driver at the typical corner, every row's bench at once on all cores, each in its own run
# folder with one ngspice thread, then the rows' table in the benches' order
# Each run's output goes to a log first, so that a failed simulation stops make instead of
# hiding behind head's exit status.
TYPICAL_JOBS ?= $(shell nproc)
typical: venv model layout logic flow
	@rm -rf build/typical; mkdir -p build/typical
	@printf '%s\n' $(ROW_BENCHES) | xargs -P $(TYPICAL_JOBS) -I '{}' sh -c \
	  'signoff sim -j 1 signoff/griva.toml {} --corner tt --out build/typical/{} > build/typical/{}.log 2>&1 \
	    || { cat build/typical/{}.log; exit 255; }'
	@for bench in $(ROW_BENCHES); do head -1 build/typical/$$bench.log; done
	@echo; head -2 build/typical/transfer/spec/table.md
	@for bench in $(ROW_BENCHES); do tail -n +3 build/typical/$$bench/spec/table.md; done

# block benches, and noise with its shares, at every corner; tabled in doc/block_benches.txt by griva/blocks.py
CONFIG ?= signoff/griva.toml
blocks: venv layout
	@mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  log=build/blocks/$$bench.$$corner.log; \
	  case " $(SCHEMATIC_BENCHES) " in *" $$bench "*) flag=--schematic;; *) flag=;; esac; \
	  signoff sim $(CONFIG) $$bench --corner $$corner $$flag --out build/blocks/$$bench.$$corner > $$log \
	    || { cat $$log; exit 1; }; head -1 $$log; done; done
	$(BIN)/python -m griva.blocks build/blocks $(BLOCK_BENCHES) --corners "$(CORNERS)" > build/blocks/record.txt
	@mv build/blocks/record.txt doc/block_benches.txt
	@cat doc/block_benches.txt

# each block's shortest benches at the crossings of the specification's ranges, and mismatch at the
# headroom corners, on the schematic; recorded in doc/crossings.rst (make mismatch writes the same record)
crossings mismatch: venv
	@mkdir -p build
	$(BIN)/python -m griva.crossings > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

# timing plot of the driver under griva_ctrl, from the cosim bench at ss_hot, where the output settles slowest
TIMING_CORNER := ss_hot
timing: venv model layout logic
	@rm -rf build/timing; mkdir -p build/timing
	signoff sim $(CONFIG) cosim --corner $(TIMING_CORNER) --out build/timing/run > build/timing/cosim.log || { cat build/timing/cosim.log; exit 1; }
	$(BIN)/python -m griva.timing_plot build/timing/run/spec/cosim/$(TIMING_CORNER)/cosim.raw doc/cosim_timing.png \
	  "signoff sim signoff/griva.toml cosim --corner $(TIMING_CORNER), extracted core, run in build/timing/run"

# the budget's simulated figures, one run of each bench at tt, then doc/budget.rst
# signoff sim exits 1 when a row misses, which is still a figure for the budget.
BUDGET_BENCHES := stage_gain slew loop step thd noise offset transfer
# the model's records too long for CI, at every corner: the finding-4 run without the input
# capacitance, INL and a 65536-point spectrum; then the model bench on a copy with the planted
# tail fault at tt and ss_hot. Recorded in doc/model_records.rst, failures too. The copy builds with
# the project's virtual environment, which make layout needs.
FAULT_COPY := build/tail_fault
FAULT_CORNERS := tt ss_hot
linearity: venv model layout
	@mkdir -p build/linearity
	@for corner in $(CORNERS); do \
	  signoff sim benches/model_records.toml model_records --corner $$corner --out build/linearity/$$corner \
	    > build/linearity/$$corner.log; head -1 build/linearity/$$corner.log; done
	@rm -rf $(FAULT_COPY); mkdir -p $(FAULT_COPY)
	@rsync -a --exclude build --exclude .venv --exclude spec ./ $(FAULT_COPY)/
	@cd $(FAULT_COPY) && patch -s -p1 < tests/faults/tail_one_finger.patch && $(MAKE) -s model layout BIN=$(CURDIR)/$(BIN)
	@for corner in $(FAULT_CORNERS); do \
	  (cd $(FAULT_COPY) && signoff sim signoff/griva.toml model --corner $$corner --out build/model/$$corner \
	    > build/model/$$corner.log); head -1 $(FAULT_COPY)/build/model/$$corner.log; done
	$(BIN)/python -m griva.model_records build/linearity --fault $(FAULT_COPY)/build/model \
	  --fault-corners "$(FAULT_CORNERS)" > build/linearity/record.rst
	mv build/linearity/record.rst doc/model_records.rst

budget: venv layout
	@mkdir -p build/budget
	@for bench in $(BUDGET_BENCHES); do \
	  log=build/budget/$$bench.log; \
	  signoff sim $(CONFIG) $$bench --corner tt --out build/budget/$$bench > $$log; status=$$?; \
	  if [ $$status -ne 0 ] && ! { [ $$status -eq 1 ] && grep -q '^row .*, missed ' $$log; }; then \
	    cat $$log; exit 1; fi; head -1 $$log; done
	$(BIN)/python -m griva.budget build/budget > build/budget.rst
	mv build/budget.rst doc/budget.rst

sensitivity: venv
	@mkdir -p build
	$(BIN)/python -m griva.sensitivity > build/sensitivity.rst
	mv build/sensitivity.rst doc/sensitivity.rst

# datasheet tables and curves (doc/datasheet_*.rst, doc/datasheet_*.png) from a sign-off run
# The curves come from simulations of their own at the corners that the run gives as worst.
# DATASHEET_STEP=step draws the transistor step without the model's.
# signoff sim exits 1 when a row misses, and the datasheet shows such a row, so only other failures stop.
DATASHEET_RUN ?= build/signoff/griva
DATASHEET_STEP ?= model
DATASHEET_CONFIG := signoff/griva.toml
datasheet: venv layout $(if $(filter model,$(DATASHEET_STEP)),model)
	@mkdir -p build/datasheet
	@$(BIN)/python -m griva.datasheet corners --run $(DATASHEET_RUN) --step-bench $(DATASHEET_STEP) > build/datasheet/simulations.txt
	@while read bench options; do \
	  log=build/datasheet/$$bench.log; \
	  signoff sim -j 1 $(DATASHEET_CONFIG) $$bench $$options --out build/datasheet/$$bench < /dev/null > $$log; status=$$?; \
	  if [ $$status -ne 0 ] && ! { [ $$status -eq 1 ] && grep -q '^row .*, missed ' $$log; }; then \
	    cat $$log; exit 1; fi; head -1 $$log; done < build/datasheet/simulations.txt
	$(BIN)/python -m griva.datasheet write --run $(DATASHEET_RUN) --sims build/datasheet --step-bench $(DATASHEET_STEP) --doc doc

clean:
	rm -rf build spec .pytest_cache
