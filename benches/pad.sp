Pad capacitance at 0 V, mid level and VDDQ
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* one pad a bias point
Vzero pzero 0 dc 0 ac 1
Vmid pmid 0 dc 0.3 ac 1
Vtop ptop 0 dc {vddq} ac 1
Xzero pzero vddq 0 pad
Xmid pmid vddq 0 pad
Xtop ptop vddq 0 pad

.control
ac lin 1 1g 1g
* C from the imaginary part of the pad current at 1 GHz
let c0 = -imag(i(vzero))/(2*pi*1e9)*1e15
let cmid = -imag(i(vmid))/(2*pi*1e9)*1e15
let ctop = -imag(i(vtop))/(2*pi*1e9)*1e15
echo "pad_c_0v_ff = $&c0"
echo "pad_c_mid_ff = $&cmid"
echo "pad_c_vddq_ff = $&ctop"
.endc
.end
