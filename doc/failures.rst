Design failures
===============

Each failure met while building the lane, with its cause and the fix. Figures name the run that
showed them.

Channel
-------

- The first channel model used a constant capacitance with G = 2 pi f C tan(delta). That model is
  not causal, so the causal R-C branches of the ladder could not follow its phase and its inverse
  FFT showed a precursor. The capacitance now follows a wideband Debye form and the branches are
  fitted to the complex capacitance (``tests/test_channel.py``).
- With the inductance set for a lossless 50 Ohm line, the skin term's internal reactance (about
  23 Ohm at 8 GHz) raised the line to about 60 Ohm at 8 GHz. The external inductance is now cut so
  that the total at 8 GHz gives 50 Ohm.

Serialiser
----------

- The first 4:1 select used three-high clocked stacks. Their idle stack nodes kept charge from the
  bit four UI earlier and shared it with the select node when the window opened, so the UI width
  error at tt was -6.2/+8.1 ps against the 3 ps budget. Putting the data device next to the output
  gave -8.0/+7.3 ps from rise and fall skew. The window gates now see clocks only, and inverters
  drive the data through transmission gates onto the select node (-0.59/+0.58 ps, ``ser_4to1``
  bench at tt).
- At ss_cold the operating point and the transient of the four-serialiser deck failed, because
  nodes behind off stacks have almost no conductance at -20 C. The benches and the lane deck carry
  ``.options rshunt`` (10 GOhm on every node, 67 pA at vdd).
- In an ngspice ``while`` whose condition starts with a parenthesis the body never runs, so the
  first sampling loop of the ``ser_4to1`` bench ran past the end of its vectors. The condition is
  now computed into a flag first.

Driver and replica
------------------

- A balance trim of fixed conductance could not cover the null at every corner, because the
  resistor spread alone gives a 1.35:1 ratio of step sizes and the calibration quantisation makes
  it about 1.41:1. The trim copies now run on the ``zq`` code and move strength between the
  replica and its load, so the step tracks calibration and the time constant stays fixed.
- The first replica had nine full copies, about 1400 FinFETs, and cost the lane about 2.3 CPU s a
  bit on its own. The load became a static copy and the smallest trims use stacked enables
  (about 800 FinFETs). See also the lane's CPU cost below.
- The replica was 1.7 ps late at tt, because the same 0.15 fF wire weighs more on half-width nets
  and the legs add capacitance on ``rep``. Its input inverter was resized and the metal capacitance
  on ``rep`` cut by 15 fF, giving -0.58 ps against the driver with the trace (``hybrid`` bench).
- The replica's operating point failed at ss_cold (gmin and source stepping both ended in NaN).
  The benches carry ``.options rshunt``.
- The replica with its split load draws 2.09 mW at tt against the 1.8 mW block budget. The static
  current of a 100 Ohm split load and a 100 Ohm replica driving into mid-rail is 1.84 mW before any
  switching. Raising the replica and load impedance would change the plan, so the miss stands
  (one attempt recorded). The lane's total power is well inside the specification's 18 mW.
- The ngspice control language reads ``<`` and ``>`` inside ``let`` as redirection. One confirm
  run of the hybrid bench silently set ``bal`` to 31 and showed 19.7% echo, and the slicer bench
  wrote a file named ``0`` and drove ``ofs6`` to 31 times vdd. Comparisons use ``lt`` and ``gt``.

Preamp
------

- With the level shift of 1 kOhm and 1 kOhm to vdd, the line-side gate reached 0.7 V at the top
  input state (line 0.7 V, rep 0.525 V), so the pair went into triode. The slope there was 0.31
  against 0.94 at another state (90% spread). The divider now passes 0.35 of the input toward
  about 0.48 V, keeping the conducting gate between 0.37 and 0.56 V.
- With the output common mode wired straight to the tail gate, the tail current rose about 20%
  from the first state to the fourth and the spread was 23%. A common-mode error amplifier against
  a supply-ratio reference brought it to 6.7% at tt.
- PMOS current-source loads gave no gain over resistors, because with 0.12 to 0.28 V across them
  at 0.7 V they behave like about 3 kOhm. Resistors were kept.
- The preamp misses its block budget of gain 1.5 within 5% after three recorded attempts. The
  slopes at the four states are 0.75 to 0.80 at tt (6.7% spread), 0.75 to 0.78 at ss_cold (3.7%)
  and 0.65 to 0.84 at ff_hot (24%), from the ``rx_preamp`` bench. At 0.7 V the pass ratio must stay
  near 0.35 to keep both the tail and the pair saturated over the four states, and a load that
  drops 0.2 V gives a small-signal gain of about 3 before compression. Reaching 1.5 overall looks
  like it needs a second stage at a fixed common mode, which is a change of plan.

Slicer
------

- The NAND SR latch was first driven directly from the StrongARM outputs, so the gate load
  depended on the stored bit and the slicer decided one way whatever the input. Inverter buffers
  and a NOR latch fixed it.
- A varactor trim reached only 0.6 mV a step. The off-state varactors loaded both integrating
  nodes and halved the sensitivity. The trim now switches capacitors onto ``outn`` or ``outp``
  through PMOS switches, and the two smallest bits use a series capacitor whose far plate is tied
  to vdd when on, because a switched capacitor can't be smaller than its own 0.15 fF plate wire.
- With binary weights the 31 to 32 step was only +0.1 mV at ff_cold, because a large capacitor
  moves the threshold less per fF. Bit 5 is about 4% heavy. The mean step is 2.34 mV at tt and
  2.73 mV at ss against the 2 mV budget, kept so that the range still reaches 126 mV at ff
  (127.8 mV at ff_cold).

- In the train bench's slicer search at ss_hot, with the lane's clock buffer, slicer B's
  threshold at ofs -63 was -103 mV before the neutralising capacitors, -54 mV with them and
  -32 mV once the trim capacitors were 1.32 times larger, while slicer A reached +176 to +265 mV
  at ofs +63 and the unit bench +/-140 mV (decks rerun from the whole run of 2026-12-20). The
  search's range ended at 31.5 mV, so the train and lane benches stopped at ss_hot in that run.
  The search now runs again with its near end eight times closer to zero. With -32 mV the logic
  ran slicer B's trim out of range on a model lane at ss_hot, so the larger capacitors were
  taken out again. Larger capacitors making it worse points at the trim capacitors not
  precharging within slicer B's 62.5 ps phase at ss_hot. That is not proven yet, and the trim
  stays open in ``signoff/pending``.
- At ofs +63 and -63 the slicer kept its last decision at the slow corners. In a scratch deck at
  ss_hot with the whole trim on outn (ofs +63), outn began the evaluation after a one at 0.60 V
  against 0.67 V on outp, and bit 5's plate at 0.56 V. About 6 fF of plates recharged only
  through their switches from outn, behind outn's 6-fin reset, in the 62.5 ps low phase. The
  slicer memory deck (each slicer behind clk_buf, its input stepped 20 mV above and below the
  threshold that the deck finds first, 12 periods each) read 11 wrong decisions of 24 at ss_hot
  and 12 at ss_cold, and none at tt, ff_cold and ff_hot (``signoff sim`` of 54a9862, stock
  ngspice). Resets of 9, 10 and 12 fins on outn and outp left 9, 3 and 0 wrong, and with
  12 fins a 6 mV step still gave 12 wrong. Each switched plate now has its own clocked PMOS of
  half its switch's fins (4, 2, 1 and 1), and the deck reads no wrong decision at any corner
  (``signoff sim`` of 1773a80), nor at ss_hot with 6 mV steps (a scratch run). At the deck's
  0.5 ps step ceiling (fc83a62) the slicer of 8e77ddf still reads 11 wrong at ss_hot and the
  new one none at any corner, in 40 to 45 CPU s a corner on the stock ngspice (8-core host).
- The plate resets add 16 fins on clk. The unit deck at tt reads 5.82 fF of clock input
  against 5.07, 69.7 uW against 66.4, 2.18 fF of input capacitance against 2.17 and the same
  clock-to-q. Their drains add to the plates, so the unit deck's trim range rose from 95.3 to
  107.4 mV at tt (113.3 to 132.2 mV at ss_hot) and its mean step from 1.51 to 1.71 mV
  (``signoff sim`` of 8e77ddf and 1773a80, transistors).

Divider and demultiplexers
--------------------------

- The first 1:4 demux used non-inverting latches, and the 7 ps skew between ``ck2g`` and its local
  inverse let an edge run through two latches (0.6 ps of hold at tt). Each latch now hands its
  inverting storage node to the next, so in the overlap a stage can only pull the way the next one
  ignores.
- A divider triggered on the rising edge of ``ckd`` put the demux sampling instant outside the
  window where both slicers' bits are valid. It triggers on the falling edge now.
- The first divider's ``ck4g`` was 138/112 ps high and low. Resizing the slave stack and output
  inverter brought it to 125.0/125.0 ps at tt.
- The operating point with eight kit flip-flops did not converge (gmin and source stepping both
  failed). The demux benches and the lane start from zero with ``uic`` and every reset asserted.
- The stage-1 hand-offs inside ``rx_demux`` show 0.7 to 5.2 ps of hold at tt and demux B's first
  latch 2.9 ps at ss_cold, against the 10 ps budget. No bit error was seen across a 25 to 55 ps
  sweep of the slicer's clock-to-q, but the margin is not met; one fix was tried.

Measurement code
----------------

- The netlist check first rejected parameterised fin counts (``nfin={max(1,nint(w))}``) and
  ``params:`` on subcircuit lines. It now accepts a brace expression for ``nfin`` and stops reading
  ports at ``params:``.
- An ngspice batch deck with a ``write`` after ``run`` failed with "no data saved". ASCII raw files
  for the tests are written with ``.options filetype=ascii`` and ``-r``.
