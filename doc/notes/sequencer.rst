tick_sequencer design notes
===========================

The sequencer counts rising clock edges from tick_restore. A two-bit Johnson counter (phase) divides
by four and its upper bit is tick. A five-bit feedback shift register, clocked by the falling edge of
tick, steps through 25 states, so the pair repeats every 100 ring periods. The refresh is the ring
period in which phase is 00 and the count is 10000. Every flip-flop is an sg13g2_dfrbpq_1 that
resets to zero from rst_n, and no set flip-flop is used.

=========  =========  ======================================================================
Port       Direction  Function
=========  =========  ======================================================================
clock      input      restored ring clock, counted on its rising edge
rst_n      input      asynchronous, low clears phase and the count, so enable and sample go high
enable     output     high for the refresh period, and while tracking
sample     output     high in the second half of the refresh period, and while tracking
tick       output     upper bit of the divider, four ring periods, 50 % duty
=========  =========  ======================================================================

phase runs 00, 10, 11, 01. The count steps on the 11 to 01 transition, two ring periods away from the
refresh at 00, and phase changes one bit at a time, so the refresh decode cannot glitch. sample is
the refresh ANDed with clock low, so it rises at the falling clock edge in the middle of the refresh
period and falls at the rising edge that ends it, when enable falls too. The count sequence is

  10000 00001 00011 00111 01111 11111 11110 11101 11010 10101 01011 10110 01100 11001 10010 00100
  01001 10011 00110 01101 11011 10111 01110 11100 11000

Reset leaves the count at 00000, which is outside the cycle and is the tracking state. enable and
sample are high while the count is 00000 and phase[0] is low, that is from reset until the second
rising clock edge, which sets phase[0]. The third edge moves tick low and the count to 00001, the
state after the refresh, so the first hold after reset is 98 ring periods long and every later one
100, as before the tracking flag was folded into the count. No state leads back to 00000, and the
six other unused states lead into the cycle. The count is the complement of the earlier encoding,
whose refresh state 00000 could not also serve as a reset state outside the cycle.

Results
-------

Synthesis is ``make -C rtl synth leakage`` (Yosys read_slang, synth, dfflibmap, abc with the
area-oriented mapper) against the typical 1.2 V Liberty, whose leakage_power_unit is 1 pW.

================  =====  ==============
Cell              Count  Leakage (nW)
================  =====  ==============
sg13g2_dfrbpq_1   7      0.5105 each
sg13g2_o21ai_1    1      0.1266
sg13g2_nor2b_1    1      0.1303
sg13g2_a21oi_1    3      0.1145 each
sg13g2_nor4_1     1      0.0998
sg13g2_nor2_1     1      0.0829
sg13g2_nand2_1    2      0.0812 each
sg13g2_inv_1      5      0.0630 each
total             21     4.83
================  =====  ==============

clock drives two CLK pins and one a21oi input (8.6 fF in the typical Liberty), and the count's
flip-flops are clocked by an inverter on tick.

The co-simulation, ``signoff sim signoff/timer.toml cosim --corner C --samples 0``, runs tick_restore and
tick_logic from a 0.5 V triangle of 1 ms period through 490 kohm of rhigh, and releases rst_n once
with clock low and once, after a 20 us pulse, with clock high. The reset bench releases a 20 us
reset from power-up in the whole timer, for either ring node leading.

==========================================  ==========  ==========
Figure                                      typical     typical
                                            b5516a3     c741fa6
==========================================  ==========  ==========
flip-flops in the synthesized netlist       8           7
ring periods per tick                       4           4
ring periods per refresh                    100         100
first refresh after release (ms)            .           101.34
rising clock edges while tracking, clock
low at release (enable and sample)          2           2
rising clock edges while tracking, clock
high at release (enable and sample)         2           2
reset: tracking (ms), either node leading   .           6.252
reset: hold after tracking (V)              .           0.3676
reset: tick period after it (ms)            .           10.093
==========================================  ==========  ==========

The column for commit c741fa6 comes from the cosim and reset benches at typical on that commit. On
commit b5516a3, with the tracking flip-flop, the cosim bench gave the same counts at slow and fast.
The release with clock low comes at 2.12 ms and its first rising clock edge at 2.338 ms, so the
first refresh at 101.34 ms starts on the hundredth edge, 98 ring periods after tracking ends. The
reset bench released with the clock high in both runs, because the ring had not started yet.
Since commit 7131ecc each reset run stops at its first settled tick period, and reset at typical
gave the same tracking (6.252 ms) and hold (0.3676 V) with a period of 10.094 ms.

