Crossed corners
===============

The five locked corners move the passive spread with the devices: slow devices take low supply
and slow resistors and capacitors, fast devices take high supply and fast passives. The
specification's ranges (0.665 to 0.735 V, -20 to 105 C, resistors and capacitors within 15%) also
allow corners where they cross. We ran the shortest unit bench of every analog block once at four
such crossings, outside sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - ``res_scale``, ``cap_scale``
     - Nearest locked corner
   * - ``xs_cold_fastrc``
     - ss
     - 0.665
     - -20
     - 0.85
     - ss_cold
   * - ``xf_hot_lowv_slowrc``
     - ff
     - 0.665
     - 105
     - 1.15
     - ff_hot
   * - ``xs_highv_fastrc_cold``
     - ss
     - 0.735
     - -20
     - 0.85
     - ss_cold
   * - ``xs_highv_fastrc_hot``
     - ss
     - 0.735
     - 105
     - 0.85
     - ss_hot

``rx_wire_scale`` is 1 at every crossing. The corners live in ``benches/crossed.toml``, which
includes ``signoff/duplex.toml`` and adds them, so ``signoff run`` never sees them and the locked
limits are untouched. ``signoff validate`` accepts the file, and ``signoff sim
benches/crossed.toml BENCH --corner NAME`` runs any unit deck there with the corner's own models,
supply, temperature and passive scales. ``make crossed`` runs every unit deck at the four
crossings, two at a time, and ``benches/crossed.py`` reads the printed figures against the block
budgets of the architecture and the limit rows that they feed.

Results
-------

