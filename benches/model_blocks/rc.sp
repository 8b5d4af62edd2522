model_blocks rc: trim code by the update rule, as-built resistors and banks at the run's temperature
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator1.sp
.include @ROOT@/spice/integrator2.sp
.include @ROOT@/spice/rc_ref.sp

vdda vdda 0 {vdd}
vhigh high 0 {vdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0.6

* FIRST INTEGRATOR NETWORK, every pin held
* Rin reads at the inputs and C1 at the summing nodes with the outputs driven, so the plates'
* parasitics to the substrate stay out of C1.
vvinp vinp 0 dc 0.9 ac 1
vvinn vinn 0 dc 0.9 ac 1
vs1p s1p 0 0.9
vs1n s1n 0 0.9
vx1p x1p 0 dc 0.9 ac 1
vx1n x1n 0 dc 0.9 ac 1
xnet1 vinp vinn s1p s1n x1p x1n rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator1_network

* SECOND INTEGRATOR NETWORK
* R2 reads at its inputs. Rz and C2 read as the series branch that the summing nodes see from the
* outputs, so Rz takes the share of the plate's parasitic that the integrator sees.
vy1p y1p 0 dc 0.9 ac 1
vy1n y1n 0 dc 0.9 ac 1
vs2p s2p 0 0.9
vs2n s2n 0 0.9
vx2p x2p 0 dc 0.9 ac 1
vx2n x2n 0 dc 0.9 ac 1
xnet2 y1p y1n s2p s2n x2p x2n rc_t0 rc_t1 rc_t2 rc_t3 vdda 0 integrator2_network

* OUTER DAC, UNITS 1 TO 7 STEERED, SPARE PARKED
vo1p o1p 0 dc 0.9 ac 1
vo1n o1n 0 dc 0.9 ac 1
xouter high high high high high 0 0 0 0 0 0 0 0 high high high
+ high 0 0 0 0 0 0 0 0 high high high high high high high
+ vrefp vrefn o1p o1n vdda 0 dac_core

* INNER DAC, SAME CODE
vo2p o2p 0 dc 0.9 ac 1
vo2n o2n 0 dc 0.9 ac 1
xinner high high high high 0 0 0 0 0 0 0 high high high vrefp vrefn o2p o2n vdda 0 dac2_core

.control
setplot const
let w = 2*pi*1e6

* RESISTORS AT THE RUN'S TEMPERATURE
option temp = @RUN_TEMP@
alter vx1p acmag = 0
alter vx1n acmag = 0
alter vx2p acmag = 0
alter vx2n acmag = 0
ac lin 1 1meg 1meg
let r_in = -0.5*(1/real(i(vvinp)) + 1/real(i(vvinn)))
let r_2 = -0.5*(1/real(i(vy1p)) + 1/real(i(vy1n)))
let r_u1 = -3.5*(1/real(i(vo1p)) + 1/real(i(vo1n)))
let r_u2 = -3.5*(1/real(i(vo2p)) + 1/real(i(vo2n)))
echo "r_in = $&r_in"
echo "r_u1 = $&r_u1"
echo "r_2 = $&r_2"
echo "r_u2 = $&r_u2"

* BANKS ALONE FROM HERE
alter vvinp acmag = 0
alter vvinn acmag = 0
alter vy1p acmag = 0
alter vy1n acmag = 0
alter vo1p acmag = 0
alter vo1n acmag = 0
alter vo2p acmag = 0
alter vo2n acmag = 0
alter vx1p acmag = 1
alter vx1n acmag = 1
alter vx2p acmag = 1
alter vx2n acmag = 1
@CANDIDATES@
echo "done = 1"
.endc
.end
