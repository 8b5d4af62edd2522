* LOOP GAIN BY DOUBLE INJECTION (Middlebrook)
* Each loop is built twice and cut at the same node: once with a series voltage source, once with a
* shunt current source. Both sides of the cut keep their own impedance, so a pole made by the return
* side's source resistance and the forward side's input capacitance stays in the loop. With
*   tv = -v(return side)/v(forward side)        under voltage injection,
*   ti = -i(from return side)/i(into forward side) under current injection,
* the loop gain is t = (tv*ti - 1)/(tv + ti + 2).
* A bench names its loops in $loops, builds loop <name> as g_<name>_v/r_<name>_v with xcut_<name>_v
* and g_<name>_i/r_<name>_i with xcut_<name>_i, runs its ac analysis and then includes this file.

.subckt voltage_cut GATE RET
Vinj GATE RET DC 0 AC 1
.ends

.subckt current_cut GATE RET
Vgate N GATE 0
Vret RET N 0
Iinj 0 N DC 0 AC 1
.ends

* The margin is the phase above -180 degrees at the crossing, interpolated in log frequency, or the
* least phase anywhere above unity gain if that is lower.
.control
let pm_min = 1000
foreach loop $loops
  let found = 0
  let found = 0*length(v(g_{$loop}_v))*length(v(r_{$loop}_v))*length(i(v.xcut_{$loop}_i.vgate))*length(i(v.xcut_{$loop}_i.vret)) + 1
  if found = 0
    echo "error: loop $loop is not built with both cuts"
    quit 1
  end
  let tv = -v(r_{$loop}_v)/v(g_{$loop}_v)
  let ti = -i(v.xcut_{$loop}_i.vret)/i(v.xcut_{$loop}_i.vgate)
  let gain = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(gain)
  let phase = cph(gain)*180/pi
  let above = mag gt 0
  let n = length(mag)
  if above[0] = 0
    echo "error: loop $loop has no gain at the lowest frequency"
    quit 1
  end
  if above[n-1] = 1
    echo "error: loop $loop never falls through unity gain"
    quit 1
  end
  if abs(phase[0]) > 10
    echo "error: loop $loop feedback has the wrong sign"
    quit 1
  end
  let k = n - 1
  while above[k-1] = 0
    let k = k - 1
  end
  let a = mag[k-1]/(mag[k-1] - mag[k])
  let fu = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^a
  let pm = 180 + phase[k-1] + a*(phase[k] - phase[k-1])
  let pm_above = 180 + vecmin(phase + 1e4*(1 - above))
  if pm_above < pm
    let pm = pm_above
  end
  let dc = mag[0]
  echo loop $loop dc_gain_db $&dc unity_hz $&fu margin_deg $&pm
  if pm < pm_min
    let pm_min = pm
  end
end
if pm_min > 999
  echo "error: no loop named in loops"
  quit 1
end
echo pm_min_deg = $&pm_min
.endc
