Design review
=============

The plan went through reviews before any circuit was drawn, and a second set of cases
was raised against it later. Each finding is listed with its failing case, how serious
it is, what the design does about it and which test or run covers it. Where that run
belongs to a later milestone it is named as such and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff the ring runs 1.42 times faster while only the bank capacitors shrink, so a
       bank of 3.3 to 11.5 GHz at tt cannot reach 5.0 GHz in its slowest band.
     - serious
     - The bank spans 2.9 to 11.5 GHz at tt and each end is sized with its own corner
       factors. The varactors are sized at the slow end.
     - ``ring`` bench at ff (rows ``range_low``, ``range_high``, ``band_overlap``), run in
       CI at every corner.
   * - R2
     - The last cell's output trails its ring edge by a delay that spreads by more than a
       ring period over corners and N, so a retimer on it slips a ring cycle.
     - serious
     - fb is cell 1's modout, launched by one CML latch after a ring edge at every N and
       sampled by ``retime_ff`` on a later ring edge.
     - ``divider`` bench prints the retimer setup and hold margins over N = 16, 20 and 24
       at every corner (project rows ``retimer_setup``, ``retimer_hold`` and
       ``divider_ratio``).
   * - R3
     - A pump table that rises with N pushes the gain the wrong way and the RC spread
       raises the peaking.
     - serious
     - icp is chosen in proportion to the node capacitance of the band, the bias keeps
       Icp R1 flat over temperature, and the filter is R1 4 k, C1 40 pF, C2 0.8 pF.
     - ``model`` bench at every corner (rows ``bandwidth``, ``peaking``,
       ``bandwidth_low``, ``bandwidth_high``), and the pytest cases of the linear loop
       against hand-computed second- and third-order answers.
   * - R4
     - At ss and 125 C with a 50 uA code, leakage and mismatch give 21 to 29 ps of
       static phase error.
     - serious
     - Budget at the lowest code (50 uA, code 4) at 125 C, with the whole vctrl net
       leaking under 50 nA.
     - ``pump`` command bench over 30 fixed seeds at the two worst codes and park levels
       (row ``static_phase_error_mismatch``), and the ``vctrl_leak`` bench with the ring
       running (row ``vctrl_leak``), at every corner.
   * - R5
     - The search can end one band off and a count-only lock flag still rises while
       vctrl sits at the window edge.
     - serious
     - Bracket test at both window ends on the chosen band, lock flag needs phase_ok
       for 64 cycles.
     - ``logic`` bench cases ``r5_bands_6000_6251`` and ``r5_ring_held_off``.
   * - R6
     - A verify around the middle of the window refuses an end band that can reach the
       target at the window end.
     - serious
     - The bracket test counts at the park levels.
     - ``logic`` bench cases ``r6_end_band_7600`` and ``r6_end_band_7400``.
   * - R7
     - With the reference stopped, dn stays on until the controller reacts and the pump
       dumps vctrl.
     - serious
     - The PFD raises ref_missing on a second fb edge while dn is set, and the pump
       opens both switches on it at once.
     - ``ref_stop`` bench of PFD, pump and filter with the reference stopped (project
       row ``ref_stop_vctrl``), and the ``logic`` bench cases ``r7_search_n16``,
       ``r7_search_n24``, ``r7_locked_n16`` and ``r7_locked_n24``.
   * - R8
     - A lock run that stops at 300 ns reads figures before the loop has settled.
     - moderate
     - The lock run lasts until the phase error stays within 2 ps of its final value,
       then reads its figures in a 64-cycle hold window.
     - ``lock`` bench, and the pytest cases of ``vilka.measure.hold_window`` with a
       decaying record that must read as not settled.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - phase_ok sampled only on up cannot see fb that leads, so the lock flag stays high
       while the loop slips.
     - serious
     - The PFD samples up after each reference edge and dn after each fb edge, and
       phase_ok is high only when both samples are low.
     - ``pfd`` bench with fb leading and lagging (project rows ``phase_ok_lead``,
       ``phase_ok_lag`` and their bad cases), and the ``logic`` bench case
       ``r5_ring_held_off``.
   * - S2
     - During the band search a divided clock near half the reference aliases with a
       reference toggle flag, so loss of reference is set while the reference runs.
     - serious
     - The detector must count returned toggles of a flag that changes every 8
       reference cycles and time out after 64 divided cycles.
     - ``logic`` bench case ``lor_fast_fb``, and the ``model`` bench's cold starts at
       all nine N.
   * - S3
     - The park voltages come from a high-impedance ladder and cannot charge C1 within
       the bracket test's settling time.
     - serious
     - A park buffer that drives vctrl1 to the selected level, simulated into the real
       filter.
     - ``park`` bench row ``park_settle`` at every corner.
   * - S4
     - One calibrated band cannot follow the allowed supply and temperature drift, and
       nothing recalibrates.
     - serious
     - State the drift one band must track, choose the best-centred band and
       recalibrate on lasting loss of lock.
     - ``logic`` bench case ``drift_recalibration``.
   * - S5
     - ref_missing had no defined clear, so a short reference dropout could leave the
       pump open for good.
     - serious
     - The next reference edge clears ref_missing, as rst does.
     - ``pfd`` bench with a three-edge dropout (project row ``ref_missing_clear``).

