VILKA datasheet
===============

VILKA is an integer-N transmit-clock PLL for the serializers of a multi-lane serial link,
on the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 312.5 MHz reference by
N = 16 to 24 and drives the 5.0 to 7.5 GHz product into a 100 fF serializer clock load.
The IP is two parts. ``pll_core`` is the analog core, a SPICE subcircuit built from xschem
leaf cells. ``vilka_ctrl`` is a small SystemVerilog controller with an APB register block.
After reset the controller calibrates the core by itself and raises a lock flag. A
normal integration writes at most the divide ratio.

This is a pre-layout design. The analog blocks are schematics simulated with stated wire
loads, and only the controller has been through place and route. Each figure below says
whether it comes from transistors or from the loop model, and all jitter and phase-noise
figures are estimates.

Block diagram
-------------

The loop is a type-II charge-pump PLL. A tri-state PFD drives a current-steering pump
with a dummy branch into a passive third-order filter, which tunes a three-stage
inverter ring through MOS varactors. A 5-bit switched-capacitor bank sets the ring's
band. The divider is a Vaucher chain of four 2/3 cells, two CML and two static CMOS, and
its output is retimed on the ring clock before it reaches the PFD. The ring clock passes a
glitch-free gate and a buffer to ``clk_out``.

::

                                       pll_core
           +-------------------------------------------------------------------------+
   ref --->| PFD ==up/dn==> pump ---> filter --vctrl--> ring ---> gate ---> buffer   |---> clk_out
   rst --->|  ^              ^          ^                |  ^       ^                |     (100 fF)
           |  | fb        icp[3:0]   park buffer         |  |    en_async            |
           |  |                    (park_sel[1:0])       |  band[4:0]                |
           |  +---- retimer <--- 2/3 divider chain <-----+                           |
           |                        ^ p[3:0]                                         |
   en ---->| bias: pump reference, park levels                                       |
           +-------------------------------------------------------------------------+
              | fb    | phase_ok, ref_missing        ^ band, icp, p, park_sel, rst
              v       v                              |
           +-------------------------------------------------------------------------+
   APB <-->| vilka_ctrl: registers, start-up sequencer, band search, pump code,      |---> lock, lor,
  (pclk)   | lock detector, loss-of-reference detector                               |     cal_busy,
   ref --->| ref_clk from ref, div_clk from fb                                       |     cal_fail
           +-------------------------------------------------------------------------+

Operating conditions
--------------------

=====================================  ==========  ==========  ==========
Condition                              Minimum     Typical     Maximum
=====================================  ==========  ==========  ==========
Supply vdd                             0.665 V     0.70 V      0.735 V
Temperature                            -40 C                   125 C
Reference frequency                                312.5 MHz
Divide ratio N                         16                      24
Output frequency (N times reference)   5.0 GHz                 7.5 GHz
Load on clk_out                                    100 fF
=====================================  ==========  ==========  ==========

Resistors and capacitors are ideal with a 20% spread. The results were judged at three
corners.

======  =======  =======  ===========  ======================
Corner  Process  vdd      Temperature  Resistors, capacitors
======  =======  =======  ===========  ======================
tt      tt       0.70 V   25 C         nominal
ss      ss       0.665 V  125 C        1.2x
ff      ff       0.735 V  -40 C        0.8x
======  =======  =======  ===========  ======================

The benches drive ``ref`` rail to rail through 100 ohm with 20 ps edges. A slower or
weaker reference has not been simulated.

Pins of pll_core
----------------

