drawn core start-up from the off state into the ring's input, hold tracking from 0 V

* gmin at its default adds tens of picoamps to nodes that carry femtoamps, so it is lowered
* While the foot is open, the drawn resistor (78 segments in series) floats, and at the turn-on
* ngspice stopped with a time step too small inside one segment. rshunt gives every node 1e18 ohm
* to ground, under 1 fA in all.
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-16 rshunt=1e18

* supply through 10 kohm, with a meter on the bias block
vsupply supply 0 {vdd}
rsupply supply vdd 10k
vm_bias vdd vdd_bias 0

xcore vdd_bias vdd 0 enable sample vbias iring tick_core

* the ring's input mirror, two diode-connected units as in tick_ring, on its own meter
vm_ring vdd vdd_ring 0
xring_a iring iring vdd_ring vdd_ring sg13_hv_pmos w=10u l=20u
xring_b iring iring vdd_ring vdd_ring sg13_hv_pmos w=10u l=20u

* enable and sample rise together, the reset-tracking case
venable enable_source 0 pulse(0 {vdd} 100u 1n 1n 20m 40m)
renable enable_source enable_in 1k
vsample sample_source 0 pulse(0 {vdd} 100u 1n 1n 20m 40m)
rsample sample_source sample_in 1k
xbuf_enable enable enable_in vdd 0 sg13g2_buf_1
xbuf_sample sample sample_in vdd 0 sg13g2_buf_1

.ic v(xcore.hold)=0

.control
set num_threads=1
save i(vm_ring) i(vm_bias)
tran 1u 8.1m 0 10u

meas tran off_current find i(vm_bias) at=90u
meas tran i_start find i(vm_ring) at=2.1m
meas tran i_settled avg i(vm_ring) from=7.6m to=8.1m

let error_pct = 100*abs(i_start/i_settled - 1)
let readout_na = 1e9*i_settled
let off_pa = 1e12*off_current
echo "error_pct = $&error_pct"
echo "readout_na = $&readout_na"
echo "off_pa = $&off_pa"
.endc
.end
