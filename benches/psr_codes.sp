* Coutrim loop filter, input-referred supply rejection at 300 kHz, with six units high and with one unit high

.include spice/rc_ref.sp
.include benches/psr_filter.inc

.control
* The inductors give the bench a second operating point, with both OTAs starved and the
* summing nodes near 0.1 V, which the modulator does not have. Newton fails from a cold
* start here, and gmin and source stepping begin at 0 V and end in that state. The
* operating point therefore comes from a transient power-up. Its supplies ramp in 1 ms,
* long before the inductor currents build up, so the integrators start as they do in the
* modulator and then settle onto the inductors (L/R is near 80 ms, the run lasts 1 s).
* A power-up that stops on a too small time step is retried with other ramp times.
foreach code 6 1
  alterparam ones = $code
  reset
  option noopiter gminsteps=0 srcsteps=0 method=gear
  let live_error = 10
  let settle_error = 10
  foreach ramp 10m 1m 100m
    if live_error > 0.05
      optran 0 0 0 5m 1 $ramp
      op
      let live_error = abs(v(x1p) - v(vcm))
      foreach node x1n s1p s1n x2p x2n s2p s2n
        let offset = abs(v($node) - v(vcm))
        if offset > live_error
          let live_error = offset
        end
      end
      let settle_error = abs(v(s1p) - v(x1n)) + abs(v(s1n) - v(x1p)) + abs(v(s2p) - v(x2n)) + abs(v(s2n) - v(x2p))
    end
  end
  if live_error > 0.05
    echo "psr_codes: integrators not at their live operating point, a node is $&live_error V from VCM"
    quit 1
  end
  if settle_error > 1e-3
    echo "psr_codes: inductor currents not settled, $&settle_error V across the inductors"
    quit 1
  end

  * gains
  let signal_gain = 0
  ac lin 1 300k 300k
  let signal_gain = mag(v(x2p) - v(x2n))
  set signal_gain = "$&signal_gain"
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  alter @vdda[acmag] = 1
  let supply_gain = 0
  ac lin 1 300k 300k
  let supply_gain = mag(v(x2p) - v(x2n))
  if $signal_gain <= 0 or supply_gain <= 0
    echo "psr_codes: ac analysis failed"
    quit 1
  end
  let psr = 20 * log10($signal_gain / supply_gain)
  echo "psr_{$code}h_db = $&psr"
end
.endc
.end
