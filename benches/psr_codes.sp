* Coutrim loop filter, input-referred supply rejection at 300 kHz, six units high and one high

.include spice/rc_ref.sp
.include benches/psr_filter.inc
.option klu

.control
* The inductors give the bench a second operating point, with both OTAs starved and the
* summing nodes near 0.1 V, which the modulator does not have. Newton fails from a cold
* start here, and gmin and source stepping begin at 0 V and end in that state. The
* operating point therefore comes from a transient power-up, one for each code, which
* serves the code's single .ac run. Its supplies ramp in 10 ms, well inside the
* inductors' time constant of about 80 ms, so the integrators start as they do in the
* modulator and settle onto the inductors within the 0.5 s run. A power-up that stops on
* a too small time step or ends away from VCM is retried with other ramp times.
foreach code 6 1
  alterparam ones = $code
  reset
  * The power-up runs at a tenth of the usual Newton tolerances: with them some mismatch samples
  * took over 20 minutes to ramp, and the gains read the same to 0.0001 dB on the samples that finished.
  option noopiter gminsteps=0 srcsteps=0 method=gear gmin=1e-10 keepopinfo reltol=1e-2 abstol=1e-9 vntol=1e-4
  set live_error = 10
  set settle_error = 10
  foreach ramp 10m 1m 100m
    if $live_error > 0.05
      optran 0 0 0 5m 0.5 $ramp
      ac lin 3 300k 300.03k
      set acplot = "$curplot"
      let points = 0
      let points = length(frequency)
      if points = 3
        setplot previous
        let supply_level = real(v(vdda))
        if supply_level > 1.5
          let worst = abs(v(x1p) - v(vcm))
          foreach node x1n s1p s1n x2p x2n s2p s2n
            let offset = abs(v($node) - v(vcm))
            if offset > worst
              let worst = offset
            end
          end
          let settle = abs(v(s1p) - v(x1n)) + abs(v(s1n) - v(x1p)) + abs(v(s2p) - v(x2n)) + abs(v(s2n) - v(x2p))
          set live_error = "$&worst"
          set settle_error = "$&settle"
        end
        setplot $acplot
      end
    end
  end
  if $live_error > 0.05
    echo "psr_codes: integrators not at their live operating point, a node is $live_error V from VCM"
    quit 1
  end
  if $settle_error > 5e-3
    echo "psr_codes: inductor currents not settled, $settle_error V across the inductors"
    quit 1
  end

  * GAINS
  * The output at 300 kHz is the supply response alone. At 300.03 kHz it holds both tones,
  * so the supply part is taken off before dividing by the input that passed the notch.
  let points = 0
  let points = length(frequency)
  if points < 3
    echo "psr_codes: ac analysis failed"
    quit 1
  end
  let out = v(x2p) - v(x2n)
  let supply_gain = mag(out[0])
  let signal_gain = mag((out[2] - out[0]) / v(notch)[2])
  if supply_gain <= 0 or signal_gain <= 0
    echo "psr_codes: ac analysis gave no gain"
    quit 1
  end
  let psr = 20 * log10(signal_gain / supply_gain)
  echo "psr_{$code}h_db = $&psr"
end
.endc
.end
