tick_restore design notes
=========================

The restorer turns the slow ring node into a full-swing clock for the sequencer. An sg13_lv PMOS diode
on irestore carries the 0.1 nA that tick_ring sinks from the pin, and its mirrors bias every starved
device in the block. lv is used for the diode because it leaves the pin within about 0.2 V of vdd, far
above the 0.30 V that the ring's NMOS mirror needs. An hv NMOS diode fed by a 6 pA copy gives the
NMOS bias.

The ring node drives one sg13_hv NMOS (2 um by 0.5 um) against a 25 pA pull-up, so the threshold is
the gate voltage at which the input device carries 25 pA. It follows the irestore current and the
input device, not vdd. A second 25 pA pull-up is switched in while the latch is low, which gives a
hysteresis of nVT ln 2. The sense node that this stage sets swings from rail to rail in tens of
microseconds and drives only hv gates.

The sense node switches a latch whose pull-up and pull-down are each an hv switch on sense in series
with a starved mirror (0.25 nA up, 0.1 nA down). While sense crosses the window in which both
switches conduct, the crowbar current is limited to the starved side. Once the latch has moved by a
few hundred millivolts, a starved assist inverter closes an unstarved hv bypass across that mirror,
so the latch regenerates within a few nanoseconds. Each assist inverter is starved in the direction
that must not fight the next transition, so the bypass of the side that has just switched opens
again before sense comes back. An hv inverter buffers the latch and one sg13g2_inv_1 drives clock.
The hv buffer keeps the kit cell's input still while the latch drifts before it regenerates. A 0.6 pF
cap_cmim inside the block supplies the edges against the 10 kohm source.

Results
-------

Schematic, ``signoff sim signoff/timer.toml restore --corner C --samples 0``. The ring node is a 0.5 V
ramp of 0.5 ms through 490 kohm of rhigh into 0.3 pF, irestore is sunk by 0.1 nA, and clock drives
the sequencer's pin load (one sg13g2_nand4_1, as in tick_logic). Thresholds come from a DC sweep of a
second instance on an ideal input. Energy per edge is the supply energy over one rising and one
falling edge, less the idle current in each state, divided by 2. Power adds the mean idle current to
800 edges a second.

=============================  ========  ========  ========
Figure                         slow      typical   fast
=============================  ========  ========  ========
rising threshold (V)           0.381     0.281     0.157
falling threshold (V)          0.357     0.248     0.115
threshold shift, 1.08 to
1.32 V (mV)                    5.0       4.5       4.0
input capacitance (fF)         2.65      2.71      3.28
clock edge, 10 to 90 % (ns)    1.27      0.44      0.29
kit inverter input edge (ns)   19.9      1.9       1.0
delay, rising (us)             57        57        49
delay, falling (us)            191       167       114
idle current, ring low (nA)    0.105     0.176     3.10
idle current, ring high (nA)   0.135     0.253     1.83
energy per edge (fJ)           28.8      50.4      100
power at 800 edges/s (nW)      0.153     0.298     3.34
irestore pin, lowest (V)       0.81      1.00      1.20
=============================  ========  ========  ========

At typical, 0.12 nW of the power is the irestore current itself and about 0.06 nW is the leakage of
the kit inverter. While clock is high the restorer also supplies the gate current of the sequencer's
clock pins, which is why the idle current is higher with the ring high. The falling delay is long
because the sense node rises on 25 pA alone. It is the same on every edge, so it shifts the clock's
phase and not the ring period, but the ring node must stay below the falling threshold for about
0.2 ms. The fast corner at 1.08 V (``--at vdd=1.08``) gives 0.74 ns clock edges, thresholds of
0.156 and 0.121 V and 1.99 nW.

The input device leaks about 4 pA at ff and 70 C with the ring at 0 V, which is 16 % of its pull-up.
It lowers the falling threshold there and is included in the figures above.

Failures met
------------

Kit inverter driven from a slow node
  The first cut shared one hv inverter between the output and both bypasses. The pull-down bypass
  was hv and needed its gate 0.4 V up before it conducted, so the output kit inverter saw a 200 ns
  edge and drew 8 uA of crowbar, 0.5 pJ per edge. Separate starved assist inverters for the two
  bypasses, and an hv buffer before the kit cell, brought the edges under 1 ns at typical and the
  energy to 40 to 50 fJ.

Gate tunnelling of lv devices
  An lv NMOS bypass closed the regeneration early but drew 0.3 nA of gate current whenever its gate
  was high, more than the whole bias. Every device whose gate sits at a rail for half the period is
  hv, and the lv PMOS in the block only mirror at a source-gate voltage of about 0.2 V.

Threshold above the ring's swing
  With a 0.5 um by 1 um input device the rising threshold was 0.46 V at slow and 0 C, against a ring
  clamp of about 0.52 V there. A width over length of 4 and pull-ups of 25 pA moved it to 0.38 V, at
  the cost of the 16 % leakage at fast noted above.

Transient stopping at the regeneration
  With the default abstol of 1 pA and chgtol of 1e-14 C, ngspice accepted points on nodes that carry
  25 pA with KCL errors of the same size and then failed with "timestep too small" at a latch edge,
  at any corner, whenever the steps before it were a few microseconds long. Benches that contain the
  restorer set abstol=1e-15 and chgtol=1e-18, which cleared it in every run since. The whole-timer
  bench needs the same options.