Review of the first cut
-----------------------

The first cut (the whole loop on transistors, locking at tt, ss and ff) was read as a
design review: the leaf netlists, the levels above them, the benches and the lock bench,
with short runs at one corner where a case needed one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - At ss with the resistors 10% low the tailless CML latches swing from a low level of
       about 0.30 V, the single-ended level shifts that clock cell 2 stop, and the whole
       divider gives no fb edge.
     - serious
     - Every CML latch has its own tail, fed from a reference in cell 1 (a resistor into a
       diode), so the swing is the load over the reference resistor times a headroom and
       does not follow the resistor spread. The level shift is a differential pair.
     - ``divider`` bench: cell 1 at exactly 9 GHz and up to its measured limit, the whole
       chain at 9 GHz for N = 16 to 24 with cell 2's count checked (rows
       ``first_cell_fmax``, ``first_cell_ring_top``, ``divider_ratio``), and project row
       ``divider_ratio_r_spread`` at ss and ff with R at 0.8x and 1.2x.
   * - R10
     - The inversion-mode varactor tunes 13 times faster at the bottom of the control
       window than at the top, so the bandwidth spreads about 12:1 over the window and
       peaks by up to 5 dB at ff.
     - serious
     - The varactor gate is coupled to the stage output through a capacitor and biased
       by a divider, which puts its steepest tuning inside the locking window (0.18 to
       0.36 V). The bias adds a CTAT leg outside the beta multiplier's loop.
     - ``ring`` bench row ``ring_slope_spread`` (1.6:1 or less), ``bias`` bench row
       ``icp_r1_drift``, and the ``model`` bench's bandwidth and peaking over N at every
       corner.
   * - R11
     - The lock bench set icp from the tuning slope it measured, which the controller
       cannot do, so the locked loops at ss and ff were not the design's loop.
     - serious
     - The lock bench takes band and pump code from the controller RTL run on the
       corner's fitted model, and the controller holds them in the transistor deck.
     - ``lock`` bench at every corner (prints ``icp_code``, ``kvco_ghz_per_v``,
       ``vctrl_locked_v``), row ``model_agreement``.
   * - R12
     - The pump bench measured the static error at one vctrl and one code, with two
       warm-up cycles, and did not account for the lock run's 26.2 ps at ss.
     - serious
     - The pump bench sweeps the three park levels and every code from 4 to 15 with 20
       warm-up cycles, then runs 30 seeds at the two worst settings. The whole vctrl net's
       leakage is measured with the ring running.
     - ``pump`` bench (row ``static_phase_error_mismatch``), ``vctrl_leak`` bench (row
       ``vctrl_leak``), ``lock`` bench at ss.
   * - R13
     - The PFD reset pulse sat at 30.3 and 59.0 ps against the 30 to 60 ps window, set by
       1-fin slvt devices.
     - moderate
     - Not mended. A reset path centred in the window cut the pump's charge at ss, where
       the up branch needs a pulse near 60 ps, and longer delay stages and a resistor
       delay stopped the ff pump run on the time step. The first-cut path stays until the
       up branch turns on faster.
     - ``pump`` bench rows ``reset_pulse_min`` and ``reset_pulse_max`` over 30 seeds at
       every corner (open, listed in ``signoff/pending``).
   * - R14
     - ref_missing rises on an ordinary cycle slip while fb runs fast and cuts the down
       current for that cycle.
     - moderate
     - Kept as designed. The loop model does the same, and the loss-of-reference
       detector counts reference toggles, not ref_missing pulses.
     - ``logic`` bench case of a release with a frequency error large enough to slip
       cycles.
   * - R15
     - The lock run took 25 minutes a corner and CI 40 minutes on 8 cores.
     - moderate
     - The lock deck grew to 428 transistors with the tail currents, the level shifts and
       the park buffer, so one run would take 47 to 54 minutes of one core. The lock bench
       now times ten cycles of the whole deck and takes the two-run route of the
       specification: a settling run with the ring and divider as fitted stand-ins and the
       controller in ``d_cosim``, then ten reference cycles of the whole deck from the
       settled vctrl.
     - ``lock`` bench (prints ``route_runs``, ``one_run_estimate_min`` and ``cpu_s``), CI
       time and bench times in the design notes.
   * - R16
     - The leaf schematics are grids of devices joined by net labels.
     - moderate
     - Every leaf cell was redrawn by hand with wires, supplies at the top and bottom,
       PMOS above NMOS and signal left to right, with the sizing reasons beside the
       devices. The placement script was removed.
     - Each redrawn netlist compared once with its netlist from before the redraw, device
       by device and net by net (design notes, leaf schematics), and one bench a cell at tt.

