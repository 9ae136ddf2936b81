# VILKA

VILKA is an integer-N transmit-clock PLL for the serializers of a multi-lane serial link, on
the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 312.5 MHz reference by N = 16 to 24
to give 5.0 to 7.5 GHz into a 100 fF serializer clock load. The loop is a type-II charge-pump
PLL: a tri-state PFD, a current-steering pump with a dummy branch, a passive third-order
filter, and a three-stage inverter ring with MOS varactors and a 5-bit switched-capacitor
bank. The divider is a Vaucher chain of four 2/3 cells whose first two cells are CML latches
with resistor loads and the AND merged into the master latch. The divided clock is cell 1's
modulus output, retimed by a flop on the ring clock, so the chain's ripple delay never
reaches the PFD.

```
 ref ──► PFD ══ up/dn ══► pump ──► R1 C1 ║ C2 ── R3 ──► vctrl ──► ring (3 stages, varactors, band[4:0]) ──► gate ──► buffer ──► clk_out
          ▲ fb             ▲ icp[3:0], park                                      │ ph0
          │                                                                      ▼
       retimer ◄── cml2cmos ◄── modout ── CML 2/3 ──► CML 2/3 ──► CMOS 2/3 ──► CMOS 2/3
          ▲ ring clock                   ◄── mod ──    ◄── mod ──   ◄── mod ──
                                          p0           p1           p2           p3     (N = 16 + 8 p3 + 4 p2 + 2 p1 + p0)
 bias: beta multiplier with start-up leg ──► pump reference, park levels
```

## Results

Every figure below comes from one whole `signoff run signoff/vilka.toml` in `.ci/run`, on a
clean clone, at tt, ss and ff. All are transistor-level simulations of the schematics with
the stated wire loads. Nothing is drawn, so no figure comes from an extracted layout. The
worst corner is given, with the other two in brackets (tt, ss, ff).

| Row | Limit | Figure (worst) | tt, ss, ff | Bench | Status |
|---|---|---|---|---|---|
| Lock at typical, N = 20 | locked | 1 at tt | 1 | `lock` (whole transistor PLL) | met |
| Lock at every corner | locked | 1 | 1, 1, 1 | `lock` | met |
| Static phase error | 20 ps | 26.2 ps at ss | 4.8, 26.2, 1.3 ps | `lock` | open |
| Reference spur at 6.25 GHz | -32 dBc | -89.6 dBc at tt | -89.6, -105.2, -91.6 dBc | `lock` | met |
| Power at 6.25 GHz into 100 fF | 20 mW | 1.00 mW at tt | 1.00, 0.86, 1.26 mW | `lock` | met |
| Lowest frequency | 5.0 GHz | 4.48 GHz at ff | 2.59, 1.50, 4.48 GHz | `ring` | met |
| Highest frequency | 7.5 GHz | 8.28 GHz at ss | 12.29, 8.28, 17.61 GHz | `ring` | met |
| Band overlap | 3% | 3.67% at ss | 7.43, 3.67, 14.90% | `ring` | met |
| First CML cell divides at | 9 GHz | 20 GHz | 20, 20, 20 GHz | `divider` | met |
| Narrowest gated output pulse | 40% | 47.6% at ff | 47.8, 48.1, 47.6% | `buffer` | met |
| Static phase error with mismatch, 30 seeds | 20 ps | 11.6 ps at ss | 7.4, 11.6, 11.0 ps | `pump` | met |
| Range with doubled wire loads (stretch) | 5.0 to 7.5 GHz | 6.39 GHz high at ss | 9.96, 6.39, 15.09 GHz high | `ring` | printed |
| Bandwidth, peaking, cold start, jitter, model agreement | | none yet | | `model`, `lock` | pending |
| Logic bench, slack, route violations | | none yet | | `logic`, `flow` | pending |

The lock run presets the band and a vctrl within 5 mV of lock, steps the phase by 60 ps,
runs 500 ns plus 64 reference cycles, and reads its figures in the last 64 cycles, after the
phase error has stayed within 2 ps of its final value (301, 64 and 67 ns after the step at
tt, ss and ff). `cell1_fmax_ghz` prints the top of the divider bench's sweep, 20 GHz, because
cell 1 divided by 2 and by 3 at every point up to it. The figures are from a noiseless
transient, so they say nothing of random jitter.

The project's own rows hold the PFD (reset pulse 30.3 to 59.0 ps, no dead zone, phase_ok
for fb leading and lagging, ref_missing raised on a stopped reference and cleared by the
next reference edge), the retimer (setup 65.8% of the ring period or more, hold 12.4 ps or
more, every N from 16 to 24 right), the bias start-up and the pump leakage at every corner.
The pump's current window and up/down match, and the vctrl step with the reference stopped,
miss at some corners and stand open with their figures.

![Lock transient at tt](doc/lock_transient_tt.png)

The plot shows the phase error at the PFD and vctrl after the 60 ps step, from a standalone
tt lock run of the transistor PLL (`python3 -m vilka.benches.lock`, the command behind
`make lock`); `make plots` redraws it from the last `make lock`.

Rows not met, and parts not built yet, are listed in `signoff/pending` with their reasons.
The controller, the loop model, the jitter estimate and the logic flow belong to later
milestones, so the bandwidth, peaking, cold-start, jitter, model-agreement and logic rows
have no figure yet.

## Running it

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45
with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, GNU make and Python 3.11 with NumPy and
pytest. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that what failed is all on the pending list.

On a fresh machine, the main job is the lock run of the whole transistor-level PLL at tt
(N = 20, 6.25 GHz). It netlists the schematics, tunes the band and vctrl, applies a 60 ps
phase step and prints its figures after the loop has settled (about 30 minutes):

    make lock

The tests of the measurement code and the bench scripts:

    make test

Other targets: `make netlist`, `make bench-ring` (and `bench-divider`, `bench-buffer`,
`bench-pfd`, `bench-cp`, `bench-bias`, `bench-lpf`, `bench-ref_stop`) with `CORNER=tt|ss|ff`,
`make pump`, and `make signoff` for the whole sign-off run. `.ci/run` does all of it as CI
does.

## Repository

| Folder | Holds |
|---|---|
| `cells/` | xschem leaf cells, one block a file, and the kit's device symbols |
| `spice/` | the levels above the leaves: `ring.sp`, `divider.sp`, `pll_core.sp` |
| `benches/` | plain ngspice decks, one for each block; `dev/` holds the behavioural stand-ins of the development loop |
| `vilka/` | Python: `spice` (runs a deck on a corner header), `measure` (edges, phase, spur, settling), `mismatch` (seeded threshold offsets), `benches/` (the pump and lock command benches) |
| `signoff/` | `vilka.toml`, the copy of the locked limits, and `pending` |
| `tests/` | pytest, with `tests/cases` |
| `doc/` | `design_review.rst` and `design_notes.rst` |
| `tools/` | `spice2sch.py`, which placed the first-cut schematics from their draft netlists |
