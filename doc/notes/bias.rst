tick_bias design notes
======================

tick_bias is a weak-inversion beta multiplier. The diode-connected sg13_hv output device (32 units of
4 um by 12.5 um) carries the bias current and its gate is the vbias port. The second device has
K = 6 times its width over length and sits on a 4.3 Mohm series resistor of rppd and rhigh (rhigh about
10 %). An sg13_hv PMOS mirror closes the loop. The block is on while enable or sample is high. While
it is off, the mirror gate is held at vdd, vbias is clamped to vss, the resistor branch is opened at
its foot and the start-up node is cleared. On turn-on, a PMOS injects current into vbias until a
mirror copy of the loop current lifts the start-up node, which switches the injector off for the
rest of the refresh.

Results
-------

Schematic, ``signoff sim signoff/timer.toml BENCH --corner C --samples 0``:

================================  ========  ========  ========
Figure                            slow      typical   fast
================================  ========  ========  ========
bias current per branch (nA)      8.68      10.67     13.80
vbias (V)                         0.456     0.375     0.267
readout into the stand-in (nA)    0.271     0.334     0.433
bias_start.error_pct              0.0006    0.0002    0.0002
within 1 % after enable (ms)      0.75      0.43      0.37
bias_loop.gain_db                 -8.79     -8.79     -8.79
bias_tc.tc_ppm                    3397      3365      3324
off current (pA)                  0.09      0.27      4.8
================================  ========  ========  ========

The hand value of the loop gain, 1/(1 + ln K) with K = 6, is -8.92 dB. The settling times were read
from the bias_start waveform outside the bench. With ten mismatch samples at typical,
bias_start.error_pct stays below 0.001 %.

TC(I) at typical over 0 to 70 C, with the resistor at the same 4.3 Mohm:

=================  ===========  ============  =============
Resistor           I at 27 C    TC(I)         curvature
=================  ===========  ============  =============
all rppd           10.60 nA     3106 ppm/K    0.08 %
10 % rhigh         10.67 nA     3365 ppm/K    0.01 %
all rhigh          10.58 nA     5784 ppm/K    -1.28 %
=================  ===========  ============  =============

Each percent of rhigh adds about 27 ppm/K. The second device has a length of 8 um, not the 12.5 um of
the output device, to save about 5700 um2. This adds about +120 ppm/K to TC(I) and lowers the current
by 6 % at typical.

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