- The ``rx_slicer`` unit deck wrote its own input wires as ``{1f*cap_scale}``, so a run with
  ``rx_wire_scale`` = 2 doubled only the slicer's internal input-side wires, not the wires the
  lane doubles. They now carry ``rx_wire_scale`` as the lane's do, which leaves every single-load
  figure as it was (``tests/test_slicer_deck.py``).

Clock path
----------

- The deskew operating point gave NaN, because each switched load net floated behind an off
  switch. Every load net now has a keeper to vss gated by the complement bit.
- With one fixed keeper per bit, the 31 to 32 step was 1.0 ps against about 3.3 ps elsewhere,
  because the keeper's junction capacitance came per enabled bit rather than per unit. Each bit is
  now 2^k complete unit cells (switch, keeper, load and wire) scaled together.
- With 16 to 20 heavily loaded 6-fin stages the clock died or its duty collapsed at ss_hot and
  code 63, because the stage transitions approached the 62.5 ps half period. The line now has 32
  lighter stages of 32-fin inverters.
- With ideal load capacitors the ss_hot to ff_cold delay ratio was 2.25, so a 125 ps range at ff
  would push the ss step past 5 ps. PMOS gate capacitors, which do not follow the passive spread,
  brought the ratio to 1.87.
- The deskew bench took 75 s for 0.2 ns of one code with the Sparse solver, because the code lines
  are shared by every stage. ``.option klu`` brought it to 6 s.
- Holding each code for six periods of a running clock was too short after code 31 to 32. The
  code buffers slew the switch and keeper gates of all 32 stages, and the falling edge was still
  20 ps from settled, which read as a 6.7 ps step and a -0.3 ps step at tt. Codes at which bit 3,
  4 or 5 turns on are now held 8, 14 and 30 periods, and the bench prints ``settle_ps``. The
  training logic waits 8 word clocks (8 ns) after every code change.
- The clock receiver's operating point failed, because the self-biased receiver and the clock chain
  sit at their trip points. Its bench starts from zero and takes figures after 3 ns.
- The 668-FinFET deskew line cost 1700 CPU s a corner on a running clock. In the line of 300
  FinFETs, bit k loads 2^k stages instead of every stage. With bit 0 on a single stage its step
  was 3.5 ps on the rising edge and 0.5 ps on the falling edge at tt (scratch sweep), because the
  NMOS switch shows its load to a rising output but hides most of it from a falling one. Bit 0
  now loads stages of both parities.
- Loads in pairs of neighbouring stages, odd stage first, made the rising edge 5.7 ps later than
  the falling one at code 16 at tt. A loaded stage's slow edge adds more delay to a loaded
  successor whose output rises than to one whose output falls. The line is now two identical
  segments 17 stages apart, so each edge meets in one segment what the other meets in the other.
- With bit 1 and bit 0 on one stage of each segment the two edges' steps differed by 2.7 ps at
  ss_hot (6.3 ps largest step). Each segment alone changed the duty cycle, so the second segment
  ran on a different clock from the first. Inside each segment every bit now loads as many odd as
  even stages, bit 1 as two half loads and bit 0 as two quarter loads.
- The old 4-fin code buffers took 400 ps to raise bit 5's switch gates. With buffers of 4 to 32
  fins the switching stages still kicked the switch gates through their channels and moved the
  delay by up to 1.4 ps against ideal gate drive at tt. MOM capacitors of 12 fF for every 32
  switch fins cut the error to 0.2 ps but stretched the settling after code 32 to 750 ps at
  ss_hot, so the buffers were doubled to 1 fin for every 8 switch fins (400 ps).
- The running-clock sweep's old hold schedule left code 60 unsettled by 3.2 ps at ss_hot on the
  new line, because both timed edges must cross a line of up to 380 ps after it has settled.
  ``benches/gen/deskew_deck.py`` now holds each code by the settling time of its highest new bit
  and the line's delay at ss_hot, 5 to 9 periods.
- From rest at ss_hot the first clock pulse dies inside the line at the top codes, with the
  668-FinFET line too. The load nets of stages that rest high start near vdd instead of a
  threshold below it, so the first falling edges are slow and the 60 ps pulse loses about 4 ps
  every two stages (code 62). The sweep from rest then times its falling edges on the first pulse
  through, up to 8.3 ps late, while its rising edges stay within 0.6 ps of the running clock.
  The rows now judge the running clock (L4).
- The characterisation's clock path decks paired edges by order, so at both slow corners they
  read code 63 one period late (586 ps from the far clock to slicer A at ss_hot, 534 ps at
  ss_cold, against about 461 and 401 ps), with the old line and the new one. The model's delay
  above code 32 was then too steep at ss_hot and ss_cold. A first pulse one and a half periods
  wide crossed the line, but the pulse behind it died in its place at ss_hot, and the wide pulse
  moved slicer B's edge against A's by 5 to 9 ps through the clock receiver's AC coupling (10 to
  18 ps the other way with a first cycle three periods long). The clock now starts as before.
  Each delay takes its whole number of periods from the first edge pair, so a later lost pulse
  can't shift it, and a code whose step from the code below departs from the step before it by
  more than half a period loses whole periods (``whole_periods`` in
  ``benches/characterise.py``). At ss_hot the path now reads 215.7, 327.1 and 460.9 ps at codes
  0, 32 and 63, and the line 381.9 ps at code 63 against 383 ps on the running clock.
- With one trial sizing of the code buffers the operating point at code 63 failed at ff_cold
  (gmin and source stepping), and ``.options rshunt`` did not help. The old line and the final
  one pass it only through source stepping.

Lane
----

- The first lane deck failed its operating point (gmin and source stepping). The lane now starts
  from zero with every reset asserted (``uic``), as the demux benches do.
- The first transistor lane cost 7.5 CPU s a simulated bit at tt (2700 FinFETs, a 1 ps step ceiling
  and the Sparse solver). The time goes into evaluating the BSIM-CMG devices (about 7 us per device
  per Newton iteration), so it follows the FinFET count. KLU, a 2 ps step ceiling, the replica and
  driver merges and a shorter run brought it to 2.83 CPU s a bit at tt. The aim of 2 is still
  missed (``lane-cpu`` in ``signoff/pending``).
- The lane transient then grew to 7.5 to 8 CPU s a simulated bit at the 1 ps ceiling chosen
  under L6, and the whole ``.ci/run`` took 97 minutes. The deskew line went from 668 to 300
  FinFETs, the bench's eight kit flops on the demux outputs (192 FinFETs) became their Liberty pin
  loads with a 30 ps setup and hold window read in Python (the demux unit bench keeps the kit's
  flops), and L6 was compared again at ss_hot, where 2 ps now reads within 1.65% of 1 ps. The
  transient cost 519 and 543 CPU s at ss_hot and tt in ``signoff sim`` runs (3.1 and 3.2 CPU s a
  simulated bit), and 528 to 666 CPU s in the whole run of 629fb2a, where eight runs share the
  cores.
