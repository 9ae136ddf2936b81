Design notes
============

These are the failures we met while building the first cut and while adding the
controller, the loop model and the corner repairs, each with its cause and the fix. They are kept short and grouped by block. Figures quoted here come from
transistor-level runs of the schematics unless a note says otherwise.

Loop and lock run
-----------------

Loop closed on behavioural blocks first
   The development deck (``benches/dev/behavioural.sp`` through
   ``python3 -m vilka.benches.lock --behavioural ...``) locked with XSPICE flops for the
   PFD, an ideal pump, a phase-integrator ring and an XSPICE divider: 0.3 ps static
   error, settled 298 ns after a 60 ps step. We then put in the transistor PFD, pump,
   bias and filter with the ring, divider, gate and buffer still behavioural. That loop
   locked too (1.4 ps static error, settled 195 ns after the step, 1.09 s of wall time
   per simulated ns). The last step put in the ring, divider, gate and buffer together.
   No row is judged on a run with a stand-in.

No operating point for the whole core
   Once the transistor PFD and pump were in, the DC operating point failed (gmin and
   source stepping), and later the transient operating point too. The PFD's dynamic
   nodes and the CML latches have no unique DC state. The lock run now starts from
   ``uic`` with the filter, vctrl and ring phases preset by ``.ic`` and everything else
   at zero. The PFD is held in reset through a 40 ns warm-up in which the bias starts,
   and the bench refuses to go on if the bias current still moves at its end.

Run time of the lock run
   The deck holds 361 transistors. A 20 ns piece of the main run (62 ns with the warm-up,
   ``python3 -m vilka.benches.lock --time-only 20`` at tt) took 1.97 s of wall time per
   simulated ns while five other simulations shared the machine. The whole tt run
   (``python3 -m vilka.benches.lock``, as ``make lock`` runs it: band search, secant
   steps on vctrl, two pre-runs and a 747 ns main run) took 25.6 minutes of wall time and 1534 s of CPU by ``/usr/bin/time``, with the
   main run at 1.77 s of wall time per ns. That is under 30 minutes, so the transistor
   run stays whole at every corner, and the bench has ``minutes = 60`` for the slow
   corner. In the whole ``.ci/run`` on eight cores the three corners ran side by side at
   1.80 to 1.87 CPU s per ns, and the run took 40 minutes in all.

Pump start from zero pulls vctrl down at ff
   In the reference-stop bench at ff, vctrl fell from its 0.35 V preset to 0.11 V before
   the reference stopped, with ref and fb in phase, so the step read there (4.9 mV) said
   nothing. The bench now prints no step when vctrl has left the control window before
   the stop, and the row stands open. The cause, likely the pump's servo and mirrors
   starting from zero at -40 C, is not traced yet.

Preset on a node the core does not have
   ``.ic v(xcore.vctrl)`` named a port of ``pll_core``, which ngspice knows by the
   top-level net name, and the run stopped with a syntax error. The bench now presets
   ``v(vctrl)`` and the filter's inner nodes by their hierarchical names.

Compressive tuning curve broke the vctrl preset
   A straight line through two points of the ring's curve put the preset about 10 mV
   off, outside the 5 mV the lock run allows, because the gain falls from 5 GHz/V at the
   bottom of the window to 0.4 GHz/V at the top. The bench now finds vctrl by secant
   steps in the chosen band and corrects it once more from the free-running frequency
   of the whole core with the PFD in reset.

Hold window read a locked loop as unlocked at ff
   The first version took the 64-cycle hold window right where the phase error first
   stayed within 2 ps of its final value. At ff the error still crept by about 1 ps
   through that window, so it spread 2.02 ps about its mean and the run read
   ``locked = 0`` although every fb period held 20 ring periods. The window is now the
   run's last 64 cycles, and the bench still refuses a run whose settle time falls
   inside them.

Title line of a deck read as an element
   The deck runner wrote the corner header ahead of a deck, so the deck's title became
   a netlist line and a title starting with V or R was parsed as a source or resistor.
   The runner now keeps the title as a comment and writes ``--param`` values after the
   deck, as signoff does, so that they win over the deck's defaults.

Pump code from the measured slope
   The first lock bench set icp from the Kvco it measured on the whole core, which the
   controller cannot do, so its loops at ss and ff were gain-normalised. The bench now
   fits the loop model to block runs at its corner (``vilka.fit``), takes band, icp code
   and locked vctrl from a cold start of the controller RTL on that model, and runs the
   controller in the deck through d_cosim with those codes preset. The model then runs
   from the same codes, vctrl and phase step, and ``model_error_pct`` is the largest
   difference of the two phase-error records as a share of the step.

Ring fit aborted on the time step
   With the reworked ring stage, ASAP7 stopped band 27 (and bands 30 and 31 with ``uic``)
   on "timestep too small" at 100 steps a ring cycle. The fit's ring runs now start from
   an operating point with the phases held by ``.ic``, and a band that stops short runs
   again at 200 steps a cycle. At tt one band needed that and the fit took 413 s of CPU,
   at ff fourteen bands and 450 s (``python3 -m vilka.fit``, transistors).

Pump fit stopped at ff
   The fit's pump deck stopped at ff on "timestep too small" in the bias (node ``ng``)
   at 19.5 ns, exactly where the code bits first switched with 20 ps edges. The code
   bits now switch with 200 ps edges, on slots that are not measured, and the deck runs
   through at ff (44 s of CPU).

Controller presets arrive late
   In the lock deck the controller writes NDIV, BAND, PUMP and CTRL over APB at 100 MHz
   after its reset, and its band and icp outputs change to the preset only at 154.6 ns
   (a deck of the controller alone with ideal ref and fb). Its lock flag rose at
   650.6 ns there. The warm-up with the PFD in reset grew from 40 to 170 ns, the bench
   checks the codes at its end, and the run lasts at least 720 ns so that the flag can
   be read at the end of the hold window.

Pre-run folded into the lock run
   A free-running pre-run of the whole core with the controller would have cost about
   170 ns of simulation. The lock run now stops at the end of its warm-up, measures fb
   over the last eight periods and, if vctrl is within 5 mV of the target, moves the
   reference pulse so that it leads the next fb edge by 60 ps, releases the PFD half a
   period before that edge (``alter`` and ``resume`` in the control script) and runs
   on. Otherwise it ends there and runs again from a vctrl corrected by a secant step.
   The model starts from the fb edge and phase step that the transistors show.

Free-running fb read across the band change
   The first runs measured fb over eight periods before a 170 ns stop, so the window
   held the controller's band change at 154.6 ns, and the secant step then saw a negative
   slope. The warm-up now ends at 180 ns and fb is read over its last six periods. Each
   fb period is exactly N ring periods, so six of them give the ring frequency to well
   under 0.1%.

Ring fit short of edges at ss
   At ss the middle bands run at about 0.41 of the tt bank estimate that sets each
   step's length, and band 10 gave two edges where three were needed. The estimate is
   now derated to 0.4 and a step needs one whole period. The ss fit then ran through in
   408 s of CPU (``python3 -m vilka.fit`` at ss on one core, transistors).

Lock run over 30 minutes of one core
   The deck now holds 430 transistors (361 in the first cut), and a warm-up piece of
   170 ns took 433 s of CPU, 2.55 s per simulated ns. The run must last 720 ns for the
   controller's flag, so the main run alone takes about 31 minutes, and the fit adds
   413 s at tt (179 s of it the vctrl-net leakage bench). The whole bench is therefore
   over the 30 minutes a corner that the specification allows for the single run.

First lock run with the controller at tt
   ``python3 -m vilka.benches.lock`` at tt (transistors, run folder
   ``build/runs/fit-lock-tt``): the cold start on the fitted model chose band 7, code 5
   and 0.2402 V. The free-running ring was 3.05 mV from lock there, so the PFD was
   released from that preset with a 60.9 ps step. The controller's flag was high at the
   end (``ctrl_lock = 1``), but the loop settled within 2 ps only about 366 ns after
   the step, while the model had settled in 208 ns and the run allowed 1.5 times that,
   so 53 cycles followed settling where the hold window needs 64 and the run read
   ``locked = 0`` with no phase error, spur or power. The run now settles for twice the
   model's time. The model error was 24.4% of the step against 20%. The transistors
   undershoot to -41.5 ps in the eleventh cycle and the model to -27.1 ps, and the
   transistors also settle near -0.5 ps against the model's -3 ps, so the loop gain on
   transistors is about 1.3 times the model's. The cause is not traced yet. The run took
   2,743 s of CPU in all (fit 413 s, main run 2,315 s at 3.2 s per simulated ns).
   An earlier tt run on the cells of that morning, with plain sources for the codes in
   place of the controller (band 7 and code 7 by ``--table-preset``, run folder
   ``build/runs/fit-lock-stub``), locked with 3.6 ps static error, -86.6 dBc spur,
   1.04 mW and a model error of 5.4%.

Lock run at ss not settled within its hold window
   In the first sign-off run with the controller in the deck (a clean clone of commit
   56323cc), ss read ``locked = 0``: the phase error was still moving by 2.7 ps at the
   end. The transistors moved the phase about twice as fast as the model in the first
   cycles, undershot to -98 ps against the model's -32 ps, and then decayed with a time
   constant of about 236 ns, close to R1 C1 at ss (230 ns). The run settled for 2.5
   times the model's settle time, 504 ns there, so its hold window still held the tail.
   The run now settles for 4.2 R1 C1 at least (968 ns at ss, 672 ns at tt). The ss
   lock bench alone with 950 ns of settling (``signoff sim signoff/vilka.toml lock
   --corner ss``) then read ``locked = 1``, a static phase error of 11.8 ps, a spur of
   -99.4 dBc, settling within 2 ps 726 ns after the step, in 3462 s of CPU. The gain the model is missing is not
   traced, and the model agreement row stays open.

Two runs in place of one
   The whole deck needs 2.4 to 2.7 s of CPU per simulated ns, so one run long enough for
   the settling and the hold window would take 47 minutes at tt and 54 at ss with its fit.
   The bench now times ten reference cycles of the whole deck and takes the two-run route
   when one run would pass 30 minutes. The settling run keeps bias, PFD, pump, park
   buffer and filter as transistors and the controller in ``d_cosim``, and replaces the
   ring and divider by stand-ins fitted at the corner (``spice/lock_standins.sp``). The
   ring is a phase integrator on the chosen band's tuning curve, and fb a ramp in that
   phase with the fitted divider delay and duty, so the step follows the PFD, not the
   ring. The transistor run then starts the whole deck from the settling run's locked
   vctrl and checks the count, the sign of the correction and vctrl over ten cycles. With
   the 4 k filter (``--params`` with the fits of this round) tt locked with 4.50 ps of
   static phase error, -92.1 dBc, settling in 237 ns, 1.10 mW and a model error of 5.2%
   of the step (2.9% against the transistor run), and ss locked with 4.47 ps, -92.4 dBc,
   150 ns and 14.9%. Each took about 15 minutes of CPU without its fit.

Settling run stopped on the time step
   With no ring waveform the settling run steps at its largest step. At 10 ps the pump's
   first down pulse after the release stopped it at node ng of the bias. At 5 ps ff
   stopped 5 ns after the release, and at 4 ps 11 ns after it, each time on a falling fb
   edge while the PFD's miss_first and dn_arm nodes switched. More Newton iterations
   (itl4 = 100), a 1 T shunt on every node, Gear integration, an fb made of smooth
   functions and a fall three times slower each left the stop in place or moved it to
   another falling edge. At 3 ps the run passes that part, at about 1.65 times the CPU of
   5 ps, and the settling run now steps at 3 ps.

Benches that ran alone but not under signoff
   The park and vctrl-leakage benches set their window top with
   ``alterparam start = 'vdd-0.15'``. Under signoff the corner's parameters follow the
   deck, so after ``reset`` the expression named an undefined vdd and ngspice stopped.
   They now take numeric levels from the supply seen in the first run. The logic bench
   had no ``cell`` list, so its tt fit found no bias cell. The divider rows with
   ``at = {res_scale = ...}`` were refused because the deck never used ``{res_scale}``;
   the bench's source resistors now scale with it, like every other resistor.

Bandwidth judged over the N that calibrate
   At ff the controller ends N = 19 in cal_fail on the fitted model, and the model bench
   first printed bandwidth and peaking over the other eight N, which met the rows. A row
   over N = 16 to 24 cannot be judged with an N missing, so the bench now prints no
   bandwidth or peaking figure when any N has no lock point, and cold start counts a
   failed calibration at any N. The rows stay open at ff.

Park path read before the buffer responded
   The fit read the park path from 3 ns steps of vctrl1 held 20 mV either side of
   vpark_mid, and at ff the buffer sourced 586.5 uA below the level and 581.5 uA above
   it (its constant pull-up both times), so the fit took 7.9 k (4.9 k at tt). The park
   bench reads 1.7 ohm at ff. With 7.9 k the bracket counts ran with vctrl 15 to 24 mV
   above vpark_lo and 26 mV below vpark_hi, and at N = 19 bands 20 and 21 both missed
   the straddle by one count. The settled bands straddle by 5.4 counts or more at every
   N, so neither the bracket rule nor the ring's overlap was short. With the park bench's
   figure in the same fitted set every N and start phase at ff calibrated (8.52 to
   13.2 MHz, 1.66 dB, 4.39 us, model). The fit now pushes 40 uA into vctrl1 and back out
   once the buffer has settled, as the park bench does (3.7, 14.7 and 1.7 ohm at tt, ss
   and ff, 3 s of CPU).

   The park bench itself now changes the select at 30 ns in place of 100 ns, since the
   bias starts within a few ns of the 1 ns supply ramp, and steps at up to 10 ps in place
   of 5 ps. Every run still lasts 35 ns past the 115 ns limit. Each of the six settling
   times moved by under 0.005 ns at ss and ff, and park_resistance_ohm read 8.08 ohm at
   ss and 0.86 ohm at ff both times. The bench of commit fc55377 took 69 s of CPU at ss
   and 72 s at ff, against 211 and 187 s before. At 20 ps the ff run stopped on
   "timestep too small" at sel0_in.

