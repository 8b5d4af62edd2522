# Integrators

Both integrators use the same OTA topology with different sizes. The input pair is nfet_01v8_lvt on a single tail. The first stage is loaded by two pfet_01v8_lvt halves per side: MLF is biased from a fixed diode and MLC is driven by the CMFB. The second stage is a pfet common source with an nfet sink, compensated by a Miller capacitor and a res_high_po nulling resistor from each output to its own first-stage node. IBIAS feeds a diode-connected nfet that is the unit of every sink (10 uA per unit).

The CMFB senses the outputs through two res_high_po resistors of 400 kOhm, each with 100 fF in parallel, and compares their midpoint (cms) with VCM in an lvt pair. The pair's diode on the cms side drives MLC, so a high output common mode raises the first-stage nodes and turns the second stage down.

| Port | Direction | Note |
|---|---|---|
| INP, INN | in | VOUTP - VOUTN = A (VINP - VINN) |
| OUTP, OUTN | out | common mode set to VCM |
| VCM | in | CMFB reference, gate only |
| IBIAS | in | 10 uA from the bias block into a diode to VSSA |
| VDDA, VSSA | supply | |

| Branch | ota1 | ota2 |
|---|---|---|
| Tail | 40 uA | 80 uA |
| Each second stage | 60 uA | 100 uA |
| CMFB tail | 10 uA | 20 uA |
| Fixed-load bias | 10 uA | 10 uA |
| Miller capacitor | 21 x 21 um (0.9 pF) | 21 x 21 um |
| Nulling resistor | 2.1 kOhm | 3.0 kOhm |

## Capacitor banks

cap_bank1 (C1) and cap_bank2 (C2) have ports A B T0 T1 T2 T3 VDDA VSSA. A goes to the summing node and B to the OTA output side. Each bank is a fixed plate of 19 units and four switched plates of 1, 2, 4 and 8 units, so the capacitance is (19 + code)/25 of nominal. Code 6 gives 2.657 pF and 1.000 pF at tt, 27 C. The unit is 106 fF in cap_bank1 and 40 fF in cap_bank2, and every cap_bank1 plate has the perimeter-to-area ratio of its cap_bank2 twin, so one code suits both.

Each switched plate connects to A through an lvt transmission gate when its bit is high. When the bit is low, a minimum transmission gate ties the plate to B, so the idle plate carries no charge and its node never floats. Each bit has its own inverter on VDDA.

The kit's RC (Rin times the fixed plate of cap_bank2) runs from 0.748 of nominal (fast, -20 C) to 1.320 (slow, 105 C). The 16 levels cover 0.76 to 1.36 of nominal in steps of 1/(19 + code), so the largest step is 5.3% (code 0 to 1) and the worst residual over the whole range is about 2.6%. A plain binary bank cannot give both this range and steps of 4.5%. Sixteen uniform levels over a range of 1.77 need 5.1% at the low end, and the best set of four free parallel weights found by a numerical search still needs 4.8%, because the gaps of any parallel bank are symmetric about its midpoint. Binary weights were kept, since they put the nominal level exactly on code 6 and cost only about 0.2% of residual against the free weights.

## RC trim in a testbench

spice/rc_ref.sp holds a reference res_high_po with the geometry of Rin, a reference MIM that is the twin of the fixed plate of cap_bank2, the trim parameter rc_code and four bit sources scaled to {vdd} that drive nets rc_t0 to rc_t3 through 1 kOhm. It also holds a .control block, which ngspice runs before the deck's own. That block runs a one-point ac analysis at 1 MHz and takes R and C from the reference currents. With x = R C / (30 kOhm x 759.8 fF), the code is 25/x - 19 rounded to the nearest integer and clipped to 0 to 15, which is the level nearest to 1/x. The block sets the four bit sources with alter, so the deck is not parsed a second time. A deck therefore needs only:

- `.include spice/rc_ref.sp` ahead of its circuit,
- T0 to T3 of both integrators on nets rc_t0 to rc_t3,
- its analyses inside its own .control block.

The chosen code is in the variable rc_sel and the raw ratio in rc_ratio. Note that the first analysis is an ac operating point of the whole deck.

## Loop testbenches

