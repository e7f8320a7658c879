Recorded runs
=============

Every figure here names the run that made it. The rows of the specification are quoted from the CI
run of commit 5843172 (section CI below), ``bash .ci/run`` on a clean clone with a copy of
shared beside it. The runs of commits 2d49091 and 44bdf48 gave the same figures for every row that
they ran. In that run every whole-timer bench, and bias_start and bias_loop, simulate the
drawn core as Magic extracts it, with the parallel units of each transistor merged
(build/extracted/tick_core_merged.spice, made by ``make core-netlist``). signoff/core.toml judges
bias_start again on Magic's own extraction. The ring, trim bank, restorer and the top-level wires
stay schematic, with junction areas and estimated wire loads. ``signoff sim signoff/timer.toml
BENCH --corner C --samples 0`` is written as BENCH at C. The corners are typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, 0 C, R and C wcs) and fast (ff, 1.32 V, 70 C, R and C bcs). The block benches
(bias_tc, ring_tc, ring_trim, ring_line, ring_start, restore, cosim, reset) carry no row, and their
figures are in the block notes with their runs.

Whole timer
-----------

The timer bench trims at 27 C and 1.2 V, then runs from power-up through reset and two sequenced
refreshes, and takes the mean tick period between them. It also reads the period held after the
reset tracking from its own run and compares the two.

================================  =========  =========  =========
timer                             slow       typical    fast
================================  =========  =========  =========
trim code                         5          14         25
period at code 13 (ms)            11.823     9.898      8.102
tick period (ms)                  9.922      10.091     9.885
tick_error_pct                    -0.78      +0.91      -1.15
held period (ms)                  9.918      10.094     9.894
refresh_vs_held_pct               +0.035     -0.033     -0.093
ring periods per tick             4          4          4
ring periods per refresh          100        100        100
power_nw                          1.71       6.87       191.1
================================  =========  =========  =========

The held period is the first settled tick period after the reset tracking (Timer design notes,
section Held and refreshed period). It and the mean period between sequenced refreshes differ by at
most 0.093 % (fast), under the 0.1 % at which the trim, tempco and line benches would have to
measure after a sequenced refresh. In the CI run of commit 00c99d6, which took the held period from
the last whole period of a fixed-length run, fast gave -0.079 %. At fast the first run stopped at
its first solver setting and was repeated at xtrtol = 2 (retried_timer = 1).

Power at typical, averaged over the interval from the first sequenced refresh to the second, the
refresh included (timer at typical in CI):

==============================================  ========
Item (timer at typical)                         nW
==============================================  ========
tick_core bias source, on 1 % of the time       0.397
tick_core hold                                  0.005
tick_ring with its mirrors and clamp            1.417
tick_restore                                    0.291
tick_logic as metered                           0.482
less the stand-ins' leakage                     -0.458
sequencer leakage on transistors, 27 C          4.734
total, power_nw                                 6.868
sequencer leakage, Liberty sum at 25 C          4.834
==============================================  ========

The row is met with 1.13 nW to spare, and under the 7.6 nW aimed at so that ring-current mismatch
cannot take it over the limit. At fast the sequencer leaks 185 nW and the stand-ins 19.7 nW, so the
whole timer draws 191 nW there; the power row is judged at typical only.

The sequencer's leakage comes from its synthesized netlist on the kit's transistors at the corner,
averaged over the 200 half-period states of one refresh interval (Sequencer design notes, section
Leakage on transistors). The stand-in cells in tick_logic add their switching charge and not their
leakage. The Liberty sum of the same netlist, at 25 C, is printed beside it and not counted.

Period, temperature, supply and hold
------------------------------------

=======================================  =========  =========  =========
Figure                                   slow       typical    fast
=======================================  =========  =========  =========
period_27c, trim.error_pct               -0.93      +0.94      -0.36
trim code, period at code 13 (ms)        5, 11.823  14, 9.898  25, 8.102
tempco.deviation_pct                     1.15       0.69       0.92
tempco period at 0, 27, 50, 70 C (ms)    9.918,     10.070,    9.969,
                                         9.903,     10.094,    9.986,
                                         9.901,     10.113,    9.988,
                                         9.788      10.024     9.894
line.change_pct, 1.08 to 1.32 V          0.043      0.27       0.31
hold.drift_pct across one hold           .          .          0.12
=======================================  =========  =========  =========

The trim, tempco and line figures are from the CI run; a dot is a run that no row asks for.
The hold figure is from the same CI run, at fast as its row asks. Code 25, the hold opened at 43.908 ms, the first whole period after it was 9.8928 ms and the last
before the refresh 9.8805 ms (signed drift -0.125 %), the pedestal was -0.381 mV and the hold then
moved +0.043 mV. Held-node leakage from the replicas (positive discharges the hold): switch channel
-4.94 fA, hold-side junction +2.91 fA, readout gate +0.05 fA, in all -1.98 fA. The first hold run
stopped at its first solver setting and was repeated.

Bias source and core
--------------------

