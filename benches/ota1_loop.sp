ota1_loop: OTA1 differential and CMFB loop gain inside the first integrator
.include spice/rc_ref.sp
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/bias.sp
.include spice/quantizer.sp

* SUPPLY, REFERENCES AND BIAS
vdda vdda 0 {vdd}
vbg vbg 0 1.2
rbg vbg vref 1k                               $ bandgap output impedance
xbias vref vrefp vrefn vcmb ib1 ib2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 bias
vcmx vcm1 vcmb dc 0 ac 0                    $ injection point of the CMFB loop
vvcm2 vcm2 vcmb 0

* DRIVEN INPUT
vin vin 0 0.9
rsp vin vinp 50
rsn vin vinn 50

* OTA1 WITH ITS OUTPUT NETS OPENED
xota1 s1p s1n op on vcm1 ib1 vdda 0 ota1
vprbp op xp dc 0 ac 0
vprbn on xn dc 0 ac 0
iprbp 0 xp dc 0 ac 0
iprbn 0 xn dc 0 ac 0
xnet1 vinp vinn s1p s1n xp xn rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator1_network

* Bench-only DC path across each integrator capacitor. A 1 kH inductor would tie the input common mode
* to the output and allow a latched operating point, so 1 MOhm is used. It is open at the crossing.
rdc1p s1p xn 1meg
rdc1n s1n xp 1meg

* OUTER DAC UNITS, FOUR HIGH AND FOUR LOW
xu0p s1p vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu0n s1n vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu1p s1p vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu1n s1n vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu2p s1p vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu2n s1n vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu3p s1p vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu3n s1n vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu4p s1p vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu4n s1n vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu5p s1p vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu5n s1n vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu6p s1p vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu6n s1n vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu7p s1p vrefp 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1
xu7n s1n vrefn 0 sky130_fd_pr__res_high_po w=0.69 l=331.0 mult=1 m=1

* SECOND INTEGRATOR AS THE LOAD
xint2 xp xn s2p s2n x2p x2n vcm2 ib2 rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator2
rdc2p s2p x2n 1meg
rdc2n s2n x2p 1meg

* INNER DAC UNITS, THREE HIGH AND THREE LOW
* The seventh unit returns to VCM so that the DC path across C2 carries no current. The load is unchanged.
xv0p s2p vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv0n s2n vrefp 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv1p s2p vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv1n s2n vrefp 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv2p s2p vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv2n s2n vrefp 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv3p s2p vrefp 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv3n s2n vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv4p s2p vrefp 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv4n s2n vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv5p s2p vrefp 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv5n s2n vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv6p s2p vcm2 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1
xv6n s2n vcm2 0 sky130_fd_pr__res_high_po w=0.35 l=290.4 mult=1 m=1

* QUANTIZER AS THE LOAD, CLOCK HELD LOW
xquant x2p x2n ck vrefp vrefn q1 q2 q3 q4 q5 q6 q7 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 quantizer
rck ck 0 1k

.control
* DIFFERENTIAL LOOP, VOLTAGE INJECTION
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
  echo "ota1_loop: loop gain never falls through 0 dB"
  quit 1
end
let a = tdb[k-1]/(tdb[k-1] - tdb[k])
let fc = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^a
let phc = tph[k-1] + a*(tph[k] - tph[k-1])
let pm = phc + 180 - 360*floor((phc + 360)/360)
set pm_dm = $&pm
let fc_mhz = fc/1e6
set fc_dm = $&fc_mhz

* CMFB LOOP, INJECTED AT THE REFERENCE GATE
alter iprbp acmag = 0
alter iprbn acmag = 0
alter vcmx acmag = 1
ac dec 30 1k 3g
let tcm = v(xota1.cms)/(v(vcm1) - v(xota1.cms))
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
  echo "ota1_loop: loop gain never falls through 0 dB"
  quit 1
end
let a = tcmdb[k-1]/(tcmdb[k-1] - tcmdb[k])
let fcm = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^a
let phcm = tcmph[k-1] + a*(tcmph[k] - tcmph[k-1])
let pmcm = phcm + 180 - 360*floor((phcm + 360)/360)

* FIGURES
echo "pm_deg = $pm_dm"
echo "pm_cm_deg = $&pmcm"
echo "fc_mhz = $fc_dm"
let fcm_mhz = fcm/1e6
echo "fc_cm_mhz = $&fcm_mhz"
.endc
.end
