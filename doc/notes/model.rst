Period model
============

The model in tick/model.py gives the tick period from the parameters of the blocks at one process
corner. The tick is four ring periods, and a ring period is the ring's charge per period over the
ring current. The ring current is the hold readout's copy of the bias current, moved by the held
voltage's pedestal and droop through the readout's gm/I. Every figure of the model is marked as
such, and the datasheet curves are drawn from it.

Equations
---------

Every temperature term is a quadratic in T - 27 C fitted through 0, 27 and 70 C, except the slope
factor n, which is a straight line through the same three points (least squares). vdd_c is the
corner's supply, at which the block parameters are simulated, and t is the time since the hold
opened.

=====================  ====================================================  =======================
Term                   Expression                                            Block
=====================  ====================================================  =======================
tick period            4 Q(T, code) / I_ring, times exp(s (vdd - vdd_c))     timer
ring charge            Q13(T) (C0/Cu + code) / (C0/Cu + 13)                  tick_ring, tick_trim
bias current           n(T) U_T ln K / (R_ppd(T) + R_high(T))                tick_core, bias source
ring current           I_bias / 32, times exp(gm/I dV)                       tick_core, hold readout
held voltage shift dV  pedestal(T) + p (vdd - vdd_c) - I_leak(T) t / C_hold  tick_core, hold
readout gm/I           1 / (n_r U_T)                                         tick_core, hold readout
line sensitivity s     d ln Q / d vdd - d ln I_bias / d vdd                  tick_ring, bias source
=====================  ====================================================  =======================

Three values are drawn, not fitted: K = 6 (m2 is 491.52 um by 8 um against the diode's 256 um by
25 um), the readout ratio of 1/32 (one 8 um by 25 um unit against the diode's 32) and the hold
capacitor of 10 pF. The readout ratio must stay a design constant, because a readout drawn at
another size must move the transistors away from the model. Q13 is Q = I T_ring at code 13, which
is 3 C vhi with vhi the ptat clamp level (Ring oscillator, first section). A leakage I_leak is
positive when it discharges the hold.

The bias current is half the supply current of the bias source, the mean of its two branches. In a
scratch run at typical (the bias start-up run with the resistor voltage saved, the resistor branch
taken as that voltage over the extracted resistor chain) the two branches agreed within 0.06 %, and
the readout current times 32 lay 0.09 % above their mean at 1.2 V, 0.06 % at 1.08 V and 0.12 % at
1.32 V. n is a fitted factor and not the slope factor of the devices. With m2's body on vss its
ideal weak-inversion value is 1, and the fit gives 0.91. The resistors are simulated at the
schematic's sizes, and the extracted chain of segments has 0.5 % less resistance at typical (scratch
run of the extracted resistor instances alone), which n takes in.

Model bench
-----------

benches/model.py runs at each corner through ``signoff sim`` or ``signoff run``. Every deck includes
the signoff header and netlist (tick_core as extracted), works in the bench's own folder, and runs
single-threaded, three at a time. The decks run in three groups, each waiting for the fits of the one
before:

===============================  ============================================  =====================================
Run                              Conditions                                    Gives
===============================  ============================================  =====================================
bias start-up                    0, 27 and 70 C at vdd_c, and 27 C at 1.08     I_bias, half the supply current
                                 and 1.32 V, 12 ms from the off state          from 10 to 12 ms
bias resistors                   rppd and rhigh at the schematic's sizes,      R_ppd(T), R_high(T), the resistor
                                 10 nA, .op at the three temperatures,         noise against 4kTR
                                 .noise at 1 kHz
pedestal                         tracking from 0.1 ms, sample and enable       pedestal(T) and p, from 20 us before
                                 fall together at 5 ms, same points as bias    the opening to 1 ms after it
ring                             injected I_bias / 32 at each temperature      Q13(T), C0/Cu, the ring's line term,
                                 (code 13), codes 0 and 31 at 27 C, 1.08 and   the bias nodes of the ring
                                 1.32 V at 27 C
