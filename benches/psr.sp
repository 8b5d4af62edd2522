* Coutrim loop filter, input-referred supply rejection at 300 kHz, four units high and three low

.include spice/rc_ref.sp
.include benches/psr_filter.inc
.option klu

.control
set bench = psr
.include benches/psr_measure.inc
echo "psr_db = $&psr"
.endc
.end
