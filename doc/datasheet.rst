ardent-duplex lane datasheet
============================

The lane carries 16 Gb/s NRZ in both directions at once on one single-ended 3 mm interposer wire,
with an 8 GHz forwarded clock on a second wire. Our own contribution to the pad voltage is
reproduced by a half-strength replica driver and removed by a subtracting preamp ahead of two
half-rate StrongARM slicers. Everything runs from one 0.7 V supply on the ASAP7 predictive FinFET
models. This page covers the first transistor lane. Every figure is from a schematic simulation
(ngspice, schematic netlists with estimated wire loads, no layout) and names its bench and corner.

Lane ports
----------

The lane top is ``analog/lane.sp`` (subcircuit ``lane``). It is included by the benches and is not a
block of its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``tx_d7`` .. ``tx_d0``
     - in
     - 2 Gb/s words from the 16:8 logic stage, changing after the rising edge of ``tx_clk2g``;
       ``tx_d0`` leaves first
   * - ``tx_clk2g``, ``tx_ck3`` .. ``tx_ck0``
     - in
     - 2 GHz clock and 4 GHz quadrature phases; ``ck0`` .. ``ck3`` rise 62.5 ps apart, the 2 GHz
       edges aligned to ``ck0``
   * - ``zq_up5..0``, ``zq_dn5..0``
     - in
     - driver impedance codes, unsigned, higher is stronger
   * - ``tx_idle``
     - in
     - half of every weight pulls up and half down, pad and replica rest at mid-rail
   * - ``bal5..0``
     - in
     - replica balance, two's complement, 1.25% of replica strength a step
   * - ``ofs_a6..0``, ``ofs_b6..0``
     - in
     - slicer offset trims, sign and magnitude, bit 6 moves the threshold positive
   * - ``dsk5..0``
     - in
     - deskew code, unsigned, higher is later
   * - ``rx_rst``
     - in
     - divider reset, active high
   * - ``data_pad``, ``clk_pad``
     - inout
     - data bump and forwarded-clock bump
   * - ``rx_a3..0``, ``rx_b3..0``, ``rx_clk2g``
     - out
     - received words at 2 Gb/s and their clock

The serial order of one received word, earliest bit first, is ``rx_b0 rx_a0 rx_b1 rx_a1 rx_b2
rx_a2 rx_b3 rx_a3``, because demux B's word starts one bit before demux A's.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - FinFETs
     - Figures at tt (unit bench)
     - Budget
   * - ``ser_2to1``
     - 44
     - settles 28.4 ps after its clock edge, 40.4 ps at ss_hot (``ser_2to1``)
     - met
   * - ``ser_4to1``
     - 146
     - no bit error at any of 20 phases of the 2 GHz clock over 250 ps; setup 112 ps, hold 72 ps;
       UI width error -0.59/+0.58 ps (``ser_4to1``)
     - met
   * - ``tx_driver``
     - 140
     - 50.4/50.2 Ohm at ``zq`` 31/31, largest step 1.09 Ohm, edges 6.7/7.1 ps, 12 fF added at
       the pad, 1.32 mW with PRBS7 (``tx_driver``, ``hybrid``)
     - met at tt; corner reach not rerun on the final sizing
   * - ``tx_replica``
     - 618
     - null at ``bal`` +2 (34 codes from the low end, 29 from the high), peak residual echo 7.5%
       of the pad swing with the far end quiet, delay 0.18 ps early against the driver, 2.14 mW
       with its load (``hybrid``)
     - delay met; power 2.14 mW against 1.8 mW
   * - ``rx_preamp``
     - 12
     - slope 0.75 to 0.80 over the four input states (6.7% spread), 38 GHz bandwidth, output
       common mode 0.54 V, 0.71 mW worst state (``rx_preamp``)
     - gain and spread missed
   * - ``rx_slicer``
     - 85 and 2 capacitors
     - clock to q 21.7/17.9 ps for 5 mV, trim +/-95.3 mV in 1.51 mV mean steps, 1.95 mV at the
       carry into bit 5 (``rx_slicer`` at tt, transistors, with the neutralising capacitors; the
       other corners were not rerun with them)
     - resolution and step met at tt, range short of +/-126 mV
   * - ``rx_demux``
     - 114
     - no bit error over a 25 to 55 ps sweep of the slicer's clock to q; stage-1 hand-off hold
       0.7 to 5.2 ps (``rx_demux``)
     - hold missed
   * - ``clk_div``
     - 53
     - known phase after reset for two release times (``clk_div``)
     - met
   * - ``clk_rx``
     - 8
     - duty cycle 50.5% from the forwarded clock through the trace, 283 mV pp at the pad,
       22.6 ps from pad to ``ck`` (``clk_rx``)
     - met
   * - ``clk_deskew``
     - 300
     - two identical segments of 17 stages; bit k switches one load on each of 2^k stages, so
       every code step adds one load. Range 172.6 ps, steps 1.78 to 3.42 ps on a running clock
       (``deskew``)
     - met at every corner (table below)
   * - ``clk_buf``
     - 16
     - ``clk`` against ``clkb`` -0.74/+0.31 ps, 15.5 ps delay (``clk_buf``)
     - met
   * - ``pad``
     - 2
     - 150 fF at tt including the clamps
     - met