Charge per event and the filter's loads
   A charge run of PFD and pump (``benches/charge.sp``, tt, code 5, vctrl1 held at
   0.24 V, transistors) gave 64 to 66 uA of charge slope with fb late and 66 to 67 uA
   with fb early, against DC currents of 64.5 and 61.1 uA, and -0.26 fC at zero offset
   where the model gave +0.14 fC. The fit now measures the charge at zero and at 30 ps
   either way, and the model scales the pulse currents and adds a charge at each reset.
   Its largest error against the charge run fell from 0.71 to 0.14 fC at tt and from
   0.70 to 0.13 fC at ss. The pump and the park buffer add about 0.31 pF to vctrl1
   (mostly the buffer's compensation capacitor) and the ring about 16 fF to vctrl. The
   fit measures both and the model adds them to C2 and C3.

Model agreement and the start frequency
   On the edge model a ring 0.1% faster than the model's curve gives a difference of 25%
   of a 60 ps step and 0.26% gives 66%, with the faster fall, deeper undershoot and R1 C1
   tail that the lock runs showed. In those runs the free-running ring was 0.26% from
   lock at the preset, while the model started at its own lock point. The charge per
   event (within 2%) and the oscillator gain (3% low at the lock point) do not explain
   the gap. The lock bench now starts the model at the measured free-running frequency.

Pump currents read before the servo settled
   At ss the old pump run of the fit read code 4's down current 7% low in the middle of
   the window and 13% low at the top, because code 4 came first after each step of
   vctrl1 and the replica servo had not settled. Each point now settles for 8 periods at
   code 15 and the codes step down to 4 (within 1.5% of a long-settled run at 0.15 and
   0.33 V, 3.4% at 0.515 V).

Cost of the fit
   Every bench that needs the loop model fits it for itself. ``fit.fit(run_dir, corner)``
   runs the block decks in the bench's own run folder on every run and saves
   ``loop_params.json`` there, and nothing is kept between benches or runs. A sign-off
   run therefore makes ten fits where the shared ``build/fit-cache`` made six, so the fit
   was made cheaper at the same time.

   The fit's decks are plain ngspice decks in ``benches/``: ``fit_ring.sp``,
   ``fit_pump.sp``, ``fit_pfd.sp``, ``fit_park.sp``, ``fit_divider.sp`` and
   ``fit_bias.sp``. Each one runs alone on its own defaults (for example ``python3 -m
   vilka.spice benches/fit_pump.sp --corner ss``) and writes the table its title names.
   The fit writes the corner's levels, bands and time steps after the deck as ``.param``
   lines and reads the tables back. The leakage run is still the vctrl_leak bench's
   circuit at vpark_mid with the 20 mV step for the filter loads. The pump deck holds the
   fit's slot plan as PWL sources, and the fit refuses it once its sources no longer
   follow ``pump_plan``.

   Each change below was checked once against the fit before it at tt.

   - Ring grid. Bands that reach 5.0 to 7.5 GHz over the window, within 2%, run the long
     list of levels: the window ends, the park levels, the midpoints between the park
     levels and the point between vpark_hi and the top (0.15, 0.18, 0.225, 0.27, 0.315,
     0.36, 0.455 and 0.55 V at tt). Inside the locking window the gaps are an eighth of
     the window, half what they were. The other bands run only the window ends and the
     park levels, and the model's own monotone cubic fills them in on the long grid.
   - Ring list by band. The ring deck picks the list for each band as it runs, from the
     fastest band of its group to the slowest. The probe at the lowest level reads a
     band's period long and never short, so a probe above 7.65 GHz marks a band too fast
     for the window. Once a band tops out below 4.9 GHz, the slower bands of that deck
     take the short list. The fit checks every short-list band against the range on its
     measured curve and stops if one reaches it.
   - Ring probes. A probe lasts 3.25 probe periods of the band just run before it, where
     it used to last 2.5 periods of the derated bank estimate (about six periods at tt).
     Its time step still follows the estimate, so it reads the same period as before.
   - Pump. The run steps at 10 ps at most in place of 5 ps. Every current of codes 4 to
     15 stays within 0.27% of the 5 ps run.
   - Divider. The run lasts 2.6 reference periods in place of 3.5 and still reads two fb
     edges after the first.
   - PFD. The run ends 50 ps after the window of its last burst, one reference period
     earlier than before.

   Four candidates were tried and dropped. The filter loads from an AC run of the pump,
   park buffer and ring at 1 MHz agreed with the step within 0.6% at vctrl1, but the AC
   run sees the ring at its operating point, not running, and read its load at vctrl
   1.2, 11 and 191% above the step at tt, ss and ff (45.7 against 15.7 fF at ff), so the
   loads still come from the leakage run. With PFD bursts of 2, 1 and 1 periods the first
   period after a change of offset read the early charge 0.43% off the second, which moved
   the event charge from -0.049 to -0.066 fC, so the bursts stay at 3, 2 and 2 periods. The
   leakage run keeps its 20 ns average, because the sum over 14 to 24 ns read 28.3 nA where
   14 to 34 ns reads 9.26 nA. Bands 16 to 23 at 60 points a period read within 0.07% of 80
   at tt, but at ff bands 19 and 22 then stopped on the time step and their retry at 120
   points cost more than the coarser step saved.

   The CPU of the fit at tt by deck (``python3 -m vilka.fit``, transistors) is below.
   "Before" is ``build/runs/fit-tt-ref`` on commit 76c0856, and "after" is
   ``build/runs/fit-tt`` on commit 2b42513. The machine was shared, and one deck took
   from 18.9 to 31.7 s in four fits at tt (the PFD deck, unchanged between them), so the
   rows each run wrote to its tables are given too. They do not depend on the load.

   =========  ==========  ==========  ==================
   Deck       Before      After       Rows, before/after
   =========  ==========  ==========  ==================
   ring0      46.7 s      55.4 s      80011 / 84848
   ring1      57.1 s      47.0 s      (both ring decks)
   leak       36.7 s      37.0 s      same deck
   pump       34.1 s      18.6 s      33832 / 18234
   pfd        28.2 s      19.4 s      18165 / 16581
   divider    21.4 s      14.1 s      4801 / 3613
   park       3.1 s       3.0 s       7026 / 7026
   bias       0.6 s       1.1 s       3017 / 3017
   whole fit  228.0 s     195.6 s     146852 / 133319
   =========  ==========  ==========  ==================

   At tt the ring costs about what it did: seventeen bands run the long list (1 to 17, of
   which 3 to 16 reach the range), and that takes what the short list saves on the other
   fifteen and the shorter probes save on all. The savings are in the pump, divider and PFD
   runs. After the change the fit took 199.1 s at ss with ten bands on the long list (0 to
   8 and 16, ``build/runs/fit-ss``) and 223.0 s at ff with twenty-two (10 to 31,
   ``build/runs/fit-ff``), on commit 2b42513. Their ring decks wrote 78088 and 93586 rows,
   against 80003 and 79997 in the fits of the CI run of 3f0a929, whose fits took 218 to
   260 s a corner.

   Accuracy at tt, after against before (the same two runs):

   ================================  ===========================================
   Figure                            After against before
   ================================  ===========================================
   band frequencies, bands 3 to 16   within 0.38% at every level both grids hold
   band frequencies, other bands     within 0.57% where measured, up to 1.48% at
                                     0.455 V on the short list, where filled in
   Kvco at the lock points of        -2.2 to +4.6% (band 8 at 0.26 V: 5.683
   N = 16, 20 and 24                 before, 5.942 GHz/V after)
   pump currents, codes 4 to 15      within 0.035% up and 0.27% down
   reset pulse, fb delay, fb high    within 0.001%
   event charge, pulse scales        within 0.001%, 0.012% and 0.033%
   leakage, loads, park path         equal
   ================================  ===========================================

   Kvco is the one figure that moved beyond the checks set for this change, and it moved
   because the old grid was coarse near the lock points and its larger steps settled
   less. A run of bands 2, 8 and 13 on the long list with 25 periods a step in place of 5
   (``build/runs/ring-long-tt``, transistors) stands for a settled staircase. Against it the new fit's
   Kvco at the lock point of band 8 (N = 20, 0.2633 V) is 0.24% high (5.961 against
   5.947 GHz/V) where the old one was 3.7% low (5.726), and at the lock point of band 13
   (N = 16, 0.3109 V) the new one is 0.2% low where the old one was 1.9% high. The new
   fit's frequencies lie 0.05 to 0.31% below the settled run for band 8 and 0.04 to
   0.12% for band 13. At ss the same check on bands 0 and 2
   (``build/runs/ring-long-ss``) puts the new fit's Kvco at the N = 20 lock point of band
   2 (0.2093 V) 0.6% low (7.336 against 7.381 GHz/V) where the fit of the CI run of
   3f0a929 read 7.144, 3.2% low, and at the N = 24 lock point of band 0 (0.1857 V) 0.3%
   high where the old one was 5.8% high.

   The model bench on the two tt fits (``python3 -m vilka.benches.model --params``, run
   folders ``build/runs/model-tt-ref`` and ``build/runs/model-tt-new``, model figures)
   locks every N on both and gives 8.35 to 10.28 MHz, 1.18 dB of peaking and a 4.40 us
   cold start on the new fit, against 7.95 to 10.51 MHz, 1.21 dB and 4.51 us on the old.

Fit's PFD deck driven as in the core, tried and set aside
   We also tried the fit's PFD deck with ref driven as the lock deck drives it (20 ps
   edges through 100 ohm) and fb taken from the retimer's own cell on a ring-like clock,
   with every burst's offset read from the deck's own crossings. On fits at cf78017
   (transistors) the zero-charge offset at code 8 and vpark_mid moved from 2.12 to 3.17 ps
   at tt and from 1.54 to -1.52 ps at ss, and the model's static phase error at N = 20
   from +2.43 to +4.24 ps at tt and from +1.72 to -4.59 ps at ss. The PFD deck took
   36.5 to 37.5 s of CPU where it took 18 s, about 3 CPU minutes on the ten fits of a
   sign-off run. The lock bench at ss on a fit with the new deck (the old trim, at
   cf78017 with the deck added, transistors) read a model error of 20.13% against 5.16%
   on the present fit. The whole deck corrected as before (14.83 against 14.86 ps beyond
   the open-loop ramp) and the model's lock point moved, to a correction of 18.91 ps. We
   did not find why the deck with the real edges fits the whole deck worse, so it stays as
   it was. Cheaper fits were tried at
   the same time and dropped: the leakage run at a 4 ps step read 248% off at tt, settled
   for 10 ns or averaged over 12 ns 20% and 30% off, the PFD run at a 5 ps step read the
   event charge as -0.045 against -0.186 fC, and the ring bands 0 to 15 at 45 time points
   a period saved 7 to 9 s at tt and ss but cost 4 s at ff, where two bands ran again at
   120 points.

Codes from reset
   The controller's wrapper in the lock deck now writes NDIV, BAND, PUMP and CTRL on a
   1 GHz pclk for the first 20 ns after reset and on 100 MHz after that, and the RTL is
   unchanged. The band and icp codes then reach the core at 44.8 ns in place of
   154.6 ns (whole deck at tt and ff). The time depends on the reference's phase against
   pclk, because the writes cross into the reference domain by a toggle handshake: a deck
   of the controller alone gave 29.8 to 54.9 ns for reference delays of 0.2 to 3 ns. The
   warm-up is now 72 ns, fb is read over its last six periods from 6.4 ns after the codes,
   and the bench checks that the codes hold over that whole window. A first try with a
   56 ns warm-up read fb across the band change and put the free-running ring 97 mV from
   lock at tt, which the window check now refuses. At tt the whole deck's warm-up takes
   181 to 219 s of CPU (497 s for the 180 ns warm-up before), and the settling run's 44 s.

Ten whole-deck cycles started in lock
   The ten cycles used to start from the settling run's locked vctrl, a few mV from the
   whole deck's own lock point (4.01 mV at tt in the sign-off run of 3f0a929), with the
   60 ps step. The free-running ramp of about 7 ps a cycle moved the phase error the same
   way as the loop would, so the sign check passed with no loop at all, and vctrl at the
   release was one sample of about 5 mV of ring ripple. The bench now presets every filter node from the settling run's hold
   window, each averaged over whole ring cycles. Trim pieces of the whole deck, each the
   72 ns warm-up with the pump held off, move every node by a secant on the free-running
   fb period against 3.2 ns (the first step from the fitted Kvco), until the free-running
   error is 0.5 mV or less, four pieces at most. The piece that gets there releases with
   the reference 20 ps ahead of the settling run's mean phase error and runs the ten
   cycles. Its own free-running period gives the open-loop ramp, so the open-loop error of
   every cycle is known. The ten cycles must show 20 ring periods in every fb period, the
   first error within 5 ps of the intended offset, no cycle moving the error by more
   than 20 ps beyond the ramp, vctrl moving the right way, and after the tenth cycle a
   correction beyond the ramp of 0.5 to 2 times the model's. The model runs from the same
   vctrl (cycle mean), free-running frequency and offset.

   The lock bench ran as the first part of ``make lock-full`` at commit 45655e6 (run
   folders ``build/runs/lock-full-CORNER``). Every corner trimmed in two pieces and
   passed:

   =====================================  ===========  ===========  ===========
   Figure (whole deck, ten cycles)        tt           ss           ff
   =====================================  ===========  ===========  ===========
   First piece, from the settling run     3.98 mV      2.39 mV      3.34 mV
   Trimmed free-running error             0.16 mV      0.15 mV      0.16 mV
   Settling run's mean phase error        2.64 ps      -1.02 ps     3.15 ps
   Release offset from that mean          20.54 ps     20.46 ps     20.25 ps
   Open-loop ramp                         0.48 ps      0.54 ps      0.37 ps
   Correction beyond the ramp, cycle 10   16.47 ps     19.99 ps     15.07 ps
   Model's correction                     14.27 ps     15.02 ps     13.47 ps
   Ratio                                  1.15         1.33         1.12
   Model error, share of the offset       10.7%        24.3%        7.9%
   =====================================  ===========  ===========  ===========

   Against the sign-off run of 3f0a929 the settling run's figures at tt moved by 1.2% or
   less with the shorter warm-up (static phase error 2.642 ps, spur -91.85 dBc, settled
   in 281.6 ns against 278.4 ns, model error 1.38% against 1.39%). The model error of the
   ten cycles is now a share of the 20 ps offset, not of a 60 ps step, and at ss it reads
   24.3%: the transistors correct a third faster than the model over the first ten
   cycles. The bench's ``model_error_pct`` is
   the larger of that and the settling run's, so the model agreement row at ss reads
   24.3% against 20%.

   The two trim pieces cost most of what the shorter warm-up saves. ``make lock`` at tt at
   commit 2daae07, with its own fit, gave the same figures and took 1267 s of CPU: 233.7 s of fit, 11.0 s of cold start and build,
   549.8 s of settling run, 370.3 s of trim pieces and 101.9 s of ten cycles. The
   sign-off run of 3f0a929 took 1258 s at tt with its fit read from the cache (611 s of
   settling run and 635 s of whole deck), so about 1490 s with a fit of its own. The
   settling run's step and breakpoints were not tried, so the bench is still well over
   900 s a corner.

Whole deck through settling
   ``make lock-full CORNER=...`` runs the lock bench and then the whole transistor deck
   from the trimmed preset through the settling run's 60 ps step, its settle length and
   the 64-cycle hold window, judged as the settling run is judged. The three corners ran
   side by side at commit 45655e6 (transistors, with the controller in ``d_cosim``):

   =====================================  ===========  ===========  ===========
   Figure (whole deck)                    tt           ss           ff
   =====================================  ===========  ===========  ===========
   Locked, lock flag                      1, 1         1, 1         1, 1
   Static phase error                     1.04 ps      8.52 ps      4.79 ps
                                          (fb lags)    (fb leads)   (fb lags)
   Reference spur (output edges)          -76.2 dBc    -82.0 dBc    -86.5 dBc
   Settle time within 2 ps                188.8 ns     60.8 ns      224.0 ns
   Model error, share of the step         2.45%        16.89%       4.01%
   Run length, CPU                        1009 ns,     1249 ns,     897 ns,
                                          2708 s       3126 s       2666 s
   =====================================  ===========  ===========  ===========

   The model stays within 20% at every corner. At ss most of its error is the static
   phase error: the whole deck holds -8.52 ps in the hold window, the model +1.67 ps and
   the settling run -1.02 ps, and the largest difference is 10.2 ps at cycle 244. The
   settling run differs from the whole deck only in the blocks it replaces or leaves out
   (ring, divider, clock gate and output buffer), so the shift comes from one of them,
   but we did not trace which. The transistors reach -9.96 ps at cycle 33 and then hold
   -8.52 ps, while the model's lowest is -0.44 ps. The trim pieces measured the whole
   deck's Kvco at the lock point as 5.94, 7.57 and 4.73 GHz/V at tt, ss and ff, 4.7%,
   6.0% and 4.9% above the fit, and its free-running ring 0.36%, 0.27% and 0.24% faster
   than the fitted curve at the settling run's vctrl. The divider's delay and the
   varactor node's dynamics were not traced. The whole deck's spur is read from its
   output edges, where the settling run's comes from the stand-in's phase, and we did
   not trace why it is 15 dB higher at tt.

Model agreement at ss after the start in lock
   With the fitted blocks of the present fit and the sampled loop's pump table, the lock
   bench at ss (run by hand at the merge of the lock, fit and loop changes) reads a model
   error of 22.9% in its ten whole-deck cycles and 5.2% in the settling run, so the
   ``model_agreement`` row misses at ss and is listed in ``signoff/pending``. At tt the
   same run read 9.2%. The ten cycles at ss correct 1.33 times as much as the model
   beyond the open-loop ramp, and that is about what a shifted lock point alone gives:
   released at 19.45 ps, the whole deck settles towards its own static error of
   -8.52 ps (make lock-full), a 28 ps distance, where the model heads for a point near
   the settling run's -1.02 ps, about 20.5 ps away. So the loop's dynamics agree and the
   static error does not. On the whole deck at ss, fb rises in 21 ps (20 to 80%) and tops
   out at 0.637 V, where the settling run's fb stand-in rises in 12 ps to the rail, which
   points at the retimer's output and the PFD's fb input. To check it we ran the pump
   bench's nominal deck at ss, code 4, by hand with fb's edge shaped as on the whole deck
   (a 35 ps ramp, about 21 ps from 20 to 80%, to 0.958 vdd, with its midpoint kept). The
   zero-charge offset moved from 6.23 to 0.71 ps at vpark_lo and from 2.93 to -2.58 ps at
   vpark_mid, about -5.5 ps at both (the slower ramp alone -3.9 ps, the lower level alone
   -1.3 ps, 20 s of CPU a run). So the retimer's weaker fb edge at ss gives most of the
   -7.5 ps shift, and the fit, whose PFD deck drives fb with a 20 ps ramp to the rail,
   cannot see it. Either the fit's PFD and pump decks take fb from the retimer's own
   output stage, or fb gets a driver with a full-swing edge as fast as the reference's. We
   also measured the oscillating ring's net current into a held vctrl at ss
   over 100 whole cycles, 15.6 nA at a 2 ps step and 19.4 nA at 1 ps, which is about
   1.3 ps of static error at code 4 and does not explain the shift. We then widened the
   retimer's output inverter, and the ten cycles read 2.3 to 2.6% at every corner (see
   "Retimer output too weak for the PFD" under Divider), so the row left the pending list.

