# OTA2 nulling resistor

## What was seen

ota2_loop at the fast corner gave pm_deg = 52.3 at -20 C and 54.2 at 105 C, with the loop crossing near 50 MHz.

## Cause

The nulling resistor RZ was 1.4 kOhm, close to 1/gm of the second stage (about 1 kOhm), so the Miller zero sat near 400 MHz and added little phase. The comparator inputs (140 fF per side) and the Rz branch set the output pole close to the crossing.

## Fix

RZ in ota2 is now W = 1.41 um, L = 12 um (about 3 kOhm), which moves the zero below the output pole. pm_deg is 67.8 or more at every corner. A 4.4 kOhm resistor gave 78 degrees but lifts the open-loop gain floor (gm1 times RZ) to about 3, so it was not kept.
