* Coutrim loop filter, input-referred supply rejection from 1 kHz to 10 MHz, four units high and three low

.include spice/rc_ref.sp
.include benches/psr_filter.inc
.option klu

.control
alterparam vin_ac = 0
reset
ac dec 10 1k 10meg
let supply_gain = mag(v(x2p) - v(x2n))
set supplyplot = "$curplot"
alterparam vin_ac = 1
alterparam vdd_ac = 0
reset
ac dec 10 1k 10meg
let signal_gain = mag((v(x2p) - v(x2n)) / v(notch))
let psr_db = 20 * log10(signal_gain / {$supplyplot}.supply_gain)
set wr_singlescale
wrdata psr_sweep.dat psr_db
meas ac psr_1k find psr_db at=1k
meas ac psr_100k find psr_db at=100k
echo "psr_1k_db = $&psr_1k"
echo "psr_100k_db = $&psr_100k"
.endc
.end
