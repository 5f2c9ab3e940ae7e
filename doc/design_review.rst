Design review
=============

The lane plan was read against the specification twice before design work, by readers who had
no part in writing it. Both readings worked by hand calculation and simulated nothing. A third
reading took the first transistor lane, its benches and its measurement code. The table
keeps every finding that held, what we changed, and the bench or case that covers it. Where the
covering part is not built yet, the finding also stands in ``signoff/pending`` under the key given.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - All four 2:1 outputs change on the same 2 GHz edge while the four 4:1 select windows fill
       the whole 250 ps, so some stream changes inside its window and runt UIs reach the far end.
     - high
     - Every stream is retimed inside ``ser_4to1`` before selection (see S6 for the final scheme).
     - ``ser_4to1`` bench (20 phases of the 2 GHz clock over 250 ps in 12.5 ps steps): no bit
       error at tt and ff_hot. At ss_cold 19 of 20 phases are clean and phase 13 (162.5 ps) has 16
       of 72 bits wrong, where the ``ck3`` retiming flops have about 2 ps of setup. The lane runs
       the 2 GHz clock in phase with ``ck0``, 70 ps or more from that window at both corners
       (``review-r1-corners``; ``doc/failures.rst``, Design review corner runs).
   * - R2
     - At ff the replica's plain 200 Ohm split load falls with the resistor spread while the line
       stays 50 Ohm, and the trace's DC resistance raises our own pad swing, so the null lies
       outside a +/-20% trim. The replica time constant also follows the resistor spread.
     - high
     - The replica load is built from half-width driver slices on the same ``zq`` code, half up
       and half down, and ``bal`` is 6 bits signed with +/-35% range in steps of 1.5% or less.
     - ``hybrid`` bench at tt: replica 0.18 ps early against the driver, null at ``bal`` +2 with
       34 codes to the low end and 29 to the high end. The ``train`` bench characterises the
       balance and trains it through the logic at every corner (``train.cal_failures``,
       ``train.residual_echo_pct``).
   * - R3
     - Before deskew the slicer can sample on our own edge, where the replica delay error has a
       fixed sign, so a sign-sign balance loop runs to the end of its range on a good lane.
     - high
     - Balance updates are counted only on bits equal to both neighbours.
     - Logic case ``replica_lag``: the replica 1.5 ps late and the lane skews spread over one UI,
       17 lanes; every lane lands within 2 codes of the null on run bits. The planted bug
       ``tests/faults/logic_balance_every_bit.patch`` (every bit counted) fails it.
       ``make train-phases`` trains the logic on the corner's model at 8 far-end phases over one
       UI: at tt and ss_hot every lane lands within 1 code of its null with no trim at its end,
       but at 58.59 ps die A times out in word alignment at both corners, cause not found
       (``review-r3``).
   * - R4
     - With the far end shorted to a rail the hybrid output is pinned beyond any trim, so the
       slicers read constant bits and the lane is marked normal.
     - high
     - The shorted-line signature uses a short to a stiff mid-rail node (a quiet far end rests at
       mid-rail), and a slicer stuck at one value or an offset trim at its end marks a rail short.
     - ``signature`` bench: with the far end open the slicers read our data, and with it shorted
       to mid-rail its complement. Logic cases ``short_vss`` and ``short_vdd``: the lane is marked
       faulty and repaired onto the spare.
   * - R5
     - The signature runs before deskew and word alignment, so one fixed lag and phase gives a
       correlation near zero on an open lane.
     - medium
     - Correlate on run bits at every lag from 0 to 31 and keep the largest magnitude.
     - Logic case ``open_latencies``: 16 lanes open at receive latencies 0 to 15 bits, each found
       at its own lag.
   * - R6
     - Both dies reach the balance step together and swamp each other's residual.
     - medium
     - Each step states the far end's state, and the echo-null steps are taken in turns chosen by
       a strap register.
     - Every logic case runs both dies from the same RTL with the side strap; the echo-null steps
       take turns through the in-band turn handshake (see S4).
   * - R7
     - The preamp pair's offset is multiplied by its gain near 3, so a +/-60 mV trim covers only
       two sigma of the path.
     - medium
     - Budget the whole path, trim +/-126 mV in 2 mV steps (7 bits).
     - ``offset`` bench at every corner: 20 seeds, the logic's trim search on the transistors, and
       the preamp, slicer and path sigma. In ``signoff sim`` runs at tt and ss_hot the path's
       sigma is 22.2 and 18.6 mV, 21.4 and 16.8 mV of it the preamp's, and the worst residual
       after trim 3.5 and 4.5 mV against 8.
   * - R8
     - The preamp's gain moves with the common mode set by our own bit and the far end's, which a
       linear model can't follow.
     - medium
     - Gain held within 5% over the four input states, and far-end pulse responses taken at each
       of our own bit states.
     - ``rx_preamp`` bench, four input states: 6.7% spread at tt, 3.7% at ss_cold and 24% at
       ff_hot, so the 5% budget is missed (``doc/failures.rst``). The model takes the far pulse and
       the far end's level shift at each of our own bit states, and ``lane.model_error_pct`` judges
       it at every corner. In the whole run of 0222116, with our echo held by the far bit (V3):
       2.4% at tt, 16.9% at ss_cold, 9.6% at ff_cold and 10.4% at ff_hot, but 23.0% at ss_hot,
       which stays open.
   * - R9
     - The CPU budget left out the signature transients and the fault reruns.
     - low
     - Count every bench and fault, aim faults at short benches.
     - ``lane``, ``signature``, ``train`` and ``logic`` print their CPU seconds. The README records
       the whole ``.ci/run`` by bench and by fault, with wall minutes from signoff's logs for the
       deck benches and the faults, which print no CPU seconds. The model's fault
       (``tests/faults/clk_rx_duty.patch``) reruns one train bench at tt.
   * - R10
     - A deskew window cut by the end of the range is centred wrongly.
     - low
     - Superseded by S5, which makes a whole window fit inside the range.
     - Logic case ``deskew_ends``: the eye centre at both ends of the fast corner's deskew range.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After the echo is nulled a healthy lane's slicer sees only its residual offset, so a one-bit
       signature reads it as stuck, open or shorted and spends the spare.
     - high
     - Step 4 is repeated with ``ofs`` moved about 40 mV each way, and a fault is reported only
       when both settings agree.
     - Logic case ``quiet_lane``: a healthy lane with 4 mV of offset and 1 mV of residual echo
       is not marked faulty.
   * - S2
     - A shifted PRBS7 is still PRBS7, so the checker can't find the word boundary and words
       arrive split across two sent words.
     - high
     - After deskew both ends send a 16-bit marker and a start word; each lane slips until the
       marker matches and all lanes align to the start word. All 16 start phases are tested.
     - Logic case ``start_phases``: all 16 word start phases link with no error.
   * - S3
     - Two dies can repair different lanes when a fault is seen by one side only.
     - high
     - The fault maps are exchanged before step 6 and both ends apply their union; more than one
       faulty lane fails calibration. A case with a one-sided fault is tested.
     - Logic case ``one_sided``: a fault seen by one die only is repaired at both ends; case
       ``two_faulty`` fails calibration.
   * - S4
     - Nothing hands the calibration turn from one die to the other, so skewed resets let one die
       send PRBS7 while the other still calibrates.
     - high
     - A turn handshake between the dies gates steps 2 to 4 and the entry to step 5, tested with
       the two resets skewed.
     - Logic case ``skewed_reset``: the resets 1 us apart, both dies train; case ``no_answer``: a
       far end held in reset ends in a time-out.
   * - S5
     - Joining a window cut by the range ends needs the UI in codes, which nothing measures.
     - medium
     - The deskew range is made two UI (125 ps) or more at the fastest corner with the step still
       5 ps or less at the slowest, and training uses only windows with both edges inside.
     - ``deskew`` bench on a running clock at every corner: 128.6 ps at ff_cold and 152.8 ps at
       ff_hot, largest step 4.90 ps at ss_hot. The logic takes only windows with both edges inside
       the range (case ``deskew_ends``).
   * - S6
     - Streams 2 and 3 retimed on ck1 get 12.5 ps of setup after a 50 ps settle at ss.
     - high
     - All four streams are retimed on ck3, then streams 2 and 3 again on ck1, so every flop has
       about 60 ps or more; the four streams leave together.
     - ``ser_4to1`` bench: 112 ps of setup and 72 ps of hold at the worst flop at tt, 109 and
       75 ps at ss_cold, 115 and 70 ps at ff_hot.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Both ends sent PRBS7 from one polynomial and every comparison kept the best of all 127
       lags, so our own echo scored no error against the far end's reference and the signature
       rows never judged the round trip.
     - high
     - The far end sends x^7+x+1 and our lane x^7+x^6+1 (the side strap picks it in the logic).
       Every comparison accepts the best lag only within 2 bits of the latency from the bench
       timing, prints the lag and fails the bench outside it.
     - ``tests/test_lane_script.py``: our stream at all 127 latencies, plain and complemented,
       never scores under 40 errors against the far end's reference; open and shorted streams at
       a wrong lag fail; the window edges pass at 2 bits and fail at 3.
   * - L2
     - The signature bench moved the bench clock 20 ps to reach the reflected eye.
     - medium
     - One bench clock skew for every bench. The signature bench characterises the reflection and
       the clock path at its corner, and the logic's signature step finds each line's deskew code
       on that model.
     - ``signature`` bench at every corner, which prints ``open_dsk`` and ``short_dsk``.
   * - L3
     - The balance was characterised without the preamp's unequal load on pad and replica.
     - medium
     - The train bench takes the hybrid waves at the preamp output with the real preamp and both
       slicers as its load.
     - ``train`` bench at every corner (``residual_echo_pct`` at the trained codes).
   * - L4
     - Deskew steps were judged on rising edges from rest.
     - medium
     - The ``deskew`` bench runs a continuous 8 GHz clock while the code counts from 0 to 63,
       holds each code until the line has settled (5 to 9 periods, by the highest bit that turns
       on), times both edges of ``ckd`` and judges the worse. The sweep from rest is kept as the
       ``deskew_rest`` unit bench.
     - ``deskew`` rows at every corner. ``signoff sim`` runs of the 300-FinFET line: largest step
       4.90 ps at ss_hot (falling edge), range 128.6 ps at ff_cold.
   * - L5
     - The eye and PRBS rows were taken at one relative phase of the two transmitters.
     - medium
     - The model sweeps the far end's phase over one UI at the trained codes, and the lane runs at
       the phase with the smallest eye.
     - ``lane`` bench, which prints ``far_phase_ps`` and ``model_far_phase_ps``.
   * - L6
     - A 2 ps step ceiling might read the eye high.
     - low
     - Compared at ss_hot on the same trained codes and far phase: 131.97 mV at 1 ps, 133.41 mV at
       1.5 ps (1.1% high) and 134.15 mV at 2 ps (1.65% high), with the same errors and power. At tt
       2 ps read 2.36% high, so the lane and the signature now run at 1.5 ps (W2). An earlier
       lane, before the slicers' kickback was neutralised, read 8.2% low at 2 ps and ran at 1 ps.
     - ``lane`` at ss_hot at the three ceilings, three ``signoff sim`` runs of 2026-12-20
       (schematics, transistors).


