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

The figures below come from `signoff sim` runs of the lane, signature, train and logic benches at
every corner, made on 2026-12-20 from one commit on a clean clone (schematics, estimated wire
loads, no layout); the deskew figures at tt and ss_hot come from the running-clock sweep of the
same day, and those at the other corners from the sweep from rest of 2026-12-19. The lane, train
and model figures rest on codes that the logic found on each corner's own model. Each lane run
simulates 10.6 ns, 170 UI each way, of which the bits after the first 1.5 ns are compared. Such a
short run shows no low error rate, and ngspice's devices are silent in transient. Rates and eyes
at 1e-12 come from the model and are estimates that assume 1.5 ps rms jitter and 1 mV rms noise.

@TABLE@

A whole `.ci/run` of this commit was not completed in this session. The first attempt on a clean
clone was stopped after 20 minutes, when the lane bench's 30-minute time-out was found too short
for training plus a 1 ps transient on a loaded machine; the time-outs were raised and the benches
were then run as above, several commands side by side on 8 cores. The sum of the CPU seconds that
the benches printed (@CPU@) puts a whole run near @WALL@ on 8 cores, which is over the 30 minutes
aimed for (`ci-time` in `signoff/pending`).

The training trace below is die A of the logic bench's healthy case (17 lanes, both dies, the
model's typed-in tt figures), drawn by `tb/plot_training.py` (`make training-plot`). The eye is
the lane bench at tt of the first lane and is not redrawn yet.

![training at tt](doc/plots/training_tt.png)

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
