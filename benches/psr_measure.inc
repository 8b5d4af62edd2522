* Supply rejection at 300 kHz of the loop filter, for psr.sp and psr_codes.sp: included inside
* their .control sections after `set bench = NAME`; leaves the figure in dB in the vector psr.
* The operating point is ngspice's own (Newton, then gmin stepping), kept for the check below.
* With the differential-only DC paths of the loop filter include the bench has no second
* state, so no power-up is needed.
option keepopinfo
ac lin 3 300k 300.03k
let points = 0
let points = length(frequency)
if points < 3
  echo "$bench: ac analysis failed"
  quit 1
end
set acplot = "$curplot"
setplot previous
let supply_level = real(v(vdda))
if supply_level < 1.5
  echo "$bench: no operating point was kept for the check"
  quit 1
end
let worst = abs(v(x1p) - v(vcm))
foreach node x1n s1p s1n x2p x2n s2p s2n
  let offset = abs(v($node) - v(vcm))
  if offset > worst
    let worst = offset
  end
end
if worst > 0.05
  echo "$bench: integrators not at their live operating point, a node is $&worst V from VCM"
  quit 1
end
setplot $acplot

* GAINS
* The output at 300 kHz is the supply response alone. At 300.03 kHz it holds both tones,
* so the supply part is taken off before dividing by the input that passed the notch.
let out = v(x2p) - v(x2n)
let supply_gain = mag(out[0])
let signal_gain = mag((out[2] - out[0]) / v(notch)[2])
if supply_gain <= 0 or signal_gain <= 0
  echo "$bench: ac analysis gave no gain"
  quit 1
end
let psr = 20 * log10(signal_gain / supply_gain)
