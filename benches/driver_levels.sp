Driver alone at mid code: its four levels, their ratio and the output resistance in each
* Every trim at code 16: each segment has its main leg and trim bit 4 (legs 0 and 5) on, bits 0
* to 3 off. The gates sit at the predriver's static rails, so the operating point needs no
* predriver; the pad is open, as the unterminated line leaves it at DC.
.param lvl=0
.param hd={floor(lvl/3)}
.param md={floor(lvl/2)}
.param ld={floor((lvl+2)/3)}
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* GATES: segment X pulls up while its data bit is high and down while it is low
Vhp hup 0 {vdd*hd}
Vhn hdn 0 {vdd*(1-hd)}
Vmp mup 0 {vdd*md}
Vmn mdn 0 {vdd*(1-md)}
Vlp lup 0 {vdd*ld}
Vln ldn 0 {vdd*(1-ld)}

* DEVICE UNDER TEST
Xdrv hup 0 0 0 0 hup hdn 0 0 0 0 hdn mup 0 0 0 0 mup mdn 0 0 0 0 mdn lup 0 0 0 0 lup ldn 0 0 0 0 ldn
+ out vddq 0 driver
* small-signal probe for the output resistance
Iprobe 0 out dc 0 ac 1

.control
set rmin = 1e9
set rmax = 0
foreach level 0 1 2 3
  alterparam lvl = $level
  reset
  op
  let lv = v(out)*1000
  echo "level{$level}_mv = $&lv"
  set lv{$level} = "$&lv"
  ac lin 1 1k 1k
  let r = mag(v(out))
  echo "rout_l{$level}_ohm = $&r"
  if r < $rmin
    set rmin = "$&r"
  end
  if r > $rmax
    set rmax = "$&r"
  end
end
let spread = ($rmax/$rmin - 1)*100
echo "rout_max_ohm = $rmax"
echo "rout_spread_pct = $&spread"
* level-mismatch ratio: smallest eye over largest
let lower = $lv1 - $lv0
let middle = $lv2 - $lv1
let upper = $lv3 - $lv2
let rlm = min(lower, min(middle, upper)) / max(lower, max(middle, upper))
echo "rlm_mid = $&rlm"
.endc
.end
