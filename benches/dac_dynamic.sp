* dac_dynamic: outer DAC charge per transition, reference kick and swap charge into the first integrator

.include spice/bias.sp
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/outer_dac.sp
.include spice/quantizer.sp

.param period = 48.828125n
.param edge = 150p

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VBG vbg 0 1.2
RBG vbg vref 1k                               $ bandgap output impedance
CVCM vcm 0 2p                                 $ input driver's sense input and wire

* STIMULUS
* Quantizer input, modulator input and SWAP follow the schedule of dac_dynamic_post.py.
.include benches/dac_dynamic_pattern.inc
RQP qp_src x2p 200                            $ OTA2 output
RQN qn_src x2n 200
RINP inp_src vinp 50
RINN inn_src vinn 50
RSWAP swap_src swap 1k
VSEL sel_src 0 {vddd}
RSEL0 sel_src sel0 1k
RSEL1 0 sel1 1k
RSEL2 0 sel2 1k

* CLOCK
VCLK clk_src 0 pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
RCLK clk_src clk 50

* RC TRIM
.include spice/rc_ref.sp

* REFERENCES, CLOCK BUFFER AND QUANTIZER
XBIAS vref vrefp vrefn vcm ib1 ib2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 bias
XCLK clk ck ckb vdda 0 clkbuf
XQUANT x2p x2n ck vrefp vrefn d1 d2 d3 d4 d5 d6 d7 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 quantizer

* OUTER DAC INTO THE FIRST INTEGRATOR
XODAC d1 d2 d3 d4 d5 d6 d7 sel0 sel1 sel2 swap ck ckb vrefp vrefn s1p s1n
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdda 0 outer_dac
XINT1 vinp vinn s1p s1n x1p x1n vcm ib1 rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator1

* SECOND INTEGRATOR'S INPUTS
* The bench holds OTA2's summing nodes at VCM, because an open-loop second integrator would
* leave its range within a few cycles. R2 and the inner DAC are the real ones, and OTA2 is
* kept, inputs held, as the load of IB_OTA2.
VS2P s2p 0 0.9
VS2N s2n 0 0.9
XNET2 x1p x1n s2p s2n s2p s2n rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator2_network
XIDAC q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn s2p s2n vdda 0 dac2_core
XOTA2 s2p s2n o2p o2n vcm ib2 vdda 0 ota2

* WIRE ESTIMATES
CWS1P s1p 0 30f $ outer DAC to the OTA1 summing node, 300 um
CWS1N s1n 0 30f
CWREFP vrefp 0 50f $ reference rails to both DACs and the ladder, 500 um
CWREFN vrefn 0 50f

.options klu

* INTEGRATOR START
* X1 starts 0.45 V below zero with the summing nodes at VCM, because the latches' power-up code
* drives X1 up by about 0.5 V in the first cycle. It then sits near zero, where OTA1 has its full gain.
.ic v(x1p) = 0.675 v(x1n) = 1.125 v(s1p) = 0.9 v(s1n) = 0.9

.control
save x1p x1n vrefp vrefn q1 q2 q3 q4 q5 q6 q7 xodac.pk0 xodac.pk1
* The edges set the step. A 1 ns limit took 40 % more points and moved the figures by 3 % at most.
tran 1n $&stop_time 0 5n
set wr_singlescale
wrdata dac_dynamic.dat x1p x1n vrefp vrefn q1 q2 q3 q4 q5 q6 q7 xodac.pk0 xodac.pk1
.endc
.end
