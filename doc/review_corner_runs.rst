Design review runs at the corners
=================================

These runs cover the design review's R1 and S6 (the serialiser hand-off and its retiming) at the
two extreme corners, and R3 (the balance loop on run bits) on the lane model with the far-end clock
stepped over one UI. They were made on 2026-12-21 at commit a5bd032. The serialiser and its unit
bench are the same as at d9812c4.

Serialiser phase sweep
----------------------

The ``ser_4to1`` unit bench (``signoff sim signoff/duplex.toml ser_4to1 --corner CORNER``) drives
four ``ser_2to1`` cells and the 4:1 stage on transistors (ASAP7 BSIM-CMG, schematic netlists with
estimated wire loads). It steps the 2 GHz clock and the words that follow it over 20 phases of
12.5 ps, one 250 ps period, against fixed 4 GHz phases, and compares 72 bits a phase. In the lane
the 2 GHz edges are aligned to ``ck0``, which is phase 0 of the sweep. Setup and hold of the
retiming flops are taken at phase 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - Phases without error
     - 19 of 20
     - 20 of 20
     - 19 of 20
     - 19 of 20
   * - Bit errors
     - 16, all at phase 13 (162.5 ps)
     - 0
     - 7, all at phase 13 (162.5 ps)
     - 5, all at phase 14 (175 ps)
   * - Setup and hold on ``ck3`` (all four streams), ps
     - 167 / 75
     - 174 / 70
     - 165 / 75
     - 175 / 70
   * - Setup and hold on ``ck1`` (streams 2 and 3), ps
     - 109 / 140
     - 115 / 135
     - 107 / 142
     - 115 / 134
   * - Worst flop setup and hold, ps
     - 109 / 75
     - 115 / 70
     - 107 / 75
     - 115 / 70
   * - UI width error, ps
     - -0.75 / +0.74
     - -0.52 / +0.52
     - -0.70 / +0.69
     - -0.48 / +0.49
   * - Latency, ps
     - 538.7
     - 522.9
     - 542.9
     - 520.6
   * - CPU s (ngspice)
     - about 1,300
     - 1,614
     - 377
     - 437

At tt the same bench gave no error at any phase and 112 ps of setup and 72 ps of hold at the
worst flop (design review, S6). ngspice prints no CPU figure in this deck's log, so the ss_cold
figure was read from the process table just before the run ended, and the ff_hot figure is the
CPU time of the ``signoff sim`` command and its children. The ss_hot and ff_cold columns come from
``signoff sim`` runs of commit 8e77ddf on 2026-12-21 (schematics, the faster ngspice build of a
design machine, 8-core host shared with other runs), whose CPU figure is ``/usr/bin/time``'s user
time for the whole command.

The ss_cold miss is not a runt in the select windows. The ``ck3`` flops retime every stream, and
moving the 2 GHz clock 162.5 ps later leaves them about 2 ps of setup, so some streams are caught
one period later than the others. A scratch copy of the deck put the error window at ss_cold
between 150 and 170 ps (Design failures, Design review corner runs). Any retiming flop
has such a window once a period, so a sweep over the whole period finds errors wherever a step
lands in it, and at tt and ff_hot no step did. At ss_hot the step at 162.5 ps and at ff_cold the
step at 175 ps landed in it, with 7 and 5 bits wrong, and the ``ck3`` setup at phase 0 (165 and
175 ps) puts the window's centre where it lies at ss_cold and ff_hot. The lane's own phase lies
70 ps or more from the window at every corner run.

Balance with the far clock stepped
----------------------------------

``make train-phases CORNER=tt`` runs ``benches/train_phases.py`` through ``signoff sim``. It
characterises the corner's blocks, as the train bench does but without the launch deck, builds the
model, and then trains the logic (Icarus, both dies, three data lanes and the spare) on that model
at 16 far-end phases, 1.95 to 60.55 ps in steps of 3.9 ps. Every lane of both dies takes the same
far phase, which die B sees as one UI less that phase. Lane 0 of die A has no skew or offset, as in
the train bench, and the other lanes take the case's seeded skews and offsets. For each phase the
script prints every lane's trained ``bal`` beside the model's null on run bits at that lane's own
far phase, with ``link_up`` and ``cal_failures``. A phase misses when any lane lies more than 2
codes from its null, a trim runs out of range or the link does not come up, and the script then
exits non-zero. It is not a row of the specification and ``signoff run`` leaves it out.