held node                        hold forced at its held level, bias off,      I_leak(T), gm/I(T)
                                 .op and the readout at 1 mV either side
sampled noise                    bias on and hold tracking, .noise             noise frozen on the hold
ring noise                       hold forced, ring nodes forced, .noise        jitter estimate
whole timer                      held-period run at the model's code, the      period_timer_ms
                                 corner's temperature and supply
===============================  ============================================  =====================================

The bias runs start in time, because the extracted core has no usable operating point with the bias
on at slow (Bias source design notes, section Failures met), and fail if the supply current still
moved by 0.05 % over the last 4 ms. The pedestal and held-node runs set abstol and gmin to 1e-16.
Each ring run starts from zero with the nudge on load1 of ring_tc, and measures eight periods from
the 25th rising edge of load0, which must agree within 0.05 % between their halves.

The bench then fits the parameters, writes them to model_parameters.json in its folder, and picks
the code that the model puts nearest to 10 ms at 27 C and 1.2 V, with t = 0. The whole-timer run is
the held-period run of the timer benches (Timer design notes, section Held and refreshed period)
at that code, and t is taken from the record as the time from the opening of the hold to the middle
of the measured period. error_signed_pct is the model's period against the transistors in percent,
and error_pct its magnitude. A failed simulation, a missing figure or a fit that cannot be made
ends the bench with an error.

Results
-------

``signoff sim signoff/timer.toml model --corner C --samples 0``, working tree on 2026-12-23, one
corner at a time (tick_core extracted, the rest schematic):

================================  ===========  ===========  ===========
Figure                            slow         typical      fast
================================  ===========  ===========  ===========
n at 27 C                         0.9117       0.9096       0.9072
n, slope (ppm/K)                  163          177          190
R_ppd at 27 C (Mohm)              4.220        3.836        3.452
R_high at 27 C (Mohm)             0.540        0.432        0.324
TC1 of R_ppd, R_high (ppm/K)      170, -2300   170, -2300   170, -2300
I_bias at 0, 27, 70 C (nA)        8.014,       8.921,       10.062,
                                  8.879,       9.879,       11.136,
                                  10.256       11.404       12.841
Q13 at 27 C (pC)                  0.8181       0.7612       0.7009
TC1 of Q13 (ppm/K)                3479         3580         3523
vhi at 0, 27, 70 C (mV)           530, 587,    529, 585,    526, 582,
                                  667          669          664
C0/Cu                             36.50        37.68        39.23
line, ring and bias (%/V)         1.185,       1.024,       1.030,
                                  1.038        1.005        0.980
pedestal at 0, 27, 70 C (mV)      -0.110,      -0.149,      -0.249,
                                  -0.107,      -0.158,      -0.263,
                                  -0.108       -0.178       -0.315
pedestal slope p (mV/V)           -0.188       -0.310       -0.406
leakage at 0, 27, 70 C (fA)       -1.45,       -0.68,       -1.49,
                                  -1.56,       -1.36,       -2.43,
                                  0.07         0.81         -1.08
readout n_r (gm/I)                1.390        1.381        1.373
code (exact)                      5 (5.31)     13 (13.47)   25 (25.19)
t in the timer run (ms)           32.6         31.0         30.3
period, model (ms)                9.9232       9.9072       9.8899
period, transistors (ms)          9.9182       9.8983       9.8945
model.error_signed_pct            +0.051       +0.090       -0.047
model.jitter_pct (estimate)       0.106        0.095        0.085
================================  ===========  ===========  ===========

The fits leave at most 0.027 % on the bias current (n as a line), 0.006 % on the straight line of
period against code and 1.7 % between the three temperatures' values of n_r. The model's codes are
those of the trim bench at slow and fast (5 and 25). At typical the model's exact value is 13.47,
and the trim bench on transistors chose 14. Both sides of the comparison run at the model's code.

