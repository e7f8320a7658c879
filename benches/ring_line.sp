ring_line: ring period at 1.08 and 1.32 V supply, fixed injected current

* supplies through 10 kohm, ramped from zero in 10 us, at the level set by the loop below
.param supply=1.08
vring sring 0 pwl(0 0 10u {supply})
rring sring vdd 10k
vlog slog 0 pwl(0 0 10u {supply})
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
vres sres 0 pwl(0 0 10u {supply})
xdres irestore irestore sres sres sg13_hv_pmos w=1u l=10u

* The operating point fails at some temperatures of some mismatch draws, and from the transient
* operating point that ngspice falls back on, the clamp chain relaxes for over 100 ms. Each run
* therefore starts from zero, as at power-up, and is measured after about 30 ms. The pulse
* breaks the symmetry of the three nodes.
inudge 0 load1 pulse(0 1n 0.5m 1u 1u 20u 1)

.option method=gear reltol=1e-4
.save v(load0)

.control
set num_threads=1
tran 20u 100m uic
meas tran ta when v(load0)=0.3 rise=14
meas tran tb when v(load0)=0.3 rise=22
alterparam supply=1.32
reset
tran 20u 100m uic
meas tran ta when v(load0)=0.3 rise=14
meas tran tb when v(load0)=0.3 rise=22
let p108 = (tran1.tb-tran1.ta)/8
let p132 = (tran2.tb-tran2.ta)/8
let period_108_ms = p108*1e3
let period_132_ms = p132*1e3
let change_pct = (p132-p108)/p108*100
echo "period_108_ms = $&period_108_ms"
echo "period_132_ms = $&period_132_ms"
echo "change_pct = $&change_pct"
.endc

.end
