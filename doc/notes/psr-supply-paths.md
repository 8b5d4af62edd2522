# Supply rejection of the loop filter

## What was seen

psr misses the specification's 50 dB at the slow corner (40.1 dB at 105 C, 41.7 dB at -20 C, worst of 8 samples) and passes at tt and fast. psr_codes misses at every corner and temperature, by 14 dB more than psr, because six units high and one low leave five net units where psr leaves one. The spread over the 8 mismatch samples is within 2 dB of the mismatch-free figure, so the OTAs' own rejection is not what limits.

## Cause

Two paths carry supply ripple into the DAC current, and both scale with the net number of units:

- The held codes come from latch outputs on VDDA. In dac_core the nfet reference switch (gate at D) and the steering transmission gate (nfet gate at PKB, pfet body at VDDA) are driven from VDDA, so their on-resistance moves with the supply. At the slow corner the steering gate passes 0.9 V with about 0.3 V of overdrive and is 1.7 kOhm of the 157.5 kOhm unit.
- The VREFP buffer passes ripple to VREFP. At slow, -20 C the differential reference ripple VREFP - VREFN is -37 dB at 300 kHz (VREFP -35 dB, VREFN -51 dB), against -45 dB at tt, 27 C.

We split the two with bench-only copies of the testbench (slow, -20 C, four units high, no mismatch). The deck itself keeps the real paths.

| Case | psr_db |
|---|---|
| As drawn | 43.4 |
| Ideal VREFP and VREFN at the DACs | 47.3 |
| Code levels from a clean supply | 52.5 |
| Both | 61.6 |

In amplitude the code-level path is about 3.5e-3 of the supply, the reference path 1.6e-3 and the rest (OTAs, bias currents, quantizer load) 0.8e-3, against 3.2e-3 for 50 dB. With five net units the first two grow fivefold.

## What the other blocks need

Both fixes lie outside the integrators, so nothing in ota1, ota2 or the integrator networks was changed. For 50 dB on psr_codes at slow, each of the two paths has to come down by about 20 dB at 300 kHz:

- dac_core and dac_latch: the switch on-resistance must not follow VDDA. Either the latch outputs and steering gates run from a supply that is quiet at 300 kHz, or the steering and VREFN switches are made wide enough that their share of the unit falls tenfold (below about 0.1%).
- refbuf: VREFP - VREFN ripple at 300 kHz must be below about -57 dB at slow, which needs both more loop gain there and a pull-up that does not track VDDA (a cascoded source or a PB node that follows VDDA at 300 kHz).
