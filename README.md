# ardent-duplex

ardent-duplex is one slice of a simultaneous bidirectional die-to-die PHY for chiplets on a silicon
interposer. Each single-ended 3 mm interposer wire carries 16 Gb/s NRZ in both directions at once,
and an 8 GHz half-rate clock is forwarded on a second wire. The line holds the sum of both
transmitters, so a half-strength replica driver reproduces our own pad voltage and a subtracting
preamp removes it before two half-rate StrongARM slicers. The design is pre-layout, on the
predictive ASAP7 FinFET models at 0.7 V (0.665 to 0.735 V, -20 to 105 C). Circuits are SPICE for
ngspice and the model and benches are Python.

```
 tx_d[7:0] 2 Gb/s   tx_clk2g        tx_ck[3:0] 4 GHz
   --> ser_2to1 x4 ------> ser_4to1 --> tx_driver --+-- pad --- 3 mm trace --- far end
                                    |               |
                                    +--> tx_replica (100 Ohm split load, 75 fF)
                                                    |          |
                                              line  v      rep v
                                                 rx_preamp (line - rep)
                                          +-----------+-----------+
                                 clk --> rx_slicer A       rx_slicer B <-- clkb
                                          |                       |
                                     rx_demux 1:4            rx_demux 1:4
                                     rx_a[3:0] 2 Gb/s        rx_b[3:0] 2 Gb/s
 clk_pad -- pad -- clk_rx --> clk_deskew --> clk_buf --> clk, clkb
                                   +--> clk_div --> ck4g, rx_clk2g
```

## Results

RESULTS_TABLE

## Using it

The tools are ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages
of `requirements.txt`, and `signoff`, the sign-off command installed on the design machines. The
project's sign-off is `signoff run signoff/duplex.toml`; only a last line of SIGNOFF PASS means the
design is signed off. SIGNOFF OPEN means every failing item is listed in `signoff/pending`.

On a fresh clone:

```
python3 -m pip install -r requirements.txt
make            # the transistor lane at tt, PRBS7 both ways, with its figures
make test       # the tests of the model and the measurement code
```

Other targets: `make signature`, `make unit` (every block's unit bench at tt, or
`make unit CORNER=ss_cold`), `make channel` (regenerates `benches/channel.sp` and its plot) and
`make signoff`. CI (`.ci/run`) installs the Python packages, runs the tests, runs `signoff run` on
each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file, ASAP7 subcircuits; `lane.sp` wires them and is included by the benches |
| `benches/` | unit decks of the blocks, the lane and signature command script, the channel ladder, the bench far end and the measurement code |
| `model/` | the interposer channel (RLGC, scikit-rf) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, plots |
| `tests/` | pytest tests, hand-written cases (`tests/cases/`) and deliberate test bugs (`tests/faults/`) |
