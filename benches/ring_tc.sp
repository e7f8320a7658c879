ring_tc: ring period and TC of Q = I*T at a fixed injected current, 0 to 70 C

* supplies through 10 kohm
vring sring 0 {vdd}
rring sring vdd 10k
vlog slog 0 {vdd}
rlog slog vlogic 10k

* fixed ring current, a bench stimulus in place of the hold readout
iin iring 0 0.3n

* trim at the centre code 13 (trim0, trim2, trim3 high)
vc0 a0 vlogic 0
vc1 a1 0 0
vc2 a2 vlogic 0
vc3 a3 vlogic 0
vc4 a4 0 0
xb0 t0 a0 vlogic 0 sg13g2_buf_1
xb1 t1 a1 vlogic 0 sg13g2_buf_1
xb2 t2 a2 vlogic 0 sg13g2_buf_1
xb3 t3 a3 vlogic 0 sg13g2_buf_1
xb4 t4 a4 vlogic 0 sg13g2_buf_1

xring vdd 0 iring ring load0 load1 load2 irestore tick_ring
xtrim0 load0 0 t0 t1 t2 t3 t4 tick_trim
xtrim1 load1 0 t0 t1 t2 t3 t4 tick_trim
xtrim2 load2 0 t0 t1 t2 t3 t4 tick_trim

* restorer stand-in: its input and its bias diode
xcin ring 0 cap_cmim w=1.8u l=1.8u
vres sres 0 {vdd}
xdres irestore irestore sres sres sg13_hv_pmos w=1u l=10u

* The operating point fails at some temperatures of some mismatch draws, and from the transient
* operating point that ngspice falls back on, the clamp chain relaxes for over 100 ms. Each run
* therefore starts from zero, as at power-up, and is measured after about 30 ms. The pulse
* breaks the symmetry of the three nodes.
inudge 0 load1 pulse(0 1n 0.5m 1u 1u 20u 1)
* supply nodes start at their level, because a step through 10 kohm failed the first time point
.ic v(vdd)={vdd} v(vlogic)={vdd}

.option method=gear reltol=1e-4
.save v(load0) i(vring) v(sring) i(vres)

.control
set num_threads=1
option temp=0
tran 20u 100m uic
meas tran ta when v(load0)=0.3 rise=14
meas tran tb when v(load0)=0.3 rise=22
option temp=27
tran 20u 100m uic
meas tran ta when v(load0)=0.3 rise=14
meas tran tb when v(load0)=0.3 rise=22
meas tran iring_avg avg i(vring) from=ta to=tb
meas tran ires_avg avg i(vres) from=ta to=tb
option temp=70
tran 20u 100m uic
meas tran ta when v(load0)=0.3 rise=14
meas tran tb when v(load0)=0.3 rise=22
let p0 = (tran1.tb-tran1.ta)/8
let p27 = (tran2.tb-tran2.ta)/8
let p70 = (tran3.tb-tran3.ta)/8
let period_0c_ms = p0*1e3
let period_27c_ms = p27*1e3
let period_70c_ms = p70*1e3
let tc_q_ppm = (p70-p0)/(70*p27)*1e6
let power_nw = -tran2.iring_avg*tran2.v(sring)[0]*1e9
let irestore_na = -tran2.ires_avg*1e9
echo "period_0c_ms = $&period_0c_ms"
echo "period_27c_ms = $&period_27c_ms"
echo "period_70c_ms = $&period_70c_ms"
echo "tc_q_ppm = $&tc_q_ppm"
echo "power_nw = $&power_nw"
echo "irestore_na = $&irestore_na"
.endc

.end
