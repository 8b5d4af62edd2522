# Outer DAC in motion

The dac_dynamic bench drives the outer DAC through a fixed sequence of codes and reads every charge it delivers from the first integrator's output. Everything on the path is the real circuit: the bias block with its VREFP and VREFN drivers, the clock buffer, the quantizer (whose comparators decide the codes from a stepped input behind 200 Ohm), dac_select and the sixteen latch pairs, dac_core into integrator1 with its trimmed C1 bank, and dac2_core. Only the second integrator's summing nodes are held at 0.9 V by the bench, because an open-loop second integrator would leave its range within a few cycles. R2 (the real network) and the inner DAC load them, and OTA2 is kept, inputs held, as the load of its bias output. The modulator input, a differential level behind 50 Ohm, is zero except in the swap segment, where it balances code 4 so that X1 stays flat around the swap events.

## Sequence and measurement

| Segment | Codes | Input (DAC units) | Windows skipped + used |
|---|---|---|---|
| toggle1 | 4, 3, 4, 3, 4 | 0 | 3 + 2 |
| toggle5 | 2, 6, 1, 6 | 0 | 2 + 2 |
| pairs | 2, 4, 3, 3, 4, 4 | 0 | 2 + 4 |
| hold4 | 4 | 0 | 0 + 1 |
| swap | 4 held, SEL = 1, SWAP 0, 1, 1, 0, 0 | 1 | 1 + 4 |

One more cycle closes the last window, so a run is 23 periods (1.12 us). A window runs from 0.75 to 1.75 periods after a rising edge, so that it holds one falling edge, a quarter period after its start, and no edge at its ends. The step of X1P - X1N over each window is fitted, over the quiet windows (no transition, no swap, unit 1 in use), to the input, the DAC value (a quarter of the old code and three quarters of the new), X1 itself (finite OTA gain) and a constant. There are exactly four quiet windows: the two quiet windows of pairs at codes 3 and 4, hold4 at code 4 with X1 about 65 mV lower, and the quiet window of swap with the unit in use and the input at one unit. The post script refuses a run in which they do not fix the fit. The DAC coefficient is I_unit T, and every window's residual is read in that unit.

The bench starts from the DC operating point with the supplies at their level, so there is no supply ramp to wait for. X1 is started 0.45 V below zero with both summing nodes at VCM (an initial condition only), because the latches' power-up code drives X1 up by about 0.5 V in the first cycle. Without it X1 sat between +0.8 and +1.2 V for the whole run, where OTA1 is compressed and the fit's finite-gain term reached 0.2 % of X1 a cycle. The references settle within three windows of the first edges (VREFP - VREFN within 50 uV of its toggle1 level from window 3 on at tt), so toggle1 skips three windows in place of the former 64-cycle settle. The skipped codes of toggle5 and pairs bring X1 back near its toggle1 level (the spread of the three segment means is printed as `toggle_x1_spread_mv`, 31 mV at tt), because the finite-gain term, fixed by four windows only, would otherwise move the transition figure. The transient runs with a 5 ns largest step, since the step is set by the clock, comparator and latch edges, and a 1 ns limit only added points between them.

- `transition_ppm` is the slope of the mean residual against the unit transitions per window over pairs, toggle1 and toggle5 (0.5, 1 and 5 a window), which all average to zero input and zero DAC value. It is the charge that a unit transition adds in either direction, so it is the part that does not cancel between a rise and a fall, and it includes charge that reaches the integrator late through the references.
- `rise_delay_ps` and `fall_delay_ps` are the mean residuals of rising and falling windows in toggle1, read as the delay of an ideal step after the falling clock edge.
- `ref_activity_ppm` is the spread of VREFP - VREFN, averaged over each window, across the toggle and hold segments, relative to its mean and divided by 5, the largest step in transitions per window in the sequence. `vref_hold_mv` is the level in hold4.
- `vrefp_kick_mv` and `vrefn_kick_mv` are the largest deviations of each rail from its mean over the used windows of toggle5.
- `swap_park_ppm` and `swap_return_ppm` are the residuals of the window where SWAP parks unit 1 and of the one where it returns it, less what the change from the unit's current to the spare's explains (a quarter period of the old state and three quarters of the new). `swap_ppm` is the larger in size, and `spare_minus_unit_ppm` is the spare's current less the unit's, from the quiet windows of the swap segment.

