comparator: offset, decision time and input capacitance of all seven comparators, clocked through clkbuf
.include spice/bias.sp
.param tclk = 48.828125n
.param vhalf = {vdd/2}
.param odrv = 1.05e-3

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

* INPUT SEARCH
* Each comparator's input is a bench-only successive approximation: after decision k (k = 1 to 12) the
* differential input moves by 64 mV / 2^(k-1) against the decision, in a window from 5 ns to 16 ns after
* the rising edge while the latched decision holds. From edge 13 on it alternates 1.05 mV above and below
* the value found.
Vwin win 0 PULSE(0 1 {tclk/2 + 5n} 1n 1n 9n {tclk})
Vsq nsq 0 PWL(0 0 {12*tclk} 0 {12*tclk + 50p} 1 {13*tclk} 1 {13*tclk + 50p} -1 {14*tclk} -1 {14*tclk + 50p} 1
+ {15*tclk} 1 {15*tclk + 50p} -1 {16*tclk} -1 {16*tclk + 50p} 1)
.subckt drive VCM INP INN Q WIN NSQ thr=0
Bstep acc 0 I = -1e-12*(v(Q) > {vhalf} ? -1 : 1)*v(WIN)*0.064*pow(2, -floor((time - {tclk/2})/{tclk}))*(time < {12.5*tclk})/10e-9
Cacc acc 0 1p
Racc acc 0 1g
Bdiff d 0 V = {thr} + v(acc) + {odrv}*v(NSQ)
Bp sp 0 V = v(VCM) + v(d)/2
Bn sn 0 V = v(VCM) - v(d)/2
Vac sp acp DC 0 AC 1
Rp acp INP 1k
Rn sn INN 1k
.ends
Xd1 vcm inp1 inn1 d1 win nsq drive thr=-0.6
Xd2 vcm inp2 inn2 d2 win nsq drive thr=-0.4
Xd3 vcm inp3 inn3 d3 win nsq drive thr=-0.2
Xd4 vcm inp4 inn4 d4 win nsq drive thr=0
Xd5 vcm inp5 inn5 d5 win nsq drive thr=0.2
Xd6 vcm inp6 inn6 d6 win nsq drive thr=0.4
Xd7 vcm inp7 inn7 d7 win nsq drive thr=0.6

* COMPARATORS, each loaded by its latch pair
X1 inp1 inn1 vrefn vrefp ck d1 qb1 ib1 vddq 0 comparator
X2 inp2 inn2 t07 t11 ck d2 qb2 ib2 vddq 0 comparator
X3 inp3 inn3 t08 t10 ck d3 qb3 ib3 vddq 0 comparator
X4 inp4 inn4 t09 t09 ck d4 qb4 ib4 vddq 0 comparator
X5 inp5 inn5 t10 t08 ck d5 qb5 ib5 vddq 0 comparator
X6 inp6 inn6 t11 t07 ck d6 qb6 ib6 vddq 0 comparator
X7 inp7 inn7 vrefp vrefn ck d7 qb7 ib7 vddq 0 comparator

.save v(vdda) v(ck) v(ckb) i(vddc) i(vddq) v(t07) v(t08) v(t09) v(t10) v(t11) v(vrefp) v(vrefn)
+ v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(inp4) i(v.xd4.vac)
+ v(xd1.d) v(xd2.d) v(xd3.d) v(xd4.d) v(xd5.d) v(xd6.d) v(xd7.d)

.control
setplot const
let tclk = 48.828125e-9

* INPUT CAPACITANCE of comparator 4 in reset
ac lin 1 1meg 1meg
let cin = abs(imag(i(v.xd4.vac))/(2*pi*1e6*v(inp4)))*1e15
set cin_ff = $&cin

* SEARCH AND DECISION RUN
tran 5n 854.5n
let vdd = v(vdda)[0]
let vhalf = vdd/2
let taps = vector(7)
let taps[0] = v(vrefn)[0] - v(vrefp)[0]
let taps[1] = v(t07)[0] - v(t11)[0]
let taps[2] = v(t08)[0] - v(t10)[0]
let taps[3] = 0
let taps[4] = v(t10)[0] - v(t08)[0]
let taps[5] = v(t11)[0] - v(t07)[0]
let taps[6] = v(vrefp)[0] - v(vrefn)[0]
let offsets = vector(7)
let decisions = vector(7)

