Design review
=============

The lane plan was read against the specification twice before design work, by readers who had
no part in writing it. Both readings worked by hand calculation and simulated nothing. The table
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
     - ``ser_4to1`` bench at tt: no bit error at any of 20 phases over 250 ps in 12.5 ps steps.
       The full sweep at ss_cold and ff_hot is not run yet (``review-r1-corners``); five-phase
       scratch copies of the deck at those corners showed no error.
   * - R2
     - At ff the replica's plain 200 Ohm split load falls with the resistor spread while the line
       stays 50 Ohm, and the trace's DC resistance raises our own pad swing, so the null lies
       outside a +/-20% trim. The replica time constant also follows the resistor spread.
     - high
     - The replica load is built from half-width driver slices on the same ``zq`` code, half up
       and half down, and ``bal`` is 6 bits signed with +/-35% range in steps of 1.5% or less.
     - ``hybrid`` bench at tt: replica 0.12 ps early against the driver, null at ``bal`` +2 with
       34 codes to the low end and 29 to the high end. The train bench's balance sweep at every
       corner is not built yet (``duplex:spec:calibration``).
   * - R3
     - Before deskew the slicer can sample on our own edge, where the replica delay error has a
       fixed sign, so a sign-sign balance loop runs to the end of its range on a good lane.
     - high
     - Balance updates are counted only on bits equal to both neighbours.
     - Not built yet (``review-r3``): logic case with replica lag and phase sweep, train bench with
       the far-end clock phase stepped.
   * - R4
     - With the far end shorted to a rail the hybrid output is pinned beyond any trim, so the
       slicers read constant bits and the lane is marked normal.
     - high
     - The shorted-line signature uses a short to a stiff mid-rail node (a quiet far end rests at
       mid-rail), and a slicer stuck at one value or an offset trim at its end marks a rail short.
     - ``signature`` bench at tt: with the far end open the slicers read our data, and with it
       shorted to mid-rail its complement, with no bit wrong in 144 each. Logic cases shorted to VSS
       and VDD are not built yet (``review-r4-logic``).
   * - R5
     - The signature runs before deskew and word alignment, so one fixed lag and phase gives a
       correlation near zero on an open lane.
     - medium
     - Correlate on run bits at every lag from 0 to 31 and keep the largest magnitude.
     - Not built yet (``review-r5``).
   * - R6
     - Both dies reach the balance step together and swamp each other's residual.
     - medium
     - Each step states the far end's state, and the echo-null steps are taken in turns chosen by
       a strap register.
     - Not built yet (``review-r6``).
   * - R7
     - The preamp pair's offset is multiplied by its gain near 3, so a +/-60 mV trim covers only
       two sigma of the path.
     - medium
     - Budget the whole path, trim +/-126 mV in 2 mV steps (7 bits).
     - Not built yet (``duplex:spec:slicer_offset``): offset bench printing preamp, slicer and path
       sigma.
   * - R8
     - The preamp's gain moves with the common mode set by our own bit and the far end's, which a
       linear model can't follow.
     - medium
     - Gain held within 5% over the four input states, and far-end pulse responses taken at each
       of our own bit states.
     - ``rx_preamp`` bench, four input states: 6.7% spread at tt, 3.7% at ss_cold and 24% at
       ff_hot, so the 5% budget is missed (``doc/failures.rst``). ``lane.model_error_pct`` is not
       built yet.
   * - R9
     - The CPU budget left out the signature transients and the fault reruns.
     - low
     - Count every bench and fault, aim faults at short benches.
     - ``lane`` and ``signature`` print their CPU seconds and bits simulated, recorded in the
       README. The whole-run record per fault is not made yet (``review-r9``).
   * - R10
     - A deskew window cut by the end of the range is centred wrongly.
     - low
     - Superseded by S5, which makes a whole window fit inside the range.
     - Not built yet (``review-r10``).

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
     - Not built yet (``review-s1``).
   * - S2
     - A shifted PRBS7 is still PRBS7, so the checker can't find the word boundary and words
       arrive split across two sent words.
     - high
     - After deskew both ends send a 16-bit marker and a start word; each lane slips until the
       marker matches and all lanes align to the start word. All 16 start phases are tested.
     - Not built yet (``review-s2``).
   * - S3
     - Two dies can repair different lanes when a fault is seen by one side only.
     - high
     - The fault maps are exchanged before step 6 and both ends apply their union; more than one
       faulty lane fails calibration. A case with a one-sided fault is tested.
     - Not built yet (``review-s3``).
   * - S4
     - Nothing hands the calibration turn from one die to the other, so skewed resets let one die
       send PRBS7 while the other still calibrates.
     - high
     - A turn handshake between the dies gates steps 2 to 4 and the entry to step 5, tested with
       the two resets skewed.
     - Not built yet (``review-s4``).
   * - S5
     - Joining a window cut by the range ends needs the UI in codes, which nothing measures.
     - medium
     - The deskew range is made two UI (125 ps) or more at the fastest corner with the step still
       5 ps or less at the slowest, and training uses only windows with both edges inside.
     - ``deskew`` bench at every corner: 138 ps at ff_cold and 164 ps at ff_hot, largest step
       4.81 ps at ss_hot. The training rule is not built yet (``review-s5-logic``).
   * - S6
     - Streams 2 and 3 retimed on ck1 get 12.5 ps of setup after a 50 ps settle at ss.
     - high
     - All four streams are retimed on ck3, then streams 2 and 3 again on ck1, so every flop has
       about 60 ps or more; the four streams leave together.
     - ``ser_4to1`` bench at tt: 112 ps of setup and 72 ps of hold at the worst flop. The same
       figures at ss_cold and ff_hot come from five-phase scratch decks only
       (``review-s6-corners``).
