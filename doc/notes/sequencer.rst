tick_sequencer design notes
===========================

The sequencer counts rising clock edges from tick_restore. A two-bit Johnson counter (phase) divides
by four and its upper bit is tick. A five-bit feedback shift register, clocked by the falling edge of
tick, steps through 25 states, so the pair repeats every 100 ring periods. The refresh is the ring
period in which phase and count are both zero. Every flip-flop is an sg13g2_dfrbpq_1 that resets to
zero from rst_n, and no set flip-flop is used.

=========  =========  ======================================================================
Port       Direction  Function
=========  =========  ======================================================================
clock      input      restored ring clock, counted on its rising edge
rst_n      input      asynchronous, low clears the counters and settled, so enable and sample go high
enable     output     high for the refresh period, and while tracking
sample     output     high in the second half of the refresh period, and while tracking
tick       output     upper bit of the divider, four ring periods, 50 % duty
=========  =========  ======================================================================

phase runs 00, 10, 11, 01. The count steps on the 11 to 01 transition, two ring periods away from the
refresh at 00, and phase changes one bit at a time, so the refresh decode cannot glitch. sample is
the refresh ANDed with clock low, so it rises at the falling clock edge in the middle of the refresh
period and falls at the rising edge that ends it, when enable falls too. The count sequence is

  00000 00001 00010 00101 01010 10100 01001 10011 00110 01101 11011 10110 01100 11001 10010 00100
  01000 10001 00011 00111 01111 11110 11100 11000 10000

and the seven unused states lead into it. A flip-flop (settled) holds enable and sample high after
rst_n rises until the second rising clock edge, the first one at which phase is 10. The first hold
after reset is therefore 98 ring periods long and every later one 100.

Results
-------

Synthesis is ``make -C rtl synth leakage`` (Yosys read_slang, synth, dfflibmap, abc with the
area-oriented mapper) against the typical 1.2 V Liberty, whose leakage_power_unit is 1 pW.

================  =====  ==============
Cell              Count  Leakage (nW)
================  =====  ==============
sg13g2_dfrbpq_1   8      0.5105 each
sg13g2_a21o_1     1      0.1583
sg13g2_nand2b_1   1      0.1286
sg13g2_o21ai_1    2      0.1266 each
sg13g2_nor4_1     1      0.0998
sg13g2_nor3_1     1      0.0951
sg13g2_nand3_1    1      0.0872
sg13g2_nor2_1     1      0.0829
sg13g2_nand2_1    2      0.0812 each
sg13g2_inv_1      2      0.0630 each
total             20     5.28
================  =====  ==============

The co-simulation, ``signoff sim signoff/timer.toml cosim --corner C --samples 0``, runs tick_restore and
tick_logic from a 0.5 V triangle of 1 ms period through 490 kohm of rhigh, and releases rst_n once
with clock low and once, after a 20 us pulse, with clock high.

==========================================  ======  ========  ======
Figure                                      slow    typical   fast
==========================================  ======  ========  ======
ring periods per tick                       4       4         4
ring periods per refresh                    100     100       100
rising clock edges while tracking, clock
low at release (enable and sample)          2       2         2
rising clock edges while tracking, clock
high at release (enable and sample)         2       2         2
==========================================  ======  ========  ======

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
  high then, as the level-sensitive reset of the flip-flops does. The sequencer leaks 5.28 nW
  against its 4.8 nW budget.

The compiled sequencer in library cells
  signoff replaces $ROOT in a deck and in the files it includes, and links the vvp file into the run
  folder, but it leaves a library cell such as tick_logic untouched, so a d_cosim card inside the
  subcircuit named a path that ngspice could not open. The card is defined by each deck instead, as
  the header of tick_logic shows.