Leakage on transistors
----------------------

The timer bench counts the sequencer's leakage from the synthesized netlist on the kit's cell
SPICE, at the corner's models, temperature and supply ($SIGNOFF_HEADER), through tick/sequencer.py.
The netlist is evaluated in zero delay from the Liberty functions from reset through 103 clock
periods, and the 200 half periods after the first three give the states that it holds through one
refresh interval, each for the same time. One transient per state holds the inputs and ties every
flip-flop's storage nodes (net5 and net2 of the slave, net4 and net6 of the master) to their levels
through 10 kohm. The supply current is averaged over the second half of a 20 us hold, and the power
that the ties deliver is added. A tie that carries over 100 nA, or an output that ends at the wrong
level, fails the bench, so a cell left in another state cannot pass. The figure is the mean over the
200 states. A hold of 1 ms gave the same mean as 20 us (5.2511 nW both, tick/sequencer.py alone
at typical on the netlist of commit a3a88f3), because each transient starts from its operating
point. The 200 states take 90 to 115 s of CPU.

==========================  ========  ========  ========
Netlist of commit cd3a1a6   slow      typical   fast
==========================  ========  ========  ========
sequencer_leakage_nw        0.262     4.734     185.0
standin_leakage_nw          0.0225    0.458     19.65
==========================  ========  ========  ========

These come from tick/sequencer.py alone, with the timer run's model header at typical and headers
written by hand with the kit's ss and wcs, or ff and bcs, sections at slow (0 C, 1.08 V) and fast
(70 C, 1.32 V). Leakage through a tie reached 1.6 nA at fast.

The three sg13g2_buf_1 and the clock-pin nand3_1 in tick_logic stand for cells that the netlist
already holds. Their switching charge stays in power_logic, and their leakage is taken out of it.
Each stand-in is run alone at the corner with its inputs held low and held high, and weighted by
the time that its input is high (enable 1 %, sample 0.5 %, tick and clock 50 %, from the states
above). The bench prints power_logic_nw as metered, standin_leakage_nw, sequencer_leakage_nw and,
for reference, the 25 C Liberty sum as sequencer_liberty_nw.

Logic testbench
---------------

The self-checking testbench (rtl/tick_sequencer_tb.sv) drives clock and rst_n and keeps its own
count n of the rising clock edges since rst_n was last released. The expected outputs follow from n
alone.

======  =====================================================================================
Output  High when
======  =====================================================================================
tick    rst_n is high and n mod 4 is 1 or 2
enable  rst_n is low, n is below 2, or n is a multiple of 100 above 0
sample  rst_n is low, n is below 2, or n is a multiple of 100 above 0 while clock is low
======  =====================================================================================

The outputs are compared with this table a quarter period after every clock edge. While rst_n is
high the edges are timed as well. tick and enable must change only on a rising clock edge, and tick
must stay high for two periods of every four. Tracking must end on the second rising edge, the first
refresh must begin 98 periods later and each later one 100 periods after the one before, and a
refresh must last one period. sample must rise on the falling clock edge inside enable and fall at
the same instant as enable. From 1 ns after the first reset every change of an output is checked
for x and z. A zero-width pulse of the zero-delay simulation therefore counts as a failure.

The clock period is 100 ns, since the logic has no timing in this check, and the clock is high for
the first 50 ns after each rising edge. The stimulus is fixed, with no random draws, and runs for
about 5300 clock periods with the resets below. n is counted afresh after each release, so a reset
in a refresh or in a hold must again give the first refresh on the 100th rising edge.

====  ===============================================  ============================================
Step  rst_n released, after the last rising edge       rst_n asserted again, after rising edge n
====  ===============================================  ============================================
1     30 ns (clock high), from the start of the run    70 ns after n = 1200, in a refresh, clock low
2     80 ns (clock low)                                20 ns after n = 650, in a hold
3     55 ns (clock low)                                10 ns after n = 800, in a refresh, clock high
4     45 ns (clock high)                               40 ns after n = 1, while tracking
5     95 ns (clock low)                                62 ns after n = 1537, for 20 ns, in a hold
6     82 ns (clock low)                                not asserted, the run ends at n = 1100
====  ===============================================  ============================================

