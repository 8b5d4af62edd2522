model_blocks dynamic: outer DAC charge per transition, reference activity and swap charge, codes driven
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bias.sp
.include @ROOT@/spice/integrator1.sp
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/spice/outer_dac.sp
.param trim_code = @TRIM_CODE@
.param period = 48.828125n
.param edge = 150p

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vbg vbg 0 1.2
rbg vbg vref 1k                               $ bandgap output impedance
cvcm vcm 0 2p                                 $ input driver's sense input and wire

* TRIM BITS
vtrim0 rc_t0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 rc_t1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 rc_t2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 rc_t3 0 {vdd*floor(trim_code/8)}

* STIMULUS
* The comparator outputs, the modulator input and SWAP follow the schedule of the dac_dynamic testbench.
* Each comparator output changes 1 ns after the rising edge with 200 ps ramps, behind 1 kOhm.
@PATTERN@
rinp inp_src vinp 50
rinn inn_src vinn 50
rswap swap_src swap 1k
vsel sel_src 0 {vddd}
rsel0 sel_src sel0 1k
rsel1 0 sel1 1k
rsel2 0 sel2 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
rclk clk_src clk 50

* REFERENCES, CLOCK BUFFER AND THE QUANTIZER'S STATIC LOADS
* The comparators are left out. Their bias outputs go into diodes like their own and the ladder stays
* on the references, so their kickback onto the references is the part that is missing.
xbias vref vrefp vrefn vcm ib1 ib2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 bias
xclk clk ck ckb vdda 0 clkbuf
xladder vrefp t11 t10 t09 t08 t07 vrefn 0 ladder
.subckt bias_load IBIAS
xd IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xlc1 ibc1 bias_load
xlc2 ibc2 bias_load
xlc3 ibc3 bias_load
xlc4 ibc4 bias_load
xlc5 ibc5 bias_load
xlc6 ibc6 bias_load
xlc7 ibc7 bias_load
* Seven comparators' clock pins, 9 to 16 fF each in a small-signal run at tt, clock high and low.
cck ck 0 90f
cd1 d1 0 5f                                   $ comparator output wire
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f

* OUTER DAC INTO THE FIRST INTEGRATOR
xodac d1 d2 d3 d4 d5 d6 d7 sel0 sel1 sel2 swap ck ckb vrefp vrefn s1p s1n
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdda 0 outer_dac
xint1 vinp vinn s1p s1n x1p x1n vcm ib1 rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator1

* SECOND INTEGRATOR'S INPUTS, held at VCM as in dac_dynamic
vs2p s2p 0 0.9
vs2n s2n 0 0.9
xnet2 x1p x1n s2p s2n s2p s2n rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator2_network
xidac q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vrefp vrefn s2p s2n vdda 0 dac2_core
xota2 s2p s2n o2p o2n vcm ib2 vdda 0 ota2

* WIRE ESTIMATES
cws1p s1p 0 30f $ outer DAC to the OTA1 summing node, 300 um
cws1n s1n 0 30f
cwrefp vrefp 0 50f $ reference rails to both DACs and the ladder, 500 um
cwrefn vrefn 0 50f

.options klu

* X1 starts 0.45 V below zero, as in dac_dynamic, to sit near zero after the power-up code.
.ic v(x1p) = 0.675 v(x1n) = 1.125 v(s1p) = 0.9 v(s1n) = 0.9

.control
save x1p x1n vrefp vrefn q1 q2 q3 q4 q5 q6 q7 xodac.pk0 xodac.pk1
tran 1n @STOP@ 0 5n
set wr_singlescale
wrdata dynamic.dat x1p x1n vrefp vrefn q1 q2 q3 q4 q5 q6 q7 xodac.pk0 xodac.pk1
echo "done = 1"
.endc
.end
