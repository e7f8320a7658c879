ring_start: ring period settling from power-up of the analog chain

* supply ramp through 10 kohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10k

* bias and hold tracking from power-up, as while rst_n is low
vtrack track_source 0 pwl(0 0 10u {vdd})
rtrack track_source track 10k
xbuf_enable enable track vdd 0 sg13g2_buf_1
xbuf_sample sample track vdd 0 sg13g2_buf_1
xcore vdd vdd 0 enable sample vbias iring tick_core

* ring at trim code 13 (trim0, trim2, trim3 high)
xring vdd 0 iring ring load0 load1 load2 irestore tick_ring
xtrim0 load0 0 vdd 0 vdd vdd 0 tick_trim
xtrim1 load1 0 vdd 0 vdd vdd 0 tick_trim
xtrim2 load2 0 vdd 0 vdd vdd 0 tick_trim

* restorer stand-in: its input and its bias diode
* The restorer itself stops ngspice (timestep too small) in this run, so it is left out.
xcin ring 0 cap_cmim w=1.8u l=1.8u
xdres irestore irestore vdd vdd sg13_hv_pmos w=1u l=10u

* A uic start leaves the three ring nodes equal and the ring at its balance point, and an
* .ic on a ring node is lost while the bias is still down. 20 fC on one node after 0.5 ms
* starts the ring in the same way from uic and from an operating point.
inudge 0 load1 pulse(0 1n 0.5m 1u 1u 20u 1)

.options method=gear reltol=1e-4 gmin=1e-16 maxord=2 chgtol=1e-16
.save v(load0) v(iring) v(vdd)

.control
set num_threads=1
tran 10u 60m uic

* rising crossings of load0 at 0.3 V, and the input current arrival, taken when the iring
* pin first comes within 50 mV of its final level
let tt = time
let vv = v(load0)
let drop = v(vdd) - v(iring)
let nt = length(tt)
let level = drop[nt-1] - 0.05
let current = 0
let tc = vector(100)
let nc = 0
let i = 1
while i lt nt
  if current eq 0
    if tt[i] gt 10u
      if drop[i] ge level
        let current = tt[i]
      end
    end
  end
  if vv[i-1] lt 0.3
    if vv[i] ge 0.3
      if nc lt 100
        let tc[nc] = tt[i-1] + (0.3 - vv[i-1])*(tt[i] - tt[i-1])/(vv[i] - vv[i-1])
        let nc = nc + 1
      end
    end
  end
  let i = i + 1
end

* last period off its final value by more than 0.1 %
let final = tc[nc-1] - tc[nc-2]
let start = tc[0]
let k = 1
while k lt nc
  if abs((tc[k] - tc[k-1])/final - 1) gt 1e-3
    let start = tc[k]
  end
  let k = k + 1
end
let start_ms = start*1e3
let current_ms = current*1e3
let after_current_ms = (start - current)*1e3
let period_ms = final*1e3
let settled_periods = (tc[nc-1] - start)/final
echo "start_ms = $&start_ms"
echo "current_ms = $&current_ms"
echo "after_current_ms = $&after_current_ms"
echo "period_ms = $&period_ms"
echo "settled_periods = $&settled_periods"
.endc

.end
