# ---------------------------------------------------------------------------
# Makefile  eggshell-ladder build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH    ?= function
CORNER   ?= tt
SAMPLES  ?= 100
JOBS     ?= $(shell nproc)
SCHEMATIC ?=
NETLIST  := $(if $(SCHEMATIC),schematic,refnet extracted and the rest schematic)
# adc.toml simulates refnet's merged extraction; SCHEMATIC=1 selects its
# schematic for make sim and thresholds-sweep.
REFNET_SCHEMATIC := $(if $(SCHEMATIC),-D refnet_layout= -D refnet_extracted=)
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all python rtl layout extracted encoder-cells encoder-netlist layout-plot test patterns encoder-bench block-power signoff sim flow model model-replay thresholds-sweep enob-400 crossed plots clean

all: signoff

# ---- build -------------------------------------------------------------------
python:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl:
	$(MAKE) -C rtl

# Drawn reference network: build/layout/refnet.gds from the Magic script.
layout: build/layout/refnet.gds

build/layout/refnet.gds: layout/refnet.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/refnet.tcl > build/layout/magic.log 2>&1 || \
	    { tail -5 build/layout/magic.log; exit 1; }
	grep "^R15 worst\|^refnet:" build/layout/magic.log || \
	    { grep -i "error" build/layout/magic.log; exit 1; }

# The converter benches simulate refnet's extraction with its parallel
# fingers merged (layout/merge_parallel.py): the same devices and every
# extracted capacitor, at the schematic's device count.
extracted: build/extracted/refnet_merged.spice

