channel pulse response

* VICTIM PULSE
vpulse vsrc 0 pulse(0 1 100p 25p 25p 475p 100n)
rsource vsrc d_in 50
xchannel a_in d_in b_in cp_in cn_in a_out d_out b_out cp_out cn_out 0 channel
rload d_out 0 50

* QUIET LINES
ra_in a_in 0 50
ra_out a_out 0 50
rb_in b_in 0 50
rb_out b_out 0 50
rcp_in cp_in 0 50
rcp_out cp_out 0 50
rcn_in cn_in 0 50
rcn_out cn_out 0 50

.tran 1p 4n 0 1p

.control
set wr_singlescale
set wr_vecnames
run
write nodes.raw

* The peak time is taken as the mean time of the samples at the maximum.
let vout = v(d_out)
let peak = vecmax(vout)
let at_peak = vout ge peak
let t_peak = mean(time*at_peak)/mean(at_peak)
let t_minus1 = t_peak - 500p
let t_plus1 = t_peak + 500p
let t_plus2 = t_peak + 1000p
let half = peak/2
meas tran cursor_minus1_v find vout at=$&t_minus1
meas tran cursor_plus1_v find vout at=$&t_plus1
meas tran cursor_plus2_v find vout at=$&t_plus2
meas tran edge_in_s when v(vsrc)=0.5 rise=1
meas tran edge_out_s when vout=$&half rise=1

let peak_v = peak
let peak_time_ps = 1e12*t_peak
let delay_ps = 1e12*(edge_out_s - edge_in_s)
print peak_v peak_time_ps delay_ps
wrdata channel_pulse.txt v(vsrc) v(d_out)
.endc

.end
