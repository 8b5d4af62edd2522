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

RESULTS_TABLE

Figures marked pending are listed with their reasons in `signoff/pending`. Every transistor figure above is from schematics with estimated wire loads; nothing is drawn yet.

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
