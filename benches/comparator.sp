comparator offset, decision time and input capacitance, clocked through clkbuf

.include spice/bias.sp
.param tclk = 48.828125n
.param span = 0.05 odrv = 0 tramp = {50*tclk}
.param center1 = 0 center2 = 0 center3 = 0 center4 = 0 center5 = 0 center6 = 0 center7 = 0

* SUPPLIES AND BIAS
Vdd vdda 0 {vdd}
Vddq vddq 0 {vdd}
Vddc vddc 0 {vdd}
Vgap gap 0 1.2
Rgap gap vref 1k
Xbias vref vrefp vrefn vcm ota1 ota2 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 bias
XDOTA1 ota1 ota1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XDOTA2 ota2 ota2 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Rdac1 vrefp sum 19.69k
Rdac2 sum vrefn 19.69k
Xladder vrefp t11 t10 t09 t08 t07 vrefn 0 ladder

* CLOCK through clkbuf, loaded by sixteen latch pairs
Vclk clksrc 0 PULSE(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clkin 100
Xclk clkin ck ckb vddc 0 clkbuf
Vddl vddl 0 {vdd}
XL1 d1 ck ckb l1 lb1 vddl 0 dac_latch
XL2 d2 ck ckb l2 lb2 vddl 0 dac_latch
XL3 d3 ck ckb l3 lb3 vddl 0 dac_latch
XL4 d4 ck ckb l4 lb4 vddl 0 dac_latch
XL5 d5 ck ckb l5 lb5 vddl 0 dac_latch
XL6 d6 ck ckb l6 lb6 vddl 0 dac_latch
XL7 d7 ck ckb l7 lb7 vddl 0 dac_latch
XL8 d1 ck ckb l8 lb8 vddl 0 dac_latch
XL9 0 ck ckb l9 lb9 vddl 0 dac_latch
XL10 0 ck ckb l10 lb10 vddl 0 dac_latch
XL11 0 ck ckb l11 lb11 vddl 0 dac_latch
XL12 0 ck ckb l12 lb12 vddl 0 dac_latch
XL13 0 ck ckb l13 lb13 vddl 0 dac_latch
XL14 0 ck ckb l14 lb14 vddl 0 dac_latch
XL15 0 ck ckb l15 lb15 vddl 0 dac_latch
XL16 0 ck ckb l16 lb16 vddl 0 dac_latch

* INPUTS: threshold + centre + ramp + square, each comparator its own
Vramp nramp 0 PWL(0 -1 {tramp} 1)
Vsq nsq 0 PULSE(-1 1 {tclk} 50p 50p {tclk-50p} {2*tclk})
.subckt drive VCM INP INN NRAMP NSQ thr=0 centre=0
Bdiff d 0 V = {thr + centre} + {span}*v(NRAMP) + {odrv}*v(NSQ)
Bp sp 0 V = v(VCM) + v(d)/2
Bn sn 0 V = v(VCM) - v(d)/2
Vac sp acp DC 0 AC 1
Rp acp INP 1k
Rn sn INN 1k
.ends
Xd1 vcm inp1 inn1 nramp nsq drive thr=-0.6 centre={center1}
Xd2 vcm inp2 inn2 nramp nsq drive thr=-0.4 centre={center2}
Xd3 vcm inp3 inn3 nramp nsq drive thr=-0.2 centre={center3}
Xd4 vcm inp4 inn4 nramp nsq drive thr=0 centre={center4}
Xd5 vcm inp5 inn5 nramp nsq drive thr=0.2 centre={center5}
Xd6 vcm inp6 inn6 nramp nsq drive thr=0.4 centre={center6}
Xd7 vcm inp7 inn7 nramp nsq drive thr=0.6 centre={center7}

* COMPARATORS, each loaded by its latch pair
X1 inp1 inn1 vrefn vrefp ck d1 qb1 ib1 vddq 0 comparator
X2 inp2 inn2 t07 t11 ck d2 qb2 ib2 vddq 0 comparator
X3 inp3 inn3 t08 t10 ck d3 qb3 ib3 vddq 0 comparator
X4 inp4 inn4 t09 t09 ck d4 qb4 ib4 vddq 0 comparator
X5 inp5 inn5 t10 t08 ck d5 qb5 ib5 vddq 0 comparator
X6 inp6 inn6 t11 t07 ck d6 qb6 ib6 vddq 0 comparator
X7 inp7 inn7 vrefp vrefn ck d7 qb7 ib7 vddq 0 comparator

.save v(vdda) v(ck) i(vddc) v(t07) v(t08) v(t09) v(t10) v(t11) v(vrefp) v(vrefn) v(ckb) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vddq) v(inp4) i(v.xd4.vac)

.control
setplot const
let centre = vector(7)*0
let spanv = 0.05
let tclk = 48.828125e-9

* input capacitance of comparator 4 in reset
ac lin 1 1meg 1meg
let cin = abs(imag(i(v.xd4.vac))/(2*pi*1e6*v(inp4)))*1e15
set cin_ff = $&cin

