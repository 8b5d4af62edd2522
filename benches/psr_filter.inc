* Loop filter with held codes for the supply-rejection benches

.param ones = 4
.param vin_ac = 1
.param vdd_ac = 1

* SUPPLY, REFERENCE AND INPUT
VDDA vdda 0 dc {vdd} ac {vdd_ac}
VBG vbg 0 1.2
RBG vbg vref 1k                               $ bandgap output impedance
* The input driver is centred on the VCM pin, as the datasheet tells its user, so the input's
* common mode carries whatever the pin carries at 300 kHz.
EINP inp_src vcm notch 0 0.5
EINN inn_src vcm notch 0 -0.5

* INPUT TONE
* The input tone drives the sources above through a bench-only series LC notch tuned to
* 300 kHz. One .ac run then carries both tones: at 300 kHz the output holds the supply
* response alone, and the input response is read 30 Hz higher.
VTONE tone 0 dc 0 ac {vin_ac}
RTONE tone notch 1
LNOTCH notch tank 1
CNOTCH tank 0 {1 / (39.47841760435743 * 300k * 300k)}     $ 4 pi^2 written out
RINP inp_src vinp 50
RINN inn_src vinn 50
CVCM vcm 0 50p                                $ the pin's design load

* BLOCKS
.include spice/bias.sp
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/quantizer.sp
XBIAS vref vrefp vrefn cm vcm ib1 ib2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 bias_vcm
XINT1 vinp vinn s1p s1n x1p x1n cm ib1 rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator1
XODAC d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ pk0 pk1 pk2 pk3 pk4 pk5 pk6 pk7 pkb0 pkb1 pkb2 pkb3 pkb4 pkb5 pkb6 pkb7
+ vrefp vrefn s1p s1n vdda 0 dac_core
XINT2 x1p x1n s2p s2n x2p x2n cm ib2 rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator2
XIDAC d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 vrefp vrefn s2p s2n vdda 0 dac2_core
XQUANT x2p x2n ck vrefp vrefn q1 q2 q3 q4 q5 q6 q7 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdda 0 quantizer
RCK ck 0 1k                                   $ clock held low

* HELD CODES
* Units 1 to ones high; the latch outputs that hold them swing from VDDA, so their
* high level is tied to it and carries the supply ripple.
RD0L d0 0 1k
RDB0H db0 vdda 1k
RPK0H pk0 vdda 1k                             $ spare parked
RPKB0L pkb0 0 1k
RD1H d1 vdda {1 <= ones ? 1k : 1T}
RD1L d1 0 {1 <= ones ? 1T : 1k}
RD2H d2 vdda {2 <= ones ? 1k : 1T}
RD2L d2 0 {2 <= ones ? 1T : 1k}
RD3H d3 vdda {3 <= ones ? 1k : 1T}
RD3L d3 0 {3 <= ones ? 1T : 1k}
RD4H d4 vdda {4 <= ones ? 1k : 1T}
RD4L d4 0 {4 <= ones ? 1T : 1k}
RD5H d5 vdda {5 <= ones ? 1k : 1T}
RD5L d5 0 {5 <= ones ? 1T : 1k}
RD6H d6 vdda {6 <= ones ? 1k : 1T}
RD6L d6 0 {6 <= ones ? 1T : 1k}
RD7H d7 vdda {7 <= ones ? 1k : 1T}
RD7L d7 0 {7 <= ones ? 1T : 1k}
RDB1H db1 vdda {1 <= ones ? 1T : 1k}
RDB1L db1 0 {1 <= ones ? 1k : 1T}
RDB2H db2 vdda {2 <= ones ? 1T : 1k}
RDB2L db2 0 {2 <= ones ? 1k : 1T}
RDB3H db3 vdda {3 <= ones ? 1T : 1k}
RDB3L db3 0 {3 <= ones ? 1k : 1T}
RDB4H db4 vdda {4 <= ones ? 1T : 1k}
RDB4L db4 0 {4 <= ones ? 1k : 1T}
RDB5H db5 vdda {5 <= ones ? 1T : 1k}
RDB5L db5 0 {5 <= ones ? 1k : 1T}
RDB6H db6 vdda {6 <= ones ? 1T : 1k}
RDB6L db6 0 {6 <= ones ? 1k : 1T}
RDB7H db7 vdda {7 <= ones ? 1T : 1k}
RDB7L db7 0 {7 <= ones ? 1k : 1T}
RPK1 pk1 0 1k
RPK2 pk2 0 1k
RPK3 pk3 0 1k
RPK4 pk4 0 1k
RPK5 pk5 0 1k
RPK6 pk6 0 1k
RPK7 pk7 0 1k
RPKB1 pkb1 vdda 1k
RPKB2 pkb2 vdda 1k
RPKB3 pkb3 vdda 1k
RPKB4 pkb4 vdda 1k
RPKB5 pkb5 vdda 1k
RPKB6 pkb6 vdda 1k
RPKB7 pkb7 vdda 1k

* DC PATHS
* Bench-only differential DC paths around each integrator set the operating point and vanish
* at 300 kHz. Each acts as a 1 kH inductor on the differential mode alone: it drives the
* integrator's differential input to its differential output's opposite at DC, and injects
* equal and opposite currents, so the summing nodes' common mode is set by the input and
* DAC resistors as in the modulator. The second spans C2 and Rz together.
BDC1 dc1 0 v = ((v(x1n) - v(x1p)) - (v(s1p) - v(s1n))) / 2
VDC1 dc1 dcl1 0
LDC1 dcl1 0 1k
FDC1P 0 s1p VDC1 1
FDC1N s1n 0 VDC1 1
BDC2 dc2 0 v = ((v(x2n) - v(x2p)) - (v(s2p) - v(s2n))) / 2
VDC2 dc2 dcl2 0
LDC2 dcl2 0 1k
FDC2P 0 s2p VDC2 1
FDC2N s2n 0 VDC2 1

* The operating point search starts from the loop filter's typical operating point. Without it
* Newton and gmin stepping failed on some mismatch samples at fast, 105 C, and the transient
* fallback ended with an integrator at a rail.
.include benches/psr_nodeset.inc

* With the clock held low each comparator's output latch keeps any state. It starts from the
* one that the integrators' output at zero gives: units 1 to 4 high (the fourth comparator's
* threshold is zero, either state would do).
.nodeset v(q1)=1.8 v(q2)=1.8 v(q3)=1.8 v(q4)=1.8 v(q5)=0 v(q6)=0 v(q7)=0
.nodeset v(xquant.qb1)=0 v(xquant.qb2)=0 v(xquant.qb3)=0 v(xquant.qb4)=0
.nodeset v(xquant.qb5)=1.8 v(xquant.qb6)=1.8 v(xquant.qb7)=1.8
