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
