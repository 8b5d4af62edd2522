* Coutrim loop filter, input-referred supply rejection at 300 kHz, six units high and one high

.include spice/rc_ref.sp
.include benches/psr_filter.inc
.option klu

.control
* Each code is a new operating point.
set bench = psr_codes
foreach code 6 1
  alterparam ones = $code
  reset
  .include benches/psr_measure.inc
  echo "psr_{$code}h_db = $&psr"
end
.endc
.end
