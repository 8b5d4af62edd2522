# Calibration loss at 2%: the reference window, the correction floor and the estimator's bias

## Failure

In the CI runs of 294dd37 and 0879a35 the row cal_loss_2pct read 2.02 dB at tt, mismatch sample 3, against its limit of 2 dB; the release had read 1.16 dB at worst. The VCM buffer's new devices had moved the kit's mismatch draws, so every sample drew new comparator and OTA1 offsets. Slow sample 3 now draws an OTA1 offset of -0.095 mV.

## The case that stays

The block figures of slow sample 3, from the model bench on the tree of commit 1c78e49, are stored as a case (tests/cases/cal_loss_slow3.json). The bench cal_loss_case runs the model's own `runs.linearity` on them with the same unit draw and other noise realisations (trajectories) of every modulator; trajectory 0 is the model bench's run and read 1.62 dB as it did. With the estimator on the raw code, over eight trajectories the row's figure was 1.26 to 2.98 dB, four above 2 dB; the bench gives the first six (row cal_loss_case, in the pending list).

## What was run

Analysis runs of the model on the case, with the estimator on the raw code as it then was, eight trajectories each, with one part changed at a time (scripts outside the repository):

| Run | Loss at 2%, dB |
|---|---|
| as the bench | 1.26 to 2.98 |
| the true errors loaded into the correction before the record | 1.22 to 1.88 |
| swap charges removed | 1.38 to 2.05 |
| OTA1's nonlinearity removed | 1.37 to 1.97 |
| OTA1's offset at -0.25 mV | -0.04 to 1.81 |
| nonlinearity, swap, transition and reference-activity charges all removed | 0.78 to 1.99 |

On three noise realisations, a float correction with the exact loop response (64 taps) of the uncalibrated loop at 2% loses 1.0 to 1.2 dB against the mismatch-free loop on the same noise; without the DAC's dynamic errors 0.7 to 0.9 dB, and without OTA1's nonlinearity and offset as well 0.0 to 0.6 dB.

The mismatch-free SNDR against OTA1's offset, four trajectories a point: 73.2 to 73.6 dB (means) from -0.100 to -0.090 mV, and 72.3 to 72.8 dB at every other offset from -0.175 to -0.015 mV in steps of 10 uV.

The stored errors less the true ones, mean of eight trajectories after 24 frames: unit 1 reads +54, -173 and -657 ppm at 1, 2 and 3% mismatch, unit 6 +64, +282 and +543 ppm. Without noise, OTA1's nonlinearity and the DAC's dynamic errors the misses at 2% are the same in kind (-382 ppm for unit 1, +352 for unit 6).

## Mechanism

- The reference. At the case's OTA1 offset the mismatch-free loop sits in a window 10 uV wide where it reads about 1 dB above its value elsewhere. The calibrated loop at 2% does not share that window, so the loss is about 1 dB larger at this draw than at any other offset.
- The correction floor. The correction is linear in the unit errors. OTA1's nonlinearity and the DAC's transition, reference-activity and swap charges act on the 2% errors inside the loop, and what they make is not in the correction; with the true errors loaded the loss is still up to 1.88 dB.
- The estimator's bias. The logic correlated the raw code, in which the loop's answer to the swapped unit passes through the other units' errors at the levels where the code toggles. That adds a bias to each estimate that grows faster than linearly with the mismatch and that more frames do not average out; it cost up to 1.1 dB over the true errors.

## Attempts

1. 16 and 24 frames of averaging in place of 8 (analysis run of the model): worst 2.78 and 2.84 dB over the eight trajectories; the residuals fell only from 256 to 534 ppm to 226 to 517 ppm, because the bias stays.
2. The correction's 16 taps from the case's own loop in place of the loop at tt (analysis run): 71.86 dB mean with the true errors against 71.85 dB; the taps are not the cause.
3. The estimator on the corrected word, built into the logic and the model. A float model of the estimator first gave 2.26 dB at worst against 3.02 dB for the raw code in the same model. In the logic each set now correlates Y_CAL at 10 fraction bits, of the same edge, so it measures what the stored error still misses, and the store adds the residual times 1/n. The loop's answer to the swapped unit passes through the other units' errors in the raw code, and the correction takes them out of Y_CAL (the background form of the second pass that the plan gives the start-up). The stored errors then settle where the corrected word keeps nothing of the swap, which is not exactly the static errors: in the float model without noise, OTA1's nonlinearity or the DAC's dynamic errors they still differ from the static errors by up to 531 ppm, but the loss falls from 1.71 dB to 0.30 dB. The logic bench reads no difference between the logic and the model, and the flow meets timing once the saturated error is held an edge before the write (the store is now written 42 edges after a set's last code).

With the third attempt the case reads 0.90 to 2.29 dB over the eight trajectories, two above 2 dB (1.29, 0.90, 1.78, 1.44, 1.55, 2.29, 2.07 and 1.20 dB); the bench's six read 2.29 dB at worst. The slow samples 1, 2 and 4 of the same model run, eight trajectories each, read at worst 0.68, 1.51 and 0.90 dB against 0.66, 1.78 and 0.86 dB with the raw code. The calibrated SNDR at 1% on the case's trajectory 0 is 72.51 dB with either estimator.

What is left is the window of the reference and the floor of the correction: with perfect estimates the worst trajectory reads 1.88 dB, and the new estimator lies within about 0.5 dB of that on either side. The row cannot be held on every trajectory of this draw by the calibration alone while OTA1's nonlinearity and the DAC's dynamic errors stand, and those errors are rows of their own in the pending list. The row stays pending with these figures.
