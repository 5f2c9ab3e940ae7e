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

The figures below come from transistor runs on 2026-12-20 (schematics, estimated wire loads, no
layout). Two commits are mixed, and each figure's run is named. The whole `.ci/run` of 4672ad4
gave every figure of the signature, deskew, logic and serialiser benches and the train bench at
tt and ff_cold. In that commit the slicer's trim
capacitors were 1.32 times larger, which left slicer B's trim at ss_hot too short to search, so
its train and lane runs stopped there (`doc/failures.rst`). The capacitors went back to their
first sizes in a09396e, and `signoff sim` runs of that commit gave the lane at tt, ss_hot and
ff_cold and the train bench at ss_hot, and runs of 4f89bb5 (the same circuits) gave the lane
and train benches at ss_cold and ff_hot. The trim capacitors only move the slicer's offset per
code. At tt, ff_cold and ff_hot both commits trained the same codes and gave the same figures, and
at ss_cold the later commit trained ofs_b -5 and dsk 21 against -3 and 22.

The lane, train and model figures rest on codes that the logic found on each corner's own model.
Each lane run simulates 10.6 ns, 170 UI each way, of which the bits after the first 1.5 ns are
compared. Such a short run shows no low error rate, and ngspice's devices are silent in
transient. Rates and eyes at 1e-12 come from the model and are estimates that assume 1.5 ps rms
jitter and 1 mV rms noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Row |
|---|---|---|---|---|---|---|
| Trained codes zq_up/zq_dn, bal, ofs_a/ofs_b, dsk (lane bench) | 31/31, 10, -1/-5, 10 | 43/41, 10, -1/-11, 13 | 39/39, 10, -1/-5, 21 | 23/23, 10, -1/-5, 26 | 25/25, 10, -1/-5, 17 | |
| Trims out of range while training (train) | 0 | 0 | 0 | 0 | 0 | met (0) |
| Driver impedance at the trained codes, up/down (Ohm, train) | 50.37/50.20 | 49.52/49.86 | 50.16/49.75 | 49.62/50.09 | 49.00/49.27 | met (45 to 55) |
| Peak residual echo at the trained codes, % of the pad swing (train) | 8.70 | 7.49 | 7.91 | 8.76 | 7.41 | met (15) |
| Same, wire loads doubled | 8.70 | 7.50 | 7.90 | 8.76 | 7.41 | met (15) |
| Far phase of the lane run, model's worst (ps) | -26.5 | 8.0 | 20.0 | 28.0 | 30.0 | |
| PRBS7 errors at our receiver (bits compared) | 0 (136) | 0 (144) | 0 (136) | 0 (144) | 0 (144) | met |
| PRBS7 errors at the far end (bits compared) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | met |
| Eye height at the slicer input (mV) | 148.6 | 117.8 | 136.5 | 198.1 | 162.2 | met at ss (45) |
| Eye width at the slicer input (UI) | 0.805 | 0.754 | 0.780 | 0.825 | 0.821 | met at ss (0.40) |
| Same, wire loads doubled: errors, height, width | | 0, 119.9 mV, 0.796 | 0, 130.6 mV, 0.808 | | | met |
| Model eye at the same bits and instants (mV) and its error | 157.3, 5.8% | 112.4, 4.6% | 151.5, 11.0% | 239.1, 20.7% | 179.2, 10.5% | met but at ff_cold (20%) |
| Power of the lane, both directions with the clock path (mW) | 5.86 | 5.33 | 5.20 | 7.18 | 7.29 | met at tt (18) |
| Open far end: bits not equal to ours, deskew code from the logic | 0 (28) | 0 (28) | 12 (28) | 0 (36) | 0 (28) | met at tt, open at ss_cold |
| Shorted to mid-rail: bits not equal to our complement, code | 0 (20) | 16 (20) | 0 (44) | 0 (44) | 0 (36) | met at tt, open at ss_hot |
| Deskew range, largest and smallest step (ps), sweep from rest | 183.3, 3.46, 1.40 | 254.4, 4.81, 2.03 | 216.2, 4.12, 1.29 | 138.0, 2.60, 1.30 | 164.0, 3.11, 1.54 | met (70, 5, 0) |
| Same, running clock, worse edge (`deskew_running`, an earlier run of the same line) | 185.6, 3.53, 1.69 | 262.7, 4.93, 2.46 | not run | not run | not run | |
| Model eye at 1e-12, worst far phase (mV, estimate, train) | 140.8 | 95.6 | 118.0 | 169.9 | 146.7 | stretch, met (30) |
| Training time on the model (us) | 6.85 | 6.85 | 6.85 | 6.85 | 6.85 | stretch, missed (4) |

