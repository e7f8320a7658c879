Whole timer
===========

tick_timer joins the five blocks and tick_logic, which holds the co-simulated sequencer with its
bridges and the three sg13g2_buf_1 interface cells. Each block has its own supply pin, so that the
timer bench measures each block's power through a 0 V meter in the testbench. The command benches
in benches/ write their decks through tick/bench.py, which feeds the supply through 10 kohm with a
10 us ramp, holds rst_n low for 2 ms through 10 kohm, ties the trim pins through 10 kohm and loads
tick with a kit buffer on a separate supply.

Failures met
------------

Ring at its balance point
  From a uic start the three ring nodes are equal and the ring stays at its balance point. An .ic on
  a ring node has no effect, because cap_cmim has a series resistor and its inner node stays at 0 V.
  The harness starts the inner node of one ring capacitor at 0.3 V.

Solver tolerances
  With ngspice's default abstol and chgtol the transient stopped with "timestep too small" at the
  restorer's latch edges. Every whole-timer deck now sets abstol = 1e-15, chgtol = 1e-18 and gmin =
  1e-16, and the hold bench abstol = 1e-16.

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
