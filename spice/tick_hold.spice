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
xcmid mid vss cap_cmim w=25.8u l=25.8u
xchold hold vss cap_cmim w=81.6u l=81.6u

* mid to vdd while enable and sample are low
* without it, vbias at 0 V lets the outer switch halve mid in 7 ms at ff, 70 C, and the inner
* switch then drains the hold by 7 pA
xpull_a pull enable vdd vdd sg13_hv_pmos w=0.5u l=1u
xpull_b mid sample pull vdd sg13_hv_pmos w=0.5u l=1u

* readout, one unit of the output diode in tick_bias, 0.33 nA at typical
xread cascode hold vss vss sg13_hv_nmos w=4u l=12.5u
xcascode iring vdd cascode vss sg13_hv_nmos w=1u l=2u
.ends tick_hold
