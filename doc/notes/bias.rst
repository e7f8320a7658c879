Bias source design notes
========================

The bias source, one half of tick_core, is a weak-inversion beta multiplier. The diode-connected sg13_hv output device (32 units of
8 um by 25 um) carries the bias current and its gate is the vbias port. The second device has
K = 6 times its width over length and sits on a 4.3 Mohm series resistor of rppd and rhigh (rhigh about
10 %). An sg13_hv PMOS mirror of 20 um by 20 um devices closes the loop. The block is on while enable
or sample is high. While it is off, the mirror gate is held at vdd, vbias is clamped to vss, the
resistor branch is opened at its foot and the start-up node is cleared. On turn-on, a PMOS injects
current into vbias until a mirror copy of the loop current lifts the start-up node, which switches
the injector off for the rest of the refresh.

The large devices, which set the matching of the ring current:

=========  ==================================  ==========  ===========================
Device     Size                                Area (um2)  Threshold sigma (mV)
=========  ==================================  ==========  ===========================
xm1        32 units of 8 um by 25 um           6400        0.09
xm2        491.52 um by 8 um, 48 fingers       3932        0.11
xp1, xp2   20 um by 20 um each                 400 each    0.23 each
xrppd      0.5 um by 100 um, 74 bends          3750        (rppd body)
=========  ==================================  ==========  ===========================

The readout in the hold is one more unit of xm1 (200 um2, 0.5 mV). The sigmas follow from the
kit's mismatch model, 7 mV um for sg13_hv NMOS and 4.5 mV um for PMOS over the root of the area.

Mismatch
--------

The readout current, and with it the untrimmed tick period, moves with the threshold offsets of the
loop devices. A 1 mV offset in series with one gate, at typical on the operating point, moved the
readout current by:

=============================  ================
Device                         change per mV
=============================  ================
xp1 (mirror output)            +3.86 %
xp2 (mirror diode)             -3.75 %
xm1 (output diode)             +4.64 %
xm2 (second device)            -1.74 %
readout in the hold            -2.77 %
=============================  ================

With the sizes above, the readout current has a sigma of 1.9 % by this budget (readout 1.37 %,
mirror 1.21 %, xm1 0.41 %, xm2 0.20 %), about 10 % more at slow and 10 % less at fast. The resistors
add 0.1 %. bias_start with 30 fixed-seed draws at typical gave 2.35 %, and with the ten draws of
the mismatch row 3.4 %, 3.7 % and 2.9 % at typical, slow and fast (runs on commit c06e3f2). The
first cut, with 4 um by 12.5 um units and 10 um by 10 um mirror devices, gave 5.0 % with the ten
draws at typical.

Results
-------

Schematic, ``signoff sim signoff/timer.toml BENCH --corner C --samples 0`` on commit c06e3f2:

================================  ========  ========  ========
Figure                            slow      typical   fast
================================  ========  ========  ========
bias current per branch (nA)      7.97      9.83      12.78
vbias (V)                         0.449     0.368     0.258
readout into the stand-in (nA)    0.249     0.308     0.400
bias_start.error_pct              0.0057    0.0003    0.0002
within 1 % after enable (ms)      0.92      0.68      0.59
bias_loop.gain_db                 -8.31     -8.33     -8.36
bias_tc.tc_ppm                    3606      3587      3562
off current (pA)                  0.09      0.27      5.2
================================  ========  ========  ========

The hand value of the loop gain, 1/(1 + ln K) with K = 6, is -8.92 dB. The settling times were read
from the bias_start waveform outside the bench. With the ten mismatch draws, bias_start.error_pct
stays below 0.008 % at every corner. At the supply crossings (slow at 1.32 V, fast at 1.08 V)
bias_loop gave -8.33 and -8.35 dB and bias_start 0.0010 and 0.00003 %.

TC(I) at typical over 0 to 70 C, with the resistor at the same 4.3 Mohm and the earlier output
device of 4 um by 12.5 um units:

=================  ===========  ============  =============
Resistor           I at 27 C    TC(I)         curvature
=================  ===========  ============  =============
all rppd           10.60 nA     3106 ppm/K    0.08 %
10 % rhigh         10.67 nA     3365 ppm/K    0.01 %
all rhigh          10.58 nA     5784 ppm/K    -1.28 %
=================  ===========  ============  =============

