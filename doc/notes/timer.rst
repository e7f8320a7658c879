Whole timer
===========

tick_timer joins the five blocks and tick_logic, which holds the co-simulated sequencer with its
bridges and the three sg13g2_buf_1 interface cells. Each block has its own supply pin, so that the
timer bench measures each block's power through a 0 V meter in the testbench. The command benches
in benches/ write their decks through tick/bench.py, which feeds the supply through 10 kohm with a
10 us ramp, holds rst_n low for 2 ms through 10 kohm, ties the trim pins through 10 kohm and loads
tick with a kit buffer on a separate supply.

The dac bridges in tick_logic ramp in 37 ps rising and 30 ps falling, the 0 to 100 % equivalent of
the 20 to 80 % transition of sg13g2_dfrbpq_1 into the 2.26 fF input of sg13g2_buf_1 (typical
Liberty), because the buffers then see the edges that the sequencer's flip-flops will give them.
With the bridges' default 1 ns edges the held period at typical and code 13 was 0.010 % longer, and
with 20 ns edges 0.092 % longer. The edge time did not change the number of time points.

Held and refreshed period
-------------------------

The trim, tempco and line benches read the tick period from the bias held after the reset
tracking, without a sequenced refresh. The held period is the first whole tick period that starts
at least 20 ms after the release of reset and whose four ring periods agree within 0.02 % of their
mean. A drift of 0.02 % across three ring periods is a tighter test than 0.05 % between two whole
tick periods. A held-period run that has no such period 60 ms after reset, with two periods of the
longest expected length to spare, fails.

ngspice runs each whole-timer deck in batch mode with its analysis outside .control, so it streams
every time point to a binary rawfile. The bench reads that file every 3 s and stops ngspice once
the record holds what it measures: the first settled period for a held-period run, the second
sequenced refresh for the timer run, the first refresh for the hold run and a settled period after
the pulse for the reset runs. Every figure comes from events up to that point, so the point at
which the run is stopped changes no figure.

