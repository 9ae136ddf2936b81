# VILKA

VILKA is an integer-N transmit-clock PLL for the serializers of a multi-lane serial link, on
the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 312.5 MHz reference by N = 16 to 24
to give 5.0 to 7.5 GHz into a 100 fF serializer clock load. The loop is a type-II charge-pump
PLL: a tri-state PFD, a current-steering pump with a dummy branch, a passive third-order
filter, and a three-stage inverter ring with MOS varactors and a 5-bit switched-capacitor
bank. The divider is a Vaucher chain of four 2/3 cells whose first two cells are CML latches
with resistor loads and the AND merged into the master latch. The divided clock is cell 1's
modulus output, retimed by a flop on the ring clock, so the chain's ripple delay never
reaches the PFD. A small controller in SystemVerilog finds the band, sets the pump current,
and watches lock and the reference.

```
 ref ──► PFD ══ up/dn ══► pump ──► R1 C1 ║ C2 ── R3 ──► vctrl ──► ring (3 stages, varactors, band[4:0]) ──► gate ──► buffer ──► clk_out
          ▲ fb             ▲ icp[3:0]    ▲ park buffer                            │ ph0
          │                                                                      ▼
       retimer ◄── cml2cmos ◄── modout ── CML 2/3 ──► CML 2/3 ──► CMOS 2/3 ──► CMOS 2/3
          ▲ ring clock                   ◄── mod ──    ◄── mod ──   ◄── mod ──
                                          p0           p1           p2           p3     (N = 16 + 8 p3 + 4 p2 + 2 p1 + p0)
 bias: beta multiplier with start-up leg and a CTAT leg ──► pump reference, park levels
 controller: start-up, band search with bracket test, pump table, lock and loss of lock, loss of reference, APB registers
```

## How it calibrates

After reset the controller waits 64 reference cycles for the bias, parks vctrl at the middle
of the locking window (0.18 to 0.36 V at tt) with the pump off, and runs a binary search over
the 32 bands, counting divided edges against 64 reference cycles. The chosen band then has to
pass a bracket test: 128-cycle counts with vctrl parked at both ends of the locking window must
straddle the target by three counts each side (one at bands 0 and 31), or the neighbour toward
the target is tried once, or STATUS.cal_fail is set. The pump code is the band's table entry
divided by the bracket's count difference, which measures the band's tuning slope at that
corner, and the pump is released from the park level whose count lay nearer the target. The
lock flag needs phase_ok for 64 cycles and a 128-cycle count within one.

| Index | Register | Fields |
|---|---|---|
| 0 | CTRL | enable (reset 1), restart, band_override, icp_override |
| 1 | NDIV | n[4:0], 16 to 24 (reset 20); other values are refused |
| 2 | BAND | the band found, or the band used with band_override |
| 3 | PUMP | the pump code chosen, or the code used with icp_override; codes under 4 are refused |
| 4 | STATUS | lock, lor, cal_busy, cal_fail, cfg_error |

## Results

The figures come from the whole `.ci/run` on a clean clone of commit c5f2a27 (the sign-off
run below), at tt, ss and ff. All are simulations of the schematics with the stated wire
loads, on transistors unless the bench is `model`, which is the edge-by-edge model and the
exact sampled loop fitted to the block benches at that corner and run with the controller
RTL. The lock rows come from the two runs of the `lock` bench. Locked, the static phase
error, the spur and the lock flag come from the settling run (bias, PFD, pump, park buffer
and filter on transistors, ring and divider as stand-ins fitted at the corner, the
controller in `d_cosim`). Power comes from the whole transistor deck's ten cycles, which
start within 0.5 mV of lock with a 20 ps offset and must show the right count and a
correction against their measured open-loop ramp. The model's error is the larger of the
two runs' and names its run below. The jitter is an estimate: device noise from `.noise` and
impulse sensitivities from charge kicks on the transistor schematics, shaped by the fitted
sampled loop at ss. Nothing analog is drawn, so no analog figure comes from an extracted
layout.