Review of the trained lane
--------------------------

A fourth reading took the trained lane: its netlists, benches, model and logic, and the waves of a
whole run. Each finding below was mended at its cause. Figures are from ``signoff sim`` runs of
2026-12-21 and the whole run of 0222116 on transistors, unless the row names the model or the
logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The signature bench ran the transistors at the reset codes with a deskew code that the
       logic had found with its balance railed, on a model whose figures fell back to tt. The open
       line read 25 bits wrong at ss_cold (code 28), the shorted line 3 at ss_hot and 28 at
       ff_cold (code 52).
     - high
     - A balance or offset search that ends at its rail writes back the code held before it. The
       signature takes the middle passing lag and the centre of the passing coarse codes, then a
       fine sweep of 17 codes around it on a die with a faulty lane. The bench runs the
       transistors at the zq, bal, ofs and dsk codes that the logic held there, with lane 0 at
       this corner's launch delay and without seeded offsets.
     - Logic case ``open_railed``, which fails on the old logic (bal 31, code 52).
       ``tests/test_lane_script.py``: the decks carry the held codes and lane 0's launch.
       ``signature`` in the whole run of 0222116: no bit wrong at any corner, open or shorted.
   * - V2
     - Residual echo was read as pad minus replica, before the preamp, and the doubled wire loads
       never reached those nets, so the doubled-wire row equalled the single one to the digit.
     - high
     - The peak of ``rx_p - rx_n`` with the far end quiet, over the preamp's far-end gain taken in
       the same deck, over the local pad swing. ``rx_wire_scale`` reaches the pad and replica
       wires to the preamp.
     - ``tests/test_train_measure.py`` (known gains, our own pad wave reads above 100%, swapped
       inputs fail), ``tests/test_netlists.py``. ``train`` at tt: 7.45% (6.85% doubled), where the
       old measure read 8.70%.
   * - V3
     - Nothing characterised our own edge while the far end holds a level, so the cold corners'
       model eyes read 20.9% (ss_cold) and 21.8% (ff_cold) high.
     - high
     - Our echo is also taken with the far end held at 0 and at 1, fitted as its change from the
       quiet echo and chosen by the far bit on our pad. The preamp bench prints its
       level-to-level gain and the spread over the four input states.
     - ``held`` tests in ``tests/test_model_lane.py``, ``test_model_fit.py`` and
       ``test_model_eye.py``. Whole run of 0222116: 16.9% at ss_cold, 9.6% at ff_cold, 2.4% at
       tt and 10.4% at ff_hot, but 23.0% at ss_hot, where the model reads low
       (``duplex:spec:model_agreement`` in ``signoff/pending``).
   * - V4
     - Our launch was the typed-in tt figure at every corner, while the lane's edge comes 47.1 ps
       after the far launch at ss_cold and 50.5 ps at ss_hot against 38.3 ps.
     - medium
     - A launch deck runs the 4:1 stage with the driver and replica as its load at the corner, and
       every delay that the lane, signature and train benches use comes from the corner's
       characterisation.
     - ``tests/test_lane_script.py`` (corner delays at two corners differ as their inputs do).
       ``lane`` printed 47.17 ps at ss_cold, 50.52 at ss_hot and 38.26 at tt, within 0.04 ps of
       the lanes' own ``tx_data`` edges.
   * - V5
     - Lane 0 of the train bench carried seeded slicer offsets that the transistors don't have,
       so every lane run sat 2 to 10 mV off its own null.
     - low
     - Lane 0 takes the corner's own slicer figures with no added offset, in the train, lane and
       signature benches.
     - ``tests/test_train_bench.py`` (lane zero tests). Trained ofs 1/1 at four corners and 1/3 at
       ss_hot in the whole run of 0222116.
   * - V6
     - A die that failed sent ABORT frames without end, and a die restarted first trained against
       them (ofs 20 to 25 codes and bal 26 and 31 codes from the nulls).
     - high
     - Four ABORT frames, then quiet. Side A waits for 32 quiet words before its offsets, bounded
       by the time-out, and ``STATUS.far_quiet`` reports it. A linked die fails on ABORT.
     - Logic cases ``restart_a_first`` and ``restart_b_first`` (within one code of the nulls) and
       ``lane_skew``.
   * - V7
     - The signature step wrote dsk 32 twice, so ``skip_dsk`` lost the written codes.
     - medium
     - dsk is saved at the start of the signature and written back at its end.
     - Logic case ``written_deskew``: codes 14, 50 and 23 written, every lane links at its code.
   * - V8
     - The register map gave training code nothing to step or decide on.
     - medium
     - ``CTRL.halt_after`` and ``resume``, ``LANE_COUNT`` with ``CTRL.count_view``,
       ``TX_OVERRIDE`` and ``REPAIR.force`` with ``force_lane`` (map version 2).
     - Logic cases ``halt_resume``, ``lane_counts``, ``tx_override`` and ``forced_repair``.
   * - V9
     - The logic mapped to 90,096 cells with 12,660 flops, all with an asynchronous reset, and
       ``rx_half`` was a clock from a flop's output.
     - medium
     - No reset on datapath and memory flops, ``rx_half`` through a kit clock buffer, one PRBS
       register and one dwell counter shared by every lane, a four-entry receive FIFO.
     - ``make map`` (yosys on the ASAP7 slow library): 61,142 cells, 9,985 flops, 2,705 with
       reset after the repair, and 73,061 cells, 10,480 flops, 2,802 with reset after the corner
       review's repairs (``make map`` of 3e9888b). The 30,000-cell aim is missed (``logic-size``
       in ``signoff/pending``). The flow's clock constraints are not written yet.
   * - V10
     - ``unknown_cycles`` was never checked, die B's ending in ``trim_range`` and the state that
       timed out in ``no_answer`` were not asserted, and no case reached the map-mismatch or
       lane-skew causes.
     - low
     - Every case asserts no unknown output bit, the endings above are asserted, and cases were
       added.
     - Logic cases ``map_mismatch``, ``lane_skew``, ``skewed_reset_b_first`` and
       ``reset_dwells`` (the RTL's reset dwells and time-out).
   * - V11
     - The far end's receiver is an ideal bench receiver.
     - low
     - None for a bench. The README and the datasheet say so.
     - README, datasheet (Known limits).
   * - V12
     - The peak residual echo sits at our own edges, where the replica's edge leads or lags the
       pad's, and the balance can't reach it.
     - low
     - The train bench prints the settled part beside the peak.
     - ``train`` at tt: peak 7.45%, settled 1.44% (5.8 mV at the preamp input).
   * - W2
     - The step ceiling was compared at ss_hot only, and at tt 2 ps reads 2.36% above 1 ps
       (178.91 against 174.79 mV). On the trained codes and far phase of the whole run of
       0222116, 1.5 ps read 2.81% above 1 ps at tt (153.24 against 149.05 mV).
     - high
     - The lane and the signature run at 1.25 ps with the bench sources' PWL corners off the
       breakpoint list (``minbreak`` 2.5 ps) and every source ending at the stop time, within 2%
       of 1 ps at both corners and with fewer time points than 1.5 ps.
     - The whole run's tt and ss_hot lane decks at 1, 1.5 and 1.25 ps with ``minbreak``
       (transistors, 10.6 ns each, 2026-12-21): +2.81% and +0.61% at 1.5 ps, +2.00% and +0.26%
       at 1.25 ps (``doc/failures.rst``, Lane transient cost). A 0.5 ps run of the tt deck reads
       146.18 mV, so 1 ps itself reads 1.96% high and 1.25 ps 4.00%. Unit test
       ``test_every_lane_source_ends_at_the_stop``.
   * - W1
     - The repairs could keep the whole run near 360 CPU minutes, which a 2-core machine can't
       hold in CI's 120.
     - low
     - Judged covered: CI runs on the submitting machine, and the whole run is brought under 200
       CPU minutes for a machine with fewer than 8 cores.
     - Not met yet (``ci-cpu``). The README records each whole run's CPU minutes by bench.
   * - W3
     - The signature model could fall back to typed-in tt figures, so the logic chose the cold
       corner's deskew code on a tt reflection.
     - high
     - The signature model is built from the corner's own figures, and a missing figure stops the
       bench.
     - ``test_signature_model_without_a_corner_figure_fails``, for each of the corner's figures.
   * - W4
     - A 20-seed offset run can pass with a trim that reaches two sigma of the path.
     - medium
     - The offset bench prints each slicer's trim reach at its corner, and the project row
       ``offset_reach`` holds the smaller reach at five times the path's raw sigma.
     - ``offset`` bench at every corner in sign-off. In ``signoff sim`` runs at tt and ss_hot,
       slicer B reaches -282 and -110 mV behind the preamp, 12.7 and 5.9 times the path's sigma.
   * - W5
     - The 200 CPU minutes had no room for the logic's flow, its layout fault and the training
       code's cases.
     - medium
     - 160 CPU minutes for the rows and benches, and 40 for the flow, its fault and the firmware.
     - Not met yet (``ci-cpu``).
   * - Idle
     - The logic dropped ``tx_idle`` one word before a frame's last byte left the 16:8 stage, so
       17 of 51 frames lost 18 of their last 64 bits.
     - medium
     - Each lane's idle flag travels through the 16:8 stage with its bytes, and the driver stays on
       until two serial cycles after a byte leaves. The bench takes idle at the pad, 10 bits
       after the stage.
     - Logic case ``start_phases`` checks every frame's last symbol at all 16 start phases.


Review of the closed corners
----------------------------

A fifth reading took the lane after its corners were closed (netlists, logic, model, benches and a
clean-clone whole run), and a last reading took the plan for the remaining steps (P1 to P5).
Figures are from ``signoff sim`` runs of 2026-12-21 on transistors, unless the row names the model
or the logic bench. K6, K7 and P4 belong to the logic's flow, which is not built yet, and stand in
``signoff/pending`` under ``flow`` and ``fault-layout``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The offset search ended on odd codes and the balance search on even codes, and the worst
       offset residual (8.5 mV at ff_cold, seed 13, slicer A) was above the specification's
       8 mV.
     - high
     - Seed 13's thresholds at codes 21 to 25 step by 0.8 to 5 mV, so the trim's segmentation
       stays. The 8.5 mV was a wrong decision at the offset bench's 2 ps step ceiling, which now
       is 0.5 ps. Both searches end with a decision that moves the code up by 1 where the lean
       is still up, so every code can be kept. The take-back first tried left multiples of 4
       unreachable.
     - Logic case ``take_back``: nulls at +21.7, -21.7 and 8.6 codes end on 22, -21 and 9 (21,
       -21 and 8 on the logic before). ``test_every_code_can_be_kept``. Offset bench, worst
       residual 3.5, 2.5, 3.5, 4.5 and 4.5 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot.
   * - K2
     - At ofs +63 and -63 the slicers kept their last decision at ss_hot, because about 6 fF of
       trim plate recharged only through its switch behind the regeneration node's reset.
     - high
     - Each switched trim plate has its own clocked precharge device of half its switch's fins.
       The offset bench reads the reach without holding the slicer against the trim.
     - Project row ``slicer_memory`` (``benches/rx_slicer_memory.sp``, 20 mV either side of the
       deck's own threshold, both orders): 11 and 12 wrong at ss_hot and ss_cold before, 0 at
       every corner after. Reach at ss_hot 274 mV (11.9 sigma) against 110 mV with the hold.
   * - K3
     - At a far phase of 58.59 ps die A timed out in word alignment, its lanes deciding about
       1e-3 of bits wrong on a model eye of 121.6 mV at 1e-12.
     - high
     - The model's jitter terms took slope and curvature from the fit's 0.25 ps grid, whose
       scatter lifted a zero by about 100 mV at 3.5 ps of jitter. They now come from differences
       over 3 ps, and the pad states move through their edges. The word alignment keeps its slip
       while markers outnumber other words, and the dies send three start words.
     - ``tests/test_model_edges.py`` (no wrong decision over 10,000 bits where the eye exceeds
       50 mV, 5 wrong on the model before). Logic cases ``far_phase_tt`` and ``word_errors``.
       ``make train-phases`` at 16 phases links at every phase at all five corners
       (``doc/review_corner_runs.rst``).
   * - K4
     - The model's eye read 23.1% low at ss_hot.
     - medium
     - Fourth attempt: our echo under each held far bit carries an edge response shared by rising
       and falling edges with opposite signs, fitted from the existing held runs.
     - Lane bench at five corners (``doc/failures.rst``, Model). Where a corner still misses,
       ``duplex:spec:model_agreement`` stays in ``signoff/pending`` with its best figure.
   * - K5
     - The model's slicer trim came from a deck driven by 2.5 kOhm resistors and was half as
       strong as the transistors' behind the preamp.
     - medium
     - The characterisation runs each slicer pair behind a preamp at rest on the lane's clock
       buffer at ofs 0, 32 and 63, every probe after a period at rest.
     - Project row ``trim_model`` on the trim bench ``offset_trim`` (at most 10% at tt and ss_hot): 56.1% and
       71.7% on the resistor deck, 5.9% and 3.6% now. ``tests/test_trim.py``.
   * - K8
     - The slow-corner eye was read at the model's worst far phase, not the transistors'.
     - medium
     - ``make lane-phases`` runs the transistor lane on its trained codes at 8 far phases over
       one UI and prints each eye beside the model's.
     - Run at ss_hot and ss_cold, outside CI (``doc/review_corner_runs.rst``). Worst transistor
       eye 130.1 and 138.5 mV, no bit wrong, but the model's worst phase lies 3 steps from the
       transistors' at both corners (``review-k8`` in ``signoff/pending``).
   * - K9
     - The lane, signature and train benches shared one characterisation cache.
     - high
     - Each bench characterises in its own run folder. The signature bench leaves out the
       echo with the far end held, and the far clock sweep the launch deck. No deck was
       shortened, because each shorter deck tried moved a fitted figure.
     - ``tests/test_bench_folder.py`` (a bench's run writes nothing outside its folder; fails on
       the shared cache). The whole ``.ci/run`` of 48536d4 read every figure as before, at 577.4
       CPU minutes against 401.3 for 2bdc9f3 on the same host; the own characterisations add about
       75 to 78, and the rest of the rise (the offset bench's 0.5 ps ceiling above all) is not won
       back (``ci-cpu``, README).
   * - P1
     - A 2-core machine can't finish the whole run in 120 minutes.
     - high
     - None that keeps the locked rows and corners.
     - ``ci-cpu`` in ``signoff/pending``, with the whole run's CPU minutes and host.
   * - P2
     - The offset repair as first planned (repeat the last step) reached even codes only, and its
       test passed on the logic before.
     - high
     - The end decision is tested on exact end codes on both sides of the null.
     - Logic case ``take_back`` fails on the logic before (21 and 8 against 22 and 9).
   * - P3
     - Two changes would edit the model's echo selection, and the phase sweep could be judged on
       a model that then changed.
     - medium
     - One rule (states blended through their edges) serves the continuity and the two edges, and
       the 16-phase sweep and the lane phase sweep ran on the merged model.
     - ``make train-phases`` and ``make lane-phases`` runs of the merged model.
   * - P5
     - The firmware case at the failing far phase could not fail on the typed-in model.
     - low
     - Characterised tt figures are kept in ``tests/cases/lane_params_tt.json``, written by
       ``benches/lane_params.py``.
     - Logic case ``far_phase_tt``: 34 of 36 checks on the model before, 41 of 41 now. The C
       training code's case waits for the training code.
