rc_trim: RC trim code and residual error of both capacitor banks
.include spice/rc_ref.sp

* BANKS UNDER TEST
vb1a b1a 0 dc 0.9 ac 1
vb1b b1b 0 dc 0.9
xbank1 b1a b1b rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 cap_bank1
vb2a b2a 0 dc 0.9 ac 1
vb2b b2b 0 dc 0.9
xbank2 b2a b2b rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 cap_bank2
vdda vdda 0 {vdd}

* R2 beside the Rin reference
vr2 r2a 0 dc 0.9 ac 1
vr2m r2b 0 dc 0.9
xr2 r2a r2b 0 sky130_fd_pr__res_high_po w=0.35 l=47.44 mult=1 m=1

.control
* RESIDUAL AFTER TRIM
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let tau1 = imag(i(vb1b))/w / real(i(vrc_rm))
let tau2 = imag(i(vb2b))/w / real(i(vr2m))
let err1 = abs(tau1/(30e3*2.657e-12) - 1)*100
let err2 = abs(tau2/(48.16e3*1e-12) - 1)*100
let residual = err1
if err2 > err1
  let residual = err2
end
if tau1 <= 0 or tau2 <= 0
  echo "rc_trim: bank measurement failed"
  quit 1
end
echo "code = $rc_sel"
echo "residual_pct = $&residual"
echo "rc_ratio = $rc_ratio"
echo "err_c1 = $&err1"
echo "err_c2 = $&err2"
.endc
.end
