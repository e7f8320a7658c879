Design review
=============

The plan was reviewed twice before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below is answered in the circuits, the logic or the
benches, and each names the test or run that covers it. The benches that carry a row of
the specification (timer, trim, tempco, line, hold, bias_start, bias_loop, model, sequencer and
flow) run in CI through
``signoff run signoff/timer.toml``, and the core's own bias_start through ``signoff run
signoff/core.toml``. The block benches (bias_tc, ring_tc, ring_trim, ring_line,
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
       20 us rst_n from power-up with the hold at 0 V), both outside CI; the sequencer's testbench
       in CI, and its planted fault tracking_phase_bit, which ends tracking on the first edge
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
     - Repaired as R4 below: larger readout and mirror pairs, and the trim range moved so that
       every corner's nominal code lies near the middle.
     - period_27c_mismatch with ten draws at every corner, in CI

Review of the first cut
-----------------------

The first whole-timer cut was reviewed against its own CI runs. Each finding below has been
repaired, and the run that shows the repair is named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A store of held periods let one bench read a period that another bench had simulated, so a
       bench printed figures that it had not simulated itself.
     - breaks the bench rules
     - The store is removed. Every bench simulates each period that it prints, the production trim
       included.
     - CI run (Recorded runs, CI)
   * - R2
     - In a CI run the timer at typical spent 5595 time points on four ring periods, 2487 of them
       steps under 1 ns next to clock edges, and the bench took 960 s of CPU against 600 s.
     - risks CI time
     - The dac bridges ramp in 37 and 30 ps, as a flip-flop output into a buf_1. Runs start at
       xtrtol = 4 and step down on a solver stop. The sub-picosecond steps come from the unloaded
       outputs of the clock-pin stand-in and the tick chain. With the drawn core the bench took 3103
       s at typical, and merging the core's parallel units cut a held-period run 1.6 times.
       Every whole-timer run now stops once its record holds what is measured, so a held-period
       run ends at its first settled tick period (about 43 ms in place of 66.6 ms at typical) and
       the timer bench took 1250 s of wall time beside other runs. The 600 s aim is not met and
       stays in signoff/pending (timer_cpu).
     - Timer design notes, Solver settings and time steps; signoff/pending
   * - R3
     - power took the sequencer's leakage from the 25 C Liberty while the row is at 27 C, and
       counted the leakage of the four stand-in cells twice.
     - risks power
     - The timer bench runs the synthesized netlist on transistors at the corner, state by state
       over one refresh interval, and takes the stand-ins' own leakage at the corner out of
       power_logic. The tracking flag became the count's reset state outside the cycle, which
       removed one flip-flop (7 in all).
     - timer bench (sequencer_leakage_nw, standin_leakage_nw, power_nw); cosim and reset at
       typical for the new count
   * - R4
     - Ten draws at typical moved the untrimmed period with a sigma of 6.4 %, and the fast corner
       clamped at code 31, so a faster draw there failed.
     - blocks period_27c_mismatch
     - The readout is one 8 um by 25 um unit of a 32-unit output device in common centroid, the
       mirror 20 um by 20 um, which gave an untrimmed sigma of 2.9 %. The trim's unit capacitor is
       4.30 fF, so that the nominal codes are 5, 13 and 25 at slow, typical and fast.
     - period_27c_mismatch with ten draws at every corner, in CI
   * - R5
     - The hold bench took its first period across the opening of the hold switch, so it measured
       the sampling pedestal (0.35 %) where the drift was -0.04 %.
     - hides hold_drift failures
     - The drift runs from the first whole tick period after sample falls to the last before the
       refresh, and the pedestal is printed on its own (pedestal_mv).
     - hold bench at fast, in CI
   * - R6
     - One 81.6 um cap_cmim broke the kit's largest MIM (rule MIM.g, 5625 um2).
     - blocks DRC
     - The hold is two 57.68 um plates of 5.000 pF each, as repeated instances.
     - drc of signoff/core.toml, in CI
   * - R7
     - The trim, tempco and line benches take their periods from the bias held after reset, not
       from a sequenced refresh.
     - risks every period row
     - The timer bench reads the held period from its own run and prints the difference from the
       mean period between refreshes (refresh_vs_held_pct). Above 0.1 % the benches would have to
       measure after a refresh.
     - timer bench at every corner, in CI
   * - R8
     - On the extracted core at slow, the operating point of bias_loop failed over to a transient
       snapshot part way up the start-up (vbias 11 mV), and the loop gain printed from it still met
       the row.
     - hides bias_loop failures
     - bias_loop and bias_tc reach their operating points by a start-up in time. bias_loop takes
       the gain from the settled answer to current steps into vbias and prints how far from settled
       it was.
     - bias_loop at every corner, in CI; Bias source design notes, Failures met

