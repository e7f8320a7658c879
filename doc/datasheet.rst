onager-tick datasheet
=====================

onager-tick is a program-and-hold wake-up timer for IHP SG13G2, delivered as hard IP for an
intraocular-pressure implant SoC. It gives the SoC a 10 ms tick, held within 5 % from 0 to 70 C,
at under 8 nW from the 1.2 V rail at typical and 27 C (191 nW at the fast corner, in the CI run of
commit 5843172), where the implant has no room for a crystal.

A temperature-compensated beta-multiplier current source runs for one ring period in every 100. Its
bias voltage is sampled through two stacked sg13_hv switches onto a 10 pF cap_cmim hold capacitor,
and the source is then switched off. A readout device on the held voltage, one unit of the source's
32-unit output diode, feeds a three-stage current-starved ring near 400 Hz until the next refresh,
250 ms later. The ring's swing is clamped to a level that rises with temperature, so the charge per
ring period tracks the bias current, whose temperature coefficient is set by a series mix of rppd and
rhigh. A regenerative restorer brings one ring node to the supply. A SystemVerilog sequencer of seven
flip-flops divides the ring by four for the tick and schedules the refresh. A five-bit capacitor
trim, set once at 27 C, takes out the process spread.

The bias source and the hold are drawn as one cell, tick_core. The ring, the trim bank, the
restorer and the sequencer are delivered as netlists (SPICE and SystemVerilog).

Pins
----

=====================  =========  ===============================================================
Pin                    Direction  Function
=====================  =========  ===============================================================
vdd_bias               supply     bias source, 1.08 to 1.32 V
vdd_hold               supply     sampling switches' pull-up and readout cascode
vdd_ring               supply     ring, clamp and mirrors
vdd_restore            supply     level restorer
vdd_logic              supply     sequencer and its interface cells
vss                    ground
rst_n                  input      asynchronous reset, active low
trim0 to trim4         input      static trim code, trim4 is the MSB
tick                   output     10 ms period, 50 % duty, full swing
=====================  =========  ===============================================================

Every supply pin is tied to the SoC's 1.2 V rail. They are separate so that the power of each
block can be measured.

Operating conditions
--------------------

==========================  ===========================================================
Condition                   Range
==========================  ===========================================================
supply                      1.08 to 1.32 V, through a source impedance of up to 10 kohm
temperature                 0 to 70 C
process corners             tt, ss and ff, with R and C worst and best case
trim code                   0 to 31, set once at 27 C and 1.2 V
refresh interval            100 ring periods, 250 ms at the trimmed period
==========================  ===========================================================

The corners at which every row is judged are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, R,
C and HBT worst case) and fast (ff, 1.32 V, 70 C, R, C and HBT best case).

Performance
-----------

Every row is taken after the single production trim at 27 C and 1.2 V. The transistor rows simulate
the whole timer with tick_core as drawn and extracted (Magic's extraction with the parallel units of
each transistor merged), and the ring, the trim bank, the restorer and the wires between blocks as
schematic, with junction areas and estimated wire loads. The sequencer runs in ngspice by d_cosim.
Every figure below comes from the CI run of commit 5843172 (``bash .ci/run`` on a clean clone, with
``signoff run signoff/timer.toml``), which ended SIGNOFF PASS. Every row that gates was met, and of
the two stretch rows, which gate nothing, jitter was missed at slow. The figures of the rows that
the CI run of commit 44bdf48 also ran were the same to the printed digit.

