dac_select: spare data and park latches over every SEL and SWAP pair

.include spice/outer_dac.sp

.param period=48.828125n start=5n
.param half={period/2}

* SUPPLY AND REFERENCES
* VREFP and VREFN stand in for the bias block until it exists
VDDA vdda 0 {vdd}
VREFP vrefp 0 1.2
VREFN vrefn 0 0.6

* VIRTUAL GROUNDS
* OTA1 and OTA2 hold their summing nodes at VCM
VS1P s1p 0 0.9
VS1N s1n 0 0.9
VS2P s2p 0 0.9
VS2N s2n 0 0.9

* CLOCK
* CK and CKB stand in for the clock buffer until it exists
VCK ckdrive 0 PULSE(0 {vdd} {start} 150p 150p {half-150p} {period})
VCKB ckbdrive 0 PULSE({vdd} 0 {start} 150p 150p {half-150p} {period})
RCK ckdrive ck 200
RCKB ckbdrive ckb 200

* CALIBRATION LOGIC
* Cycle n runs SEL = n/4, SWAP = bit 1 of n. SEL and SWAP move 0.3 ns after the rising edge.
VSWAP swapdrive 0 PULSE(0 {vddd} {start+2*period+0.3n} 200p 200p {2*period-200p} {4*period})
VSEL0 sel0drive 0 PULSE(0 {vddd} {start+4*period+0.3n} 200p 200p {4*period-200p} {8*period})
VSEL1 sel1drive 0 PULSE(0 {vddd} {start+8*period+0.3n} 200p 200p {8*period-200p} {16*period})
VSEL2 sel2drive 0 PULSE(0 {vddd} {start+16*period+0.3n} 200p 200p {16*period-200p} {32*period})
RSWAP swapdrive swap 1k
RSEL0 sel0drive sel0 1k
RSEL1 sel1drive sel1 1k
RSEL2 sel2drive sel2 1k

* COMPARATOR BITS
* Odd bits follow bit 0 of n and even bits its complement, 1 ns after the rising edge.
VODD odddrive 0 PULSE(0 {vdd} {start+period+1n} 200p 200p {period-200p} {2*period})
VEVEN evendrive 0 PULSE({vdd} 0 {start+period+1n} 200p 200p {period-200p} {2*period})
RD1 odddrive d1 2k
RD2 evendrive d2 2k
RD3 odddrive d3 2k
RD4 evendrive d4 2k
RD5 odddrive d5 2k
RD6 evendrive d6 2k
RD7 odddrive d7 2k

* DEVICE UNDER TEST
XDUT d1 d2 d3 d4 d5 d6 d7 sel0 sel1 sel2 swap ck ckb vrefp vrefn s1p s1n
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdda 0 outer_dac

* NEXT STAGES
XINNER q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn s2p s2n vdda 0 dac2_core
CCODE1 q1 0 3f
CCODE2 q2 0 3f
CCODE3 q3 0 3f
CCODE4 q4 0 3f
CCODE5 q5 0 3f
CCODE6 q6 0 3f
CCODE7 q7 0 3f

* KLU, a 1 TOhm shunt on every node for the inner nodes of the decoders' stacks that float while
* their stack is off (1.8 pA at most), and device bypass for the latches that hold; the levels are
* read at most every 1 ns between edges. Together they make the run several times shorter.
.options klu rshunt=1e12 bypass=1

.control
save v(vdda) v(xdut.q0) v(xdut.qb0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
+ v(xdut.pk0) v(xdut.pk1) v(xdut.pk2) v(xdut.pk3) v(xdut.pk4) v(xdut.pk5) v(xdut.pk6) v(xdut.pk7)
+ v(xdut.pkb0) v(xdut.pkb1) v(xdut.pkb2) v(xdut.pkb3) v(xdut.pkb4) v(xdut.pkb5) v(xdut.pkb6) v(xdut.pkb7)
+ v(ckdrive) v(ckbdrive) i(vdda) i(vck) i(vckb)
let tstep = 0.1n
let tstop = 5n + 33 * 48.828125n
tran $&tstep $&tstop 0 1n
linearize

let period = 48.828125n
let supply = v(vdda)[0]
let high = 0.9 * supply
let low = 0.1 * supply
let errors = 0
let checked = 0
let want_pk = vector(8) * 0
let want_data = vector(8) * 0

* EXPECTED BITS PER CYCLE
* Each cycle is checked 2 ns before its falling edge, where the latches must still hold
* the previous cycle, and 12 ns after it, where they must hold this one.
let n = 0
let sel = 0
while sel < 8
  let swap = 0
  while swap < 2
    let phase = 0
    while phase < 2
      let j = 1
      while j < 8
        let want_data[j] = phase
        let j = j + 1
        if j < 8
          let want_data[j] = 1 - phase
          let j = j + 1
        end
      end
      let want_data[0] = 0
      if sel > 0
        let want_data[0] = want_data[sel]
      end
      let k = 0
      while k < 8
        let want_pk[k] = 0
        if k = sel
          let want_pk[k] = swap
        end
        let k = k + 1
      end
      let want_pk[0] = 1
      if sel > 0
        let want_pk[0] = 1 - swap
      end

      let pass = 0
      while pass < 2
        if pass = 0
          let t = 5n + n * period + period / 2 - 2n
        else
          let t = 5n + n * period + period / 2 + 12n
        end
        let idx = floor(t / tstep + 0.5)
        if pass = 1 or n > 0

          * spare and unit data
          let k = 0
          while k < 8
            if k = 0
              let hi = v(xdut.q0)[idx]
              let lo = v(xdut.qb0)[idx]
            else
              let hi = v(q$&k)[idx]
              let lo = v(qb$&k)[idx]
            end
            let want = want_data[k]
            if pass = 0
              let want = last_data[k]
            end
            if want = 1
              let bad = (hi lt high) + (lo gt low)
            else
              let bad = (hi gt low) + (lo lt high)
            end
            let errors = errors + (bad gt 0)
            let checked = checked + 1
            let k = k + 1
          end

          * park latches
          let k = 0
          while k < 8
            let hi = v(xdut.pk$&k)[idx]
            let lo = v(xdut.pkb$&k)[idx]
            let want = want_pk[k]
            if pass = 0
              let want = last_pk[k]
            end
            if want = 1
              let bad = (hi lt high) + (lo gt low)
            else
              let bad = (hi gt low) + (lo lt high)
            end
            let errors = errors + (bad gt 0)
            let checked = checked + 1
            let k = k + 1
          end
        end
        let pass = pass + 1
      end

      let last_data = want_data
      let last_pk = want_pk
      let n = n + 1
      let phase = phase + 1
    end
    let swap = swap + 1
  end
  let sel = sel + 1
end

* SUPPLY AND CLOCK POWER
* Averaged over the last 32 cycles, so it covers every SEL and SWAP pair
let draw = -v(vdda) * i(vdda) - v(ckdrive) * i(vck) - v(ckbdrive) * i(vckb)
let first = floor((5n + period) / tstep)
let last = length(draw) - 1
let power_uw = 1e6 * mean(draw[first,last])

* FIGURES
if checked ne 1008
  echo error: only $&checked bits checked
  quit 1
end
echo "errors = $&errors"
echo "checked = $&checked"
echo "power_uw = $&power_uw"
.endc
.end
