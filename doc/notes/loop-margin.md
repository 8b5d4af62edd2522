# Loop margin

The loop filter places the NTF poles at radius 0.5 and angle plus and minus 1.3 rad, with the double zero at DC and an out-of-band gain of 2.64. Against the first placement at plus and minus 1 rad (out-of-band gain 2.25) this buys about 3.5 dB of in-band SNDR in the ideal loop. Ru1, C1, C2 and Ru2 are unchanged, so the outer and inner DAC gains k1 = 0.700 and kd = 1.008 stay, and only the two resistors of the second integrator move:

| Element | Before | Now | res_high_po, W = 0.35 um |
|---|---|---|---|
| R2 | 48.16 kOhm | 34.79 kOhm | L = 34.00 um |
| Rz | 31.04 kOhm | 35.99 kOhm | L = 35.21 um |

With k1 and kd fixed, c0 = kd tz sets tz = 0.737 and c2 = k1 k2 sets k2 = 1.403. The third coefficient c1 = k1 k2 tz + kd then comes out at 1.7328 against 1.7325 wanted, so the two free resistors are enough. The realised poles are at 0.4996 and plus and minus 1.3001 rad, and the third NTF pole stays near the origin. The values are for tt, 27 C, and were read from a scratch operating-point run of the kit's res_high_po (34.79 kOhm and 35.99 kOhm). A resonator resistor across the two integrators would have given about the same figure but costs the DC channel its infinite loop gain, so it was not used.

## Long-record figure of the model

The model (`modulator.trace`) steps the continuous-time loop exactly over each half period, since both DACs hold their level between edges and the input integrals of a sine have closed forms. It agrees with the discrete-time equivalent of `loop.discretise` code for code. A record of 2^16 cycles takes about 0.4 s.

The figure is the SNDR of a Hann-windowed FFT of the output over bins 2 to 1024 (320 kHz), with the tone in three bins (`measure.sndr_long`). The tone is bin 257 of 2^16 (80.3 kHz), a prime, so that the record has no period of its own. All figures below are from the model at -3 dBFS unless stated, and the first three rows are checked by `tests/test_long_record.py`.