Every digital pin swings from vss to vdd. The codes and park selects are static while
they are in use and change only between the controller's calibration steps.

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 60

   * - Pin
     - Dir
     - Domain
     - Use, and what drives it
   * - ``ref``
     - in
     - reference
     - 312.5 MHz reference. It also clocks the controller (``ref_clk``).
   * - ``rst``
     - in
     - reference
     - High holds the PFD in reset, and the pump then gets no up or down pulse. Driven
       by the controller's ``pfd_rst``.
   * - ``en``
     - in
     - static
     - High enables the bias. Low turns off the pump reference and the park buffer's
       bias. The divider's CML cells take their tail bias from a reference of their own
       on vdd, which ``en`` does not reach, so with ``en`` low the ring, divider and
       output buffer keep running and the core still draws current. Driven by the system
       and held high in use.
   * - ``en_async``
     - in
     - asynchronous
     - High passes the ring clock to ``clk_out``. It may change at any time, because
       the gate synchronises it with two flops on the falling ring edge and a latch.
       Driven by the serializer.
   * - ``band0`` to ``band4``
     - in
     - reference
     - Ring band, ``band0`` the LSB. A higher code is a slower band. From ``band[4:0]``.
   * - ``icp0`` to ``icp3``
     - in
     - reference
     - Pump current code, ``icp0`` the LSB. The controller uses codes 4 to 15. From
       ``icp[3:0]``.
   * - ``p0`` to ``p3``
     - in
     - reference
     - Divider program, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0. From ``ndiv_p[3:0]``.
   * - ``park_sel0``, ``park_sel1``
     - in
     - reference
     - Park buffer select (``park_sel1`` ``park_sel0``): 00 off, 01 vpark_lo,
       10 vpark_mid, 11 vpark_hi. From ``park_sel[1:0]``.
   * - ``clk_out``
     - out
     - ring
     - Gated output clock, 5.0 to 7.5 GHz, to the 100 fF serializer clock load.
   * - ``fb``
     - out
     - divided
     - Divided and retimed clock, 312.5 MHz in lock. Drives the controller's
       ``div_clk`` only.
   * - ``phase_ok``
     - out
     - reference
     - High while the PFD sees ref and fb edges close together. Low in reset. To the
       controller's ``phase_ok``.
   * - ``ref_missing``
     - out
     - divided
     - Rises on the second fb edge without a reference edge and cuts the pump within
       the core. To the controller's ``ref_missing``.
   * - ``vctrl``
     - out
     - analog
     - The ring's control voltage, brought out for the testbenches. Leave it open,
       because any load or leakage there moves the loop.
   * - ``vdd``, ``vss``
     - supply
     -
     - 0.7 V supply and ground.

The three park levels come from a resistor ladder on vdd (0.18, 0.27 and 0.36 V at
0.7 V). The locking window, in which the controller expects the loop to settle, lies
between vpark_lo and vpark_hi.

Ports of vilka_ctrl
-------------------

Three clocks meet in the controller (``pclk``, ``ref_clk`` and ``div_clk``), and each
signal between them passes a two-flop synchroniser or a toggle handshake. The timing run
of the routed block constrains ``pclk`` to 10 ns, ``ref_clk`` to 3.2 ns and ``div_clk`` to
1 ns.

.. list-table::
   :header-rows: 1
   :widths: 26 8 12 54

   * - Port
     - Dir
     - Clock
     - Use
   * - ``pclk``, ``preset_n``
     - in
     - pclk
     - APB clock and the active-low reset of all three domains. The reset asserts at
       once and releases on the second edge of each domain's clock.
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[2:0]``, ``pwdata[7:0]``
     - in
     - pclk
     - APB access. ``paddr`` is the register index, not a byte address.
   * - ``prdata[7:0]``, ``pready``
     - out
     - pclk
     - Read data. ``pready`` is tied high, and there is no error response.
   * - ``ref_clk``
     - in
     -
     - The reference, from the same source as ``pll_core`` ``ref``.
   * - ``div_clk``
     - in
     -
     - ``pll_core`` ``fb``.
   * - ``phase_ok``, ``ref_missing``
     - in
     - asynchronous
     - From ``pll_core``. ``ref_missing`` is not used inside, since the core acts on it
       itself.
   * - ``band[4:0]``, ``icp[3:0]``, ``ndiv_p[3:0]``, ``park_sel[1:0]``
     - out
     - ref_clk
     - To ``pll_core`` ``band4`` to ``band0``, ``icp3`` to ``icp0``, ``p3`` to ``p0``
       and ``park_sel1``, ``park_sel0``, the MSB first.
   * - ``pfd_rst``
     - out
     - ref_clk, div_clk
     - To ``pll_core`` ``rst``.
   * - ``pump_en``
     - out
     - ref_clk, div_clk
     - Pump enable of the loop model. ``pll_core`` has no pin for it, because its pump is
       held off through ``rst`` and ``ref_missing``. Leave it open.
   * - ``lock``, ``lor``, ``cal_busy``, ``cal_fail``
     - out
     - ref_clk, div_clk
     - Status for the system, also in the STATUS register. lor comes from the div_clk
       domain and gates lock, and cal_busy and cal_fail come from ref_clk.

Registers
---------

