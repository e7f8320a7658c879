loop gain of the bias source at its operating point

* gmin at its default shifts the operating point by about 1 %, so it is lowered
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-16

vsupply supply 0 {vdd}
rsupply supply vdd 10k
vm_bias vdd vdd_bias 0
xcore vdd_bias vdd 0 enable sample vbias iring tick_core
* the ring's input mirror, two diode-connected units as in tick_ring
xring_a iring iring vdd vdd sg13_hv_pmos w=10u l=20u
xring_b iring iring vdd vdd sg13_hv_pmos w=10u l=20u

venable enable_source 0 {vdd}
renable enable_source enable_in 1k
vsample sample_source 0 {vdd}
rsample sample_source sample_in 1k
xbuf_enable enable enable_in vdd 0 sg13g2_buf_1
xbuf_sample sample sample_in vdd 0 sg13g2_buf_1

* a current i into vbias flows through the diode as i/(1-t) and comes back through each mirror
* branch as t*i/(1-t), so the supply pin carries r = 2t/(1-t) times i and t = r/(2+r)
iprobe 0 vbias dc 0 ac 1
.nodeset v(vbias)=0.35 v(xcore.pgate)={vdd-0.6} v(xcore.arm)={vdd}

.control
set num_threads=1
op

let bias_na = 0.5e9*i(vm_bias)
let vbias_v = v(vbias)
echo "bias_na = $&bias_na"
echo "vbias_v = $&vbias_v"

ac lin 1 1 1
let ratio = mag(i(vm_bias))
let gain = ratio/(2+ratio)
let gain_db = db(gain)
let hand_db = db(1/(1+ln(6)))
echo "gain_db = $&gain_db"
echo "hand_db = $&hand_db"
.endc
.end
