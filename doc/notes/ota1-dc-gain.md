# OTA1 DC gain

## What was seen

With R2 (48.16 kOhm) as the load, the open-loop DC gain of ota1 was 57.8 dB at tt against a target of 60 dB.

## Cause

The second stage set the shortfall. Its output conductance was 47 uS, of which R2 gives 20.8 uS, the second-stage pfet (L = 0.8 um) 14.7 uS, the sink 6.8 uS and the CM sense resistors 5 uS, against a gm of 0.56 mS.

## Fix

- The NMOS mirror unit is now W = 4 um, L = 2 um (same W/L, so the same headroom), which halves the sink conductance.
- The CM sense resistors are 400 kOhm.
- The second-stage pfet is W = 64 um, L = 1 um.

The gain is 60.7 dB at tt, 61.6 dB at slow and 53.8 dB at fast (105 C), and GBW stays near 64 MHz. A larger input pair (W = 80 um, L = 2 um) added only 0.4 dB and cost 10 degrees of phase margin through the larger summing-node capacitance, so it was not kept.