The post script is tested on a synthetic run with known edge delays, swap charges, reference levels and kicks, and the schedule is checked for equal rises and falls in every toggle segment and for a quiet and an event window in both swap states.

## Limits

Each limit is the error size whose in-band power, in an ideal run of the model at -3 dBFS (2^16 cycles), is -86 dBFS. The long-record loop gives 77.7 dB, or -80.7 dBFS of noise, and 68 dB at -3 dBFS allows -71 dBFS, which leaves -71.5 dBFS for everything that is not the ideal loop. The three dynamic DAC errors together get a tenth of it (-81.5 dBFS), or -86 dBFS each. Each error is a charge per cycle in units of I_unit T, which adds to the DAC value directly.

| Row | Error sequence in the model | Limit |
|---|---|---|
| dac_transition | charge times the unit transitions at each edge | 1600 ppm |
| dac_reference_activity | relative reference change times the unit transitions, times the DAC value | 85 ppm |
| dac_swap_charge | charge at every change of SWAP, from the calibration sequencer | 2800 ppm |

The reference row assumes that VREFP - VREFN follows the transition count within the cycle. The real drivers recover within a few cycles, so part of the in-band error is rejected, and the row is therefore conservative by the rejection of the drivers at in-band frequencies, which this bench does not measure. `model.budget` computes the limits and `tests/test_budget.py` checks the rows against it.

## Results

