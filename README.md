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

The figures below come from the whole `.ci/run` of f93b763 on a clean clone (stock ngspice), on transistors
(schematics, estimated wire loads, no layout), unless a line names another run or the model. The
lane, signature, train and model figures rest on codes that the logic found on each corner's own
model. Each lane run simulates 10.1 ns, 162 UI each way, at a 1.25 ps step ceiling with the
bench sources' corners off the breakpoint list, and compares the bits after the first 1.5 ns. Such a short run shows no low error rate, and ngspice's devices are silent in transient.
Rates and eyes at 1e-12 come from the model and are estimates that assume 1.5 ps rms jitter and
1 mV rms noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Row |
|---|---|---|---|---|---|---|
| Trained codes zq_up/zq_dn, bal, ofs_a/ofs_b, dsk (lane bench) | 31/31, 11, 1/1, 32 | 43/41, 10, 1/1, 12 | 39/39, 9, 2/1, 21 | 23/23, 12, 1/1, 26 | 25/25, 11, 1/1, 16 |  |
| Trims out of range while training (train) | 0 | 0 | 0 | 0 | 0 | met (0) |
| Driver impedance at the trained codes, up/down (Ohm, train) | 50.37/50.20 | 49.52/49.86 | 50.16/49.75 | 49.62/50.09 | 49.00/49.27 | met (45 to 55) |
| Peak residual echo through the preamp at the trained codes over 32 bits of PRBS7, slicer clocks held low, % of the pad swing (train) | 7.66 | 6.24 | 6.63 | 8.97 | 6.32 | met (15) |
| Same, wire loads doubled | 7.46 | 5.99 | 6.41 | 8.55 | 6.02 | met (15) |
| Settled residual echo, % of the pad swing (train) | 2.06 | 1.35 | 1.61 | 1.94 | 1.65 |  |
| Preamp far-end gain in the same deck (train) | 0.944 | 0.774 | 0.952 | 1.095 | 0.929 |  |
| Our edge after the far launch, from the launch deck (ps) | 38.23 | 50.46 | 47.12 | 30.17 | 32.14 |  |
| Far phase of the lane run, model's worst (ps) | -30.5 | -8.5 | -22.5 | 10.0 | 20.0 |  |
| PRBS7 errors at our receiver (bits compared) | 0 (136) | 0 (136) | 0 (136) | 0 (136) | 0 (136) | met |
| PRBS7 errors at the far end (bits compared) | 0 (136) | 0 (136) | 0 (136) | 0 (136) | 0 (136) | met |
| Eye height at the slicer input (mV) | 155.8 | 139.9 | 160.1 | 185.8 | 161.5 | met at ss (45) |
| Eye width at the slicer input (UI) | 0.827 | 0.868 | 0.878 | 0.892 | 0.878 | met at ss (0.40) |
| Same, wire loads doubled: errors near/far, height, width |  | 0/0, 128.1 mV, 0.861 | 0/0, 169.3 mV, 0.882 |  |  | met |
| Worst transistor eye over 8 far phases on the trained codes (mV, `make lane-phases`) |  | 130.1 | 138.5 |  |  |  |
| Model eye at the same bits and instants (mV) and its error | 156.3, 0.3% | 113.8, 18.6% | 126.1, 21.2% | 200.3, 7.8% | 169.5, 5.0% | missed at ss_cold (20) |
| Power of the lane, both directions with the clock path (mW) | 6.47 | 5.35 | 5.28 | 7.16 | 7.27 | met at tt (18) |
| Demux words at the logic's flops: setup and hold (ps) | 113, 283 | 108, 299 | 109, 294 | 117, 274 | 116, 276 |  |
| Open far end: bits not equal to ours, deskew code held | 0 (43) | 0 (29) | 0 (37) | 0 (32) | 0 (28) | met (0) |
| Shorted to mid-rail: bits not equal to our complement, code | 0 (42) | 0 (40) | 0 (34) | 0 (32) | 0 (27) | met (0) |
| Bits compared in each signature run | 128 | 128 | 128 | 136 | 136 | met (127) |
| Deskew range, largest and smallest step on a running clock, worse edge (ps) | 172.6, 3.42, 1.78 | 246.2, 4.90, 2.59 | 205.8, 4.12, 2.18 | 128.6, 2.43, 1.32 | 152.8, 2.91, 1.62 | met (70, 5, 0) |
| Slicer offset after trim, worst of 20 seeds and both slicers (mV, offset) | 3.5 | 2.5 | 3.5 | 4.5 | 4.5 | met (8) |
| Path offset before trim, one sigma, and the preamp's share (mV, offset) | 26.8, 21.4 | 22.6, 16.8 | 28.2, 21.9 | 31.0, 25.8 | 26.5, 20.8 | stretch, printed |
| Smaller trim reach at the slicer input (mV) and in path sigmas (offset) | 334, 12.5 | 270, 11.9 | 318, 11.3 | 318, 10.3 | 254, 9.6 | met (5 sigma, project row) |
| Model's trim against the transistors' at ofs 32 and 63, largest error (%, offset) | 5.9 | 3.6 | 4.8 | 10.3 | 4.2 | met at tt and ss_hot (10, project row) |
| Model eye at 1e-12, worst far phase (mV, estimate, train) | 88.0 | 87.3 | 88.1 | 134.6 | 133.9 | stretch, met (30); met at tt (45, project row) |
| Training time on the model (us) | 6.79 | 6.79 | 6.79 | 6.79 | 6.79 | stretch, missed (4) |