Whole deck stopped on the time step at ff
   At the merge the ff lock bench stopped in its first trim piece, at 90 ps, with
   "timestep too small". Its preset was 0.7 mV away from the one of the make lock-full
   run that passed, and the same deck passed its first 3 ns at a 2.5 ps step. A piece that
   stops on the time step now runs once more at 0.78 of the step, and a second stop
   fails the bench.

Trim inside one run
   The whole deck's trim now runs inside the run that releases and runs the ten cycles.
   Every filter node has a bench current source (``itrim``, a PWL source at zero) like
   the ``.ic`` presets, never part of the core. When a measurement is more than 0.5 mV
   from lock, the control script works out the secant step with ``let`` (the first from
   the fitted Kvco, then through the last two measured points), and ``alter`` gives
   every source a 1 ns pulse with 20 ps edges, 0.1 ns after the measurement, of its
   node's capacitance times the step. The whole filter then moves together and its
   resistors carry no current. After 1 ns of settling, fb is read again over six periods,
   22.9 ns after the last measurement, and the run releases or takes the next step, four
   measurements at most. The sources are zero before the first pulse and after every
   pulse by construction of their PWL points, so they are zero at the release. The
   capacitances are the lpf cell's capacitors from the netlist with the corner's scales,
   plus the fitted loads of the pump and park buffer on vctrl1 and of the ring on vctrl
   (at tt 80.0 pF on the zero node, 1.113 pF on vctrl1 and 0.236 pF on vctrl). The
   bench fits a straight line through the six fb periods of every measurement and fails
   when the period moves by more than 0.5 mV (vctrl equivalent) over them. After the trim
   step the move was 0.045, 0.010 and 0.074 mV at tt, ss and ff, and over the first
   measurement, just after the band change, 0.107, 0.200 and -0.011 mV. In a development
   run of the whole deck at tt (``build/runs/dev-whole-tt``) a step of -2.37 mV moved
   the zero node by -2.372 mV, vctrl by -2.359 mV and vctrl1 by -2.341 mV (means over
   three fb periods before the pulse and from 1.4 ns after it). vctrl1's 1 ns means came
   within 60 uV of their final value from 1 ns after the pulse and within 15 uV from
   5 ns, and vctrl's means over single fb periods of the next measurement spread by
   31 uV.

   The wrapper of the controller now writes BAND first, then PUMP and CTRL, and writes
   NDIV only when N differs from its reset value of 20, after two idle cycles for the
   controller's reset synchroniser. The first write starts the first toggle handshake
   into the reference domain and the others all cross in the second, and the fast pclk
   runs to 40 ns to cover it. The RTL is unchanged. The codes reach the core at 28.8 ns
   on the whole deck at every corner, and a deck of the controller alone gave 27.6 to
   29.8 ns for reference delays of 0 to 3 ns (30.8 to 33.0 ns when NDIV is written, at
   N = 24). The whole deck's warm-up is now 56 ns, so the codes window starts at
   33.2 ns, 3.4 ns after the latest arrival. The bias check is far from its limit there.
   Its two 5 ns means of iref differ by 0.002 mV or less at 40 ns and later against
   3.3 mV allowed, and iref is within 0.1 mV of its final value from 29.5 ns on, where
   the band code is what moves it. The settling run keeps its 72 ns warm-up, so its
   release and hold window stay where they were.

   The whole deck steps at 3.1 ps, which does not divide the 160 ps ring period. At tt
   the trimmed piece now reads 3200.19 ps and an open-loop ramp of 0.19 ps a cycle. At ff
   the run got through its start without the retry at 0.78 of the step.

   The lock bench ran at tt, ss and ff at ff2bff4 with its own fit (``python3 -m
   vilka.benches.lock``, run folders ``build/runs/lock-CORNER``, two corners at a time
   and the fit's decks one at a time). Every corner locked, trimmed in one step and
   passed the ten cycles. CPU by part, against the sign-off run of 119e789:

   ==========================  ================  ================  ================
   CPU, s (before, after)      tt                ss                ff
   ==========================  ================  ================  ================
   Fit                         186.9, 180.1      178.3, 172.4      193.0, 188.5
   Cold start and build        9.5, 9.6          9.7, 10.1         9.6, 9.9
   Settling run                461.0, 441.9      588.4, 558.7      407.6, 390.8
   Warm-up and trim            326.1, 173.4      275.8, 162.3      405.6, 196.2
   Ten cycles                  91.9, 91.2        83.4, 87.6        101.1, 96.4
   Whole bench                 1075.9, 896.7     1136.2, 991.9     1117.4, 882.3
   ==========================  ================  ================  ================

   The warm-up and trim take 122.3, 111.7 and 139.9 s to the first measurement and 51.0,
   50.7 and 56.3 s for the trim step, where the second piece used to take 138 to 182 s.
   The three corners together take 558.6 s less (9.3 minutes), 475.6 s of it in the trim.
   The settling run is the same deck as before and took 3 to 5% less, which we put down to
   the machine's load.

   ==========================================  ===============  ===============  ===============
   Figure (before, after)                      tt               ss               ff
   ==========================================  ===============  ===============  ===============
   Static phase error (settling run)           2.671, 2.671 ps  1.031, 1.032 ps  3.168, 3.170 ps
   Spur (settling run)                         -91.49, -91.49   -90.26, -90.26   -89.70, -89.69
                                               dBc              dBc              dBc
   Model error, settling run                   1.43, 1.43%      5.16, 5.16%      1.88, 1.88%
   First measurement, whole deck               2.275, 2.367 mV  2.715, 2.761 mV  2.946, 2.567 mV
   Trimmed free-running error                  0.000, 0.062 mV  0.075, 0.123 mV  0.491, 0.004 mV
   Open-loop ramp                              0.00, 0.19 ps    0.28, 0.46 ps    1.19, -0.01 ps
   Correction ratio, cycle 10                  1.142, 1.008     1.324, 1.121     1.089, 0.985
   Model error, ten cycles                     9.2, 0.6%        22.9, 8.9%       7.2, 1.6%
   ==========================================  ===============  ===============  ===============

   The settling run reads the same to 0.1%. The ten cycles' figures moved more than the
   trim and the step explain, because the sign-off run predates cf78017, whose faster fb
   edge from the retimer shifts the whole deck's lock point, most of all at ss (see
   "Model agreement at ss after the start in lock"). The old trim on cf78017 (two runs,
   3.2 ps step, run folders ``build/runs/lock-CORNER-inv6``) read 2.29, 2.63 and 2.58%
   with correction ratios of 0.97, 1.04 and 0.97, so against that the new trim and step
   read lower at tt and ff and higher at ss. We did not trace which of the two moved ss.

Verification time
   The lock deck holds 428 transistors (361 in the first cut): the CML tails and their
   reference, the differential level shifts and the park buffer added the rest. The whole
   ``.ci/run`` on a clean clone of commit c5f2a27, with an empty HOME and the system
   ``python3`` first on the PATH, took 34.4 minutes on 8 cores and 195.5 minutes of CPU
   (``/usr/bin/time``, 11,614 s user and 116 s system), within the budget of 200 minutes
   that keeps a 2-core machine within 120 minutes. The run of 119e789 took 35.6 and
   200.4 minutes, and that of 3f0a929 52.6 and 337 minutes.

   The lock, model and pump benches print their own CPU. For the rest we sampled the CPU
   of every process of the run once a second from ``/proc``, keyed by its run folder,
   from the start of the run. The sampled benches and faults add up to 189.4 minutes, and
   the remaining 6.1 minutes are pytest, the build, signoff itself and processes too
   short for the sampler.

   =================  ======================================  ==========================
   Bench              Runs                                    CPU, all runs
   =================  ======================================  ==========================
   lock               tt, ss, ff (939 to 1046 s, each with    48.5 minutes
                      its own fit)
   divider            three corners, three doubled, four      27.7 minutes
                      resistor spreads (152 to 179 s)
   model              three corners, three doubled (217 to    26.9 minutes
                      232 s, 485 s at ss with the jitter)
   pump               three corners (298 to 304 s), three     21.0 minutes
                      doubled sweeps (117 to 122 s)
   ring               three corners, three doubled            16.5 minutes
                      (147 to 182 s)
   vctrl_leak, park   three corners each                      10.0 minutes
   pfd, ref_stop,     three corners each                      8.7 minutes
   cp, bias, buffer
   flow               one run, two threads                    7.6 minutes
   logic              one run, with its own fit               3.8 minutes
   faults             flow (462 s), lpf at tt (258 s),        18.7 minutes
                      logic (240 s), divider at tt (162 s)
   the rest           pytest, build, signoff                  6.1 minutes
   =================  ======================================  ==========================

   The lock bench now trims inside its whole-deck run (see "Trim inside one run"), which
   took 7 minutes off the three corners. The ten fits of a run cost 172 to 196 s each.
   What is left to cut, by size: the settling run steps at 3 ps throughout (391 to
   559 s), and the doubled-wire model runs fit again for one row each. A cheaper fit was
   tried and not found (see "Fit's PFD deck driven as in the core, tried and set aside").

Ring period caught on the time step
   In the sign-off run of 119e789 the tt lock bench's second trim piece read an fb period
   of exactly 3200.00 ps (0.000 mV from lock), as it did in a run of the same code by
   hand, and its open-loop ramp read 0.000 ps a cycle. The whole deck steps at exactly
   3.2 ps, and at 6.25 GHz a ring period is exactly 50 steps, so we think the ring's
   period is pulled onto the time grid once it comes within a small range of it. A step
   that does not divide the ring period at lock should show whether that is so, and we
   ran that piece's deck by hand to the end of its warm-up at 3.2 and at 3.1 ps (about
   161 s of CPU each). At 3.2 ps it read 3200.00 ps again, and at 3.1 ps 3199.76 ps,
   0.077 mV from lock. So the exact figure is the time grid's, and the piece was really
   about 0.08 mV from lock, with an open-loop ramp near 0.24 ps a cycle where the bench
   read none. That is well inside the trim's 0.5 mV, but the whole deck's step should not
   divide 160 ps. The ss and ff pieces read 0.075 and 0.491 mV from lock.
   The whole deck now steps at 3.1 ps (see "Trim inside one run").

Loop model
----------

The model bench (``python3 -m vilka.benches.model``) fits the blocks at one corner, runs
the controller RTL against the edge-by-edge model from reset for N = 16 to 24 (eight
start phases at N = 16, 20 and 24, one elsewhere), and judges the sampled loop at the
band, code and lock point of every cold start. It prints the lowest and highest
bandwidth, the most peaking and the least phase margin (``phase_margin_deg``), each with
the N and start phase it comes from. Figures in this section are model figures. The
paragraphs after "Pump table on the sampled loop" were read on the continuous loop with
a half-period delay, which reads the bandwidth 8 to 10% high.

Sampled loop
   Each reference cycle the pump's charge Icp e (e the phase error in seconds) lands on
   vctrl1 as an impulse at the reference edge. The filter (C1 through R1, C2, R3 into C3,
   with the pump's load on C2 and the ring's on C3) is advanced over one period exactly
   in its normal modes, and the ring integrates vctrl into phase through the same modes.
   With d_i = exp(-r_i T) the decay of mode i over the period, b_i the mode's share of a
   unit charge and h_i the ring cycles that mode gives over one period, the open loop is
   L(z) = (Icp T / N) sum_i b_i h_i z / ((z - d_i)(z - 1)). The bench evaluates L and
   H = L / (1 + L) on z = exp(j 2 pi f T) up to f_ref / 2 and reads the -3 dB frequency of
   H, its peaking above 0 dB and the phase margin, which is 180 degrees plus the phase of
   L where the magnitude of L is 1.

   A half-period delay is what the sampling costs when the charge reaches C1 at once. Here
   R1 C2 and R3 C3 are 0.70 and 0.89 of a period at tt and 1.00 and 1.21 at ss (fitted
   values with the net loads), so the filter spreads each charge over about a period by
   itself. At N = 20 the sampled loop's bandwidth lies within 0.4% of that of the
   continuous loop with no delay (8.49 against 8.47 MHz at tt, 9.78 against 9.78 at ss,
   7.99 against 7.96 at ff). The continuous loop with
   exp(-s T / 2) read 9.21 MHz at tt, N = 20, where the sampled loop reads 8.49 MHz from
   the same fit, and 10.70 against 9.78 MHz at ss.

Edge model checked against the sampled loop
   After a reference step of 5 ps or -3 ps the edge model's phase error at every
   reference edge, less that of the same run without the step, stays within 0.10% of the
   step of the sampled loop on the nominal set (band 12, code 4, N = 20, 5.26 MHz), within
   0.19% at code 8 (10.7 MHz) and within 1.06% and 1.51% on an ss fit (band 2, code 4,
   9.78 MHz, kept as a test case). On the same records the continuous loop without delay
   is 3.3 to 6.1% of the step away, and a sampled loop with twice the pump current 31 to
   41%, against the test's bound of 3%. What is left on the ss fit comes from the fitted
   up and down currents, which differ, while the sampled loop takes their mean. With C2
   and C3 at 0.1 fF and 0.01 fF and loops below 2 MHz the sampled loop meets the
   continuous closed forms within 1% and 1 degree. On R1 and C1 alone it meets the
   charge-pump form L(z) = (Icp Kvco T / N)(R1 / (z - 1) + T z / (C1 (z - 1)^2)) within
   0.2%, and its phase margin is the zero's phase less 180 f_u T degrees within 0.3
   degrees.

Figures on the sampled loop
   The model bench ran at each corner at commit 76c0856 (continuous loop with the delay,
   start phase 0 only), at commit 686c23a (sampled loop, every start, the old pump table)
   and at commit 8dc205b (the same with the new table). Each run made its own fit.

   ======  ==========  ==============  ==========  ==============  ==========  ==============
   Corner  Run         Bandwidth MHz   Peaking dB  Phase margin    Cold start  N = 20 band,
                                                   deg             us          code
   ======  ==========  ==============  ==========  ==============  ==========  ==============
   tt      76c0856     7.95 to 10.51   1.21        not printed     4.51        8, 5
   tt      686c23a     7.42 to 9.65    1.16        68.5            4.51        8 or 7, 5
   tt      8dc205b     8.34 to 10.40   1.07        68.2            4.51        8 or 7, 5
   ss      76c0856     9.79 to 13.89   0.84        not printed     4.69        2, 4
   ss      686c23a     8.99 to 12.61   0.80        64.2            4.69        2, 4
   ss      8dc205b     8.99 to 13.17   0.80        63.6            4.63        2, 4
   ff      76c0856     8.12 to 9.92    1.64        not printed     4.41        19, 6
   ff      686c23a     7.51 to 9.50    1.58        67.3            4.41        19, 6
   ff      8dc205b     7.99 to 9.50    1.51        67.8            4.41        19, 7 or 6
   ======  ==========  ==============  ==========  ==============  ==========  ==============

   The delayed continuous loop on the fits of commit 76c0856, at the same lock points,
   gives a least phase margin of 64.8, 59.8 and 64.4 degrees at tt, ss and ff (computed
   afterwards from the saved parameter files, not printed by that bench). The codes
   change with the start phase at tt and ff, where the highest bandwidth now comes from
   a start other than phase 0 (tt N = 16 phase 0.125 at code 7 where phase 0 picks 6, ff
   N = 24 phase 0.125 at code 6 where phase 0 picks 5). The jitter estimate at ss,
   N = 20, went from 2.83 to 2.73 ps (estimate) with the sampled transfers.

Pump table on the sampled loop
   The generator now sets each band's code for a 10 MHz sampled loop at vpark_mid. With
   the loop reading about 8% lower than before, the table made from a new tt fit moves
   from 107 to 120 to 117 to 131. It lifts the lowest bandwidth from 7.42 to 8.34 MHz at
   tt and from 7.51 to 7.99 MHz at ff, and takes the most peaking at ff from 1.58 to
   1.51 dB. At ss the lowest stays at 8.99 MHz (N = 18 keeps code 4) and the highest
   rises to 13.17 MHz (N = 21 at code 5). With the new table the start phase moves the
   code at N = 20 at ff (7 at phases 0, 0.125 and 0.875, 6 at the others) and the band
   and code at N = 24 at tt (band 4 and code 4, or band 5 and code 5). The static phase
   error at ff, N = 20, moved from 3.21 to 3.02 ps (edge model) with code 7 in place of 6.
   Every row holds at every corner with both tables. The logic bench
   (``python3 -m vilka.benches.logic``) passes with the new table, 0 failures in 304 s
   of CPU.

Gaps between the nominal bands
   The first nominal set tuned ln f by 0.4 per volt, 8% over the locking window against
   4% band steps, which leaves no room for the bracket's three-count straddle on both
   sides, so some N = 24 cold starts ended in cal_fail. The nominal set now tunes 0.75
   per volt (4.8 GHz/V at 6.25 GHz), which gives a bracket D of about 20, and all 24
   timed cold starts on it lock within 3.43 us.

