# Coutrim datasheet

Coutrim is a second-order continuous-time delta-sigma modulator with a 3-bit flash quantizer and background calibration of its outer feedback DAC. It digitises the voltage and thermal telemetry channel of a processor die: a 320 kHz band at a 20.48 MHz clock (OSR 32), 1.6 Vppd full scale, in SKY130 with 1.8 V devices, from a 1.62 V to 1.98 V analog supply and -20 C to 105 C.

```
 VINP/VINN -Rin-+--[OTA1, C1 bank]--R2--+--[OTA2, Rz + C2 bank]--+--> 7 comparators (CLK rise)
                |                       |                        |          |
                +-- outer DAC (7 + spare)+-- inner DAC (7)        |   select/park, latch pairs (CLK fall)
                       ^ data, park             ^ data                      |
                       +------------------------+-------------------- CODE[6:0]
 VREF --> bias --> VREFP, VREFN, VCM, bias currents       CODE --> coutrim_cal --> SEL, SWAP, Y_CAL
```

The loop filter is a chain of two active-RC integrators with feedback from both DACs. Both DACs are NRZ and change on the falling clock edge, half a period after the comparators decide, and a resistor in series with the second integrator's capacitor restores the noise transfer function (poles at 0.5 and plus or minus 1.3 rad). The outer DAC has eight resistive units, one of them a spare. Each cycle the calibration logic lets either the spare or the unit under calibration carry that unit's data, by a pseudo-random bit, and correlates the code with that bit to find the unit's error. It stores the seven errors and corrects every output word with them through the loop's own response from the outer DAC to the code.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | analog input, 1.6 Vppd full scale around 0.9 V, driven through 50 Ohm or less per side |
| VREF | in | 1.2 V reference from the die's bandgap |
| VCM | out | 0.9 V common mode for the input driver, a buffered copy of the midpoint of VREFP and VREFN; load up to 2 uA either way and 0 to 50 pF |
| CLK | in | 20.48 MHz, 50% duty; the comparators decide on the rising edge |
| RC_TRIM[3:0] | in | integrator capacitor trim, levels on VDDA, chosen by the system from its RC measurement and updated every 30 C |
| CODE[6:0] | out | thermometer code as the DACs used it, from the latch pairs, changing on the falling edge |
| SEL[2:0], SWAP | in | unit under calibration (0 for none) and its swap bit, from coutrim_cal |
| VDDA, VSSA | supply | analog supply |

The calibration logic coutrim_cal runs on VDDD:

| Pin | Direction | Description |
|---|---|---|
| CLK, RST_N | in | clock, and an asynchronous reset released on CLK |
| CAL_EN | in | calibration enable; low keeps the stored errors and drops the set in progress |
| CODE[6:0] | in | taken on the rising edge |
| SEL[2:0], SWAP | out | launched on the rising edge, taken by the latch pairs on the falling edge |
| Y_CAL[15:0] | out | corrected word, signed, 4 integer and 12 fraction bits, in DAC units (full scale +-7) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -20 | 27 | 105 | C |
| Clock | | 20.48 | | MHz |
| Input, differential | -0.8 | | 0.8 | V |
| Stable input, -3 dBFS to -1 dBFS tone (the calibration converges only below this level, see Calibration) | | | -1 | dBFS |