The register block sits on ``pclk``. A write of a value that the block refuses leaves the
register as it was and sets STATUS.cfg_error, and the next accepted write to NDIV or PUMP
clears it. Indices 5 to 7 read zero and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 7 10 7 17 9 9 41

   * - Index
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - CTRL
     - 0
     - enable
     - RW
     - 1
     - Low stops the controller, with the PFD in reset, the pump off and vctrl parked
       at vpark_mid. Setting it again starts from the bias wait.
   * -
     -
     - 1
     - restart
     - W
     - 0
     - A write of 1 starts a new calibration. Reads as 0.
   * -
     -
     - 2
     - band_override
     - RW
     - 0
     - Use BAND's written value instead of the band search.
   * -
     -
     - 3
     - icp_override
     - RW
     - 0
     - Use PUMP's written code instead of the computed one.
   * - 1
     - NDIV
     - 4:0
     - n
     - RW
     - 20
     - Divide ratio. A write of any byte outside 16 to 24 is refused. A new N starts
       a new calibration.
   * - 2
     - BAND
     - 4:0
     - band
     - RW
     - 16
     - Reads the band in use, or the written value while band_override is set. Every
       5-bit value is accepted.
   * - 3
     - PUMP
     - 3:0
     - icp
     - RW
     - 8
     - Reads the pump code in use, or the written code while icp_override is set. A
       write outside 4 to 15 is refused.
   * - 4
     - STATUS
     - 0
     - lock
     - R
     - 0
     - Lock flag, held low while lor is set.
   * -
     -
     - 1
     - lor
     - R
     - 0
     - Loss of reference.
   * -
     -
     - 2
     - cal_busy
     - R
     - 1
     - Calibration running.
   * -
     -
     - 3
     - cal_fail
     - R
     - 0
     - Calibration ended without a band that passed the bracket test.
   * -
     -
     - 4
     - cfg_error
     - R
     - 0
     - A write to NDIV or PUMP was refused after the last accepted one.

STATUS reads 0x04 after reset. The status bits cross from the reference domain through
two flops, and a read trails the controller's own state by two or three pclk cycles.

Start-up and calibration
------------------------

The reference must run before ``preset_n`` is released, because the sequencer and its
counters are clocked by it. ``en`` must be high. From then on the controller needs no
help. A cold start runs as follows.

1. The controller waits 64 reference cycles for the bias, with the PFD in reset and
   vctrl parked at vpark_mid, and lets the park settle for 32 more. STATUS shows
   cal_busy.
2. A binary search over the 32 bands counts fb edges over 64 reference cycles for each
   band, after 8 cycles of settling, and compares the count with 64.
3. A bracket test proves the band. It counts over 128 reference cycles with vctrl parked
   at vpark_lo and then at vpark_hi, and the two counts must straddle 128 by three counts
   each side (one count at bands 0 and 31). If they do not, the neighbouring band toward
   the target is tried once. A second failure sets cal_fail, clears cal_busy and stops
   the controller until a restart.
4. The pump code is the band's entry in the pump table divided by the bracket's count
   difference, which measures the band's tuning slope at the present corner. It is held
   to 4 to 15.
5. The pump is released from the park level whose count lay nearer the target
   (vpark_hi on a tie), and cal_busy falls.
6. The lock flag rises once phase_ok has held for 64 reference cycles and a 128-cycle
   count of fb edges lies within one of 128.

The loop model with the controller RTL took 3.35 to 4.76 us from reset release to the lock
flag over N = 16 to 24, with eight starting phases at N = 16, 20 and 24 (results below).
A write to NDIV, a restart or enable going high again repeats the whole sequence.

The lock flag falls when phase_ok fails in 8 cycles of a 64-cycle window or a count is off
by more than two. If lock stays away for 1,024 reference cycles (3.3 us), the controller
calibrates again.

A calibration holds lock only while the die temperature stays near the one at which it
ran. At a fixed vctrl the ring's frequency moves with temperature, and a change across
most of the -40 to 125 C range can take the band past what any vctrl reaches. Lock then
falls, and the output is off frequency for the 1,024 cycles and the new calibration that
follows. A system that cannot take that outage should write CTRL.restart at a time of its
choosing after a large temperature change. No tolerated drift is given here, because
none has been simulated.

