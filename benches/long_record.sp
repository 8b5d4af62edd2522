* Coutrim whole modulator over a long record, -3 dBFS, transistors with the calibration sequencer in co-simulation

.include spice/coutrim.sp

* cycles, warmup and tone_bin come from signoff's --at (make long-record)
.param period = 48.828125n
.param tone = {tone_bin / (cycles * period)}
.param amplitude = {0.5 * 0.8 * 10 ** (-3 / 20)}
.param offset = 0
.param edge = 150p
.csparam cycles = {cycles}
.csparam warmup = {warmup}
.csparam tone_bin = {tone_bin}
.csparam period = {period}

.include benches/modulator_bench.inc
.model cal_cosim d_cosim simulation = "$ROOT/build/rtl/coutrim_cal_cosim.so"

.control
save i(vdda) code0 code1 code2 code3 code4 code5 code6
+ xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.s2p xdut.s2n
let tstep = period / 16
let tstop = (warmup + cycles + 0.75) * period
tran $&tstep $&tstop
.include benches/modulator_start.inc
linearize code0 code1 code2 code3 code4 code5 code6
+ xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.s2p xdut.s2n
set wr_singlescale
wrdata long_record.dat code0 code1 code2 code3 code4 code5 code6
+ xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.s2p xdut.s2n
echo "$&cycles $&warmup $&tone_bin" > long_record.par
.endc
.end
