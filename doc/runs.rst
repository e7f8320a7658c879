Recorded runs
=============

Every figure here comes from the schematic (transistors with the kit's junction areas and the
estimated wire loads in each block) and names the run that made it. ``signoff sim signoff/timer.toml
BENCH --corner C --samples 0`` is written as BENCH at C. The corners are typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, 0 C, R and C wcs) and fast (ff, 1.32 V, 70 C, R and C bcs). The rows that
CI judges (timer, trim, tempco, line, hold, bias_start and bias_loop, with the mismatch draws) are
quoted from the CI run of commit b5516a3 (section CI below), whose circuits are those of this
release; its benches set xtrtol=2 and chgtol = 1e-17 and stop a held-period run once it has
settled. The block benches were made on commit 1dbd566 with the same analog circuits, and the
cosim and reset runs on commit b5516a3.

Whole timer
-----------

The timer bench trims at 27 C and 1.2 V, then runs from power-up through reset and two sequenced
refreshes, and takes the mean tick period between them.

================================  =========  =========  =========
timer                             slow       typical    fast
================================  =========  =========  =========
trim code                         9          19         31 (clamped)
tick period (ms)                  9.949      10.065     9.857
tick_error_pct                    -0.51      +0.65      -1.43
ring periods per tick             4          4          4
ring periods per refresh          100        100        100
wall time in CI (s)               1006       1088       1027
power_nw                          6.80       7.98       33.1
================================  =========  =========  =========

Power at typical, averaged over the interval from the first sequenced refresh to the second, the
refresh included (timer at typical in CI):

==============================================  ========  ========
Item                                            nW        budget
==============================================  ========  ========
tick_bias, on 1 % of the time                   0.32      0.35
tick_hold                                       0.004     0.1
tick_ring with its mirrors and clamp            1.53      1.5
tick_restore                                    0.32      0.3
tick_logic: three buf_1 and the clock load      0.53      0.35
sequencer leakage, Liberty sum                  5.28      4.8
total, power_nw                                 7.98      8.0
==============================================  ========  ========

The power row is met with 0.02 nW to spare, after two recorded attempts. Before the start-up
injector of tick_bias was lengthened the bias block took 0.70 nW and the total was 8.49 nW (timer
at typical on commit 8e93113); after it, 8.11 nW (CI run of commit db1aac7). The sequencer then
dropped its rst_n term on enable and sample, an and2_1 of 0.14 nW that only the co-simulation
needed, for a simulation-only reset state at time zero, which gave 7.98 nW (CI run of commit
b5516a3). The sequencer and tick_logic stay over their shares. The nand4 that stands for the clock
pins adds 0.09 nW of leakage that the Liberty sum already holds, so the total is high by that
much.

In CI, with eight runs sharing eight cores, the timer bench took 1006 to 1088 s at each corner
(885 to 942 s in the CI run of commit db1aac7), against the plan's 10 minutes on one thread. Run alone on an idle machine, the timer bench at
typical took 960 s of CPU (timer at typical, commit db1aac7), so it still misses that budget. Each
ring period takes over 1000 time points, nearly all of them at the restorer's trip, its
sub-nanosecond clock edges and the supply's answer to them through 10 kohm; between those edges the
10 us step limit sets the step.

The sequencer leakage is the Liberty sum of the synthesized netlist (typical 1.2 V Liberty, 8
sg13g2_dfrbpq_1 and 12 gates), printed by ``make -C rtl leakage``. The power row is judged at
typical only. At fast the interface buffers and the clock-load cell in tick_logic leak 21.8 nW and
the restorer 3.4 nW, so the whole timer draws 33.1 nW there (timer at fast in CI).

Period, temperature, supply and hold
------------------------------------

=======================================  =========  =========  =========
Figure                                   slow       typical    fast
=======================================  =========  =========  =========
period_27c, trim.error_pct               -0.05      +0.68      -1.84
trim code, period at code 13 (ms)        9, 10.836  19, 9.037  31, 7.379
line.change_pct, 1.08 to 1.32 V          0.005      0.24       0.29
tempco.deviation_pct                     0.43       0.90       0.84
hold.drift_pct across one hold           0.13       .          0.35
=======================================  =========  =========  =========

Runs: trim, line and tempco at each corner and hold at fast, all in the CI run of commit b5516a3;
hold at slow, which no row asks for, on commit 1dbd566 (a dot is a run not made). tempco at typical
gave 9.977, 10.068, 10.133 and 10.104 ms at 0, 27, 50 and 70 C.