The loss-of-reference detector runs on fb, since the reference domain stops with the
reference. A flag on the reference side toggles every 8 reference cycles, and lor rises
after 64 fb cycles without a toggle. The core cuts the pump on its own at the second fb
edge without a reference edge, and vctrl holds (the vctrl step with the reference stopped
is in the results). When the reference has been back for 16 fb cycles, lor falls, the PFD
is reset for three fb cycles and the pump is enabled again. A calibration that lor
interrupted starts over from the park step.

With band_override set the search is skipped and the bracket test runs on BAND's value,
with no neighbour tried. With both overrides set the controller goes from the bias wait
straight to tracking with the written band and code.

Results
-------

The figures come from the runs below. Transistors means the schematics with their stated
wire loads, and the model is the edge-by-edge model and the exact sampled loop fitted to the block
benches at the same corner and run with the controller RTL. No analog block is drawn, so
no analog figure comes from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - What was run
   * - c5f2a27 sign-off
     - The whole ``.ci/run`` (``signoff run``) on a clean clone of commit c5f2a27, at tt,
       ss and ff, with the rows at ``wire_scale = 2`` in the same run. The ``flow`` rows
       are static timing from the kit's Liberty on the routed controller with extracted
       parasitics.

The lock rows come from the two runs of the lock bench at N = 20. Locked, the static
phase error, the spur and the lock flag are from the settling run, in which the bias, PFD,
pump, park buffer and filter are transistors, the ring and divider are stand-ins fitted at
that corner, and the controller RTL runs in the deck. Power is from ten reference cycles
of the whole core on transistors, started within 0.5 mV of lock with a 20 ps offset. The
model's error is the larger of the settling run's and that of the ten cycles, which is the
settling run's at tt and ff and the ten cycles' at ss. A blank cell is a row held at one corner.

