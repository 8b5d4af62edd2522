* Coutrim whole modulator, -3 dBFS at fs/256, transistors with the calibration sequencer in co-simulation

.include spice/coutrim.sp

.param period = 48.828125n
.param tone = {1 / (256 * period)}
.param amplitude = {0.5 * 0.8 * 10 ** (-3 / 20)}
.param offset = 0
.param edge = 150p

.include benches/modulator_bench.inc
.model cal_cosim d_cosim simulation = "$ROOT/build/rtl/coutrim_cal_cosim.so"

.control
save i(vdda) v(vdda) code0 code1 code2 code3 code4 code5 code6 sel0 sel1 sel2 swap
+ xdut.xodac.q0 xdut.xodac.pk0 xdut.xodac.pk1 xdut.xodac.pk2 xdut.xodac.pk3
+ xdut.xodac.pk4 xdut.xodac.pk5 xdut.xodac.pk6 xdut.xodac.pk7
* a sixteenth of a period for the sampled record
tran 3.0517578125n 17.224u
.include benches/modulator_start.inc
meas tran supply_current avg i(vdda) from=4.7119u to=17.2119u
meas tran supply_voltage avg v(vdda) from=4.7119u to=17.2119u
let power = -1e3 * supply_current * supply_voltage
echo "power_mw = $&power"
linearize code0 code1 code2 code3 code4 code5 code6 sel0 sel1 sel2 swap
+ xdut.xodac.q0 xdut.xodac.pk0 xdut.xodac.pk1 xdut.xodac.pk2 xdut.xodac.pk3
+ xdut.xodac.pk4 xdut.xodac.pk5 xdut.xodac.pk6 xdut.xodac.pk7
set wr_singlescale
wrdata modulator.dat code0 code1 code2 code3 code4 code5 code6 sel0 sel1 sel2 swap
+ xdut.xodac.q0 xdut.xodac.pk0 xdut.xodac.pk1 xdut.xodac.pk2 xdut.xodac.pk3
+ xdut.xodac.pk4 xdut.xodac.pk5 xdut.xodac.pk6 xdut.xodac.pk7
.endc
.end
