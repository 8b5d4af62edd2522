# Calibration arithmetic

coutrim_cal estimates each outer unit's error against the spare, stores the seven errors and corrects every output word with them. The estimator reads the corrected word, so each set measures what the stored error still misses. The model twin is `coutrim.calibration`, which is bit-true with the RTL cycle by cycle, including the edge at which a new error reaches Y_CAL. Every constant typed into the RTL comes from `calibration.constants()`, and a test compares the two.

## Data path

At each rising edge the logic takes the code of the cycle before, together with the SEL, SWAP and set-position registers of that cycle.

- y = Y_CAL >> 2, the corrected word of the same edge at 10 fraction bits, and s = (2 SWAP - 1)(2 d_SEL - 1) (0 while SEL is 0) each enter the same band-pass.
- The filtered y is multiplied by the filtered s of two cycles earlier and summed over the 2^SET_BITS cycles of a set.
- After the last code of a set, one serial shift-and-add multiplier scales the mean (17 cycles) and then weights the estimate into the store (17 cycles). The store is written 42 edges after the edge that takes the set's last code.
- The first estimate of a unit is loaded and sets its valid bit. Later ones are residuals: the stored error moves by the estimate times 1/n up to n = 16 frames, from a 16-entry reciprocal table, and by 1/16 of it after that, and saturates at its 16 bits. The stored error is then the mean of the errors implied by the sets (the stored error before each set plus its residual), as the averaging of whole estimates was.
- A set is discarded when the code sits at 0 or at 7 for 4 cycles in a row at any point of it. CAL_EN low sends SEL to 0, so the set in progress never completes and its sum is dropped. Valid bits and frame counts clear only at reset.
- eps(n) sums +-error_j over the valid units that carry data (the parked unit and the spare give 0), less the mean of the seven stored errors times y(n), and Y_CAL(n) = y(n) + (g * eps)(n). The mean is taken with a constant 2^16/7 (9362) over the valid errors, invalid ones counting 0. Because g_0 = 0, only eps of earlier cycles enter, and Y_CAL is registered on the edge that takes the code.

The first edge after reset takes no code, because CODE before it belongs to no cycle.

## Formats

| Quantity | Format |
|---|---|
| Band-pass input and states | 10 fraction bits; y side 18 bits, s side 15 bits signed |
| Band-pass coefficients | 1/64 (shift 6) |
| Product and set sum | exact, 31 bits and 30 + SET_BITS bits |
| Set mean | sum >> (SET_BITS - 4), saturated to 24 bits |
| Estimate | (mean x SCALE + 2^18) >> 19, saturated to 16 bits |
| Stored error | 16 bits signed, 17 fraction bits of a DAC unit (range +-0.25) |
| Averaging step | (estimate x 2^16/n + 2^15) >> 16, the sum with the stored error saturated to 16 bits |
| Mean of the errors | (sum x 9362 + 2^15) >> 16, at the errors' 17 fraction bits |
| eps | sum at 17 fraction bits in 20 bits, rounded to 12 fraction bits, 15 bits signed |
| g taps | 10 fraction bits |
| Y_CAL | 16 bits signed, 12 fraction bits, saturated |

The register widths hold at least twice the L1 bound of every band-pass node for a y of 8 DAC units, Y_CAL's saturated range, so the sums cannot wrap. Every shift is a floor shift, so the floor bias of the band-pass leaves a small common offset on all seven errors, which acts like an error of the spare (a gain error).

## Logic structure

The RTL computes the same words as the twin in fewer cells. Every change below leaves SEL, SWAP, Y_CAL and the store bit-identical, which the logic bench checks.

