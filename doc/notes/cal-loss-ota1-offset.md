# Calibration loss at 2% and OTA1's offset

In the CI run of 294dd37 the row cal_loss_2pct read 2.02 dB at tt, mismatch sample 3, against its limit of 2 dB. The release had read 1.16 dB at worst. The model's blocks did not change in kind: the VCM buffer's new devices moved the kit's mismatch draws of the other devices, so every sample drew new comparator and OTA1 offsets.

## What was run

The model's own code (`runs.linearity`) was run again on the block figures that each CI model run saved, with OTA1's offset moved in steps of 1e-13 V. The steps change no block by any measurable amount, but they move the loop onto another trajectory over the eight calibration frames, and the calibrated record with it.

| Sample | CI run | Eight trajectories |
|---|---|---|
| slow 3 | 1.62 dB | 1.62 to 3.15 dB, 7 above 2 dB |
| tt 3 | 2.02 dB | 0.65 to 2.02 dB |
| the other ten | -0.33 to 1.05 dB | -0.42 to 1.80 dB |

Slow sample 3 draws an OTA1 offset of -0.09 mV, the smallest of the twelve. With the offset of the former slow sample 3 (-0.25 mV, from a `signoff sim` of the model at slow on the tree of bff2b46) its blocks read 0.84 to 1.91 dB, and with that sample's offset and nonlinearity fit together 0.13 to 0.69 dB (four trajectories each). The former tree's four slow samples read 0.32 to 0.86 dB in that run and up to 2.20 dB over eight trajectories each.

## Consequences

- A single model run gives the loss at 2% to within about 1 dB, because the calibrated record depends on the trajectory.
- The calibration at 2% mismatch loses close to 2 dB, or more, for some draws of OTA1's offset and nonlinearity. The mechanism has not been found.

The row stands in signoff/pending with these figures. No design change was made for it.