The table was written by ``benches/crossed.py`` from ``signoff sim`` runs of
``benches/crossed.toml`` on 2026-12-21, with the decks of commit ecf5163 and the circuits of
d9812c4 (schematic transistors with estimated wire loads, no layout). A figure marked (miss) misses
its limit. The ss_cold and ff_hot columns were run for the serialisers and the divider only. For
the other blocks the nearest locked figures are the tt figures of the datasheet, which the notes
below quote. ``cpu_s`` is ngspice's own CPU time for the run, on a machine shared with other work.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - xs_cold_fastrc
     - xf_hot_lowv_slowrc
     - xs_highv_fastrc_cold
     - xs_highv_fastrc_hot
     - ss_cold
     - ff_hot
     - Limit
     - From
   * - ser_2to1
     - settle_ps
     - 32.15
     - 28.78
     - 28.38
     - 32.3
     - 36.16
     - 23.56
     - <= 50
     - budget
   * - ser_2to1
     - delay_ps
     - 28.04
     - 24.5
     - 24.58
     - 27.71
     - 31.07
     - 20.27
     -
     -
   * - ser_2to1
     - cpu_s
     - 50
     - 51
     - 61
     - 55
     - 50
     - 44
     -
     -
   * - ser_4to1_short
     - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - <= 0
     - row ser_4to1_errors
   * - ser_4to1_short
     - setup_min_ps
     - 111
     - 113
     - 112
     - 111
     - 109
     - 115
     - >= 60
     - budget
   * - ser_4to1_short
     - hold_min_ps
     - 73
     - 72
     - 72
     - 73
     - 75
     - 70
     - >= 60
     - budget
   * - ser_4to1_short
     - ui_error_min_ps
     - -0.9348
     - -0.5817
     - -0.7486
     - -0.6062
     - -0.7453
     - -0.517
     - >= -3
     - budget
   * - ser_4to1_short
     - ui_error_max_ps
     - 0.9362
     - 0.5737
     - 0.7472
     - 0.6044
     - 0.745
     - 0.5201
     - <= 3
     - budget
   * - ser_4to1_short
     - cpu_s
     - 156
     - 171
     - 149
     - 143
     - 135
     - 135
     -
     -
   * - tx_driver
     - zq_up_code
     - 27
     - 37
     - 26
     - 29
     - not run
     - not run
     - 4 to 59
     - budget
   * - tx_driver
     - zq_dn_code
     - 27
     - 37
     - 26
     - 28
     - not run
     - not run
     - 4 to 59
     - budget
   * - tx_driver
     - zq_up_ohm
     - 50.44
     - 49.79
     - 50.43
     - 50.39
     - not run
     - not run
     - 45 to 55
     - row impedance_up
   * - tx_driver
     - zq_dn_ohm
     - 50.15
     - 49.77
     - 50.25
     - 50.21
     - not run
     - not run
     - 45 to 55
     - row impedance_down
   * - tx_driver
     - zq_up_step_ohm
     - 1.2
     - 0.9931
     - 1.229
     - 1.196
     - not run
     - not run
     - <= 2
     - budget
   * - tx_driver
     - zq_dn_step_ohm
     - 1.193
     - 0.9936
     - 1.224
     - 1.167
     - not run
     - not run
     - <= 2
     - budget
   * - tx_driver
     - rise_20_80_ps
     - 6.336
     - 7.399
     - 6.121
     - 6.77
     - not run
     - not run
     -
     -
   * - tx_driver
     - fall_80_20_ps
     - 6.724
     - 7.923
     - 6.538
     - 7.602
     - not run
     - not run
     -
     -
   * - tx_driver
     - cpu_s
     - 62
     - 36
     - 75
     - 40
     - not run
     - not run
     -
     -
   * - hybrid
     - bal_code
     - 1
     - 4
     - 2
     - 3
     - not run
     - not run
     -
     -
   * - hybrid
     - bal_margin_low
     - 33
     - 36
     - 34
     - 35
     - not run
     - not run
     - >= 1
     - budget
   * - hybrid
     - bal_margin_high
     - 30
     - 27
     - 29
     - 28
     - not run
     - not run
     - >= 1
     - budget
   * - hybrid
     - echo_pct_null
     - 6.79
     - 7.619
     - 7.342
     - 6.445
     - not run
     - not run
     - <= 15
     - row residual_echo
   * - hybrid
     - delay_mismatch_ps
     - -0.1757
     - -0.2915
     - -0.2005
     - 0.008856
     - not run
     - not run
     - -1 to 1
     - budget
   * - hybrid
     - replica_power_mw
     - 1.829
     - 2.06
     - 2.27
     - 2.321
     - not run
     - not run
     -
     -
   * - hybrid
     - cpu_s
     - 597
     - 589
     - 585
     - 554
     - not run
     - not run
     -
     -
   * - rx_preamp
     - gain_min
     - 0.6684 (miss)
     - 0.6936 (miss)
     - 0.7097 (miss)
     - 0.6093 (miss)
     - not run
     - not run
     - >= 1.5
     - budget
   * - rx_preamp
     - gain_spread_pct
     - 5.721 (miss)
     - 21.08 (miss)
     - 4.75
     - 8.778 (miss)
     - not run
     - not run
     - <= 5
     - budget
   * - rx_preamp
     - bandwidth_ghz
     - 36.35
     - 22.18
     - 36.85
     - 37.43
     - not run
     - not run
     - >= 10
     - budget
   * - rx_preamp
     - failed_analyses
     - 0
     - 0
     - 0
     - 0
     - not run
     - not run
     - <= 0
     - bench
   * - rx_preamp
     - cpu_s
     - 3
     - 2
     - 2
     - 3
     - not run
     - not run
     -
     -
   * - rx_slicer
     - ckq_rise_ps
     - 24.14
     - 22.31
     - 22.13
     - 25.58
     - not run
     - not run
     - <= 40
     - budget
   * - rx_slicer
     - ckq_fall_ps
     - 19.81
     - 18.37
     - 18.34
     - 21.13
     - not run
     - not run
     - <= 40
     - budget
   * - rx_slicer
     - trim_range_mv
     - 100.7 (miss)
     - 107.2 (miss)
     - 91.19 (miss)
     - 100.7 (miss)
     - not run
     - not run
     - >= 126
     - budget
   * - rx_slicer
     - trim_step_mv
     - 1.6
     - 1.702
     - 1.448
     - 1.599
     - not run
     - not run
     - <= 2
     - budget
   * - rx_slicer
     - trim_carry_mv
     - 2.197
     - 1.953
     - 1.953
     - 1.953
     - not run
     - not run
     - >= 0
     - budget
   * - rx_slicer
     - cpu_s
     - 297
     - 296
     - 248
     - 248
     - not run
     - not run
     -
     -
   * - rx_demux
     - errors
     - 0
     - 0
     - 0
     - 0
     - not run
     - not run
     - <= 0
     - bench
   * - rx_demux
     - window_min_ps
     - 25
     - 25
     - 25
     - 25
     - not run
     - not run
     -
     -
   * - rx_demux
     - window_max_ps
     - 55
     - 55
     - 55
     - 55
     - not run
     - not run
     -
     -
   * - rx_demux
     - worst_latch_setup_ps
     - 43.92
     - 41.32
     - 40.99
     - 43.95
     - not run
     - not run
     - >= 10
     - budget
   * - rx_demux
     - worst_latch_hold_ps
     - 0.5736 (miss)
     - 0.8353 (miss)
     - 0.5608 (miss)
     - 0.5869 (miss)
     - not run
     - not run
     - >= 10
     - budget
   * - rx_demux
     - worst_flop_setup_ps
     - 110.9
     - 111.8
     - 112.4
     - 111.1
     - not run
     - not run
     - >= 10
     - budget
   * - rx_demux
     - worst_flop_hold_ps
     - 287.6
     - 282.9
     - 283
     - 287.3
     - not run
     - not run
     - >= 10
     - budget
   * - rx_demux
     - cpu_s
     - 324
     - 324
     - 408
     - 383
     - not run
     - not run
     -
     -
   * - clk_rx
     - duty_cycle_pct
     - 49.59
     - 51.01
     - 49.95
     - 49.58
     - not run
     - not run
     - 48 to 52
     - budget
   * - clk_rx
     - delay_ps
     - 27.5
     - 22.36
     - 23.14
     - 25.88
     - not run
     - not run
     -
     -
   * - clk_rx
     - pad_swing_mv
     - 256.9
     - 281.3
     - 283.9
     - 283.9
     - not run
     - not run
     -
     -
   * - clk_rx
     - clk_duty_code0_pct
     - 48.68
     - 50.33
     - 49.27
     - 48.44
     - not run
     - not run
     -
     -
   * - clk_rx
     - clk_duty_code63_pct
     - 48.75
     - 50.86
     - 49.53
     - 47.87
     - not run
     - not run
     -
     -
   * - clk_rx
     - cpu_s
     - 80
     - 87
     - 70
     - 68
     - not run
     - not run
     -
     -
   * - deskew_rest
     - range_ps
     - 179.7
     - run failed
     - 165.9
     - 201.4
     - not run
     - not run
     - >= 70
     - row deskew_range
   * - deskew_rest
     - max_step_ps
     - 3.289
     - run failed
     - 3.062
     - 3.729
     - not run
     - not run
     - <= 5
     - row deskew_step
   * - deskew_rest
     - min_step_ps
     - 1.919
     - run failed
     - 1.749
     - 2.164
     - not run
     - not run
     - >= 0
     - row deskew_monotonic
   * - deskew_rest
     - cpu_s
     - 350
     - run failed
     - 517
     - 482
     - not run
     - not run
     -
     -
   * - clk_div
     - phase_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - >= 1
     - budget
   * - clk_div
     - ck4g_high_ps
     - 124.8
     - 125.1
     - 125
     - 125
     - 125.3
     - 125.1
     -
     -
   * - clk_div
     - ck4g_low_ps
     - 125.2
     - 124.9
     - 125
     - 125
     - 124.7
     - 124.9
     -
     -
   * - clk_div
     - cpu_s
     - 93
     - 90
     - 104
     - 107
     - 91
     - 90
     -
     -
   * - clk_buf
     - skew_rise_ps
     - -0.7056
     - -0.7237
     - -0.7202
     - -1.173
     - not run
     - not run
     -
     -
   * - clk_buf
     - skew_fall_ps
     - 0.304
     - 0.345
     - 0.141
     - 0.419
     - not run
     - not run
     -
     -
   * - clk_buf
     - delay_ps
     - 17.55
     - 15.53
     - 15.42
     - 17.51
     - not run
     - not run
     -
     -
   * - clk_buf
     - cpu_s
     - 2
     - 1
     - 2
     - 2
     - not run
     - not run
     -
     -