.. list-table::
   :header-rows: 1
   :widths: 26 12 13 13 13 10 13

   * - Row
     - Limit
     - slow
     - typical
     - fast
     - Margin
     - Source
   * - function_typical, tick period between two sequenced refreshes
     - ±2 %
     -
     - +0.91 %
     -
     - 1.09 %
     - extracted core
   * - function, the same at every corner
     - ±10 %
     - -0.78 %
     - +0.91 %
     - -1.15 %
     - 8.85 %
     - extracted core
   * - period_27c, after trim (code)
     - ±2 %
     - -0.93 % (5)
     - +0.94 % (14)
     - -0.36 % (25)
     - 1.06 %
     - extracted core
   * - period_27c_mismatch, ten draws
     - ±2 %
     - -0.91 to +0.47 %
     - -0.90 to +0.88 %
     - -1.29 to -0.14 %
     - 0.71 %
     - extracted core
   * - tempco, 0 to 70 C against 27 C
     - 5 %
     - 1.15 %
     - 0.69 %
     - 0.92 %
     - 3.85 %
     - extracted core
   * - tempco_mismatch, ten draws
     - 5 %
     -
     - 0.45 to 1.38 %
     -
     - 3.62 %
     - extracted core
   * - tempco_stretch
     - 2.5 %
     - 1.15 %
     - 0.69 %
     - 0.92 %
     - 1.35 %
     - extracted core
   * - line, 1.08 to 1.32 V through 10 kohm
     - 3 %
     - 0.043 %
     - 0.27 %
     - 0.31 %
     - 2.69 %
     - extracted core
   * - hold_drift, one 250 ms hold at 70 C
     - 2 %
     -
     -
     - 0.12 %
     - 1.88 %
     - extracted core
   * - power, 250 ms refresh, 1.2 V
     - 8 nW
     -
     - 6.87 nW
     -
     - 1.13 nW
     - extracted core and the synthesized sequencer on transistors
   * - bias_start, 2 ms after enable
     - 1 %
     - 0.0075 %
     - 0.0020 %
     - 0.00092 %
     - 0.99 %
     - extracted core
   * - bias_start_mismatch, ten draws
     - 1 %
     - 0.0097 %
     - 0.0024 %
     - 0.0012 %
     - 0.99 %
     - extracted core
   * - bias_loop, loop gain of the bias source
     - -6 dB
     - -8.31 dB
     - -8.33 dB
     - -8.36 dB
     - 2.31 dB
     - extracted core
   * - model, against one whole-timer run
     - 2 %
     - 0.051 %
     - 0.090 %
     - 0.047 %
     - 1.91 %
     - model and extracted core
   * - jitter, rms period jitter
     - 0.1 % (stretch)
     - 0.106 %
     - 0.095 %
     - 0.085 %
     - missed at slow
     - model, an estimate from .noise
   * - sequencer, failures of the testbench and reset test
     - 0
     -
     - 0
     -
     - 
     - RTL and synthesized netlist in Icarus
   * - sequencer_checks
     - at least 1
     -
     - 89032
     -
     -
     - RTL and synthesized netlist in Icarus
   * - flow_violations
     - 0
     -
     - 0
     -
     -
     - routed sequencer
   * - setup and hold slack, 5 % derate
     - 0 ns
     - 99.48 and 0.252 ns
     -
     - 99.79 and 0.104 ns
     - 0.104 ns
     - routed sequencer, slow and fast Liberty

The planted faults of the CI run were caught: the hold readout drawn at twice its width moved
model.error_pct to 101 to 106 %, the beta multiplier's second device at a third of its width moved
bias_loop to -3.01 to -3.27 dB, and tracking decoded from the wrong phase bit gave 339 failures of
the sequencer's testbench.

The jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. It counts the noise of the ring current and of the clamp level
within one hold. The noise frozen on the hold at each refresh moves the period from one hold to the
next by 0.073 to 0.080 % rms (hold_sampled_pct, model bench) and is not part of it. The stretch row
is missed at slow by 0.006 %. The rising and falling ramps are added in power, as if uncorrelated,
while noise that they share adds in amplitude and the pull-up's own noise cancels between them, so
the estimate can lie on either side of the correlated figure (Period model notes, section Jitter).

The slack rows are judged on the sequencer's flow, whose slow and fast columns are the slow and fast
Liberty of sg13g2_stdcell, not the timer's corners.

Power
-----

Average power at typical over one 250 ms refresh interval, the refresh included (timer bench in
the CI run of commit 5843172):

=================================================  ========
Block                                              nW
=================================================  ========
tick_core bias source, on 1 % of the time          0.397
tick_core hold                                     0.005
tick_ring with its mirrors and clamp               1.417
tick_restore                                       0.291
tick_logic as metered                              0.482
less the leakage of its stand-in cells             -0.458
sequencer leakage on transistors, 27 C             4.734
total                                              6.868
=================================================  ========

The sequencer's leakage is the largest term. It comes from the synthesized netlist on the kit's
transistors at the corner, state by state over one refresh interval. The routed sequencer holds the
same 21 cells and 722 fill cells, which have no leakage in the Liberty, so its Liberty sum at
typical is the synthesized netlist's 4.834 nW, and the power with the routed netlist is the total
above. At fast (ff, 1.32 V, 70 C) the whole timer draws 191 nW, 185 nW of it in the sequencer's
leakage. The power row is judged at typical only.

Production trim
---------------

The trim is made once, at 27 C and 1.2 V, from one tick period measured at code 13 once the ring has
settled (the first tick period at least 20 ms after the release of reset whose four ring periods
agree within 0.02 %). The period is linear in the code, because each code adds its binary share of
the ring's capacitance, so the code is

    code = round((C0/Cu + 13) x 10 ms / T13 - C0/Cu),  C0/Cu = 37.637