Third review: the model and the sequencer's own bench and flow
--------------------------------------------------------------

The plan for the period model, the sequencer's testbench and reset test, and its OpenROAD flow was
reviewed before they were built, with the specification, the plan of the whole timer, the findings
above and the sequencer's RTL. The reviewer ran the stock flow on the RTL, Icarus on the RTL and on
the flow's netlist, OpenSTA, and one-device ngspice runs with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - A generated clock on the inverter that clocks the count stopped the stock clock tree step.
       repair_clock_inverters cloned the inverter into five and deleted the pin that carried the
       clock, and clock_tree_synthesis ended with signal 11.
     - blocks the flow rows
     - Both clocks are deleted before the clock tree step (flow/pre_cts.tcl) and the SDC is read
       again after it, so the tree builder adds nothing and the inverter drives the count directly.
     - flow bench, in CI
   * - S2
     - OpenSTA keeps times in single precision, so at the 5 ms edge of a 2.5 ms clock it steps by
       0.5 ns. A hold slack of 0.16 to 0.20 ns on the count printed as 0.0000, and a violation of up
       to about 0.25 ns would print as met.
     - hides flow slack failures
     - The sign-off timing run (flow/sta.tcl) sets the clock period to 1 us. Setup is then stricter
       than at 400 Hz, and hold does not depend on the period. Both periods gave the same worst
       slacks on the routed block.
     - flow bench at slow and fast Liberty, in CI; Sequencer design notes, section Flow
   * - S3
     - The stock flow filled the core with decap cells (563 nW), built six sg13g2_buf_4 on the clock
       and buffered the ports, 571 nW in all, and the power row would not see it.
     - hides a power failure
     - Fill cells without decap, no port buffers, no timing repair and no clock tree. The routed
       block holds the synthesized cells and fill, and leaks the same 4.834 nW in the typical
       Liberty.
     - flow bench (synth_leakage_nw, routed_leakage_nw, added cells), in CI
   * - S4
     - The flow's own synthesis of the RTL leaks 5.43 nW, which would take the power row to about
       8.03 nW with the other blocks at their budgets.
     - risks power
     - The flow starts from the netlist of rtl/synth.tcl (SYNTH_NETLIST_FILES), the one whose
       leakage the timer bench counts.
     - flow bench, in CI
   * - M1
     - The ring's charge per period falls by 7 to 10 % for each e-fold of its current. Measured at
       a fixed current, it would be 0.9 to 1.3 % off at 70 C, and 2.2 to 3.1 % at fast with the
       typical current.
     - risks model
     - The model bench simulates the bias source first and injects I_bias / 32 into the ring at
       each temperature of the corner.
     - model bench at every corner, in CI (Period model notes, section Model bench)
   * - M2
     - With block runs at the corner's supply and the line term added again from 1.2 V, the supply
       is counted twice, 1.25 % at the line allocation.
     - risks model
     - Every block run is made at the corner's supply, and the line and pedestal terms act only on
       the difference from it. The pedestal's own supply slope, which the first model left out, is
       measured too.
     - model bench; two held-period runs at 1.08 and 1.32 V at typical against the model (+0.212
       and +0.213 %), Period model notes, section Supply
   * - M3
     - A readout fault drawn in only the schematic or only the layout is caught by LVS and never
       reaches the model, and a bias current taken as 32 times the readout's would follow the fault.
     - hides the model fault
     - The patch changes the schematic and the layout table together, and the model's bias current
       is half the bias source's supply current, which the readout does not carry.
     - [[fault]] readout_double_width in signoff/timer.toml (+105.2 % at typical on a patched copy)
   * - M4
     - Integrated from 100 Hz, flicker noise is cut by about four, and the noise frozen on the hold
       at each refresh (0.087 % estimated) is not counted, so the jitter could read 0.013 % where
       0.104 % is due.
     - hides the jitter stretch row
     - The ramp noise is weighted by sinc squared and integrated from 4 Hz. The noise frozen at a
       refresh moves the period from one hold to the next, and is printed beside the jitter
       (hold_sampled_pct, 0.073 to 0.080 %), not added to it. The rising and falling ramps are
       added in power, and their correlation is not resolved.
     - model bench, in CI; the stretch row is missed at slow (0.106 %) and listed in
       signoff/pending
   * - M5
     - A whole-timer run to a sequenced refresh inside the model bench would simulate about 310 ms,
       12 minutes of CPU at each corner.
     - risks CI time
     - The model bench's whole-timer run is a held-period run that stops at its first settled
       period. One bench run at typical took 183 s of CPU and 119 s of wall time.
     - model bench, in CI