- The replica (618 of the lane's 1871 FinFETs) was cut for simulation time in scratch copies,
  judged by the ``hybrid`` bench at five corners and the train bench at tt and ss_hot, and none
  was kept. The balance stripes of bits 5 and 4 built like the fine trim stripes (618 to 474
  FinFETs) gave 14.1% residual echo at tt against 7.5%, the null at bal -6 instead of +2 and the
  replica 1.24 ps late, because the fine trim's stacked data devices switch twice the leg's fins
  at any zq code (69 fC against 32 fC a pair of edges at s = 0.2) and its steering loads ``db``
  more. A coarse cell with the slice's own data fins held the echo and the delay but drew more
  (2.412 against 2.382 mW at ff_cold), since its shared data devices switch the fins of every
  leg. Smaller data devices saved the power but moved the ss_hot null from +3 to +9 (8.18% echo),
  because the stack then takes a third of the leg against a fifth in the driver. Converting only
  the bal4 stripe (546 FinFETs) held echo, null and delay, but the smaller shared enables made
  the replica's rising edges 0.17 ps late (8.83% trained echo at ss_hot against 7.49%), and with
  the old enables the replica drew 1 to 7 uW more at four corners.
- A 3 ps step ceiling for the signature's two transients saved only 14 to 17% of their CPU time
  (1028 against 1244 CPU s at tt, 999 against 1160 s at ss_hot) and turned the 3 errors of the
  shorted line at ss_hot into none, so the coarser step reads a marginal case differently. The
  signature stays at 2 ps with the lane.
- A shorter start-up was tried on the saved waves of five corners: comparing from 1.0 ns instead
  of 1.5 ns gave one error at ss_hot and cut the eye at tt from 148.6 to 136.8 mV, so the lane
  still compares from 1.5 ns.
- Sharing one always-on enable among the replica's fixed legs took it from 628 to 618 FinFETs with
  the ``hybrid`` figures unchanged (7.5% residual echo, 0.18 ps early against the driver), but a
  2.5 ns copy of the lane deck ran in 215 CPU s before and 220 s after, inside the machine's load
  noise. Holding each deskew load net by a 5 MOhm resistor a unit instead of a keeper FET took the
  line from 668 to 476 FinFETs (259 ps range and 4.79 ps largest step at ss_hot), but its
  operating point failed at ff_cold at codes 46, 49, 50, 52 and 57, so the keepers were put back.
  Merging the deskew line's loads into fewer, wider stages killed the clock at code 63.
- The first lane run with every block as transistors had 5 errors at our receiver and a closed eye
  at the clock edge. The slicer clocks sat 25 ps after the centre of the eye at the preamp output.
  The bench's forwarded-clock skew and the deskew code were moved so that the clocks sit at the
  centre (0 errors, 198 mV at tt).
- The first signature run at tt had 9 (open) and 16 (short) bits wrong, because the slicer clocks
  sampled the reflected eye near its crossing. The reflection of our own data is centred about
  20 ps before the far end's eye, and the signature bench moved the forwarded clock there. A far
  end does not move its clock for our test, so the bench now keeps the lane's clock skew and takes
  each line's deskew code from the logic's signature step on a model of the reflection. At the
  reset code 32 the shorted line had 5 bits wrong at tt.
- Both ends first sent PRBS7 on one polynomial and the comparison took the best of all 127 lags,
  so our own echo passed as the far end's data. The far end now sends the reciprocal polynomial
  and every comparison accepts only lags within two bits of the latency from the bench timing.
- At ss_hot a 2 ps step ceiling read the eye 8.2% low (61.5 against 67.0 mV at 1 ps, 0.623
  against 0.639 UI, the same errors and power). The lane runs at 1 ps, which costs 47% more CPU
  time (1458 against 990 CPU s at ss_hot, ``signoff sim`` with the machine shared).
- The hand-written raw-file test cases were left out of the first commit by the ``*.raw`` rule of
  ``.gitignore``, so the tests failed on a clean clone. They are kept as ``.txt`` files.

Training logic
--------------

- The logic bench ran the pair in Icarus at 9.5 ms of CPU a 2 GHz cycle at 17 lanes, because loops
  inside functions (population counts, PRBS steps over 16 bits) are interpreted at every
  evaluation. Vector expressions and ``$countones`` brought it to about 2 ms.
- Side B's balance landed 3 to 13 codes from the null on several lanes and ran to +31 on one lane
  sampling on our own edge. On run bits PRBS7 matches itself exactly at a shift of 55 bits, and side
  B's echo lag lies where that false match falls inside the 64-lag window, so the echo probe
  locked on it. The probe now correlates every bit, which has no false match, and the balance
  search still counts only run bits. The search also repeats its last step, so it can land on every
  code rather than only odd ones.
- Message symbols first counted a word as a level by a simple majority of its bits, and a deskew
  PRBS word could pass for an all-ones frame. A word now counts only with 13 or more agreeing bits,
  which 16 bits of PRBS7 never reach.
- Icarus 13 evaluates an enum comparison written straight into a port connection inside a generate
  loop as 0. The comparison is a named wire.
- The logic bench first judged the balance null at the deskew code the case stopped at, while the
  balance is trained at the reset code 32, and took the echo's bit from the model's rounded delay,
  one bit early at some skews. Both lanes it flagged trained to the true null. The null is now
  judged at code 32 and at the lag where our bits agree best with the echo.
- The ``short_vss`` case failed alone, with both dies timing out in ``TURN_SEND``, and passed in
  the suite. Side A never heard side B's single ACK frame, whose last symbol arrived as a quiet line
  on the healthy lanes too. The bench decides the far end's bits 8 cycles (one message symbol) at a
  time and took the driver's idle flag at the block's last cycle for all of it, so when side B went
  idle in that cycle, during the frame's last byte, the whole symbol was lost. The bench now takes
  the driver state of each bit in a block where it changes (``tests/test_tb_link.py``).
- The offset search stepped 32 down to 1 from code 0 and so ended on odd codes only, and the
  balance search, which repeated its last step of 1, on even codes only (the note above that the
  repeat reaches every code was wrong). In the ``take_back`` case on the logic before the change,
  a lane whose slicer nulls lie at +21.7 and -21.7 codes and whose balance null lies at 8.6 ended
  on 21, -21 and 8. Both searches now end with a decision at the final code that takes the last
  step back when the lean there points against it, and the case ends on 22, -22 and 9. The step
  before the last always leaves a code of 2 mod 4, so codes of 0 mod 4 can't be reached (0 and
  4 to 60 either way for the offsets, 0, 4 to 28 either way and -32 for the balance). With every
  decision right the final code still lies within one code of the null, as before, so the worst
  residual is not smaller, and half the nulls now end on the other side of it. A balance at -31
  that still leans down is now out of range. The ``lane_counts`` case then failed on lane 0's
  slicer B (62 ones of 64 where the model gave 22.1 at the kept code), because the last dwell
  ran one code below the code the end decision kept. Its check now takes the dwell's own code.
- The take-back still left a quarter of the codes unreachable. After the step of 1 the search
  sits on an odd code c, and the null lies between c and one of its neighbours, so any end rule
  that picks by the last two leans alone reaches at most two of the three codes c - 1, c and
  c + 1 for a given c. The end decision now moves up by 1 wherever the lean at c is still up, so
  the search keeps the lowest code that leans down: a down step past the null is taken back as
  before, and an up step that stopped short of it is carried on. Every code from -62 to +63
  can then be kept (an offset of -63 that still leans down reports the trim out of range, as
  before). The worst residual stays one code, now always on the same side of the null. The
  ``take_back`` case ends on 22, -21 and 9 (``tb/run.py --only take_back lane_counts``, both
  cases passing), and ``lane_counts`` takes the dwell's code from the kept code's parity.
- Word alignment needed two markers in a row at the right slip and then the exact start word. A
  wrong bit in the last marker unlocked the lane, so the start word counted as a miss and moved
  the slip, and a wrong bit in the start word left the lane waiting. In the ``word_errors``
  case on the logic before the change (one wrong bit in the last marker and one in the start
  word that die B sends on lane 1) die A timed out in ALIGN. A lane now keeps its slip while
  markers outnumber other words there, judges a new slip on the next word by comparing ahead of
  the slipped register, and the dies send three start words, any of which gives the cycle of the
  last. The case links with no PRBS7 error on any lane. The ``lane_align`` bench with random
  bit errors (``tests/cases/lane_align_errors.sv``, the lane against a clean copy of itself, run
  with 2000 trials) started 2000 of 2000 on the exact word at a bit error rate of 1.6e-3 and
  1998 of 2000 at 5e-3, none on a wrong word. A scratch copy of that bench with the single start
  word started 1786 of 2000 at 1.6e-3 on the logic before the change, and the other 214 never.
  With both changes ``make map`` gives 73,148 cells, 10,480 flops (2,802 with reset) and
  10,446.9 um2, against 71,898 cells, 10,429 flops (2,802) and 10,332.3 um2 before.
