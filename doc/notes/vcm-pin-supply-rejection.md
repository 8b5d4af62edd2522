# VCM pin supply rejection

The datasheet tells the user to centre the input driver on the VCM pin. With the driver's common-mode input on the pin and 50 pF on it, the loop filter's input-referred supply rejection at 300 kHz (row psr) fell below 50 dB at every corner. The first buffer was in place, and the inputs followed v(vcm) in a copy of the psr deck (`signoff sim signoff/coutrim.toml psr --corner C --at temp=-20,105 --samples 8`, worst of 8 samples):

| Corner | -20 C | 105 C |
|---|---|---|
| tt | 46.4 dB | 46.3 dB |
| slow | 45.4 dB | 45.8 dB |
| fast | 47.7 dB | 47.3 dB |

The same samples read 62 dB or more with the input held on ideal 0.9 V sources.

## Cause

The first buffer drove the pin from a PMOS common source on VDDA, Miller-compensated to its gate, with an NMOS pair and a PMOS mirror whose output node follows VDDA. Its loop crosses unity at 0.2 to 0.5 MHz, so at 300 kHz no loop gain is left, and the Miller capacitor makes the output device a diode to VDDA. A closed-loop .ac of bias_vcm gave -2.7 to -4.8 dB from VDDA to the pin at tt, 27 C (0 and 50 pF, with and without 2 uA). The pin's ripple became the input's common mode, and the mismatch of Rin, the DAC units and OTA1 turned it into a differential signal.

The psr decks held VINP and VINN on ideal 0.9 V sources and left the pin on 2 pF that fed nothing, and vcm_load checks the pin at DC only, so no bench exercised the path.

## Fix

- The loop filter's benches now centre the input driver on the pin: the DC sources of VINP and VINN follow v(vcm), with 50 pF on the pin (benches/psr_filter.inc, shared by psr, psr_codes and psr_sweep).
- vcm_buffer was rebuilt with a PMOS pair, an NMOS mirror and an NMOS common-source output on VSSA, whose PMOS source is a copy of PB. PB tracks VDDA, so the pin now sees -56.7 to -65.8 dB of VDDA at 300 kHz (note on the VCM pin).

## Attempts

All in a scratch .ac deck of bias_vcm with the block's loads, at each corner and both temperature ends:

1. The flipped buffer with a pair of W = 4 um, L = 2 um: -46.5 to -65.0 dB at the pin, but the pair's source sat so high at slow, 1.62 V, -20 C that the 1 uA tail had 81 mV of VDS against 236 mV of VDSAT.
2. Wider and shorter pairs: W = 20 um, L = 1 um gave 172 mV; W = 80 um, L = 1 um 235 mV; W = 40 um, L = 0.5 um 279 mV, which was kept.
3. The mirror at W = 2 um, L = 4 um took the pin's offset sigma from 5.6 mV (16 samples at tt, 27 C) to 3.4 mV (24 samples). Output units of the same size cut the margin at 50 pF to 59.7 degrees at fast, 105 C, so the output stage keeps units of W = 1 um, L = 2 um at the mirror's current density (73.1 degrees).

The full psr deck at slow, -20 C, sample 4 (the worst sample of the first runs) went from 45.38 dB to 69.13 dB, with the pin at -3.8 and then -63.0 dB of VDDA.

## Results

With the new buffer, psr reads 63.70 dB at worst and psr_codes 52.49 dB, and the same runs with the input held at 0.9 V differ by at most 0.1 dB. The figures and the runs that made them are in the note on the VCM pin.

## Operating points with the new buffer

Two decks lost their operating point with the new buffer, and both now start the pin at its level:

- The whole-modulator decks at tt found a dead state under device bypass (note on the whole-modulator dead start).
- In the CI run of f0ec062, the model's chain deck at slow, mismatch sample 4, needed true gmin stepping after dynamic gmin stepping failed, and the block runner refuses any failed step, so sndr_cal and cal_loss_2pct had no value there. The deck's nodesets now include the pin at 0.9 V. With it all twelve chain decks of that run converged without a failed step, and the OTA1 grid, the gains and the noise came out as before to within rounding (tt sample 1, slow sample 1 and fast sample 3 compared).
