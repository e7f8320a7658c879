loop gain of the bias source at its operating point

* On the extracted core at slow, gmin and source stepping fail in the segmented resistor and the
* transient fallback stops part way up the start-up, so the operating point is reached by a start-up
* in time and the gain is taken from the settled answer to a small current step into vbias.
* gmin at its default shifts the operating point by about 1 %, so it is lowered. rshunt keeps the
* resistor segments defined while the foot is open.
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-16 rshunt=1e18

vsupply supply 0 {vdd}
rsupply supply vdd 10k
vm_bias vdd vdd_bias 0
xcore vdd_bias vdd 0 enable sample vbias iring tick_core

* the ring's input mirror, two diode-connected units as in tick_ring
xring_a iring iring vdd vdd sg13_hv_pmos w=10u l=20u
xring_b iring iring vdd vdd sg13_hv_pmos w=10u l=20u

* enable and sample rise together from the off state
venable enable_source 0 pulse(0 {vdd} 100u 1n 1n 1 2)
renable enable_source enable_in 1k
vsample sample_source 0 pulse(0 {vdd} 100u 1n 1n 1 2)
rsample sample_source sample_in 1k
xbuf_enable enable enable_in vdd 0 sg13g2_buf_1
xbuf_sample sample sample_in vdd 0 sg13g2_buf_1

* a current i into vbias flows through the diode as i/(1-t) and comes back through each mirror
* branch as t*i/(1-t), so the supply pin carries r = 2t/(1-t) times i and t = r/(2+r)
* 0.1 nA is 1 % of the diode current; +0.1 nA from 20 ms, -0.1 nA from 40 ms, 1 us edges
iprobe 0 vbias pwl(0 0 20m 0 20.001m 0.1n 40m 0.1n 40.001m -0.1n)
.ic v(xcore.hold)=0

.control
set num_threads=1
save i(vm_bias) v(vbias)
tran 1u 60m 0 10u

meas tran base avg i(vm_bias) from=18m to=20m
meas tran up avg i(vm_bias) from=38m to=40m
meas tran up_early avg i(vm_bias) from=36m to=38m
meas tran down avg i(vm_bias) from=58m to=60m
meas tran down_early avg i(vm_bias) from=56m to=58m
meas tran vbias_settled avg v(vbias) from=18m to=20m

let ratio = (up - down)/0.2n
let gain = ratio/(2 + ratio)
let gain_db = db(gain)
let hand_db = db(1/(1 + ln(6)))
let bias_na = 0.5e9*base
let vbias_v = vbias_settled
let unsettled_pct = 100*(abs(up - up_early) + abs(down - down_early))/abs(up - down)
echo "bias_na = $&bias_na"
echo "vbias_v = $&vbias_v"
echo "ratio = $&ratio"
echo "gain_db = $&gain_db"
echo "hand_db = $&hand_db"
echo "unsettled_pct = $&unsettled_pct"
.endc
.end