Calibration never ended on the resistor-ladder park levels
   In the first tt run (``build/runs/model-tt-first``), every N from 16 to 24 ended in
   cal_fail and 23 of the 24 timed cold starts never raised lock, so the bench printed
   ``cold_start_us = 99`` and no bandwidth. The fitted park source was 38.9 k, so the
   bracket test counted long before the filter settled. With only ``park_resistance``
   set to 200 ohm in that fitted file, every N locked (bandwidth 12.1 to 16.3 MHz,
   1.01 dB, worst cold start 3.61 us), which pointed at the park path. The park buffer
   has since been added, and the tt fit now reads 4.9 k.

Pump table fitted with the bracket's ideal difference
   The table made from the tt fit with D taken between settled park levels gave codes
   about 1.4 times too high, because with a 4.9 k park source the controller counts
   D = 14 where the settled levels give 20. At tt that put the bandwidth at 14.5 to
   20.2 MHz, at ff at 17.0 to 24.7 MHz (N = 24 over the 24 MHz limit). The generator now
   counts D on the edge model with the controller's 36 settling cycles and 128-cycle
   counts, at the N that locks each band at vpark_mid (at N = 20 the slow bands count
   only 3 to 5, and their entries scattered from 16 to 52). The table holds 31 to 49.
   It must be made again whenever the park path or the park levels change. Note that the RTL build in a run folder is not
   remade when only ``rtl/pump_table.svh`` changes, so a rerun in the same folder keeps
   the old table.

Loop figures with the counted table
   With the fitted parameters of ``build/runs/model-tt`` and ``build/runs/model-ff``
   and the new table (cold starts rerun with ``--params``), tt gives 10.7 to 16.7 MHz,
   1.08 dB and 4.41 us worst of 24 starts, with every N at code 4, the lowest allowed.
   ff gives 10.4 to 14.1 MHz and 1.47 dB for the N that lock, but N = 17 and 19 end in
   cal_fail, and so do five of the eight N = 16 starts. The ss fit stops on a ring band with
   fewer than three edges in its window, so ss has no figure. A whole tt run took 469 s
   of CPU on one core (398 s in the fit) and a whole ff run 534 s (450 s).

Pump code at its floor
   With R1 at 4 k and C1 at 40 pF the table asked for codes 2 to 3 for a 10 MHz loop,
   so the controller set code 4, the lowest allowed, at every N and corner, and the
   table's scaling did nothing. Once the fit counted the filter's loads (0.25 to 0.37 pF
   more on C2), ss read 15.4 to 19.8 MHz with 3.34 dB of peaking at N = 24 (model, fit at
   ss), against 2 dB. R1 is now 2 k and C1 80 pF. The zero stays at 1 MHz and the
   damping holds at twice the pump current, while the C2 pole moves up an octave. The
   new table (51 to 58 became 108 to 127) gives codes 5 to 7 at tt, 4 to 6 at ss and 6 to
   10 at ff, and the model bench read 8.5 to 10.9, 9.8 to 15.0 and 8.4 to 10.4 MHz with
   1.15, 0.83 and 1.62 dB of peaking, and cold starts of 3.50, 4.76 and 3.35 us (model,
   the fits of this round with R1 and C1 set to the new values). The reference-stop step
   fell to 5.8, 6.1 and 8.5 mV at tt, ss and ff (``ref_stop`` bench, transistors), since
   C1 takes twice the charge and R1 passes it back twice as fast.

Park levels at the ends of the control window
   The first tt fit read vpark_lo = 0.15 V and vpark_hi = 0.55 V from the first-cut
   bias, so the bracket spanned the whole control window, and the same bands and codes
   locked at 0.55 V would have given 2.3 to 2.6 MHz and 2.8 to 3.1 dB. The present bias
   gives 0.18 and 0.36 V at tt, where the bandwidth moves by under 20% between the two
   levels at every N. The bench prints both park levels for every N.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter is built from sensitivities and device noise, and every figure in this section is
an estimate. The model bench runs it at ss, at the band, code and vctrl where the
controller locks N = 20 on the fitted model, and prints ``jitter_ps`` for the jitter rows.
``python3 -m vilka.jitter`` runs the same estimate from a parameter file. The ring's
description below comes from the model bench at ss on the wider ring of ring attempt 3
(``SIGNOFF_CORNER=ss python3 -m vilka.benches.model``, with its own fit, run folder
``build/runs/model-ss``), where N = 20 locked on band 2, code 4 and 0.2093 V. The table of
sources is from the model bench at ss in the sign-off run of 119e789, where N = 20 locks
on band 2, code 4 and 0.2097 V with a 10.1 MHz loop on the sampled loop. Device noise and
sensitivities come from the schematics on transistors, and every source is shaped by the
sampled loop (see "Loop model"). A source that enters at vctrl or in the ring is corrected once a
reference cycle, so it passes through 1 - G/(1 + L). The reference and the PFD edges
pass through N G/(1 + L) and the pump's current through (2 pi N / Icp) G/(1 + L), with G
the continuous loop and L the sampled one at z = exp(s T). Aliased noise from beyond f_ref / 2 is left out.

Ring
   Charge kicks of 0.02 fC, 24 across one cycle and three cycles apart, in one transient
   for each stage output and each varactor gate give the impulse sensitivity of that node
   in seconds per coulomb. The shift is read on ph0's edges against an unkicked run with
   the same breakpoints. Half and double the charge stay within 0.4 and 1.6% of a linear
   shift (0.05 fC was 5% off on the first ring, so the charge was cut). ``.noise`` at 24
   points of one cycle, with the stage outputs, the gates and vctrl held at their voltages
   there and every other node held through 1 GH, gives each device's short-circuit noise
   current into each held node, white at f0 and flicker from the model's own 1/f part.
   The ring runs at 6.267 GHz there (the model's curve says 6.25 GHz). vctrl is fed through
   R3 in the ring's deck, and of the white part R3 gives 51%, the inverters 35%, the
   varactor gate bias resistors 12% and the bank switches 1.5%. The inverters give all
   the flicker. The budget counts R3 through the loop instead, so the ring's own noise is
   -80.1 dBc/Hz at 1 MHz free running, with a 1/f^3 corner of 87 kHz. The ring's part
   takes 158 s of CPU.

Other sources
   The pump, PFD and bias give their current noise into vctrl1 while both switches are
   on, from ``.noise`` at five held points of that window in a run with ref and fb in
   phase at the chosen code (49 ps on). White noise is scaled by the on fraction (0.0182,
   the fitted reset pulse over the reference period) and flicker by its square, since slow
   noise is the same in every pulse. The PFD's and retimer's edge jitter come from kicks
   of 5 aC on the nodes of each path where they move, with ``.noise`` at held points
   2.5 ps apart: 240 fs a fb edge for ck_split and the retimer, and 374 and 365 fs on
   the PFD's upb and dn. Each is taken as white time jitter sampled once a reference
   cycle. R1 and R3 give 4kT/R through the fitted filter and Kvco. The reference is an
   assumed floor of -150 dBc/Hz at 312.5 MHz. These runs take about 116 s of CPU.

   ========================  ==========  ====================================================
   Source                    ps rms      Shaping
   ========================  ==========  ====================================================
   ring                      1.92        1/(1 + G)
   R3                        1.75        Kvco through the filter, 1/(1 + G)
   R1                        0.69        Kvco through the filter, 1/(1 + G)
   pump current              0.44        2 pi N / Icp, G/(1 + G)
   bias current              0.16        as the pump
   PFD edges                 0.15        N H
   PFD current               0.14        as the pump
   reference (assumed)       0.08        N H
   ck_split and retimer      0.07        N H
   total (root sum)          2.74
   ========================  ==========  ====================================================

   These figures are from the model bench at ss in the sign-off run of 119e789 (band 2,
   code 4 at N = 20, the sampled loop's transfers). The total meets the 4 ps limit and the
   3 ps stretch goal. The model bench took 266 s of CPU for the estimate at ss. On the first ring (half as wide, the design before ring
   attempt 3) the same bench gave 3.07 ps: 2.57 ps from the ring, whose own noise was
   -77.0 dBc/Hz at 1 MHz, and 1.49 ps from R3.

What moves the estimate
   The plan's budget gave the ring 0.6 ps and R1 0.3 ps and had no R3 term. The first
   ring (0.19 mW at tt) with -75.8 dBc/Hz at 1 MHz in its deck had a figure of merit of
   about 159 dB, usual for an inverter ring, so the budget's ring was about 15 dB too
   optimistic. The ring and R3 make up 90% of the variance. R3 (14.4 k at ss) puts
   17.8 nV per root Hz on vctrl, which Kvco of 7.1 GHz/V turns into about -81 dBc/Hz at
   1 MHz, and the loop only suppresses it below its bandwidth. Halving R3 and doubling C3
   keeps the pole and halves that noise power, which would take the total to about
   2.53 ps (computed from the figures above, not run). It changes the filter's loads on
   the pump and the ring, so the model, the pump table and the lock runs would have to
   follow, and it was not made. The ring's deck takes the gate and vctrl sensitivities at
   low frequency, which overstates their noise above about 100 MHz and 45 MHz, and the
   devices' noises are taken as uncorrelated. The supply's noise is not in the budget.
   The ring's reference run must not drift by more than 1e-3 of a period (a check that
   the warm-up was long enough), and it drifts by 7.9e-4 on the wider ring against
   1.7e-4 on the first, so that margin is thin.

Doubled wire loads and crossings
--------------------------------

Every stated wire load doubled (``wire_scale = 2``) moves the figures below, all from
transistor runs of the schematics except the model's. Single-wire figures are from the
sign-off run of commit a79a2e3. The doubled ones are from that run for the ring, from
``signoff sim ... divider --at wire_scale=2`` on a79a2e3 for the divider, and from
``signoff sim ... pump --at wire_scale=2 --at pump_seeds=0`` and ``signoff sim ... model
--at wire_scale=2`` on commit 596427e for the static error. The pump figure is the worst
over the three window points and codes 4 to 15 without mismatch, and the model figure is
the edge model's error at N = 20 after a 50 ps step.

======  ==============  ===============  ==================  ============  ============  ============
Corner  Band overlap    Window overlap   Cell 1 / ring top   Setup, hold   Pump error    Model error
======  ==============  ===============  ==================  ============  ============  ============
tt      9.87 / 9.68%    6.97 / 6.36%     2.12 / 1.71         75.5 / 65.7%  5.85 / 5.69   2.39 / 0.55
                                                             27.3 / 38.3   ps            ps
ss      5.66 / 5.57%    5.60 / 4.22%     2.48 / 1.98         66.4 / 48.4%  6.23 / 7.56   1.46 / 3.23
                                                             37.8 / 56.9   ps            ps
ff      16.78 / 16.34%  7.22 / 7.29%     2.02 / 1.63         82.6 / 75.7%  8.58 / 7.49   2.70 / 2.13
                                                             19.5 / 26.4   ps            ps
======  ==============  ===============  ==================  ============  ============  ============

Each pair is single / doubled. These are figures of the first-cut ring, before ring
attempt 3; the README gives the same table for the present ring from the sign-off run of
commit 3f0a929. "Cell 1 / ring top" is the first CML cell's highest input
over the ring's fastest frequency. The ring loses most: at ss the locking-window overlap
and the fastest band at vpark_hi (6.33 GHz against 7.56 GHz) miss, so the model at ss
with doubled wires finds no band for N = 21 to 24 (cal_fail). The divider keeps a factor
of 1.6 or more with nominal resistors (1.3 with R 1.2x at ff), and the static error stays under 8 ps. The ring notes give the trace and
the attempts at a wider ring. Ring attempt 3, adopted since, meets the two ring rows
with doubled wires at ss (6.85% and 7.78 GHz).

The crossings of the specification's ranges were run once with ``make crossings``
(``tools/crossings.sh`` and its first form in the Makefile, on the circuits of commit
a79a2e3, since the leaf redraw that came in during the runs changes no netlist): ss at -40 C,
ff at 0.665 V and 125 C, ss with R and C 0.8x, and ff with R and C 1.2x. Each ran the
bias, PFD, pump, filter, park, ring, divider and buffer benches and the loop model. signoff
refuses ``--at res_scale`` for a deck that leaves the resistors to its cells, so at the
two passives crossings the bias, PFD, pump, filter and park decks ran through
``python3 -m vilka.spice`` with the parameters written after the deck. What failed:

* ss at -40 C: locking-window overlap 4.60% against 5% (ring). Everything else held,
  including cold start 4.80 us against 5 us and the window at vpark_hi (9.75 GHz).
* ff at 0.665 V and 125 C: pump mismatch 5.56% and window deviation 14.9% (cp), the two
  pump rows already open at the corners. Pump leakage rose to 14.9 nA against 50 nA.
* ss with R and C 0.8x: pump window deviation 27.4% and mismatch 20.2% (cp). The lower
  resistors raise iref to 17.3 uA, and code 15 then asks 138 uA, for which the pump runs
  out of headroom at the window ends. The loop model there gave 8.80 MHz and 1.56 dB.
* ff with R and C 1.2x: nothing failed. Icp R1 drift was 9.21% against 10%, the closest.

Each case is listed in ``signoff/pending``. The wider ring of ring attempt 3, adopted
since, gives 5.15% at ss and -40 C (ring notes), so the first case is met.

Ring
----

Bank not binary
   The 0.15 fF wire capacitor on each switch node sits in series with its bit when the
   switch is off and takes a larger share of the small bits. Bit 4 weighed 21.9 units
   instead of 16 and the overlap at the 15 to 16 carry fell to 2.0%. The bit capacitors
   (1.05, 1.98, 3.81, 7.48 and 14.8 fF) are now sized for binary weights with that wire
   in series.

Varactor hardly tuned
   A 20 nm varactor of 2 to 8 fins gave 1 to 3% of tuning. It is now an slvt device,
   100 nm long with 48 fins, gate on the stage output and source and drain on vctrl,
   which gives about 40% in band 0 and 10% in band 31 at tt.

Fast end short at ss
   With 8-fin 50 nm inverters the ring ran 0.64 times its tt speed at ss, not the 0.70
   the plan assumed, and band 0 reached only 7.44 GHz. A shorter channel and a larger
   bank (a span of about 4.7:1 at tt) hold both ends at every corner.

Slow-end overlap shrank at ss
   The bank grows 20% at ss and the varactor does not, so band 31 tuned 4.6% instead of
   7.4%. The varactor was enlarged by 30%, and the least overlap at ss is now 3.7%.

Doubled wire loads cut the fast end
   With narrow inverters the stated wires were a quarter of the band 0 node, so doubling
   them took band 0 at ss from 7.89 to 5.44 GHz. The ring is now twice as wide (16-fin
   60 nm inverters, twice the bank), which halves their share. Band 0 at ss with doubled
   wires is 6.39 GHz, still short of 7.5 GHz (a stretch row).

Runs too short and stray figures
   Band 0 at ss gave fewer than eight rising edges in a 1.2 ns run, so every measure
   failed. Band 0 now runs its slow end for 2 ns first, every other run is paced by a
   band already measured, and a run with fewer than eight rises is repeated at twice the
   length (see the run length of the ring bench below). ``meas ... when`` printed
   ``name = value`` lines that read as figures, so the period is measured with
   trig and targ.

Tuning too compressive for the locking window
   The first-cut varactor (slvt, 100 nm, 48 fins, gate on the stage output, source and
   drain on vctrl) tunes most steeply below the control window, because its gate only
   inverts while the output sits a threshold above vctrl. We measured d(ln f)/dV on a
   scratch deck of 13 loaded rings side by side, one vctrl level each, with ck_split
   and clk_gate on ph0 (transistors). Band 10 at tt gave 0.82 per volt at 0.18 V and
   0.43 at 0.38 V (1.9:1), and band 2 at ss 1.03 and 0.61 between 0.18 and 0.355 V.
   Three attempts followed.

   1. Higher-threshold varactors move the steep part further down. Over the same
      window lvt gave 0.75 to 0.26 per volt and rvt 0.62 to 0.09 (band 10, tt).
   2. A narrower window, 0.18 to 0.33 V, holds 1.4 to 1.5:1 with the first-cut device,
      but band 0 at ss then reaches only about 7.44 GHz at vpark_hi.
   3. The varactor gate is now coupled to the output through 30 fF and held at 0.69 vdd
      by Rvu and Rvd, with source and drain still on vctrl. This moves the steepest
      tuning into the locking window. The ring bench now gives 1.08:1 at tt and ss and
      1.12:1 at ff over the bands in use. Over the whole control window band 10 at tt
      tunes 3.2 GHz/V at 0.15 to 0.20 V and 2.4 GHz/V at 0.50 to 0.55 V
      (``benches/ring_curve.sp``, 39 s of CPU).

   The gate divider is a new noise source in the tuning path (14 k at each gate), and
   the gate's own corner near 300 MHz puts a pole and zero pair in the tuning response.
   The jitter estimate now counts the divider's noise (15% of the ring's white part at
   ss, see the jitter notes). The pole and zero pair is still not in the model.

