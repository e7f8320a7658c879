* tick_core: the bias source and the hold, drawn as one layout
* junction areas are left at 0, so the kit subckt computes them from w and ng
.subckt tick_core vdd_bias vdd_hold vss enable sample vbias iring

* bias: off = nor(enable, sample)
xnor_pa nor_mid enable vdd_bias vdd_bias sg13_hv_pmos w=0.5u l=1u
xnor_pb off sample nor_mid vdd_bias sg13_hv_pmos w=0.5u l=1u
xnor_na off enable vss vss sg13_hv_nmos w=0.5u l=1u
xnor_nb off sample vss vss sg13_hv_nmos w=0.5u l=1u

* bias: pmos mirror, 400 um2 each for 0.23 mV, 0.9 % of the readout current each
xp1 vbias pgate vdd_bias vdd_bias sg13_hv_pmos w=20u l=20u
xp2 pgate pgate vdd_bias vdd_bias sg13_hv_pmos w=20u l=20u

* bias: pgate at vdd while off
* the mirror then starts from zero current, so release cannot lift arm before inject has run
xhigh_a high_mid enable vdd_bias vdd_bias sg13_hv_pmos w=0.5u l=1u
xhigh_b pgate sample high_mid vdd_bias sg13_hv_pmos w=0.5u l=1u

* bias: output diode, 32 units of 8u x 25u, 6400 um2
* the readout is a 33rd unit, drawn in the middle of the diode's units
xm1 vbias vbias vss vss sg13_hv_nmos w=256u l=25u ng=32
* k = 6 at l = 8u, a third of the diode length, which saves about 34000 um2
* tc(i) rises with the diode length (3364 ppm/K at 12.5u, 3587 at 25u, typical), and the ring's
* sink ratio is set to match it
xm2 pgate vbias source vss sg13_hv_nmos w=491.52u l=8u ng=48

* bias: 4.3 Mohm, rhigh 0.39 Mohm of it (9 %)
xrppd source tap vss rppd w=0.5u l=100u b=74
xrhigh tap foot vss rhigh w=0.5u l=44u b=2

* bias: foot, opens the m2 branch
* m2 has 61 squares at vgs = 0 and leaked 2 pA at typical into r while off
xfoot_a foot enable vss vss sg13_hv_nmos w=1u l=1u
xfoot_b foot sample vss vss sg13_hv_nmos w=1u l=1u

* bias: start-up
* arm is cleared while off, so inject charges vbias until the mirror copy in release lifts arm
xarm arm off vss vss sg13_hv_nmos w=0.5u l=1u
xfeed feed off vdd_bias vdd_bias sg13_hv_pmos w=1u l=1u
* l = 10u limits the injected charge; at 2u each refresh cost 78 pC more, 0.37 nW
xinject vbias arm feed vdd_bias sg13_hv_pmos w=2u l=10u
xrelease arm pgate vdd_bias vdd_bias sg13_hv_pmos w=1u l=10u
* arm capacitor, 0.1 pF
* at power-up with enable already high, pgate lags vdd on the drain junction of m2 and the release
* copy conducts for microseconds; this keeps arm low through that lag
xcarm arm vss cap_cmim w=8u l=8u

* bias: vbias to vss while off
xclamp vbias off vss vss sg13_hv_nmos w=0.5u l=1u

* hold: switches
* 3.4 and 6.4 Mohm at ss, 0 C with the gate at 1.08 V and the source at 0.46 V, 98 us with the hold
* the outer one closes with enable, so mid has settled on vbias before the hold is connected
* the inner one is smaller because its hold-side junction and charge injection land on the hold
xouter mid enable vbias vss sg13_hv_nmos w=10u l=0.45u
xinner hold sample mid vss sg13_hv_nmos w=4u l=0.45u

* hold: capacitors, 1 pF and 10 pF
* the hold is two plates of 5 pF, because one mim may cover at most 5625 um2
* 1.5 fF/um2 x 57.68u x 57.68u + 0.04 fF/um x 4 x 57.68u = 5.000 pF each
xcmid mid vss cap_cmim w=25.8u l=25.8u
xchold_a hold vss cap_cmim w=57.68u l=57.68u
xchold_b hold vss cap_cmim w=57.68u l=57.68u

* hold: mid to vdd while enable and sample are low
* without it, vbias at 0 V lets the outer switch halve mid in 7 ms at ff, 70 C, and the inner
* switch then drains the hold by 7 pA
xpull_a pull enable vdd_hold vdd_hold sg13_hv_pmos w=0.5u l=1u
xpull_b mid sample pull vdd_hold sg13_hv_pmos w=0.5u l=1u

* hold: readout, one unit of the output diode, 0.31 nA at typical
* 200 um2 gives 0.5 mV against the diode, 1.4 % of the current
xread cascode hold vss vss sg13_hv_nmos w=8u l=25u
xcascode iring vdd_hold cascode vss sg13_hv_nmos w=1u l=2u
.ends tick_core
