CONFIG := signoff/duplex.toml
CORNER ?= tt
UNIT_BENCHES := ser_2to1 ser_4to1 tx_driver hybrid rx_preamp rx_slicer rx_demux clk_div clk_rx deskew deskew_rest clk_buf
RTL := $(shell cat rtl/files.f 2>/dev/null)
PYTHON ?= python3

.PHONY: all lane signature train train-phases lane-phases logic unit channel eye-plot training-plot model-eye wire-slicer wire-table margin-plot lint map test signoff crossed $(UNIT_BENCHES)

all: lane

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

signature:
	signoff sim $(CONFIG) signature --corner $(CORNER)

train:
	signoff sim $(CONFIG) train --corner $(CORNER)

# outside signoff run: the train bench's logic at 16 far clock phases over one UI
train-phases:
	signoff sim $(CONFIG) train_phases --corner $(CORNER)

# outside signoff run: the transistor lane on its trained codes at 8 far clock phases over one UI
lane-phases:
	signoff sim $(CONFIG) lane_phases --corner $(CORNER) -j 2

logic:
	signoff sim $(CONFIG) logic

unit: $(UNIT_BENCHES)

$(UNIT_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel:
	python3 -m model.channel

# after make lane, with FAR_PHASE_PS as the lane bench printed it
FAR_PHASE_PS ?= 0
eye-plot:
	$(PYTHON) benches/eye_plot.py build/signoff/duplex.sim.lane/spec/lane/$(CORNER)/lane.raw doc/plots/eye_$(CORNER).png --far-phase-ps $(FAR_PHASE_PS)

training-plot:
	$(PYTHON) tb/run.py --only healthy --work build/logic
	$(PYTHON) tb/plot_training.py build/logic/healthy/summary.json doc/plots/training_tt.png

model-eye:
	$(PYTHON) -m model.eye

# From a finished signoff run: RUN is its spec folder and RUN_NAME ends the sentence "The figures
# come from ...", e.g. RUN_NAME="the whole run of commit 8ca0fbc on 2026-12-21, on transistors".
RUN ?= build/signoff/duplex/spec
SLICER_RUN ?= build/signoff/duplex.sim.rx_slicer/spec
wire-slicer:
	signoff sim $(CONFIG) rx_slicer --corner ss_hot --at rx_wire_scale=1,2 -j 1

wire-table:
	$(PYTHON) benches/wire_table.py $(RUN) doc/wire_loads.rst --slicer-run $(SLICER_RUN) \
		--run-name "$(RUN_NAME)" --slicer-run-name "$(SLICER_RUN_NAME)"

margin-plot:
	$(PYTHON) benches/margin_scan.py $(RUN) doc/plots/margin_scan.png --run-name "$(RUN_NAME)"

lint:
	test -n "$(RTL)"
	$(PYTHON) rtl/regmap.py --check
	verilator --lint-only -Wall --top-module duplex_phy $(RTL)
	yosys -q -p "read_slang $(RTL); hierarchy -check -top duplex_phy; proc; check -assert"

# the logic mapped onto the ASAP7 slow library: cells, flops and flops with reset
map:
	$(PYTHON) flow/map.py

test:
	python3 -m pytest -q tests

# CROSSED CORNERS
# signoff sim runs the corners that it is given side by side and empties its folder first, so
# the crossings go two at a time and each pair's runs are copied out before the next.
CROSSED_BENCHES := ser_2to1 ser_4to1_short clk_div rx_demux rx_slicer rx_preamp tx_driver deskew_rest hybrid clk_rx clk_buf
CROSSED_PAIRS := xs_cold_fastrc,xf_hot_lowv_slowrc xs_highv_fastrc_cold,xs_highv_fastrc_hot

crossed:
	for bench in $(CROSSED_BENCHES); do \
	  rm -rf build/crossed/$$bench; \
	  mkdir -p build/crossed/$$bench; \
	  for pair in $(CROSSED_PAIRS); do \
	    rm -rf build/signoff/crossed.sim.$$bench; \
	    signoff sim benches/crossed.toml $$bench --corner $$pair > build/crossed/$$bench/$$pair.out 2>&1; \
	    cp -r build/signoff/crossed.sim.$$bench/spec/$$bench/. build/crossed/$$bench/; \
	  done; \
	done
	$(PYTHON) benches/crossed.py build/crossed --rst build/crossed/crossed_corners.rst

signoff:
	signoff run $(CONFIG)