What misses
-----------

No block stops working at a crossing. Every miss below is a block budget that the same block
also misses at tt, except where noted.

- The preamp's gain is 0.61 to 0.71 against the budget of 1.5 (0.75 to 0.80 at tt). Its spread
  over the four input states is 21.1% at ``xf_hot_lowv_slowrc``, 8.8% at ``xs_highv_fastrc_hot``
  and 5.7% at ``xs_cold_fastrc``, against 5% (6.7% at tt). The large spread is not special to the
  crossing. A copy of the same deck at ff_hot reads 23.8%, and one at ff, 105 C, 0.735 V with slow
  passives (a crossing outside this table) reads 39.7%. See ``doc/failures.rst``, Crossed
  corners.
- The slicer's trim range is 91.2 to 107.2 mV against +/-126 mV (95.3 mV at tt). The least is
  at ``xs_highv_fastrc_cold``.
- The demux's stage-1 hand-off hold is 0.56 to 0.84 ps against 10 ps (0.7 to 5.2 ps at tt). The
  demux still reads every bit over its whole 25 to 55 ps sweep of the slicer's clock to q.
- The ``deskew_rest`` run at ``xf_hot_lowv_slowrc`` failed. The operating point at code 51 did
  not converge (gmin and source stepping both failed), so that code printed no delay and the
  bench's steps are void. A scratch copy that starts codes 50 to 52 from zero, with the clock
  burst 1 ns later, read code 51 at 247.6 ps and codes 50 and 52 within 0.01 ps of the bench. With
  that code the sweep reads a range of 184.2 ps and rising steps of 1.90 to 3.46 ps, so the line
  itself meets its rows there.
  The deck now sets ngspice's own fallback, a transient from zero after source stepping fails,
  to 1 ps steps, and a ``signoff sim`` rerun of the mended deck at that corner passed: code 51
  at 247.63 ps, a range of 184.17 ps and rising steps of 1.90 to 3.46 ps (758 CPU s). The table
  above is from the run before the mend.

