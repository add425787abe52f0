# Himix build and checks

SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

CELLS := clock_buffer cell switch_driver_w16 switch_driver_w8 switch_driver_w4 \
         switch_driver_w2 switch_driver_w1 ota vref_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := build/bench/code_baseband.spice build/bench/code_mixing.spice
SIM := signoff sim signoff/himix.toml
LAYOUT := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build netlist decoder records layout extract core-netlist layout-png typical test pytest \
        signoff pending glitch crossed convergence warmup clean

all: build typical

build: netlist decoder records core-netlist

netlist: $(NETLISTS)

decoder: build/decoder/decoder.spice

records: $(RECORDS)

layout: $(LAYOUT)/core.mag

extract: $(LAYOUT)/core_magic.spice

core-netlist: $(LAYOUT)/core_extracted.spice

# xschem needs its own folder under HOME, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# xschem writes the OTA into the buffer's netlist too
build/xschem/vref_buffer.spice: xschem/ota.sch

build/decoder/decoder.json: rtl/decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -c scripts/synth_decoder.tcl -- $(@D)

build/decoder/decoder.spice: build/decoder/decoder.json scripts/decoder_spice.tcl
	tclsh scripts/decoder_spice.tcl $< $@

# Drawn core. Magic would load a core.mag left from an earlier run, so the drawing starts
# from an empty folder, and a Tcl error (which leaves Magic's exit status at 0) is read from the log.
$(LAYOUT)/core.mag: layout/core.tcl spice/core.spice
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) ../../layout/core.tcl < /dev/null > draw.log 2>&1
	@! grep -A3 "^Error" $(LAYOUT)/draw.log
	@grep "core area" $(LAYOUT)/draw.log

$(LAYOUT)/core_magic.spice: $(LAYOUT)/core.mag layout/extract.tcl
	cd $(LAYOUT) && $(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1
	@! grep -A3 "^Error" $(LAYOUT)/extract.log
	@test -s $@ && test -s $(LAYOUT)/core.gds

$(LAYOUT)/core.gds: $(LAYOUT)/core_magic.spice

$(LAYOUT)/core_extracted.spice: $(LAYOUT)/core_magic.spice layout/merge_fingers.py spice/core.spice
	$(PYTHON) layout/merge_fingers.py $< spice/core.spice $@ > $(LAYOUT)/merge.txt
	@cat $(LAYOUT)/merge.txt

# picture of the drawn core for the documents, committed
layout-png: $(LAYOUT)/core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< doc/core_layout.png

build/bench/code_baseband.spice: scripts/code_record.tcl
	tclsh $< 15 $@

build/bench/code_mixing.spice: scripts/code_record.tcl
	tclsh $< 7 $@

# whole circuit at the typical corner, both modes
typical: build
	$(SIM) top_baseband top_mixing --corner tt --out build/signoff/typical -j 2

# glitch at q of one cell at the two corners of the design review
glitch: build
	$(SIM) cell_glitch --corner ff_hot,ss_cold --out build/signoff/glitch -j 2

# CI solver settings against reltol 1e-4 with a 5 ps step cap, both modes at tt
convergence: build
	$(SIM) top_baseband top_mixing --corner tt --out build/signoff/convergence/ci -j 2
	$(SIM) top_baseband top_mixing --corner tt --at solver_reltol=1e-4 --at max_step=5p \
	    --out build/signoff/convergence/reference -j 2
	tclsh scripts/compare_runs.tcl build/signoff/convergence/reference build/signoff/convergence/ci tt 0.2 2

# the start against a 1 us warm-up with no pre-run, both modes at tt and ff_hot
warmup: build
	@status=0; \
	$(SIM) top_baseband top_mixing --corner tt,ff_hot --out build/signoff/warmup/short -j 4 || status=1; \
	$(SIM) top_baseband top_mixing --corner tt,ff_hot --at warmup_periods=400 --at prerun=0 \
	    --out build/signoff/warmup/long -j 4 || status=1; \
	for corner in tt ff_hot; do \
	    tclsh scripts/compare_runs.tcl build/signoff/warmup/long build/signoff/warmup/short $$corner 0.3 2 || status=1; \
	done; \
	exit $$status

# each block's shortest bench, and the whole circuit, once at the crossed corners (not in CI)
CROSSED_BENCHES := vref_loop vref_startup noise static driver cell_glitch cell_edges top_baseband top_mixing
CROSSED_CORNERS := ss_cold_low,ff_hot_low,ff_cold

build/crossed/himix.toml: signoff/himix.toml bench/crossed_corners.toml scripts/crossed_config.tcl
	tclsh scripts/crossed_config.tcl signoff/himix.toml bench/crossed_corners.toml $@

crossed: build build/crossed/himix.toml
	signoff sim build/crossed/himix.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	    --out build/signoff/crossed -j $(JOBS)
	cat build/signoff/crossed/spec/values.csv

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, then the open items; only SIGNOFF PASS is signed off
signoff: build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
