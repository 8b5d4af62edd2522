
* OPEN-LOOP GAIN OF BOTH OTAS
op
let out1 = v(x1p) - v(x1n)
let out2 = v(x2p) - v(x2n)
let sum1 = v(s1p)
let sum2 = v(s2p)
if abs(out1) > 0.01 or abs(out2) > 0.01 or abs(sum1 - 0.9) > 0.1 or abs(sum2 - 0.9) > 0.1
  echo "ota: servo missed its operating point"
  quit 1
end

* Each gain is the OTA's output over its input with the loop closed, so it drives its real load.
alter vdiff acmag = 0
alter vdrvp acmag = 0.5
alter vdrvn acmag = 0.5
alter vdrvn acphase = 180
ac dec 10 1 2g
let gain1 = (v(x1p) - v(x1n))/(v(s1p) - v(s1n))
let gain2 = (v(x2p) - v(x2n))/(v(s2p) - v(s2n))
wrdata ota_ac.dat real(gain1) imag(gain1) real(gain2) imag(gain2)
alter vdiff acmag = 1
alter vdrvp acmag = 0
alter vdrvn acmag = 0
