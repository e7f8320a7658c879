* tick_bias: weak-inversion beta multiplier, on while enable or sample is high
* junction areas are left at 0, so the kit subckt computes them from w and ng
.subckt tick_bias vdd vss enable sample vbias

* off = nor(enable, sample)
xnor_pa nor_mid enable vdd vdd sg13_hv_pmos w=0.5u l=1u
xnor_pb off sample nor_mid vdd sg13_hv_pmos w=0.5u l=1u
xnor_na off enable vss vss sg13_hv_nmos w=0.5u l=1u
xnor_nb off sample vss vss sg13_hv_nmos w=0.5u l=1u

* pmos mirror, 400 um2 each for 0.23 mV, 0.9 % of the readout current each
xp1 vbias pgate vdd vdd sg13_hv_pmos w=20u l=20u
xp2 pgate pgate vdd vdd sg13_hv_pmos w=20u l=20u

* pgate at vdd while off
* the mirror then starts from zero current, so release cannot lift arm before inject has run
xhigh_a high_mid enable vdd vdd sg13_hv_pmos w=0.5u l=1u
xhigh_b pgate sample high_mid vdd sg13_hv_pmos w=0.5u l=1u

* output diode, 32 units of 8u x 25u, 6400 um2
* one unit is the readout in tick_hold; common centroid with it, readout unit in the middle
xm1 vbias vbias vss vss sg13_hv_nmos w=256u l=25u ng=32
* k = 6 at l = 8u, a third of the diode length, which saves about 34000 um2
* tc(i) rises with the diode length (3364 ppm/K at 12.5u, 3587 at 25u, typical), and the ring's
* sink ratio is set to match it
xm2 pgate vbias source vss sg13_hv_nmos w=491.52u l=8u ng=48

* 4.3 Mohm, rhigh 0.39 Mohm of it (9 %)
xrppd source tap vss rppd w=0.5u l=100u b=74
xrhigh tap foot vss rhigh w=0.5u l=44u b=2

* foot, opens the m2 branch
* m2 has 61 squares at vgs = 0 and leaked 2 pA at typical into r while off
xfoot_a foot enable vss vss sg13_hv_nmos w=1u l=1u
xfoot_b foot sample vss vss sg13_hv_nmos w=1u l=1u

* start-up
* arm is cleared while off, so inject charges vbias until the mirror copy in release lifts arm
xarm arm off vss vss sg13_hv_nmos w=0.5u l=1u
xfeed feed off vdd vdd sg13_hv_pmos w=1u l=1u
* l = 10u limits the injected charge; at 2u each refresh cost 78 pC more, 0.37 nW
xinject vbias arm feed vdd sg13_hv_pmos w=2u l=10u
xrelease arm pgate vdd vdd sg13_hv_pmos w=1u l=10u
* arm capacitor, 0.1 pF
* at power-up with enable already high, pgate lags vdd on the drain junction of m2 and the release
* copy conducts for microseconds; this keeps arm low through that lag
xcarm arm vss cap_cmim w=8u l=8u

* vbias to vss while off
xclamp vbias off vss vss sg13_hv_nmos w=0.5u l=1u
.ends tick_bias
