
* CODE CHOSEN AT @CHOOSE_TEMP@ C
option temp = @CHOOSE_TEMP@
ac lin 1 1meg 1meg
let rc_r = 1/real(i(vrc_rm))
let rc_c = imag(i(vrc_cm))/w
if rc_r <= 0 or rc_c <= 0
  echo "rc: reference measurement failed"
  quit 1
end
let rc_x = rc_r*rc_c/(30e3*759.8e-15)
let rc_k = floor(25/rc_x - 19 + 0.5)
if rc_k < 0
  let rc_k = 0
end
if rc_k > 15
  let rc_k = 15
end
let rc_b0 = rc_k - 2*floor(rc_k/2)
let rc_b1 = floor(rc_k/2) - 2*floor(rc_k/4)
let rc_b2 = floor(rc_k/4) - 2*floor(rc_k/8)
let rc_b3 = floor(rc_k/8)
alter vrc_b0 dc = $&rc_b0
alter vrc_b1 dc = $&rc_b1
alter vrc_b2 dc = $&rc_b2
alter vrc_b3 dc = $&rc_b3
echo "candidate = @INDEX@"
echo "trim_code = $&rc_k"
echo "rc_ratio = $&rc_x"

* BANKS AT THE RUN'S TEMPERATURE
option temp = @RUN_TEMP@
ac lin 1 1meg 1meg
let c_1 = 0.5*(imag(i(vs1p)) + imag(i(vs1n)))/w
let z2p = 1/i(vs2p)
let z2n = 1/i(vs2n)
let r_z = 0.5*(real(z2p) + real(z2n))
let c_2 = -0.5*(1/imag(z2p) + 1/imag(z2n))/w
echo "r_z = $&r_z"
echo "c_1 = $&c_1"
echo "c_2 = $&c_2"