- Icarus 13 rejects a packed array parameter ("sorry: packed array parameters are not supported
  yet"), so the three start words are one 48-bit parameter.

Model
-----

- The model's eye at the transistor lane's own bits and slicer instants read 20 to 50% above the
  transistors' (36.8% at tt, 28.8% at ss_hot, 50.0% at ss_cold, lane bench runs of 2026-12-20),
  against the specification's 20%. Comparing the model's slicer input with the transistors' over
  the whole tt run showed two causes. The StrongARM pair's drains fall by most of vdd when the tail
  turns on, and their gate-drain coupling pulled the two slicer inputs toward each other by 22 to
  27 mV in the 3 ps after each sampling edge, exactly where the eye is read. The characterisation
  runs the slicers unclocked, so the model never saw it. Second, with the far end sending and our
  pad at 1 the preamp sat 11 mV below the model at both far bits, a level shift from compression
  that the far fit's own mid level holds (-14.7 mV at 1, -2.7 mV at 0). Each slicer input now
  couples to the opposite drain through 0.6 fF, which took the kick at the edge to 1 to 5 mV
  (1.2 fF over-corrected to +14 mV), and the model adds the far fit's level at each of our pad
  states. The error at tt fell to 5.8% (6.5% with doubled wire loads) in the lane bench run of
  2026-12-20 on a clean clone. The neutralising capacitors also shrank the slicer's trim range
  at tt from +/-147.5 to +/-95 mV (unit bench).
- The logic's signature step, on a model of the reflection at reset codes, chose deskew codes at
  which the transistor lane misreads 14 bits of the open line at ss_cold and of the shorted line at
  ss_hot. The same kind of timing error between model and transistors is the likely cause.
- The model's slicer thresholds by code came from a slicer deck that drove each slicer through
  2.5 kOhm resistors, where slicer A read +142 mV at ofs +63 at tt. Behind the preamp, as in the
  lane, it reads about +300 mV, because the kickback into the preamp's outputs adds to the trim,
  so the logic trained its offsets on a model whose trim was half as strong as the transistors'.
  The offset bench now runs the characterisation's slicer deck and the model's fit at its own
  corner and compares the model's thresholds at ofs +32, -32, +63 and -63 on both slicers with
  its own (row trim_model, 10%). With the resistor deck it read 56.1% at tt and 71.7% at ss_hot
  (signoff sim of 11862a2). The characterisation now runs each pair of slicers behind a preamp
  at rest through the hybrid's idle impedances, on its own clock buffer, as the offset bench
  drives them, and the row reads 3.6% at tt and 2.9% at ss_hot (signoff sim of df2d060). On
  that model the train bench trains ofs_a/ofs_b 1/1 at tt and at ss_hot, where the whole run of
  af3afd1 trained 1/3 at ss_hot on the resistor deck's weak slicer B.
- The trim is not straight in code. A first version of the new deck, which started every
  decision from the operating point, read slicer A at 13.1, 26.6, 53.4, 112.3, 114.4, 203.9 and
  299.3 mV at ofs 4, 8, 16, 31, 32, 48 and 63 at tt: about 3.3 mV a code below bit 5, 2 mV from
  31 to 32 and about 6 mV a code above it. A straight line through ofs 0 and 63 reads 33% high
  at 32, so the deck now runs ofs 0, 32 and 63, and the model is straight between them (7% high
  at 16 and 3% at 48 against that first deck). The same first deck read slicer B 12% below the
  offset bench at ofs +63 and -63, because B's first precharge there follows an operating point
  with its clock high, so the deck now runs on a clock that keeps running.


Echo under a held far bit
~~~~~~~~~~~~~~~~~~~~~~~~~

- The model's eye read 20.9% high at ss_cold and 21.8% at ff_cold in the whole run of 629fb2a.
  The echo was characterised with the far end quiet and the far pulses with our bit held, so the
  model never saw our own edge while the far end held a level. Within 30 ps of our pad edge the
  preamp's output common mode steps, and in the first UI after it the transistors read 52 mV above
  the model with the far bit at 0 and 24 mV below it at 1 (ff_cold). The characterisation now runs
  our bits with the far end held at 0 and at 1 (12 bits each, at the far runs' bal), and the model
  fits each as a change from the quiet echo over four taps. The far bit on our pad picks that
  change while the far end sends, and the far pulses count from that bit's level. At ff_cold the
  change peaks at 66 mV with the far bit at 0 and 43 mV at 1.
- The lane runs at the model's worst far phase, now placed with our launch from the 4:1 launch deck
  (47.2 ps after the far launch at ss_cold, 30.3 ps at ff_cold, against the 38.3 ps typed in from
  tt), and lane 0 trains without the seeded slicer offsets. The error is 18.2% at ss_cold (model
  144.3 mV, transistors 176.5 mV) and 11.3% at ff_cold (208.5 against 187.4 mV), lane bench runs of
  0a6f97a. At tt it is 3.4% (163.4 against 169.3 mV), at ss_hot 18.7% (118.1 against
  145.2 mV, 4.8% in the whole run) and at ff_hot 9.8% (185.4 against 168.9 mV, 7.1% before). Against the same runs with the held change left out, the rms
  difference at the sampling instants fell at every corner run (22.9 to 9.9 mV at ss_cold, 20.1
  to 17.8 at ff_cold, 17.6 to 11.2 at tt, 18.8 to 8.9 at ss_hot), but the eye error of that older
  model on these runs is 8.9%, 11.1%, 5.2% and 3.4%. The eye figure rests on a few samples, and
  both slow corners now read low within 2 points of the specification's 20%.
- What is left: our falling edges differ from our rising ones. At ss_cold the sampling instant
  lies 4 ps after our pad edge, and with the far bit at 0 the transistors sit 9.8 mV below the
  model after a falling edge and 1.4 mV after a rising one (17.3 and 2.3 mV above it with the far
  bit at 1), and ss_hot shows the same at 6.7 ps (9.0 and 17.3 mV after falling edges, 3.6 and
  3.2 mV after rising ones). At ss_cold the samples nearest the threshold in both eyes follow our
  own edges. A pulse can't tell the two edges apart. At ff_cold the samples with the far bit at 1
  read 15 to 26 mV below the model with or without our edge.
  The held runs' fits put three of the four static levels 9 to 12 mV above those of the far
  runs' fits, since each is a straight line through a preamp that compresses. Taking the static
  levels from the far runs and only the held change's shape from the held runs (tried on the
  saved waves) gave 5.9% at ff_cold and 21.1% at ss_cold, so it was not kept. An echo chosen by
  our own bit on the pad as well as by the far bit would hold both edges, at the cost of held runs
  of 20 bits or more.
- Third attempt, judged in the whole run of 0222116 (1.5 ps step ceiling, lane 0 at the corner's
  launch and without seeded offsets): 2.4% at tt, 16.9% at ss_cold, 9.6% at ff_cold and 10.4% at
  ff_hot, but 23.0% at ss_hot, where the model reads low (104.7 mV against 135.9 mV at dsk 30 and
  far phase -18.5 ps). ss_hot had read 4.8% in the whole run of 629fb2a, when the lane ran about
  12 ps from the phase that the model judged (V4) and lane 0 carried seeded offsets (V5). With
  the lane placed at its own launch, ss_hot shows the same falling-edge error as ss_cold, a larger
  one at its sampling instant. After three recorded attempts the row stays open at ss_hot with this
  figure. The next step is the echo chosen by our own edge as well as the far bit.
- Fourth attempt (design review K4). The held runs' fits now carry, beside the held pulse, an
  edge response that our rising and falling edges share (two taps). With s the step that the
  pulse makes and g that response, a rising edge under a held far bit reads s + g and a falling
  one -s + g, which is the double-edge method of statistical eye tools written as a pulse and a
  common part. The held runs' 12 bits hold three rising and two falling edges and separate two
  edge taps beside four pulse taps (three are rank deficient), so no deck bit was added and the
  characterisation runs the same decks (``echo_far0`` and ``echo_far1`` 6 to 10 CPU s each
  before and after). The held fits' misfit fell from 15.9 and 18.3% of their spread to 4.3 and
  9.1% at tt, and from 15.3 and 29.5% to 3.7 and 8.4% at ss_hot. Our pad state and the far bit on
  our pad now follow their edges on a straight line over each edge's span (the 20 to 80% time
  over 0.6, 17.1 and 43.2 ps at tt, taken from the echo and far runs), and every term they pick
  is blended with them, so no sample jumps at a bit boundary. The statistical eye sets the few
  bits that those states and our edges hang on in turn.
- Lane bench runs of ae78852, one ``signoff sim lane`` a corner on the faster ngspice; model eye
  and transistor eye in mV, before from the whole run of af3afd1 (tt and ss_hot rerun on 8e77ddf
  with the same figures):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Before
       - After
       - After, wire loads doubled
     * - tt
       - 148.2 against 152.0, 2.5%
       - 162.8 against 165.1, 1.4%
       - 1.0%
     * - ss_hot
       - 104.1 against 135.4, 23.1%
       - 117.9 against 143.2, 17.7%
       - 11.5%
     * - ss_cold
       - 147.8 against 177.0, 16.5%
       - 125.0 against 159.5, 21.6%
       - 27.5%
     * - ff_cold
       - 206.4 against 189.0, 9.2%
       - 205.0 against 187.7, 9.2%
       - 7.2%
     * - ff_hot
       - 175.5 against 158.3, 10.9%
       - 172.3 against 160.1, 7.7%
       - 7.8%

- Every lane now runs at another far phase, because the model's worst phase moved (ss_hot from
  56.1 to 1.6 ps, ss_cold from 22.0 to 57.4 ps). Read on the same waves at the same codes, the
  model before this attempt gives 34.7% at ss_cold, 21.8% at ss_hot and 5.2% at tt, so the edges
  help at every corner, and the re-read of the ss_hot run of 8e77ddf gives 14.2% against 23.1%.
  ss_cold now misses at its new worst phase, reading low (the row's best figure there is the
  16.5% of af3afd1).
- What is left is our edge and the far edge arriving together. Split by whether our bit and the
  far bit changed at their last edges on our pad, the transistors minus the model at the
  sampling instants of the ss_cold run is 4.0 mV rms with neither edge, 7.5 with ours alone, 6.3
  with the far one alone and 18.9 with both (tt 7.8, 6.8, 6.4 and 14.5; ss_hot 5.7, 5.4, 4.1 and
  9.5). With both edges the error follows our edge's sense and the far bit (+25.3 mV after our
  rise with the far bit at 0, -24.6 at 1, -8.9 and +13.1 after our fall), and the two samples that
  set the ss_cold model eye are of that kind, 21.0 and 13.5 mV nearer the threshold than the
  transistors. No characterisation run has both ends changing at once (the held runs hold the
  far bit, the far runs hold ours), so more held bits or taps can't reach this term. A fifth
  attempt would need runs with both ends sending at the lane's own relative phase and a term in
  the product of the two edges that depends on that phase, which the statistical eye would also
  have to carry over the phase sweep. The row stays open at ss_cold with this analysis.
