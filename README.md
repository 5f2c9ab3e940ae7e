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

The figures below come from the whole `.ci/run` of 629fb2a on a clean clone, on transistors
(schematics, estimated wire loads, no layout), unless a line names another run. The lane, train
and model figures rest on codes that the logic found on each corner's own model. Each lane run
simulates 10.6 ns, 170 UI each way, at a 2 ps step ceiling, and compares the bits after the first
1.5 ns. Such a short run shows no low error rate, and ngspice's devices are silent in transient.
Rates and eyes at 1e-12 come from the model and are estimates that assume 1.5 ps rms jitter and
1 mV rms noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Row |
|---|---|---|---|---|---|---|
| Trained codes zq_up/zq_dn, bal, ofs_a/ofs_b, dsk (lane bench) | 31/31, 10, -1/-5, 34 | 43/41, 10, -1/-11, 12 | 39/39, 10, -1/-5, 21 | 23/23, 10, -1/-5, 25 | 25/25, 10, -1/-5, 17 | |
| Trims out of range while training (train) | 0 | 0 | 0 | 0 | 0 | met (0) |
| Driver impedance at the trained codes, up/down (Ohm, train) | 50.37/50.20 | 49.52/49.86 | 50.16/49.75 | 49.62/50.09 | 49.00/49.27 | met (45 to 55) |
| Peak residual echo at the trained codes, % of the pad swing (train) | 8.70 | 7.49 | 7.91 | 8.76 | 7.41 | met (15) |
| Same, wire loads doubled | 8.70 | 7.50 | 7.90 | 8.76 | 7.41 | met (15) |
| Far phase of the lane run, model's worst (ps) | -26.5 | 6.0 | 2.0 | 30.0 | 28.0 | |
| PRBS7 errors at our receiver (bits compared) | 0 (144) | 0 (136) | 0 (144) | 0 (144) | 0 (144) | met |
| PRBS7 errors at the far end (bits compared) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | 0 (144) | met |
| Eye height at the slicer input (mV) | 178.9 | 134.2 | 135.4 | 200.3 | 188.6 | met at ss (45) |
| Eye width at the slicer input (UI) | 0.913 | 0.858 | 0.861 | 0.834 | 0.914 | met at ss (0.40) |
| Same, wire loads doubled: errors, height, width | | 0, 132.3 mV, 0.886 | 0, 129.5 mV, 0.837 | | | met |
| Model eye at the same bits and instants (mV) and its error | 191.3, 6.9% | 127.8, 4.8% | 163.8, 20.9% | 243.9, 21.8% | 202.0, 7.1% | missed at ss_cold and ff_cold (20%) |
| Power of the lane, both directions with the clock path (mW) | 6.55 | 5.33 | 5.25 | 7.15 | 7.32 | met at tt (18) |
| Demux words at the logic's flops: setup and hold (ps) | 113, 283 | 108, 299 | 109, 294 | 116, 273 | 115, 276 | |
| Open far end: bits not equal to ours, deskew code from the logic | 0 (28) | 0 (28) | 25 (28) | 0 (36) | 0 (28) | met at tt, open at ss_cold |
| Shorted to mid-rail: bits not equal to our complement, code | 0 (20) | 3 (20) | 0 (28) | 28 (52) | 0 (36) | met at tt, open at ss_hot and ff_cold |
| Bits compared in each signature run | 144 | 136 | 136 | 136 | 144 | met (127) |
| Deskew range, largest and smallest step on a running clock, worse edge (ps) | 172.6, 3.42, 1.78 | 246.2, 4.90, 2.59 | 205.8, 4.12, 2.18 | 128.6, 2.43, 1.32 | 152.8, 2.91, 1.62 | met (70, 5, 0) |
| Model eye at 1e-12, worst far phase (mV, estimate, train) | 140.7 | 95.8 | 132.0 | 161.8 | 153.2 | stretch, met (30) |
| Training time on the model (us) | 6.85 | 6.85 | 6.85 | 6.85 | 6.85 | stretch, missed (4) |

The logic bench (`tb/run.py`, Icarus 13 with cocotb, both dies around the model's typed-in tt
figures) runs 27 cases, and every case asserts that no output of either die was unknown:
- training and repair: a healthy link, an open lane, shorts to mid-rail, VSS and VDD, a trim out of
  range, two faulty lanes, a one-sided fault, an open lane whose balance rails (the signature
  code must sit inside the reflected eye), and codes written with the deskew sweep skipped;
- sequencing: a far end that never answers, resets 1 us apart in both orders, a restart after a
  failure with either die first, a fault map forged in flight, a lane skewed during deskew, and
  the RTL's reset dwells and time-out;
- timing: all 16 word start phases with every frame's last symbol checked at the pad, the replica
  late with the sampling phase swept, an open lane at receive latencies 0 to 15, a quiet lane with
  4 mV of offset and 1 mV of echo, and the eye centre at both ends of the fast corner's deskew
  range;
- registers for training code: halt after a step and resume, the last dwell's counts, the
  transmit-pattern override and a forced repair.

The reset test reads 2580 output bits. `make map` maps the logic onto the ASAP7 slow library with
yosys: 61,142 cells, 9,985 flops of which 2,705 have a reset (against 90,096 cells before the
datapath lost its resets), above the 30,000 cells aimed for.

