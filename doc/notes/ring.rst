Ring oscillator
===============

tick_ring is a three-stage ring in which each slow node (load0 to load2) is charged
by a steady current ip of 0.15 nA and discharged by a switched sink close to 2 ip.
Both edges then run at about ip and the next stage trips at one point, so the charge
per ring period is 3 c vhi and the threshold of the sense switch drops out. The swing
top vhi is set by a stage clamp (lv PMOS, well on vhi) against a replica biased from
a chain of four weak-inversion cells. The cell bodies stay on vss, so each cell gives
vt ln(k) of its own density ratio, free of the slope factor and of the threshold.
vhi is 0.53 V at 0 C, 0.59 V at 27 C and 0.67 V at 70 C at every process corner.

The pull-ups are hv PMOS current sources on vdd with their wells on vdd, because a
source on vdd cannot sit in a well on vhi. Their current is set from vdd by the
input mirror, so it does not move with the supply, and the clamps, which set the
swing, have their wells on vhi.

At power-up bn (about 4.3 pF of gate in weak inversion) is charged by a 0.15 nA copy
and the clamp chain nodes by 20 pA feeds, the top gate g4 (0.43 pF at 0.94 V) being
the slowest. A start-up boost adds a 32-unit copy of the input current to bn until
the node delay has been charged by a quarter-unit copy. bn, and with it the ring
sinks, the chain and irestore, then run 30 or more times their nominal current. At
typical delay reaches vdd about 2 ms after power-up. From then on the switch has zero
gate-source voltage and passes 44 fA at ff and 70 C, 0.03 % of the current in bn.
The boost has no static current and acts only after power-up, while delay is still
below vdd.

Results at 0.3 nA injected, trim code 13, and from power-up of the analog chain (ring_tc and
ring_start on commit 52f6738 with the trim bank of 4.08 fF bits, ring_line on commit c507039 with
the 4.30 fF bits; the start-up figures of the earlier ring are kept for the fast corner):

==============================  =========  ======  ======
Figure                          typical    slow    fast
==============================  =========  ======  ======
period at 27 C (ms)             2.500      2.687   2.297
TC(Q) (ppm/K)                   3444       3387    3263
change 1.08 V to 1.32 V         0.245 %    0.254 %  0.154 %
power at the corner (nW)        1.38       1.24    1.53
irestore (nA)                   0.099      0.099   0.099
input current arrives (ms)      2.84       4.69    0.02
period within 0.1 % (ms)        21.4       24.8    18.2
==============================  =========  ======  ======

The figures come from benches/ring_tc.sp, benches/ring_line.sp and benches/ring_start.sp,
each run as ``signoff sim signoff/timer.toml BENCH --corner C --samples 0``. TC(Q) is the chord
from 0 C to 70 C over the 27 C value. Ten fixed-seed mismatch draws at typical give a period
sigma of 1.40 % and TC(Q) from 3357 to 3526 ppm/K (sigma 55 ppm/K). ring_tc and ring_line start
each run from zero, as at power-up, and measure eight periods from the 14th rising edge. The input
current arrives later than with the earlier tick_bias (0.04 ms at typical), because its output
device and hold now carry more capacitance.

A 1 mV offset in series with one gate moved the period at 0.3 nA and typical by:

=====================================  ==============  ==========  ===========
Device                                 change per mV   area (um2)  share (%)
=====================================  ==============  ==========  ===========
xmpx, copy for the NMOS bias           -1.95 %         800         0.31
xmn0, NMOS bias diode                  -2.16 %         1600        0.38
xmp0a or xmp0b, input diode            +1.26 %         200 each    0.57 both
xmpm, feed master                      -0.95 %         40          0.67
xmkm, feed sink                        -1.07 %         213         0.51
xmk1, first cell sink                  +0.33 %         80          0.26
xmpf4, top feed                        +0.29 %         10          0.42
one sink unit of a stage               +0.37 %         390         0.13
=====================================  ==============  ==========  ===========

The sensitivities are those of the earlier single devices, and the share is the sensitivity times
the kit's threshold sigma at the present area. Every other device gives less than 0.15 %.

