# Outer DAC steering switches

## What was seen

The first dac_core had regular-threshold transmission gates of W = 2 um on each side for steering and dump, and a unit spread of 0.235% (mean of 30 samples at tt), far above the 0.095% that the unit resistors alone give. The unit current was 1.80 uA against 1.905 uA.

## Cause

The steering gates pass the summing-node voltage of 0.9 V, where neither device has much drive. At tt they measured 4.3 kOhm, and at the slow corner (1.62 V, -20 C) a W = 4 um regular nfet measured 527 kOhm and the matching pfet 206 kOhm. The gate resistance was 3% of Ru1, and its threshold mismatch at small overdrive set the spread. The VREFP switch (pfet W = 4 um, 0.6 V of gate drive) added another 2.4 kOhm.

## Fix

- Steering and dump gates use nfet_01v8_lvt W = 6 um and pfet_01v8_lvt W = 12 um, L = 0.35 um, for about 0.38 kOhm at tt and 1.7 kOhm at slow.
- The VREFP switch is a pfet of W = 12 um and the VREFN switch an nfet of W = 4 um.
- Ru1 is shortened to L = 331 um so that each side, switches included, is 157.5 kOhm at tt.

The spread is now 0.089% on average over 30 samples (largest 0.144%), and the unit current is 1.906 uA.

## Supply path

The transmission gates took their drive from VDDA (nfet gate on PKB, pfet body on VDDA), so at the slow corner their resistance, 1.1% of the unit, followed the supply. A unit side of the first cut changed its current by 2.6 to 6.0%/V of VDDA at 300 kHz (the table in the supply-rejection note). The steering gate is now one lvt pfet of W = 24 um, L = 0.35 um, with its gate at VSSA when on and its well on VREFP, so its resistance does not see VDDA. With the well at 1.2 V instead of VDDA its threshold is lower, and the unit resistance at tt stays at 157.5 kOhm with Ru1 unchanged.
