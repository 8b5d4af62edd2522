* RC TRIM REFERENCE
.param rc_code = 6
.param rc_bit0 = {rc_code - 2*floor(rc_code/2)}
.param rc_bit1 = {floor(rc_code/2) - 2*floor(rc_code/4)}
.param rc_bit2 = {floor(rc_code/4) - 2*floor(rc_code/8)}
.param rc_bit3 = {floor(rc_code/8)}

* reference devices, both ends held at VCM
vrc_r rc_r 0 dc 0.9 ac 1
vrc_rm rc_rm 0 dc 0.9
xrc_r rc_r rc_rm 0 sky130_fd_pr__res_high_po w=0.69 l=62.58 mult=1 m=1 ; same geometry as Rin
vrc_c rc_c 0 dc 0.9 ac 1
vrc_cm rc_cm 0 dc 0.9
xrc_c rc_c rc_cm sky130_fd_pr__cap_mim_m3_1 w=19.34 l=19.34 mf=1 m=1 ; twin of the fixed cap of cap_bank2

* trim levels on nets rc_t0 to rc_t3, each bit a 0 or 1 source scaled to {vdd}
vrc_b0 rc_b0 0 {rc_bit0}
vrc_b1 rc_b1 0 {rc_bit1}
vrc_b2 rc_b2 0 {rc_bit2}
vrc_b3 rc_b3 0 {rc_bit3}
brc_t0 rc_t0_drive 0 v = {vdd}*v(rc_b0)
brc_t1 rc_t1_drive 0 v = {vdd}*v(rc_b1)
brc_t2 rc_t2_drive 0 v = {vdd}*v(rc_b2)
brc_t3 rc_t3_drive 0 v = {vdd}*v(rc_b3)
rrc_t0 rc_t0_drive rc_t0 1k
rrc_t1 rc_t1_drive rc_t1 1k
rrc_t2 rc_t2_drive rc_t2 1k
rrc_t3 rc_t3_drive rc_t3 1k

* This block runs before the including deck's own .control, so that deck starts with the code in place.
* Nominal RC is 30 kOhm times 759.8 fF, both at tt and 27 C. Bank levels are (19 + code)/25 of nominal.
* A deck that sets rc_choose_temp in a .control block ahead of this include gets the code chosen at that
* temperature, and its own analyses still run at the corner's temperature.
.control
if $?rc_choose_temp
  set rc_run_temp = $temp
  option temp = $rc_choose_temp
end
ac lin 1 1meg 1meg
let rc_r = 1/real(i(vrc_rm))
let rc_c = imag(i(vrc_cm))/(2*pi*1e6)
if rc_r <= 0 or rc_c <= 0
  echo "rc_ref: reference measurement failed"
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
set rc_sel = $&rc_k
set rc_ratio = $&rc_x
if $?rc_choose_temp
  option temp = $rc_run_temp
end

* The bits are set by alter rather than alterparam, because a reset parses the whole deck again.
let rc_b0 = rc_k - 2*floor(rc_k/2)
let rc_b1 = floor(rc_k/2) - 2*floor(rc_k/4)
let rc_b2 = floor(rc_k/4) - 2*floor(rc_k/8)
let rc_b3 = floor(rc_k/8)
alter vrc_b0 dc = $&rc_b0
alter vrc_b1 dc = $&rc_b1
alter vrc_b2 dc = $&rc_b2
alter vrc_b3 dc = $&rc_b3
.endc