The offset bench (`benches/offset.py`) gives every device of the preamp and both slicers a
threshold offset drawn from 20 mV over the root of its fins (ASAP7 has no mismatch models, so the
bench draws them itself, seeds 1 to 20), runs the 20 copies side by side in one transient on the
lane's clock buffer at a 0.5 ps step ceiling, searches each slicer's trim as the logic does, and
then finds the threshold left at the final code. The search keeps the lowest code at which the
slicer leans down, so every code can be kept and the residual stays within one code (about 5 mV
behind the preamp). At a 2 ps ceiling the slicers misread a fixed input by up to 8 mV, which gave
the 8.5 mV once read at ff_cold. The trim bench (`benches/offset.py trim`, bench `offset_trim`)
runs the characterisation's slicer deck and the model's fit at its corner and compares the
model's thresholds at ofs +32, -32, +63 and -63 with its own search of slicers without mismatch
(project row `trim_model`, 10% at tt and ss_hot, the only corners at which `signoff run` runs
it; the ss_cold, ff_cold and ff_hot figures of the table are from the run of 9de8b75, when the
offset bench made the check at every corner). Each switched
trim plate of the slicer has its own precharge device, so the slicers no longer keep their last
decision at the trim's ends, which the project row `slicer_memory` holds at every corner
(`benches/rx_slicer_memory.sp`, the input stepped 20 mV either side of the deck's own threshold
at ofs +63 and -63). The offset figures of the whole run of 48536d4 equal those of the
`signoff run` of 9de8b75 on the faster ngspice build; in the run of 5b6e108 the offset bench had
stopped at its 15-minute time-out at every corner (now 90 minutes).

The logic bench (`tb/run.py`, Icarus 13 with cocotb, both dies around the model's typed-in tt
figures, one case on characterised tt figures) runs 30 cases, and every case asserts that no
output of either die was unknown:
- training and repair: a healthy link, an open lane, shorts to mid-rail, VSS and VDD, a trim out of
  range, two faulty lanes, a one-sided fault, an open lane whose balance rails (the signature
  code must sit inside the reflected eye), and codes written with the deskew sweep skipped;
- sequencing: a far end that never answers, resets 1 us apart in both orders, a restart after a
  failure with either die first, a fault map forged in flight, a lane skewed during deskew, and
  the RTL's reset dwells and time-out;
- timing: all 16 word start phases with every frame's last symbol checked at the pad, the replica
  late with the sampling phase swept, an open lane at receive latencies 0 to 15, a quiet lane with
  4 mV of offset and 1 mV of echo, the eye centre at both ends of the fast corner's deskew range,
  and the far clock at 58.59 ps on characterised tt figures (`tests/cases/lane_params_tt.json`);
- searches and alignment: slicer and balance nulls between two codes, which must end on the code
  above (22, -21 and 9 for nulls at +21.7, -21.7 and 8.6), and a wrong bit in a marker and in a
  start word, which must still link;
