# Supply rejection of the loop filter

Two paths carried supply ripple into the DAC current, and both scale with the net number of units high. psr holds four units high and three low (one net unit), psr_codes six high and one low, and one high and six low (five net units). Both paths are now cut at their cause, in the DAC switches and in the reference drivers.

## Results

Figures are input-referred rejection at 300 kHz. The first cut's are the worst of 8 samples (CI run). The present ones are sample 1 only, from the decks run alone with signoff's header for that corner and sample (`.option seed=1`, one thread); the 8-sample rows were not run to the end on the final circuit, because single runs took from 18 s to over 300 s of CPU (see the note on the testbench operating point).

| Corner | psr_db, first cut | psr_db, sample 1 | psr_6h_db / psr_1h_db, first cut | psr_6h_db / psr_1h_db, sample 1 |
|---|---|---|---|---|
| tt, -20 C | 53.7 | 69.2 | 39.8 / 39.9 | not finished in 300 s |
| tt, 105 C | 51.2 | 69.1 | 37.5 / 37.5 | 57.3 / 58.2 |
| slow, -20 C | 41.7 | 68.7 | 27.5 / 27.3 (7 of 8) | 55.2 / 54.6 |
| slow, 105 C | 40.1 | 64.7 | 26.1 / 26.2 | 52.4 / 53.1 (sample 2: 52.7 / 53.6) |
| fast, -20 C | 61.4 (7 of 8) | 70.9 | 48.2 / 48.0 (7 of 8) | 58.8 / 59.5 |
| fast, 105 C | 58.5 | 74.1 | 44.8 / 44.7 | 63.4 / 65.2 |

At tt, -20 C psr_codes did not finish within the CPU limit set for these runs (samples 1 and 2). An earlier version of the drivers (MA and MB of W = 10 um, MO of m = 10, no zero resistor) gave, over all 8 samples at slow (`signoff sim signoff/coutrim.toml psr --corner slow`, and psr_codes likewise, 2 ms power-up step, 0.4 s), psr from 62.3 to 72.8 dB and psr_codes from 52.2 to 56.5 dB, so the mismatch spread is about 10 dB for psr and 4 dB for psr_codes, with the worst samples near the sample-1 figures above.

## Code-level path

The held codes come from latch outputs on VDDA. In the first cut the nfet reference switch to VREFN (gate at D) and the steering transmission gate (nfet gate at PKB, pfet body at VDDA) were driven from VDDA, so their on-resistance moved with the supply. Now:

- the steering gate is a single lvt pfet with its gate at VSSA when on and its well on VREFP;
- the VREFP switch keeps its gate at VSSA when on, with its well on VREFP instead of VDDA;
- the VREFN switch is an lvt nfet of W = 24 um, 80 Ohm or 0.05% of the unit, so its share of the unit is too small for the VDDA gate level to matter.

The table gives the change of one unit side's current per volt of VDDA at 300 kHz, with ideal references, the summing node at 0.9 V and the gates held at VDDA or VSSA (build-only deck of one unit side of each kind).

| Corner | N side to VREFN, first cut / now (%/V) | P side to VREFP, first cut / now (%/V) |
|---|---|---|
| tt, -20 C | 2.64 / 0.044 | 2.26 / 0 |
| tt, 27 C | 2.63 / 0.051 | 2.34 / 0 |
| tt, 105 C | 2.69 / 0.060 | 2.49 / 0 |
| slow, -20 C | 6.00 / 0.158 | 2.75 / 0 |
| slow, 105 C | 4.77 / 0.172 | 3.18 / 0 |
| fast, -20 C | 1.83 / 0.021 | 1.80 / 0 |
| fast, 105 C | 2.05 / 0.032 | 2.02 / 0 |

The P side has no device terminal on VDDA any more. The unit resistance at tt is 157.0 kOhm on the N side and 157.5 kOhm on the P side, as in the first cut, so Ru1 is unchanged. The inner DAC's switches were changed the same way.

## Reference path

The VREFP - VREFN ripple at 300 kHz fell from -29.4 dB to -54.7 dB at slow, 105 C and is below -54 dB at every corner (the table in the note on supply ripple on VREFP and VREFN).

## How the paths were split in the first cut

We split the two paths with bench-only copies of the testbench (slow, -20 C, four units high, no mismatch). The deck itself keeps the real paths.

| Case | psr_db |
|---|---|
| As drawn | 43.4 |
| Ideal VREFP and VREFN at the DACs | 47.3 |
| Code levels from a clean supply | 52.5 |
| Both | 61.6 |

In amplitude the code-level path was about 3.5e-3 of the supply, the reference path 1.6e-3 and the rest (OTAs, bias currents, quantizer load) 0.8e-3, against 3.2e-3 for 50 dB.