Deskew line
-----------

Delay of ``ckd`` against ``ck`` over all 64 codes of the 300-FinFET line on a running 8 GHz
clock, the worse of the two edges (``deskew`` bench, transistors, schematic), from ``signoff sim``
runs at every corner on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range (ps)
     - Largest step (ps)
     - Smallest step (ps)
   * - tt
     - 172.55
     - 3.42
     - 1.78
   * - ss_hot
     - 246.24
     - 4.90
     - 2.59
   * - ss_cold
     - 205.83
     - 4.12
     - 2.18
   * - ff_cold
     - 128.57
     - 2.43
     - 1.32
   * - ff_hot
     - 152.77
     - 2.91
     - 1.62

The running sweep holds each code until the line has settled after the change and two edges
have crossed it, 5 to 9 periods, and costs about 10 minutes of one core a corner. The falling
edge sets the largest step at every corner. From rest at the slow corners the first clock pulse
dies inside the line at the top codes (``doc/failures.rst``, Clock path). The sweep from rest
(``deskew_rest``, two clock periods a code, rising edges only) read 152.72 ps, 2.85 and 1.64 ps
at ff_hot in a ``signoff sim`` run of the same line that day.

At tt the line draws 0.86 mW at code 0 and 2.57 mW at code 63, 27 uW more for every code
(``clk_rx`` bench, ``signoff sim`` at tt on 2026-12-20). With the receiver and the clock buffer the clock path takes 2.71 mW at code
63, inside its 2.8 mW block budget at every code.

Lane results
------------

The lane bench trains the logic on this corner's model, then runs the whole transistor lane on
lane 0's trained codes with both PRBS7 streams at once for 10.1 ns, at the far-end phase that the
model found worst, and compares the bits after the first 1.5 ns (136 each way). The table
comes from the whole ``.ci/run`` of 48536d4 (transistors, schematics, 1.25 ps step ceiling,
the stock ngspice), whose figures equal those of the run of 5b6e108 and of the ``signoff run`` of
9de8b75 on the faster build. The model column is the model's eye at the same bits and slicer
instants, and its error against the transistors. The last column is the worst transistor eye of
the same lane run on the same codes at 8 far phases over one UI (``make lane-phases`` of 7e09b7e).

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors near, far
     - Eye height (mV)
     - Eye width (UI)
     - Power (mW)
     - Model eye (mV)
     - Worst over far phases (mV)
   * - tt
     - 0, 0
     - 155.8
     - 0.827
     - 6.47
     - 156.3 (0.3%)
     - not run
   * - ss_hot
     - 0, 0
     - 139.9
     - 0.868
     - 5.35
     - 113.8 (18.6%)
     - 130.1
   * - ss_cold
     - 0, 0
     - 160.1
     - 0.878
     - 5.28
     - 126.1 (21.2%)
     - 138.5
   * - ff_cold
     - 0, 0
     - 185.8
     - 0.892
     - 7.16
     - 200.3 (7.8%)
     - not run
   * - ff_hot
     - 0, 0
     - 161.5
     - 0.878
     - 7.27
     - 169.5 (5.0%)
     - not run

