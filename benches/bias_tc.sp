bias current against temperature, 0 to 70 C

* On the extracted core at slow, gmin and source stepping fail in the segmented resistor, so each
* temperature's operating point is reached by a start-up in time. rshunt keeps the resistor segments
* defined while the foot is open. gmin at its default shifts the operating point by about 1 %, so it
* is lowered.
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-16 rshunt=1e18

vsupply supply 0 {vdd}
rsupply supply vdd 10k
vm_bias vdd vdd_bias 0
xcore vdd_bias vdd 0 enable sample vbias iring tick_core

* the ring's input mirror, two diode-connected units as in tick_ring, on its own meter
vm_ring vdd vdd_ring 0
xring_a iring iring vdd_ring vdd_ring sg13_hv_pmos w=10u l=20u
xring_b iring iring vdd_ring vdd_ring sg13_hv_pmos w=10u l=20u

* enable and sample rise together from the off state
venable enable_source 0 pulse(0 {vdd} 100u 1n 1n 1 2)
renable enable_source enable_in 1k
vsample sample_source 0 pulse(0 {vdd} 100u 1n 1n 1 2)
rsample sample_source sample_in 1k
xbuf_enable enable enable_in vdd 0 sg13g2_buf_1
xbuf_sample sample sample_in vdd 0 sg13g2_buf_1
.ic v(xcore.hold)=0

.control
set num_threads=1
save i(vm_bias) i(vm_ring)

* one start-up a temperature, the settled currents kept in shell variables across plots
foreach t 0 27 70
  option temp=$t
  tran 1u 12m 0 10u
  meas tran bias avg i(vm_bias) from=10m to=12m
  meas tran bias_early avg i(vm_bias) from=8m to=10m
  meas tran readout avg i(vm_ring) from=10m to=12m
  let bias_scaled = 0.5e9*bias
  let readout_scaled = 1e9*readout
  let unsettled = 100*abs(bias/bias_early - 1)
  set bias_$t = $&bias_scaled
  set readout_$t = $&readout_scaled
  set unsettled_$t = $&unsettled
end

let i_0c_na = $bias_0
let i_27c_na = $bias_27
let i_70c_na = $bias_70
let tc_ppm = 1e6*(i_70c_na - i_0c_na)/(70*i_27c_na)
let curvature_pct = 100*(i_27c_na/(i_0c_na + (i_70c_na - i_0c_na)*27/70) - 1)
let readout_27c_na = $readout_27
let readout_tc_ppm = 1e6*($readout_70 - $readout_0)/(70*$readout_27)
let unsettled_pct = $unsettled_0 + $unsettled_27 + $unsettled_70
echo "i_0c_na = $&i_0c_na"
echo "i_27c_na = $&i_27c_na"
echo "i_70c_na = $&i_70c_na"
echo "tc_ppm = $&tc_ppm"
echo "curvature_pct = $&curvature_pct"
echo "readout_27c_na = $&readout_27c_na"
echo "readout_tc_ppm = $&readout_tc_ppm"
echo "unsettled_pct = $&unsettled_pct"
.endc
.end
