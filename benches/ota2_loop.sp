ota2_loop: OTA2 differential and CMFB loop gain inside the second integrator, at three output levels
.include spice/rc_ref.sp
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/bias.sp
.include spice/quantizer.sp

* SUPPLY, REFERENCES AND BIAS
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
vbg vbg 0 1.2
rbg vbg vref 1k                               $ bandgap output impedance
xbias vref vrefp vrefn vcmb ib1 ib2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 bias
cwrefp vrefp 0 50f                            $ reference rails to both DACs and the ladder, 500 um
cwrefn vrefn 0 50f
vcmx vcm2 vcmb dc 0 ac 0                      $ injection point of the CMFB loop
vvcm1 vcm1 vcmb 0

* FIRST INTEGRATOR AS THE DRIVER
vin vin 0 0.9
rsp vin vinp 50
rsn vin vinn 50
xint1 vinp vinn s1p s1n x1p x1n vcm1 ib1 rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator1

* OUTER DAC, latch levels held: units 1 to 4 high, 5 to 7 low, spare parked
xouter high high high high high 0 0 0 0 0 0 0 0 high high high
+ high 0 0 0 0 0 0 0 0 high high high high high high high
+ vrefp vrefn s1p s1n vdda 0 dac_core
cws1p s1p 0 30f                               $ summing node wire, 300 um
cws1n s1n 0 30f

* OTA2 WITH ITS OUTPUT NETS OPENED
xota2 s2p s2n op on vcm2 ib2 vdda 0 ota2
vprbp op xp dc 0 ac 0
vprbn on xn dc 0 ac 0
iprbp 0 xp dc 0 ac 0
iprbn 0 xn dc 0 ac 0
xnet2 x1p x1n s2p s2n xp xn rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator2_network

* INNER DAC, same code
xinner high high high high 0 0 0 0 0 0 0 high high high vrefp vrefn s2p s2n vdda 0 dac2_core
cws2p s2p 0 15f                               $ summing node wire, 150 um
cws2n s2n 0 15f

* QUANTIZER AS THE LOAD, EVALUATING
* The clock is held high, so the preamplifiers load the output as they do while the latches decide.
vck ckd 0 {vdd}
rck ckd ck 1k
xquant xp xn ck vrefp vrefn q1 q2 q3 q4 q5 q6 q7 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 quantizer
cwx2p xp 0 20f                               $ output along seven comparators, 200 um
cwx2n xn 0 20f

* DC SERVOS
* Bench-only. Each servo holds its integrator's differential output at vtarget1 or vtarget2 by driving
* the summing nodes through 1 kH, which is open at the loop crossings. The summing nodes then sit at VCM.
vtarget1 target1 0 0
vtarget2 target2 0 0
bsv1p sv1p 0 v = v(vcmb) - 0.5*(v(x1p) - v(x1n) - v(target1))
bsv1n sv1n 0 v = v(vcmb) + 0.5*(v(x1p) - v(x1n) - v(target1))
lsv1p sv1p s1p 1k
lsv1n sv1n s1n 1k
bsv2p sv2p 0 v = v(vcmb) - 0.5*(v(op) - v(on) - v(target2))
bsv2n sv2n 0 v = v(vcmb) + 0.5*(v(op) - v(on) - v(target2))
lsv2p sv2p s2p 1k
lsv2n sv2n s2n 1k

* Starting values near the operating point, because without them each analysis falls back to slow gmin stepping.
.nodeset v(s1p)=0.9 v(s1n)=0.9 v(x1p)=0.9 v(x1n)=0.9 v(s2p)=0.9 v(s2n)=0.9 v(op)=0.9 v(on)=0.9 v(xp)=0.9 v(xn)=0.9 v(sv1p)=0.9 v(sv1n)=0.9 v(sv2p)=0.9 v(sv2n)=0.9
+ v(vrefp)=1.2 v(vrefn)=0.6 v(vcmb)=0.9

.control
set pm_worst = 360
set pm_cm_worst = 360
set fc_worst = 0
set fc_cm_worst = 0

* THREE OUTPUT LEVELS
foreach level 0 0.6 -0.6
  alter vtarget2 dc = $level
  op
  let vout = v(op) - v(on)
  let vsum = v(s2p)
  if abs(vout - $level) > 0.01 or abs(vsum - 0.9) > 0.1
    echo "ota2_loop: servo missed its operating point, output $&vout V, summing node $&vsum V"
    quit 1
  end

  * DIFFERENTIAL LOOP, VOLTAGE INJECTION
  alter vcmx acmag = 0
  alter iprbp acmag = 0
  alter iprbn acmag = 0
  alter vprbp acmag = 1
  alter vprbn acmag = -1
  ac dec 30 1k 3g
  let tv = -(v(op) - v(on))/(v(xp) - v(xn))
  set plot_v = $curplot

  * DIFFERENTIAL LOOP, CURRENT INJECTION
  alter vprbp acmag = 0
  alter vprbn acmag = 0
  alter iprbp acmag = 1
  alter iprbn acmag = -1
  ac dec 30 1k 3g
  let idm = i(vprbp) - i(vprbn)
  let ti = -idm/(2 + idm)
  let t = ({$plot_v}.tv*ti - 1)/({$plot_v}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let k = length(tdb) - 1
  let found = 0
  while k > 0
    if tdb[k-1] >= 0 and tdb[k] < 0
      let found = 1
      break
    end
    let k = k - 1
  end
  if found = 0
    echo "ota2_loop: differential loop gain never falls through 0 dB"
    quit 1
  end
  let a = tdb[k-1]/(tdb[k-1] - tdb[k])
  let fc = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^a/1e6
  let phc = tph[k-1] + a*(tph[k] - tph[k-1])
  let pm = phc + 180 - 360*floor((phc + 360)/360)
  let worst = $pm_worst
  if pm < worst
    set pm_worst = $&pm
    set fc_worst = $&fc
  end
  set pm_now = $&pm
  set fc_now = $&fc

  * CMFB LOOP, INJECTED AT THE REFERENCE GATE
  alter iprbp acmag = 0
  alter iprbn acmag = 0
  alter vcmx acmag = 1
  ac dec 30 1k 3g
  let tcm = v(xota2.cms)/(v(vcm2) - v(xota2.cms))
  let tcmdb = db(tcm)
  let tcmph = 180/pi*cph(tcm)
  let k = length(tcmdb) - 1
  let found = 0
  while k > 0
    if tcmdb[k-1] >= 0 and tcmdb[k] < 0
      let found = 1
      break
    end
    let k = k - 1
  end
  if found = 0
    echo "ota2_loop: common-mode loop gain never falls through 0 dB"
    quit 1
  end
  let a = tcmdb[k-1]/(tcmdb[k-1] - tcmdb[k])
  let fcm = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^a/1e6
  let phcm = tcmph[k-1] + a*(tcmph[k] - tcmph[k-1])
  let pmcm = phcm + 180 - 360*floor((phcm + 360)/360)
  let worst = $pm_cm_worst
  if pmcm < worst
    set pm_cm_worst = $&pmcm
    set fc_cm_worst = $&fcm
  end
  echo "output $level V: pm $pm_now deg at $fc_now MHz, cmfb $&pmcm deg at $&fcm MHz"
end

* FIGURES
echo "pm_deg = $pm_worst"
echo "pm_cm_deg = $pm_cm_worst"
echo "fc_mhz = $fc_worst"
echo "fc_cm_mhz = $fc_cm_worst"
.endc
.end