Review of the locking window
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The range was judged at the control window's ends, where the loop cannot lock, so
       a part with 7.5 GHz at 0.55 V sets cal_fail at N = 23 and 24 at ss.
     - serious
     - Project rows for the range at the park levels: 7.56 GHz or more at vpark_hi and
       4.96 GHz or less at vpark_lo.
     - ``ring`` bench rows ``range_park_high`` and ``range_park_low`` at every corner.
   * - R18
     - A band table that follows the node capacitance leaves a band's gain at about 0.7x
       at ss and 1.6x at ff.
     - serious
     - The table's entry is divided by the bracket test's count difference, which
       measures the band's tuning over the locking window at that corner.
     - ``model`` bench, bandwidth and peaking for every N at each corner.
   * - R19
     - A lock point one count from vpark_lo left about 4 mV of drift room.
     - serious
     - vpark_lo near 0.18 V, a straddle of three counts each side (one at the end
       bands), and a restart after a lasting loss of lock.
     - ``logic`` bench drift case.
   * - R20
     - The cold-start budget missed the neighbour retry and the park settling through
       the 35 k ladder.
     - serious
     - A park buffer (a two-stage amplifier on vctrl1, off when no level is selected)
       settles the filter within the 36-cycle wait, and the pump is released from the park
       level whose count lay nearer the target.
     - ``park`` bench row ``park_settle`` at every corner, and ``cold_start`` from the
       ``model`` bench.
   * - R21
     - A locking-window overlap row over all bands fails on bands that no N uses.
     - moderate
     - The row is judged over the bands whose span in the window meets 5.0 to 7.5 GHz.
     - ``ring`` bench row ``window_overlap_pct``.

Review of the verification
--------------------------