Reset test
----------

The reset test (rtl/tick_sequencer_reset_tb.sv) holds four instances, each with its own clock and
rst_n.

========  ============================================  =============
Instance  At the start of the run                       Released with
========  ============================================  =============
0         clock and rst_n unknown                       clock low
1         clock and rst_n unknown                       clock high
2         rst_n high, clock running, registers unknown  clock low
3         rst_n high, clock running, registers unknown  clock high
========  ============================================  =============

rst_n is asserted at 510 ns, and the clock of instances 0 and 1 stays unknown until 825 ns. From
511 ns every output change, and every point midway between clock edges, is checked. No output may
be x or z, and while rst_n is low enable and sample must be high and tick low. The releases come at
1270 ns and 1320 ns, and 400 clock periods follow. The model is compiled with SYNTHESIS, so that
its simulation-only reset at time zero is left out.

Both benches also run on the synthesized netlist of ``make -C rtl all`` with the kit's cell models
(sg13g2_stdcell.v and sg13g2_udp.v) in zero delay. Icarus leaves out 68 specify paths of the cell
models with "sorry: ifnone with an edge-sensitive path is not supported". Every path in those models
has a delay of 0.0, so no timing is lost. The netlist runs count more checks than the model runs,
because enable and sample change in separate simulation steps there and each change is checked.

The command bench ``sequencer`` (benches/sequencer.py) compiles the four runs with iverilog -g2012
and runs them with vvp -n in the run folder. Each run ends with the lines ``summary checks N
failures N`` and ``end of run``, and prints its first 20 failures as ``fail:`` lines. A run that
does not compile, exits non-zero, lacks the summary or the end marker, reports no checks, or prints
more failure lines than its summary counts fails the bench, and no sum is printed. The bench prints
the checks and failures of each run (testbench_rtl_checks and so on) and their sums as checks and
failures, which the specification's rows sequencer and sequencer_checks judge. By hand, ``make -C
rtl testbench`` (and testbench-netlist, reset-test, reset-test-netlist) compiles into build/rtl and
runs vvp -N, which exits with 1 when a check fails.

Logic fault
-----------

The fault tests/faults/tracking_phase_bit.patch decodes tracking from phase[1] instead of phase[0].
Tracking then ends on the first rising clock edge after release instead of the second, the early
release that finding D4 of the Design review (First review) guards against. The count is still 00000
when phase[1] falls on the third edge, so tracking also pulses there until the count steps. In the
faulty netlist, synthesis folds both decodes into one gate tree, and enable also pulses on the third
rising edge after every refresh, where count[4] falls as count[0] rises.

==================  ======  ========  ================  ==================
Run                 Checks  Failures  Checks, fault     Failures, fault
==================  ======  ========  ================  ==================
testbench_rtl       40302   0         40357             48
testbench_netlist   40362   0         41017             291
reset_rtl           4176    0         4184              0
reset_netlist       4192    0         4256              0
sum                 89032   0         89814             339
==================  ======  ========  ================  ==================

The figures come from ``signoff sim signoff/timer.toml sequencer --corner typical --samples 0`` on
the working tree on 2026-12-23 (on commit fd18c88), where the row sequencer was met. The fault
columns come from the same command in a copy of that working tree without build/, patched with
``patch -p1`` and rebuilt with ``make -C rtl all``. There the row sequencer was missed (339
failures) and signoff exited with 1. The reset test does not catch this fault, because it looks only
for unknown outputs and the levels in reset. The run on the working tree took 1.0 s.

Failures met
------------

Leakage of a binary count
  A synchronous binary count to 24 synthesized to 8 flip-flops and 18 gates, 6.17 nW. An exhaustive
  search over five flip-flops found no 25-state cycle through 00000 from one kit gate, or from two
  gates leaking 0.26 nW or less. The shift register above needs three (0.39 nW), and brought the
  total to 5.09 nW with the first clocking.