ota1_loop and ota2_loop open each OTA's output nets from the rest of its integrator. For this, each integrator in spice/integrator1.sp and spice/integrator2.sp is an OTA plus an integrator network subcircuit, which the testbenches instantiate apart. The differential loop uses Middlebrook's double injection with a differential probe (voltage run, then current run) at the OTA outputs, combined as T = (Tv Ti - 1)/(Tv + Ti + 2). The formula was checked in a scratch deck, not kept in the project, against an exact break at an ideal gate and agreed to better than 0.01 dB.

The CMFB loop cannot be opened from outside the cell, so its voltage is injected at the CMFB pair's reference gate (the VCM pin) and T = v(cms)/(v(vcm) - v(cms)), the return ratio of that pair. A bench-only copy of ota1 with an L/C break at the cms gate (a scratch check, not kept in the project) gave 73.6 degrees at 12.0 MHz (tt, 27 C) and 71.0 degrees at 10.5 MHz (fast, 105 C), within 2 degrees of this method.

The loads are the real ones: Rin to a driven input, eight outer units of Ru1 (W = 0.69 um, L = 331 um) to VREFP and VREFN with the code held, the trimmed banks, integrator2 with the inner DAC, and 140 fF per side standing in for the seven comparator inputs. VCM and IBIAS come from bench sources. Each integrator capacitor has 1 MOhm across it for DC.

## Results

| Bench | Corner | pm_deg | pm_cm_deg | Crossing (MHz) |
|---|---|---|---|---|
| ota1_loop | tt, -20 C / 105 C | 75.5 / 72.5 | 76.6 / 74.8 | 54.8 / 41.4 |
| ota1_loop | slow, -20 C / 105 C | 83.7 / 79.2 | 79.7 / 77.2 | 50.6 / 37.9 |
| ota1_loop | fast, -20 C / 105 C | 67.0 / 65.9 | 73.0 / 72.7 | 59.4 / 45.0 |
| ota2_loop | tt, -20 C / 105 C | 74.5 / 73.9 | 87.9 / 84.7 | 51.8 / 40.4 |
| ota2_loop | slow, -20 C / 105 C | 80.2 / 79.2 | 93.7 / 89.7 | 48.2 / 37.2 |
| ota2_loop | fast, -20 C / 105 C | 67.8 / 67.9 | 81.3 / 80.4 | 55.9 / 43.4 |

| rc_trim | -20 C code | -20 C residual_pct | 105 C code | 105 C residual_pct |
|---|---|---|---|---|
| tt | 7 | 1.83 | 5 | 0.45 |
| slow | 1 | 2.74 | 0 | 1.43 |
| fast | 14 | 1.69 | 12 | 1.20 |

The residual is the larger of the two banks, each against its own resistor (Rin for C1, R2 for C2). These figures were taken with the first R2 (L = 47.44 um). R2 is now L = 34.00 um, whose head resistance is a larger share of the total. R2, Rz and Ru2 are W = 0.35 um and Rin and Ru1 W = 0.69 um, and the two widths differ by up to 1.7% over the corners, which is why C2 at slow, -20 C is 2.7% off while C1 is 1.0% off.

The open-loop figures below come from characterization decks that are not part of the project (OTA alone, inputs held at VCM through 1 kH, each output loaded by 48.16 kOhm and 0.3 pF for ota1, 31 kOhm and 0.2 pF for ota2). These were the R2 and Rz of the first NTF placement. R2 is now 34.79 kOhm, so ota1's DC gain at its real load is lower than listed (see the note on loop margin), and these decks have not been rerun. Noise is from .noise with the default solver.

| Figure | ota1 tt | ota1 slow | ota1 fast | ota2 tt | ota2 slow | ota2 fast |
|---|---|---|---|---|---|---|
| DC gain (dB) | 60.7 | 61.6 | 53.8 | 57.4 | 58.0 | 48.6 |
| GBW from the gain at 10 MHz (MHz) | 64 | 63 | 61 | 126 | 123 | 118 |
| Supply current incl. IBIAS (uA) | 190.9 | 190.0 | 191.8 | 320.4 | 318.8 | 322.8 |
| Input noise at 10 kHz (nV/rtHz) | 21.3 | 20.6 | 23.2 | 18.6 | 17.8 | 20.6 |
| Input noise at 300 kHz (nV/rtHz) | 12.7 | 11.1 | 15.4 | 8.9 | 7.9 | 10.8 |

At tt the supply power is 0.344 mW for ota1 and 0.577 mW for ota2. The gain changes by less than 1.6 dB between zero and 0.8 V of differential output at every corner.