The eye is measured on ``outp - outn`` of the preamp at the crossings of the slicer clocks, which
stand for the sampling instants (``doc/plots/eye_tt.png``). With the wire loads on the preamp and
slicer inputs doubled, the lane stays error-free at ss_hot and ss_cold with 128.1 and 169.3 mV of
eye height and 0.861 and 0.882 UI of width. The demux words reach the logic's flops at least
108 ps before the capture edge of ``rx_clk2g`` and change at least 273 ps after it at every
corner, against the kit flop's setup and hold of up to about 27 and 29 ps at ss.

The step ceiling is compared on one set of trained codes and far phase a corner. On the whole
run of 0222116's tt and ss_hot lane decks (10.6 ns copies, transistors, 2026-12-21), 1 ps read
149.05 and 135.04 mV and 1.5 ps read 2.81% and 0.61% high, outside the 2% that the lane is signed
off on at tt. At 1.25 ps, with the bench sources' PWL corners off the breakpoint list
(``minbreak`` 2.5 ps) and every source ending at the stop time, it read 2.00% and 0.26% high, on
10% fewer Newton iterations than 1.5 ps, so the lane and the signature run there. An earlier lane
read 0.69% and 1.09% high at 1.5 ps, so the error moves with the codes and phase as well as the
ceiling. A 0.5 ps run of the tt deck read 146.18 mV, so the signed-off ceiling reads the eye at tt
about 4% high, far inside the rows' margins.

The model agrees with the transistors within 0.3% at tt, 5.0% at ff_hot, 7.8% at ff_cold and
18.6% at ss_hot. At ss_cold it reads 21.2% low, so its agreement row stays open, and its worst
far phase lies 3 steps of 7.8 ps from the transistors' at both slow corners
(``doc/failures.rst``, Model).

The signature bench reads our own data with the far end open and its complement with the far end
shorted to mid-rail, each at the codes that the logic held at its signature step on the corner's
model. No bit is wrong at any corner (128 or 136 bits a run, deskew codes 27 to 43).

Trained codes
-------------

The lane runs on codes that the logic found, never on codes picked by hand. At each corner the
``train`` and ``lane`` benches characterise the blocks on transistors (driver impedance against
``zq``, the hybrid at the preamp output against ``bal`` with the real preamp and both slicers as
load, our echo with the far end quiet and held at 0 and at 1, the far end's pulse at each of our
own bit states, our launch through the 4:1 stage and the driver, the clock path against ``dsk``
on a running clock, the slicer threshold against ``ofs``), fit the statistical model to those
runs, and train two dies of the RTL on it in Icarus (three data lanes and the spare). Lane 0 of
die A takes the transistor lane's own timing: no added skew, our launch as simulated at the
corner, and the corner's own slicer thresholds with no added offset. Its codes drive the
transistor lane.

The ``train`` bench then measures both driver halves at their trained codes and the residual
echo at the trained ``zq`` and ``bal`` codes. The residual echo is the peak of ``rx_p - rx_n``
with the far end quiet, over 32 bits of our PRBS7 (after 8 bits to settle, and with the 2 bits
after them in which our driver holds its last level) and with both slicer clocks held low, so it
is not the peak over a whole PRBS7 period and carries no slicer kickback. It is divided by the
preamp's far-end gain taken in the same deck (the far end steps between its rails while our
driver holds each level) and by our pad swing. The bench also prints the settled part, read in
the middle of every bit of the same window whose neighbours equal it.

The model sweeps the far end's phase over one UI at the trained codes, and the lane runs at the
phase with the smallest eye, placed with our launch delay at that corner. The bench's forwarded
clock rises 2 ps before the start of every second bit of the far end's data in every bench.

The signature bench characterises the corner as the ``train`` bench does, adds the reflections of
the open and the shorted line, and builds its model from those figures alone; a missing figure
stops the bench. The logic's signature step runs on that model, and each line's transistor run
takes every code that the logic held there (``zq``, ``bal``, ``ofs`` and the signature's
``dsk``). A balance or offset search that ran to its end on the faulty line is put back to the
code held before it, so the signature samples at the lane's own codes.

Slicer offset
-------------

