# Supply ripple on VREFP

## What was seen

The loop filter's supply rejection at 300 kHz falls from 51 dB at tt to 40 dB at slow, 105 C with four units high and three low, and to 26 dB with six high and one low. The 14 dB between the two codes is the net code (1 against 5), so the ripple comes from VREFP - VREFN and not from the OTAs.

A bias-only ac deck with the lumped outer and inner DAC resistors (returned to a fixed 0.9 V summing node), the ladder and the consumer diodes gives these gains from VDDA at 300 kHz:

| Corner | VREFP (dB) | VREFN (dB) | VREFP - VREFN (dB) |
|---|---|---|---|
| tt, 27 C | -41.4 | -51.0 | -44.9 |
| tt, -20 C / 105 C | -43.1 / -38.7 | -51.9 / -50.1 | -47.0 / -41.4 |
| slow, -20 C / 105 C | -35.0 / -28.7 | -52.1 / -50.0 | -36.3 / -29.4 |
| fast, -20 C / 105 C | -45.2 / -42.5 | -51.1 / -49.6 | -51.0 / -47.1 |

With six units high and one low, the reference alone allows 50 dB only if VREFP - VREFN stays below -49.6 dB (20 log10 of 5.25/5 less 50 dB), before the inner DAC and the OTAs take their share.

## Cause

The ripple is set by the VREFP buffer's 60 uA PMOS source (MSRC), not by its feedback factor. At 1.62 V it has 0.42 V across it with a saturation voltage of 0.30 V, so its output conductance is 13.5 uS against 2 uS in the VREFN buffer (1.02 V across it). Because the DAC and the ladder take about 36 uA from VREFP, the output sink MO carries only 16 uA (gm 0.27 mS). The VREFP loop gain falls from about 2 kHz and is near unity at 300 kHz, so the injected current sees roughly 1/gm of MO and VREFP ripples at -29 dB. Replacing MSRC by an ideal 60 uA source brings VREFP to -51 dB at this corner.

The next limit is VHALF itself, at about -47 dB. It reaches VREFP twice and VREFN once, so it appears in VREFP - VREFN at full size.

## Changes tried

None of the following was adopted, and the cells are unchanged.

| Change (slow, 105 C) | VREFP - VREFN (dB) |
|---|---|
| none | -29.4 |
| 40 pF decoupling doubled, or cut to 10 pF | -29.1, -29.8 |
| tails x4 with 10 pF decoupling and 2 pF Miller | -31.5 |
| MSRC at L = 4 or 8 um (same W/L) | -34.4, -38.4 |
| PB mirror W x4 (lower saturation voltage), MSRC 32/4 | -42.0 |
| local wide-source bias with cascode, from a PB copy | -32 to -39 |
| ideal MSRC | -53.5 |
| ideal MSRC and VHALF filter cap x5 | -58.3 |

Loop gain and decoupling do not help, because the ripple at 300 kHz is set by the source's conductance over gm of MO. A cascoded source fed from its own low-overdrive bias is the direction with the most room. With ideal gate voltages it reached -56 to -67 dB, but in those runs the source was starved and VREFP sat below 1.2 V, so the figure is only a bound. In the first cut with a real bias chain, its own mirrors multiplied their ripple by the 12:1 ratio. It also needs VHALF's filter capacitor raised, which lengthens start-up (600 kOhm || 600 kOhm into the cap).
