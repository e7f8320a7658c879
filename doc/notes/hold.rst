Hold design notes
=================

The hold is the other half of tick_core. The bias voltage is sampled through two stacked sg13_hv NMOS switches onto a 1 pF intermediate node
(mid) and a 10 pF hold node, both cap_cmim. The hold is two plates of 57.68 um by 57.68 um (3327 um2
each, 5.000 pF each from the kit model's area and fringe terms), because the kit's DRC deck allows
at most 5625 um2 for one MIM device (rule MIM.g). The outer switch closes with enable and the inner
one with sample, so mid has followed vbias for half a ring period before the hold is connected. The
held gate drives one sg13_hv readout unit matched to the output device of the bias source (the same 8 um
by 25 um unit, 1 of 32), so the ring receives about 0.31 nA at typical. The readout drain is
cascoded by an sg13_hv NMOS with its gate on vdd, and the cascode drain is the iring pin. The
readout current changed by at most 0.25 % for an iring voltage from 0.30 V to 1.08 V at the three
corners (with the earlier 4 um by 12.5 um unit). While enable and sample are both low, two series
sg13_hv PMOS hold mid at vdd, so the inner switch sees a gate-source voltage of minus the held
level in every hold. The pull-up is released when enable rises.

The outer switch has 3.4 Mohm and the inner one 6.4 Mohm at ss and 0 C, with the gate at 1.08 V and
the source at the held level of 0.46 V, where the body effect leaves them barely above threshold.
With the hold capacitor this is a time constant of 98 us, which brings a hold that has drifted by
0.5 mV within 0.1 mV in 160 us.
The inner switch is the smaller one because its hold-side junction and its charge injection land on
the hold.

Results
-------

The hold bench runs the whole timer at fast with abstol and gmin at 1e-16 and releases reset 40 ms
after power-up so that the ring has settled. The reset tracking ends when sample and enable fall
together, one ring period after a tick rise, and this opens the hold. The drift compares the first
whole tick period after sample falls with the last one before the first sequenced refresh. The
pedestal is the hold step from 20 us before sample falls to 1 ms after it, and the hold change and
leakage are taken from there to the last tick rise before the refresh. Leakage comes from replica
devices on a copy of the held voltage, which repeat the inner switch and readout sizes and must be
kept equal to them. Leakage is positive when it discharges the hold, and a positive drift is a
longer period.

``signoff sim signoff/timer.toml hold --corner fast --samples 0`` from commit 3707310,
whose hold deck read the bridge edges of commit f647009 (trim code 25; the first hold run, with
xtrtol = 4, stopped at 6.9 ms and the bench repeated it with xtrtol = 2, retried_hold = 1; 2622 s
of CPU):

================================  ========
Figure                            fast
================================  ========
opening, sample falls (ms)        43.908
first and last period (ms)        9.8870, 9.8760
hold.drift_pct (signed)           -0.112
pedestal_mv                       -0.356
hold change after opening (mV)    +0.037
switch channel (fA)               -4.94
hold-side junction (fA)           2.91
readout gate (fA)                 0.04
sum (fA)                          -1.99
================================  ========

The hold falls by 0.368 mV within 1 us of the opening and comes back by 0.011 mV over the next
20 us, while the pull-up brings mid to vdd, and then moves by less than 1 uV in the next 1 ms. The
net leakage charges the hold, which rises by 0.037 mV over the 23 whole periods of the hold, and
the period shortens by about 0.5 us each period, from 9.8870 to 9.8760 ms. The refresh takes the period back
to 9.890 ms.

Earlier figures, read from the first tick rise after the release of reset, so with the opening in
the first period: in the CI run of commit b5516a3, with the single 81.6 um plate and the 4 um by
12.5 um readout, the drift was 0.34 % (9.818 to 9.852 ms) and the hold moved -0.30 mV.
With the two 57.68 um plates and the 8 um by 25 um readout (hold at fast, commit ea20764 with the
circuits of commit 3517ac0), the drift was 0.337 % (9.9047 to 9.9381 ms) and the hold moved -0.28
mV. In that run the leakage replicas still repeated the 4 um by 12.5 um readout, so its gate figure
(-0.09 fA) was that of the old size. The replicas now repeat the 8 um by 25 um unit.

The channel leakage flows from mid (at vdd) into the hold, against the junction leakage. The kit's
cap_cmim model has no leakage element, so the capacitor's leakage is not simulated. The cascode gate
is on vdd and does not touch the hold.

Failures met
------------

Intermediate node collapse with the source off
  With vbias at 0 V and no pull-up, the outer switch has a gate-source voltage of 0 V. At fast and
  70 C, with both switches at 13.5 um by 0.45 um (W/L = 30), mid fell from 0.266 V to half in 5.1 ms
  and to 22 mV by 20 ms, after which the hold lost 13 pA. With the committed switch sizes, mid halved
  in 6.6 ms and the hold then lost 6.9 pA. With the pull-up, mid stays at vdd and the hold lost
  1.5 fA with the W/L = 30 switches and less than 0.2 fA with the committed ones. These runs (40 ms,
  tick_bias off, hold and mid started at 0.266 V) are kept outside the project.

Mid charge on the hold when sample rises
  The pull-up leaves mid at vdd, so at the start of every sample its 1 pF is shared with vbias and the
  hold. At ss and 0 C this raises them by about 20 mV, and the hold comes within 0.1 mV of its final
  value only 1.04 ms after sample rises (typical 0.36 ms), against a target of 0.25 ms and a window
  of 1.25 ms. The bias loop sets the recovery. The outer switch is now gated by enable, so mid
  follows vbias during the first half of the refresh, and the hold comes within 0.1 mV 0.10 ms after
  sample rises at ss and 0 C.

abstol of 1e-16 in the hold testbench
  In the first block-level hold bench, with an sg13_lv_pmos stand-in for the ring input, the
  transient stopped with a time step too small whenever a current meter carried femtoamps through a
  device with lv gate current. The hold bench now runs the whole timer, where the ring's input is an
  sg13_hv PMOS.

Drift read across the opening
  The hold bench read its drift from the first tick rise after the release of reset, which comes
  one ring period before sample falls and opens the hold, so the first period held the pedestal.
  In the run above that reading gives +0.098 % (9.8663 to 9.8760 ms) where the drift across the
  hold is -0.112 %. The drift now starts at the first tick rise after sample falls, and the pedestal
  is its own figure.

Drift read during the ring's start-up
  The first whole-timer hold bench released reset 2 ms after power-up and read 11.5 % of drift at
  fast, while the hold itself moved 0.3 mV. The first period of the hold fell inside the ring's
  start-up, which takes up to 25 ms. Reset is now released at 40 ms.

Capacitor replica
  A cap_cmim replica on a fixed voltage read -1.4 fA. Its 55 mohm series resistor turns one rounding
  step of the node voltage into 1.8 fA, so the replica was dropped.

Hold capacitor over the largest MIM
  The hold was one cap_cmim of 81.6 um by 81.6 um (6659 um2), and rule MIM.g of the kit's DRC deck
  allows 5625 um2 for one device. It is now two instances of 57.68 um by 57.68 um, each solved for
  5.000 pF from the model's 1.5 fF/um2 and 0.04 fF/um, placed as separate instances so that each
  has its own mismatch draw and layout device.

Readout mismatch
  The 4 um by 12.5 um readout unit has a threshold sigma of about 1 mV against the output device,
  2.8 % of the ring current, which with the rest of the bias loop gave a 5.0 % sigma over the ten
  draws at typical. The unit of both is now 8 um by 25 um (0.5 mV, 1.4 %), and the bias source notes
  give the budget.
