* tick_hold: stacked sample switches, hold capacitor and matched readout
* junction areas are left at 0, so the kit subckt computes them from w
.subckt tick_hold vdd vss vbias enable sample iring

* switches
* 3.4 and 6.4 Mohm at ss, 0 C with the gate at 1.08 V and the source at 0.46 V, 98 us with the hold
* the outer one closes with enable, so mid has settled on vbias before the hold is connected
* the inner one is smaller because its hold-side junction and charge injection land on the hold
xouter mid enable vbias vss sg13_hv_nmos w=10u l=0.45u
xinner hold sample mid vss sg13_hv_nmos w=4u l=0.45u

* capacitors, 1 pF and 10 pF
* the hold is two plates of 5 pF, because one mim may cover at most 5625 um2
* 1.5 fF/um2 x 57.68u x 57.68u + 0.04 fF/um x 4 x 57.68u = 5.000 pF each
xcmid mid vss cap_cmim w=25.8u l=25.8u
xchold_a hold vss cap_cmim w=57.68u l=57.68u
xchold_b hold vss cap_cmim w=57.68u l=57.68u

* mid to vdd while enable and sample are low
* without it, vbias at 0 V lets the outer switch halve mid in 7 ms at ff, 70 C, and the inner
* switch then drains the hold by 7 pA
xpull_a pull enable vdd vdd sg13_hv_pmos w=0.5u l=1u
xpull_b mid sample pull vdd sg13_hv_pmos w=0.5u l=1u

* readout, one unit of the output diode in tick_bias, 0.31 nA at typical
* 200 um2 gives 0.5 mV against the diode, 1.4 % of the current
xread cascode hold vss vss sg13_hv_nmos w=8u l=25u
xcascode iring vdd cascode vss sg13_hv_nmos w=1u l=2u
.ends tick_hold