The lock bench, the model and the verification around them were read against the
specification's two-run route and the verification-time budget, with short runs at one
corner where a case needed one (R22 to R25 and R33), and the plan's answers were then
checked by arithmetic (R37).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The ten whole-deck cycles started 2.70 mV from lock at tt (7.13 ps a cycle of
       free-running ramp) together with the 60 ps step. Their phase error ran 60.5, 50.8,
       39.0 and 26.8 ps, where the open-loop ramp alone gives 60.5, 53.4, 46.2 and
       39.1 ps, so the sign check passed with no loop. vctrl at release was one sample of
       about 5 mV of ring ripple.
     - serious
     - Every filter node is preset from the settling run's hold window, averaged over
       whole ring cycles. Short whole-deck pieces trim the free-running error to 0.5 mV
       or less by a secant on the measured fb period, the release carries a known
       offset of about 20 ps from the settling run's mean phase error, and the
       correction is judged against the open-loop ramp measured on the same deck.
     - ``lock`` bench at every corner (rows ``lock``, ``model_agreement``); pytest
       ``tests/test_lock.py`` (a record that follows the open-loop ramp fails, one
       that corrects passes, a garbled one fails); ``make lock-full`` at tt, ss and ff,
       recorded in the design notes.
   * - R23
     - The linear loop with a half-period delay read the bandwidth about 10% high (tt,
       N = 16: 10.91 MHz against 9.90 MHz on the sampled loop from the same parameters),
       because R1 C2 and R3 C3 are near one reference period. The phase margin was never
       printed.
     - moderate
     - Bandwidth, peaking and phase margin come from the exact sampled loop (the charge
       of each cycle as an impulse at the reference edge, the filter advanced over one
       period). The pump table's target and the jitter estimate's transfers use the
       same loop.
     - pytest ``tests/test_loop.py`` (the sampled loop against the edge model on a
       fitted set, and against the continuous loop where C2 and C3 vanish); ``model``
       bench at every corner prints ``phase_margin_deg``.
   * - R24
     - The model, lock and logic benches read one fit from a cache that outlived a
       sign-off run, so a second run in the same checkout reported figures from no
       simulation of its own, and the cache key left out the leakage deck.
     - serious
     - The cache is gone and each bench fits for itself. The fit was made cheaper, and
       its decks are plain ngspice decks under ``benches/``.
     - pytest ``tests/test_fit.py``; every sign-off run; the fit's CPU in the design
       notes, "Cost of the fit".
   * - R25
     - Kvco at the lock point came from a coarse vctrl grid (ss, N = 20: 6.60 GHz/V
       against 6.41 GHz/V from three close points), and the bandwidth was judged at one
       start phase while the chosen code moves with the start phase.
     - moderate
     - More vctrl points inside the locking window, and bandwidth and peaking judged at
       the band and code of every cold start.
     - ``model`` bench at every corner (rows ``bandwidth``, ``peaking``,
       ``bandwidth_low``, ``bandwidth_high``).
   * - R33
     - CI took 287 CPU minutes, about 145 minutes on 2 cores against its 120, because the
       faults reran the model and divider benches at every corner and the whole deck
       spent 180 ns in warm-up. ``pip install`` is refused by an externally managed
       system Python, so ``.ci/run`` failed on a fresh machine.
     - moderate
     - Faults aimed at short benches or at rows of one corner, the controller's codes in
       place at 28.8 ns instead of 154.6 ns, the lock bench's trim inside one run, shorter
       deck benches and pump seeds, and the Python requirements in a virtual environment.
       The sign-off run of c5f2a27 took 195.5 CPU minutes (34.4 minutes on 8 cores),
       within the 200-minute budget.
     - The CPU table in the design notes, "Verification time", from that run, which was
       ``.ci/run`` on a clean clone with an empty HOME and the system ``python3`` first
       on the PATH.
   * - R37
     - The measured benches alone came to 174 to 183 CPU minutes over three corners,
       about 195 with the logic and the flow, before the faults and the new trim pieces.
     - moderate
     - The whole deck's warm-up is 56 ns (the codes land at 28.8 ns), its trim runs inside
       the run that releases, the pump's 30 seeds run at its single worst setting, the deck
       benches were shortened, and the mixed-deck calibration stays outside CI. The lock
       bench takes 48.5 of the 195.5 minutes.
     - The CPU table in the design notes, "Verification time", from the final CI run.
