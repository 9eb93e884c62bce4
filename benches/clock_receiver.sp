clock receiver bench
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vddrx vddrx 0 {vdd}
.csparam supply = {vdd}
.csparam swing = {vddq}

* CLOCK PADS
Vp srcp 0 pulse(0 {vddq} 0.1n 80p 80p 420p 1n)
Vn srcn 0 pulse({vddq} 0 0.1n 80p 80p 420p 1n)
Rp srcp inp 50
Rn srcn inn 50

XDUT inp inn out vddrx 0 clock_receiver

* LOAD
Xdl out 0 0 0 0 0 0 0 dlout vdd 0 delay_line
Cdl dlout 0 10f

* INPUT CAPACITANCE
* A second copy sits at the balance point, where the gain and the Miller effect are largest.
Vcm cm 0 {vddq/2}
Vcp capp cm dc 0 ac 1
Vcn capn cm dc 0 ac 1
XCAP capp cm capo1 vdd 0 clock_receiver
XCAN cm capn capo2 vdd 0 clock_receiver
Ccap1 capo1 0 5f
Ccap2 capo2 0 5f

.tran 2p 12n

.control
set nomoremode
run
write nodes.raw
let half = 0.5*supply
let lo = 0.2*supply
let hi = 0.8*supply
let vdiff = v(inp) - v(inn)
meas tran tr trig vdiff val=0 rise=8 targ v(out) val=$&half rise=8
meas tran tf trig vdiff val=0 fall=8 targ v(out) val=$&half fall=8
meas tran thigh trig v(out) val=$&half rise=8 targ v(out) val=$&half fall=8
meas tran tper trig v(out) val=$&half rise=8 targ v(out) val=$&half rise=9
meas tran trise trig v(out) val=$&lo rise=8 targ v(out) val=$&hi rise=8
meas tran tfall trig v(out) val=$&hi fall=8 targ v(out) val=$&lo fall=8
meas tran vmax max v(out) from=7n to=9n
meas tran vmin min v(out) from=7n to=9n
meas tran idd avg i(Vddrx) from=7n to=12n

* Charge drawn from the pad source over one rising input edge, divided by the swing
meas tran qin integ i(Vp) from=7.1n to=7.5n

let delay_rise_ps = tr*1e12
let delay_fall_ps = tf*1e12
let duty_pct = 100*thigh/tper
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let out_high_v = vmax
let out_low_v = vmin
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
let cin_p_ff = abs(qin)/swing*1e15
echo "cin_p_ff = $&cin_p_ff"
let supply_ua = -idd*1e6
echo "supply_ua = $&supply_ua"

ac lin 1 1e9 1e9
let cin_p_ff = abs(imag(i(Vcp)))/(2*pi*1e9)*1e15
let cin_n_ff = abs(imag(i(Vcn)))/(2*pi*1e9)*1e15
echo "cin_p_small_signal_ff = $&cin_p_ff"
echo "cin_n_small_signal_ff = $&cin_n_ff"
rusage time
.endc
.end