| Case | Poles at +-1 rad | Poles at +-1.3 rad |
|---|---|---|
| Nominal RC | 74.17 dB | 77.68 dB |
| RC +4.6% (trim residual and 30 C of drift) | | 76.65 dB |
| RC -4.6% | | 78.99 dB |
| Nominal RC, tone exactly at fs/256 | 74.96 dB | 78.71 dB |
| Nominal RC, -1 dBFS | | 79.29 dB |
| Nominal RC, -6 dBFS | | 75.36 dB |
| Short record (sinc3 of 32 and sine fit, the modulator bench's reference) | 78.51 dB | 81.92 dB |

The RC error of 4.6% is the worst trim residual of the rc_trim bench (2.74% at slow, -20 C, with the code chosen there) plus 1.9%, the change of a res_high_po of Rin's geometry from 75 C to 105 C at tt in a scratch .ac run of the kit. The MIM capacitor has no temperature coefficient in the kit's models.

The short-record figure still reads about 4 dB above the long record, which is why the loop is judged here by the long record. Against the binding 68 dB, the long-record loop leaves about 9.7 dB at nominal RC and 8.7 dB at the worst RC for thermal noise, residual unit error and distortion, up from 4 to 6 dB.

## Swings

The model gives the loop states at each rising edge and on both sides of each falling edge. A state of one quantizer unit is 0.1 V differential, so 0.05 V per side.

| Quantity at -3 dBFS, nominal RC | Poles at +-1 rad | Poles at +-1.3 rad |
|---|---|---|
| OTA1 output, peak per side | 0.307 V | 0.246 V |
| Quantizer input at the sampling edge, peak per side | 0.345 V | 0.368 V |
| OTA2 output just before the DAC edge, peak per side | 0.427 V | 0.488 V |
| Cycles with OTA2 above 0.4 V per side | | 2.7% |

The quantizer is not overloaded at -3 dBFS, since its input at the sampling edge stays within one unit of the chosen level (0.4 V per side is the edge of its range). At -1 dBFS it overloads briefly and still gives 79.3 dB. Over RC plus and minus 4.6% the OTA1 peak runs from 0.239 V to 0.255 V and the OTA2 peak before the edge from 0.470 V to 0.523 V per side.

The OTA2 peak comes from the Rz path. Just before the falling edge the inner DAC still carries the previous code, and Rz times its current adds to the C2 voltage until the new code takes over. The new placement raises this peak from 0.43 V to 0.49 V per side, which is above the 0.4 V per side planned for the OTAs. It lasts a fraction of a cycle in 2.7% of cycles, and it must be checked on the transistor modulator: the long-record bench prints the OTA2 output's extremes, and the OTA2 loop bench's margin at large swing covers only 0.3 V per side.

OTA1 now drives 34.79 kOhm per side into the second summing node instead of 48.16 kOhm. At the 0.246 V peak that is 7.1 uA (6.4 uA before), and the capacitor current at the same time can reach (4.95 + 7) I_unit = 22.8 uA, both well inside the 60 uA of the second stage. The load conductance of the second stage rises from 20.8 uS to 28.7 uS, so OTA1's DC gain drops by an estimated 1 to 2 dB. This has not been simulated here. The OTA1 and OTA2 loop benches include the second integrator's network and so already run with the new R2 and Rz.

## Whole-modulator long record

`make long-record` runs the whole transistor modulator (the deck of the long-record bench, which includes the same top level and the same stimulus as the modulator bench) for 2048 cycles after 96 cycles of warm-up at tt and slow, and prints the long-record SNDR with the model's figure for the same record beside it, together with the extremes of both OTA outputs and the peak drop across R2. It is a configuration of its own outside the sign-off folder, so CI never runs it. The tone is bin 7 of 2048 (70 kHz), which keeps H2 to H4 in the band.

The record has been run twice at 2048 cycles at tt and slow, both times on the tree of 3417da8 (drawn core, unit ends at the metal pitch):

| Deck | tt | slow | Model, same record |
|---|---|---|---|
| default tolerances (15:17 to 18:05 UTC, 20 December 2026) | 72.48 dB | 75.21 dB | 76.81 dB |
| bypass and a 0.1 fC charge tolerance, as the deck has them now (19:13 to 20:36 UTC) | 73.11 dB | 72.38 dB | 76.81 dB |

The model's own 2048-cycle figure moves between 74.0 and 82.0 dB (standard deviation 1.3 to 1.8 dB over 30 runs each) when the tone's amplitude is moved by up to 29 ppm or a DC offset of up to 0.003 of a unit is added, so one run of each deck is one draw from a spread of that size. Before that, the target and its post script were tried on a record of 512 cycles at tt with the tone at bin 3 (120 kHz), by `make long-record LONG_CYCLES=512 LONG_TONE_BIN=3 LONG_CORNERS=tt`, on the tree as it stood, which held a reference-driver and dac_core redesign in progress. It took 3010 s of CPU.

| Figure (tt, 512 cycles, -3 dBFS) | Transistors | Model |
|---|---|---|
| sndr_long_db | 74.02 dB | 71.02 dB |
| OTA1 output, peak per side | 0.235 V | 0.246 V |
| OTA1 output range | 0.660 to 1.131 V | |
| OTA2 output, peak per side | 0.424 V | 0.488 V |
| OTA2 output range | 0.473 to 1.320 V | |
| Peak drop across R2 | 0.256 V (7.4 uA) | |

A 512-cycle record has only eight bins in the band and four of them outside the tone, so its SNDR ranks nothing, and the transistors reading above the model shows exactly that. The swings agree with the model. The OTA2 peak is read from samples every sixteenth of a period, which can miss the top of the pre-edge ramp, and the outer DAC's charge arrives about 0.1 T late in the transistors, which lowers that peak a little. The OTA2 output stays 0.47 V from either rail at 1.8 V, and the slow corner at 1.62 V has not been run.
