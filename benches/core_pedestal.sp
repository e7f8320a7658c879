drawn core: step of the held voltage when the bias turns off after the hold has opened

* the hold is opened by sample, and 0.5 ms later enable falls: mid is pulled to vdd and vbias is
* clamped to vss, and any coupling of those nets into the hold shows as a step
.options method=gear reltol=1e-4 abstol=1e-16 gmin=1e-16 rshunt=1e18

vsupply vdd 0 {vdd}
xcore vdd vdd 0 enable sample vbias iring tick_core

* the ring's input mirror, two diode-connected units as in tick_ring
xring_a iring iring vdd vdd sg13_hv_pmos w=10u l=20u
xring_b iring iring vdd vdd sg13_hv_pmos w=10u l=20u

venable enable_source 0 pwl(0 0 100u 0 100.001u {vdd} 3m {vdd} 3.000001m 0)
renable enable_source enable_in 1k
vsample sample_source 0 pwl(0 0 100u 0 100.001u {vdd} 2.5m {vdd} 2.500001m 0)
rsample sample_source sample_in 1k
xbuf_enable enable enable_in vdd 0 sg13g2_buf_1
xbuf_sample sample sample_in vdd 0 sg13g2_buf_1

.ic v(xcore.hold)=0

.control
set num_threads=1
save v(xcore.hold)
tran 1u 3.5m 0 5u
meas tran before find v(xcore.hold) at=2.9m
meas tran after find v(xcore.hold) at=3.4m
let step_uv = 1e6*(after - before)
echo "step_uv = $&step_uv"
.endc
.end