- registers for training code: halt after a step and resume, the last dwell's counts, the
  transmit-pattern override and a forced repair.

Three faults are planted in copies of the project, and every whole run checks that each fails
its row. The serialiser's ck1 and ck2 pins swapped fail `ser_4to1_errors` on a two-phase copy of
its unit deck. The clock receiver's first restoring inverter written with 40 pull-down fins
instead of 4 (`tests/faults/clk_rx_duty.patch`) puts the model's slicer B about 17 ps early
against slicer A, which fails the project row `clock_duty_tt` (5 ps, one train bench at tt). The
logic then trains the deskew code to centre both slicers, so the model's eye at 1e-12 only falls
from 88.0 to 69.8 mV and stays above `model_eye_tt` (45 mV). The planted logic fault is judged on
the bench's short set (`tb/run.py --set short`, the case `replica_lag` alone), which fails it
with 17 checks.

The reset test reads 2580 output bits. `make map` maps the logic onto the ASAP7 slow library with
yosys: 73,061 cells, 10,480 flops of which 2,802 have a reset, area 10,446 um2 (`make map` of
3e9888b, 166 CPU s of yosys), above the 30,000 cells aimed for. The datapath's flops lost their
resets at 61,142 cells (90,096 before); the trim searches' end decision and the alignment's
marker score and three start words of the corner review's repairs added the rest.

The far end is a bench transceiver. Its transmitter is a real 50 Ohm source with real edges, but
its receiver is ideal: it subtracts a linear 50 Ohm and 150 fF copy of its own launch from the
received wave and decides at the best phase it finds there. The errors at the far end therefore
judge our transmitter and the channel through an ideal receiver, not through transistors.

The lane bench loads the demux outputs with the Liberty pin capacitances of the kit's DFFHQNx1 and
reads each bit at the rising edge of `rx_clk2g`. A bit whose level crosses mid-rail within 30 ps
either side of that edge counts as an error. The table's setup and hold are the least margins of
every output over the compared words. The `rx_demux` unit bench keeps the kit's own flops.

The model's eye agrees with the transistors' within 0.3% at tt, 5.0% at ff_hot, 7.8% at ff_cold
and 18.6% at ss_hot, and misses at ss_cold, where it reads 21.2% low (126.1 against 160.1 mV).
The model takes our echo under each held far bit from a pulse and an edge response that our rising
and falling edges share with opposite signs, its pad states move through their edges, and its
jitter terms come from differences over 3 ps (the 0.25 ps grid's scatter once made it decide
about 1e-3 of bits wrong on an open eye, which stopped training at one far clock phase). This
fourth attempt took ss_hot from 23.1% inside the row, but the model's worst far phase moved at
every corner, and ss_cold went from 16.5% to 21.2%. What is left is our edge and the far edge
reaching the slicer together, which no characterisation run holds (`doc/failures.rst`, Model).
The same error puts the model's worst far phase 3 steps of 7.8 ps from the transistors' at both
slow corners (`make lane-phases`, `review-k8`), where the transistor lane's worst eye over one UI
of far phases is 130.1 mV at ss_hot and 138.5 mV at ss_cold, with no bit wrong.

The signature bench characterises its corner itself, without our echo under a held far bit, adds
the open and shorted reflections, and runs the logic's signature step on a model built from those
figures alone. Each
transistor run takes every code that the logic held there. Both lines read every bit right at
every corner, on deskew codes 25 to 37.

With the wire loads on the preamp's and slicers' inputs doubled (the preamp's input wires now
among them), each lane trains again at its corner. At ss_hot it trains dsk 14 and ofs_b 5 against
30 and 3 and reads 135.5 against 135.4 mV, and at ss_cold it trains the same codes and reads 159.1
against 177.0 mV (10% less), with no bit error in either. The peak residual echo falls by 0.25 to
0.60 points, because the added capacitance slows our own edges at the preamp. The model's eye
error in the doubled-wire lanes (13.1% at ss_hot, 32.3% at ss_cold) is printed but judged by no
row. `doc/datasheet.rst` has the table of every margin at both loads and a scan of the eye against
the sampling instant (`doc/plots/margin_scan.png`), both generated from the whole run.

