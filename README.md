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

RESULTS_TABLE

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