## Characteristics

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high R and C) and fast (ff, 1.98 V, 105 C, low R and C). Min and max are the smallest and largest value over the three corners, and over their mismatch samples where the row has them; typ is tt. Figures come from the CI run of commit 8e715c3 (started 05:22 UTC on 22 December 2026) unless the row names another run. The source says what was simulated: the model (the Python model of errors and noise with its block figures simulated at the same corner), the schematic (transistors of every block, with estimated wire loads), or extracted (the drawn outer DAC core from Magic's extraction with wire capacitance, the rest schematic).

| Parameter | Min | Typ | Max | Unit | Source | Conditions |
|---|---|---|---|---|---|---|
| Calibrated SNDR, 1% unit mismatch | 72.11 | 73.32 | 73.83 | dB | model | -3 dBFS at 80.3 kHz, 320 kHz band, eight frames, noise from .noise at 105 C, 4 seeds a corner; typ is the mean at tt |
| Mismatch-free less calibrated SNDR, 2% mismatch | -0.56 | 0.53 | 1.79 | dB | model | as above; scatters by about 1 dB with the trajectory, and one stored draw reads up to 2.29 dB (see Calibration) |
| SNDR without mismatch | 72.66 | 73.77 | 74.56 | dB | model | as above, calibration off |
| SNDR before calibration, 1% mismatch | 48.71 | 54.47 | 63.23 | dB | model | as above, calibration off |
| Largest miss of a stored error after eight frames, 1% mismatch | 178 | 300 | 424 | ppm of a unit | model | stored errors against the static unit errors, less their mean |
| Short-record SNDR | 77.62 | 77.62 | 77.75 | dB | extracted | whole modulator, -3 dBFS at fs/256, 256 cycles, sinc3 of 32 and a sine fit |
| Analog supply power |  | 2.06 |  | mW | extracted | tt, running at -3 dBFS, VCM pin unloaded |
| Calibration logic power |  | 2.10 |  | mW | flow | coutrim_cal at 20.48 MHz on VDDD, typical Liberty, every net toggling on 0.11 of the cycles |
| Calibration logic area |  | 0.086 |  | mm² | flow | 6,056 sky130_fd_sc_hd cells; 0.200 mm² of core at 40% utilisation |
| Supply rejection at 300 kHz, 4 units high | 63.32 | 71.02 | 78.76 | dB | extracted | input-referred, input driver centred on the VCM pin with 50 pF on it, 8 mismatch samples at -20 C and 105 C; min is the worst sample, typ the mean at tt |
| Supply rejection at 300 kHz, 6 or 1 units high | 52.70 | 58.07 |  | dB | extracted | as above |
| Phase margin, OTA1 loop | 67.9 | 76.2 | 88.3 | deg | extracted | in the first integrator with its loads, -20 C and 105 C, 0 and +-0.6 V out |
| Phase margin, OTA2 loop | 64.2 | 71.5 | 77.7 | deg | schematic | in the second integrator with its loads |
| Phase margin, CMFB loops | 72.9 |  |  | deg | extracted | both integrators |
| Phase margin, reference drivers | 63.4 | 65.5 | 76.7 | deg | schematic | VREFP and VREFN loops in the bias block with its loads, cut at the sense gate by double injection (both sides loaded), -20 C and 105 C |
| Phase margin, VCM buffer | 71.6 | 74.8 |  | deg | schematic | 50 pF and 2 uA either way on the pin, -20 C and 105 C, by double injection (within pm_bias, whose worst loop is 63.4 degrees) |
| VCM output resistance, DC | 130 | 153 | 200 | Ohm | schematic | 2 uA drawn and sunk at the pin |
| VCM output impedance at 300 kHz | 0.9 | 1.6 | 2.8 | kOhm | schematic | 0 to 50 pF on the pin, -20 C and 105 C, typ at 27 C with 50 pF; closed-loop .ac of the bias block outside the sign-off, on the tree of commit 781aa1f |
| VDDA to VCM pin at 300 kHz |  | -63.2 | -56.7 | dB | schematic | 50 pF and 0 or 2 uA either way on the pin, -20 C and 105 C, typ at 27 C; closed-loop .ac as above |
| Spread of the eight outer unit currents, one sample each | 0.051 | 0.092 | 0.133 | % | extracted | 30 mismatch samples at tt |
| Comparator offset, sigma of 30 samples | 3.6 |  | 4.5 | mV | schematic | each of the seven comparators, tt |
| Comparator trip offset, input common mode 50 mV off the ladder's | 4.6 | 5.8 | 7.8 | mV | schematic | worst of the seven comparators, no mismatch |
| Model against transistors, DC mean code |  |  | 0.0156 | LSB | model and extracted | 128 cycles at five DC inputs, worst |
| Model against transistors, sine block means |  |  | 0.0625 | LSB | model and extracted | four 32-cycle blocks of -3 dBFS at fs/256 |
| Input-referred noise density (estimate) | 6.20e-15 | 6.91e-15 | 7.56e-15 | V^2/Hz | schematic, .noise | front end at 105 C at each corner's process and supply, 1 kHz to 320 kHz |

The thermal noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the front end's input-referred density comes from .noise at 105 C with the DACs at a held code (6.91e-15 V^2/Hz at tt, averaged over 1 kHz to 320 kHz) and enters the model as seeded white noise. At -3 dBFS that alone would limit the SNR to 78.6 dB.

## Calibration

Each frame takes the seven units in turn for 2^20 cycles each (0.36 s at 20.48 MHz). Each set correlates the corrected output word with the unit's signed swap bit, so it measures what the stored error still misses. The first estimate of a unit is loaded; each later one moves the stored error by 1/n of itself up to sixteen frames and by 1/16 after that, which averages the errors that the sets imply with equal weights. A set in which the code sat at full scale for four cycles is discarded. The calibration therefore stores errors only while the input stays well below full scale. With a -1 dBFS input from power-up it fails: every set is discarded and no error is stored. The correction uses the seven errors less their mean, so the spare's own error is a gain error of the channel, and sixteen taps of the loop's outer-DAC-to-code response.

With a -3 dBFS tone the largest miss of a stored error against the static unit errors, taken less the mean of the misses, is 178 to 424 ppm of a unit after eight frames at 1% mismatch over the twelve model runs of the CI run. Because each set measures what the correction still leaves, the stored errors settle where the corrected word keeps nothing of the swap, which is not exactly the static errors. At 2% mismatch the calibrated SNDR is within -0.56 to 1.79 dB of the mismatch-free loop on the twelve runs, against the 2 dB of row cal_loss_2pct. The model's record is taken while the calibration goes on, so a run gives one trajectory, and the loss at 2% moves by about 1 dB between trajectories of the same blocks. One stored draw (slow sample 3 of an earlier tree, OTA1 offset -0.095 mV, whose mismatch-free reference sits about 1 dB above its usual value) reads 0.90 to 2.29 dB over eight trajectories, the project row cal_loss_case in the pending list; with the true errors loaded the same draw loses up to 1.88 dB, from OTA1's nonlinearity and the DAC's dynamic errors acting on the unit errors. The curves below come from one model run at tt without kit mismatch (`make datasheet` on the tree of commit 22be93e, 03:21 UTC on 22 December 2026).

![Largest miss of a stored error against frames](plots/convergence.png)

![Output spectrum before and after calibration](plots/spectrum.png)

## Signal range

SNDR against input level, with 1% mismatch calibrated at -3 dBFS and the errors then held (model, tt, `make datasheet` on the tree of commit 22be93e, 03:21 UTC on 22 December 2026). The loop is stable up to -1 dBFS (76.0 dB) and overloads at full scale (56.7 dB at 0 dBFS).

![SNDR against input level](plots/sndr_amplitude.png)

![Noise transfer function](plots/ntf.png)

## Supply rejection

The loop filter's input-referred rejection of VDDA is measured by .ac with the codes held, a bench-only 1 kH inductor across each integrator capacitor to set DC, fixed-seed mismatch and the extracted DAC. The input driver is centred on the VCM pin: its common-mode input is the pin, which carries 50 pF, so whatever the pin carries at the supply frequency reaches the input. The table gives 300 kHz; the curve is one nominal run at tt, four units high and three low (the psr_sweep bench of `make datasheet` on the tree of commit 22be93e at 03:21 UTC on 22 December 2026, and `plot_psr` of `doc/plots/plots.py`).

![Supply rejection against frequency](plots/psr.png)

## Power

The analog supply power of the running modulator at -3 dBFS, from the whole-modulator transient, is in the table; it includes the VCM buffer (20.5 uA) with the pin unloaded. The calibration logic (coutrim_cal) runs on VDDD. Its power comes from OpenROAD's report_power on the routed design at the typical corner, with every net given an activity of 0.11 toggles a cycle, the mean over all nets in a zero-delay simulation of the logic bench; activity propagated from the ports alone gave an unphysical 115 mW, because it adds up the toggle densities along every carry chain.

## Layout

The outer DAC core (eight units of res_high_po with their switches, common centroid) is drawn in Magic, passes DRC and LVS, and is simulated as extracted in every bench that holds it. The rest of the modulator is schematic.

![Outer DAC core](dac_core_layout.png)

The curves are made by `make datasheet` (`doc/plots/plots.py`), from a model run and a supply-rejection sweep at tt; the layout picture by `make layout-png`.