Outside sign-off, `make crossed` runs every analog block's unit bench at four corners where the
passives cross the devices (`benches/crossed.toml`, table in `doc/datasheet.rst`). No block stops
working there. The preamp's gain spread over its input states reaches 21.1% at ff, 105 C, 0.665 V
with slow passives against its 5% budget, as it does at ff_hot (`crossed-preamp-spread`). The
slicer and its memory deck were run again at the four crossings after the trim plates' precharge
was added, and decide every step right there.
`make train-phases` trains the logic on a corner's model with the far end's clock stepped over one
UI in 16 phases (design review R3 and K3), and links at every phase at all five corners
(`doc/review_corner_runs.rst`). `make lane-phases` runs the transistor lane on its trained codes at
8 far phases (design review K8, about 25 CPU minutes a corner on the faster ngspice).

### Time of the whole run

The whole `.ci/run` of f93b763, the final code, on a clean clone with CI's stock ngspice
(`FARM_NGSPICE=0`) and an empty HOME, took 66.3 minutes of wall time and 470.9 CPU minutes
(`/usr/bin/time`, user and system) on an 8-core Intel Xeon host at 2.0 GHz (one thread a core)
with nothing else running. It ended SIGNOFF OPEN with all three faults caught, and every row read
the same figure as in the run of 48536d4 and the `signoff run` of 9de8b75 on the faster build.
The same code's benches, in the run of 48536d4 on the same host, took 82.3 minutes and 577.4 CPU
minutes: the same benches cost 23% more CPU there (the deskew sweep 63.6 CPU minutes against
41.5), which shows how much the host's state moves these figures. Right after it, on the same host, the whole run of
2bdc9f3 (the last commit before the corner review's repairs) took 62.2 minutes and 401.3 CPU
minutes; on an 8-core AMD EPYC host the same commit had taken 58.1 minutes and 391 CPU minutes.
`.ci/run` prints each step's wall and CPU time. The table gives the CPU seconds that each bench
printed in the runs of 48536d4 and 2bdc9f3 on the Intel host, one after the other (`cpu_s_bench` for the Python benches, `cpu_s` for the
deck and logic benches); the rest of each run's CPU time is the channel, lint and tests (2.5 and
1.8 minutes), the faults' reruns and the sign-off's own work.

| Part | Runs | CPU s each, 48536d4 | CPU minutes in all, 48536d4 | Same, 2bdc9f3 |
|---|---|---|---|---|
| Lane (characterisation, training, then the 10.1 ns transient at 1.25 ps) | 5 + 2 doubled-wire | 1127 to 1269 (1053 and 1130 doubled) | 136.4 | 108.9 |
| Signature (characterisation, reflections, model and logic, then two transients side by side) | 5 | 1869 to 2079 | 165.1 | 144.1 |
| Train (characterisation, training and the transistor checks) | 5 + 5 doubled-wire | 404 to 566 | 83.1 | 34.9 |
| Deskew sweep on a running clock | 5 | 727 to 798 | 63.6 | 56.9 |
| Offset, 20 seeds a corner, at a 0.5 ps step ceiling (2 ps in 2bdc9f3) | 5 | 971 to 1089 | 86.6 | 26.4 |
| Trim bench (`offset_trim`), tt and ss_hot | 2 | 148 and 172 | 5.3 | not built |
| Slicer memory deck | 5 | 50 to 62 | 4.7 | not built |
| Logic bench (30 cases, 27 in 2bdc9f3) and its short set | 1 + 1 | 748 and 55 | 13.4 | 10.9 |
| Serialiser short deck | 1 | 200 | 3.3 | 3.2 |