Runs of `signoff sim signoff/coutrim.toml dac_dynamic --corner CORNER -j 1 --out build/sim_dyn_CORNER` (one run a corner, no mismatch, the corner's own temperature) on the circuits as they stand, with the drawn outer DAC core (extracted with wire capacitance) and every other block from its schematic. A later run of the tree with the differential-only supply-rejection paths gave the same figures to four digits. CPU time is user time of the whole command from `/usr/bin/time`, simulation and post script included. CI makes one run at each of the three corners.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| transition_ppm | 1544 | 2557 | 712 | 1600 |
| rise_delay_ps / fall_delay_ps | 6393 / 6506 | 7468 / 7608 | 6044 / 6152 | |
| ref_activity_ppm | 569 | 566 | 591 | 85 |
| vrefp_kick_mv / vrefn_kick_mv | 5.63 / 6.53 | 4.96 / 5.55 | 6.12 / 7.98 | |
| swap_ppm (park / return) | 2483 / 948 | 3424 / 1965 | 2037 / 106 | 2800 |
| spare_minus_unit_ppm | 43 | 42 | 18 | |
| toggle_x1_spread_mv | 31.1 | 30.3 | 31.4 | |
| CPU time of the run | 109 s | 115 s | 94 s | |

A second run at tt took 113 s, so the times move by a few percent with the load of the machine. The CI run of fd42d5d, on the drawn core with the unit ends at twice the metal pitch (below), read transition_ppm 1578, 2498 and 815, ref_activity_ppm 540, 539 and 558 and swap_ppm (park) 2149, 3075 and 1667 at tt, slow and fast. The former sequence (64 settle cycles and about 250 windows) took 893 to 1030 s a run.

## Drawn core against schematic

The same bench at tt with `--schematic` (every block, the outer DAC core included, from its schematic):

| Figure at tt | drawn core | schematic core |
|---|---|---|
| transition_ppm | 1544 | 1601 |
| rise_delay_ps / fall_delay_ps | 6393 / 6506 | 5389 / 5484 |
| ref_activity_ppm | 569 | 357 |
| vrefp_kick_mv / vrefn_kick_mv | 5.63 / 6.53 | 3.55 / 5.27 |
| swap_ppm (park / return) | 2483 / 948 | 680 / 791 |
| spare_minus_unit_ppm | 43 | 11 |

The drawn core's wiring delays both edges by about 1 ns, raises the reference kicks and the activity by half, and triples the charge of a park. The park's charge is the one that misses its limit. In the extracted netlist (capacitance of the CI run of c9721d1) PK1 couples 1.76 fF to OUTP and AP1 together but 1.79 fF to OUTN and AN1, PKB1 0.40 against 0.47 fF, and AP1 carries 21.1 fF in all against 23.1 fF on AN1: the P and N resistors of a unit sit in different columns, so their routes to the switch rows differ. On a 1.8 V gate swing a few hundredths of a fF of imbalance is a few hundred ppm of I_unit T, so the next fix is to draw the P and N routes of each unit alike, as well as to let PK and PKB switch together. As a check of this reading, the deck of the CI run of 946e747 at slow was run again with every capacitance from a PK or PKB net to OUTP and APk replaced by the mean of it and its counterpart to OUTN and ANk in the extracted netlist; nothing else changed. The park then read 2724 ppm against 3424 ppm (return 1862 against 1965 ppm), and the transition and reference figures stayed within 0.1 ppm. The rest of the excess over the schematic's 680 ppm is not explained by these couplings; the 2 fF between AP and AN is the next suspect.

## Where the park's charge sits, and the wider channels

Three more runs of the slow deck that signoff wrote for the tree of 3417da8 (`signoff sim signoff/coutrim.toml dac_dynamic --corner slow`), each with one change to the extracted dac_core and post-processed by the bench's own script, read the park as follows (3424 ppm as drawn):

| Change to the extracted core at slow | park ppm | return ppm |
|---|---|---|
| none | 3424 | 1965 |
| every capacitance on AP0, AN0, AP1 and AN1 removed | 1868 | 1159 |
| AP0 and AN0 given as much capacitance as AP1 and AN1 | 3421 | 2017 |
| every capacitance on OUTP and OUTN inside the core removed | 2945 | 2176 |

The wiring of the swapped units' resistor ends carries about half of the park's charge, and the difference between the spare's and unit 1's ends none of it. Of unit 1's 21 to 23 fF, 7.55 fF was between its own P and N ends and 2.3 to 4.2 fF to the next units' ends. The third attempt at the row drew the tracks and channels of the unit ends at twice the metal pitch (layout note). The same slow bench on the new layout read park 3075 ppm, return 1927 ppm, transition 2498 ppm and reference activity 539 ppm (before: 3424, 1965, 2557 and 566). The row still misses at slow. Two more runs of the new layout's slow deck split what is left: without the P to N coupling inside units 0 and 1 the park read 2997 ppm, and without their ends' capacitance to VSSA, VREFP, OUTP and OUTN 3039 ppm. No single capacitance carries the charge; it is spread over the ends' couplings to each other, to the neighbouring units and to PK and PKB, so a further step would be a layout that shortens the ends altogether, with the steering switches at the array's edge, rather than more spacing.

## Short against long sequence

The long sequence was run at tt on the same tree, once as it was (start X1 = 0, 1 ns largest step, static fit over its 43 quiet windows) and once with the new start of X1, both with ngspice on the deck that signoff wrote and post-processed by the long sequence's own script. The short deck was also run once with the 1 ns step. The CPU times of the two middle columns are ngspice alone.

| Figure at tt | long, X1 from 0 | long, new start | short, 1 ns step | short (the bench) |
|---|---|---|---|---|
| transition_ppm | 1869 | 1623 | 1566 | 1544 |
| rise_delay_ps / fall_delay_ps | 6508 / 6566 | 6396 / 6473 | 6379 / 6485 | 6393 / 6506 |
| ref_activity_ppm | 585 | 586 | 563 | 569 |
| vrefp_kick_mv / vrefn_kick_mv | 5.35 / 6.47 | 5.40 / 6.41 | 5.65 / 6.58 | 5.63 / 6.53 |
| swap_ppm (park / return) | 1971 / 448 | 2332 / 839 | 2409 / 932 | 2483 / 948 |
| CPU time | 1179 s | 1151 s | 109 s | 109 s |

Against the long sequence with the same start, the short bench reads the transition charge 5 % lower, the reference activity 3 % lower and the swap charge 6 % (park) and 13 % (return) higher, and the 5 ns step accounts for at most 3 % of each. The swap figures differ most because the short bench has one window of each event where the long one averaged several. These differences are well below the margins by which the rows pass or fail, except dac_transition at tt, which the short bench puts 56 ppm under its limit and the long one 23 ppm over it. That row should therefore be read as marginal at tt.

The start of X1 mattered more than the length. With X1 between +0.8 and +1.2 V, the long sequence's fit took 0.19 % of X1 a cycle as the finite-gain term, and because X1 fell by about 190 mV from toggle1 to toggle5, the transition figure was 1869 ppm with that term and 363 ppm without it. With X1 near zero it is 0.15 % a cycle in the long run and 0.39 % in the short one, whose four quiet windows fix it less well. The short figure moves little with it only because the segment means of X1 lie within 31 mV of each other.

## Findings

**The references follow the switching pattern.** VREFP - VREFN now recovers from a change of the toggle pattern within three to four windows, but it swings with the pattern itself. In pairs, with a transition in every other window, alternate windows sit at 598.9 and 597.2 mV, while toggle1 and the holds sit at 598.0 to 598.1 mV (long run at tt), and toggle5 kicks the rails by 5 to 8 mV. The spread per unit transition is 563 to 591 ppm against 85 ppm, at every corner. Since the transition count follows the signal (H2) and the shaped noise, the DAC gain is modulated in band, as in the design review's finding F2 (Review of the first circuit). The cause is in the reference drivers and their decoupling, and the fix belongs there: the rails must hold VREFP - VREFN to about 85 ppm per unit transition a cycle for every pattern, and this bench must be rerun on the result.

**Rise and fall are not equal.** The fall lags the rise after the falling clock edge by 77 ps in the long run at tt (6396 and 6473 ps). The short bench's rise and fall delays carry any error of the fit's constant with opposite signs, so there only their mean is reliable, while the transition figure, a slope, is free of it. Each transition therefore leaves the difference, as a fraction of T, in the integrator (77 ps is 1580 ppm of I_unit T), and the charge per transition is the same in toggle1, toggle3 and toggle5 (1575, 1574 and 1606 ppm in the long run), so it comes from the edges and not from the activity. The figure misses its limit at slow and is marginal at tt. The latch pair's output inverters and the break-before-make reference switches set both edges, so this fix is in dac_core and dac_latch: the rise and fall centroids must agree to well within 78 ps (1600 ppm of T) at every corner.

**A swap moves charge.** Parking unit 1 puts 2483 ppm of I_unit T into the summing node at tt and 3424 ppm at slow, returning it 948 and 1965 ppm, while the spare and unit 1 carry the same current to within 43 ppm. The charge therefore comes from switching PK, most likely from the injection of the steering and dump gates, whose lvt devices have the least overdrive at slow. It misses its limit at slow only. Since its sign does not follow the direction of the swap, it adds an unshaped error but no bias to the correlator.

## What was not run

The bench ran once at each corner, without mismatch and at the corners' own temperatures only. The long sequence ran at tt only. The comparator kickback is included, the second integrator's OTA is not. The swap figure rests on one park and one return window, and the fit on exactly four quiet windows, so neither carries a check of its own model. The long sequence's redundancy was given up for run time.
