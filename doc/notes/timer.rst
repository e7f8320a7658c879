Whole timer
===========

tick_timer joins the five blocks and tick_logic, which holds the co-simulated sequencer with its
bridges and the three sg13g2_buf_1 interface cells. Each block has its own supply pin, so that the
timer bench measures each block's power through a 0 V meter in the testbench. The command benches
in benches/ write their decks through tick/bench.py, which feeds the supply through 10 kohm with a
10 us ramp, holds rst_n low for 2 ms through 10 kohm, ties the trim pins through 10 kohm and loads
tick with a kit buffer on a separate supply.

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
  restorer's latch edges. Every whole-timer deck now sets abstol = 1e-15 and gmin = 1e-16 (the hold
  bench abstol = 1e-16), with chgtol = 1e-17 and xtrtol=2, or chgtol = 1e-18 and trtol 1 when a run
  is repeated (below).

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
  and signoff/timer.toml sets patience = 3. The production trim at code 13 is the same simulation in
  every bench of a corner or draw, and tempco's 27 C run at 1.2 V is the trim bench's check of the
  trimmed code, so a held period is now stored under a key made of the deck and the contents of
  every file it reads, and a later bench with the same key reads it back (cached_NAME = 1).

Looser solver settings fail at the restorer's first trip
  With trtol 7, or trtol 3 with reltol 2e-4, every corner stopped with "timestep too small" at the
  restorer's first trip after reset, 2.5 ms at fast and 4.1 ms at typical. It stopped there also on
  a copy with the sequencer and bridges replaced by fixed logic levels, where ngspice named the
  supply node; the last steps before it were 0.25 to 6 us long while the latch was already moving.
  xtrtol=2 passed the first trip at every corner (runs of 6 to 15 ms), the first 150 ms of the timer
  run at typical, and every run of the CI run of commit db1aac7. A run that still stops so is
  repeated once with trtol 1 and chgtol 1e-18, which the bench prints as retried_NAME = 1.
