* Whole-modulator testbench around coutrim: supplies, input, clock, RC trim, calibration logic.
* The including deck sets period, edge, tone, amplitude and offset and defines the cal_cosim model.

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VBG vbg 0 1.2
RBG vbg vref 1k                               $ bandgap output impedance
CVCM vcm 0 2p                                 $ input driver's sense input and wire

* INPUT DRIVER
* Differential sine about its own 0.9 V, starting at phase 0 at t = 0. A differential offset rises
* from 0 to its value by the first rising edge, so that every run starts from the operating point
* of a zero input.
VINP inp_sine 0 sin(0.9 {amplitude} {tone} 0 0 0)
VINN inn_sine 0 sin(0.9 {-amplitude} {tone} 0 0 0)
VOFP inp_src inp_sine pwl(0 0 {period / 2} {0.5 * offset})
VOFN inn_src inn_sine pwl(0 0 {period / 2} {-0.5 * offset})
RINP inp_src vinp 50
RINN inn_src vinn 50

* CLOCK
* First rising edge at half a period
VCLK clk_src 0 pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
RCLK clk_src clk 50

* RC TRIM
* The code comes from the kit's R and C at this corner, on nets rc_t0 to rc_t3.
.include spice/rc_ref.sp

* MODULATOR
XDUT vinp vinn vref vcm clk rc_t0 rc_t1 rc_t2 rc_t3 sel0 sel1 sel2 swap
+ code0 code1 code2 code3 code4 code5 code6 vdda 0 coutrim