* COARSE AND FINE RAMPS
foreach pass 1 2
  if $pass = 1
    alterparam span = 0.05
    alterparam tramp = 2.44140625e-06
    reset
    tran 1n 2.44140625e-06
  else
    alterparam span = 0.003
    alterparam tramp = 2.9296875e-06
    reset
    tran 1n 2.9296875e-06
  end
  let vhalf = v(vdda)[0]/2
  let tr = time[length(time)-1]
  foreach k 1 2 3 4 5 6 7
    let idx = $k - 1
    let above = v(d{$k}) gt vhalf
    let late = time gt tclk
    let first = vecmin(time + 1*(1 - above*late))
    if first > tr
      echo "error: comparator $k never rose in ramp pass $pass"
      quit 1
    end
    if first < 1.5*tclk
      echo "error: comparator $k was high from the start of ramp pass $pass"
      quit 1
    end
    let edge = tclk/2 + floor((first - tclk/2)/tclk)*tclk
    let centre[idx] = centre[idx] + spanv*(2*edge/tr - 1)
    let trip = centre[idx]
    echo pass $pass comparator $k trip $&trip
    if $pass = 1
      let trip = trip - 0.001
    end
    alterparam center{$k} = $&trip
  end
  if $pass = 1
    let centre = centre - 0.001
    let spanv = 0.003
  end
end

* DECISION at +-1 mV about each trip point
alterparam span = 0
alterparam odrv = 1.05e-3
foreach k 1 2 3 4 5 6 7
  let idx = $k - 1
  let shifted = centre[idx] - 5e-5
  alterparam center{$k} = $&shifted
end
reset
tran 1n 400n 0 10p
let vdd = v(vdda)[0]
let vhalf = vdd/2
let worst = 0
let ckup = v(ck) gt vhalf
foreach n 1 2 3 4 5 6
  let tedge = tclk/2 + $n*tclk
  let inwin = (time gt tedge - 2e-9) * (time lt tedge + tclk/2)
  let tck = vecmin(time + 1*(1 - ckup*inwin))
  let odd = $n - 2*floor($n/2)
  foreach k 1 2 3 4 5 6 7
    let high = v(d{$k}) gt vhalf
    let hit = (odd*high + (1 - odd)*(1 - high))*inwin
    let tq = vecmin(time + 1*(1 - hit))
    if tq > 1e-3
      echo "error: comparator $k did not decide after edge $n"
      quit 1
    end
    let delay = tq - tck
    if delay > worst
      let worst = delay
    end
  end
end
let decision = worst*1e9

* CLOCK EDGES of CK and CKB after the third rising edge
let tedge = tclk/2 + 3*tclk
let inwin = (time gt tedge - 2e-9) * (time lt tedge + tclk/2)
let ck10 = vecmin(time + 1*(1 - (v(ck) gt 0.1*vdd)*inwin))
let ck90 = vecmin(time + 1*(1 - (v(ck) gt 0.9*vdd)*inwin))
let ckb90 = vecmin(time + 1*(1 - (v(ckb) lt 0.9*vdd)*inwin))
let ckb10 = vecmin(time + 1*(1 - (v(ckb) lt 0.1*vdd)*inwin))
let ck50 = vecmin(time + 1*(1 - (v(ck) gt vhalf)*inwin))
let ckb50 = vecmin(time + 1*(1 - (v(ckb) lt vhalf)*inwin))
let edge_ps = 1e12*max(ck90 - ck10, ckb10 - ckb90)
let skew_ps = 1e12*abs(ck50 - ckb50)
let charge = integ(i(vddq))
let charge_clock = integ(i(vddc))
let span_t = time[length(time)-1]
let power_uw = 1e6*vdd*(0.6/60e3 - charge[length(charge)-1]/span_t)
let clock_uw = -1e6*vdd*charge_clock[length(charge_clock)-1]/span_t
echo clock buffer power $&clock_uw uW

let taps = vector(7)
let taps[0] = v(vrefn)[0] - v(vrefp)[0]
let taps[1] = v(t07)[0] - v(t11)[0]
let taps[2] = v(t08)[0] - v(t10)[0]
let taps[3] = 0
let taps[4] = v(t10)[0] - v(t08)[0]
let taps[5] = v(t11)[0] - v(t07)[0]
let taps[6] = v(vrefp)[0] - v(vrefn)[0]
let nominal = (vector(7) - 3)*0.2
let offset_mv = (nominal + centre - taps)*1e3
let offset4 = offset_mv[3]
let offset_worst = vecmax(abs(offset_mv))
foreach k 1 2 3 4 5 6 7
  let one = offset_mv[$k - 1]
  echo comparator $k offset $&one mV
end
echo offset_mv = $&offset4
echo offset_worst_mv = $&offset_worst
echo decision_ns = $&decision
echo cin_ff = $cin_ff
echo clock_edge_ps = $&edge_ps
echo clock_skew_ps = $&skew_ps
echo quantizer_power_uw = $&power_uw
.endc
.end