Each percent of rhigh adds about 27 ppm/K. The second device has a length of 8 um, not the 25 um of
the output device, which saves about 34000 um2. TC(I) rises with the length of the output device:
3365 ppm/K with 12.5 um units and 3587 ppm/K with 25 um units at typical.

Failures met
------------

Start-up released before the loop ran
  A header PMOS first cut the whole mirror while off. At turn-on the mirror gate lagged the supply
  on the drain capacitance of the second device, so the release copy lifted the start-up node within
  10 us while vbias was still at 0.07 V, and the loop was left at picoamps. The mirror now sits on
  vdd and its gate is held at vdd while off, so the release copy stays off until the injector has
  charged vbias.

Off current through the second device
  With vbias at 0 V, the second device (61 squares) leaked 2.1 pA at typical from the mirror gate into
  the resistor. Two parallel sg13_hv NMOS at the foot of the resistor, gated by enable and sample,
  now open that branch. The off current is 0.27 pA at typical and 4.8 pA at fast.

Default gmin in the testbenches
  At the default gmin of 1e-12 S, the off current read 56 pA at typical instead of 0.27 pA and the
  readout current was 1 % high. Every bench of this block sets gmin to 1e-16.

Start-up released during the supply ramp
  In the whole timer, reset holds enable high from power-up, so the start-up node was never cleared
  by an off period. During a 10 us supply ramp the mirror gate lagged vdd on the drain junction of
  the second device, the release copy conducted and lifted arm within 10 us, and the injector stopped
  before vbias had moved. The hold was still at 27 mV after 80 ms. A 0.1 pF cap_cmim on arm now holds
  it low through that lag, and the bias settles within 1 ms at every corner.

Charge of the start-up injector
  With a 0.5 pF arm capacitor and the injector at L = 2 um, each turn-on drew 151 pC from the supply
  where the two branches need about 55 pC, and the bias block averaged 0.70 nW at typical. The
  injector is now drawn at L = 10 um with the 0.1 pF capacitor, which gives 73 pC per turn-on (scratch
  copies of bias_start that integrate the supply current over the refresh).

Mismatch against the trim range
  With 4 um by 12.5 um units and a 10 um by 10 um mirror, the readout current had a sigma of 5.0 %
  over the ten draws at typical, and the untrimmed period 6.4 %, where the five-bit trim can take in
  about 3 %. The offset sensitivities above showed the readout unit and the mirror as the largest
  terms. The unit was made 8 um by 25 um, at the same width over length, and the mirror 20 um by 20
  um. Moderate-inversion mirrors were tried first for a lower sensitivity at the same area, but at
  slow the operating point fell onto the zero-current state (4 um by 50 um) or left the mirror gate
  at 0.26 V (3 um by 66 um), in scratch copies of the block.

Output device length and TC(I)
  Doubling the length of the output unit raised TC(I) by 210 to 240 ppm/K over the three corners,
  because the second device stayed at 8 um. The ring was left as it is, and the tempco rows of the
  whole timer judge the result.

Operating point of the extracted core at slow
  On the extracted core the resistor is 80 segments in series. At slow, gmin stepping and source
  stepping both failed with a singular matrix at a node between two rppd segments, and ngspice fell
  back to a transient operating point that stopped part way up the start-up (vbias 11 mV, a supply
  current of 5.3 nA). The AC loop gain printed from that point was -9.45 dB and met the row, so
  the failure was silent (bias_loop at slow on commit 2d2a7b3). Looser abstol, gmin up to 1e-12,
  more stepping and node sets on vbias, the mirror gate, arm, the resistor ends and off gave the same
  point (scratch copies of the deck). bias_loop and bias_tc now reach the operating point by a
  start-up in time from the off state. bias_loop takes the gain from the settled supply current after
  current steps of +0.1 nA and -0.1 nA into vbias, and prints how far it was from settled.
  The gain is -8.31, -8.33 and -8.36 dB at slow, typical and fast (bias_loop on commit 3ca7524),
  which agrees with the AC result on the schematic within 0.01 dB.