* trip point: the input held between the last search step and the first overdrive step
let settled = (time gt 11.88*tclk) * (time lt 11.98*tclk)
foreach k 1 2 3 4 5 6 7
  let idx = $k - 1
  let held = v(xd{$k}.d)
  let trip = vecmax(held*settled + (settled - 1)*1e3)
  let offsets[idx] = 1e3*(trip - taps[idx])
  if abs(offsets[idx]) > 120
    echo "error: comparator $k did not trip within the 128 mV search"
    quit 1
  end
end

* DECISION TIME from the 50% crossing of CK to that of Q, edges 14 to 17
* Each crossing is the first sample past the level, interpolated with the sample before it.
let vck = v(ck)
let vckb = v(ckb)
let npoints = length(time)
let decisions = vector(7)
foreach k 1 2 3 4 5 6 7
  let vq = v(d{$k})
  let worst = 0
  foreach n 14 15 16 17
    let tedge = tclk/2 + ($n - 1)*tclk
    let inwin = (time gt tedge - 2e-9)*(time lt tedge + tclk/2)
    let tfirst = vecmin(time + (1 - (vck gt vhalf)*inwin))
    let i = floor(mean(time lt tfirst)*npoints + 0.5)
    let tck = time[i-1] + (vhalf - vck[i-1])*(time[i] - time[i-1])/(vck[i] - vck[i-1])
    let odd = $n - 2*floor($n/2)
    let settledq = odd*(vq gt vhalf) + (1 - odd)*(vq lt vhalf)
    let tfirst = vecmin(time + (1 - settledq*inwin*(time gt tck)))
    if tfirst > 1
      echo "error: comparator $k did not decide after edge $n"
      quit 1
    end
    let i = floor(mean(time lt tfirst)*npoints + 0.5)
    let tq = time[i-1] + (vhalf - vq[i-1])*(time[i] - time[i-1])/(vq[i] - vq[i-1])
    if tq - tck > worst
      let worst = tq - tck
    end
  end
  let decisions[$k - 1] = worst
end

* CLOCK EDGES of CK and CKB at edge 15
let tedge = tclk/2 + 14*tclk
let inwin = (time gt tedge - 2e-9)*(time lt tedge + tclk/2)
let crossings = vector(6)
let levels = vector(3)
let levels[0] = 0.1*vdd
let levels[1] = vhalf
let levels[2] = 0.9*vdd
foreach j 0 1 2
  let level = levels[$j]
  let tfirst = vecmin(time + (1 - (vck gt level)*inwin))
  let i = floor(mean(time lt tfirst)*npoints + 0.5)
  let crossings[$j] = time[i-1] + (level - vck[i-1])*(time[i] - time[i-1])/(vck[i] - vck[i-1])
  let tfirst = vecmin(time + (1 - (vckb lt level)*inwin))
  let i = floor(mean(time lt tfirst)*npoints + 0.5)
  let crossings[$j + 3] = time[i-1] + (level - vckb[i-1])*(time[i] - time[i-1])/(vckb[i] - vckb[i-1])
end
if vecmax(crossings) > 1
  echo "error: clock edge not found"
  quit 1
end
let edge_ps = 1e12*max(crossings[2] - crossings[0], crossings[3] - crossings[5])
let skew_ps = 1e12*abs(crossings[1] - crossings[4])

* POWER
let charge = integ(i(vddq))
let charge_clock = integ(i(vddc))
let span_t = time[length(time)-1]
let power_uw = 1e6*vdd*(0.6/60e3 - charge[length(charge)-1]/span_t)
let clock_uw = -1e6*vdd*charge_clock[length(charge_clock)-1]/span_t

* FIGURES
foreach k 1 2 3 4 5 6 7
  let one = offsets[$k - 1]
  let delay_ns = 1e9*decisions[$k - 1]
  echo "offset{$k}_mv = $&one"
  echo "decision{$k}_ns = $&delay_ns"
end
let worst_offset = vecmax(abs(offsets))
let decision = 1e9*vecmax(decisions)
echo "offset_worst_mv = $&worst_offset"
echo "decision_ns = $&decision"
echo "cin_ff = $cin_ff"
echo "clock_edge_ps = $&edge_ps"
echo "clock_skew_ps = $&skew_ps"
echo "quantizer_power_uw = $&power_uw"
echo "clock_power_uw = $&clock_uw"
.endc
.end
