CONFIG := signoff/duplex.toml
CORNER ?= tt
UNIT_BENCHES := ser_2to1 ser_4to1 tx_driver hybrid rx_preamp rx_slicer rx_demux clk_div clk_rx deskew clk_buf

.PHONY: all lane signature unit channel eye-plot test signoff $(UNIT_BENCHES)

all: lane

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

signature:
	signoff sim $(CONFIG) signature --corner $(CORNER)

unit: $(UNIT_BENCHES)

$(UNIT_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel:
	python3 -m model.channel

# after make lane
eye-plot:
	python3 benches/eye_plot.py build/signoff/duplex.sim.lane/spec/lane/$(CORNER)/lane.raw doc/plots/eye_$(CORNER).png

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)
