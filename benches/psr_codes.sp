* Coutrim loop filter, input-referred supply rejection at 300 kHz, six units high and one high

.include spice/rc_ref.sp
.include benches/psr_filter.inc

.control
* The inductors give the bench a second operating point, with both OTAs starved and the
* summing nodes near 0.1 V, which the modulator does not have. Newton fails from a cold
* start here, and gmin and source stepping begin at 0 V and end in that state. The
* operating point therefore comes from a transient power-up. Its supplies ramp in 1 ms,
* long before the inductor currents build up, so the integrators start as they do in the
* modulator and then settle onto the inductors (L/R is near 80 ms, the run lasts 1 s).
foreach code 6 1
  alterparam ones = $code
  reset
  option noopiter gminsteps=0 srcsteps=0 method=gear
  optran 0 0 0 20m 1 1m
  op

  * live state check
  let live_error = 0
  foreach node x1p x1n s1p s1n x2p x2n s2p s2n
    let offset = abs(v($node) - v(vcm))
    if offset > live_error
      let live_error = offset
    end
  end
  let settle_error = abs(v(s1p) - v(x1n)) + abs(v(s1n) - v(x1p)) + abs(v(s2p) - v(x2n)) + abs(v(s2n) - v(x2p))
  if live_error > 0.05
    echo "psr_codes: integrators not at their live operating point, a node is $&live_error V from VCM"
    quit 1
  end
  if settle_error > 1m
    echo "psr_codes: inductor currents not settled, $&settle_error V across the inductors"
    quit 1
  end

  * gains
  ac lin 1 300k 300k
  let gain = mag(v(x2p) - v(x2n))
  set signal_gain = "$&gain"
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  alter @vdda[acmag] = 1
  ac lin 1 300k 300k
  let gain = mag(v(x2p) - v(x2n))
  let psr = 20 * log10($signal_gain / gain)
  echo "psr_{$code}h_db = $&psr"
end
.endc
.end