The replica draws 2.27 and 2.32 mW at the two high-supply crossings. Its budget of 1.8 mW is set
at tt, where it draws 2.14 mW.

The slicer after its trim plates' precharge
------------------------------------------

The slicer's switched trim plates each have their own precharge device since the table above was
run. Its unit bench and the memory deck (``rx_slicer_memory``) were run again at the four
crossings (``signoff sim benches/crossed.toml`` of commit 7e09b7e, 2026-12-21, schematics, the
faster ngspice build). The slicer resolves 5 mV in 40 ps at every crossing, and the memory deck
decides every step right at ofs +63 and -63 (0 wrong decisions, 18 to 24 CPU s a crossing).

.. list-table::
   :header-rows: 1

   * - Figure
     - ``xs_cold_fastrc``
     - ``xf_hot_lowv_slowrc``
     - ``xs_highv_fastrc_cold``
     - ``xs_highv_fastrc_hot``
   * - Clock to q, rise and fall (ps)
     - 23.9, 19.6
     - 22.0, 18.1
     - 21.9, 18.1
     - 25.3, 20.8
   * - Trim range in the unit deck (mV)
     - 107.3
     - 128.9
     - 99.5
     - 120.2
   * - Power (uW)
     - 47.5
     - 86.8
     - 63.0
     - 81.8
   * - Clock input (fF)
     - 4.50
     - 6.56
     - 5.17
     - 4.52
   * - Memory deck, wrong decisions
     - 0
     - 0
     - 0
     - 0

The unit deck drives the slicer from 2.5 kOhm sources, so its trim range stays below the trim
budget as at tt. Behind the preamp, as the lane drives it, the trim reaches about three times as
far (offset bench).

Cost
----

One ``make crossed`` costs about 139 CPU minutes, 44 runs of 1 to 597 CPU s, and takes about 70
minutes on two cores. Four decks take most of it: ``hybrid`` (554 to 597 s a run), ``deskew_rest``
(344 to 517 s), ``rx_demux`` (324 to 408 s) and ``rx_slicer`` (248 to 297 s).