ring_start starts with uic and ramps the supply in 10 us through 10 kohm, with
tick_bias and tick_hold tracking from power-up and the restorer replaced by its input
capacitance and bias diode. A 20 fC pulse into load1 at 0.5 ms breaks the symmetry of
the three nodes (see below). The input current is taken as arrived when the iring pin
comes within 50 mV of its final level.

Failures met
------------

Starved inverters with a flat clamp
  Stages with both a PMOS and an NMOS switch in the current path, clamped at 0.85 V,
  gave TC(Q) of 1000 to 2000 ppm/K, a period spread of 12 % over process at a fixed
  current, and a dead zone at ss and 0 C, where the switches, sized for 1 % off
  current at ff and 70 C, cannot both carry the starving current. The one-trip stage
  replaced them.

Follower-driven ring rail
  An hv NMOS source follower cannot hold a 0.6 V rail from 1.08 V, because with its
  body on vss it needs about 0.5 V of gate drive at ss. An lv follower varies by
  0.18 V over corners and cannot be cancelled by an lv diode, which leaves saturation
  at ff and 70 C. The rail was dropped. The pull-ups run from vdd and each node is
  clamped by its own PMOS against the replica, so the chain only drives the replica.

Narrow cells
  Cells with a 0.3 um wide diode came out 25 % below PTAT, from the narrow-width
  threshold shift. Diodes of 1 um to 3 um width track PTAT to a few percent.

Difference currents at ff and 70 C
  The follower current of a cell is the node sink minus the next diode current. With
  lv PMOS feeds, which leave saturation at ff and 70 C, that difference collapsed and
  vhi rose by 0.16 V at 1.32 V. The feeds are hv PMOS, and each follower keeps a third
  of its node current.

Mirrors near zero gate drive
  lv PMOS mirrors at 0.15 nA have about 0.13 V of gate drive at ff and 70 C, and the
  pull-up current rose 5 % from 0 C to 70 C there. hv PMOS mirrors hold it, and TC(Q)
  over the three corners came within 170 ppm/K.

Stacked sense switches
  Two hv switches in series gave no leakage gain over one switch of half the width
  and doubled the gate load on the node. One 5/1 switch is used.

Slow start
  bn carries about 4.3 pF of gate and is charged by a 0.15 nA copy, so it needs 15 to
  20 ms to reach its 0.30 V operating point and then settles with a 1.0 ms time
  constant. The chain gates are fed by 20 pA, and g4 alone needs about 0.4 pC. A
  detector that enabled an assist from a small copy of the input current never fired,
  because iring is coupled up to vdd by its 1250 um2 of PMOS gate during the supply
  ramp and stays there until the input current has discharged it. A latch armed by a
  capacitor to vdd stopped ngspice each time it fired. The boost on bn, timed by delay,
  replaced both. Boosts held for several milliseconds
  were slower overall, because the chain gates then sit about nU_T ln(k) above their
  final level and relax through the chain (see the open points).

Symmetric start in simulation
  From a uic start the pull-ups charge all three nodes to the clamp within microseconds
  while bn is still at zero, so the ring sits at its balance point and only numerical
  noise starts it. An .ic on a ring node does not survive this. On load1 itself it is
  lost in the 55 mohm series resistor of cap_cmim, and on the capacitor's internal node
  (v(xring.xc1.1)) it is equalized before the bias is up or, with load1 left at 0 V
  across the resistor, stops ngspice. The line
  ``inudge 0 load1 pulse(0 1n 0.5m 1u 1u 20u 1)`` starts the ring both from uic and from
  an operating point. From an operating point ``.ic v(xring.xc1.1)=0.2`` also works.

Mirror devices of another length
  To cut the mismatch of the NMOS bias and the chain feed, single larger devices were tried: the
  bias copy at 14 um by 28 um, its diode at 28 um by 28 um and the feed sink at 5.33 um by 40 um,
  each at the width over length of the device it replaced. The period at 0.3 nA moved from 2.500
  to 2.753 ms, and to 2.643 ms with the feed sink alone, because the current of a long weak-inversion
  device depends on its length beyond the ratio. Each is now four units of the original device,
  two in series twice over, and the period stayed at 2.508 ms.