The lane, signature and train benches' characterisations took 139.2 CPU minutes in 22 runs of 300
to 446 CPU s. The ten that the shared cache of 2bdc9f3 made (one a corner and wire load) took
about 64 of its CPU minutes, and the train bench's ten, one for each corner and wire load, 61.1 of
this run's, so characterising in each bench's own folder adds about 75 to 78 CPU minutes here.
Without it the run costs about 500 CPU minutes against the 401.3 of 2bdc9f3 on the same host, so
the run does not hold the CPU of the last whole run. The offset bench's 0.5 ps ceiling adds 60 of
those minutes (at 2 ps the slicers misread a fixed input by up to 8 mV), the trim bench 5.3, the
slicer memory deck 4.7 and the logic bench's three new cases about 2.5. The rest is in unchanged
decks, which cost more in this run (the deskew sweep 12%, the lane and signature transients 9 and
10%); the offset benches running beside them are the likely cause, which was not traced. The trim
check was moved into its own bench at the two corners its row reads (about 8 CPU minutes less
than at five). Of three step settings of the offset deck tried, two read its residual wrong and
one stopped the bench (`doc/failures.rst`, Whole-run CPU time); no other cut that keeps the
locked rows, corners, bit counts and step ceilings was found (`ci-cpu` in `signoff/pending`). The
CPU time of one bench moves by up to 50% from run to run with the load that the other benches put
on the machine.

Each lane, signature and train bench characterises the blocks itself, in its own run folder,
because a row's figure must come from simulations that its own bench ran, so the whole run makes
22 characterisations where a shared cache made 10. The signature bench leaves out our echo under a
held far bit, which its model does not read. No characterisation deck was shortened, because each
shorter deck tried moved a fitted figure (`doc/failures.rst`, Whole-run CPU time). The transients run at the 1.25 ps
ceiling with the bench's PWL corners off the breakpoint list and stop at 10.1 ns, the deskew sweep
holds the codes that change only bits 0 and 1 for 20 fewer periods, and the logic fault reruns one
case of the logic bench rather than all 30. The lane transient costs 4.3 to 4.8 CPU s a simulated
bit with the machine loaded (run of 48536d4), against the 2 aimed for (`lane-cpu`). Two replicas of 376 FinFETs
against today's 618 were tried for it and lost residual echo (`doc/failures.rst`, Replica instance
count). The whole run on a 2-core machine would take more than three hours, beyond CI's 120
minutes.

The training trace below is die A of the logic bench's healthy case (17 lanes, both dies, the
model's typed-in tt figures) in the whole run of 0222116, drawn by `tb/plot_training.py`. The eye
is the transistor lane bench at tt on trained codes (deskew 32, far phase -28.5 ps) in the same
run, drawn by `benches/eye_plot.py` from that run's waves.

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
Outside sign-off: `make crossed` (every unit bench at the crossed corners of
`benches/crossed.toml`, about 140 CPU minutes), `make train-phases` (the logic trained on a
corner's model with the far clock stepped over one UI), `make lane-phases` (the transistor lane on
its trained codes at 8 far phases), `make wire-slicer`, `make wire-table` and
`make margin-plot` (the doubled-wire table and margin scan from a finished run, `RUN=` its spec
folder).
Icarus 13, Verilator 5 and yosys with read_slang must be on the path. CI (`.ci/run`) installs the
Python packages, lints the logic, runs the tests, runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`.

## Layout of the repository

Imports run down the rooms: `benches/` may import `tb/` and `model/`, `tb/` may import `model/`, and
`model/` imports neither. `tests/test_rooms.py` checks that order and that no import forms a circle.

| Folder | Contents |
|---|---|
| `analog/` | one block a file, ASAP7 subcircuits; `lane.sp` wires them and is included by the benches |
| `benches/` | unit decks of the blocks, the lane, signature, train and offset command scripts, the bench frame they share (`frame.py`), block characterisation, the channel ladder, the bench far end and the measurement code |
| `model/` | the PRBS7 definition, the interposer channel (RLGC, scikit-rf) and the lane's statistical model: pulse responses fitted from the block runs (`fit.py`), slicer decisions for training, peak distortion and a statistical eye |
| `rtl/` | the training logic, one module a file; `regmap.py` is the single source of the register map; `cells/` holds the simulation model of the kit's clock buffer, which synthesis replaces with the Liberty cell |
| `flow/` | `map.py`, the yosys mapping of the logic onto the ASAP7 slow library (`make map`) |
| `tb/` | the logic bench (cocotb and Icarus, both dies around the lane model) and its training plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, register map (generated), design review table, design failures, plots |
| `tests/` | pytest tests, hand-written cases (`tests/cases/`) and deliberate test bugs (`tests/faults/`) |
