CONFIG := signoff/duplex.toml
CORNER ?= tt
UNIT_BENCHES := ser_2to1 ser_4to1 tx_driver hybrid rx_preamp rx_slicer rx_demux clk_div clk_rx deskew clk_buf

.PHONY: all lane signature unit channel test signoff $(UNIT_BENCHES)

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

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)