The first settled period, from the trim bench on commit 7131ecc (production trim at 27 C and
1.2 V, each corner's process):

==============================  ===========  ===========  ===========
Run                             slow         typical      fast
==============================  ===========  ===========  ===========
code 13, period starts (ms)     42.0         32.3         32.2
code 13, run stopped (ms)       55.6         43.6         41.4
trimmed code                    5            14           25
trimmed, period starts (ms)     36.4         32.8         28.5
trimmed, run stopped (ms)       46.3         42.9         39.9
==============================  ===========  ===========  ===========

The runs before it had a fixed length, 36 ms after reset plus 2.2 whole periods of the longest
expected length (66.6 ms at code 13, 61 ms trimmed), and a repeat twice as long when the last two
periods disagreed. At typical the trimmed period is 10.09385 ms against 10.09382 ms from a
fixed-length run of commit 98999f1 (trim at typical, run alone), and the trim bench at typical took
207 s beside four other runs against 267 s alone. Slow and fast were not run both ways.

The timer run is the same deck as a held-period run at the corner's temperature and supply, so the
timer bench reads the held period from its own record (held_period_ms) and compares the mean period
between the two sequenced refreshes with it (refresh_vs_held_pct). A difference above 0.1 % at any
corner would mean that the benches must measure after a sequenced refresh.

``signoff sim signoff/timer.toml timer --corner typical --samples 0`` on commit f647009
(SETTLE then 30 ms), gave a held period of 10.09247 ms and a mean period between refreshes of
10.09006 ms, so refresh_vs_held_pct = -0.024. The same reading of the timer run of commit 2d2a7b3
gave -0.028 %. The held period grows by 0.009 % over the first hold, from 10.0925 ms at 55 ms to
10.0933 ms before the first refresh, and the refresh takes it back. Slow and fast were not run.

Solver settings and time steps
------------------------------

Every whole-timer deck sets method = gear, reltol = 1e-4, abstol = 1e-15 (the hold bench 1e-16) and
gmin = 1e-16. ngspice cuts trtol to 1 when the circuit holds XSPICE devices, and xtrtol sets it
again. A run starts with xtrtol = 4 and chgtol = 1e-17. If it stops with "timestep too small", or
with "time reversal" from the Icarus shim, it is repeated with xtrtol = 2 and then with the careful
settings (trtol 1, chgtol = 1e-18), and the bench prints retried_NAME with the number of repeats.

Four time points in five lie within 50 us of a clock edge. In the settled part of a held-period run (25 to
52.6 ms, 23 clock edges, typical, code 13) the table gives the time points, the steps under 1 ns,
and the Newton iterations and CPU time of the whole 52.6 ms run, with the period against the
careful settings. Every step under 1 ns lies within 100 ns of a clock edge.

=====================================  =========  ==========  ==========  =======  ===========
Settings                               points     under 1 ns  iterations  CPU (s)  period
=====================================  =========  ==========  ==========  =======  ===========
careful (trtol 1, chgtol = 1e-18)      24210      11265       188774      469      9.89791 ms
xtrtol = 2, chgtol = 1e-17             15929      6925        .           .        -0.0005 %
xtrtol = 2, 20 ns bridge edges         16147      7089        139368      360      +0.092 %
xtrtol = 2 with KLU                    15933      6928        141928      397      +0.15 %
xtrtol = 4, chgtol = 1e-17             13059      5463        115768      338      -0.0004 %
xtrtol = 4, 30 ps bridge edges         13021      5431        115120      376      -0.010 %
xtrtol = 2, reltol = 1e-3              stopped    .           .           13       .
xtrtol = 4, chgtol = 1e-16             stopped    .           .           13       .
=====================================  =========  ==========  ==========  =======  ===========

The runs were made with ngspice alone on copies of the held-period deck of the timer bench at
typical on commit 2d2a7b3 (bridge edges 1 ns unless named), beside other simulations on the same
machine, so the CPU times vary by about 10 % from run to run and the iterations are the better
measure. The two runs marked stopped ended with "timestep too small" at 5.04 ms, the restorer's
first trip. The xtrtol = 2 run without a name is the production trim run of the timer bench at typical
on commit 2d2a7b3, which kept no count of iterations. KLU moved the period by 0.15 % with no change to the circuit and was
no faster, so Sparse stays.

About 240 steps of every clock edge are under 1 ns at xtrtol = 4. A 13.5 ms run with every node
saved (xtrtol = 2) names, for each step, the node that moved most in it. In the steps under 10 ps
that is most often the output of the sg13g2_nand4_1 that stands for the clock pins (clock_load,
which has no load and switches in a few ps), then the clock, the bridge output on tick and the
restorer's drive node. In the steps from 10 to 100 ps it is the drive node, the clock and the latch.
Steps under 1 ps come nearly all from the tick chain: the bridge output, the tick buffer and the
testbench's load buffer, whose output is unloaded too. After an edge the restorer's assist nodes
hold the step under 1 us for about 2 us. Model evaluation takes 82 % of the CPU time, at 2.4 ms for
each Newton iteration with the extracted tick_core (121 MOS devices and 80 rppd segments), and 26 %
of the time points are rejected (xtrtol = 4 run).

The whole timer bench at typical, beside other simulations on the machine (``signoff sim signoff/timer.toml timer --corner
typical --samples 0``; CPU time of the command, production trim included):

==============================  ===========  ===========  ===========
Figure                          2d2a7b3      f647009      7131ecc
==============================  ===========  ===========  ===========
solver, bridge edges            xtrtol 2,    xtrtol 4,    xtrtol 4,
                                1 ns         37/30 ps     37/30 ps
CPU (s)                         4045         3103         .
wall time (s)                   .            .            1250
time points of the timer run    314890       257748       238478
timer run stopped at (ms)       .            .            507.1
points from 300 to 310 ms       5735         4692         4697
steps under 1 ns there          2477         1944         1953
tick_period_ms                  10.09061     10.09006     10.0910
held_period_ms                  10.09338     10.09247     10.0940
==============================  ===========  ===========  ===========

On commit 7131ecc the timer run stops at the start of the second sequenced refresh and the
production trim run at its first settled period, and the bench took 1250 s of wall time beside four
to six other runs (its CPU time was not counted). Its held period is the first settled one, where
the two earlier columns took the last whole period of a fixed-length run.

Between the first two columns the period moved by -0.005 % and the held period by -0.009 %, which the bridge edges account for
(-0.010 % in the held-period runs, against -0.0004 % for xtrtol = 4). The careful settings were not
run over the whole timer. The bench still takes five times the 600 s aimed at. The steps at the edges
are set by the restorer, the kit cells on clock and tick and reltol = 1e-4, and each Newton
iteration costs 2.4 ms of model evaluation with the extracted core.

Power
-----

power_nw is the sum of the block meters averaged from the first sequenced refresh to the second,
less the leakage of the stand-in cells in tick_logic, plus the sequencer's leakage on transistors
at the corner (Sequencer design notes, section Leakage on transistors). The Liberty sum of the
synthesized netlist is printed beside it as sequencer_liberty_nw and is not counted.

=========================  ===========  ===========
Figure at typical (nW)     a3a88f3      cd3a1a6
=========================  ===========  ===========
power_bias_nw              0.396        .
power_hold_nw              0.005        .
power_ring_nw              1.417        .
power_restore_nw           0.308        .
power_logic_nw             0.527        .
standin_leakage_nw         0.498        0.458
sequencer_leakage_nw       5.251        4.734
sequencer_liberty_nw       5.278        4.834
power_nw                   7.406        .
tick_error_pct             +0.906       .
=========================  ===========  ===========

The column for commit a3a88f3 is ``signoff sim signoff/timer.toml timer --corner typical --samples
0`` on that commit (eight flip-flops and the nand4_1 clock stand-in), which took 62 minutes of CPU.
The column for commit cd3a1a6 (seven flip-flops, nand3_1 clock stand-in) holds the sequencer and
stand-in figures that tick/sequencer.py gave alone at typical on that commit's netlist, with the
timer run's model header.

Failures met
------------

Ring at its balance point
  From a uic start the three ring nodes are equal and the ring stays at its balance point. An .ic on
  a ring node has no effect, because cap_cmim has a series resistor and its inner node stays at 0 V.
  The harness starts the inner node of one ring capacitor at 0.3 V.

Solver tolerances
  With ngspice's default abstol and chgtol the transient stopped with "timestep too small" at the
  restorer's latch edges. Every whole-timer deck now sets the tolerances of Solver settings and time
  steps.

Tick load buffer on the wrong pins
  sg13g2_buf_1 has its output first. The first timer bench connected the load buffer's output to
  tick, so tick sat at 0.29 V when low and the logic supply read a negative current. The load buffer
  now takes tick on its input.

Power-up counted as a refresh
  sample rises with the supply at power-up, so the first timer bench counted that edge as the first
  sequenced refresh and averaged over the reset tracking. Only rising edges after the release of
  reset count now.

Run length from the untrimmed period
  The timer and hold benches sized their runs from the period at code 13. At fast the trim moves to
  code 31, a third longer, and the hold bench ended before the first refresh. Run lengths now come
  from the trimmed period.

Sequencer path lowercased
  ngspice lowercases the arguments of a d_cosim model card, so a clone in a folder whose name has
  capitals could not open the compiled sequencer, and ngspice then waited forever instead of
  failing. The harness links the compiled sequencer into each run folder under a lowercase name,
  gives it by a relative path, and fails a run whose log reports an unopened file or mismatched
  co-simulator ports.

Benches past their time-outs on a slower host
  One CI run of commit 5a99b44 on another host ended SIGNOFF FAIL after 5185 s: the timer bench at
  typical had not finished after 30 minutes and the tempco runs after 20, about three times the CPU
  they took here. ngspice had cut trtol to 1 because the circuit holds XSPICE devices, and every held
  period ran for 70 ms whatever the corner. The benches now set xtrtol=2 and chgtol = 1e-17, end a
  held-period run two whole periods after the ring settles (and lengthen it once if those two
  periods still differ by more than 0.05 %), size the timer run with 5 % of room in place of 15 %,
  and signoff/timer.toml sets patience = 3. Every bench simulates each held period that it prints,
  the production trim at code 13 included.

Looser solver settings fail at the restorer's first trip
  With trtol 7, or trtol 3 with reltol 2e-4, every corner stopped with "timestep too small" at the
  restorer's first trip after reset, 2.5 ms at fast and 4.1 ms at typical. It stopped there also on
  a copy with the sequencer and bridges replaced by fixed logic levels, where ngspice named the
  supply node; the last steps before it were 0.25 to 6 us long while the latch was already moving.
  xtrtol=2 passed the first trip at every corner (runs of 6 to 15 ms), the first 150 ms of the timer
  run at typical, and every run of the CI run of commit db1aac7. chgtol = 1e-16 with xtrtol = 4, and
  reltol = 1e-3 with xtrtol = 2, stopped at the same trip at typical (5.04 ms).

Held-period runs repeated
  With SETTLE at 22 ms every trimmed held-period run at typical was repeated longer. The ring starts
  4 to 6 ms after the release of reset and its first tick period is short, and the third whole
  period after that was still 0.07 % longer than the settled one at typical, code 13 (9.9051
  against 9.8979 ms), so the two last periods of a trimmed run that stopped at 47 ms disagreed. The fourth
  whole period is settled within 0.001 %. With SETTLE at 30 ms the trimmed run at slow (code 5,
  trim at slow on commit 6ddf776) stopped 1.2 ms before the tick that ends the fourth whole period and was repeated
  too. SETTLE is now 36 ms, and trim at slow on commit 42a8490 ran no repeat and took 556 s of CPU
  against 824 s, with a trimmed period of 9.90715 against 9.90725 ms.

Drift read across the hold's opening
  The hold bench read its drift from the first tick rise after the release of reset, one ring
  period before sample falls and opens the hold, so the hold step at the opening landed in the
  first period. It now reads from the first tick rise after sample falls (hold notes).