- Carry chains ripple (the flow maps Yosys's `$lcu` to a ripple chain). The set sum, eps and the correction sum would not ripple through their width in a 48.8 ns cycle at the slow corner, so each is split into carry-select halves.
- Products by a constant are sums of shifted words, one per digit of the constant (`coutrim_cal_times`). The signed-digit form is used where it has fewer digits than the binary one, because each subtracted word costs a row of inverters. A band-pass product is formed modulo 2^(W + 6), which holds every bit of the shifted result.
- The product of the filtered y and s takes y at 17 bits and s at 14 bits (see the bounds below).
- The serial multiplier adds the multiplicand for a set multiplier bit and halves, lowest bit first, starting from the rounding constant. After 17 steps the accumulator holds (product + constant) >> 17, and a bit once shifted out is never needed again. The estimate takes two more bits off. The averaging step uses 2 x 2^16/n as multiplier and 2^16 as start, which gives (estimate x 2^16/n + 2^15) >> 16 in the same 17 steps.
- The total of the seven stored errors is kept in a register and moves by the step that the saturated error took, because an invalid unit's error is 0. The mean is formed from it, so the seven-input sum is gone. The saturated error and its step are held for one edge before the write, so that the mean's product does not follow the saturation in the same cycle (it missed the slow corner's setup by 9.1 ns without the hold).
- With c_j the code bits and m the mean, eps_sum = sum_j c_j 2 e_j - 2 ones m + (7 m - T), where the unit swapped out enters with e_j alone whatever its code bit, and T is the total. Here 7 m - T lies within +-10, so it is formed modulo 32. The 12 rows are added in carry-save form and the pair is registered on the edge that takes the code, so no carry chain follows CODE. eps is resolved from the pair in the next cycle.
- Taps 3 to 15 act on eps of two or more cycles back, so their sum is formed a cycle ahead from 13 delayed values and registered together with the rounding constant, the -7 of y and the ones of the negated rows. Taps 1 and 2 (319 = 2^8 + 2^6 - 1 and 973 = 2^10 - 2^6 + 2^4 - 2^2 + 1) enter as rows beside that register, and the count of ones is added after the rounding, at bit 13 of Y_CAL.

| Quantity | Bound | Bits |
|---|---|---|
| Filtered y and s into the product | the L1 bound of the output is below 2^16 and 2^13 (`calibration.filter_bounds`, y within 8 DAC units) | 17 and 14 signed |
| Serial accumulator | at most 2^23 + 2 (a 24-bit multiplicand, started from 2^18) | 26 signed |
| Total of the errors | 7 x 2^15 | 19 signed |
| Mean of the errors | 32767 | 16 signed |
| 7 m - T | 10, as 7 m lies within 3.5 of T - 2 T/2^16 and \|T\| is at most 7 x 2^15 | 5 signed, modulo 32 |
| eps_sum | 7 x 2^16 | 20 signed |
| Taps 3 to 15 with the constants | 1103 x 2^14 + 7 x 2^22 | 28 signed |
| Correction sum | 2395 x 2^14 + 7 x 2^22 | 28 signed |

The tap sums use the 15-bit range of eps, not its smaller bound from the errors' range.

## Band-pass

Each side is two state-variable sections with the poles of a second-order Butterworth band-pass from 600 kHz to 1.5 MHz, the second section fed from the first one's output of the cycle before:

    lp = lp + (F bp >> 6);  hp = x - lp - (Q bp >> 6);  bp = bp + (F hp >> 6)

| Section | F | Q | Centre |
|---|---|---|---|
| First | 13 | 40 | about 650 kHz |
| Second | 25 | 38 | about 1.3 MHz |

The lower edge sits at 600 kHz rather than 450 kHz because a tone at 300 kHz otherwise leaks into the estimate (see the calibration logic note).

## Scale and g

For a white s, the mean product per unit of Delta/2 is kappa = sum over i of (h * g)(i + 2) h(i), with h the band-pass response as built and g the response from the outer DAC to the code. g is taken from the model's loop with OTA1 and OTA2 at their tt gain and gain-bandwidth under load (`circuit.outer_response`, OTA figures from the model's block simulations at tt), which gives kappa = 0.1633 and SCALE = 2^(17 + 1 + 19) / (kappa 2^(20 + 4)) = 50170.

g starts 0, 0.312, 0.950, 0.169, -0.358, -0.231, 0.056, 0.125 and sums to 1 less the OTAs' finite gain. It peaks at two cycles, which is where the filtered s is taken. Sixteen taps are kept at 10 fraction bits (0, 319, 973, 173, -367, -237, 57, 128, 31, -43, -32, 5, 16, 5, -5, -4).

The first version took g from the ideal loop (`loop.loop_polynomials`, 0, 0.485, 0.867, -0.129, ...). In the model with the blocks' own OTAs every estimate then came out 4% to 10% high and the correction missed by as much, so the 2% mismatch case lost 1.8 to 2.8 dB against the mismatch-free loop (see the model note).

## Spread of one estimate

We ran the ideal loop with unit errors drawn at 1% (a new draw per seed), a -3 dBFS tone, SET_BITS = 20, and took the raw estimate of every set after the first. These runs used the constants of the ideal loop's g, and the table was not measured again with the present constants.

| Tone | Seeds | Estimates | Spread | Mean miss |
|---|---|---|---|---|
| 80 kHz | 1, 2, 3 | 71 each | 0.046%, 0.044%, 0.042% | +0.001% |
| 300 kHz | 1, 2 | 43 each | 0.072%, 0.091% | -0.002% |
| 80 kHz, SET_BITS = 16 | 1, 2 | 71 each | 0.170%, 0.168% | +0.019% |

Spreads are in units of a DAC unit. The command is `python3 benches/calibration_spread.py FRAMES TONE_HZ SET_BITS SEED` (10 frames at 80 kHz, 6 at 300 kHz), which uses `coutrim.unit_loop`, the loop of `modulator.trace` compiled with numba and fed with each unit's current and the swap.

## Cost of the model

The model forms Y_CAL and runs the estimator in one compiled pass, as the logic does. Over chunks of 2^20 cycles the pass took 27 ns a cycle at a load average of 1.5 to 2.8 (the former separate update and correction took 16 to 29 ns and 10 to 18 ns at a load average of 3.5 to 5). The four band-pass sections cost about 50 integer operations a sample.
