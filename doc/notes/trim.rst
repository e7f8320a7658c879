Trim bank
=========

tick_trim holds one third of the five-bit ring load. tick_timer places one instance
on each of load0, load1 and load2, so every bit is split equally over the three
nodes. Bit k adds 2^k times 4.30 fF of cap_cmim to its node through an hv NMOS switch.
The switch width scales with the bit, so the residue through an open switch keeps the
binary ratio, and the capacitor lengths are solved from the kit model.

Results at 0.3 nA injected (benches/ring_trim.sp, all 32 codes, ``signoff sim signoff/timer.toml
ring_trim --corner C --samples 0`` on commit 52f6738):

==========================  =========  ========  ========
Figure                      typical    slow      fast
==========================  =========  ========  ========
period at code 0 (ms)       1.885      1.818     1.974
period at code 13 (ms)      2.536      2.464     2.636
period at code 31 (ms)      3.438      3.358     3.560
range, code 31 to code 0    1.823      1.847     1.803
smallest step               1.47 %     1.49 %    1.46 %
largest step                2.65 %     2.76 %    2.57 %
C_0 over C_U (fit)          37.64      36.60     38.54
fit error                   0.013 %    0.038 %   0.091 %
==========================  =========  ========  ========

The period is monotonic in the code at all three corners. The production trim
(tick/trim.py) uses the typical ratio, so at fast, where the bits are a smaller share of
the load, a code far from 13 lands short: about -0.7 % at code 27.

The range has to hold the spread of the untrimmed period over the process corners and
mismatch. At code 13 the whole timer gave 11.898 ms at slow, 9.958 ms at typical and 8.147
ms at fast (trim at each corner on commit 52f6738), which trim to codes 5, 13 and 25.

Failures met
------------

All trim on one node
  With the three instances on load0 alone, load0 stops reaching the rails from about
  code 9 (its low level rises to 0.16 V and its top falls to 0.53 V at code 31), the
  step shrinks from 2.5 % to 0.5 %, and the range falls to 1.47 to 1. Split over the
  three nodes, every node reaches both rails at code 31.

Range at the fast corner
  With the LSB sized for 1.75 to 1 at typical, the fast corner gave 1.745 to 1,
  because the MOS parasitics on the node do not follow the capacitor corner. The LSB
  was raised to 4.08 fF, which gives 1.778 at typical and 1.759 at fast, and a step
  of 2.5 % at code 0 (rounding residual 1.25 %).

Range too narrow and off centre
  With 4.08 fF bits the range was 1.778 at typical, the untrimmed period at code 13 was 9.04 ms
  at typical and 7.38 ms at fast, so typical trimmed to code 19 and fast clamped at code 31
  (-1.84 %). The lower readout current of the enlarged tick_bias output device lengthened the
  period by 8 % at every corner, and the bits were raised to 4.30 fF (range 1.823, largest step
  2.65 %), which put typical at code 13. The production trim constants in tick/trim.py were
  fitted again from ring_trim at typical.
