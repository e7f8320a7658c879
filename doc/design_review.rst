Design review
=============

The plan was reviewed twice before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below is answered in the circuits, the logic or the
benches, and each names the test or run that covers it. The benches that carry a row of
the specification (timer, trim, tempco, line, hold, bias_start, bias_loop) run in CI through
``signoff run signoff/timer.toml``. The block benches (bias_tc, ring_tc, ring_trim, ring_line,
ring_start, restore, cosim, reset) carry no row, so signoff run leaves them out; they were run with
``signoff sim`` at each corner, outside CI, and their results are recorded in Recorded runs, as is
``make offset-run``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - An sg13_lv readout on the held gate passes 8 pA of gate current at ff and 70 C, 500 times the
       15 fA budget of the hold.
     - blocks hold_drift
     - The bias output device, the readout and both hold switches are sg13_hv, which has no gate
       current.
     - hold bench at fast: held-node leakage by source and the drift
   * - D2
     - A kit inverter on the starved ring edge draws about 50 pJ per edge, 40 nW in all.
     - blocks power
     - tick_restore regenerates: a starved input stage sets a latch whose starved pull-up and
       pull-down are bypassed once it moves, so the kit inverter sees a sub-nanosecond edge.
     - restore bench (energy per edge, clock edge time); timer bench prints power_restore_nw
   * - D3
     - A modulo-100 counter refreshing at count 99 needs set flip-flops and about 20 gates, and the
       sequencer alone leaks 5.6 to 6.5 nW.
     - blocks power
     - Divide by four, then 25 states clocked by tick, refresh at the all-zero state, reset-only
       flip-flops.
     - timer bench prints sequencer_leakage_nw (Liberty sum of the synthesized netlist) and power_nw
   * - D4
     - Leaving reset on the first rising clock edge can freeze a hold that is 100 mV short.
     - risks function
     - Tracking lasts until the second rising clock edge after rst_n rises. Only rst_n restarts a
       stopped ring, which the datasheet states.
     - cosim bench (tracking for both clock levels at release); reset bench at slow and fast (a
       20 us rst_n from power-up with the hold at 0 V), both outside CI
   * - D5
     - A 1.6 to 1 trim range lopsided about code 16 does not reach the fast corner when rhigh carries
       a third of the resistance.
     - blocks period_27c
     - Range above 1.75 to 1 at every corner, trim measured at code 13, rhigh about 10 % of the
       resistance.
     - ring_trim bench (range at every corner); trim bench prints the code at every corner and draw
   * - D6
     - With both ring sides starved and a flat clamp, TC(Q) is near +2200 ppm/K, below any resistor
       mix.
     - blocks tempco
     - Each ring node is charged and discharged at one current and trips at one point, so Q is
       3 C vhi, with vhi built from weak-inversion cells and rising with temperature.
     - ring_tc and bias_tc benches at every corner, then tempco at every corner
   * - D7
     - A weak-inversion ratio error moves 0.37 % per mV between 27 and 70 C.
     - risks tempco_mismatch
     - Few ratio stages, the hv readout pair at one unit of the 32-unit output device, common
       centroid intended.
     - tempco_mismatch (10 draws); ``make offset-run`` puts 3 mV on the readout pair, outside CI,
       recorded in Recorded runs
   * - D8
     - adc_bridge defaults pass x on a slow crossing and count each edge twice, and a 1.0 V
       dac_bridge high leaves a buf_1 drawing current.
     - blocks function
     - Bridges at vdd/2 in and vdd out, and the clock edge from the restorer is sub-nanosecond.
     - timer bench counts ring periods per tick (4) and per refresh (100)
   * - D9
     - Ring PMOS wells on vdd let the switching threshold follow the supply by body effect.
     - risks line
     - The ring has no switching PMOS. The pull-ups are current sources mirrored from iring with
       source and well on vdd, and the clamps that set the swing have their wells on vhi.
     - line at every corner; ring_line bench
   * - D10
     - An sg13_lv_nmos at 0.15/10 um leaks 1.0 nA at ff and 70 C, more than the ring current.
     - blocks function, line and power at fast
     - Every device that must turn off in the nanoamp blocks is sg13_hv or sg13_lv_pmos.
     - ring_trim at fast (codes 0 and 31), timer at fast, bias off current in bias_start

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - A run of 260 ms counts the reset tracking as the first refresh, so a refresh that fails to
       restore the hold still passes.
     - hides function failures
     - The timer bench runs through two sequenced refreshes and measures the mean tick period
       between them.
     - timer bench
   * - S2
     - With the source off, the outer hold switch has VGS = 0, the intermediate node collapses in
       about 10 ms at ff and 70 C, and the inner switch then drains the hold by over 10 pA.
     - blocks hold_drift
     - Two series sg13_hv PMOS hold the intermediate node at vdd while enable and sample are low.
       The outer switch closes with enable, so the node settles on vbias before the hold is
       connected.
     - hold bench at fast
   * - S3
     - All trim capacitance on one ring node stops changing the period above about code 13.
     - blocks period_27c at fast
     - The bank is split into three equal tick_trim instances, one on each ring node.
     - ring_trim bench, monotonic over all 32 codes at every corner
   * - S4
     - Mismatch alone can exceed the trim range left by the corners, and the mismatch rows run at
       typical only.
     - risks period_27c_mismatch
     - Still open. Ten draws at typical move the period at code 13 with a sigma of 6.6 % and need
       codes 13 to 25; all ten trim to within 0.8 %. At fast the nominal part already needs code 31,
       so draws there would exceed the range. The range must be moved up and the ratio pairs
       enlarged; the mismatch draws at slow and fast are listed in signoff/pending.
     - period_27c_mismatch at typical (trim with 10 draws); signoff/pending