The whole core on transistors was also run through the settling after a 60 ps step
(``make lock-full``, outside sign-off, at commit 45655e6, on the fit and pump table before
the present ones, and before the retimer's output inverter was widened). It locked at tt, ss and ff with a static phase error of 1.04, -8.52
and 4.79 ps, a spur of -76.2, -82.0 and -86.5 dBc read from its output edges, and a model
error of 2.5, 16.9 and 4.0% of the step.

.. list-table::
   :header-rows: 1
   :widths: 27 11 11 11 11 12 17

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, from
     - Run
   * - Lowest frequency (slowest band, slow end of the control window)
     - 5.0 GHz
     - 2.54 GHz
     - 1.49 GHz
     - 4.38 GHz
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Highest frequency (fastest band, fast end of the control window)
     - 7.5 GHz
     - 15.09 GHz
     - 10.60 GHz
     - 21.06 GHz
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Band overlap
     - 3%
     - 11.31%
     - 6.65%
     - 18.94%
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Fastest band at vpark_hi
     - 7.56 GHz
     - 12.45 GHz
     - 8.91 GHz
     - 17.09 GHz
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Slowest band at vpark_lo
     - 4.96 GHz
     - 2.57 GHz
     - 1.50 GHz
     - 4.48 GHz
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Overlap over the locking window
     - 5%
     - 8.10%
     - 6.80%
     - 8.26%
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Lock at N = 20 with the controller in the deck
     - locked
     - 1
     - 1
     - 1
     - ``lock``, transistors and fitted stand-ins
     - c5f2a27 sign-off
   * - Static phase error
     - 20 ps
     - 2.67 ps
     - 1.03 ps
     - 3.17 ps
     - ``lock``, transistors and fitted stand-ins
     - c5f2a27 sign-off
   * - Static phase error with mismatch, 30 seeds
     - 20 ps
     - 15.5 ps
     - 17.1 ps
     - 16.5 ps
     - ``pump``, transistors
     - c5f2a27 sign-off
   * - Reference spur at 6.25 GHz
     - -32 dBc
     - -91.5 dBc
     - -90.3 dBc
     - -89.7 dBc
     - ``lock``, transistors and fitted stand-ins
     - c5f2a27 sign-off
   * - Controller's lock flag in the hold window
     - 1
     - 1
     - 1
     - 1
     - ``lock``, transistors and fitted stand-ins
     - c5f2a27 sign-off
   * - Power at 6.25 GHz into 100 fF
     - 20 mW
     - 1.30 mW
     -
     -
     - ``lock``, transistors
     - c5f2a27 sign-off
   * - Loop bandwidth over N = 16 to 24
     - 6 to 24 MHz
     - 8.29 to 10.40 MHz
     - 8.96 to 13.56 MHz
     - 7.69 to 9.99 MHz
     - ``model``, model
     - c5f2a27 sign-off
   * - Peaking of the closed loop
     - 2 dB
     - 1.08 dB
     - 0.81 dB
     - 1.55 dB
     - ``model``, model
     - c5f2a27 sign-off
   * - Cold start, reset release to lock flag
     - 5 us
     - 4.40 us
     - 4.51 us
     - 4.43 us
     - ``model``, model with the controller RTL
     - c5f2a27 sign-off
   * - Model against transistors after a phase step
     - 20%
     - 1.4%
     - 8.9%
     - 1.9%
     - ``lock``, model against the settling run (tt, ff) or the whole core's ten cycles (ss)
     - c5f2a27 sign-off
   * - Integrated jitter at 6.25 GHz, 100 kHz to 156 MHz (estimate)
     - 4 ps (stretch 3 ps)
     -
     - 2.74 ps
     -
     - ``model``, transistor noise through the model, estimate
     - c5f2a27 sign-off
   * - Narrowest gated output pulse
     - 40%
     - 47.8%
     - 48.1%
     - 47.6%
     - ``buffer``, transistors
     - c5f2a27 sign-off
   * - vctrl step with the reference stopped
     - 20 mV
     - 5.8 mV
     - 6.1 mV
     - 8.5 mV
     - ``ref_stop``, transistors
     - c5f2a27 sign-off
   * - Leakage of the whole vctrl net
     - 50 nA
     - 5.9 nA
     - 16.4 nA
     - 14.8 nA
     - ``vctrl_leak``, transistors
     - c5f2a27 sign-off

At N = 20 the controller picked band 8 and code 5 at tt, band 2 and code 4 at ss, and
band 19 and code 6 at ff on the fitted model. The lock rows come from a noiseless
transient and say nothing of random jitter. The jitter figure is an estimate at ss from
device noise and impulse sensitivities on transistors, shaped by the fitted sampled loop.
It meets the 4 ps limit and the 3 ps stretch goal. The ring gives 1.92 ps and the
filter's R3 1.75 ps of it, and the reference's share (0.08 ps) assumes a floor of
-150 dBc/Hz at 312.5 MHz. A reference with a higher floor adds to the total as the
root sum of squares.

Block margins
~~~~~~~~~~~~~

These rows are met and matter less to an integrator, but they show how far each block
sits from its limit.

.. list-table::
   :header-rows: 1
   :widths: 27 11 11 11 11 12 17

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, from
     - Run
   * - First CML cell divides up to
     - 9 GHz
     - 31.5 GHz
     - 25.0 GHz
     - 43.0 GHz
     - ``divider``, transistors
     - c5f2a27 sign-off
   * - Divider ratio errors, N = 16 to 24
     - 0
     - 0
     - 0
     - 0
     - ``divider``, transistors
     - c5f2a27 sign-off
   * - Retimer setup, hold
     - 20%, 10 ps
     - 75.5%, 27.3 ps
     - 66.4%, 37.8 ps
     - 82.6%, 19.5 ps
     - ``divider``, transistors
     - c5f2a27 sign-off
   * - Retimer launch after the ckn edge that captures its data (share of a ring period)
     - 0 to 50%
     - 8.3 to 16.2%
     - 11.6 to 23.9%
     - 5.8 to 11.3%
     - ``divider``, transistors
     - c5f2a27 sign-off
   * - Tuning slope spread over the locking window
     - 1.6
     - 1.12
     - 1.09
     - 1.22
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - PFD reset pulse, nominal
     - 30 to 60 ps
     - 41.2 ps
     - 59.1 ps
     - 30.3 ps
     - ``pfd``, transistors
     - c5f2a27 sign-off
   * - Icp R1 drift from -40 to 125 C
     - 10%
     - 4.0%
     - 3.4%
     - 3.7%
     - ``bias``, transistors
     - c5f2a27 sign-off
   * - Park settling to 2 mV
     - 115 ns
     - 27.6 ns
     - 46.7 ns
     - 17.7 ns
     - ``park``, transistors
     - c5f2a27 sign-off
   * - Logic bench failures (RTL against the tt model)
     - 0
     - 0
     -
     -
     - ``logic``, RTL against the model
     - c5f2a27 sign-off
   * - Setup slack of the routed controller (slow and fast Liberty)
     - 0 ns
     - 0.258 ns
     -
     -
     - ``flow``, static timing, routed layout
     - c5f2a27 sign-off
   * - Hold slack of the routed controller (slow and fast Liberty)
     - 0 ns
     - 0.018 ns
     -
     -
     - ``flow``, static timing, routed layout
     - c5f2a27 sign-off
   * - Detailed-route violations
     - 0
     - 0
     -
     -
     - ``flow``
     - c5f2a27 sign-off

Doubled wire loads
~~~~~~~~~~~~~~~~~~

Every stated wire load doubled, as a margin for the wires that layout will add. The range
row is a stretch row, printed and not judged. Every row holds.

.. list-table::
   :header-rows: 1
   :widths: 27 11 11 11 11 12 17

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, from
     - Run
   * - Range with doubled wire loads (stretch)
     - 5.0 to 7.5 GHz
     - 2.50 to 13.33 GHz
     - 1.46 to 9.05 GHz
     - 4.32 to 19.26 GHz
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Band overlap, doubled wires
     - 3%
     - 11.21%
     - 6.65%
     - 18.70%
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Overlap over the locking window, doubled wires
     - 5%
     - 8.11%
     - 6.85%
     - 8.23%
     - ``ring``, transistors
     - c5f2a27 sign-off
   * - Fastest band at vpark_hi, doubled wires
     - 7.56 GHz
     - 11.20 GHz
     - 7.78 GHz
     - 15.86 GHz
     - ``ring``, transistors
     - c5f2a27 sign-off

What is not met
---------------

These rows are open. The figures of the design as it stands are from the c5f2a27
sign-off, and those of the attempts that were not kept are from the runs recorded in the
design notes.

* PFD reset pulse over 30 mismatch seeds, 30 to 60 ps. It reads 38.9 to 42.4 ps at tt,
  56.0 to 61.9 ps at ss and 28.6 to 31.0 ps at ff (pump bench, transistors). It falls
  below the window at ff and above it at ss. Three other reset paths were tried and not
  kept.
* Pump up/down match, 5%. It reads 3.9, 8.8 and 13.2% at tt, ss and ff (cp bench,
  transistors). The best pump tried (design notes, pump attempt 3) reached 3.2, 6.2 and
  3.4% but tripled the static error at ss, so it was not kept.
* Pump current over the window, 10%. Each code moves 9.8, 16.2 and 13.1% from its
  mid-window current at tt, ss and ff (cp bench, transistors). The same pump attempt gave
  7.4, 9.9 and 7.6% and was not kept for the same reason.
* At the crossings of the specification's ranges (``make crossings``, run once outside
  sign-off and recorded in the design notes), ff at 0.665 V and 125 C gives a
  pump mismatch of 5.56% and a window deviation of 14.9%. ss with R and C at 0.8x gives
  a pump window deviation of 27.4% and a mismatch of 20.2%, because code 15 runs out of
  headroom at the ends of the window.