The sweep below ran at every corner on commit 7e09b7e (2026-12-21, the faster ngspice build, five
corners side by side on an 8-core host).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phases linked
     - Worst bal miss, codes
     - Trims out of range
     - CPU s, characterisation and logic
   * - tt
     - 16 of 16
     - 1
     - 0
     - 112.9, 321.9
   * - ss_hot
     - 16 of 16
     - 1
     - 0
     - 115.7, 316.7
   * - ss_cold
     - 16 of 16
     - 1
     - 0
     - 138.8, 320.4
   * - ff_cold
     - 16 of 16
     - 1
     - 0
     - 139.8, 325.6
   * - ff_hot
     - 16 of 16
     - 1
     - 0
     - 133.6, 325.1

The balance search now keeps the lowest code that leans down, so a trained ``bal`` lies at or one
code above its null.

Before the repairs, the 8-phase sweep at tt and ss_hot (commit a5bd032) missed at 58.59 ps, where
die A timed out in word alignment while die B linked up. Its lanes decided 3 to 5 of 3,200 bits
wrong in the first 400 word clocks of alignment on a model eye of 121.6 mV at 1e-12. The model's
jitter terms took their slope and curvature from the fit's 0.25 ps grid, whose scatter lifted a
zero by about 100 mV at 3.5 ps of jitter, and the alignment needed two clean markers in a row and
an exact start word (Design failures, Design review corner runs and Training logic). The logic
case ``far_phase_tt`` keeps that phase on characterised tt figures.

Transistor lane with the far clock stepped
------------------------------------------

``make lane-phases CORNER=ss_hot`` runs ``benches/lane_phases.py`` through ``signoff sim``. It
trains the logic on the corner's model as the lane bench does, and then runs the transistor lane
on the trained codes at 8 far-end phases one step of 7.8 ps apart over one UI, starting at the
model's worst phase, two transients at a time. For each phase it prints the transistor eye at the
slicer input, the model's eye at the same bits and instants and the model's statistical eye at
1e-12. It exits non-zero when the model's worst phase (least statistical eye) lies more than one
step from the transistors' worst. The runs below are of commit 7e09b7e (2026-12-21, the faster
ngspice build, 1553 CPU s at ss_hot and 1610 at ss_cold on an 8-core host). Every run read no
bit wrong at our receiver.

At ss_hot:

.. list-table::
   :header-rows: 1

   * - Lane far phase, ps
     - Model phase, ps
     - Transistor eye, mV
     - Model eye at the same bits, mV
     - Statistical eye at 1e-12, mV
   * - -8.50
     - 3.58
     - 139.9
     - 113.8
     - 87.3
   * - -0.69
     - 11.40
     - 143.0
     - 125.6
     - 94.9
   * - 7.13
     - 19.21
     - 134.8
     - 126.1
     - 97.9
   * - 14.94
     - 27.02
     - 130.1
     - 123.6
     - 96.9
   * - 22.75
     - 34.83
     - 137.2
     - 132.4
     - 102.0
   * - 30.56
     - 42.65
     - 149.5
     - 144.0
     - 103.6
   * - -24.12
     - 50.46
     - 137.2
     - 120.0
     - 98.9
   * - -16.31
     - 58.27
     - 134.1
     - 113.1
     - 89.9

At ss_cold:

.. list-table::
   :header-rows: 1

   * - Lane far phase, ps
     - Model phase, ps
     - Transistor eye, mV
     - Model eye at the same bits, mV
     - Statistical eye at 1e-12, mV
   * - -14.68
     - 0.73
     - 173.8
     - 129.7
     - 92.6
   * - -6.87
     - 8.55
     - 161.9
     - 162.0
     - 112.6
   * - 0.94
     - 16.36
     - 138.5
     - 152.5
     - 120.2
   * - 8.75
     - 24.17
     - 140.1
     - 155.9
     - 126.8
   * - 16.57
     - 31.98
     - 165.0
     - 173.8
     - 128.6
   * - 24.38
     - 39.80
     - 172.4
     - 156.5
     - 118.0
   * - -30.31
     - 47.61
     - 160.9
     - 125.5
     - 102.9
   * - -22.50
     - 55.42
     - 160.1
     - 126.1
     - 88.0

The transistors' worst eye is 130.1 mV at ss_hot (lane phase 14.94 ps) and 138.5 mV at ss_cold
(0.94 ps), both far above the specification's 45 mV. The model's worst phase lies 3 steps
(23.4 ps) from the transistors' worst at both corners, where design review K8 asks for one. The
model reads low where our edge and the far edge reach the slicer together, by up to 25.4% at
ss_cold, and that error moves its worst phase (Design failures, Model). The miss stands in
``signoff/pending`` as ``review-k8``.

Not run
-------

- The ``ser_4to1`` sweep at tt again.
- The train bench's transistor checks (``zq``, residual echo) at the stepped phases. The script
  trains on the model only.
