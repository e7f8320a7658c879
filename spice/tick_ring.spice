* tick_ring
* junction areas are left at 0, so the kit subcircuits compute them

.subckt tick_ring vdd vss iring ring load0 load1 load2 irestore

* input mirror
xmp0a iring iring vdd vdd sg13_hv_pmos w=10u l=20u $ two units of 0.15 nA, iring at vdd - 0.55 V worst
xmp0b iring iring vdd vdd sg13_hv_pmos w=10u l=20u

* nmos bias
* The copy and the diode are four units each, two in series twice over, so that every device
* keeps the length of the mirror it matches. Single devices 28 um long moved the period by 4 %.
xmpx_a bn_copy iring vdd vdd sg13_hv_pmos w=10u l=20u $ one unit in all, so in tracks ip
xmpx_b bn_copy iring vdd vdd sg13_hv_pmos w=10u l=20u
xmpx_c bn iring bn_copy vdd sg13_hv_pmos w=10u l=20u
xmpx_d bn iring bn_copy vdd sg13_hv_pmos w=10u l=20u
xmn0_a bn bn bn_diode vss sg13_hv_nmos w=20u l=20u $ 1600 um2 for 0.18 mV
xmn0_b bn bn bn_diode vss sg13_hv_nmos w=20u l=20u
xmn0_c bn_diode bn vss vss sg13_hv_nmos w=20u l=20u
xmn0_d bn_diode bn vss vss sg13_hv_nmos w=20u l=20u
xmnr irestore bn vss vss sg13_hv_nmos w=13.3u l=20u $ 0.1 nA sink, flat from 0.3 V to vdd

* ring stages
* Each node is charged by a steady ip and discharged by a switched in close to 2*ip,
* so both edges run at about ip and one trip point serves both. The charge per period
* is 3*c*vhi and the trip voltage drops out. in is set 2.5 % under 2*ip, which lifts
* TC(Q) by about 250 ppm/K.
xmpu0 load0 iring vdd vdd sg13_hv_pmos w=10u l=20u $ ip, one unit
xmpc0 vss vref load0 vhi sg13_lv_pmos w=3u l=30u $ clamp, replica density at ip
xmns0a load0 bn n0 vss sg13_hv_nmos w=19.5u l=20u $ in, two units
xmns0b load0 bn n0 vss sg13_hv_nmos w=19.5u l=20u
xmnw0 n0 load2 vss vss sg13_hv_nmos w=5u l=1u $ sense, 2.3 pA off at ff 70 C
xc0 load0 vss cap_cmim w=7.46u l=7.46u $ period 2.5 ms at code 13
xw0 load0 vss cparasitic c=3f

xmpu1 load1 iring vdd vdd sg13_hv_pmos w=10u l=20u
xmpc1 vss vref load1 vhi sg13_lv_pmos w=3u l=30u
xmns1a load1 bn n1 vss sg13_hv_nmos w=19.5u l=20u
xmns1b load1 bn n1 vss sg13_hv_nmos w=19.5u l=20u
xmnw1 n1 load0 vss vss sg13_hv_nmos w=5u l=1u
xc1 load1 vss cap_cmim w=7.46u l=7.46u
xw1 load1 vss cparasitic c=3f

xmpu2 load2 iring vdd vdd sg13_hv_pmos w=10u l=20u
xmpc2 vss vref load2 vhi sg13_lv_pmos w=3u l=30u
xmns2a load2 bn n2 vss sg13_hv_nmos w=19.5u l=20u
xmns2b load2 bn n2 vss sg13_hv_nmos w=19.5u l=20u
xmnw2 n2 load1 vss vss sg13_hv_nmos w=5u l=1u
xc2 load2 vss cap_cmim w=7.46u l=7.46u
xw2 load2 vss cparasitic c=3f