- The same term moves the model's worst far phase away from the transistors' (design review K8).
  With the transistor lane run on its trained codes at 8 far phases over one UI (``make
  lane-phases`` of 7e09b7e, after the slicer's plate precharge and the trim behind the preamp),
  the transistors' worst eye is 130.1 mV at ss_hot and 138.5 mV at ss_cold, 3 steps of 7.8 ps
  from the phase where the model's statistical eye is least at both corners. Read at the same
  bits, the model is within 5% of the transistors at the phases where the two edges are apart
  and 12 to 25% low where they meet (``doc/review_corner_runs.rst``). The slow-corner eye row is
  met with a wide margin at every phase, and the miss stands as ``review-k8``.
- With the jitter terms taken from differences over 3 ps, the planted clock receiver fault (40
  pull-down fins for 4 in the first restoring inverter, slicer B 17 ps early) no longer failed
  ``model_eye_tt``: the model's eye at 1e-12 at tt fell from 88.0 to 69.8 mV, not below 45 mV
  (whole ``signoff run`` of 9de8b75 on the faster ngspice build). The logic trains the deskew
  code that centres both slicers, so the pair's eye loses little, and the old model's grid
  scatter had made the eye fall to 19.3 mV. Two other slips of the clock path, slicer B's output
  pull-up at 1 fin for 12 and the second restoring inverter's pull-down at 80 fins for 8, gave
  65.7 mV each. The train bench now prints the model's slicer B instant from half a period
  after slicer A (``clock_duty_error_ps``, worst over the deskew codes, -1.5 to 1.8 ps mean
  over the corners), and the fault fails the project row ``clock_duty_tt`` (5 ps) at 17.2 ps.

Training retries
----------------

- A die restarted after a failure trained against the other die's ABORT frames, which never
  stopped. In a logic bench run with the old sequencer, the first training failed on lane 1's
  offset, both dies were restarted 1 us apart with die A first, and die A's codes came out far from
  the model's nulls (ofs_a -61 against -7 and bal 22 against 2 on lane 0). Both dies then timed out
  in ``TURN_SEND``. A failed die now sends four ABORT frames and falls quiet, and side A waits in
  ``QUIET_WAIT`` for eight quiet symbols before its first echo-null step. Both restart orders now
  train within one code of the nulls (``restart_a_first``, ``restart_b_first``).
- A die that had reached ``LINK`` ignored ABORT, because only a busy sequencer listened for it. In
  the ``lane_skew`` case die A failed on the skew while die B stayed linked to a failed far end.
  A linked die now fails on ABORT too.

Logic for the flow
------------------

- A yosys mapping of the logic onto the ASAP7 slow library gave 90,096 cells and 12,660 flops,
  every one the kit's only asynchronous-reset flop (``make map`` on the logic before this work).
  The receive FIFO alone took about 11,600 cells at eight entries, because the library has no
  flop with an enable and every memory bit costs a flop, a write multiplexer and its share of the
  read multiplexer. Datapath and memory flops now have no reset, counts that only feed a
  comparison are kept as one flag or as a signed balance, the data PRBS of every lane and every
  checker's expected word are taps of one register a direction, and the FIFO holds four entries
  primed at one.
- The first bench version that reads each bit's idle at the pad held back 11 bits before
  deciding a sample. That made the model's window odd, slicer A took the odd samples, and the
  offset searches ran to the rails on several lanes (``healthy``). The hold-back is rounded up to
  12 bits.

Idle timing
-----------

- The logic asserted tx_idle one serial cycle before the last byte of a frame left the 16:8
  stage, and a byte reaches the pad about 10 bits after it leaves. With the bench reading each
  bit's driver state at the pad, 17 of die B's 51 whole frames in ``start_phases`` lost the last
  18 bits of their last symbol. The 16:8 stage now carries the idle flags with the bytes and keeps
  the driver on from the cycle that launches a byte until two cycles after it, and the case
  checks the last symbol of every whole frame at every lane's start phase.

Residual echo and the lane's step ceiling
-----------------------------------------

- The train bench read the residual echo as pad minus replica, ahead of the preamp, and the
  doubled receiver wire loads never reached the pad or the replica output, so the doubled-wire
  row repeated the single one to the digit (8.70% and 8.70% at tt). The bench now reads
  rx_p - rx_n with the far end quiet and refers it to the pad by the preamp's far-end gain, which
  the same run takes from far-end steps with our driver held at each level. The pad and
  replica wires to the preamp follow ``rx_wire_scale``. At tt the trained codes give 7.45%
  (30.0 mV at the pad, gain 0.944) and 6.85% with the wires doubled.
- The peak sits at our own edges, where the replica's edge leads or lags the pad's, and a balance
  search can't reach it. At the bits whose neighbours equal them the residual at tt stays within
  5.8 mV, and it drifts through a long run (+3.8 to -2.9 mV at the preamp output over the run of
  seven ones) because the pad's slow tail is not in the replica.
- At tt a 2 ps step ceiling read the eye 2.36% high (178.91 against 174.79 mV at 1 ps, the same
  codes, far phase and errors), outside the 2% that the ss_hot comparison had kept. At 1.5 ps the
  eye reads 0.69% high at tt and 1.09% at ss_hot, so the lane and the signature run at 1.5 ps.
  The lane transient took 954 CPU s at tt against 775 s at 2 ps and 1161 s at 1 ps, each
  ``signoff sim`` run sharing the machine with another.

Signature codes
---------------

- The signature bench ran the transistors at the reset codes (zq 32/32, bal 0, ofs 0/0) with the
  deskew code that the logic's signature step found. The logic had found it with the balance
  railed on the faulty line (+31 open, -26 and -16 shorted at ss_cold and ss_hot), with the
  offsets moved by the signature's own steps, on a model whose impedance, echo and slicer figures
  were the typed-in tt ones. The coarse grid (codes 4 + 8k) kept the first of equal correlations.
  In the whole run of 629fb2a the open line read 25 bits wrong at ss_cold (code 28) and the
  shorted line 3 at ss_hot (code 20) and 28 at ff_cold (code 52).
- The logic now puts a balance or offset that ran to its end back to the code it held before the
  search, takes the middle of the lags at which every run bit agrees, and the centre of the
  passing coarse codes. A die with a faulty lane then sweeps 15 codes around that centre at the
  trimmed offsets, counting every bit, and keeps the centre of the passing run. The deskew codes
  are saved and restored around the step. The bench builds the model from the corner's own
  characterisation (the reflections are taken at the echo runs' impedance codes and bal 0) and
  runs the transistors at the codes the logic held. In ``signoff sim`` runs of 6f26e8d both lines
  read every bit right at ss_cold (codes 50 and 32) and ff_cold (33 and 33).
- At ss_hot the open line still read 12 bits wrong at code 25 (the short none at code 41). The
  model put the reflected eye's centre at code 26 to 27 (115 mV), while the transistors' eye at
  code 25's sampling instants was 41.5 mV with its centre about 19 ps later. About 12 ps of that
  is our launch at ss_hot against the tt launch that the model's frame assumes. The offsets held
  (ofs -7/-27) put the thresholds at -16 and -23 mV against a transistor level of -9 mV, because
  the model added the open line's level shift (-13.8 mV, taken while our bits are sent) to the
  idle driver of the offset search. The same deck with ofs -1/-11 read every bit right. The model
  now adds that shift only while our driver sends.
- With that model (665db2d) ss_hot read every open bit right (code 42, ofs -1/-11) and 8 shorted
  bits wrong (code 39, bal 0, ofs -1/-11), all on slicer B. The model again centred the reflected
  eye on the code (80 mV), while the transistors' eye at its sampling instants was 45.8 mV with its
  centre about 14 ps later, and sat at 0 mV where the model put the shorted line's level at
  +20 mV. Slicer B's threshold (-9.5 mV) also carries the 12.3 mV offset that the model draws for
  lane 0 and the transistor slicer lacks. Our launch delay at the corner and the lane's own slicer
  figures in the model are the next repairs, and the signature rows at ss_hot stay open until then.

- After the signature step moved onto the shared correlator, the logic case ``open_railed`` put
  die B's signature code at 36, 5 codes from the lower edge of the model's reflected eye (codes
  31 to 48), against the case's 6. The coarse sweep steps 8 codes and the fine sweep covered only
  7 either side of the coarse centre, so a passing run that the fine sweep's end cut off could
  not be centred. The fine sweep now covers 8 codes either side, one coarse step (17 codes), and
  the case reads codes 36 and 37 with 9 and 7 codes of margin (logic bench of 2026-12-21).

Deskew sweep step ceiling
-------------------------

- The running-clock deskew sweep cost 745 CPU s at tt and 686 s at ss_hot with ngspice's default
  1 ps step ceiling (``signoff sim``, schematics). A 2 ps ceiling cut that to 397 and 407 s, but
  every code's delay came out 0.8 to 2.8 ps later at tt and 0.6 to 2.0 ps later at ss_hot, and the
  largest and smallest steps moved by +0.30 and -0.26 ps at tt. At 1.5 ps (590 and 577 s) the step
  figures moved by 0.09 ps at most, but the delays still came out 0.4 to 1.2 ps later at tt and 0.3
  to 0.8 ps later at ss_hot. A coarser ceiling must move no code's delay by more than 0.2 ps and
  neither step figure by more than 0.1 ps at tt and ss_hot, so the sweep keeps 1 ps.
- The shift grows with the square of the ceiling (1.5 and 0.63 ps on average at tt for 2 and
  1.5 ps), as the trapezoidal rule's error does. By that rule the 1 ps sweep reads every delay
  about 0.5 ps late at tt. No finer sweep was run. The step figures, which the rows judge, moved
  far less than the delays.

Lane transient cost
-------------------

We looked for an ngspice setting that cuts the lane transient's CPU time at the accuracy of a 1 ps
step ceiling. Every run took the whole run's tt or ss_hot lane deck at its trained codes and far
phase, one thread each, on a shared machine, so CPU seconds carry about 15% of load noise (two
runs with the same iteration count read 251 and 291 s). The time points and Newton iterations are
exact.

- In a 3.5 ns copy of the tt deck at 1.5 ps, 90% of the time goes into loading the BSIM-CMG
  devices, at 3.7 Newton iterations a time point. The ceiling alone would give 2333 points, and
  the run takes 3393 (4 rejected). The rest follow the PWL corners of the bench sources, about 78
  a nanosecond and many 0.5 to 2 ps apart, because ngspice cuts the step to a tenth of the gap
  after every breakpoint. The truncation error never holds the step below the ceiling, so trtol,
  chgtol and reltol have little to act on. Gear's maxord was not run.
- Each setting was judged on the 3.5 ns copy by the eye at the slicer input (``rx_p - rx_n``) at
  the slicer instants after 1.5 ns, against a 1 ps run of the same deck (154.71 mV):

  .. list-table::
     :header-rows: 1

     * - Setting
       - Points (rejected)
       - Iterations
       - CPU (s)
       - Eye (mV)
       - Largest difference (mV)
     * - 1.5 ps, as signed off
       - 3393 (4)
       - 12547
       - 311
       - 159.55 (+3.13%)
       - 4.18
     * - ``reltol=2e-3``
       - 3371 (2)
       - 12270
       - 291
       - 159.54 (+3.12%)
       - 4.17
     * - ``trtol=14``
       - 3368 (1)
       - 12321
       - 286
       - 159.55 (+3.13%)
       - 4.18
     * - ``chgtol=1e-13``
       - 3347 (1)
       - 12243
       - 302
       - 159.55 (+3.13%)
       - 4.18
     * - TSTEP 10 ps
       - 3377 (5)
       - 12356
       - 299
       - 159.55 (+3.13%)
       - 4.18
     * - ``xmu=0.4``
       - 3354 (2)
       - 12348
       - 314
       - 148.49 (-4.02%)
       - 10.60
     * - ``method=gear``
       - 3369 (9)
       - 12444
       - 275
       - 169.26 (+9.40%)
       - 12.54
     * - ``minbreak=2.5p``
       - 2388 (3)
       - 9577
       - 208
       - 160.68 (+3.86%)
       - 5.38
     * - ``minbreak=2.5p``, 1.25 ps
       - 2850 (3)
       - 11184
       - 251
       - 157.57 (+1.85%)
       - 3.17
     * - ``minbreak=2.5p``, 1.25 ps, ``abstol=1e-10``
       - 2850 (3)
       - 11183
       - 291
       - 157.57 (+1.85%)
       - 3.17

- A minbreak at or above the ceiling drops every PWL corner from the breakpoint list, which takes
  30% of the points off at 1.5 ps, but the eye then reads higher still. The whole decks at 1.25 ps
  with minbreak are the only candidate inside 2% (at tt with every source ended at the stop time,
  see below):

  .. list-table::
     :header-rows: 1

     * - Whole deck, 10.6 ns
       - tt points
       - tt iterations
       - tt CPU (s)
       - tt eye (mV)
       - ss_hot points
       - ss_hot iterations
       - ss_hot CPU (s)
       - ss_hot eye (mV)
     * - 1 ps
       - 14022
       - 49657
       - 1105
       - 149.05
       - 14183
       - 44652
       - 1072
       - 135.04
     * - 1.5 ps, as signed off
       - 10208
       - 37783
       - 858
       - 153.24 (+2.81%)
       - 9793
       - 34793
       - 840
       - 135.86 (+0.61%)
     * - 1.25 ps, ``minbreak=2.5p``
       - 8530
       - 33841
       - 802
       - 152.03 (+2.00%)
       - 8529
       - 31128
       - 752
       - 135.39 (+0.26%)

  Against 1.5 ps that saves 10.4% of the iterations at tt and 10.5% at ss_hot (5.05 to 4.72 and
  4.94 to 4.42 CPU s a simulated bit), and it reads tt at the edge of the 2%.
- A ``signoff sim`` lane run at tt with that setting failed with a zero time step at 10.615 ns.
  The bench sources run on past the stop time, and ngspice stepped over the stop and failed at the
  next source corner. The same deck with every source ended at the stop time ran to 10.6 ns in the
  one run made, so minbreak would need that change in the deck as well.
- The whole decks show that the signed-off 1.5 ps ceiling no longer holds the 2% of the design
  review's W2 at tt (+2.81%). The W2 figures were taken on an earlier lane.
- No setting gave 15% less CPU time at 2% or better at both corners. Since 1.5 ps no longer met
  W2, the lane and signature decks moved to the one setting measured inside 2% at both corners,
  1.25 ps with ``minbreak`` 2.5 ps, and every bench source now ends at the stop time. It also
  takes 10% fewer Newton iterations than 1.5 ps.
- A tighter truncation-error test with a coarser ceiling was tried next, on the same whole tt
  deck at 1.25 ps with minbreak (one thread each, six runs side by side). ``trtol=1`` lets the
  truncation error set the step, and it took 25 to 31% fewer iterations, but the eye read high
  and the slicer clocks moved by 1.8 to 3.3 ps against the 1 ps run: +5.82% at a 2 ps ceiling,
  +7.35% at 2.5 ps, +6.18% at 2.5 ps without minbreak, and +10.92% with ``trtol=3`` at 2.5 ps.
  At a 5 ps ceiling ngspice stopped at 1.6 ns with a zero time step in the deskew line. The step
  must stay held by the ceiling.
- A 0.5 ps run of the same deck (1502 CPU s, 23844 points) read 146.18 mV. Against it the 1 ps
  run reads 1.96% high and the signed-off 1.25 ps with minbreak 4.00% high. The error follows
  the square of the ceiling, as the trapezoidal rule's does, so the settled figure lies near
  145 mV. The design review's W2 judges the ceiling against 1 ps, and the rows on the eye carry
  far more margin than this error.

Whole-run CPU time
------------------

- The whole ``.ci/run`` of 0222116 cost 491 CPU minutes against the 356 of the run before it. The
  lane, signature and train benches each characterised their own corner (22 characterisations of
  300 to 480 CPU s for ten distinct circuits), the lane and signature transients had moved to a
  finer step, and the logic fault reran all 27 cases of the logic bench.
- The benches of one corner and wire load then shared one characterisation. The first to ask ran it
  under a file lock and the others read it, keyed by the corner's header and its includes, the
  cells, the BSIM-CMG model and every bench and circuit source. The transients run at 1.25 ps with
  the bench's PWL corners off the breakpoint list, the deskew sweep holds low-bit codes 20 periods
  less, and the logic fault reruns the short set. The whole run of 8ca0fbc cost 387 CPU minutes,
  still 31 above 356.
- A 1.5 or 2 ps ceiling for the deskew sweep (tried under Deskew sweep step ceiling) would take
  about 13 CPU minutes more. It was not taken, because it moves every code's delay by up to
  1.2 ps.
- The lane and signature transients now stop at 10.1 ns instead of 10.6. The saved waves of
  8ca0fbc cut at 10.1 ns read the same errors, eyes and widths at every lane and signature
  condition, with 128 bits at both slow corners and 136 elsewhere against the 127 of the rows.
  The bit rows then rest on one word fewer, and a word lost to a longer latency would fail them
  rather than pass unseen. It takes 4.7% off every lane transient. What is left is the transient
  cost a simulated bit (``lane-cpu``).
- The shared characterisation broke the sign-off's rule that benches share no results, write no
  cache and work in their own run folder. The first of a corner's lane, signature and train benches
  to ask ran the characterisation under a file lock and pickled it in a ``characterisation`` folder
  beside the run folders, keyed by a hash of the netlists and sources, and the other two read the
  pickle. The signature's rows and most train rows therefore rested on decks that another bench had
  run. The cache, its key, its lock and their tests were removed. Each of the three benches now
  characterises the blocks in its own run folder, so the whole run makes 22 characterisations
  against 10. The train bench prints each slicer's trim step from its own characterisation for the
  wire-load table, which read the pickles before. A test runs the lane, signature and train command
  scripts on a failing stand-in for ngspice and checks that nothing outside the bench's own folder
  changes. The same test fails on the shared cache.
- One characterisation at tt cost 87 to 128 CPU s on the faster ngspice (``signoff sim`` of the
  train and lane benches at tt of 8e77ddf and 20b01c1, single and doubled wire loads, the same decks
  in both, on an 8-core host shared with other runs, whose load sets the spread) and 220 to 236 on
  the stock one (the train bench of 20b01c1). The 12 added characterisations then cost about 17 to
  26 CPU minutes on the faster ngspice and 44 to 47 on the stock one at the tt figures. The slow
  corners cost more, and at the 300 to 480 CPU s that one characterisation took in the loaded whole
  run of 0222116 they would add 60 to 96 CPU minutes.
- The signature bench now leaves out our echo with the far end held (``echo_far0`` and
  ``echo_far1``, 14 to 17 CPU s at tt on the faster ngspice and 30.8 on the stock one). The model
  reads it only where the far end sends, and the signature's lane 0 sees an open or a shorted line.
  The signature bench at tt gave the same figures with and without it (deskew 26 on the open line
  and 25 on the shorted one, no bit error), and its characterisation with the reflections fell from
  131.2 to 102.3 CPU s (8e77ddf and 20b01c1, faster ngspice), about 15 of them the two decks and the
  rest the machine's load. The far-phase sweep leaves out the launch deck, because it sets every
  phase itself. The lane and train benches need every deck, since lane 0 trains at the far phase
  given by our launch at the corner. Over the five signature runs this wins back about 1.2 CPU
  minutes on the faster ngspice and 2.6 on the stock one.
- Shorter decks were tried at tt on one characterisation, each against the same runs at their
  present length, and none was taken. With 20 of our bits in the echo runs instead of 28, the model
  eye at the trained codes read 68.95 against 73.31 mV and its worst phase moved by 4 ps, and the
  open reflection at 20 bits failed its fit (9% of the peak left in the last of 8 taps). With 24
  bits the trained codes, the worst phase and the model eye held (73.36 mV), the echo pulse moved by
  0.27% of the far pulse's peak and the reflections by 1.45%. But the pad swing read 0.94% low
  (399.05 against 402.85 mV), because the run of seven ones that sets it ends at bit 26. It would
  have saved 13% of the two echo and two reflection decks, and was not taken for that loss. With 16
  far bits instead of 20, the far runs leave 17 usable bits, fewer than the fit needs for 8 taps.
- Three cuts of the offset bench's cost were tried at ff_cold with ``signoff sim`` of 2e441d4 (the
  faster ngspice, four runs side by side on an 8-core Intel Xeon host at 2.0 GHz), each on a scratch copy of
  the bench. A 2 ps step ceiling with the local truncation tolerance tightened (``trtol=1``) cost
  370 CPU s in the search deck, and a 2 ps ceiling with ``reltol=1e-4`` cost 892; both read a
  worst residual of 11.5 mV, the misreading of the 2 ps ceiling, against the 4.5 mV that the
  0.5 ps ceiling gives there. A 1 ps ceiling with ``trtol=1`` stopped with the slicers still
  evaluating at a stop, which the bench refuses. The 0.5 ps run beside them was stopped unfinished
  after 17 minutes, so no CPU figure of it is given here. No cut was taken. The trim check
  was moved into its own bench, ``offset_trim``, which ``signoff run`` runs at tt and ss_hot only,
  the two corners that its row reads, instead of at all five.
- The whole ``.ci/run`` of 48536d4 (every part of the corner review's repairs in) and of 2bdc9f3
  (the last commit before them) were run one after the other on a clean clone of each, on the same
  8-core Intel Xeon host at 2.0 GHz with the stock ngspice: 577.4 CPU minutes and 82.3 minutes of
  wall time against 401.3 and 62.2. Each bench's own characterisation adds about 75 to 78 CPU
  minutes (22 characterisations of 300 to 446 CPU s against ten that took about 64 minutes in
  2bdc9f3). Of the other 100 or so, the offset bench at its 0.5 ps ceiling takes 86.6 against
  26.4 at 2 ps, the trim bench 5.3, the slicer memory deck 4.7 and the three new logic cases about
  2.5. The unchanged decks cost 9 to 12% more in this run (the deskew sweep 63.6 against 56.9);
  the offset benches running beside them are the likely cause, which was not traced. So the repairs do not hold the last whole run's CPU. The three cuts tried
  are the trim bench at its two corners (taken, about 8 CPU minutes), the step settings of the
  offset deck above (none taken) and the shorter characterisation decks above (none taken).

Crossed corners
---------------

- At ``xf_hot_lowv_slowrc`` (ff, 105 C, 0.665 V, passives 1.15) the preamp's gain spread over
  its four input states is 21.1% against 5%. State 4 (line at vdd, replica at 3/4 vdd) reads
  0.694 against 0.856 to 0.866 in the other three, and the preamp's own echo step with the far
  bit at 1 is -12.7 mV (-2.6 mV at tt). In state 4 the level shift puts the line-side gate at
  0.529 V, the tail sits at 0.263 V and ``outn`` at 0.408 V, so the line-side device works with
  0.146 V across it on 0.266 V of gate drive, against 0.204 V on 0.301 V at tt, and leaves
  saturation. Of the 58 mV lost, 51 mV are the drain's. The output common mode is 0.485 V, 34 mV
  under the common-mode loop's reference of 0.78 vdd, where tt holds 0.538 V against 0.546 V.
  Scratch copies of the ``rx_preamp`` deck from the same run folder split the causes. Ff at 105 C
  and 0.665 V reads 17.1% with nominal passives and 13.7% with fast ones, ff at 25 C and 0.665 V
  with slow passives reads 8.1%, ff_hot reads 23.8%, and ff at 105 C and 0.735 V with slow
  passives reads 39.7% with a -30.1 mV echo step. Hot fast devices set it and slow passives and
  a high supply add to it. The locked ff_hot lane still met every row, so what is missed is the
  block budget that the model's linear preamp rests on. We propose that the preamp's redesign for
  gain keeps the line-side device in saturation in state 4 at ff_hot with margin, by a lower
  level-shift target or a common-mode loop that holds its reference at the hot fast corner, and
  that its unit bench runs at ff_hot as well as tt.
- The ``deskew_rest`` run at ``xf_hot_lowv_slowrc`` failed at code 51. Gmin stepping failed at
  every code and source stepping carried the operating point at every code but 51, where it
  stopped at 0.05 V of supply. A scratch copy that starts codes 50 to 52 from zero (uic) and
  delays the clock burst by 1 ns read code 51 at 247.6 ps and codes 50 and 52 within 0.01 ps of
  the bench, so the sweep there is 184.2 ps with rising steps of 1.90 to 3.46 ps and the line
  is sound.
  A retry of the code after the failure can't serve, because signoff voids a run on any
  ngspice error. The bench now sets the fallback that ngspice itself tries after source
  stepping, a transient from zero, to 1 ps steps and a 100 ps supply ramp with 3 ns of settling.
  A rerun at ``xf_hot_lowv_slowrc`` passed with code 51 at 247.6 ps, a range of 184.2 ps and
  rising steps of 1.90 to 3.46 ps, and every figure at tt read as before.
- The preamp gain (0.61 to 0.71), the slicer trim range (91.2 to 107.2 mV) and the demux's
  stage-1 hold (0.56 to 0.84 ps) miss at every crossing as they do at tt, and their notes above
  stand. ``doc/crossed_corners.rst`` has every figure.

Design review corner runs
-------------------------

- The ``ser_4to1`` sweep at ss_cold gave 16 of 72 bits wrong at phase 13 (the 2 GHz clock
  162.5 ps after ``ck0``) and none at the other 19 phases. It is not a runt in the select windows.
  The ``ck3`` flops retime all four streams, and their inputs change once a period at a time set
  by the 2 GHz clock. At phase 0 that change comes 167 ps before the ``ck3`` edge, with 75 ps of
  hold. A scratch copy of the deck, with setup and hold taken at every phase, gave no error at
  150 ps (16 ps of setup), 7 errors at 158 ps (7 ps), 16 at 162.5 ps (2 ps), 6 at 166 ps (the
  change on the edge) and none at 170 ps, where every stream is caught one period later and the
  best frame moves by a word (356 CPU s). Inside that window some streams are caught a period
  later than the others and the word order breaks. Every retiming flop has such a window once in
  each period of its input, so a sweep over the whole period finds errors wherever a step lands in
  it. At tt and ff_hot no step did. The lane runs the 2 GHz clock in phase with ``ck0``, 70 ps or
  more from the window at both corners. The serialiser is not changed here, and the sweep
  stays as it is, with 19 of 20 phases at ss_cold.
- The same sweep at ss_hot and ff_cold (``signoff sim`` of commit 8e77ddf) found the window there
  too: 7 bits wrong at 162.5 ps at ss_hot and 5 at 175 ps at ff_cold, every other phase clean.
- The far clock sweep of the train bench's logic missed at one phase of eight at tt and at
  ss_hot. With die A's far end at 58.59 ps, die A timed out in word alignment while die B linked
  up. In the first 400 word clocks of alignment die A's lane 2 decided 3 of 3,200 bits wrong at tt
  (lanes 0, 2 and 3 at ss_hot, 3 to 5 each), so it never saw two clean markers in a row at the
  right slip within the 64 marker words and missed the far end's start word. At tt its codes were
  within 2 of the model's nulls and the model's statistical eye at them is 121.6 mV at 1e-12, yet
  the bench's channel gave errors near 1e-3. At 58.0 and 59.2 ps the same lane decided no bit
  wrong and the link came up.
- The cause was the jitter terms of the lane model. The logic bench moves each sample by its
  jitter through a second-order Taylor term, and the slope and curvature were taken on the fit's
  0.25 ps grid. A held echo is fitted phase by phase, so its table scatters by about a millivolt
  from one grid point to the next, and the grid curvature of the echo and the held echo reached
  13 to 17 mV/ps2. A draw of 3.5 ps (2.3 sigma) then lifted a zero by about 100 mV. Against a
  lookup at the jittered instant the Taylor terms were off by up to 200 mV at 4.5 ps. The
  statistical eye looks the jittered instants up, so it never saw this. On the characterisation
  of the tt lane bench run of 8e77ddf, lane 2 of die A (skew -4.74 ps, dsk 36, bal 10, eye
  121.6 mV) decided 9 of 10,048 random bits wrong in windows as the link asks for them, and
  every wrong sample was a zero whose noise-free level lay between -105 and -129 mV. The pad
  states were not the cause here, as the instants lay 0.46 UI from our pad edge and 0.6 UI from
  the far bit's. The slope and curvature are now differences over 3 ps either side, which keeps
  the error within 8 mV at 4.5 ps. On the same figures die A links at 58.59 ps with no wrong
  bit after alignment, and the logic bench case ``far_phase_tt`` holds those figures
  (tests/cases, fitted by the present fit) and fails on the model before the change. With the
  change and the model's fourth attempt (Model), the train bench's logic at the 8 far phases
  links at every phase on the tt and ss_hot characterisations of the lane bench runs of ae78852,
  with every balance within 1 code of its null. Those ran the far clock sweep's own calls from a
  script on the stored characterisations (148 and 162 CPU s), not through ``make train-phases``.

Replica instance count
----------------------

We looked for a replica of 400 FinFETs or fewer (today 618 of the lane's 1871) with the same
function: half the driver's strength on the same ``zq`` code, the 6-bit signed balance trim
following the code, the idle state with half of each stripe up and half down, and the delay
matched to the driver. None held the residual echo at both tt and ss_hot, so the replica is
unchanged.

- The ``hybrid`` bench on today's replica, one ``signoff sim`` run a corner on one core (9.7 CPU
  minutes at tt, 34.3 for the other four together):

  .. list-table::
     :header-rows: 1

     * - Corner
       - ``zq`` up/down
       - Null bal (margins)
       - Echo at the null (%)
       - Replica minus driver (ps)
       - Replica power (mW)
     * - tt
       - 31/31
       - +2 (34, 29)
       - 7.51
       - -0.18
       - 2.141
     * - ss_hot
       - 42/40
       - +3 (35, 28)
       - 6.10
       - -0.05
       - 1.944
     * - ss_cold
       - 39/38
       - +2 (34, 29)
       - 6.84
       - -0.16
       - 1.894
     * - ff_cold
       - 23/23
       - +3 (35, 28)
       - 7.59
       - -0.23
       - 2.382
     * - ff_hot
       - 24/24
       - +5 (37, 26)
       - 7.19
       - -0.09
       - 2.410

- The candidates were judged in a scratch deck that gives each replica its own copy of the
  ``hybrid`` bench's data inverter, driver, pad, trace and far end, at the bench's calibrated
  codes and null bal and on its pattern. Today's replica reads the bench's figures there (7.52%
  and -0.18 ps at tt, 6.10% and -0.05 ps at ss_hot). The ``hybrid`` bench itself, the train bench
  and the lane were not run on a candidate, since none passed this first screen.
- Two designs of 376 FinFETs were tried. Both keep the four fine trims and the split load as
  they are, and drop the slice-style stripes, their shared enables and the ``zq_dn`` inverters.
- Coarse cells: the main stripe and the bal5 and bal4 stripes built like the fine trims, with the
  stacked 16w and 12w enables but shared data devices of the slice's own fins (8w and 6w for
  every leg). The strength error of the shared devices grows with the code (the swing at
  ``rep`` is 0.8% low at tt and 1.8% low at ss_hot).
- Shared rails: one enable pair a ``zq`` bit at the supply, shared by the three stripes as a
  switched rail, and in each half one inverter driving the slice's own 8w and 6w devices of every
  leg, so a leg has two devices and no pre-driver. The replica draws about 90 uW less at tt and
  120 uW less at ss_hot, since the per-leg pre-drivers no longer switch.
- Each edge's delay (data input to mid-swing at ``rep``) moved by 1 to 10 ps for a change of a
  quarter to a half in one steering or inverter device, far from linear. Slowing the rails'
  inverters to match the delay softened the leg gates' edges and cost echo even with the delay
  matched. Keeping them at 125s fins a side and taking the delay from a smaller input inverter
  (11 and 8 fins against 16 and 13) kept the edges sharp. Figures at the best sizes of each
  design:

  .. list-table::
     :header-rows: 1

     * - Replica
       - Replica minus driver at tt (ps)
       - Echo at tt (%)
       - Power at tt (mW)
       - Replica minus driver at ss_hot (ps)
       - Echo at ss_hot (%)
       - Power at ss_hot (mW)
     * - Today's, 618 FinFETs
       - -0.18
       - 7.52
       - 2.141
       - -0.05
       - 6.10
       - 1.944
     * - Coarse cells
       - -0.23
       - 9.86
       - 2.132
       - -0.39
       - 15.57
       - 1.866
     * - Shared rails, slow inverters
       - -0.07
       - 10.09
       - 2.027
       - +0.27
       - 15.00
       - 1.812
     * - Shared rails, small input inverter
       - -0.20
       - 8.35
       - 2.051
       - -0.22
       - 7.41
       - 1.827
     * - Shared rails, input inverter of 10 and 8 fins
       - +0.18
       - 8.33
       - 2.051
       - +0.29
       - 11.52
       - 1.827

- With both edges within 0.12 ps of today's, the coarse cells still read 2.3 points more echo at
  tt. The peak moved to the foot of a rising edge after a short low (3232 ps), where ``rep`` sits
  40 mV above the pad against 9 mV for today's replica at the same slope. We did not find the
  cause.
- The shared rails with sharp gate edges come closest, 0.83 points over today's echo at tt and
  1.31 at ss_hot against the 0.5 allowed. At ff_cold (codes 23/23, bal +3) the same sizes read
  14.93% against the bench's 7.59%, with the replica 0.36 ps late against -0.23 ps and 63 uW less
  power. One input inverter fin moves the delay by 0.4 to 0.5 ps, and a single inverter into the
  leg gates tracks the corners differently from the slice's stacked pre-driver. The next step
  would be a pre-driver stage in each half that copies the slice's stack, sized at tt, ss_hot
  and ff_cold, before the ``hybrid`` bench at five corners.
- Fewer coded legs in the fine trims were not built. Dropping the legs below one fin's worth
  (``zq`` bits 0 to 3 in bal0, down to bit 0 in bal3) and adding their mean to the fixed leg
  makes every fine trim weak at code 31, where all the dropped bits are set, and the bal 15 to 16
  step then reads 1.5 LSB (1.87%) against the 1.5% of the design review's R2.
- Converting only the bal5 and bal4 stripes to either design (474 FinFETs, above the aim) was
  not run.
- The smaller input inverter also loads the shared data input less, which moves the driver's own
  delay by 0.5 ps at tt. The lane characterises that delay at each corner, but the ``hybrid`` and
  lane figures would have to be rerun for it.

Offset bench
------------

- With 20 copies on one bench clock inverter the inverter's output never rose past 0.41 V, so no
  slicer evaluated and every search ran to its end. Each copy now has its own kit inverter from
  one source.
- The first runs applied a new trim code 10 ps after the bench clock's rise, about 40 ps before
  the slicer evaluated at tt. The trim's 1-fin code gates drive switches of up to 8 fins, and
  bit 5 had not turned on by then. Slicers 32 codes out read as if at code 0, and four of the 40
  searches ended at ofs 33 or -33 with more than 16 mV left. Every new code now has a whole
  clock period to settle before its decision.
- Driven by the preamp, as in the lane, the trim reaches about twice what the characterisation's
  slicer deck reads with 2.5 kOhm sources. At tt slicer A reads +310 mV at ofs +63 and slicer B
  -282 mV at ofs -63, against +142 and -126 mV there. In the same evaluation the differential kickback at the
  slicer input was about 45 mV behind the preamp and about 30 mV behind the resistors.
- At the trim's ends the slicers remember their last decision. At ss_hot slicer A at ofs +63
  read zero at 200 mV, then one at 400 mV, and then one at 200 mV for as long as it was held
  there (three periods, in two tries). A bisection in a running clock therefore ended next to one
  of its first probes in every case. The reach
  search now holds each slicer for one period at the far end of its range, against its trim,
  before every decision, so that the reach is the one left after the slicer last decided
  against its trim. The memory was the trim plates' precharge (Slicer, above). With the plate
  resets the hold is gone, and the reach at ss_hot is 270 mV (11.9 sigma) against the 110 mV
  (5.9 sigma) read with the hold in the whole run of af3afd1.
- In the first whole run with the offset bench (af3afd1) the reach deck's operating point failed
  at ss_cold, where source stepping failed and ngspice's transient from zero ran at its default
  100 ns step. Both decks now set that fallback to 1 ps steps, a 100 ps supply ramp and 3 ns of
  settling, as the deskew sweep from rest does, and a ``signoff sim`` at ss_cold then read a
  residual of 3.5 mV and a reach of 9.3 sigma (306 CPU s).
- The same run read a worst residual of 8.5 mV at ff_cold (seed 13, slicer A) against the 8 mV of
  the row. The logic's offset search steps 32 down to 1 from code 0 and so ends on odd codes only,
  and behind the preamp one code moves the threshold about 5 mV at ff_cold, so a residual of one
  and a half codes is possible. Repeating the last step, as the balance search does, would reach
  every code. It is not changed yet.
- The slicers remember their last decision near the threshold, not only at the trim's ends.
  At ss_hot, with the bench's decks and no mismatch, slicer B at ofs -32 read -70.9 mV in a
  bisection whose probes came from below its threshold, held against the trim or not, and
  -98.9 mV when every probe followed a period with the input at rest. At ofs +63 and -63 slicer B
  read 114 and -110 mV after the reach's hold, 125 and -127 mV with each level held for one
  period, and 265 and -267 mV after a period at rest (slicer A 174, 257 and 245 mV at +63),
  in the offset bench's signoff sim at ss_hot of 11862a2 (level held) and of 5b851fc (the reach's
  hold, and input at rest).
  The reach row's 110 mV at ss_hot is therefore the slicer's memory and not its trim. The trim
  check of the model and the characterisation's slicer deck take every decision after a period
  at rest, as the logic's search decides, and then agree within 3% at ss_hot although their
  searches take different paths (0 to 512 mV in 7 steps on the bench, -20 to 567 mV in 7 steps
  in the characterisation at ofs 63). These figures are of the slicer before its trim plates
  had their own precharge (Slicer, above).