Counters unknown in the co-simulation
  d_cosim starts the Icarus inputs at 0, so rst_n low from time zero gives no falling edge and
  flip-flops clocked by tick were never cleared. enable was unknown and the dac_bridge drove it to
  0 V, which would keep the bias and the ring off. The count now steps on the falling tick, whose
  first edge from unknown to 0 clears it in reset, settled is clocked by clock, and rst_n also acted
  on enable and sample directly. The hardware does not need the last term, which cost an and2_1
  (0.14 nW) and put the sequencer at 5.42 nW. It is replaced by a simulation-only initial block,
  left out of synthesis by SYNTHESIS, that applies the reset state at time zero when rst_n is not
  high then, as the level-sensitive reset of the flip-flops does. That left the Liberty sum at
  5.28 nW against the 4.8 nW budget.

The compiled sequencer in library cells
  signoff replaces $ROOT in a deck and in the files it includes, and links the vvp file into the run
  folder, but it leaves a library cell such as tick_logic untouched, so a d_cosim card inside the
  subcircuit named a path that ngspice could not open. The card is defined by each deck instead, as
  the header of tick_logic shows.

Transient through the states stopped
  A single transient that clocked the netlist through its states with 100 ns edges and 20 us holds
  stopped with "timestep too small" during an input ramp (rst_n or clock), and ngspice named the
  inverter on tick that clocks the count. It stopped so with gear or trap, abstol from 1e-15 to
  1e-12, chgtol from 1e-18 to 1e-14, itl4 = 100, rshunt = 1e13 and 1 us edges, and the settings
  that lasted longest took 5 to 8 s of CPU per clock period. Ties released by a switch after the
  operating point stopped the same way. Each state is now a transient of its own with the ties held,
  which has no edge.

Copies of the netlist in one deck
  With one copy of the netlist for each state in a single deck, the operating point went through
  gmin stepping for the whole deck, and 10 copies took 10 s a state against 0.8 s for one. The
  states now run one after another in one ngspice session, which also loads the models once.

Tracking flag over the power budget
  A flip-flop (settled) held enable and sample high after reset, at 0.51 nW in the Liberty. The
  count state 00000 outside the cycle replaced it, which took the complement of the count's
  encoding (three more inverters, 0.19 nW). The Liberty sum went from 5.28 nW to 4.83 nW, and the
  sum on transistors at typical from 5.25 nW to 4.73 nW (Whole timer notes, section Power).

Flow
----

The synthesized netlist is placed and routed by the stock ihp-sg13g2 platform of
OpenROAD-flow-scripts, set up by flow/config.mk and constrained by flow/tick_sequencer.sdc. The flow
starts from the netlist of rtl/synth.tcl instead of its own synthesis, so the routed block holds the
cells whose leakage the timer counts. benches/flow.py runs the flow through routing and the final
report on two cores, counts the violations in the flow's reports, times the routed design at the
slow and fast Liberty of sg13g2_stdcell, and sums the leakage of the routed netlist in the typical
Liberty. ``make flow`` runs it into build/flow, and the flow bench runs it in the sign-off folder.

The die is 93.92 by 99.38 um and the core 53.76 by 56.70 um (15 rows). This is the smallest core on
the site grid that takes the platform's TopMetal1 and TopMetal2 straps, which need 53.6 um each way,
and the margins of about 20 um hold the power ring.

=====================  =========================================================================
Object                 Constraint
=====================  =========================================================================
clock                  period 2.5 ms in the flow and 1 us in the timing run, propagated after
                       the clock tree step
count_clock            generated from clock, divided by 4, on the output of the inverter on tick
                       that clocks the count
rst_n                  set_max_delay 100 ns from the port without clock latency, no hold or
                       removal check
enable, sample, tick   output delay 0 against clock, 10 fF load
clock, rst_n           driven by sg13g2_buf_1
=====================  =========================================================================

rst_n is asynchronous to the ring clock, so its release is held to a bound instead of a clock edge.
The analog core acts on the outputs for a ring period or longer, so they only have to settle before
the next rising clock edge. clock is also data, because sample is decoded with clock low, and the
timer follows it from the port through the tree to sample.

Each corner is loaded alone in its own OpenROAD session (flow/sta.tcl) with the SDC, the parasitics
that the flow extracted from the routed design, and set_timing_derate -late 1.05 and -early 0.95.
The extraction uses the platform's RCX rules at one nominal corner. check_setup must report nothing.
The timing run gives clock a period of 1 us in place of 2.5 ms. OpenSTA keeps times in single
precision, so at the 5 ms edge of a 2.5 ms clock its step is about 0.5 ns, as large as the hold
slack itself. Setup at 1 us is stricter than at 400 Hz, and hold does not depend on the period. Both
periods gave the same worst slacks on the routed block of 2026-12-23. The worst setup slack at both
corners is the 100 ns bound on rst_n less the reset's own delay, because every clocked path has at
least 499 ns of slack at 1 us (sample, which follows the falling clock, has half a period).

