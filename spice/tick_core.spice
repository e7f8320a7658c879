* tick_core: tick_bias and tick_hold as drawn in one layout, with the devices of both repeated
* the devices are repeated rather than instantiated, so inner nets such as hold keep one name in
* the schematic and in the extraction; sizes must be kept equal to tick_bias and tick_hold
* junction areas are left at 0, so the kit subckt computes them from w and ng
.subckt tick_core vdd_bias vdd_hold vss enable sample vbias iring

* bias: off = nor(enable, sample)
xnor_pa nor_mid enable vdd_bias vdd_bias sg13_hv_pmos w=0.5u l=1u
xnor_pb off sample nor_mid vdd_bias sg13_hv_pmos w=0.5u l=1u
xnor_na off enable vss vss sg13_hv_nmos w=0.5u l=1u
xnor_nb off sample vss vss sg13_hv_nmos w=0.5u l=1u

* bias: pmos mirror
xp1 vbias pgate vdd_bias vdd_bias sg13_hv_pmos w=20u l=20u
xp2 pgate pgate vdd_bias vdd_bias sg13_hv_pmos w=20u l=20u

* bias: pgate at vdd while off
xhigh_a high_mid enable vdd_bias vdd_bias sg13_hv_pmos w=0.5u l=1u
xhigh_b pgate sample high_mid vdd_bias sg13_hv_pmos w=0.5u l=1u

* bias: output diode of 32 units and the second device, k = 6
xm1 vbias vbias vss vss sg13_hv_nmos w=256u l=25u ng=32
xm2 pgate vbias source vss sg13_hv_nmos w=491.52u l=8u ng=48

* bias: 4.3 Mohm, drawn as 75 rppd and 3 rhigh segments in series
xrppd source tap vss rppd w=0.5u l=100u b=74
xrhigh tap foot vss rhigh w=0.5u l=44u b=2

* bias: foot
xfoot_a foot enable vss vss sg13_hv_nmos w=1u l=1u
xfoot_b foot sample vss vss sg13_hv_nmos w=1u l=1u

* bias: start-up
xarm arm off vss vss sg13_hv_nmos w=0.5u l=1u
xfeed feed off vdd_bias vdd_bias sg13_hv_pmos w=1u l=1u
xinject vbias arm feed vdd_bias sg13_hv_pmos w=2u l=10u
xrelease arm pgate vdd_bias vdd_bias sg13_hv_pmos w=1u l=10u
xcarm arm vss cap_cmim w=8u l=8u

* bias: vbias to vss while off
xclamp vbias off vss vss sg13_hv_nmos w=0.5u l=1u

* hold: switches
xouter mid enable vbias vss sg13_hv_nmos w=10u l=0.45u
xinner hold sample mid vss sg13_hv_nmos w=4u l=0.45u

* hold: capacitors, 1 pF and two plates of 5 pF
xcmid mid vss cap_cmim w=25.8u l=25.8u
xchold_a hold vss cap_cmim w=57.68u l=57.68u
xchold_b hold vss cap_cmim w=57.68u l=57.68u

* hold: mid to vdd while enable and sample are low
xpull_a pull enable vdd_hold vdd_hold sg13_hv_pmos w=0.5u l=1u
xpull_b mid sample pull vdd_hold sg13_hv_pmos w=0.5u l=1u

* hold: readout, one unit of the output diode, and its cascode
xread cascode hold vss vss sg13_hv_nmos w=8u l=25u
xcascode iring vdd_hold cascode vss sg13_hv_nmos w=1u l=2u
.ends tick_core