One bench run at typical took 183 s of CPU and 119 s of wall time, of which the whole-timer run
took 78 s and the block runs 38 s. The whole-timer run stops at its first settled period, like every held-period run.

Supply
------

The pedestal falls with the supply, because the charge that the opening switches inject grows
with their gate swing. Its slope (p above) enters the model next to the line term, and at typical
it is the larger part of the period's supply sensitivity: 0.02 %/V from the ring and the bias
together against 0.87 %/V from the pedestal. Two scratch held-period runs at typical and code 13
(``bench.hold_period`` at 1.08 and 1.32 V, outside the project) gave 9.8894 and 9.9104 ms, a change of
+0.212 %, where the model gives 9.8967 and 9.9177 ms (+0.213 %), each within 0.075 % of its run.

Jitter
------

The jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. Within one hold the bias source is off and the held voltage is
frozen, so the ring current's noise comes from the readout, its cascode, the ring's input mirror and
the ring's own devices, and the swing's noise from the clamp chain. The noise run forces the hold to
its held level through a noiseless source and holds the ring nodes with sources, in two states:

* load0 at 0.3 V on its rising ramp, with load2 at 20 mV so that its sink is off;
* load1 at 0.3 V on its falling ramp, with load0 10 mV under the clamp level so that its sink is on.

The current of the ramping node is read through a 1 V/nA transresistance, and the clamp level's
voltage noise is read on vhi. Each ramp integrates its current, so a tick period is the mean of the
current noise over the period. The rms jitter is therefore the root of the relative noise density
squared, weighted by the square of sinc(pi f T_tick), integrated from 4 Hz (one hold) to 1 MHz. The rising and
falling noise each count for half the period and the clamp noise for all of it, and the three add in
power, as if they were uncorrelated. They are not. Noise of the readout and of the ring's input
mirror sets both the pull-up and the sink, so it moves the rising and the falling current the same
way and adds in amplitude over the period, which the power sum understates by up to a factor of
1.41. The pull-up's own noise raises the rising current and lowers the falling one by the same
amount, so over a period it cancels, which the power sum overstates. .noise gives power densities
without their signs, and the two effects have not been separated, so the estimate can lie on either
side of the correlated figure. Noise below 4 Hz moves the period from one hold to the next and is
left out of jitter_pct.

The ring current noise is close to shot noise. At typical the rising current (154 pA) has a relative
density of 4.7e-5 per root hertz above 1 kHz, against 4.6e-5 for its shot noise, and the falling
current about 1.8 times as much, because it is the difference of the sink current (two units) and
the pull-up. The clamp level's noise lies mostly below 100 Hz.

The held voltage itself moves at each refresh, and with it the period of the next hold. That part is
printed beside the jitter and not in it: hold_ktc_pct is the kT/C noise of the 10 pF hold through the
readout's gm/I, and hold_sampled_pct the whole noise on the hold while it tracks the running bias
source (.noise from 1 Hz to 10 MHz with the bias on), which contains the kT/C part.

Before the estimate, the kit's resistors were checked for noise. rppd and rhigh, each fed by 10 nA
from an ideal source, give 0.99996 and 1.0001 times sqrt(4kTR) at 1 kHz at every corner
(rppd_noise_ratio, rhigh_noise_ratio). In a scratch run at fast the density of rppd fell by a fifth
at 100 kHz on its own capacitance. The resistors take part in the sampled noise only.

================================  ===========  ===========  ===========
Figure (estimate from .noise, %)  slow         typical      fast
================================  ===========  ===========  ===========
rising ramps                      0.035        0.032        0.028
falling ramps                     0.085        0.076        0.067
clamp level                       0.053        0.049        0.043
jitter_pct                        0.106        0.095        0.085
hold_ktc_pct                      0.059        0.057        0.054
hold_sampled_pct                  0.077        0.080        0.073
================================  ===========  ===========  ===========

