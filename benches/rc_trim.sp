rc_trim: RC trim code chosen at 27 C and the residual error of both integrators at the run's temperature
.control
set rc_choose_temp = 27
.endc
.include spice/rc_ref.sp

vdda vdda 0 {vdd}
vhigh high 0 {vdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0.6

* BANKS UNDER TEST
vb1a b1a 0 dc 0.9 ac 1
vb1b b1b 0 dc 0.9
xbank1 b1a b1b rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 cap_bank1
vb2a b2a 0 dc 0.9 ac 1
vb2b b2b 0 dc 0.9
xbank2 b2a b2b rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 cap_bank2

* R2 beside the Rin reference
vr2 r2a 0 dc 0.9 ac 1
vr2m r2b 0 dc 0.9
xr2 r2a r2b 0 sky130_fd_pr__res_high_po w=0.35 l=34.00 mult=1 m=1 ; R2 34.79 kOhm

* OUTER DAC, UNITS 1 TO 7 STEERED, SPARE PARKED
* Units 1 to 4 high and 5 to 7 low, so both reference switches of a side are in the sum.
vo1p o1p 0 dc 0.9 ac 1
vo1n o1n 0 dc 0.9
xouter high high high high high 0 0 0 0 0 0 0 0 high high high
+ high 0 0 0 0 0 0 0 0 high high high high high high high
+ vrefp vrefn o1p o1n vdda 0 dac_core

* INNER DAC, SAME CODE
vo2p o2p 0 dc 0.9 ac 1
vo2n o2n 0 dc 0.9
xinner high high high high 0 0 0 0 0 0 0 high high high vrefp vrefn o2p o2n vdda 0 dac2_core

.control
set run_temp = $temp
setplot const
let near_temp = $temp
if near_temp > 57
  let near_temp = near_temp - 30
else
  if near_temp < -3
    let near_temp = near_temp + 30
  else
    let near_temp = 27
  end
end
let w = 2*pi*1e6
let figures = vector(2)

* The first pass keeps the code that rc_ref chose at 27 C. The second chooses it again 30 C nearer to
* the run's temperature, the largest drift between two updates of the code.
foreach pass 1 2
  if $pass = 2
    option temp = $&near_temp
    ac lin 1 1meg 1meg
    let rc_r = 1/real(i(vrc_rm))
    let rc_c = imag(i(vrc_cm))/w
    let rc_x = rc_r*rc_c/(30e3*759.8e-15)
    let rc_k = floor(25/rc_x - 19 + 0.5)
    if rc_k < 0
      let rc_k = 0
    end
    if rc_k > 15
      let rc_k = 15
    end
    set near_code = $&rc_k
    let rc_b0 = rc_k - 2*floor(rc_k/2)
    let rc_b1 = floor(rc_k/2) - 2*floor(rc_k/4)
    let rc_b2 = floor(rc_k/4) - 2*floor(rc_k/8)
    let rc_b3 = floor(rc_k/8)
    alter vrc_b0 dc = $&rc_b0
    alter vrc_b1 dc = $&rc_b1
    alter vrc_b2 dc = $&rc_b2
    alter vrc_b3 dc = $&rc_b3
    option temp = $run_temp
  end

  * RESIDUAL AFTER TRIM
  ac lin 1 1meg 1meg
  let c1 = imag(i(vb1b))/w
  let c2 = imag(i(vb2b))/w
  let rin = 1/real(i(vrc_rm))
  let r2 = 1/real(i(vr2m))
  let ru1 = -7/real(i(vo1p))
  let ru2 = -7/real(i(vo2p))
  if c1 <= 0 or c2 <= 0 or rin <= 0 or r2 <= 0 or ru1 <= 0 or ru2 <= 0
    echo "rc_trim: bank or resistor measurement failed"
    quit 1
  end

  * Nominal time constants at tt, 27 C. The unit resistances include their switches (k1 and kd).
  let err_rin = 100*abs(rin*c1/(30e3*2.657e-12) - 1)
  let err_ru1 = 100*abs(ru1*c1/(157.45e3*2.657e-12) - 1)
  let err_r2 = 100*abs(r2*c2/(34.79e3*1e-12) - 1)
  let err_ru2 = 100*abs(ru2*c2/(290.4e3*1e-12) - 1)
  let worst = max(max(err_rin, err_ru1), max(err_r2, err_ru2))
  echo "pass $pass, errors rin $&err_rin ru1 $&err_ru1 r2 $&err_r2 ru2 $&err_ru2 %"
  if $pass = 1
    let figures[0] = worst
  else
    let figures[1] = worst
  end
end
let residual = figures[0]
let residual_near = figures[1]
let ru1_k = ru1/1e3
let ru2_k = ru2/1e3

* FIGURES
echo "code = $rc_sel"
echo "code_near = $near_code"
echo "near_temp = $&near_temp"
echo "residual_pct = $&residual"
echo "residual_near_pct = $&residual_near"
echo "rc_ratio = $rc_ratio"
echo "ru1_kohm = $&ru1_k"
echo "ru2_kohm = $&ru2_k"
.endc
.end