* CALIBRATION LOGIC
* Kit cells on VDDD stand for the logic's input and output stages.
XBCK clk 0 0 vddd vddd clk_l sky130_fd_sc_hd__buf_2
XBC0 code0 0 0 vddd vddd code0_l sky130_fd_sc_hd__buf_1
XBC1 code1 0 0 vddd vddd code1_l sky130_fd_sc_hd__buf_1
XBC2 code2 0 0 vddd vddd code2_l sky130_fd_sc_hd__buf_1
XBC3 code3 0 0 vddd vddd code3_l sky130_fd_sc_hd__buf_1
XBC4 code4 0 0 vddd vddd code4_l sky130_fd_sc_hd__buf_1
XBC5 code5 0 0 vddd vddd code5_l sky130_fd_sc_hd__buf_1
XBC6 code6 0 0 vddd vddd code6_l sky130_fd_sc_hd__buf_1
VRST rst_src 0 pwl(0 0 {0.75 * period} 0 {0.75 * period + edge} {vddd})
VCAL cal_src 0 {vddd}
ABRIN [clk_l rst_src cal_src code6_l code5_l code4_l code3_l code2_l code1_l code0_l]
+ [dclk drst dcal dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic_in
AUCAL [dclk drst dcal dc6 dc5 dc4 dc3 dc2 dc1 dc0] [dsel2 dsel1 dsel0 dswap] cal_cosim
ABROUT [dsel2 dsel1 dsel0 dswap] [sel2_l sel1_l sel0_l swap_l] logic_out
XBS0 sel0_l 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
XBS1 sel1_l 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
XBS2 sel2_l 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_2
XBSW swap_l 0 0 vddd vddd swap sky130_fd_sc_hd__buf_2
.model logic_in adc_bridge(in_low = {0.45 * vddd} in_high = {0.55 * vddd} rise_delay = 10p fall_delay = 10p)
.model logic_out dac_bridge(out_low = 0 out_high = {vddd} t_rise = 100p t_fall = 100p)

* KLU cuts the time of this transient. A 1 TOhm shunt from every node to ground gives the
* inner nodes of the select logic's transistor stacks, which float whenever their stack is off,
* a defined voltage: without it Newton took about 27 iterations a time point once a unit was
* under calibration, with it about 5, and the run is six times shorter. It draws 1.8 pA at most
* from any node, against the 1.9 uA of a DAC unit.
* Device bypass skips the evaluation of a transistor whose terminals did not move, which most of
* the latches and logic do for most of a cycle. A charge tolerance of 0.1 fC (ngspice's default
* is 0.01 fC) lets the steps grow on the small internal nodes of the latches. Together they take
* about 40% off the transient. Against a run at reltol = 1e-4, the integrator's step a half cycle
* is as close as with the defaults (0.14 mV rms against 0.12 mV, over 37 half cycles); a charge
* tolerance of 0.3 fC, reltol = 2e-3 or a step cap above the print step lost that accuracy.
* Bypass once let the operating point converge falsely (an inverter with 0 V in at mid-rail, the
* references collapsed and 0.4 A from VDDA), so both decks that include this file check the supply
* current at the start (modulator_start.inc).
.options klu rshunt=1e12 bypass=1 chgtol=1e-13

* INITIAL STATE
* The integrators start reset. Every latch starts in a set state: with the clock low the DAC
* flip-flops' masters and the comparators' output latches hold any state, their metastable
* point included, and the operating point search found that one at fast: the DAC switches then
* sat half on between the references, 0.41 A flowed from VDDA and VREFP fell to 0.67 V. The
* flip-flops start at code 0, the comparators at the code of a zero input.
* The clock buffer starts at a low clock. With the buffered VCM pin and the wider comparators,
* bypass let the search at fast end with CK at 0.80 V for a 0 V clock, the references collapsed
* and 0.47 A from VDDA; without bypass, and with these two levels, it finds the live state.
.ic v(xdut.ck) = 0 v(xdut.ckb) = {vdd}
.ic v(xdut.x1p) = 0.9 v(xdut.x1n) = 0.9 v(xdut.x2p) = 0.9 v(xdut.x2n) = 0.9
.ic v(xdut.xodac.xdata0.m1) = 0 v(xdut.xodac.xdata1.m1) = 0 v(xdut.xodac.xdata2.m1) = 0
.ic v(xdut.xodac.xdata3.m1) = 0 v(xdut.xodac.xdata4.m1) = 0 v(xdut.xodac.xdata5.m1) = 0
.ic v(xdut.xodac.xdata6.m1) = 0 v(xdut.xodac.xdata7.m1) = 0
.ic v(xdut.xodac.xpark0.m1) = 0 v(xdut.xodac.xpark1.m1) = 0 v(xdut.xodac.xpark2.m1) = 0
.ic v(xdut.xodac.xpark3.m1) = 0 v(xdut.xodac.xpark4.m1) = 0 v(xdut.xodac.xpark5.m1) = 0
.ic v(xdut.xodac.xpark6.m1) = 0 v(xdut.xodac.xpark7.m1) = 0
.ic v(xdut.xquant.qb1) = 0 v(xdut.xquant.qb2) = 0 v(xdut.xquant.qb3) = 0
.ic v(xdut.d4) = 0 v(xdut.d5) = 0 v(xdut.d6) = 0 v(xdut.d7) = 0
* The VCM pin, the tap, the pin buffer's inner nodes, the references with their sense taps and the
* reference drivers' source bias start near their operating point. Without them the search with
* bypass can end in a dead state (0.35 to 0.45 A from VDDA, VREFP near 0.55 V, the drivers' source
* diode PD pulled low); with them it finds the live state at every corner.
.nodeset v(vcm) = 0.9 v(xdut.cm) = 0.9
.nodeset v(xdut.xbias.xvcm.tail) = 1.15 v(xdut.xbias.xvcm.d1) = 0.52 v(xdut.xbias.xvcm.y) = 0.52
.nodeset v(xdut.vrefp) = 1.2 v(xdut.vrefn) = 0.6 v(xdut.xbias.fbp) = 0.6 v(xdut.xbias.fbn) = 0.3
.nodeset v(xdut.xbias.xbufp.pd) = {vdd - 0.65} v(xdut.xbias.xbufn.pd) = {vdd - 0.65}
.nodeset v(xdut.xbias.pt) = {vdd - 0.75} v(xdut.xbias.nf) = 0.67