limited to 0 to 31, where T13 is the measured period. tick/trim.py holds the procedure. C0/Cu is the
least-squares fit of the ring's period over the 32 codes at typical, and the trim rounding leaves
at most half a step, 0.75 to 1.3 %. The untrimmed period spreads with a sigma of 2.6 % over
mismatch at each corner, and the corners' nominal codes are 5, 14 and 25, so every corner's nominal
code plus three sigma lies inside the range.

Start-up and reset
------------------

While rst_n is low the bias source runs and the hold tracks it. After rst_n rises, the hold keeps
tracking until the second rising ring edge, so that a hold is never frozen before the source and
the ring have settled, and the first sequenced refresh comes 98 ring periods later. Every later
hold lasts 100 ring periods. The ring starts 4 to 13 ms after power-up, and the first settled tick
period begins 28 to 42 ms after power-up. At typical a 20 us reset from power-up tracked for
6.25 ms and gave a tick period of 10.09 ms (reset bench at typical, commit c741fa6).

A ring that has stopped gives no clock and so asks for no refresh, and only rst_n restarts it, so
the SoC must hold rst_n low at power-up or pulse it. The tick period holds its settled value within
0.02 % from 28 to 42 ms after power-up, and earlier periods can be short.

Sequencer
---------

The sequencer is seven sg13g2_dfrbpq_1 and 14 gates. Its self-checking testbench drives the RTL and
the synthesized netlist (with the kit's cell models) through several thousand clock periods and
checks the divide-by-four tick, one enable period in every 100, sample in its second half, tracking
to the second rising edge for a release at either clock level, a reset in a refresh and in a hold,
and no unknown output after reset. A separate reset test starts from unknown registers and fails on
any unknown output. The four runs made 89032 checks with no failure. The stock OpenROAD flow routes
the synthesized netlist without a clock buffer, a port buffer, a repair cell or decap, in a die of
93.92 by 99.38 um, with no routing violation. The platform's KLayout deck finds global density
errors on this lone die, which is judged with the layout that the block is placed in (Sequencer
design notes, section Flow).

Layout
------

tick_core is drawn by a klayout.db script from the kit's PCells. It is 337.8 um by 207.2 um, 69988
um2, passes the kit's DRC deck and matches its schematic (signoff/core.toml). The hold capacitor,
two plates of 5 pF, and the 4.3 Mohm bias resistor take most of the area. The ring, the trim bank
and the restorer are not drawn.

.. image:: tick_core.png

Typical curves
--------------

The lines are the model at each corner, from the parameters that the model bench fitted on the
working tree of 2026-12-23 (``make model-curves``), which are the same as those of the CI run of
commit 5843172. The points are whole-timer runs on transistors with the extracted core, from the
tempco, line, trim and hold benches of that CI run. The plots are made by ``make datasheet-plots
SIGNOFF_RUN=FOLDER`` (tick/plots.py), with FOLDER the build/signoff/timer folder of the CI run.

.. image:: period_temperature.png

Period over temperature at each corner's supply and trimmed code. The model lies within 0.37 % of
the transistors at 0, 27, 50 and 70 C, and is furthest at 50 C.

.. image:: period_supply.png

Period over the supply at each corner's temperature. The model lies within 0.2 % of the
transistors at 1.08 and 1.32 V.

.. image:: period_code.png

Period over the trim code at 27 C and 1.2 V, with the production trim's measurement at code 13 and
its trimmed period.

.. image:: hold_drift.png

Period change across one hold at each corner's temperature and supply. The model counts the
held-node leakage and gives -0.066 % at fast, where the hold bench on transistors gave -0.125 %.

Changes from the published timer
--------------------------------

onager-tick keeps the program-and-hold technique of the published 150 pW timer (Y.-S. Lin et al.,
International Solid-State Circuits Conference, 2009). It runs from a 1.2 V rail on IHP SG13G2
instead of 600 mV in 0.13 um CMOS, refreshes every 250 ms instead of every 2 to 4 minutes because
of the kit's hold leakage at 70 C, holds the bias with sg13_hv devices, compensates temperature with
an rppd and rhigh mix against a rising ring swing, and adds a five-bit trim, a level restorer and a
sequencer. It draws 6.87 nW at typical and 27 C and 191 nW at the fast corner, where the published
timer drew 100 to 150 pW, most of it in the sequencer's leakage. Changes from the published timer
(doc/) gives each change with its reason.
