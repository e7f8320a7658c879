tick_hold design notes
======================

The bias voltage is sampled through two stacked sg13_hv NMOS switches, both gated by sample, onto a
1 pF intermediate node (mid) and a 10 pF hold node, both cap_cmim. The held gate drives one sg13_hv
readout unit matched to the output device of tick_bias (same 4 um by 12.5 um unit, 1 of 32), so the
ring receives about 0.33 nA at typical. The readout drain is cascoded by an sg13_hv NMOS with its gate
on vdd, and the cascode drain is the iring pin. The readout current changes by at most 0.25 % for an
iring voltage from 0.30 V to 1.08 V at the three corners. While enable and sample are both low, two
series sg13_hv PMOS hold mid at vdd, so the inner switch sees a gate-source voltage of minus the held
level in every hold. The pull-up is released when enable rises.

The outer switch has 3.4 Mohm and the inner one 6.4 Mohm at ss and 0 C, with the gate at 1.08 V and
the source at the held level of 0.46 V, where the body effect leaves them barely above threshold.
With the hold capacitor this is a time constant of 98 us, which brings a hold that has drifted by
0.5 mV within 0.1 mV in 160 us.
The inner switch is the smaller one because its hold-side junction and its charge injection land on
the hold.

Results
-------

Schematic, ``signoff sim build/biashold/dev.toml hold --corner C --samples 0``. Leakage is positive
when it discharges the hold, and a positive drift is a longer period.

=============================  ========  ========  ========
Figure                         slow      typical   fast
=============================  ========  ========  ========
hold.drift_pct                 -0.001    0.040     -0.099
readout after the switch (nA)  0.271     0.332     0.428
sampling pedestal (mV)         -0.145    -0.219    -0.418
switch channel (fA)            -0.62     -0.83     -4.04
hold-side junction (fA)        0.38      0.85      2.97
readout gate (fA)              0.001     -0.004    0.011
sum (fA)                       -0.24     0.03      -1.05
hold change over 250 ms (mV)   0.0005    -0.014    0.041
=============================  ========  ========  ========

The channel leakage flows from mid (at vdd) into the hold, against the junction leakage. The hold
change implies a further 0.2 to 0.5 fA that no replica accounts for. The kit's cap_cmim model has no
leakage element, so the capacitor's leakage is not simulated. The cascode gate is on vdd and does not
touch the hold. The leakage figures come from replica devices in the testbench, which repeat the inner
switch and readout sizes and must be kept equal to them.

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
  of 1.25 ms. The bias loop sets the recovery. Gating the outer switch with enable instead of sample,
  so that mid follows vbias during the first half of the refresh, gives 0.10 ms at ss and 0 C. This
  is not built because it changes the block's specified function.

abstol of 1e-16 in the hold testbench
  The transient stopped with a time step too small whenever a current meter carried femtoamps
  through a device with lv gate current (the sg13_lv_pmos stand-in while the hold was at 0 V, or the
  meter on the block supply at ss and 0 C). The hold starts at 0.3 V, so the readout always conducts,
  and the block supplies carry no meter in that bench.

Capacitor replica
  A cap_cmim replica on a fixed voltage read -1.4 fA. Its 55 mohm series resistor turns one rounding
  step of the node voltage into 1.8 fA, so the replica was dropped.
