* Start check of the whole-modulator decks (modulator.sp, long_record.sp): included inside their
* .control sections after the transient, which must save i(vdda). modulator_bench.inc turns device
* bypass on, and bypass once let the operating point converge falsely. At the start a live circuit
* draws 4.9 to 9.6 mA from VDDA (slow to fast); the dead state of that false operating point drew
* 0.4 A.
let start_current = abs(i(vdda)[0])
if start_current > 0.1
  echo "modulator: the operating point is not the live state, $&start_current A from VDDA"
  quit 1
end
