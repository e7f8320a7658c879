* tick_restore: regenerative level restorer from the slow ring node to a full-swing clock
* clock is high while ring is above the threshold, which the irestore current sets against the
* input device, so it does not follow vdd. Junction areas are left at 0 so the kit subcircuits
* compute them.

.subckt tick_restore vdd vss ring irestore clock

* bias, irestore is sunk by tick_ring (0.1 nA)
* lv keeps the pin near vdd - 0.2 V, far above the 0.3 V the ring mirror needs
xdiode irestore irestore vdd vdd sg13_lv_pmos w=1u l=4u
xnmirror nbias irestore vdd vdd sg13_lv_pmos w=0.15u l=10u
xndiode nbias nbias vss vss sg13_hv_nmos w=0.3u l=4u

* input stage, 25 pA pull-up against the ring device
* input w/l of 4 puts the rising threshold near 0.38 V at slow and cold, below the ring's clamp
xsource sense irestore vdd vdd sg13_lv_pmos w=0.25u l=4u
xinput sense ring vss vss sg13_hv_nmos w=2u l=0.5u

* hysteresis, a second 25 pA while the latch is low
xhyst hyst irestore vdd vdd sg13_lv_pmos w=0.25u l=4u
xhystsw sense latch hyst vdd sg13_hv_pmos w=0.3u l=0.5u

* latch: hv switches on sense, 0.25 nA up and 0.1 nA down before the bypasses close
xlatchpsrc latch_p irestore vdd vdd sg13_lv_pmos w=2.5u l=4u
xlatchpbyp latch_p assist_p vdd vdd sg13_hv_pmos w=1u l=0.45u
xlatchpsw latch sense latch_p vdd sg13_hv_pmos w=0.5u l=0.5u
xlatchnsw latch sense latch_n vss sg13_hv_nmos w=0.3u l=1u
xlatchnbyp latch_n assist_n vss vss sg13_hv_nmos w=1u l=0.45u
xlatchnsrc latch_n nbias vss vss sg13_hv_nmos w=5u l=4u

* pull-up assist, falls early as the latch rises
xassistpsrc assist_p_src irestore vdd vdd sg13_lv_pmos w=2.5u l=4u
xassistpsw assist_p latch assist_p_src vdd sg13_hv_pmos w=0.3u l=0.45u
xassistpn assist_p latch vss vss sg13_hv_nmos w=0.5u l=0.45u

* pull-down assist, rises early as the latch falls
xassistnp assist_n latch vdd vdd sg13_hv_pmos w=1u l=0.45u
xassistnsw assist_n latch assist_n_src vss sg13_hv_nmos w=0.3u l=0.45u
xassistnsrc assist_n_src nbias vss vss sg13_hv_nmos w=5u l=4u

* output, hv so that the pre-regeneration drift of the latch draws no crowbar
xbufp drive latch vdd vdd sg13_hv_pmos w=1u l=0.45u
xbufn drive latch vss vss sg13_hv_nmos w=0.5u l=0.45u
xclock clock drive vdd vss sg13g2_inv_1

* decoupling against the 10 kohm supply, about 0.6 pF
xdecap vdd vss cap_cmim w=20u l=20u

* estimated wire loads, a few um of metal on each internal node
xwsense sense vss cparasitic c=0.5f
xwlatch latch vss cparasitic c=1f
xwlatchp latch_p vss cparasitic c=0.3f
xwlatchn latch_n vss cparasitic c=0.3f
xwassistp assist_p vss cparasitic c=0.5f
xwassistn assist_n vss cparasitic c=0.5f
xwdrive drive vss cparasitic c=0.5f
xwclock clock vss cparasitic c=1f

.ends tick_restore
