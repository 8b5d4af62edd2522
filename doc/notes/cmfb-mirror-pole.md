# CMFB mirror pole

## What was seen

ota1_loop gave pm_cm_deg = 55.1 at tt, -20 C and 54.0 at 105 C, with the CMFB loop crossing near 10 MHz.

## Cause

The CMFB diodes (MD1, MD2) and the controlled loads (MLC1, MLC2) used the long load unit (W = 4 um, L = 2 um). Five such gates hang on node cmc, about 0.36 pF, against a diode gm of 50 uS. This put a pole near 22 MHz, only twice the crossing.

## Fix

MD and MLC use their own unit of W = 2 um, L = 1 um, a quarter of the gate area, while the fixed half of the load (MLF) keeps L = 2 um for gain. pm_cm_deg is now 72.7 or more at every corner and both temperature ends for ota1, and 80.4 or more for ota2.