ASAP7 has no mismatch models, so the offset bench gives every device of the preamp and both
slicers a threshold offset drawn from 20 mV over the root of its fins, for 20 fixed seeds. The 20
copies run side by side on the lane's clock buffer in one transient, with the preamp's inputs at
rest as the idle driver and replica leave them. Each slicer's trim is searched as the logic
searches it, and the threshold left at the final code is then found by bisection at the slicer
input, all at a 0.5 ps step ceiling. The reach is each slicer's threshold at ofs +63 and -63
without mismatch. The last column compares the model's thresholds at ofs +32, -32, +63 and -63,
taken from the characterisation's slicer deck behind a preamp at rest, with the bench's own. The
figures come from the whole ``signoff run`` of 9de8b75 on the faster ngspice build (transistors);
the whole ``.ci/run`` of 48536d4 on the stock ngspice read the same figures, the last column at tt
and ss_hot only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst residual (mV)
     - Path sigma (mV)
     - Preamp sigma (mV)
     - Smaller reach (mV)
     - Reach in path sigmas
     - Model trim error (%)
   * - tt
     - 3.5
     - 26.8
     - 21.4
     - 334
     - 12.5
     - 5.9
   * - ss_hot
     - 2.5
     - 22.6
     - 16.8
     - 270
     - 11.9
     - 3.6
   * - ss_cold
     - 3.5
     - 28.2
     - 21.9
     - 318
     - 11.3
     - 4.8
   * - ff_cold
     - 4.5
     - 31.0
     - 25.8
     - 318
     - 10.3
     - 10.3
   * - ff_hot
     - 4.5
     - 26.5
     - 20.8
     - 254
     - 9.6
     - 4.2

The preamp's pair sets most of the path's offset. The search keeps the lowest code at which the
slicer leans down, so the residual stays within one code (about 5 mV at ff_cold) and meets the
8 mV row at every corner. Every switched trim plate has its own precharge device, so the slicer
keeps no memory of its last decision at the trim's ends (project row ``slicer_memory``). The
path sigma reads higher than in the run of af3afd1 (22.2 mV at tt). The slicer now has 16 more
devices with mismatch of their own, so every seed draws other values, and the cause of the rise
has not been traced. The model's trim error is judged at tt and
ss_hot (project row ``trim_model``, 10%) on the trim bench ``offset_trim``, which runs at those two
corners only; the other corners' figures above are from the run of 9de8b75, when the offset bench
made the same check at every corner.

Receiver wire loads doubled
---------------------------

Nothing analog is drawn on ASAP7, so the doubled receiver wire loads stand in for layout. The
tables below come from ``make wire-table`` and the plot from ``make margin-plot``, both read from
the whole run that they name. With doubled loads the eye at the slicer input keeps its height at
ss_hot and loses about 18 mV at ss_cold, the peak residual echo falls by a few tenths of a point
at every corner, and the slicer's trim step grows by 3 to 10% except slicer B at ss_hot. The
margin scan sweeps the sampling instant around the slicers' own clock edges at ss_hot.

.. image:: plots/margin_scan.png

.. include:: wire_loads.rst
   :start-line: 5

Crossed corners
---------------

The locked corners move the passives with the devices. Outside sign-off, ``make crossed`` runs
the shortest bench of every analog block at four corners where they cross (``benches/crossed.toml``).
No block stops working there. The preamp's gain spread reaches 21.1% at ff, 105 C, 0.665 V with
slow passives against its 5% budget, as at ff_hot, which ``signoff/pending`` lists. The
``deskew_rest`` sweep lost one code's operating point at that corner, and passes there since its
deck sets ngspice's transient from zero to 1 ps steps. The full table follows.

.. include:: crossed_corners.rst
   :start-line: 3

Known limits of this lane
-------------------------

- Every corner runs in sign-off. Rows still missed stand in ``signoff/pending`` with their
  figures.
- The transistor lane runs at one far-end phase, the model's worst, in sign-off. ``make
  lane-phases`` runs it at 8 phases over one UI outside sign-off, where the worst eye at ss_hot
  and ss_cold lies 3 steps from the model's worst phase.
- The far end is a bench transceiver. Its transmitter is a real 50 Ohm source with real edges,
  but its receiver is ideal: it decides on ``v(far_data)`` minus a linear copy (50 Ohm and the
  far pad's capacitance) of its own launch, at the best phase taken from the received wave. So
  ``lane.errors_far`` judges our transmitter and the channel through an ideal bench receiver, not
  through transistors.
- The preamp gain, the slicer trim step, the demux hold margin and the replica power miss their
  block budgets (see ``doc/failures.rst``).