* output to the restorer
* ring swings from about 20 mV to vhi, which is 0.53 V at 0 C, 0.59 V at 27 C and
* 0.67 V at 70 C, with edges of about 0.15 ms into a 5 fF input.
xmpur ring iring vdd vdd sg13_hv_pmos w=5u l=20u $ half of ip
xmpcr vss vref ring vhi sg13_lv_pmos w=1.5u l=30u
xmnsr ring bn nr vss sg13_hv_nmos w=10u l=10u
xmnwr nr load2 vss vss sg13_hv_nmos w=2u l=1u $ small, keeps load2 close to load0 and load1
xwr ring vss cparasitic c=1f

* ptat clamp
* Bodies stay on vss, so each cell gives vt*ln(k) with k the density ratio of its pair,
* free of n and of the threshold. The chain tops out near 0.99 V at ss, 70 C and 1.08 V.
* feed master, 20 pA, and its sink are four units each, as the bias copy
* 3u x 30u on the master and every feed slowed the start by 7 ms, and with them a sink 40 um long moved
* the period by 6 %
xmpm_a pm_mid pm vdd vdd sg13_hv_pmos w=1u l=10u
xmpm_b pm_mid pm vdd vdd sg13_hv_pmos w=1u l=10u
xmpm_c pm pm pm_mid vdd sg13_hv_pmos w=1u l=10u
xmpm_d pm pm pm_mid vdd sg13_hv_pmos w=1u l=10u
xmkm_a pm bn feed_mid vss sg13_hv_nmos w=2.67u l=20u
xmkm_b pm bn feed_mid vss sg13_hv_nmos w=2.67u l=20u
xmkm_c feed_mid bn vss vss sg13_hv_nmos w=2.67u l=20u
xmkm_d feed_mid bn vss vss sg13_hv_nmos w=2.67u l=20u

xmpf1 g1 pm vdd vdd sg13_hv_pmos w=1u l=10u
xma1 g1 g1 vss vss sg13_hv_nmos w=3u l=30u $ 3 um wide, narrower cells fall below ptat
xmb1 vdd g1 u1 vss sg13_hv_nmos w=80u l=2u
xmk1 u1 bn vss vss sg13_hv_nmos w=4u l=20u $ 30 pA, 10 pA left for xmb1

xmpf2 g2 pm vdd vdd sg13_hv_pmos w=1u l=10u
xma2 g2 g2 u1 vss sg13_hv_nmos w=3u l=30u
xmb2 vdd g2 u2 vss sg13_hv_nmos w=80u l=2u
xmk2 u2 bn vss vss sg13_hv_nmos w=4u l=20u

xmpf3 g3 pm vdd vdd sg13_hv_pmos w=1u l=10u
xma3 g3 g3 u2 vss sg13_hv_nmos w=3u l=30u
xmb3 vdd g3 u3 vss sg13_hv_nmos w=80u l=2u
xmk3 u3 bn vss vss sg13_hv_nmos w=4u l=20u

xmpf4 g4 pm vdd vdd sg13_hv_pmos w=1u l=10u
xma4 g4 g4 u3 vss sg13_hv_nmos w=1u l=30u
xmb4 vdd g4 vhi vss sg13_hv_nmos w=160u l=2u $ low density for headroom
xmk4 vhi bn vss vss sg13_hv_nmos w=1.33u l=20u

* clamp reference, a third of the stage clamp at a third of ip
xmpr vref vref vhi vhi sg13_lv_pmos w=1u l=30u
xmkr vref bn vss vss sg13_hv_nmos w=6.67u l=20u

* start-up
* After power-up the chain and bn settle from their 20 pA and 0.15 nA copies, which takes
* tens of milliseconds. Until delay has charged, a 32-unit copy of the input current is added
* to bn, so bn and every current on it run about 30 times higher for the first millisecond.
* delay then sits at vdd and the switch is off with zero gate-source voltage.
xstart_charge delay iring vdd vdd sg13_hv_pmos w=2.5u l=20u $ quarter unit
xstart_cap delay vss cap_cmim w=10u l=10u $ delay at vdd 2 ms after power-up at typical
xstart_boost boost iring vdd vdd sg13_hv_pmos w=32u l=2u $ 32 units
xstart_switch bn delay boost vdd sg13_hv_pmos w=0.3u l=10u $ 44 fA off at ff 70 C

.ends tick_ring