Range at the park levels
   With the coupled varactor and the first-cut 60 nm inverters, band 0 at ss fell to
   6.82 GHz at vpark_hi (scratch deck), against 7.56 GHz. 40 nm inverters gave 9.35
   GHz there but 22.8 GHz at the top of band 0 at ff, above the 20 GHz to which cell 1
   of the divider has been run. 50 nm inverters, with every bank capacitor 20% larger
   to keep band 31 at ff under 4.96 GHz at vpark_lo, give the figures below.

Operating point and run length of the ring bench
   With ck_split, clk_gate and the bias cell in the deck, a plain ``op`` needed source
   stepping, which the deck runner counts as a failure. The park levels now come from
   a 10 ps run whose operating point starts from the ring's ``.ic``. Each band's step
   comes from the nearest faster band (60 steps a cycle at its fastest), and band 0 steps
   at 1 ps. At 9.9 ps two runs at ss stopped with "timestep too small" at vctrl after
   singular-matrix warnings at the varactor's inner drain node, so the step is held to
   6 ps or less. The cap only binds on the slow bands at ss and tt, where 6 ps is still
   over 100 steps a cycle. Band 31 at ss reads 1.49027 GHz there against 1.49047 GHz at
   4 ps.

   The frequency is read from rise 3 to rise 8 after the ``.ic`` start, and rise 8 comes
   about 7.5 cycles in. A longer run does not change the steps before that, so each run
   lasts seven cycles at 80% of the nearest faster band at the same level, and band 0
   runs its slow end first for 2 ns and paces its other levels by it. A run that shows
   fewer than eight rises is repeated at twice the length. Note that the ring has not
   settled by rise 3. At ss, band 5 at 0.515 V shortens its period from 170.7 ps in the
   third cycle to 161.7 ps in the tenth, so the bench reads about 3% below the frequency
   of the tenth cycle.

   The old bench, with ten cycles at 85% of the band's slowest and a 4 ps cap, took 268 s
   of CPU at ss and 274 s at ff on a shared machine (commit 76c0856,
   ``python3 -m vilka.spice benches/ring.sp``). The bench of commit 8d1f311 took 164 s
   at ss, 186 s at ff and 170 s at ss with doubled wires on the same machine, with 57
   to 68% of the old bench's time points. Every figure is unchanged except f_low_ghz,
   f_park_lo_ghz and overlap_pct at ss, with and without doubled wires, which the cap
   moves by 0.013%, 0.013% and 0.002 points. At tt it moves them by 0.029%, 0.030% and
   0.013 points against the CI run of commit 3f0a929, and that run took 200 s with 67%
   of the time points.

   The ring bench on transistors (``benches/ring.sp``), with the park levels read from
   the bias cell's ladder (0.18 and 0.36 V at tt):

   ============================= ======= ======= ======= ==============
   Figure                        tt      ss      ff      Limit
   ============================= ======= ======= ======= ==============
   f_low_ghz                     2.52    1.47    4.38    5.0 or less
   f_high_ghz                    13.50   9.18    19.45   7.5 or more
   overlap_pct                   9.87    5.66    16.78   3 or more
   f_park_lo_ghz                 2.55    1.48    4.47    4.96 or less
   f_park_hi_ghz                 11.43   7.95    16.07   7.56 or more
   window_overlap_pct            6.97    5.60    7.22    5 or more
   slope_spread                  1.079   1.082   1.124   1.6 or less
   ============================= ======= ======= ======= ==============

   At ss the bands in use are 0 to 4, and the least window overlap is between bands 4
   and 5. At tt they are 4 to 12. With every wire load doubled (ss, ``wire_scale=2``),
   band 0 reaches 7.10 GHz at 0.515 V and 6.33 GHz at vpark_hi, so the stretch row
   range_high_doubled is still missed (it was 6.39 GHz with the first-cut ring).

PFD
---

Reset pulse spread over corners
   The first cut gave 46, 74 and 30 ps at tt, ss and ff because the flops' state nodes
   drove the pump directly. The outputs are now buffered, and the pulse is set by a
   1-fin slvt reset driver, a 1-fin state-restore device and a 0.05 fF trim. This gives
   41, 59 and 30 ps, inside the 30 to 60 ps window with under 1 ps to spare at both
   ends.

phase_ok sampler that never fired
   Sampling with an RC-delayed copy of the up or dn pulse failed because a 40 ps pulse
   never crosses the threshold of a 120 ps RC. The RC now delays the ref and fb clocks,
   and each delayed edge opens the sampling window for its own side (up after ref, dn
   after fb). That is also what lets phase_ok see fb that leads.

Up and down paths unequal
   The ref_missing flop loads only the fb side, and the pump loads upb and dn
   differently, so the up pulse came out 4.1 ps wider at the pump. Two balance
   capacitors and one more fin on the upb pull-up bring the difference to under 0.1 ps
   at every corner.

vctrl step on reference loss at ss
   With the reference stopped, ref_missing rises on the second fb edge (3.25 ns), but
   vctrl still settles 25 mV low at ss against the 20 mV limit. ref_missing turns off
   the pump's mirror gates, whose large gates discharge slowly, rather than its switches.
   This is open and listed.

Reset pulse with no margin at ss and ff
   The pulse sits at 30.3 and 59.1 ps at ff and ss, and its 1-fin devices set it, so
   mismatch alone can take it out of the window. On these models the delay of a loaded
   gate spreads about 1.65:1 from ff to ss (slvt, fixed load; lvt 1.68, rvt 1.74, lvt
   at 80 nm 1.84), and the 0.15 fF wires, which follow cap_scale, add to that on small
   nodes. The middle of the window (42 ps) at both ends would need 1.4:1, so equal
   margins are the best on offer. We built that: three slvt stages of 6 fins (the first
   two 74 nm long) in place of the 1-fin reset driver, 4 to 6 fins on the loop devices,
   no trim capacitor. The PFD bench gave 40.6, 54.1 and 32.8 ps at tt, ss and ff, and
   30 seeds in the pump bench 49.6 to 54.8 ps at ss. Two things undid it. The pump
   bench at ss read 61 ps at 3 sigma (vpark_hi, code 5), and its worst seeds were the
   ones with the shortest pulse. Seed 13 gave -46.8 ps with a 49.6 ps pulse and
   +1.1 ps with the first-cut PFD (58.6 ps), so at ss the pump needs a pulse near
   60 ps before its up branch delivers its charge. And at ff the pump bench stopped
   with "timestep too small" at the first reference edge whenever the delay stages
   were 60 or 74 nm long (20 nm stages ran). The reset path is therefore back to the
   first cut, the row stays open, and the pump's turn-on at ss comes first. A later
   try set the delay with a resistor in the reset path. It gave 51 to 55 ps at ss in the
   pump bench, but at ff that bench stopped with "timestep too small" at node rst, so it
   was taken back out too. Earlier
   tries gave wider spreads: 2-fin stages 80 nm long (1.81:1) and more 2-fin stages
   (1.72 to 1.75:1). In the same scratch runs, 4-fin stacks on the state nodes cut the
   mismatch of the up and down widths from 2.4 to 1.4 ps (1 sigma) at ss.

vctrl step on reference loss, second look
   With the locking-window bias, the reference-stop bench read 23.1 mV at ss and
   15.1 mV at ff (no longer out of the window at ff). Node voltages at ss showed the
   cause. The dn pulse of about 3.3 ns before ref_missing rises pulls vctrl1 from 0.333
   to 0.107 V on C2, and ref_missing then cuts the mirrors within 0.5 ns. But dn stayed
   high, so the down switch tied the pump's large source node to vctrl1, and the bench
   read vctrl at 36 to 39 ns while it was still climbing back (0.320 V against 0.325 V
   on C1). Two changes followed. ref_missing now opens the dn drive in the PFD (N72 in
   series with N25, N73 to ground), which gave 21.3 mV, since most of the error was the
   recovery. Read over the fourteenth cycle after the stop (55 to 59 ns) instead, the
   step is 9.6, 7.3 and 14.4 mV at tt, ss and ff (transistors), and the largest
   excursion at the ring's vctrl is 188, 140 and 256 mV. We kept the bench's read at the
   eighth cycle, since moving the read is not a mend. With the final cells it reads
   14.1, 20.5 and 14.9 mV at tt, ss and ff there (``python3 -m vilka.spice
   benches/ref_stop.sp`` at each corner), so the row stays open at ss until vctrl
   recovers faster after the stop. The series
   device (N72, with N73) moves the up and down width difference to -1.1, -1.4 and
   -0.9 ps at tt, ss and ff (PFD bench). A fifth fin on the dn pull-down overshot
   (+1.4 ps at tt, tried with the centred reset path), so it stays at four.

vctrl step on reference loss, traced to the dn charge
   At ss with the 4 k filter the node voltages showed that the whole step is the charge
   the pump removes in the 3.27 ns of dn before ref_missing (0.360 pC). The pump is cut
   cleanly once ref_missing rises, and the filter's total charge then holds within
   0.01 mV, so nothing is injected afterwards. Of the 20.5 mV read, 6.6 mV is charge lost
   for good and 13.9 mV is vctrl still recovering through R1 and R3. About a quarter of
   the charge comes from the dummy servo, which lifts the down current from 90 to 124 uA
   while dn runs alone. Three pump changes cut that share (servo tail halved, servo
   switched off on a long dn, servo inputs held on a long dn) and gave 17.6, 15.2 and
   16.6 mV at ss, but each raised the up/down mismatch of the cp bench (12.0, 19.0 and
   9.2% at ss, and 19.7 and 38.2% at tt and ff for the third), so none was kept. The 2 k
   and 80 pF filter then met the row with the pump as it was (5.8, 6.1 and 8.5 mV at tt,
   ss and ff, ``ref_stop`` bench, transistors).

Doubled wire loads cost a quarter of band 0 at ss
   With every wire load doubled the ring bench gave 7.10 GHz at the top of band 0 at ss
   against 9.18 GHz, 6.33 GHz at vpark_hi against the 7.56 GHz that the bracket test needs
   at N = 24, and a locking-window overlap of 4.22% against 5%. A copy of the ring with
   parts that can be switched out, calibrated at 12.7 ps of period per fF on each phase
   node, split the band 0 node at ss (window top) into 3.45 fF of inverters, 2.55 fF of
   stated wires, 1.65 fF of varactor through Cc, 1.37 fF of bank with every switch off
   and 0.30 fF of loads. The wires are as large as the whole fixed share, so doubling
   them makes the period 29% longer. The phase-node wires give 61% of that and the
   0.15 fF wires inside each stage 37%, because in band 0 each sits in series with a much
   larger bit capacitor or with Cc. The loss is 23% at ss, 19% at tt and 15% at ff,
   since the wires follow cap_scale and the devices do not.

Ring attempt 1, twice as wide
   Every stage device, bank bit and varactor part was doubled (32-fin inverters, bits of
   2.52 to 35.52 fF on switches of 4 to 64 fins, a 96-fin varactor through 60 fF, Rvu and
   Rvd at 10 k and 22 k), with the wires left as they are. With doubled wires at ss the
   ring bench gave 9.33 GHz at the top, 8.10 GHz at vpark_hi and 5.12% window overlap.
   With single wires the window overlap at ss fell from 5.60 to 4.86%, because the faster
   ring moves the bands in use at ss to 1 to 6, and band 6 has more bank capacitance
   switched in, so it tunes less across the window. Not kept.

Ring attempt 2, wider with a stronger varactor
   Attempt 1 with the varactor branch 12.5% larger (108 fins through 67.5 fF) met every
   ring row at tt, ss and ff with single and doubled wires (ring bench, transistors). At ss
   with doubled wires it gave 9.05 GHz at the top, 7.78 GHz at vpark_hi and 6.85% window
   overlap, and with single wires the least window overlap rose to 8.10, 6.80 and 8.26% at
   tt, ss and ff. At ss and -40 C it gave 5.15% where the present ring gives 4.60%. The
   costs are twice the ring current (0.39 against 0.19 mW at tt, so about 1.3 mW for the
   PLL), a slope spread of 1.22 at ff against 1.12, and 2.25 times the varactor on vctrl.
   The varactors' return current then puts a ripple of 18 mV at tt and up to 30 mV at ff
   on vctrl in the fit's ring deck (100 ohm source and C3), at three times the ring
   frequency. The fit finds each step of its staircase where vctrl first crosses halfway
   to the next level, so the ripple cut band 0's first step short and the fit stopped
   ("band 0: 0 rising edges at 0.15 V"). Averaging vctrl over one ring period before the
   crossing let the tt and ss fits through. On them the model bench gave 7.95 to 10.51 MHz,
   1.21 dB and a 4.51 us cold start at tt, and 9.79 to 13.89 MHz, 0.84 dB and 4.69 us at
   ss, and the lock bench locked on transistors at tt and ss (static phase error 2.64 and
   1.02 ps, spur -91.8 and -90.5 dBc, model error 1.7 and 5.2%, 1.30 mW at tt), with a
   new pump table. At ff the ring's start-up still crossed the threshold and the fit
   stopped, so the loop was not closed on this ring at ff, and the ring stays as it was
   until the fit reads its staircase at every corner. The doubled-wire rows
   window_overlap_doubled and range_park_high_doubled stay open at ss.

