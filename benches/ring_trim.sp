ring_trim: ring period against trim code at a fixed injected current

* supplies through 10 kohm
vring sring 0 {vdd}
rring sring vdd 10k
vlog slog 0 {vdd}
rlog slog vlogic 10k

* fixed ring current, a bench stimulus in place of the hold readout
iin iring 0 0.3n

* trim code, set bit by bit in the loop below
.param b0=0 b1=0 b2=0 b3=0 b4=0
vc0 a0 0 {b0*vdd}
vc1 a1 0 {b1*vdd}
vc2 a2 0 {b2*vdd}
vc3 a3 0 {b3*vdd}
vc4 a4 0 {b4*vdd}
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

.option method=gear reltol=1e-4
.save v(load0)

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  alterparam b4 = $&b4
  reset
  tran 20u 60m
  meas tran ta when v(load0)=0.3 rise=5
  meas tran tb when v(load0)=0.3 rise=13
  let pp = (tb-ta)/8
  set per$code = $&pp
  destroy
end
compose per values $per0 $per1 $per2 $per3 $per4 $per5 $per6 $per7 $per8 $per9 $per10 $per11 $per12 $per13 $per14 $per15 $per16 $per17 $per18 $per19 $per20 $per21 $per22 $per23 $per24 $per25 $per26 $per27 $per28 $per29 $per30 $per31
compose code start=0 stop=31 step=1
let step = per[1,31]/per[0,30] - 1
let period_c0_ms = per[0]*1e3
let period_c1_ms = per[1]*1e3
let period_c13_ms = per[13]*1e3
let period_c30_ms = per[30]*1e3
let period_c31_ms = per[31]*1e3
let range = per[31]/per[0]
let min_step_pct = vecmin(step)*100
let max_step_pct = vecmax(step)*100
let monotonic = min_step_pct gt 0
let slope = (mean(code*per) - mean(code)*mean(per))/(mean(code*code) - mean(code)^2)
let icpt = mean(per) - slope*mean(code)
let c0_over_cu = icpt/slope
let fit_error_pct = vecmax(abs(per/(icpt + slope*code) - 1))*100
echo "period_c0_ms = $&period_c0_ms"
echo "period_c1_ms = $&period_c1_ms"
echo "period_c13_ms = $&period_c13_ms"
echo "period_c30_ms = $&period_c30_ms"
echo "period_c31_ms = $&period_c31_ms"
echo "range = $&range"
echo "monotonic = $&monotonic"
echo "min_step_pct = $&min_step_pct"
echo "max_step_pct = $&max_step_pct"
echo "c0_over_cu = $&c0_over_cu"
echo "fit_error_pct = $&fit_error_pct"
.endc

.end
