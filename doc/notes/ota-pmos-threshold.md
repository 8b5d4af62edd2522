# OTA PMOS threshold

## What was seen

The first ota1 used pfet_01v8 for the loads, the bias diode and the second stage. In an open-loop testbench at tt the bias diode (W = 2 um, L = 1 um, 10 uA) sat at a source-gate voltage of 1.24 V, and the OTA drew 70 uA with both outputs held near 0.9 V only by the load resistors.

## Cause

The regular pfet of this size needs about 1.24 V at tt and 1.32 V at the slow corner for 5 uA, against 0.74 V and 0.88 V for pfet_01v8_lvt. With 1.62 V of supply the second-stage gate could not reach the first-stage output range, and the fixed-load bias left the pair drains with no headroom.

## Fix

- Every PMOS in ota1 and ota2 is pfet_01v8_lvt (L of at least 0.35 um).
- The NMOS mirrors and tails are nfet_01v8_lvt as well, so that the tail keeps about 0.3 V at the slow corner with the pair gates at 0.9 V.