=============================================  =========  =========  =========
Figure                                         slow       typical    fast
=============================================  =========  =========  =========
bias_start.error_pct, merged extraction        0.0075     0.0020     0.00092
bias_start.error_pct, Magic's extraction       0.0049     0.0020     0.00095
readout current, bias_start (nA)               0.250      0.309      0.402
bias_loop.gain_db                              -8.31      -8.33      -8.36
bias current per branch, bias_loop (nA)        8.01       9.88       12.84
=============================================  =========  =========  =========

The first row is bias_start in signoff/timer.toml, the second the same deck in signoff/core.toml on
Magic's extraction alone (SIGNOFF PASS, with DRC clean, LVS matched, 69988 um2 and 4136 fF of
wiring). signoff noted that the operating point of core_start converged only by ngspice's transient
fallback. That point is the off state before enable rises, from which the deck starts the bias
up in time, so the row reads the start-up and not that point.

Mismatch
--------

Ten fixed-seed draws at each corner in the same CI run (tempco at typical only, as its row asks):

===================  ===========================  ===========================  ===========================
Figure               slow                         typical                      fast
===================  ===========================  ===========================  ===========================
trim.error_pct       -0.91 to +0.47 %             -0.90 to +0.88 %             -1.29 to -0.14 %
trim code            3 to 6                       11 to 15                     21 to 26
period at code 13    11.59 to 12.55 ms (sigma     9.70 to 10.51 ms (sigma      7.95 to 8.60 ms (sigma
                     2.6 %)                       2.6 %)                       2.6 %)
bias_start           at most 0.0097 %             at most 0.0024 %             at most 0.0012 %
readout current      0.238 to 0.253 nA            0.295 to 0.312 nA            0.386 to 0.405 nA
tempco               .                            0.45 to 1.38 %                      .
===================  ===========================  ===========================  ===========================

Every corner's nominal code plus three sigma of the draws lies inside 0 to 31 (fast: 25 and a
sigma of 1.75 codes).

``make mismatch-corners JOBS=6`` (outside CI, commit b0e3b1d, 41 minutes on six cores beside other
runs) ran tempco
with ten draws at slow and at fast on the drawn core. Every draw met the tempco limit of 5 %:

===================  ===========================  ===========================
Figure               slow                         fast
===================  ===========================  ===========================
tempco, nominal      1.154 % (code 5)             0.916 % (code 25)
tempco, ten draws    0.526 to 2.005 %             0.573 to 1.693 %
trim code            3 to 6                       21 to 26
worst temperature    70 C in every draw           0 or 70 C
===================  ===========================  ===========================

No draw exceeds the 2.5 % of the stretch row either. The largest is 2.005 % (slow, draw 3). At
fast the nominal run at 27 C was repeated at the next solver setting.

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

Readout offset
--------------

``make offset-run`` (outside CI) puts 3 mV in series with the source of the hold readout on a copy
of the project, which stands for a 3 mV threshold offset of the bias output and readout pair, and
runs tempco at typical on the schematic core. On commit b5516a3, with the earlier 4 um by 12.5 um
readout, the trim chose code 12 instead of 19, and the period was 9.971, 9.943, 9.927 and 9.825 ms
at 0, 27, 50 and 70 C, a deviation of 1.19 % (worst at 70 C) against 0.87 % without the offset. The
offset moved the 70 C point by -1.6 % against the 27 C value, about 0.5 % per mV, near the plan's
0.37 % per mV. It has not been run again with the present readout.

Reset and sequencing
--------------------

With seven flip-flops (commit c741fa6), cosim at typical counted 4 ring periods per tick and 100 per
refresh, and tracking ended on the second rising clock edge for a release with the clock low and
with it high. reset at typical tracked for 6.252 ms with either ring node leading, left the hold at
0.3676 V and gave a tick period of 10.093 ms. With the earlier tracking flip-flop (commit b5516a3)
cosim gave the same counts at slow and fast, and reset at slow tracked for 7.82 and 7.91 ms and at
fast for 3.15 and 3.34 ms. The seven-flip-flop sequencer has not been run through cosim and reset at
slow and fast.

Model
-----

The model bench in the same CI run (Period model notes, where the fitted parameters are given):

================================  ===========  ===========  ===========
Figure                            slow         typical      fast
================================  ===========  ===========  ===========
model's code                      5            13           25
period, model (ms)                9.9232       9.9072       9.8899
period, transistors (ms)          9.9182       9.8983       9.8945
model.error_pct                   0.051        0.090        0.047
model.jitter_pct (estimate)       0.106        0.095        0.085
hold_sampled_pct (estimate)       0.077        0.080        0.073
================================  ===========  ===========  ===========

The model bench gave the same figures on the working tree of 2026-12-23, one corner at a time,
where one run at typical took 183 s of CPU and 119 s of wall time. ``make model-curves`` on that
working tree wrote the same parameters, from which the datasheet's curves are drawn. Against the
tempco and line benches of the CI run, the model lies within 0.37 % at 0, 27, 50 and 70 C (furthest
at 50 C) and within 0.2 % at 1.08 and 1.32 V, at each corner's trimmed code.