Ring attempt 3, the wider ring with a fit that reads through the ripple
   Ring attempt 2 was built again in ``cells/ring_stage.sch`` from its recorded sizes:
   32-fin inverters at 50 nm, bits of 2.52 to 35.52 fF on switches of 4 to 64 fins, a
   108-fin varactor through 67.5 fF, and Rvu and Rvd at 10 k and 22 k. The gate stays at
   0.69 vdd, and 6.9 k into about 90 fF puts its corner near 260 MHz. The fit now finds
   each step of its staircase on vctrl averaged over one ring cycle (a window ending at
   every sixteenth of a cycle of ph0's rising crossings), fits the dwell and the step
   delay to all the steps, and checks every settled level against its point, so a
   missing step fails instead of shifting the others (measurement code).

   On the present ring at ss the new read moved the fit's parameters by at most 0.021%,
   all of it in band_freq (``python3 -m vilka.fit`` at ss before and after the change,
   220 and 238 s of CPU). On the wider ring the fit's ring deck carries 22.9, 13.6 and
   35.8 mV peak to peak of ripple at tt, ss and ff (band 0 at 0.15 V, where the first
   step is 21 to 39 mV), and the old first crossing would have read a wrong dwell for
   bands 0 to 6, 0 to 1 and 0 to 24. With the new read no band needed the retry at the
   finer time step at any corner.

   The ring bench (``python3 -m vilka.spice benches/ring.sp --corner C --param
   wire_scale=W``, transistors) gives, single / doubled wires:

   ===================  ===============  ===============  ===============  ==============
   Figure               tt               ss               ff               Limit
   ===================  ===============  ===============  ===============  ==============
   f_low_ghz            2.54 / 2.50      1.49 / 1.46      4.38 / 4.32      5.0 or less
   f_high_ghz           15.09 / 13.33    10.60 / 9.05     21.06 / 19.26    7.5 or more
   overlap_pct          11.32 / 11.22    6.65 / 6.65      18.94 / 18.70    3 or more
   f_park_lo_ghz        2.57 / 2.53      1.50 / 1.47      4.48 / 4.41      4.96 or less
   f_park_hi_ghz        12.45 / 11.20    8.91 / 7.78      17.09 / 15.86    7.56 or more
   window_overlap_pct   8.10 / 8.11      6.80 / 6.85      8.26 / 8.23      5 or more
   slope_spread         1.120 / 1.123    1.091 / 1.070    1.217 / 1.218    1.6 or less
   ring_power_mw        0.386 / 0.385    0.235 / 0.234    0.650 / 0.649
   CPU                  219 / 255 s      230 / 225 s      284 / 284 s
   ===================  ===============  ===============  ===============  ==============

   At ss and -40 C (``signoff sim signoff/vilka.toml ring --corner ss --at temp=-40``,
   447 s of CPU for both runs) the locking-window overlap is 5.15% with single wires and
   5.62% with doubled ones, and every other ring row holds. The other crossings, and ss
   at 25 C, were not run on this ring. The divider bench
   (``benches/divider.sp``, transistors) reads a ring top of 17.27, 12.21 and 23.80 GHz at
   tt, ss and ff, so cell 1 (31.5, 25.0 and 43.0 GHz) stays 1.8 times above it or more,
   with no ratio error, setup 75.5, 66.4 and 82.6% and hold 27.3, 37.8 and 19.5 ps (274,
   260 and 280 s of CPU). The leakage of the whole vctrl net at ss is 16.4 nA (13.7 pump,
   2.7 park, 0.01 ring; ``vctrl_leak`` bench, 141 s of CPU).

   The pump table made from the tt fit (``python3 -m vilka.pump_table``, 217 s of CPU
   with the fit) now holds 107 to 120. The model bench (``python3 -m vilka.benches.model``
   on the fit at each corner, model figures) gives:

   ==========================  ===============  ===============  ===============
   Figure                      tt               ss               ff
   ==========================  ===============  ===============  ===============
   Bandwidth, N = 16 to 24     7.95 to 10.51    9.79 to 13.89    8.12 to 9.92
                               MHz              MHz              MHz
   Peaking                     1.21 dB          0.84 dB          1.64 dB
   Cold start                  4.51 us          4.69 us          4.41 us
   Codes over N                4 to 6           4 to 5           5 to 8
   Static error, N = 20        2.41 ps          1.67 ps          3.21 ps
   CPU                         38 s and the     248 s, 201 s     253 s, 215 s
                               217 s tt fit     of it the fit    of it the fit
   ==========================  ===============  ===============  ===============

   At N = 20 the controller picks band 8 and code 5 at tt, band 2 and code 4 at ss, and
   band 19 and code 6 at ff. With every wire load doubled (``signoff sim
   signoff/vilka.toml model --corner tt,ss,ff --at wire_scale=2``, 757 s of CPU for the
   three with their fits) every N calibrates and locks at every corner, where the
   present ring found no band for N = 21 to 24 at ss (doubled wire loads, above). The bandwidth is 8.35 to 10.61,
   10.32 to 13.12 and 7.81 to 9.71 MHz, the peaking 1.18, 0.82 and 1.72 dB, the cold
   start 4.49, 4.73 and 3.36 us and the static error at N = 20 0.45, 5.96 and 1.87 ps at
   tt, ss and ff. The logic bench (``python3 -m vilka.benches.logic``, 44 s of
   CPU) first failed its drift case, because band 8 at tt spans 0.90 to 1.25 times the
   N = 20 target over the control window and followed every drift the case tried, up to
   10%. The case now goes on to 15% and drifts by 12%, loses lock, calibrates again to
   band 10 and relocks 6.60 us after the loss, and the bench reads 0 failures.

   The lock bench (``python3 -m vilka.benches.lock``, the three corners side by side)
   locked at every corner:

   ==========================  ===========  ===========  ===========
   Figure                      tt           ss           ff
   ==========================  ===========  ===========  ===========
   Locked, lock flag           1, 1         1, 1         1, 1
   Static phase error          2.64 ps      1.02 ps      3.15 ps
   Reference spur              -91.9 dBc    -90.5 dBc    -90.1 dBc
   Power (ten cycles)          1.30 mW      1.02 mW      1.76 mW
   Model against transistors   1.39%        5.23%        1.84%
   CPU, fit from the cache     1078 s       1122 s       1099 s
   ==========================  ===========  ===========  ===========

   The bench now also reads vctrl's content (peak). In the settling run's hold window,
   with the transistor PFD, pump and filter and the fitted ring, the tone at the
   reference is 2.8, 2.6 and 4.3 uV at tt, ss and ff, which through Kvco gives -91.9,
   -90.5 and -90.1 dBc, within 0.1 dB of the spur read from the stand-in's phase. In the
   whole transistor deck over the last six free-running fb periods before the release
   (PFD in reset), the tone at the divided clock is 1.1, 1.8 and 4.1 uV, while the ring's
   harmonics are 0.25, 0.30 and 0.23 mV (first), 0.12, 0.16 and 0.09 mV (second) and
   4.32, 3.43 and 8.81 mV (third). Over the ten cycles after the 60 ps step the third
   harmonic reads 3.67, 3.14 and 7.96 mV, and the reference tone 72, 30 and 55 uV, most of
   which is the step's own correction. The ring's ripple falls on the harmonics of the
   carrier, not at the reference offset, so it makes no reference spur. At the reference
   the -32 dBc row would need 2.74, 2.20 and 3.47 mV at tt, ss and ff, over 800 times
   what the loop puts there, so the spur needs no local decoupling on vctrl.

   Nothing failed on the wider ring apart from the logic bench's drift case above, so it
   was adopted. It costs twice the ring's power (0.39 mW at tt against the 0.19 mW recorded
   for the present ring in ring attempt 2, and 1.30 mW for the PLL in the lock bench
   against 1.12 mW in the sign-off run), a slope spread of 1.22 at ff against 1.12, and
   2.25 times the varactor on vctrl. The lower Rvu and Rvd and the larger varactor change
   the gate divider's noise in the tuning path, which has not been simulated.

Charge pump and bias
--------------------

Bias mirror drawn without its diode
   The beta multiplier's PMOS had its drain on a spare node, so the loop had no diode
   and iref fell to 2.9 uA at 125 C. The diode connection was restored.

Second operating point from the CTAT resistor
   A resistor from the NMOS diode gate to vss, meant to add a CTAT current, let the
   loop settle in a low-current state with the start-up leg half on. It was removed, so
   the first cut is PTAT only and Icp R1 moves +35% at ss and -20% at ff. The CTAT part
   came back later as a leg of its own (see below).

Soft knee of the current sources
   Even at 0.1 uA a fin a FinFET source delivers 10 to 12% less at 0.12 V across it
   than at 0.35 V. The mirrors were lengthened to 60 nm, and code 15 still misses the
   10% window at the top of the window.

Break-before-make in the down branch
   Driven straight from dn and dnb, the down branch opened its dummy switch before the
   main switch closed and took about 1.1 fC from vctrl each cycle (18 ps of static
   error). Each dummy switch is now driven by a local inverter of its main switch's
   gate, so both branches make before they break.

Dummy node multiplied the mirror mismatch
   A diode pair holding the dummy node let it sit 10 to 20 mV from vctrl, and 30 seeds
   gave 32 ps at 3 sigma. A small servo now holds the dummy at vctrl1 and trims the down
   current to the up current, which gives 7.4 ps at tt.

Pump-off leakage of 0.55 uA at ss
   With en low the reference still pulled 12.5 uA, so the up source stayed partly on
   and leaked through the off switch. The enable now cuts the reference and the servo
   stays powered, so the off switches see almost no voltage: 9.6 nA at ss.

CTAT leg outside the beta multiplier's loop
   The CTAT current is now made beside the loop, not inside it. N11 copies the PTAT
   current into N12, whose Vgs N13 holds across Rc, and N14 mirrors the Rc current out.
   N11 always pushes current into N12's drain, so the leg has no zero-current state of
   its own, and the loop keeps the start-up leg it had. iref and vbn_cml each take 6/8
   of the PTAT leg plus a 1:1 copy of the CTAT leg. On these models kt1 is zero, so a
   device's Vgs at moderate density hardly moves with temperature. With a 4-fin lvt
   N12 the leg's current rose 9.7% from -40 to 125 C, and only a 32-fin slvt device
   in deep weak inversion (about 0.16 uA a fin) falls, by 23%. Rb went from 7.45 k to
   15 k, so the beta multiplier carries 5.2 uA. These sizes came from a scratch deck of
   the cell alone on a 100 ns supply ramp at six temperatures, on transistors.

Bias bench steps
   With the CTAT leg in, the copy started from the zero-current state stopped with
   "timestep too small" at ng within the first nanosecond, at a 100 ps largest step.
   The bench now limits the step to 20 ps. The copy then starts in under 1 ns. Each
   temperature run stops 20 ns after the end of the 100 ns supply ramp, at 120 ns in
   place of 160 ns, and reads every iref the same to six digits. The bench of commit
   d6d4eeb took 28 s of CPU at ss and 26 s at ff, against 36 and 38 s before.

iref and Icp R1 over corners
   Figures from ``benches/bias.sp`` on transistors, with iref into the pump's input
   diode. iref is read at the corner's own temperature, and the drift is the spread of
   iref (largest over smallest, less one) from -40 to 125 C at that corner's process
   and supply. The CML figure is a
   4-fin lvt copy of vbn_cml at 0.35 V (a scratch deck). Because Rb and Rc follow
   res_scale, iref now moves against R, and Icp R1 stays within 1.5% over the three
   corners. The same holds for a CML tail against its load resistor.

   ====== ========= ================ ================ ============= ============= ===================
   Corner iref (uA) iref x res_scale Icp R1 drift (%) Start-up (ns) CML tail (uA) First-cut tail (uA)
   ====== ========= ================ ================ ============= ============= ===================
   tt     12.43     12.43            4.0              0.4           12.26         12.41
   ss     10.38     12.46            3.4              0.6           10.22         13.65
   ff     15.78     12.62            3.7              0.3           15.56         12.45
   ====== ========= ================ ================ ============= ============= ===================

   The bench took about 31 s of CPU a corner. The cell draws 37 uW at tt with its
   ladder.

Park through the ladder too slow for the bracket test
   The pump's park switches tied vctrl1 to the bias ladder, about 35 k, so C1 charged
   through R1 plus the ladder, over 1 us at ss. The park is now a buffer of its own
   (``park_buf``), a two-stage amplifier in unity gain on vctrl1, and the pump's park
   switches are gone. The selects pick the level into the amplifier's gate, so the
   ladder carries no current, and the levels are still read by name from the bias.
   The first stage is a pmos slvt pair on an slvt nmos mirror, the second a class A
   stage of 384 fins each side with Miller compensation (0.3 pF, 1 k). In park it draws
   about 0.6 mA, only while the sequencer parks. Four attempts led there, each judged
   at ss from the window top to vpark_lo, the slowest case:

   * An nmos slvt pair: at 0.18 V its tail sat at 18 mV, and vctrl settled 2.5 mV off
     at tt (scratch deck, transistors).
   * An lvt nmos mirror: its 0.29 V diode left the pair 65 mV of drain-source voltage
     at ss, so the first stage gave a gain of about 5 and vctrl sat 3.7 mV off.
   * The slvt mirror with 128 and 256 output fins: 6.2 and 3.1 mV off 115 ns after
     the select (Rout of about 130 and 60 ohm while C1 still draws 50 uA).
   * 384 output fins: 1.6 mV off at 115 ns.

   With the output switches alone, the buffer leaked 39 nA into vctrl1 at ss when off.
   Two small devices now pull the switches' inner nodes to the far rail, so the
   switches are reverse biased, and the off leakage is under 3 nA at every corner.

   The park bench (``benches/park.sp``, transistors, bias, buffer and filter with the
   varactor gates as 60 fF) steps to each level from both window ends with the whole
   filter charged there. vctrl is within 2 mV of the level 26.8, 56.1 and 17.0 ns after
   the select at tt, ss and ff, against the 115 ns that cold start allows. The output
   resistance, from a 40 uA step at vpark_mid, is 3.8, 15 and 1.7 ohm. This is the
   model's park_resistance. The buffer's own offset is not in these figures: with 16-fin
   inputs its mismatch gives about 5 mV (1 sigma), which moves the level, not the
   settling. The bench takes about 3 minutes of CPU a corner.

Park buffer short of sink current with the 2 k filter
   Parking C1 through R1 draws the level step over R1, so halving R1 doubled the current
   the buffer must sink at vpark_lo. At ss, stepping from the window top to vpark_lo, vctrl
   was still 2.45 mV off 249 ns after the select with R1 at 2 k and C1 at 80 pF, and
   reached 2 mV only after 143 ns with 2.67 k and 60 pF (park bench, transistors). The
   output stage and its sink switch are now twice as wide (768 fins each side, 512-fin
   switch), so the buffer draws about 1.2 mA while it parks. The park bench reads 27.6,
   46.7 and 17.7 ns at tt, ss and ff, and 1.9, 8.1 and 0.86 ohm. The vctrl-net leakage
   at ss is 16.4 nA (``vctrl_leak`` bench), against 15.9 nA before.

Leakage of the whole vctrl net
   ``benches/vctrl_leak.sp`` holds vctrl1 at 0.15 V, mid-supply and vdd - 0.15 V with
   the pump at code 4 and en low, the park buffer off, the filter, and the ring of
   ``spice/ring.sp`` running at band 8. Each block's current is read through its own
   zero-volt source and averaged over 40 ns of whole ring cycles. A first version
   averaged 5 ns and read up to 87 nA for the ring at ff, which was the ripple of the
   varactor current, not leakage. The worst sums (transistors) are 2.6, 15.9 and
   7.1 nA at tt, ss and ff against 50 nA. At ss the disabled pump gives 13.7 nA at the
   window top and the park buffer 2.2 nA; the varactor gates and the ring's share stay
   under 0.7 nA at 125 C. The 6.9 nA read for the ring at -40 C is the averaging floor.
   The bench takes about 2 minutes of CPU a corner.

Pump window judged against the tt currents
   The cp bench judged each code against 50, 100 and 187.5 uA, the tt values. Now that
   the bias moves Icp as 1/R on purpose (Icp R1 flat), that read the corner's intended
   shift as a window error (32% at ss, 49% at ff). Each code is now judged against its
   own mid-window current. With the locking-window bias the bench (transistors) gives
   9.8, 16.2 and 13.1% over the window and 3.9, 8.8 and 13.2% up/down mismatch at tt,
   ss and ff. At ss code 15 loses 17% of its up current at the window top, where the
   up source and its 24-fin switch share 0.15 V. At ff the down current runs 11 to 13%
   high at the window bottom for every code, so the servo does not hold the dummy
   there. No change to the pump was tried in this round.

Pump mismatch traced to the servo and to the window top
   We read the branch currents and node voltages of the cp bench for each setting
   (transistors, present pump). At ff the servo does hold the dummy. At code 4 and the
   window bottom the dummy averages 0.151 V, and vctrl1 takes 40.2 fC up and 39.6 fC down
   a cycle. The bench's 600 ps pulses reach the dummy one at a time, though, so it swings by
   I x 0.6 ns / Cd (0.12 to 0.18 V at code 4, 0.07 to 0.27 V at code 15). A loop time
   constant of 1 to 2 ns lets the servo follow that ripple. The down current is 42.7 uA into
   the dummy during the up pulse and 74.5 uA into vctrl1 late in the down pulse, against
   65.4 uA up. At ss and the window top the up source has 87 mV and its 24-fin switch 63 mV
   at code 15. A 60 nm lvt pmos at 0.37 uA a fin gives 0.81 of its current at 85 mV, so the
   up current falls to 127 uA. The servo tail sits 66 mV under vdd and cannot cut the down
   current far enough. The dummy drifts 72 mV under vctrl1, where the up source still gives
   141 uA, and the servo matches the down current (139 uA) to that.

Pump attempt 1, degenerated servo (not kept)
   To slow the servo within a cycle and keep its range, we split the tail into two 16-fin
   halves with 40 k x res_scale between the pair's sources, so gm falls to about 2/R. On the
   cp bench (transistors) ff improved to 7.6% window and 2.5% mismatch. tt gave 9.8% and
   4.2%, and ss got worse at 17.0% and 12.5%. The lower gain leaves the dummy further from
   vctrl1 (0.41 V against 0.515 V at code 15 and the top), so the headroom error at the top
   grows. Leakage with en low was 1.3, 9.6 and 1.0 nA at tt, ss and ff. The pump bench's
   sweep at ss (nominal, no seeds) gave 8.1 ps at the worst setting against 6.2 ps.

Pump attempt 2, headroom at the window top (not kept)
   The up source was given half the density (N10, N11 and N12 at 256, 1024 and 256 fins)
   and the up switches 48 fins (their local inverter 8 fins). At ss and the top the switch
   then drops about 36 mV and the source keeps 0.11 V. The window came to 7.0, 8.0 and
   15.8% at tt, ss and ff, and the mismatch to 6.0, 5.8 and 12.2%. ff is unchanged because
   the servo still follows the ripple. tt now misses the match row at code 4 and mid window
   (52.0 uA up and 49.0 uA down, against 50.9 and 49.4 uA before). This is probably the
   servo ripple again, but we did not trace it further. Pump-off leakage at ss rose from
   9.4 to 17.5 nA with the doubled off switch and source. The pump bench's sweep at ss
   (nominal, no seeds) gave 7.6 ps at the worst setting against 6.2 ps.

Pump attempt 3, both changes (best on the cp bench, not kept)
   We combined attempt 2's up side with the same halving on the down side (N13 256 and N14
   1024 fins, down switches 64 fins, their inverter 8 fins), a 64-fin servo load mirror for
   a lower diode voltage, and attempt 1's degenerated tail. On the cp bench (transistors)
   the window is 7.4, 9.9 and 7.6% and the mismatch 3.2, 6.2 and 3.4% at tt, ss and ff.
   The window row is met at every corner and the match row still misses at ss. There the
   degenerated servo is slow and weak, because its gm is lowest at 125 C and R and Cd are
   at their largest. At code 4 and mid window the dummy is 33 mV under vctrl1 and still
   moving 2.4 mV a cycle at the end of the 24 ns setting, and it takes 65.4 fC up against
   62.8 fC down in the last cycle. At the top with code 15 it sits 100 mV under vctrl1.
   The pump-off leakage at ss is 18.8 nA on the cp bench, and the whole vctrl net gives
   25.3 nA (vctrl_leak), against 9.4 and 15.9 nA before. ref_stop at ss reads 16.2 mV
   against 20.5 mV before (4 k filter). The pfd bench is unchanged because it contains no pump.
   The pump bench at ss rules the attempt out. The worst zero-charge offset of the sweep is
   16.1 ps (vpark_mid, code 4) against 6.2 ps, and over the 30 seeds the static phase error
   is 50.7 ps at 3 sigma against 17.1 ps, with sigma up from 3.4 to 11.0 ps. The likely
   causes are the servo's lower gain and the mismatch of the split tail, which the resistor
   turns into input offset. The pump was left as it was.