The static phase error rows, which the pump and PFD rows feed, are met at all three corners.

Plots
-----

.. image:: tuning_curves.png
   :alt: Tuning curves at tt, ss and ff

The fitted tuning curves of the 32 bands at tt, ss and ff, with the locking window shaded
and the 5.0 and 7.5 GHz targets dashed. They are model parameters fitted to the ring's
deck on transistors by the model bench of the c5f2a27 sign-off at each corner.

.. image:: lock_transient_tt.png
   :alt: Lock transient at tt

The phase error at the PFD after a 60 ps step at tt in the settling run, and from a
20 ps offset in the ten cycles of the whole core on transistors, each against the model,
and vctrl averaged over each reference cycle. It comes from the lock bench of the c5f2a27
sign-off at tt.

.. image:: phase_noise_ss.png
   :alt: Phase noise by source at ss (estimate)

Phase noise L(f) of each source at the output and of their sum at ss, with the ring's
free-running phase noise dashed and the jitter band shaded. The legend gives each
source's integrated jitter. It is an estimate from the impulse sensitivity and .noise
through the sampled loop, from the model bench of the c5f2a27 sign-off at ss (band 2,
code 4, vctrl 0.2097 V). ``make plots`` redraws it from the last model run at ss.

.. image:: controller_layout.png
   :alt: Routed controller

The controller after the stock ASAP7 OpenROAD flow in the earlier 3f0a929 sign-off,
whose RTL differs from the present one only in its pump table, 2,420
standard cells of 285.7 um2, routed on M1 to M7.
