# Coutrim

Coutrim is a second-order continuous-time delta-sigma modulator with a 3-bit flash quantizer and background calibration of its outer feedback DAC, for the voltage and thermal telemetry channel of a processor die. It converts a 320 kHz band at a 20.48 MHz clock (OSR 32) with 1.6 Vppd full scale, in SKY130 with 1.8 V devices, from 1.62 V to 1.98 V and -20 C to 105 C.

```
 VINP/VINN -Rin-+--[OTA1, C1 bank]--R2--+--[OTA2, Rz + C2 bank]--+--> 7 comparators (CLK rise)
                |                       |                        |          |
                +-- outer DAC (7 + spare)+-- inner DAC (7)        |   select/park, latch pairs (CLK fall)
                       ^ data, park             ^ data                      |
                       +------------------------+-------------------- CODE[6:0]
 VREF --> bias --> VREFP, VREFN, VCM, bias currents       CODE --> coutrim_cal --> SEL, SWAP, Y_CAL
```

The loop filter is a CIFB chain of two active-RC integrators. Both DACs are NRZ and change on the falling clock edge, half a period after the comparators decide, and the resistor Rz in series with C2 restores the discrete-time noise transfer function with poles at 0.5 and plus or minus 1 rad. Both integrator capacitors are 4-bit banks trimmed by RC_TRIM[3:0]. The outer DAC has eight resistive units, one of them a spare. The calibration logic picks a unit under calibration (SEL) and, each cycle, a pseudo-random bit (SWAP) that decides whether the spare or that unit carries the unit's data while the other is parked on a dump. SWAP launched at rising edge n acts at falling edge n, together with the decision of edge n, which the logic reads as CODE at edge n + 1.

## Results

All figures are from the schematics with estimated wire loads, in the CI run of the sign-off (`signoff run signoff/coutrim.toml`) on a clean clone of commit 3915f84, at the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high R and C) and fast (ff, 1.98 V, 105 C, low R and C). Rows that sweep temperature run at -20 C and 105 C at each corner. Nothing is drawn yet.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| convert_tt, convert | modulator.sndr_short_db | 65 at tt, 60 | 73.15 dB | 66.07 dB | 77.20 dB |
| power | modulator.power_mw | 4 at tt | 1.48 mW | 1.18 mW | 1.97 mW |
| swap_path | modulator.swap_errors (351 cycles, 170 swaps) | 0 | 0 | 0 | 0 |
| pm_ota1, pm_cmfb1 | ota1_loop.pm_deg, pm_cm_deg (worst) | 55 deg | 72.5, 74.4 | 78.5, 76.1 | 65.7, 72.9 |
| pm_ota2, pm_cmfb2 | ota2_loop.pm_deg, pm_cm_deg (worst) | 55 deg | 75.0, 84.5 | 80.5, 87.7 | 68.6, 81.6 |
| pm_bias | bias_loops.pm_min_deg (worst) | 55 deg | 71.1 | 74.5 | 65.0 |
| startup | startup.settle_us (worst) | 20 us | 4.03 | 6.63 | 2.73 |
| startup_final | startup.final_dev_pct (worst) | 2% | 0.30 | 0.40 | 0.31 |
| dac_spread | dac_units.spread_pct, 30 samples | 1% | 0.045 to 0.144 | | |
| select_decode | dac_select.errors | 0 | 0 | 0 | 0 |
| trim_residual | rc_trim.residual_pct (worst) | 3% | 1.83 | 2.74 | 1.69 |
| psr | psr.psr_db, 8 samples (worst) | 50 dB | 51.2 | 40.1 (missed) | 58.5, one sample at -20 C gives no value |
| psr_six_high | psr_codes.psr_6h_db (worst) | 50 dB | 37.5 (missed) | 26.2 (missed) | 44.8 (missed), 7 of 8 samples at -20 C give no value |
| psr_one_high | psr_codes.psr_1h_db (worst) | 50 dB | 37.5 (missed) | 26.2 (missed) | 44.7 (missed), no value at -20 C |
| sndr_cal, cal_loss_2pct, agree_dc, agree_sine | model | 68 dB, 2 dB, 0.3 LSB | pending | | |
| logic_bench, logic_reset, flow rows | logic | | pending | | |

The project's quantizer rows come from bench comparator: the centre comparator's offset sigma is 8.19 mV over 30 samples at tt (limit 15 mV), and its decision time with 1 mV overdrive and the slowest clock edge are within 5 ns and 200 ps at every corner (0.62 ns and 120 ps at tt).

On the same record the ideal loop of the model gives 78.51 dB (`sndr_ideal_db`), so the short-record figure at tt is about 5 dB below the ideal loop's. The supply rejection misses because supply ripple reaches VREFP - VREFN through the VREFP buffer's current source, which has little headroom at 1.62 V; the rows stay on the pending list with their figures and attempts.

Figures marked pending or missed are listed with their reasons in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | in | analog input, 1.6 Vppd full scale around 0.9 V |
| VREF | in | 1.2 V reference from the die's bandgap |
| VCM | out | 0.9 V common mode for the input driver |
| CLK | in | 20.48 MHz, 50% duty; comparators decide on the rising edge |
| RC_TRIM[3:0] | in | integrator capacitor trim, levels on VDDA |
| SEL[2:0], SWAP | in | unit under calibration (0 for none) and its swap bit, from coutrim_cal |
| CODE[6:0] | out | thermometer code as the DACs used it, from the latch pairs, changing on the falling edge |
| VDDA, VSSA | supply | 1.62 V to 1.98 V |

The calibration logic coutrim_cal (`rtl/coutrim_cal.sv`, on VDDD) takes CLK, RST_N, CAL_EN and CODE[6:0] on the rising edge and drives SEL, SWAP and Y_CAL[15:0]. It holds SWAP at 0 while SEL is 0 and steps SEL through units 1 to 7 every 2^20 cycles. Its correlator, error store and correction are not built yet, so Y_CAL is the uncorrected code.

## Set-up and use

The project needs the machine's EDA tools (ngspice, xschem, Icarus Verilog, Verilator, Yosys), the SKY130 kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make modulator    # builds everything and runs the whole modulator at typical, printing its figures
make test         # builds everything and runs the tests
```

`make check` runs the whole sign-off (`signoff run signoff/coutrim.toml`), as CI does in `.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE of the levels above them, up to `coutrim` |
| `benches/` | ngspice decks and their post scripts |
| `rtl/`, `tb/` | calibration logic and its Icarus bench |
| `model/coutrim/` | Python model: loop coefficients, discrete-time equivalent, ideal modulator, measurement, sequencer |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, run times, design notes |