The estimate meets the specification's stretch goal of 0.1 % rms at typical and fast and misses it
at slow by 0.006 %, where the ring current is lowest (125 pA on the rising ramp) and its shot noise
the largest share. The row gates nothing. Because the ramps are added in power (see above), the
estimate at typical (0.095 %) does not show that the stretch goal is met there either.

Curves
------

``make model-curves`` runs the model bench at typical, slow and fast one after another, with the
output of each in build/model/CORNER, and then ``python3 -m tick.model`` writes four CSV files for
each corner into that folder from its model_parameters.json. Each file holds one sweep at the
production code that the model picks for that corner, and every other axis stays at 27 C, 1.2 V
and the start of the hold (t = 0, just after the pedestal). The figures are from the model.
``make -o setup -o build model-curves`` on the working tree of 2026-12-23 repeated every figure of
the results table above at the three corners.

=========================  ======================================  ===================================
File                       First column                            Other columns
=========================  ======================================  ===================================
model_temperature.csv      temperature_c, 0 to 70 C in 5 C steps   period_ms, error_pct against 10 ms
model_supply.csv           vdd_v, 1.08 to 1.32 V in 20 mV steps    period_ms, error_pct
model_hold.csv             hold_ms, 0 to 250 ms in 10 ms steps     period_ms, error_pct
model_code.csv             code, 0 to 31                           period_ms, error_pct
=========================  ======================================  ===================================

Circuit fault
-------------

tests/faults/readout_double_width.patch draws the hold readout at 16 um instead of 8 um, in the
schematic and in the layout table, so that the drawing still matches the schematic. The model
keeps its ratio of 1/32, and the ring runs at twice the current. On a copy of the working tree
without build/, patched with ``patch -p1``, built with ``make build`` and run with ``signoff sim
signoff/timer.toml model --corner typical --samples 0`` (2026-12-23), the model gave 9.9108 ms at
code 13 and the transistors 4.8292 ms: model.error_pct = 105.2, against the specification's 2 %.

Failures met
------------

Ring input counted twice in the noise run
  The first noise deck placed the block testbenches' stand-in for the ring's input mirror on iring
  beside the whole tick_ring, so the readout current was shared by four diode units, and the node
  currents were half their value (77 pA for 154 pA at typical). The noise deck now places the core
  without the stand-in.

Operating point of the forced ring at fast
  With the node that gates the falling ramp's sink forced right at the clamp level, the operating
  point at fast fell onto the state with the ring at zero current (bn at 9 mV, vhi at 0.38 V), and
  the falling current read 4.7 pA, which gave 0.71 % of jitter. The gating node is now forced 10 mV
  under the clamp level, the ring's bias nodes from the ring run at the corner's temperature are
  given as a nodeset, and the bench fails if vhi in either state differs by more than 10 mV from the
  running ring. Forced 50 mV under the clamp level, the sink at slow and 0 C was not fully on, and
  the falling current was 83 pA for 125 pA on the rising ramp.

One run named twice at slow and fast
  At slow and fast the corner's supply is one of the two line supplies, so the bias and pedestal runs
  at 27 C were submitted twice under one name, and the two ngspice runs wrote the same rawfile at
  slow. Each point of those runs is now made once, and the ring run at 27 C and the corner's supply
  also serves as a line point (at slow, printed figures the same as in the CI run of e07fa86).

Line term without the pedestal
  The first model took the line sensitivity from the ring and the bias alone and gave 0.018 %/V at
  typical, where the scratch pair of held-period runs above gave 0.88 %/V. The pedestal's slope
  over the supply was missing, and is now measured at 1.08 and 1.32 V and part of the held voltage
  shift.

Noise spectra read by plot number
  ngspice numbers its plots across every analysis of a run, so a noise spectrum named noise1 after
  three operating points did not exist and the resistor deck stopped. Each spectrum is now read from
  the plot before the integrated one (``setplot previous``), and a single-point ``lin 1`` sweep,
  which left no spectrum plot, is not used.
