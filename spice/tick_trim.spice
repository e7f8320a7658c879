* tick_trim
* junction areas are left at 0, so the kit subcircuits compute them

.subckt tick_trim load vss trim0 trim1 trim2 trim3 trim4

* Capacitor lengths are solved from the cap_cmim model (area and fringe terms), so
* the bits are binary to 0.05 %. The switch width follows the bit, so the residue
* through an open switch keeps the same ratio and the period stays linear in the code.
* Each switch is off to 0.7 % of its bit current at ff and 70 C.

* bit 0, 4.30 fF
xc0 load b0 cap_cmim w=1.7u l=1.585u
xs0 b0 trim0 vss vss sg13_hv_nmos w=0.3u l=10u
xp0 b0 vss cparasitic c=0.1f

* bit 1, 8.60 fF
xc1 load b1 cap_cmim w=1.7u l=3.22u
xs1 b1 trim1 vss vss sg13_hv_nmos w=0.6u l=10u
xp1 b1 vss cparasitic c=0.2f

* bit 2, 17.2 fF
xc2 load b2 cap_cmim w=1.7u l=6.495u
xs2 b2 trim2 vss vss sg13_hv_nmos w=1.2u l=10u
xp2 b2 vss cparasitic c=0.4f

* bit 3, 34.4 fF
xc3 load b3 cap_cmim w=4u l=5.61u
xs3 b3 trim3 vss vss sg13_hv_nmos w=2.4u l=10u
xp3 b3 vss cparasitic c=0.8f

* bit 4, 68.9 fF
xc4 load b4 cap_cmim w=4u l=11.275u
xs4 b4 trim4 vss vss sg13_hv_nmos w=4.8u l=10u
xp4 b4 vss cparasitic c=1.6f

* route to the ring node
xpl load vss cparasitic c=2f

.ends tick_trim