| Row | Limit | tt | ss | ff | Bench (run) | Status |
|---|---|---|---|---|---|---|
| Lock at N = 20, with the controller in the deck | locked | 1 | 1 | 1 | `lock` (settling run and whole deck) | met |
| Static phase error | 20 ps | 2.67 ps | 1.03 ps | 3.17 ps | `lock` (settling run) | met |
| Reference spur at 6.25 GHz | -32 dBc | -91.5 dBc | -90.3 dBc | -89.7 dBc | `lock` (settling run) | met |
| Power at 6.25 GHz into 100 fF | 20 mW | 1.30 mW | | | `lock` (whole deck) | met |
| Controller's lock flag in the hold window | 1 | 1 | 1 | 1 | `lock` (settling run) | met |
| Model against transistors after the step | 20% | 1.4% | 8.9% | 1.9% | `lock` (settling run at tt and ff, whole deck's ten cycles at ss) | met |
| Bandwidth over N = 16 to 24 | 6 to 24 MHz | 8.29 to 10.40 MHz | 8.96 to 13.56 MHz | 7.69 to 9.99 MHz | `model` | met |
| Peaking | 2 dB | 1.08 dB | 0.81 dB | 1.55 dB | `model` | met |
| Phase margin, least over the cold starts (printed, no row) | | 68.2 deg | 63.3 deg | 67.5 deg | `model` | |
| Cold start, reset release to lock flag | 5 us | 4.40 us | 4.51 us | 4.43 us | `model` | met |
| Integrated jitter, 100 kHz to 156 MHz (estimate) | 4 ps, stretch 3 ps | | 2.74 ps | | `model` | met |
| Logic bench failures (RTL against the tt model) | 0 | 0 | | | `logic` | met |
| Lowest frequency | 5.0 GHz | 2.54 GHz | 1.49 GHz | 4.38 GHz | `ring` | met |
| Highest frequency | 7.5 GHz | 15.09 GHz | 10.60 GHz | 21.06 GHz | `ring` | met |
| Band overlap | 3% | 11.31% | 6.65% | 18.94% | `ring` | met |
| Fastest band at vpark_hi | 7.56 GHz | 12.45 GHz | 8.91 GHz | 17.09 GHz | `ring` | met |
| Slowest band at vpark_lo | 4.96 GHz | 2.57 GHz | 1.50 GHz | 4.48 GHz | `ring` | met |
| Overlap over the locking window | 5% | 8.10% | 6.80% | 8.26% | `ring` | met |
| Tuning slope spread over the locking window | 1.6 | 1.12 | 1.09 | 1.22 | `ring` | met |
| First CML cell divides up to | 9 GHz | 31.5 GHz | 25.0 GHz | 43.0 GHz | `divider` | met |
| Divider ratio errors, N = 16 to 24 | 0 | 0 | 0 | 0 | `divider` | met |
| Retimer setup, hold | 20%, 10 ps | 75.5%, 27.3 ps | 66.4%, 37.8 ps | 82.6%, 19.5 ps | `divider` | met |
| Retimer launch after the capturing ckn edge | 0 to 50% | 8.3 to 16.2% | 11.6 to 23.9% | 5.8 to 11.3% | `divider` | met |
| Narrowest gated output pulse | 40% | 47.8% | 48.1% | 47.6% | `buffer` | met |
| Static phase error with mismatch, 30 seeds | 20 ps | 15.5 ps | 17.1 ps | 16.5 ps | `pump` | met |
| PFD reset pulse, nominal | 30 to 60 ps | 41.2 ps | 59.1 ps | 30.3 ps | `pfd` | met |
| PFD reset pulse over 30 seeds | 30 to 60 ps | 38.9 to 42.4 ps | 56.0 to 61.9 ps | 28.6 to 31.0 ps | `pump` | open |
| Icp R1 drift from -40 to 125 C | 10% | 4.0% | 3.4% | 3.7% | `bias` | met |
| Park settling to 2 mV | 115 ns | 27.6 ns | 46.7 ns | 17.7 ns | `park` | met |
| Leakage of the whole vctrl net | 50 nA | 5.9 nA | 16.4 nA | 14.8 nA | `vctrl_leak` | met |
| vctrl step with the reference stopped | 20 mV | 5.8 mV | 6.1 mV | 8.5 mV | `ref_stop` | met |
| Pump current over the window, up/down match | 10%, 5% | 9.8%, 3.9% | 16.2%, 8.8% | 13.1%, 13.2% | `cp` | open |
| Range with doubled wire loads (stretch) | 5.0 to 7.5 GHz | 2.50 to 13.33 GHz | 1.46 to 9.05 GHz | 4.32 to 19.26 GHz | `ring` | met |
| Overlap over the locking window, doubled wires | 5% | 8.11% | 6.85% | 8.23% | `ring` | met |
| Fastest band at vpark_hi, doubled wires | 7.56 GHz | 11.20 GHz | 7.78 GHz | 15.86 GHz | `ring` | met |
| Band overlap, doubled wires | 3% | 11.21% | 6.65% | 18.70% | `ring` | met |
| Setup slack of the routed controller (slow and fast Liberty) | 0 ns | 0.258 ns | | | `flow` | met |
| Hold slack of the routed controller (slow and fast Liberty) | 0 ns | 0.018 ns | | | `flow` | met |
| Detailed-route violations | 0 | 0 | | | `flow` | met |

The controller picked band 8, code 5 at tt, band 2, code 4 at ss and band 19, code 6 at ff
for N = 20 on the fitted model. The settling run's own model error is 1.4%, 5.2% and 1.9%.
In the whole deck's ten cycles the transistors correct 1.14, 1.32 and 1.09 times as much as
the model beyond the open-loop ramp. At ss the whole deck settles to a static error of
-8.5 ps where the settling run and the model settle near zero, which is why the model
misses there (design notes, "Model agreement at ss after the start in lock"). The lock
rows' figures are from a noiseless transient, so they say nothing of random jitter. The
jitter row's sources at ss are the ring (1.92 ps), the filter's R3 (1.75 ps) and R1
(0.69 ps), the pump, bias and PFD currents (0.44, 0.16 and 0.14 ps), the PFD's edges
(0.15 ps), the retimer (0.07 ps) and an assumed reference floor of -150 dBc/Hz (0.08 ps),
added as the root sum of squares. The `flow` rows are static timing from the kit's Liberty
on the routed controller, not transistors. Rows not met are listed in `signoff/pending`
with their reasons.

The whole deck through settling (`make lock-full`, outside CI, at commit 45655e6, before
the present fit and pump table and before the retimer's output inverter was widened) locked at all three corners, with a static phase error of
1.04, -8.52 and 4.79 ps, a spur of -76.2, -82.0 and -86.5 dBc read from its output edges,
and a model error of 2.5%, 16.9% and 4.0% of the 60 ps step at tt, ss and ff.

The whole sign-off run (`.ci/run`, with the build and tests, an empty HOME and the system
`python3` first on the PATH) took 34.4 minutes on 8 cores and 195.5 minutes of CPU, within
the 200-minute budget that keeps a 2-core machine within 120 minutes.
`doc/design_notes.rst` gives the CPU of each bench.

### Doubled wire loads

With every stated wire load doubled (`wire_scale = 2`), single / doubled, from the same
sign-off run, on transistors except the model's error. The pump figure is the worst over
window points and codes without mismatch (`pump_seeds = 0`), and the model's is the edge
model at N = 20.

| Corner | Band overlap | Locking-window overlap | Cell 1 limit over ring top | Retimer setup | Static error, pump | Static error, model |
|---|---|---|---|---|---|---|
| tt | 11.31 / 11.21% | 8.10 / 8.11% | 1.82 / 1.34 | 75.5 / 65.7% | 5.85 / 5.69 ps | 2.43 / 0.11 ps |
| ss | 6.65 / 6.65% | 6.80 / 6.85% | 2.05 / 1.48 | 66.4 / 48.4% | 6.23 / 7.56 ps | 1.72 / 4.26 ps |
| ff | 18.94 / 18.70% | 8.26 / 8.23% | 1.81 / 1.36 | 82.6 / 75.7% | 8.58 / 7.49 ps | 3.21 / 1.90 ps |

The ring is twice as wide as the first cut's, with a varactor branch 12.5% stronger than
twice (design notes, ring attempt 3), so the wires are a smaller share of its nodes and every
ring row holds with doubled wires. The faster ring takes some of the first CML cell's margin,
which still divides at 1.34 times the ring's top or more.

The crossings of the ranges (`make crossings`, outside CI: ss at -40 C, ff at 0.665 V and
125 C, and R and C at 0.8x on ss and 1.2x on ff) are recorded in the design notes. The pump
misses at two crossings, as at the corners, and these are listed in `signoff/pending`.

![Lock transient at tt](doc/lock_transient_tt.png)

The plot shows the phase error at the PFD after the 60 ps step in the settling run, and
from the 20 ps offset in the ten cycles of the whole transistor deck, each against the
model, and vctrl, from the sign-off run's lock bench at tt. `make plots` redraws it from the last `make lock`.

![Tuning curves at tt, ss and ff](doc/tuning_curves.png)

The fitted tuning curves of all 32 bands at each corner, with the locking window shaded
and the 5.0 and 7.5 GHz targets dashed (model parameters fitted to the ring's deck on
transistors by the sign-off run's model benches; `make plots` redraws them from the last
model runs).

![Phase noise by source at ss](doc/phase_noise_ss.png)

Phase noise of each source at the output at ss and their sum, an estimate, from the
sign-off run's model bench at ss.

![Routed controller](doc/controller_layout.png)

The controller after the stock ASAP7 OpenROAD flow, from the flow bench of the earlier
sign-off run of 3f0a929, whose controller RTL is the present one apart from the pump
table (`make flow`, then `make layout-plot`, redraws it): 2,420 standard cells of 285.7 um2,
routed on M1 to M7.

## Running it

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45
with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys with
`read_slang`, GNU make and Python 3 with NumPy, pytest and cocotb 2.1 (`requirements.txt`;
`.ci/run` installs them into a virtual environment under `build/venv`, since a system Python
refuses `pip install`). Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that what
failed is all on the pending list.

The main jobs are the model bench, which fits the loop model to the block benches at one
corner and runs the controller RTL against it (about 5 minutes, and 5 more at ss for the
jitter estimate), and the lock bench of the PLL at N = 20 with the controller in the deck
(about 23 minutes of one core). Each of them fits the blocks for itself, since no bench reads
what another wrote:

    make model CORNER=ss
    make lock CORNER=tt

The tests of the measurement code, the model and the bench scripts:

    make test

Other targets: `make netlist`, `make rtl-lint`, `make rtl-synth` (generic cells, count in
`build/rtl/cells.txt`), `make rtl-reset-test`, `make logic` (the cocotb bench),
`make bench-ring` (and `bench-divider`, `bench-buffer`, `bench-pfd`, `bench-cp`,
`bench-bias`, `bench-lpf`, `bench-ref_stop`, `bench-park`, `bench-vctrl_leak`) with
`CORNER=tt|ss|ff`, `make pump`, `make lock-full CORNER=...` (the lock bench and then the
whole transistor deck through settling, outside CI, about 80 minutes of one core), `make flow` (the controller through the OpenROAD flow, about 10 minutes on
two cores), `make crossings` (outside CI, about an hour of one core), and `make signoff`
for the whole sign-off run. `.ci/run`
does all of it as CI does.

## Repository

| Folder | Holds |
|---|---|
| `cells/` | xschem leaf cells, one block a file, and the kit's device symbols |
| `spice/` | the levels above the leaves: `ring.sp`, `divider.sp`, `pll_core.sp` |
| `benches/` | plain ngspice decks, one for each block, and the fit's characterisation decks `fit_*.sp`; `cosim/` holds the controller's wrapper for the lock deck; `dev/` holds the behavioural stand-ins of the development loop |
| `rtl/` | the controller in SystemVerilog, one module a file, and the generated pump table |
| `tb/` | the cocotb logic bench, its driver around the loop model, and the Icarus reset test |
| `vilka/` | Python: `spice` (runs a deck on a corner header), `measure` (edges, phase, spur, settling), `mismatch` (seeded threshold offsets), `loop` (edge-by-edge model and the sampled loop), `fit` (runs the `benches/fit_*.sp` decks and reads model parameters from them), `noise` (device noise from `.noise`, impulse sensitivity from charge kicks, the ring's phase noise), `jitter` (the other sources and the jitter budget through the fitted loop), `cosim` (the controller in an ngspice deck), `pump_table` (writes `rtl/pump_table.svh`), `benches/` (the pump, model, logic and lock command benches) |
| `signoff/` | `vilka.toml`, the copy of the locked limits, and `pending` |
| `tests/` | pytest, with `tests/cases`; `tests/faults` holds the planted faults |
| `flow/` | the controller through the stock ASAP7 OpenROAD flow: `config.mk`, the SDC and `run.sh` |
| `doc/` | `datasheet.rst`, `design_review.rst` and `design_notes.rst`, the plots and their generators |