At fast the untrimmed period is 26 % short, more than the -21 % that the plan allowed for the R and C
corners, so the production trim clamps at code 31 and leaves -1.8 %. The trim range has to be moved
up, or its step made finer at the top, before the mismatch rows at fast can pass.

Held-node leakage at fast, from the replicas in the hold bench (positive discharges the hold): switch
channel -4.04 fA, hold-side junction +2.97 fA, readout gate -0.10 fA, in all -1.17 fA. The hold moved
-0.31 mV over the hold (hold at fast in CI). The kit's cap_cmim model has no leakage element, so the capacitor's own
leakage is not simulated.

Temperature coefficients and the resistor mix
---------------------------------------------

=============================  ===========  ===========  ===========
Figure                         slow         typical      fast
=============================  ===========  ===========  ===========
TC(Q), ring_tc (ppm/K)         3403         3461         3291
TC(I), bias_tc (ppm/K)         3397         3364         3324
=============================  ===========  ===========  ===========

TC(Q) is taken with 0.3 nA injected into the ring. TC(I) is taken with the committed resistor, 3.88
Mohm of rppd in series with 0.39 Mohm of rhigh, so rhigh carries 9 % of the resistance. The bias
current moves by about 27 ppm/K for each percent of rhigh; the all-rppd and all-rhigh ends were
3106 and 5784 ppm/K at typical (bias_tc on copies of tick_bias with one resistor type, not kept).
The mix was frozen with TC(I) 100 ppm/K below TC(Q) at typical, which the tempco run shows as a
0.4 % rise from 27 to 70 C. Matching at typical needs rhigh near 13 %, which is the next step.

Blocks
------

=============================================  =========  =========  =========
Figure                                         slow       typical    fast
=============================================  =========  =========  =========
bias current per branch, bias_loop (nA)        8.68       10.67      13.80
bias_loop.gain_db                              -8.79      -8.79      -8.79
bias_start.error_pct                           0.0004     0.0003     0.0001
bias off current, bias_start (pA)              0.09       0.27       4.8
readout current, bias_start (nA)               0.271      0.334      0.433
ring period at 0.3 nA, ring_tc (ms)            2.688      2.500      2.296
ring line change at 0.3 nA, ring_line (%)      0.27       0.24       0.19
ring power at 0.3 nA, ring_tc (nW)             1.24       1.38       1.53
trim range code 31 / code 0, ring_trim         1.799      1.778      1.759
ring settled after power-up, ring_start (ms)   24.8       21.4       18.2
restore energy per edge (fJ)                   28.8       50.4       100
restore power at 800 edges/s (nW)              0.15       0.30       3.34
restore thresholds rising / falling (V)        0.38/0.36  0.28/0.25  0.16/0.12
=============================================  =========  =========  =========

Runs: bias_loop, bias_start, bias_tc, ring_tc, ring_line, ring_trim, ring_start and restore at each
corner. ring_trim is monotonic over all 32 codes at every corner. Of these only bias_loop and
bias_start carry rows, so only they run again in CI; the others are recorded here.

The cosim bench (restorer and sequencer on a 1 ms triangle, at each corner) counted 4 ring periods
per tick and 100 per refresh, and ended tracking on the second rising clock edge after reset for a
release with the clock low and with it high.

Crossings
---------

``make crossings`` (outside CI, commit 2019296) runs the shortest bench of each block at the
crossings that the specification's ranges allow: slow and cold at 1.32 V, fast and hot at 1.08 V,
and each transistor corner against the other passive corner (slow_bcs is ss at 1.08 V and 0 C with
R and C best case, fast_wcs is ff at 1.32 V and 70 C with R and C worst case, benches/crossings.toml).
ring_line sweeps 1.08 and 1.32 V itself, so for the supply crossings it runs at the plain slow and
fast corners. The bias benches simulate the extracted core.

==========================================  ============  ============  ============  ============
Figure                                      slow, 1.32 V  fast, 1.08 V  slow_bcs      fast_wcs
==========================================  ============  ============  ============  ============
bias_loop.gain_db                           -8.32         -8.35         -8.31         -8.37
bias_start.error_pct                        0.0016        0.0009        0.0003        0.0016
ring_line change 1.08 to 1.32 V (%)         0.254         0.154         0.238         0.164
ring_trim range, code 31 / code 0           1.847         1.803         1.777         1.872
ring_trim monotonic over 32 codes           yes           yes           yes           yes
restore thresholds rising / falling (V)     0.381/0.353   0.156/0.119   0.381/0.357   0.157/0.115
restore clock edge (ns)                     0.42          0.46          1.27          0.29
restore idle current low / high (nA)        0.11/0.16     2.48/1.12     0.11/0.13     3.10/1.83
==========================================  ============  ============  ============  ============