Pump bench at one point
   The pump bench measured one vctrl and one code after two warm-up cycles. It now
   sweeps the three park levels (read by name from the bias, so the locking window the
   loop actually locks in) and every code from 4 to 15 without mismatch, and then runs
   the sweep's worst setting over the 30 seeds. The figure is that setting's
   ``|mean| + 3 sigma``. Each setting has two measured cycles at -20 and +20 ps. A code
   or level changes just after the measured window of the cycle before, because changing
   it half a cycle early put the switching charge into the measurement (0.25 ps). After
   a code change one settle cycle is enough (offsets after one and three cycles agreed
   to 0.02 ps in the tt sweep). After a level change the servo slews the 1 pF dummy node,
   and the bench waits 10 cycles (3 cycles left 0.3 ps). We chose the locking window over
   the control window because calibration puts the lock point there, and at the control
   window's top the first run at tt read 23.5 ps at 3 sigma where the loop does not lock.

   Most of the bench's time went into warm-up, which is the servo bringing the dummy
   node up from 0 V. A run at ss, seed 1, vpark_lo and code 4 with a pair of measured
   cycles every third cycle read 0.63 ps at cycle 2, 3.217 ps at cycle 5, 3.264 ps at
   cycle 8 and 3.265 ps from cycle 11 on, so the sweep now warms up for 8 cycles instead
   of 20. The sweep also reads the dummy node at the end of each setting, and a seeded
   run starts that node at the level of its setting with an initial condition. From
   there, at the same seed, 3 warm-up cycles read 3.261 ps and 4 read 3.267 ps, so a
   seed warms up for 5 cycles and its reset pulse is read on the last of them. A seeded
   run is 7 cycles long, against 25 for two settings with 20 warm-up cycles. A 10 ps
   largest time step in place of 4 ps moved the offset by 0.7 ps and the pulse by
   0.9 ps, so the step stays.

   ======  ==================  ======================  ================  ==============  ===========
   Corner  Sweep worst (ps)    Seeds, worst setting    Reset pulse (ps)  CPU before (s)  CPU now (s)
   ======  ==================  ======================  ================  ==============  ===========
   tt      5.85 (vpark_lo, 4)  15.53 ps (vpark_lo, 4)  38.9 to 42.4      947             350
   ss      6.23 (vpark_lo, 4)  17.07 ps (vpark_lo, 4)  56.0 to 61.9      946             403
   ff      8.58 (vpark_lo, 4)  16.51 ps (vpark_lo, 4)  28.6 to 31.0      938             404
   ss, 2x  7.56 (vpark_lo, 4)  no seeds                77.9 nominal      173             164
   ======  ==================  ======================  ================  ==============  ===========

   All figures are transistors (bias, PFD and pump). The figures and "CPU before" come
   from the sign-off run of commit 3f0a929, with the two worst settings and 20 warm-up
   cycles. "CPU now" is the bench as it is (``python3 -m vilka.benches.pump`` at each
   corner, and ``signoff sim`` of the pump bench at ss with ``wire_scale = 2`` and
   ``pump_seeds = 0`` for the doubled wires), and its figures equal the ones above to the
   digits shown (15.532 against 15.533 ps at tt, 17.069 against 17.068 ps at ss, 16.512
   against 16.513 ps at ff). Every seed's offset agreed with the sign-off run's to
   0.002 ps at every corner, and every reset pulse to the 0.01 ps printed. Two sweep
   values at vpark_mid moved (codes 7 and 11, by 0.018 and 0.032 ps at tt, 0.011 and
   0.005 ps at ss, 0.089 and 0.055 ps at ff), which we take for a different time step
   history, since those settings now start 12 cycles earlier. We did not trace that
   further, and no worst setting moved. The doubled wires were run at ss only. The
   seeds' sigma is 3.0, 3.4 and 2.6 ps at tt, ss and ff. The sweep is now the larger
   part of the bench (147 s from its deck to its log at ss), and a seeded run takes
   about 8 s.

Static phase error at ss traced to its parts
   The first-cut lock run read 26.2 ps at ss. From the block benches at ss
   (transistors, present PFD), the pump and PFD together give a zero-charge offset of
   +6.2 ps at vpark_lo and code 4, falling to -2.0 ps at code 15, +2.9 to -0.6 ps at
   vpark_mid and -1.6 ps at vpark_hi; their mismatch adds 10.2 ps at 3 sigma at the
   worst setting. The PFD's own width difference (-1.4 ps in the PFD bench) is inside
   those figures, and the whole vctrl net's leakage (15.9 nA at most, at the window top)
   adds 1.2 ps at code 4, 0.3 ps at vpark_hi. That sums to 18.3 ps or less at the
   settings calibration uses. The first-cut lock bench chose its code from the Kvco it measured
   and locked where that put it, so we cannot place its point in this table; the lock
   run must be repeated with the controller's codes. The centred reset pulse showed how
   much the pump at ss depends on a long pulse (61 ps at 3 sigma with 54 ps), so the
   pump's up branch turn-on is the part to mend next.

Divider
-------

Latch without regeneration
   The first tailless latch (2.4 k loads against 3-fin lvt pairs) sat at its symmetric
   point, since gm R stayed below one at 0.7 V. The loads are now 8 k (12 k in cell 2),
   which gives a bistable latch with about 0.45 V swing.

Shared clock devices joined latches
   With one clock device per phase for all four latches, an idle footer node connected
   two latches and the master lost its state. The same fault made the CMOS cell fail
   every ratio at ff. Every latch now has its own footer.

Ratioed AND with resistor loads
   A 2:1 ratioed AND pulls both outputs low with resistor loads, and a mid-swing
   reference on the set side failed at ss. The merged AND is now a full differential
   pair with the OR of the second input on one side and a clocked pmos pull-up that
   settles the conflicting case. An unclocked first version of that pull-up disturbed
   the hold, so it is now in series with a pmos on the clock.

Cell 2 on CML levels and a low level-shift threshold
   Cell 2's footers driven straight from cell 1 (low level about 0.25 V) never turned
   off. Two cml2cmos inverters now give cell 2 rail clocks, and cml2cmos uses an rvt
   nmos against an slvt pmos so that it switches near 0.42 V, above the CML low level.

Gap between the ring clock phases
   With ckp made from ckn by one more inverter, both were low together at the master's
   sample-to-hold edge. ck_split now makes ckp with two inverters and ckn with one
   inverter and an always-on pass gate, so the phases cross near mid supply.

Retimer data not launched at a fixed delay
   In an earlier cell 1, modout followed a late modin from cell 2, so the data change
   at the retimer moved with N (setup from 31 to 69% of the period at tt). With the
   final cells the worst setup is 66% at ss.

Swing that followed the resistors
   The design review (finding R9) found that the whole divider gave no fb edge at ss
   with R 0.9x (N = 20, 6.25 GHz). Without a tail the latch's low level is
   vdd Ron / (Ron + R), 0.30 V at R 0.8x, and the single-ended cml2cmos inverters that
   clock cell 2 stopped. Every CML latch now has a tail shared by its two clock
   switches, and cml2cmos is a differential pair with a mirror load and an output
   inverter, so it switches on the sign of the CML difference at any common mode. The
   attempts below led to the present sizes.

Tails from the bias with the first-cut pairs (attempt 1)
   Tails mirrored from the bias's vbn_cml (30 fins at 40 nm, 4k loads) under the
   first cut's 4-fin lvt pairs, 4-fin clock switches and 3-fin hold pairs left cell 1
   balanced at ss with R 0.8x, with no division at 4 and 6 GHz (cell 1 with its loads,
   transistors). The tail sat at 0.07 V, and the hold pair's gm R fell below one.

Tail current that grew where headroom shrank (attempt 2)
   With 6-fin slvt pairs, 8-fin slvt clock switches and 6-fin hold pairs, cell 1 alone
   divided by 2 and 3 at 9 GHz at ss and at 18 GHz at ff, but the whole divider at ss
   with R 0.8x divided N = 17 by 18 at 9 GHz (transistors). The bias's PTAT current
   goes as about R^-1.4 and rises hot, so at ss with low R the tails asked for more
   current than the 0.665 V stack could carry (the tail node sat at 0.07 V). The
   swallow-latch fault described below was still in the cells then and may have added
   to the failure. Halving the lone input devices of the
   merged gates (N2, N15) made it worse: cell 1 lost its divide-by-3 at ss.

Local tail reference (attempt 3)
   Cell 1 now holds its own reference, 30k from vdd into a 4-fin diode, shared with
   cell 2 and the converters through vbn_cml. The swing is then
   (vdd - Vgs) R_load / R_ref, which is flat over the resistor spread and lowest at
   ss, where headroom is shortest. With 4k loads and 30-fin tails cell 1 still lost
   its divide-by-3 at ss with R 0.8x, with 6k and 20 fins it failed by 2 at 18 GHz at
   ff with R 1.2x, and 5k with 24 fins (12 fins and 10k in cell 2) divided at every
   case tried (cell 1 with its loads, transistors).

Swallow latch drained through the clamp
   With the tails in, the whole divider stuck at tt for N = 20. With p low, N27 clamps
   e2 low, but the swallow latch still drew its tail and pulled e2b down through its
   own pairs into the clamped e2, so the swallow pull-up N30 held the master. p now
   turns the swallow latch's tail off (N37 to N39), and N40 holds e2b at vdd. With this
   fix in, tails from the bias's vbn_cml also divided N = 17 and 23 at ss with R 0.8x
   and N = 17 at ff with R 1.2x. We kept the local reference because its swing follows
   neither the bias current's temperature law nor its resistor law, and the divider
   keeps its ports.

Divider bench start-up and sweep
   At 9 GHz the first fb edge came 3.6 ns after the start at every N, since the
   modulus chain starts from zero, so runs of 3.5 N periods held two fb edges for
   N = 16 to 19 and read as ratio errors. The runs were made 4.5 N periods long, and
   they judge the last three fb edges. At ss the first fb edge comes one divided period
   and about ten input periods after the clock starts (3.63 ns at N = 20 and 9 GHz), so
   the runs now stop 3.2 N + 16 input periods after the clock starts, about ten periods
   past the third edge. The cell 1 sweep ran to 20 GHz and never found a limit; it now
   probes 9 GHz first and bisects up to 60 GHz, with input edges of at most 20% of the
   period. Division by 3 is searched first, and division by 2 is then tried at that
   limit and searched below it only, since the bench reports the lower of the two. At ss
   and ff this takes 9 runs of cell 1 in place of 16. The bench builds one part at
   a time with ``.if``, which brought a tt run from 822 s to about 240 s of one core.
   Judging cell 2's count between two fb edges that fell on cell 2 edges miscounted, so
   the count now runs over one divided period that starts midway between two cell 2
   edges.

   A pulse source sets a breakpoint at each of its corners, where ngspice cuts the step
   tenfold and takes about four extra points to grow it back. On the whole divider at
   N = 20, 9 GHz and ss this was 5772 time points against 4692, so the whole divider's
   clock is now a behavioural trapezoid of the same shape, with fb and ckn edges within
   0.1 ps of the pulse source's. Cell 1 keeps its pulse source, since without the
   breakpoints its division by 3 at 25 GHz failed at ss and the limit read 24.5 GHz
   instead of 25.0 GHz. The nine ratio runs at 9 GHz give counts alone and step at the
   3 ps limit, in place of 2.2 ps.

Figures after the rework
   The divider bench (``python3 -m vilka.spice benches/divider.sp``, transistors) gives
   the figures below. The ring top is band 0 with vctrl at vdd, above the ring bench's
   top of the control window. Power is the whole divider (clock split, CML cells,
   converters, CMOS cells and retimer) at N = 20 and 6.25 GHz, against a CML budget of
   1.5 + 0.8 mW. One run took 300 to 340 s of one core. The bench of commit 5f2cc37
   took 197 s at ss and 219 s at ff, against 272 and 289 s for the old bench on the same
   shared machine, and read every figure of the table as before to the digits shown.
   The launch delay moved most, launch_min_pct at ff from 5.17 to 5.30% of the period,
   which is under 0.3 ps.

   ======  ============  ========  =====  =======  ============  =======  =====
   Corner  Cell 1 limit  Ring top  Setup  Hold     Cell 2 swing  Power    CPU
   ======  ============  ========  =====  =======  ============  =======  =====
   tt      31.5 GHz      14.8 GHz  75.5%  27.3 ps  703 mV p-p    0.41 mW  318 s
   ss      25.0 GHz      10.1 GHz  66.4%  37.8 ps  607 mV p-p    0.31 mW  304 s
   ff      43.0 GHz      21.3 GHz  82.6%  19.5 ps  772 mV p-p    0.58 mW  308 s
   ======  ============  ========  =====  =======  ============  =======  =====

   Every N from 16 to 24 divides at 9 GHz, and N = 16, 20 and 24 at N x 312.5 MHz, at
   all three corners, at ss with R 0.8x (cell 1 limit 22 GHz, setup 69.2%, hold
   36.8 ps, cell 2 swing 498 mV p-p) and at ff with R 1.2x (34.5 GHz, 77.5%, 21.3 ps,
   824 mV p-p). The case of finding R9 (ss, R 0.9x, C 1.0x,
   N = 20, 6.25 GHz, whole divider) gives an fb edge every 20 ring periods.

Divider with doubled wire loads
   With every wire load doubled the divider still meets every row at tt, ss and ff, with
   nominal resistors and with R 0.8x and 1.2x (``signoff sim ... divider --at
   wire_scale=2`` at each corner, transistors, on the ring of commit a79a2e3). Cell 1's
   limit falls from 31.5, 25.0 and 43.0 GHz to 20.0, 15.0 and 29.0 GHz at tt, ss and ff,
   while the ring's top falls from 14.85, 10.10 and 21.30 GHz to 11.70, 7.58 and 17.79
   GHz, so cell 1 stays at least 1.3 times above the ring (ff, R 1.2x, 23.0 against
   17.6 GHz). Doubling one group of loads at a time in copies of the ss deck showed that
   the 1 fF wires on cell 1's outputs and the nets they drive cost the most (16.0 GHz
   with those alone doubled). The data edge at the retimer moves later against ckn, so
   setup falls (66.4 to 48.4% at ss) and hold grows (19.5 to 26.4 ps at ff). Cell 2's
   swing drops by up to 40 mV and the divider's power rises by 3 to 6%. The doubled-wire
   rows add one divider run of 4 to 5.5 minutes of one core at each corner with the old
   bench. With the bench of commit 5f2cc37 the run at ss took 150 s with 57% of the old
   time points, and it read no ratio error, a cell 1 limit of 15.0 GHz, setup 48.35%
   (48.37% before) and hold 56.94 ps (56.92 ps before).

A retimer on the wrong phase passes the divider bench
   The planted circuit fault was first meant to clock the retimer from ckp in place of
   ckn. That divider met every row at tt (setup 75.2%, hold 28.0 ps, no ratio error),
   because the bench reads the margins against ckn whichever phase clocks the flop, and
   fb keeps its period. A check of fb's edge against the ckn edge that launches it would
   catch it. It is listed in ``signoff/pending``. The planted fault now feeds the program
   bits to the cells in reverse order (p3 to cell 1), as if the bus were read MSB first.
   N = 16 and 22 still divide right, and the divider bench counts 9 ratio errors at tt,
   ss and ff (run by hand on a patched copy), so the divider_ratio row catches it.

Retimer launch edge
   The divider bench now also finds, for each data change at the retimer, the fb edge that
   follows it and reads its delay after the ckn edge that captures the change, as a share of
   the ring period. A correct flop launches on that edge, so the delay is its clock-to-output
   time. A flop on ckp launches on the ckn edge half a period away, so the delay is either
   negative or over half a period. The rows want 0 to 50% at every corner. On transistors at
   tt (a copy of the bench with only the three retimer runs, N = 16, 20 and 24) the divider
   reads 7.7 to 16.6%, and the same divider with the retimer on ckp reads -41.8 to -32.2%,
   with setup 75.2% and hold 28.0 ps, which the setup and hold rows still pass.