- At ff_cold (``signoff sim`` of 8e77ddf, which repeated the 8.5 mV) seed 13's slicer A ended
  on code 23. Its thresholds behind the preamp, bisected in a running clock with that seed's
  mismatch as the bench drives it, were -18.88, -15.88, -12.88, -7.88 and -7.12 mV at codes 21
  to 25 at a 0.5 ps step ceiling (-14.25, -11.75, -9.25, -4.25 and +0.25 mV at the bench's
  2 ps). No step there exceeds 5 mV, so the trim's segmentation was left as it is, and the
  residual came from a wrong decision at code 24.
- The wrong decisions came from the bench's 2 ps step ceiling. With the plate resets (Slicer,
  above) the bench read 11.5 mV at ff_cold (seed 14, slicer B), and seed 8's slicer B read zero
  at ofs -8, where it bisected to -6.4 mV. Held at -8 with its input at rest, that slicer
  decided one and zero in turn when the stops came every second period and one when they came
  every period, and at a 1 ps ceiling neither slicer of the copy flipped anywhere within
  64 mV. At 0.5 and 0.25 ps it bisects to +1.9 mV in both, so the zero was right and the
  2 ps threshold 8 mV wrong. Both the offset bench and the slicer memory deck now step at
  0.5 ps at most. At ff_cold a whole bench at 0.25 ps ended every search on the same code as at
  0.5 ps, with the same worst residual and single residuals within 3 mV, while at 0.75 ps two
  searches ended two codes away. The 0.5 ps ceiling costs the offset bench 747 CPU s at
  ff_cold on the stock ngspice (8-core host), and 260 against 127 CPU s on the faster one.