Every block works at every crossing and no row is missed, so no case was added to the project's own
configuration. The restore bench at slow and 1.32 V first left its latch high after a failed
operating point, so that the first clock edge was a fall; the bench now starts the latch low (a bench
fault, not a block fault).

Mismatch
--------

Ten fixed-seed draws at typical, trim and tempco in the CI run of commit b5516a3 and bias_start on
commit 1dbd566 (``signoff sim signoff/timer.toml BENCH --corner typical --samples 10``):

===========================  ==================================================
Bench                        Result over the ten draws
===========================  ==================================================
trim                         error_pct -0.78 to +0.72 %, codes 13 to 25, period
                             at code 13 8.11 to 9.92 ms (sigma 0.60 ms)
bias_start                   error_pct at most 0.0005 %, readout 0.316 to
                             0.367 nA (sigma 5 %)
tempco                       deviation_pct 0.37 to 2.11 %, worst at 0 C or 70 C
                             by draw, codes 13 to 25
===========================  ==================================================

Readout offset
--------------

``make offset-run`` (outside CI) puts 3 mV in series with the source of the hold readout on a copy
of the project, which stands for a 3 mV threshold offset of the bias output and readout pair, and
runs tempco at typical. The trim chose code 12 instead of 19, and the period was 9.971, 9.943, 9.927
and 9.825 ms at 0, 27, 50 and 70 C, a deviation of 1.19 % (worst at 70 C) against 0.87 % without
the offset. The offset moved the 70 C point by -1.6 % against the 27 C value, about 0.5 % per mV,
near the plan's 0.37 % per mV.

Reset
-----

The reset bench (D4), outside CI, releases a 20 us reset 20 us after power-up, with the hold at 0
V, for two starting phases of the ring (reset at slow and at fast, commit b5516a3). At slow,
tracking lasted 7.82 and 7.91 ms, the hold reached 0.4557 V and the tick period then was 9.949 ms
in both. At fast, tracking lasted 3.15 and 3.34 ms, the hold reached 0.2661 V and the period was
9.860 and 9.859 ms. The clock was high at release in both runs, because the ring had not started
yet; the tracking logic for a release with the clock low is shown by the cosim bench, which on
commit b5516a3 counted 4 ring periods per tick, 100 per refresh and two rising clock edges of
tracking for each release at every corner.

Planted fault
-------------

tests/faults/bias_k_ratio.patch draws the second device of the beta multiplier at a third of its
width, so K is 2. On a copy of the project, bias_loop at typical gave -4.0 dB against the limit of
-6 dB. CI plants it through the [[fault]] entry of signoff/timer.toml.

CI
--

``bash .ci/run`` on a clean clone of commit 83212fc, with an empty HOME and a copy of shared beside
it, on 8 cores: 1669 s wall, 86 tests passed, and ``signoff run signoff/timer.toml`` ended SIGNOFF
OPEN with 12 of 20 spec items passed; the 8 failing items are the rows whose benches are not built
(model, sequencer, flow), all on the pending list. The fault bias_k_ratio was caught (bias_loop
-3.96 to -4.05 dB). Every figure equals that of the CI run of commit b5516a3, which the tables above
quote; 33 held periods were read back from other benches of the run (cached_NAME = 1) and no run was
repeated with the careful solver settings. Wall time of each bench run, with eight runs sharing the
cores: timer 934 to 1050 s, hold 537 s; the bench runs took 10051 s in all, against 13869 s in the
run of commit b5516a3, which read nothing back (2231 s wall, 12 of 20 items passed).

CI on a clean clone of commit 5bbfb13, which only merges two repeated constants of the harness
(the decks are unchanged), took 1759 s, passed 86 tests, ended SIGNOFF OPEN with 12 of 20 items
passed, read back 33 held periods, and printed the same figures as the run of commit 83212fc.

The CI run of commit db1aac7, before the sequencer change, took 2029 s and ended SIGNOFF OPEN with 11
of 20 items passed, power at 8.11 nW. An earlier CI run of commit f2e265d, on another day, took 1709
s. The same benches on another host (commit 5a99b44) ran past their time-outs, which Whole timer,
Failures met (doc/notes/) records with the change that followed.