Retimer output too weak for the PFD
   On the whole deck at ss, fb rose in 21 ps (20 to 80%) and reached only 0.958 vdd,
   where the reference rises in about 12 ps to the rail. The retimer's output inverter
   (3p/2n fins) drives the PFD's fb input and, through it, the PFD's 30 kohm phase-check
   tap, which draws about 20 uA while its 4 fF fills. The weak edge moved the pump's
   zero-charge offset by about -5.5 ps at ss (see "Model agreement at ss after the start
   in lock"), an offset that neither the fit's PFD deck nor the settling run's stand-in
   showed. The inverter is now 6p/4n fins. A trace deck of the divider at 6.25 GHz,
   N = 20, loaded by the PFD (run by hand at commit cf78017, transistors) gave:

   ======  ==================  ==================  ===================  =================
   Corner  Rise, 20 to 80%     fb 30 ps after      fb 100 ps after      ckn to fb
           (3p/2n, 6p/4n)      its mid-swing       its mid-swing        (3p/2n, 6p/4n)
   ======  ==================  ==================  ===================  =================
   ss      19.9, 11.6 ps       0.904, 0.956 vdd    0.942, 0.971 vdd     26.1, 24.9 ps
   tt      11.1, 7.0 ps        0.937, 0.969 vdd    0.964, 0.982 vdd     17.5, 17.6 ps
   ff      6.7, 4.6 ps         0.952, 0.976 vdd    0.979, 0.990 vdd     11.9, 12.6 ps
   ======  ==================  ==================  ===================  =================

   The level still sits 3 to 4% under the rail while the tap fills. Buffering the tap
   inside the PFD took fb to the rail in the same trace deck, but it adds devices to the
   PFD, whose mismatch draw follows its device lines, so it was not done. The divider
   bench at ss and ff (run by hand at cf78017) read every figure as before within 0.1%,
   except launch_min_pct at ff, 5.30 to 5.83%, and launch_max_pct at ss, 25.05 to 23.87%.
   The lock bench at ss with the new inverter (``SIGNOFF_CORNER=ss python3 -m
   vilka.benches.lock`` at cf78017, transistors) trimmed in two pieces to 0.075 mV and
   read a model error of 2.63% in its ten whole-deck cycles, where the sign-off run of
   119e789 read 22.9%. The whole deck corrected 14.86 ps beyond the open-loop ramp and
   the model 14.33 ps (ratio 1.04, 1.33 before). The settling run, which has no retimer,
   read as before (static phase error 1.03 ps, spur -90.26 dBc, model error 5.16%).
   At tt and ff (the same bench at the same commit) the ten cycles read 2.29% and 2.58%
   (9.2% and 7.2% before), with correction ratios of 0.97 at both, so the model agrees
   within 5.2% at every corner.

Clock gate and output buffer
----------------------------

No operating point for TSPC flops
   The first gate used TSPC flops whose output nodes float at DC, and the operating
   point failed with every node at NaN. The synchroniser and gate latch are now static
   pass-gate latches with a 1-fin rvt keeper.

Hold race with rising-edge flops
   The second flop's slave opened on ckb while the gate latch was still transparent, so
   the enable could reach it with ck high. The flops take the falling edge instead.

Output stage too weak
   A 40-fin last stage swung 0.02 to 0.65 V into 100 fF at tt. It is now 72 and 76
   fins with a taper of about three, and the duty was trimmed to 49 to 52% at every
   corner on the last pmos.

Controller
----------

Pump code from eleven multipliers
   The first pump-code step compared twice the table entry with (2 code - 1) times the
   bracket's count difference for every code at once. ``make rtl-synth`` counted 2,257
   Yosys generic cells. The sequencer now steps the code up in at most eleven cycles,
   adding twice the difference each time, and the count fell to 1,542 cells (1,531 with
   the present RTL).

Hidden library from vlnggen
   vlnggen names the shared object after the first ``.v`` source, so with SystemVerilog
   sources alone it wrote a file called ``.so`` into the run folder. ``vilka.cosim.build``
   now clears old libraries first and renames the one that appears to ``ctrl_cosim.so``.

Controller layout
-----------------

The controller goes through the stock ASAP7 flow of OpenROAD-flow-scripts from
``flow/run.sh`` (``make flow``, or the ``flow`` bench under sign-off). Synthesis reads the
same ``rtl/*.sv`` through the flow's slang front end on the slow Liberty, and the flow
repairs at the slow and fast corners with a 20 ps hold margin and 30% core utilisation.
The SDC gives pclk 10 ns, ref_clk 3.2 ns and div_clk 1 ns (in ps, as the kit's Liberty
counts), asynchronous groups between the three, and a 5% derate. The bench reads the
routed database with the committed SDC and the extracted parasitics. These are static
timing figures from the kit's NLDM Liberty, not transistor figures.

With 30% utilisation the routed block holds 2,470 cells (289.7 um2, fill excluded) in a
die of 1,115 um2. Setup slack is 0.278 ns (slow corner, the edge counter's increment on
div_clk), hold slack 0.017 ns (fast corner, a synchroniser's second flop), and the router
leaves 0 violations. One run takes about 370 s of wall time and 580 s of CPU on two threads.
The picture in ``doc/controller_layout.png`` comes from ``make layout-plot``.

Router count and check_drc disagree
   At 40% utilisation the router ended with no violations, but OpenROAD's stand-alone
   ``check_drc`` on the same database flagged 7 markers at two spots, each a net against
   itself on M2 and M4. At 30% four remain at one spot, a 36 nm M2 stub from a tie cell to
   a flop's set pin (Metal Spacing and Lef58EolKeepOut). The row takes the router's count,
   and the ``check_drc`` count is printed beside it in the readout. We have not shown that
   the markers are false, and no KLayout DRC was run on the block.

A period in the wrong unit
   The planted layout fault enters div_clk's period as 1, its value in ns, where the SDC
   counts ps. The bench then reads a setup slack of -0.667 ns, so the row fails (run by
   hand in a patched copy).

Logic bench
-----------

The logic bench runs the controller RTL on Icarus under cocotb against the edge-by-edge
model. Figures below come from ``python3 -m vilka.benches.logic --params FILE`` with the
named parameter set, so they are model figures, not transistor ones.

NDIV write lost after reset
   The first cases wrote NDIV on the first pclk edge after reset release, while the pclk
   domain's reset synchroniser still held the registers, so the write was dropped. The
   model then ran at N = 20 against a search aiming at N = 24, and the R6 case ended on
   band 4 in eight of its sixteen start phases. The bench now waits three pclk cycles and
   reads NDIV back before it relies on it.

A slip case that did not slip
   Bands that tune steeply at vpark_hi, released 12 to 38% fast, pulled in without a single
   ref_missing, because the pump's step through R1 corrects the error within a cycle, and
   bands flat from 20 mV above vpark_mid did the same on the tt fit (no slip, so the case
   failed). A flat part that started 25 mV above vpark_lo did slip, but its 15 mV lock
   slope was narrower than the loop's swing, and vctrl cycled across it without lock. The
   R14 case now keeps the ring at a tenth of the target up to vpark_lo + 40 mV, so that the
   low count stays low while the park settles, locks on a slope of 2 per volt 60 mV above
   vpark_lo, and runs flat at 1.8 times the target from vpark_lo + 80 mV up. The pump is
   released from vpark_hi with fb 80% fast. On the tt fit it slipped 5 times, lor stayed
   low and lock came 3.88 us after reset release (``signoff sim ... logic``, model). With
   the planted fault that lets lock through while lor is set, the bench reads
   ``failures = 2`` (r7_locked_n16 and r7_locked_n24) on a patched copy.

Drift followed below the window
   The model's tuning curves go on straight beyond their points, so after a 6% drift the
   loop simply relocked with vctrl under 0.15 V and no recalibration was ever needed. The
   drift case now holds the curves at the ends of the control window. On the nominal tt
   set the lock then drops and the sequence restarts after 1,024 cycles, but the new
   search meets a gap between the nominal bands and ends in cal_fail (next note).

Calibration fails on the fitted tt parameters
   Against the tt fit of the present circuit (``build/runs/fit-tt``), every calibration
   ends in cal_fail and 12 of the 17 cases fail. The park path of about 39 k with C1 has
   a time constant near 1.6 us, while the bracket test settles for 36 cycles (115 ns), so
   vctrl stays near 0.35 V through both bracket counts. This needs the park buffer.

Gaps between the nominal bands
   On ``LoopParams.nominal("tt")`` the cold start takes 4.3 and 3.3 us at N = 16 and 20,
   and three cases fail. At N = 24 the search ends on band 9, whose count at vpark_hi
   (130.3 for at least 131) misses the three-count straddle, and band 8 reads 125.1 at
   vpark_lo for at most 125, so cal_fail is set (cold_start_n24, r7_locked_n24). After the
   6% drift the target falls in a similar gap between bands 14 and 15. The nominal bands
   tune 8.3% between the park levels against a 4.1% step, which is short of the plan's 5%
   overlap. With a count that happens to read 125, band 8 passes and the loop locks, so
   these cases pass or fail with the counting phase.

Leaf schematics
---------------

The first-cut leaf cells were grids of devices joined by net labels, placed by a script
from draft netlists. Every cell is now drawn by hand: vdd rail at the top, vss rail at
the bottom, PMOS above NMOS, signal from left to right, devices joined by wires, and ports
where their nets leave the drawing. Internal nets that a bench, the fit or a designer
needs by name (``xlpf.nz``, ``xgate.m1``, ``xbiasc.pg`` and the like) carry a name tag on
one of their wires. Large cells are drawn as their blocks, so the PFD is six bands (the
two phase_ok samples, the up and down state flops, the reset path and the ref_missing
flop), and each CML cell is a row of latches in signal order. Some wires still cross
where the circuit forces it (keepers, cross-coupled pairs, clock buses), never over a
device.

Check of the redraw
   Each cell's new netlist was compared once with its netlist from before the redraw
   (``make netlist`` at commit a79a2e3), by a comparison that matches devices by
   instance name, model and parameters, and nets by the set of device terminals each
   one reaches, with the port names and order kept. All 15 cells matched with no
   difference: 620 devices and 282 nets in all, from cmos2cml (3 devices) to the PFD
   (126). Since every named net kept its name, each new netlist holds exactly the old
   lines in another order. One bench a cell then ran at tt on the new netlists (pfd,
   lpf, cp, bias, park, ring, divider and buffer) and gave the figures of the old ones.
   The pump leakage (cp) and the gate power (buffer) moved in their seventh digit, which
   we put down to ngspice meeting the devices in another order.

Measurement code
----------------

Mismatch sample followed the drawing
   ``mismatch.apply`` draws each device's threshold offset in netlist order, and xschem
   writes devices in the order of the schematic file, so the redraw of bias_beta, pfd
   and cp gave the pump bench a different sample of its 30 seeds. In the sign-off run of
   commit 6002797 the static phase error with mismatch read 18.7 to 20.2 ps against 15.5
   to 17.1 ps before (20 ps limit), and the reset pulse 28.8 to 62.5 ps. The device lines
   of those three schematic files were put back in their old order, which leaves the
   drawing as it is and makes the netlists equal to the old ones line for line. A draw
   keyed by device name would not depend on the order, but it is a new sample, and it was
   not run. Both figures show how near the row's limit the 30-seed estimate sits.

Models missing in one deck of a fit
   A model bench at tt stopped in the fit's leakage deck with "Unknown model type
   bsimcmg_va" while ten simulations shared the machine. The fit starts two decks side by
   side in one folder, and each start rewrote the folder's ``.spiceinit``, so a deck that
   read it in the middle of a rewrite came up without the OSDI models. ``spice.spiceinit``
   now writes the file once and replaces it whole.

Sign checks passed with the sign flipped
   ``pytest.approx`` and ``np.allclose`` have absolute tolerances near or above a
   picosecond, so +12 ps matched -12 ps. Every time comparison now gives an absolute
   tolerance in picoseconds and ``rtol=0``.

Ring staircase read through the varactor ripple
   The fit found each band's step length where vctrl first crossed halfway to its second
   level. The varactors' return current ripples vctrl at the ring's harmonics, by 6 mV
   peak to peak on the present ring at ss and up to 36 mV on the wider one at ff, which
   crosses that point before the step. ``fit.read_staircase`` now averages vctrl over
   one ring cycle, with a window ending at every sixteenth of a cycle and the phase taken
   as linear between ph0's rising crossings, so that a ripple locked to the ring averages
   out even while its period changes. Each step is where that average last rises through
   the halfway point, and the dwell and the delay are fitted to every step (one cycle
   averages alone put the steps up to 50 ps off, at the cycle middles). A step more than
   a tenth of a dwell off the fit, or a settled level more than a quarter of the least
   gap from its point, fails. The tests carry 30 mV at each of the first three ring
   harmonics, a missing step, a wrong level and garbled records.

A decaying phase record read as settled
   A slow exponential stays within 2 ps of the mean of its own tail, so it read as
   settled with a wrong final value. ``settle_time`` now refuses a record whose tail
   still moves by more than half the tolerance along a fitted line.

Scale column written twice
   The fit's table reader now refuses a table whose columns repeat a name. The jitter
   estimate's ring warm-up writes every vector with ``wrdata ... all``, which writes time
   again among them, so the model bench at ss failed there. The reader drops a repeated
   time column when it equals the first and still refuses any other repeat.

Planted faults
   Each planted fault in ``tests/faults`` is a patch that signoff applies to a copy of
   the project, and the fault is caught when the row it names fails in that copy.
   signoff reruns that row alone, at every corner the row has, so a fault on a row of
   three corners pays for three runs of its bench. Each fault now names the cheapest row
   that its own defect breaks, on one run of one bench. The peaking and divider ratio
   rows hold at every corner, so the filter and divider faults are judged on two project
   rows, peaking_tt and divider_ratio_tt, which copy those rows' figures and limits at
   tt alone. signoff gives the rows of one bench and one set of conditions the same
   runs, so in a whole sign-off these rows read the tt runs that peaking and
   divider_ratio make anyway. We read that in signoff's code and did not check it with
   a whole run.

   =================================  =============================  ==============================  ==============  ===========
   Fault                              What it breaks                 Row it must fail                CPU before (s)  CPU now (s)
   =================================  =============================  ==============================  ==============  ===========
   ``lpf_r1_decade_low``              R1 at 200 ohm for 2 k          peaking_tt (model, tt)          1582            307
   ``divider_program_bits_reversed``  program bits in reverse order  divider_ratio_tt (divider, tt)  1105            298
   ``ctrl_lock_through_lor``          lock not cleared by lor        logic_bench (logic, tt)         58              280
   ``flow_div_clk_in_ns``             div_clk timed at 1 ps          logic_setup_slack (flow)        685             572
   =================================  =============================  ==============================  ==============  ===========

   "CPU before" is from the fault reruns of the sign-off run of commit 3f0a929: the CPU
   the model, logic and flow benches printed, and for the divider the span from deck to
   log of its three runs. "CPU now" is one run of the patched bench in a patched copy of
   the project: ``SIGNOFF_CORNER=tt python3 -m vilka.benches.model``,
   ``python3 -m vilka.spice benches/divider.sp --corner tt``,
   ``python3 -m vilka.benches.logic`` and ``python3 -m vilka.benches.flow``, timed with
   ``/usr/bin/time``. Every figure below is from those runs.

   With R1 a decade low the filter's zero moves up tenfold and the damping falls with it.
   Damping is a property of the closed loop, which the model bench judges, so this fault
   stays on a model row. The patched model bench at tt read 16.07 dB of peaking against
   2 dB, a lowest bandwidth of 3.59 MHz against 6 MHz and a cold start of 6.84 us against
   5 us (model figures). 246 s of its 307 s went into the fit. The jitter row at ss catches it too (8.48 ps against 4 ps, an
   estimate, in the sign-off run's fault rerun), but the model bench at ss costs 808 s
   there with the jitter estimate, and peaking names the defect itself.

   With the program bits reversed, N = 16 and 22 still divide right, because their bit
   patterns read the same both ways. The patched divider bench at tt counted 9 ratio
   errors (transistors), as each corner did in the sign-off run's fault rerun.

   With lock taken from the reference-domain detector alone, lock stays high through a
   loss of reference. The fault stays on logic_bench, a row of tt alone, whose bench
   runs the controller RTL against the loop model fitted at tt. The patched bench failed
   its cases r7_locked_n16 and r7_locked_n24 (lock set while lor is set, 2 failures).
   The bench now fits for itself, so the fault costs 280 s in place of the 58 s it took
   with the fit read from the cache.

   With div_clk's period entered as 1 where the ASAP7 SDC counts in picoseconds, the
   divided clock is timed at 1 ps. The flow is one run with no corner, and no other row
   reads its SDC, so this fault stays on logic_setup_slack. The patched flow gave a setup
   slack of -0.639 ns at the slow Liberty corner (-0.393 ns at the fast one) against 0 ns.
   The flow's CPU moves with the load on the machine (685 s in the fault rerun, 572 s
   here on two threads), and its figures are static timing of the routed controller.
