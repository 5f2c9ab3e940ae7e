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
loads, no layout). The deskew rows are judged on the sweep from rest, whose figures come from the
whole run of 2026-12-19 (the deck is unchanged since); the running-clock sweep was run at tt and
ss_hot only. The lane, train
and model figures rest on codes that the logic found on each corner's own model. Each lane run
simulates 10.6 ns, 170 UI each way, of which the bits after the first 1.5 ns are compared. Such a
short run shows no low error rate, and ngspice's devices are silent in transient. Rates and eyes
at 1e-12 come from the model and are estimates that assume 1.5 ps rms jitter and 1 mV rms noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Row |
|---|---|---|---|---|---|---|
| Trained codes zq_up/zq_dn, bal, ofs_a/ofs_b, dsk | 31/31, 10, -1/-3, 33 | 43/41, 10, -1/-5, 13 | 39/39, 10, -1/-3, 22 | 23/23, 10, -1/-3, 25 | 25/25, 10, -1/-3, 17 | |
| Trims out of range while training (train) | 0 | 0 | 0 | 0 | 0 | met (0) |
| Driver impedance at the trained codes, up/down (Ohm, train) | 50.37/50.20 | 49.52/49.86 | 50.16/49.75 | 49.62/50.09 | 49.00/49.27 | met (45 to 55) |
| Peak residual echo at the trained codes, % of the pad swing (train) | 8.70 | 7.49 | 7.90 | 8.76 | 7.41 | met (15) |
| Same, wire loads doubled | 8.70 | 7.50 | 7.90 | 8.76 | 7.41 | met (15) |
| Far phase of the lane run, model's worst (ps) | -24.5 | 28.0 | 4.0 | 30.0 | 30.0 | |
| PRBS7 errors at our receiver (bits compared) | 0 (144) | 0 (136) | 0 (144) | 0 (144) | 0 (144) | met |
| PRBS7 errors at the far end (bits compared) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | met |
| Eye height at the slicer input (mV) | 146.0 | 102.4 | 117.7 | 173.7 | 145.8 | met at ss (45) |
| Eye width at the slicer input (UI) | 0.886 | 0.792 | 0.857 | 0.790 | 0.838 | met at ss (0.40) |
| Same, wire loads doubled: errors, height, width | | 0, 103.4 mV, 0.756 | 0, 146.6 mV, 0.836 | | | met |
| Model eye at the same bits and instants (mV) and its error | 199.7, 36.8% | 131.9, 28.8% | 176.6, 50.0% | 251.8, 44.9% | 199.2, 36.6% | missed (20%) |
| Power of the lane, both directions with the clock path (mW) | 6.52 | 5.27 | 5.26 | 7.14 | 7.28 | met at tt (18) |
| Open far end: bits not equal to ours, deskew code from the logic | 0 (28) | 0 (28) | 14 (28) | 0 (36) | 0 (28) | met at tt, open at ss_cold |
| Shorted to mid-rail: bits not equal to our complement, code | 0 (20) | 14 (20) | 0 (44) | 0 (44) | 1 (36) | met at tt, open at ss_hot and ff_hot |
| Deskew range, largest and smallest step (ps), sweep from rest | 183.3, 3.46, 1.40 | 254.5, 4.81, 2.03 | 216.2, 4.12, 1.29 | 138.0, 2.60, 1.30 | 164.0, 3.11, 1.54 | met (70, 5, 0) |
| Same, running clock, worse edge (`deskew_running`) | 185.6, 3.53, 1.69 | 262.7, 4.93, 2.46 | not run | not run | not run | |
| Model eye at 1e-12, worst far phase (mV, estimate) | 146.1 | 115.1 | 147.0 | 177.1 | 163.2 | stretch, met (30) |
| Training time on the model (us) | 6.85 | 6.85 | 6.85 | 6.85 | 6.85 | stretch, missed (4) |
| Lane bench CPU s: training, transient (a simulated bit) | 323, 1404 (8.26) | 277, 1302 (7.66) | 284, 1385 (8.15) | 379, 1454 (8.55) | 308, 1390 (8.18) | aim 2 a bit, missed |
| Signature bench CPU s (of it, model and logic) | 1767 (264) | 1674 (219) | 1742 (196) | 1897 (265) | 1790 (225) | |
| Train bench CPU s | 390 | 311 | 319 | 438 | 357 | |

The logic bench (`tb/run.py`, Icarus 13 with cocotb, both dies around the model's typed-in tt
figures) ran 15 cases with no failed check: a healthy link, an open lane, shorts to mid-rail, VSS
and VDD, a trim out of range, two faulty lanes, a far end that never answers, resets 1 us apart, a
one-sided fault, all 16 word start phases, the replica late with the sampling phase swept, an open
lane at receive latencies 0 to 15, a quiet lane with 4 mV of offset and 1 mV of echo, and the eye
centre at both ends of the fast corner's deskew range. The reset test read 2580 output bits with
none unknown. It runs its simulations four at a time (`tb/run.py --jobs`), each split-off run starting at the clock phase that the case before it would have left, and cost 517 CPU s in 2.4 minutes on a loaded machine. The serialiser's two-phase bench had no bit error at tt.

With doubled wire loads at ss_hot the eye is 103.4 mV against 102.4 mV with single loads, on the
same trained deskew code (13) but at the model's worst far phase for each run (6 and 28 ps), and
its width falls from 0.792 to 0.756 UI. The first lane's 68.8 against 59.4 mV came from both runs
sampling at the tt deskew code, which the doubled loads' extra delay at the slicer input likely
moved closer to the eye centre; on trained codes the heights agree within 1 mV.

A whole `.ci/run` of this commit was not completed in this session. The first attempt on a clean
clone was stopped after 20 minutes, when the lane bench's 30-minute time-out was found too short
for training plus a 1 ps transient on a loaded machine; the time-outs were raised and the benches
were then run as above, several commands side by side on 8 cores. The sum of the CPU seconds that
the benches printed (about 27,000 CPU s with the two faults, on a machine loaded with some 20 runs at once) puts a whole run near 80 minutes on 8 cores, which is over the 30 minutes
aimed for (`ci-time` in `signoff/pending`).

The training trace below is die A of the logic bench's healthy case (17 lanes, both dies, the
model's typed-in tt figures), drawn by `tb/plot_training.py` (`make training-plot`). The eye is
the transistor lane bench at tt on trained codes (deskew 10, far phase -26.5 ps), from the run
of 2026-12-20 with the neutralised slicers, drawn by `benches/eye_plot.py`.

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
