# ardent-duplex

ardent-duplex is one slice of a simultaneous bidirectional die-to-die PHY for chiplets on a silicon
interposer. Each single-ended 3 mm interposer wire carries 16 Gb/s NRZ in both directions at once,
and an 8 GHz half-rate clock is forwarded on a second wire. The line holds the sum of both
transmitters, so a half-strength replica driver reproduces our own pad voltage and a subtracting
preamp removes it before two half-rate StrongARM slicers. The design is pre-layout, on the
predictive ASAP7 FinFET models at 0.7 V (0.665 to 0.735 V, -20 to 105 C). Circuits are SPICE for
ngspice, the logic is SystemVerilog, and the model and benches are Python.

The logic runs 16 lanes and a spare on a 1 GHz, 16-bit word clock. It trains each lane from reset:
driver impedance, slicer offsets with the driver idle, the replica balance with it sending, the
open and shorted-line signature, deskew and word alignment, and lane repair onto the spare. The
two dies take the echo-null steps in turns, chosen by a side strap, and signal each other in band.
The lane benches train the logic (Icarus) on a statistical model built from each corner's own
block runs, then run the transistor lane on the codes it found.

```
 duplex_phy (rtl/): APB registers, sequencer, PRBS7 generator and checker, 16:8 and 8:16 per lane
   | tx_d[7:0] 2 Gb/s   zq, bal, ofs, dsk, tx_idle codes          ^ rx_a, rx_b, rx_clk2g
   v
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

All figures come from the transistor lane and its blocks as schematics (ngspice, estimated wire
loads, no layout), in one whole `signoff run signoff/duplex.toml` made by `.ci/run` on a clean
clone on 2026-12-19. Each lane run simulates 10.6 ns, 170 UI each way, of which the bits after the first 1.5 ns
are compared. Such a short run shows no low error rate, and ngspice's devices are silent in
transient.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Row |
|---|---|---|---|---|---|---|
| PRBS7 errors at our receiver (bits compared) | 0 (144) | 0 (136) | 0 (136) | 0 (144) | 0 (144) | met |
| PRBS7 errors at the far end (bits compared) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | met |
| Eye height at the slicer input (mV) | 198.3 | 59.4 | 89.3 | 113.6 | 72.2 | met at ss (45) |
| Eye width at the slicer input (UI) | 0.875 | 0.620 | 0.625 | 0.645 | 0.612 | met at ss (0.40) |
| Same, wire loads doubled: errors, height, width | | 0, 68.8 mV, 0.643 | 0, 74.3 mV, 0.600 | | | met |
| Power of the lane, both directions with the clock path (mW) | 6.60 | 5.37 | 5.21 | 8.32 | 8.64 | met at tt (18) |
| Open far end: bits not equal to ours (of 136 or 144) | 0 | 0 | 2 | 0 | 0 | met at tt, open at ss_cold |
| Far end shorted to mid-rail: bits not equal to our complement | 0 | 0 | 5 | 30 | 0 | met at tt, open at ss_cold and ff_cold |
| Deskew range (ps) | 183.3 | 254.5 | 216.2 | 138.0 | 164.0 | met (70) |
| Deskew largest and smallest step (ps) | 3.46, 1.40 | 4.81, 2.03 | 4.12, 1.29 | 2.60, 1.30 | 3.11, 1.54 | met (5, 0) |
| Lane bench CPU seconds (per simulated bit) | 482 (2.83) | 460 (2.71) | 477 (2.81) | 519 (3.05) | 491 (2.89) | aim 2 a bit, missed |

The lane and signature benches use codes from sweeps on transistors at tt, not codes found by the
logic, which is not built yet (`doc/datasheet.rst`). Every row of the specification that is not met
or not built yet is listed in `signoff/pending` with its reason; the calibration, offset, model,
logic, training-code and flow rows are among them.

The same run took 1635 s of wall time on 8 cores for the rows and 844 s for the fault (the
ser_4to1 phase swap, caught by `spec:open_tt`). In it the signature bench cost 900 to 990 CPU s at
each corner for its two transients, and the lane bench 460 to 520; the CPU seconds grow when the
machine is loaded. The deskew sweep and the fault do not count their own CPU seconds yet.

The eye below is the lane bench at tt of that run, drawn by `benches/eye_plot.py`
(`make lane eye-plot`).

![eye at tt](doc/plots/eye_tt.png)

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

Other targets: `make train` (characterisation, model and training at one corner, with the trained
codes checked on transistors), `make signature`, `make logic` (the logic bench around the model,
with the reset test), `make lint` (the register map, Verilator and yosys on `rtl/`), `make unit`
(every block's unit bench at tt, or `make unit CORNER=ss_cold`), `make channel` (regenerates
`benches/channel.sp` and its plot), `make model-eye`, `make training-plot` and `make signoff`.
Icarus 13, Verilator 5 and yosys with read_slang must be on the path. CI (`.ci/run`) installs the
Python packages, lints the logic, runs the tests, runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file, ASAP7 subcircuits; `lane.sp` wires them and is included by the benches |
| `benches/` | unit decks of the blocks, the lane, signature and train command scripts, block characterisation, the channel ladder, the bench far end and the measurement code |
| `model/` | the interposer channel (RLGC, scikit-rf) and the lane's statistical model: pulse responses fitted from the block runs, slicer decisions for training, peak distortion and a statistical eye |
| `rtl/` | the training logic, one module a file; `regmap.py` is the single source of the register map |
| `tb/` | the logic bench (cocotb and Icarus, both dies around the lane model) and its training plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, register map (generated), design review table, design failures, plots |
| `tests/` | pytest tests, hand-written cases (`tests/cases/`) and deliberate test bugs (`tests/faults/`) |
