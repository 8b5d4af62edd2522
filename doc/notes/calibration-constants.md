# Calibration constants and the spare's error

The model with every block's figures showed three ways in which the first calibration logic lost linearity that the plan's budget does not count. Each was found with the model bench (signoff sim of the model at tt, slow and fast, four mismatch seeds each) and fixed in the logic and its twin.

## g from the ideal loop

The scale constant and the taps of g first came from the ideal loop, g = 0, 0.485, 0.867, -0.129, -0.251. The loop with OTA1 and OTA2 of their real gain and bandwidth (65 and 134 MHz under load at tt) responds to an outer-DAC error with 0, 0.317, 0.953, 0.149, -0.354, so every estimate came out 4% to 10% high and the correction missed by the same amount. Without mismatch draws the 2% case lost 1.8 to 2.8 dB against the mismatch-free loop.

Fix: g and the scale are taken from the model's loop with the OTAs at their tt figures (`calibration.outer_response`), and the estimates then land within about 1% of the true errors at every corner.

## Errors relative to the spare

The errors are measured against the spare, so when the spare's own current is off, all seven errors carry that offset. With 2% mismatch one draw put the spare 4.1% high, and the errors against it ran from -3% to -9%. The correction then changed the gain of the loop's DAC-to-code path by the same 5.7%, which it does not have, and the product of that gain with the uncorrected mismatch came back as in-band error at about -73 dBc. Exact errors through ten taps gave 70.2 dB against 73.5 dB with the mean taken out (tt, third mismatch sample, in a record with the calibration paused).

Fix: eps takes the seven errors less their mean, so that the spare's offset stays a gain error of the whole channel. The estimated errors of that run, less their mean, gave 73.2 dB.

## Ten taps of g

The loop with real OTAs has a longer g than the ideal one, and ten taps left -38.5 dB of it in the band. With a 2% draw whose uncalibrated SNDR was 44 dB (fast, fourth seed), exact errors through ten taps gave 72.6 dB against 73.6 dB through the whole response. Twelve taps gave 73.2 dB and sixteen 73.6 dB.

Fix: sixteen taps.
