Design notes
============

These are the failures we met while building the first cut, each with its cause and
the fix. They are kept short and grouped by block. Figures quoted here come from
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
   failed. Runs now last 2 ns plus 0.15 ns per band code. ``meas ... when`` printed
   ``name = value`` lines that read as figures, so the period is measured with
   trig and targ.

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

Charge pump and bias
--------------------

Bias mirror drawn without its diode
   The beta multiplier's PMOS had its drain on a spare node, so the loop had no diode
   and iref fell to 2.9 uA at 125 C. The diode connection was restored.

Second operating point from the CTAT resistor
   A resistor from the NMOS diode gate to vss, meant to add a CTAT current, let the
   loop settle in a low-current state with the start-up leg half on. It was removed, so
   the first cut is PTAT only and Icp R1 moves +35% at ss and -20% at ff. This is open.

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

Measurement code
----------------

Sign checks passed with the sign flipped
   ``pytest.approx`` and ``np.allclose`` have absolute tolerances near or above a
   picosecond, so +12 ps matched -12 ps. Every time comparison now gives an absolute
   tolerance in picoseconds and ``rtol=0``.

A decaying phase record read as settled
   A slow exponential stays within 2 ps of the mean of its own tail, so it read as
   settled with a wrong final value. ``settle_time`` now refuses a record whose tail
   still moves by more than half the tolerance along a fitted line.