The logic bench (`tb/run.py`, Icarus 13 with cocotb, both dies around the model's typed-in tt
figures) ran 15 cases with no failed check in the whole run: a healthy link, an open lane, shorts
to mid-rail, VSS and VDD, a trim out of range, two faulty lanes, a far end that never answers,
resets 1 us apart, a one-sided fault, all 16 word start phases, the replica late with the sampling
phase swept, an open lane at receive latencies 0 to 15, a quiet lane with 4 mV of offset and 1 mV
of echo, and the eye centre at both ends of the fast corner's deskew range. Each case also passes
when run alone. The reset test read 2580 output bits with none unknown. The bench runs its
simulations four at a time (`tb/run.py --jobs`), each split-off run starting at the clock phase
that the case before it would have left, and cost 524 CPU s in 2.6 minutes. The serialiser's
two-phase bench had no bit error at tt.

The model's eye now agrees with the transistors' at tt within 5.8%, and within 4.6 to 11.0% at ss_hot, ss_cold and ff_hot, but not at ff_cold (20.7% against 20%). Two causes of the earlier
20 to 50% were found and mended (`doc/failures.rst`, Model): the slicers' kickback at the
sampling edge, cancelled with 0.6 fF neutralising capacitors, and the preamp's level shift with
the far end sending at each of our pad states, which the model now takes from the far-end runs.

With doubled wire loads the eye moves by a few percent either way (136.5 against 130.6 mV at
ss_cold, 117.8 against 119.9 mV at ss_hot), each run at its own trained deskew code and the
model's worst far phase. The first lane's 68.8 against 59.4 mV at ss_hot came from both runs
sampling at the tt deskew code.

### Time of the whole run

The whole `.ci/run` of 4672ad4 on a clean clone took 97 minutes on 8 cores (472 CPU minutes),
with a helper's deskew runs and four `signoff sim` runs sharing the machine for part of it. The
times below are each run's wall time, from its log files, and the CPU seconds that it printed.

| Part | Runs | Wall minutes each | CPU s each |
|---|---|---|---|
| Python packages, lint and 520 tests | 1 | 2 | |
| Lane (training, then the 10.6 ns transient) | 5 + 2 doubled-wire | 41 to 50 (ss_hot stopped at 7) | 1263 to 1362 transient, 243 to 373 training |
| Signature (model and logic, then two transients) | 5 | 26 to 32 | 1500 to 1694 |
| Train | 10 | 6 to 8 (ss_hot stopped at 4) | 276 to 456 |
| Deskew sweep from rest | 5 | 33 to 35 | not printed |
| Logic bench | 1 | 2.6 | 524 |
| Serialiser two-phase bench | 1 | 8.4 | not printed |
| Fault `ser_phase_swap` (serialiser bench on a patched copy) | 1 | 4.3 | not printed |
| Fault `logic_balance_every_bit` (logic bench on a patched copy) | 1 | 2.5 | 499 |

The rows took 91 minutes of it. The doubled-wire lane rows come late in the locked list, so
signoff starts them when the first lanes end, and the last of them ended at 91 minutes. The two
faults ran side by side after the rows.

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