Feed devices too wide for the start
  The feed master and the four feeds at 3 um by 30 um each put nine times the gate area on pm, and
  the ring took 30.3 ms instead of 22.8 ms to settle at typical (ring_start). Only the master is
  enlarged now, as a stack of four units, which gave 21.4 ms.

Operating point of the ring benches in mismatch draws
  With the four-unit mirrors, the operating point of ring_tc failed at 0 C in one or two of ten
  draws (gmin and source stepping failed), ngspice started from its transient operating point,
  and the clamp chain then relaxed for over 100 ms with vhi 70 mV high, which read as TC(Q) near
  1800 ppm/K. A nodeset on the chain did not help. The same draw from zero, as at power-up, settled
  within 20 ms at the right vhi, so ring_tc and ring_line now start from zero with a nudge on load1.
  A step of the supply through 10 kohm then failed the first time point, so ring_tc starts the
  supply nodes at their level and ring_line ramps its supplies in 10 us.

Open points
-----------

The period reaches 0.1 % of its final value 12.6 to 24.4 ms after power-up (12.6 to
20.1 ms after the input current arrives), not within 10 ms. Two time constants set the
limit once the boost is off. bn relaxes with 1.0 ms, so a boost that leaves it a few
nU_T high needs about 7 ms. The chain gates g2 to g4 relax with 1.6 to 2.2 ms each,
because each diode is degenerated by the 10 pA follower below it, and they settle in
cascade. Any state that leaves them a few millivolts off therefore costs 10 ms or more,
and each millivolt on vhi is 0.17 % of the period. Raising the chain currents at the
same device areas would shorten these time constants, but doubling them costs about
0.17 nW, beyond the ring's 1.5 nW. The replica current cannot pay for it, because a
10 pA replica (1 um by 150 um, with xmb4 cut to a third) lowered TC(Q) to 2930 ppm/K at
typical. Taking the feed of the first cell from iring at 80 pA, with xmb1 at 20 um,
makes the chain gates independent of the bn level. It gave 14.2, 18.4 and 11.0 ms for
0.077 nW more (1.61 nW at fast), with TC(Q) 52 to 68 ppm/K lower.

The whole-timer benches measure from the first settled tick period, which starts 28 to 42 ms after
power-up in the six runs of the trim bench at the three corners (Timer design notes, section Held
and refreshed period), so this settling sets most of the CPU time of CI. A start-up boost of 8 or
16 units in place of 32 (trim at each corner, on a copy of commit 7131ecc) moved the start of the
first settled period by -11.1 to +4.1 ms across those six runs, 3 % less in sum at 16 units and
nothing at 8, and moved the settled period at typical by -0.05 %. It was not kept. The first-cell
feed from iring above remains the way to shorten every held-period run.

The operating point of the chain is not unique for the solver. Depending on the netlist
it converges on the working state (bn 0.305 V, vhi 0.585 V, vbias 0.375 V, 23 nA from
the supply) or, after dynamic gmin stepping fails, on a state with vbias at 0.58 V,
2 uA through tick_bias and the ring at zero current (bn 5 mV). ``.nodeset v(vbias)=0.38``
lands on the working state with and without the start-up devices.

With tick_restore in the chain, ngspice stops (timestep too small) with and without
the start-up devices, either during the supply ramp (near 6.5 us) or later while the
ring node creeps near the restorer threshold (78 us with the boost, 17.8 ms without it),
depending on the solver options. The ring's output stage is unchanged, so its edge is
not faster from the start.

TC(Q) moves by about 100 ppm/K per 1 % error in the ratio of sink to pull-up
current, because the falling edge runs on their difference. The devices of that
ratio are sized for 0.25 mV to 0.35 mV each (0.45 mV per pair), and mismatch still
gives a sigma of 168 ppm/K in TC(Q), which is 0.7 % of period at 70 C.

The chain top reaches 0.99 V at ss, 70 C and 1.08 V, which leaves 0.09 V for the
feed. The top feed is one device, not a stack of four units like the master. With it as a stack,
six of ten draws of ring_tc read periods 20 to 40 % long (from an operating point, before ring_tc
started from zero), against one with the single device, and the stack was not tried again.
