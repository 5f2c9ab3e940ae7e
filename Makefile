CONFIG := signoff/duplex.toml
CORNER ?= tt
UNIT_BENCHES := ser_2to1 ser_4to1 tx_driver hybrid rx_preamp rx_slicer rx_demux clk_div clk_rx deskew deskew_rest clk_buf
RTL := $(shell cat rtl/files.f 2>/dev/null)
PYTHON ?= python3

.PHONY: all lane signature train train-phases logic unit channel eye-plot training-plot model-eye lint map test signoff $(UNIT_BENCHES)

all: lane

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

signature:
	signoff sim $(CONFIG) signature --corner $(CORNER)

train:
	signoff sim $(CONFIG) train --corner $(CORNER)

# outside signoff run: the train bench's logic at 8 far clock phases over one UI
train-phases:
	signoff sim $(CONFIG) train_phases --corner $(CORNER)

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

signoff:
	signoff run $(CONFIG)