Sequencer testbench and flow
----------------------------

In the same CI run the sequencer bench made 89032 checks with no failure (the testbench and the
reset test, each on the RTL and on the synthesized netlist), and the flow bench routed the
sequencer with no violation, with worst setup and hold slack of 99.477 and 0.2522 ns at the slow
Liberty and 99.785 and 0.1036 ns at the fast Liberty (5 % derate, clock at 1 us in the timing run).
The routed netlist leaks 4.834 nW in the typical Liberty, as the synthesized one does. The runs are
described in the Sequencer design notes, sections Logic testbench, Reset test and Flow.

Planted faults
--------------

tests/faults/bias_k_ratio.patch enters the second device of the beta multiplier at a third of its
width in both the schematic and the layout table, so the drawing still matches and K is 2. On a
patched copy of commit 3ca7524, drawn and extracted, bias_loop at typical gave -3.12 dB against the
limit of -6 dB. signoff/timer.toml plants it through its [[fault]] entry, which rebuilds the merged
extraction (``make core-netlist``).

tests/faults/readout_double_width.patch draws the hold readout at 16 um for 8 um in the schematic
and the layout table. In the CI run of commit 5843172 it moved model.error_pct to 101.1 to 106.3 %.
tests/faults/tracking_phase_bit.patch decodes tracking from phase[1] instead of phase[0], and in the
same run the sequencer bench counted 339 failures. bias_k_ratio gave -3.01 to -3.27 dB there.

tests/faults/readout_gate_on_mid.patch joins the readout gate to mid instead of the hold in the layout
script. signoff/core.toml plants it, and LVS caught it in the CI run of commit 2d49091.

CI
--

``bash .ci/run`` on a clean clone of commit 5843172, with an empty HOME and a copy of shared beside
it, on 8 cores with nothing else running, started at 02:51 on 2026-12-23. make build and make test
passed (258 tests). ``signoff run signoff/core.toml`` ended SIGNOFF PASS, and ``signoff run
signoff/timer.toml`` ended SIGNOFF PASS with 20 of 20 spec items passed in 2775 s and its three
faults caught in 253 s. Every gating row was met. The stretch row jitter was missed at slow
(0.106 %), and tempco_stretch was met. The whole CI run took 3061 s. The model bench took about
2.5 minutes at each corner beside the other runs, and the hold run at fast, which started 32
minutes into the spec check and was repeated at xtrtol = 2, again came last.

CI ran again on a clean clone of commit e07fa86, which gives the model bench and the held-period
benches one harness function for the record of a held-period run and corrects the jitter
estimate's description. Both configurations ended SIGNOFF PASS, 258 tests passed, every row's
figure in values.csv was the same as in the run of 5843172, the three faults were caught and the
run took 3010 s. The CI run of commit b5a2f0a, which reads noise spectra with the wrdata reader
and stops the model bench from running one ring point twice at slow and fast, ended the same way
with the same figures in values.csv and took 3073 s.

``bash .ci/run`` on a clean clone of commit 2d49091, with an empty HOME and a copy of shared beside
it, on 8 cores with nothing else running, started at 23:03. make build and make test passed (150
tests), and ``signoff run signoff/core.toml`` ended SIGNOFF PASS (DRC, LVS, extraction, bias_start
at every corner, the layout fault caught). ``signoff run signoff/timer.toml`` ended SIGNOFF OPEN
after 2770 s of its spec check with 12 of 20 spec items passed: every row was met, and the 8 that
failed are the rows of the model, the sequencer bench and the flow, which were not built then and
stood in signoff/pending. The bias_k_ratio fault was caught (bias_loop -3.01 to -3.27 dB). The whole CI run
took 2823 s.

Every whole-timer run stopped once its record held what was measured (Timer design notes, section
Held and refreshed period). Of the 157 whole-timer runs, 12 were repeated at the next solver setting.
The three timer runs finished first, and the hold run at fast came last, because signoff schedules
the runs in the order of the rows. Its first run stopped at 36.6 ms at its first solver setting, and
the repeat at xtrtol = 2 set the end of the CI run. CI takes about 47 minutes, over the 30 minutes
aimed at, and signoff/pending keeps this under timer_cpu.

CI ran again on a clean clone of commit 44bdf48, which moves the reading of refreshes into one
harness function and fails a bench plainly when a streamed record cannot be measured. It passed
151 tests, gave every figure above to the printed digit, caught both faults and took 2579 s.

The CI run of commit 00c99d6, with fixed-length held-period runs, took 7820 s beside other
simulations on the same machine. It gave the same figures within the rounding of the tables here,
except tempco at slow and fast (1.16 and 0.93 %), line at slow and fast (0.045 and 0.30 %) and
refresh_vs_held_pct at fast (-0.079 %). Those runs took the held period from the last whole period
of a fixed-length run, 20 to 30 ms later than the first settled period, and the periods that the
tables show moved by at most 0.015 %.

The CI run of commit cbe2016 and earlier, on the schematic core with a store of held periods, took
1683 to 2629 s.
