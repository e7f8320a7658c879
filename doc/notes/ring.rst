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

Results at 0.3 nA injected, trim code 13:

========================  =========  ======  ======
Figure                    typical    slow    fast
========================  =========  ======  ======
period at 27 C (ms)       2.500      2.688   2.296
TC(Q) (ppm/K)             3465       3405    3297
change 1.08 V to 1.32 V   0.24 %     0.26 %  0.19 %
power at the corner (nW)  1.38       1.24    1.53
irestore (nA)             0.099      0.099   0.099
========================  =========  ======  ======

The figures come from benches/ring_tc.sp and benches/ring_line.sp. TC(Q) is the chord
from 0 C to 70 C over the 27 C value. Ten fixed-seed mismatch samples at typical give
TC(Q) from 3138 to 3710 ppm/K (sigma 168 ppm/K).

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

Open points
-----------

TC(Q) moves by about 100 ppm/K per 1 % error in the ratio of sink to pull-up
current, because the falling edge runs on their difference. The devices of that
ratio are sized for 0.25 mV to 0.35 mV each (0.45 mV per pair), and mismatch still
gives a sigma of 168 ppm/K in TC(Q), which is 0.7 % of period at 70 C.

The chain top reaches 0.99 V at ss, 70 C and 1.08 V, which leaves 0.09 V for the
feed. After a supply ramp the period is still 0.23 % short at 35 ms and settled by
60 ms, because the bias gates are large.
