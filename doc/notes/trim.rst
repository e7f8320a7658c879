Trim bank
=========

tick_trim holds one third of the five-bit ring load. tick_timer places one instance
on each of load0, load1 and load2, so every bit is split equally over the three
nodes. Bit k adds 2^k times 4.08 fF of cap_cmim to its node through an hv NMOS switch.
The switch width scales with the bit, so the residue through an open switch keeps the
binary ratio, and the capacitor lengths are solved from the kit model.

Results at 0.3 nA injected (benches/ring_trim.sp, all 32 codes):

==========================  =========  ========  ========
Figure                      typical    slow      fast
==========================  =========  ========  ========
period at code 0 (ms)       1.885      1.819     1.978
period at code 13 (ms)      2.500      2.429     2.605
period at code 31 (ms)      3.351      3.274     3.480
range, code 31 to code 0    1.778      1.800     1.759
smallest step               1.43 %     1.44 %    1.41 %
largest step                2.50 %     2.61 %    2.43 %
C_0 over C_U (fit)          39.84      38.74     40.79
fit error                   0.014 %    0.042 %   0.084 %
==========================  =========  ========  ========

The period is monotonic in the code at all three corners. The production trim
(tick/trim.py) uses the typical ratio.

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