- The offset search first ended as the training logic then did: after the step of 1, one more
  decision at the final code took that step back where the slicer leaned against it. That search
  can end on odd codes and on codes of 2 modulo 4, never on a multiple of 4, so a null at 20.0
  codes was still one code away. With the slicer of 8e77ddf at 2 ps the bench still read 8.5 mV
  at ff_cold (seed 13, slicer A, the same decision at 24; a run of benches/offset.py on that
  netlist). The search now follows the logic's end decision, which moves up by 1 where the lean
  is still up (Training logic, above). The residual that follows is a bisection about zero at
  the final code.
- With the plate resets, the take-back and the 0.5 ps ceiling the bench reads 4.5 mV at ff_cold
  (seed 1, slicer A) and 3.5 mV at ss_hot (seed 14, slicer A), with reaches of 318 mV
  (10.3 sigma) and 270 mV (11.9 sigma) (``signoff sim`` of fc83a62). The slicer has 16 more
  devices, so every seed draws other mismatch than before (198 devices a seed against 182).
- The first whole ``.ci/run`` with the 0.5 ps ceiling (5b6e108, stock ngspice) stopped the offset
  bench at all five corners at its 15-minute time-out, with the search deck still running beside
  the rest of the run, so no offset row had a figure and the run failed. Alone the bench had
  cost 747 CPU s at ff_cold. Its time-out is now 90 minutes, as the lane bench's, since a bench's
  CPU time grows by half under the whole run's load.