The far end is a bench transceiver. Its transmitter is a real 50 Ohm source with real edges, but
its receiver is ideal: it subtracts a linear 50 Ohm and 150 fF copy of its own launch from the
received wave and decides at the best phase it finds there. The errors at the far end therefore
judge our transmitter and the channel through an ideal receiver, not through transistors.

The lane bench loads the demux outputs with the Liberty pin capacitances of the kit's DFFHQNx1 and
reads each bit at the rising edge of `rx_clk2g`. A bit whose level crosses mid-rail within 30 ps
either side of that edge counts as an error. The table's setup and hold are the least margins of
every output over the compared words. The `rx_demux` unit bench keeps the kit's own flops.

The model's eye agrees with the transistors' within 7.1% at tt, ss_hot and ff_hot, but misses at
ss_cold (20.9%) and ff_cold (21.8%), where the model reads high. At ff_cold the transistor slicer
input swings 0.93 times the model's at the sampling instants, with 21.5 mV rms between them.
That comparison took the waves of a `signoff sim` lane run at ff_cold of 1447530 (the same
circuits and figures) against the model rebuilt from that run's characterisation. The cause is
not found yet. Two earlier causes were mended (`doc/failures.rst`, Model): the slicers' kickback and
the preamp's level with the far end sending.

The signature's deskew codes come from the logic's signature step on each corner's model of the
reflection. On the transistor lane the reflected eye at ss_cold is centred about 20 ps before the
sampling instant of code 28, so the open line reads 25 bits wrong there. The model's clock path
had read code 63 one period late at both slow corners, which is mended (`doc/failures.rst`,
Clock path), and the signature misses stayed.

With doubled wire loads the eye falls by 1.4 to 4.3% (134.2 against 132.3 mV at ss_hot, on deskew
codes 12 and 13, and 135.4 against 129.5 mV at ss_cold, both on code 21), each at its own trained
codes and the model's worst far phase. The first lane's 68.8 against 59.4 mV at ss_hot came from
both runs sampling at the tt deskew code.

### Time of the whole run

The whole `.ci/run` of 629fb2a on a clean clone took 52.8 minutes on 8 cores (356 CPU minutes),
with nothing else running on the machine. signoff started after 1.7 minutes of packages, lint and
535 tests, the rows took 47.8 minutes and the two faults ran side by side in the last 3.2. The
times below are each run's wall time from its log files and the CPU seconds that it printed. The
deck benches and the serialiser fault print no CPU seconds.

| Part | Runs | Wall minutes each | CPU s each |
|---|---|---|---|
| Lane (training, then the 10.6 ns transient) | 5 + 2 doubled-wire | 14.1 to 20.0 | 216 to 270 training, 528 to 666 transient |
| Signature (model and logic, then two transients side by side) | 5 | 16.0 to 17.7 | 153 to 205 model, 1084 to 1302 transients |
| Train | 10 | 4.6 to 5.8 | 294 to 414 |
| Deskew sweep on a running clock | 5 | 13.2 to 16.0 | not printed |
| Logic bench | 1 | 2.6 | 510 |
| Serialiser two-phase bench | 1 | 4.2 | not printed |
| Fault `ser_phase_swap` (serialiser bench on a patched copy) | 1 | 3.2 | not printed |
| Fault `logic_balance_every_bit` (logic bench on a patched copy) | 1 | 2.6 | 531 |

signoff starts the runs in the order of the locked rows, so the doubled-wire lanes wait for the
signature, train and deskew runs and start 23.8 and 33.7 minutes into signoff. The last of them
ended the rows. Eight runs and the signature's second transients share the 8 cores, so a lane run
took about 1.3 times its CPU time. The lane transient costs 3.1 to 3.9 CPU s a simulated bit against the
2 aimed for (`lane-cpu` in `signoff/pending`). An earlier whole run of d7aeb53, with the same
circuits and benches and a scratch job taking three more cores, took 66.2 minutes and gave the
same figures.

The training trace below is die A of the logic bench's healthy case (17 lanes, both dies, the
model's typed-in tt figures), drawn by `tb/plot_training.py` (`make training-plot`). The eye is
the transistor lane bench at tt on trained codes (deskew 34, far phase -26.5 ps) in the whole run
of 629fb2a, drawn by `benches/eye_plot.py` from that run's waves.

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
with the reset test), `make lint` (the register map, Verilator and yosys on `rtl/`), `make map`
(the logic mapped by yosys onto the ASAP7 slow library, with its cell and flop counts), `make unit`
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
| `rtl/` | the training logic, one module a file; `regmap.py` is the single source of the register map; `cells/` holds the simulation model of the kit's clock buffer, which synthesis replaces with the Liberty cell |
| `flow/` | `map.py`, the yosys mapping of the logic onto the ASAP7 slow library (`make map`) |
| `tb/` | the logic bench (cocotb and Icarus, both dies around the lane model) and its training plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, register map (generated), design review table, design failures, plots |
| `tests/` | pytest tests, hand-written cases (`tests/cases/`) and deliberate test bugs (`tests/faults/`) |