The violation count adds the entries of the detailed router's DRC report, which must agree with the
router's own count, the antenna pins left after detailed routing, and the max slew, max capacitance
and max fanout violations of the final report. A missing or unreadable report fails the bench.

The flow is kept from adding cells that a 400 Hz clock does not need. Ports are not buffered, timing
repair after the tree and after global routing is off, and the fill has no decap cells
(sg13g2_decap_4 leaks 0.40 nW in the typical Liberty). Both clocks are deleted before the clock tree
step and the SDC is read again after it, so the tree builder adds no buffer. The clock port drives
the divider's two flip-flops and the sample gate directly, and the inverter on tick the count's five.
The platform has no tap cells, and the flow added no tie cell and no antenna diode.

======================================  ==========
Figure                                  Value
======================================  ==========
violations                              0
setup_slow_ns                           99.477
hold_slow_ns                            0.2522
setup_fast_ns                           99.785
hold_fast_ns                            0.1036
leakage, synthesized netlist (nW)       4.834
leakage, routed netlist (nW)            4.834
cells without fill, synthesized         21
cells without fill, routed              21
clock buffers added                     0
fill cells added                        722
======================================  ==========

The figures come from ``make flow`` on the working tree on 2026-12-23, which took 49 s on two cores.
The routed netlist holds the synthesized cells and fill, and fill has no leakage in the Liberty, so
both leak 4.834 nW and the timer's power figure, taken from the synthesized netlist, covers the
routed block. With a tree of three sg13g2_buf_1 on clock (the previous setting, below) the routed
netlist leaked 0.331 nW more, and the slack was 99.457 and 0.3133 ns at slow and 99.779 and 0.1322
ns at fast.

Failures met in the flow
~~~~~~~~~~~~~~~~~~~~~~~~

The flow's own synthesis
  Synthesis of rtl/tick_sequencer.sv inside the flow (slang front end, ABC area script) gave 29 cells
  and 5.95 nW in the typical Liberty, sg13g2_nand2_2, nor2_2 and nor3_2 among them, against 21 cells
  and 4.83 nW from rtl/synth.tcl. The flow now starts from the netlist of rtl/synth.tcl
  (SYNTH_NETLIST_FILES).

Tree builder crash on count_clock
  With count_clock on the inverter's output, repair_clock_inverters at the start of the clock tree
  step cloned the inverter into one for each flip-flop and removed the pin that carried the clock,
  and clock_tree_synthesis then stopped with signal 11. set_dont_touch on the inverter avoided the
  crash but added three more clock buffers. flow/pre_cts.tcl now deletes count_clock before the step
  and flow/post_cts.tcl reads the SDC again after it.

Default clock tree
  The flow's own tree arguments, with a cluster size of 8 and 200 um between buffers, built six
  sg13g2_buf_4 (2.0 nW) on clock, because the tree builder gave the sample gate a tree of its own
  beside the two flip-flops. Root and tree buffers of
  sg13g2_buf_1, no balancing delay and no dummy loads gave three sg13g2_buf_1 (0.33 nW), which a
  400 Hz clock does not need. Both clocks are now kept out of the tree step.

Small cores
  Cores under 53.6 um in either direction stopped the power grid with PDN-0185, as the TopMetal
  straps did not fit. With 17.8 um margins the detailed router took 20 iterations to clear a Metal3
  spacing between the rst_n pin and VDD, against two iterations with 20 um margins.

Density in the KLayout deck
  The platform's KLayout deck (sg13g2_minimal.lydrc), which ``make drc`` runs and the finish target
  does not, found 15 errors on this die, every one a global density rule (Activ and GatPoly fill,
  Metal1 to Metal5, TopMetal1 and TopMetal2) over the whole die. On a trial die of 89.28 by 94.5 um
  the platform's density fill (USE_FILL = 1) cleared the two TopMetal rules and left 13. The bench
  does not count these, because density is judged on the layout that the block is placed in, and
  they remain open there.