build/extracted/refnet_merged.spice: build/layout/refnet.gds layout/merge_parallel.py cells/refnet.spice
	$(SIGNOFF) extract signoff/refnet.toml refnet > build/layout/extract.log 2>&1 || \
	    { tail -5 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge_parallel.py build/extracted/refnet.spice $@

# The routed encoder as sky130_fd_sc_hd transistors, for the enob bench's
# power at tt: the stock flow's final netlist, DEF and SPEF (flow/run.sh into
# build/flow), written out by measure/encoder_netlist.py. Its cells are
# Magic's capacitance-only extractions of the kit's layouts
# (measure/kit_cells.py, make encoder-cells), checked against the kit's SPICE.
FLOW_RESULTS := build/flow/orfs/results/sky130hd/encoder/base
KIT_CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
encoder-cells: build/encoder/cells/cells.spice
encoder-netlist: build/encoder/encoder_routed.spice

$(FLOW_RESULTS)/6_final.spef: rtl/encoder.sv flow/config.mk flow/encoder.sdc flow/io.tcl flow/run.sh flow/sta.tcl
	bash flow/run.sh build/flow

build/encoder/cells/cells.spice: $(FLOW_RESULTS)/6_final.spef measure/kit_cells.py measure/encoder_netlist.py
	mkdir -p build/encoder/cells
	$(PYTHON) -m measure.kit_cells build/flow $(KIT_CELLS) $@

build/encoder/encoder_routed.spice: build/encoder/cells/cells.spice $(FLOW_RESULTS)/6_final.spef measure/encoder_netlist.py measure/flow.py
	$(PYTHON) -m measure.encoder_netlist build/flow build/encoder/cells/cells.spice $@

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/refnet.gds doc/plots/refnet_layout.png

patterns:
	$(PYTHON) -m measure.patterns function > benches/function_pattern.inc

# ---- tests -------------------------------------------------------------------
test: python rtl
	$(PYTHON) -m pytest -q tests

# The encoder's Icarus benches by hand, as the encoder bench of adc.toml runs
# them; logs in build/encoder.
encoder-bench:
	$(PYTHON) benches/encoder.py

# ---- sign-off ----------------------------------------------------------------
signoff: python rtl layout extracted encoder-netlist
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

sim: rtl layout extracted encoder-netlist
	$(SIGNOFF) sim signoff/adc.toml $(BENCH) --corner $(CORNER) $(REFNET_SCHEMATIC)

# The encoder through the stock OpenROAD flow and STA at both corners
# (flow/run.sh), by hand: figures as the encoder_flow bench prints them.
flow: python
	bash flow/run.sh build/flow

# The real-number model at one corner (refnet extracted): its block runs,
# the ramp histogram and ENOB against frequency (build/model/spec/model/).
# model-replay runs the model alone again on the parameters that run left.
RANGE_MV ?= 800
MODEL_PARAMS ?= build/model/spec/model/$(CORNER)_range_mv_$(RANGE_MV)/model_params.txt
model: python rtl layout extracted
	$(SIGNOFF) sim signoff/adc.toml model --corner $(CORNER) --out build/model $(REFNET_SCHEMATIC)

model-replay: python
	$(PYTHON) -m measure.modelrun $(MODEL_PARAMS) build/model/replay

# Supply power of each block: the enob runs of the last whole sign-off run
# again, each block on its own 0 V source (benches/block_power.py). The
# record keeps failures too.
block-power: python
	echo "# generated by make block-power: benches/block_power.py on build/signoff/adc/spec/enob/CORNER_range_mv_800, $(NETLIST)" \
	    > doc/runs/block-power.txt
	for corner in tt slow fast; do \
	    echo "== $$corner" >> doc/runs/block-power.txt; \
	    $(PYTHON) benches/block_power.py build/signoff/adc/spec/enob/$${corner}_range_mv_800 build/block-power/$$corner \
	        >> doc/runs/block-power.txt 2>&1 || echo "failed at $$corner" >> doc/runs/block-power.txt; \
	done

# Mismatch margin of the thresholds row over 100 samples, too long for CI.
# The record keeps failures too.
thresholds-sweep: python rtl layout extracted
	mkdir -p doc/runs
	echo "# generated by make thresholds-sweep: signoff sim signoff/adc.toml thresholds --samples $(SAMPLES) $(REFNET_SCHEMATIC), $(NETLIST)" \
	    > doc/runs/thresholds-sweep.txt
	-$(SIGNOFF) sim signoff/adc.toml thresholds --samples $(SAMPLES) -j $(JOBS) --out build/thresholds-sweep $(REFNET_SCHEMATIC) 2>&1 \
	    | tee -a doc/runs/thresholds-sweep.txt

# ENOB in the 400 mV range at the three corners, the record alone (the
# power row is judged at 800 mV): the enob bench with range_mv = 400. The
# record keeps failures too.
enob-400: python rtl layout extracted
	mkdir -p doc/runs
	echo "# generated by make enob-400: ENOB_ENCODER=cosim signoff sim signoff/adc.toml enob --corner tt,slow,fast --at range_mv=400 $(REFNET_SCHEMATIC), $(NETLIST)" \
	    > doc/runs/enob-400.txt
	-ENOB_ENCODER=cosim $(SIGNOFF) sim signoff/adc.toml enob --corner tt,slow,fast --at range_mv=400 -j 3 --out build/enob-400 $(REFNET_SCHEMATIC) 2>&1 \
	    | tee -a doc/runs/enob-400.txt

# Each block's shortest bench once at the four crossed corners of
# benches/crossed.toml, too long for CI, refnet as drawn and extracted. The
# record keeps failures too.
CROSSED_CORNERS := fast_hot_low slow_hot slow_passives_low fast_passives_high
CROSSED_BENCHES := refnet comparator clock_bias encoder_cosim
crossed: python rtl layout extracted
	mkdir -p doc/runs build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	    ( $(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench.$$corner \
	      > build/crossed/$$bench.$$corner.log 2>&1 || true ) & \
	done; wait; done
	echo "# generated by make crossed: signoff sim benches/crossed.toml BENCH --corner CORNER, refnet extracted" \
	    > doc/runs/crossed-corners.txt
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	    echo "== $$bench $$corner" >> doc/runs/crossed-corners.txt; \
	    cat build/crossed/$$bench.$$corner.log >> doc/runs/crossed-corners.txt; \
	done; done

# Datasheet curves from the last whole sign-off run (build/signoff/adc).
plots: python
	$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) -m measure.plots build/signoff/adc/spec doc/plots

clean:
	$(MAKE) -C rtl clean
	rm -rf build spec
