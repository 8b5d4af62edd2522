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

The loop filter is a CIFB chain of two active-RC integrators. Both DACs are NRZ and change on the falling clock edge, half a period after the comparators decide, and the resistor Rz in series with C2 restores the discrete-time noise transfer function with poles at 0.5 and plus or minus 1.3 rad (out-of-band gain 2.64). Both integrator capacitors are 4-bit banks trimmed by RC_TRIM[3:0]. Both OTAs regulate their output common mode to CM, the unloaded midpoint of a divider between VREFP and VREFN, which has the ladder's ratio between the same rails. The VCM pin is a follower of CM (vcm_buffer), so a load on the pin moves neither the integrators nor the quantizer. The outer DAC has eight resistive units, one of them a spare. The calibration logic picks a unit under calibration (SEL) and, each cycle, a pseudo-random bit (SWAP) that decides whether the spare or that unit carries the unit's data while the other is parked on a dump. SWAP launched at rising edge n acts at falling edge n, together with the decision of edge n, which the logic reads as CODE at edge n + 1.

## Results

The figures below are from the CI run of commit 8e715c3 (`.ci/run` on a clean clone with an empty HOME and a read-only copy of shared/ beside it, started 05:22 UTC on 22 December 2026). The datasheet (`doc/datasheet.md`) gives the characteristics with their minimum, typical and maximum, their sources and the curves. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high R and C) and fast (ff, 1.98 V, 105 C, low R and C); rows that sweep temperature run at -20 C and 105 C, and a cell gives the worst of them. The outer DAC core is simulated as drawn (Magic's extraction with wire capacitance) in every bench that holds it. Every other block is its schematic with estimated wire loads, and the model rows come from the Python model of errors and noise with its blocks simulated at the same corner.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| convert_tt, convert | modulator.sndr_short_db | 65 at tt, 60 | 77.62 dB | 77.69 dB | 77.75 dB |
| power | modulator.power_mw | 4 at tt | 2.06 mW | 1.65 mW | 2.70 mW |
| swap_path | modulator.swap_errors (351 cycles, 170 swaps) | 0 | 0 | 0 | 0 |
| pm_ota1, pm_ota1_margin, pm_cmfb1 | ota1_loop.pm_deg, pm_cm_deg (worst of 0 and +-0.6 V) | 55 deg (pm_ota1_margin 60) | 76.2, 75.6 | 84.0, 78.5 | 67.9, 72.9 |
| pm_ota2, pm_cmfb2 | ota2_loop.pm_deg, pm_cm_deg | 55 deg | 71.5, 82.7 | 77.6, 85.7 | 64.2, 79.7 |
| pm_bias | bias_loops.pm_min_deg, double injection (VCM buffer at 50 pF included) | 55 deg | 65.5 | 67.5 | 63.4 |
| startup | startup.settle_us | 20 us | 14.01 | 17.69 | 9.49 |
| startup_final | startup.final_dev_pct | 2% | 0.67 | 0.49 | 1.03 |
| dac_spread | dac_units.spread_pct, 30 samples | 1% | 0.051 to 0.133 |  |  |
| psr | psr.psr_db, worst of 8 samples, input driver centred on the VCM pin | 50 dB | 66.8 | 63.3 | 68.8 |
| psr_six_high | psr_codes.psr_6h_db, as psr | 50 dB | 56.3 | 52.7 | 58.6 |
| psr_one_high | psr_codes.psr_1h_db, as psr | 50 dB | 56.7 | 53.0 | 59.0 |
| reference_ripple | ref_ripple, VREFP - VREFN at 300 kHz | -50 dB | -57.7 | -54.8 | -59.8 |
| trim_residual | rc_trim.residual_pct, code held from 27 C | 3% | 4.64 (missed) | 5.77 (missed) | 6.94 (missed) |
| dac_transition | dac_dynamic.transition_ppm | 1600 ppm | 1415 | 2198 (missed) | 808 |
| dac_reference_activity | dac_dynamic.ref_activity_ppm | 85 ppm | 410 (missed) | 444 (missed) | 471 (missed) |
| dac_swap_charge | dac_dynamic.swap_ppm | 2800 ppm | 2173 | 3209 (missed) | 1447 |
| select_decode | dac_select.errors | 0 | 0 | 0 | 0 |
| comparator_offset_1 to _7 | comparator.offsetN_mv, sigma of 30 samples | 15 mV | 3.62 to 4.47 |  |  |
| comparator_decision, clock_edge | comparator (slowest of seven) | 5 ns, 200 ps | 0.60, 132 | 0.75, 163 | 0.52, 177 |
| comparator_common_mode | comparator_cm.worst_mv, input common mode 50 mV either side of the ladder's, no mismatch | 15 mV | 5.81 | 7.84 | 4.60 |
| vcm_load_trip | vcm_load.trip_shift_mv, 2 uA either way at the VCM pin | 1.5 mV | 0.000 | 0.000 | 0.000 |
| vcm_load_headroom | vcm_load.headroom_mv, OTA1 at +0.5 V, OTA2 at +0.9 V | 50 mV | 269 | 120 | 251 |
| sndr_cal | model.sndr_cal_db, 1% mismatch, worst of 4 seeds | 68 dB | 73.10 | 72.11 | 73.32 |
| cal_loss_2pct | model.cal_loss_2pct_db, worst of 4 seeds | 2 dB | 1.56 | 1.79 | 1.43 |
| cal_loss_case | cal_loss_case.worst_cal_loss_2pct_db, six trajectories of the stored slow sample 3 | 2 dB (project row) | 2.29 (missed) |  |  |
| agree_dc | agree_dc.code_diff_lsb, worst of 5 inputs | 0.3 LSB | 0.0078 | 0.0156 | 0.0078 |
| agree_sine | agree_sine.code_diff_lsb | 0.3 LSB | 0.0312 | 0.0625 | 0.0312 |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 |  |  |
| flow_violations | flow.violations | 0 | 0 |  |  |
| setup_slow, hold_slow, setup_fast, hold_fast | flow slack, 5% derate | 0 ns | 5.187, 0.541, 13.804, 0.134 |  |  |

The psr rows also pass their stretch bar of 60 dB (psr_stretch, 63.32 dB at worst), and the calibrated SNDR its stretch bar of 72 dB (sndr_cal_stretch, 72.11 dB at worst). The calibrated loss at 2% mismatch scatters by about 1 dB with the loop's trajectory over the calibration frames. The project row cal_loss_case keeps a draw on which it sits near or above its limit: the blocks and unit draw of slow sample 3 of an earlier tree, whose OTA1 offset puts the mismatch-free reference about 1 dB above its usual value, read 0.90 to 2.29 dB over six trajectories with the estimator on the corrected word (1.26 to 2.98 dB over eight with the former estimator on the raw code; `doc/notes/cal-loss-ota1-offset.md`). The short record's figure scatters by several dB between runs whose trajectories part (the ideal loop reads 77.6 to 86.8 dB under perturbations of a few ppm), so the 2048-cycle record below is the one to compare.

The drawn outer DAC core passes DRC (the kit's KLayout deck and Magic) and LVS in its own configuration (`signoff/dac_core.toml`), and its extracted netlist with wire resistance gives a systematic spread of the eight unit currents of 0.0078% at the worst corner (fast) against 0.1% (row unit_systematic) in the CI run of e0c2432, and a core area of 29,403 um². The layout faults are caught: the 10% long unit resistor fails unit_systematic there and dac_spread in `signoff/coutrim.toml`, and a gate short fails LVS. The layout is shown below (`make layout-png`).

![Outer DAC core](doc/dac_core_layout.png)

The model's long record (2^16 cycles, -3 dBFS, Hann window, 320 kHz band) gives 77.68 dB at nominal RC and 76.65 dB at RC 4.6% high (`tests/test_long_record.py`). The 2048-cycle whole-modulator runs (`make long-record`, 96 warm-up cycles, tone in bin 7, -3 dBFS, windowed FFT in the band; run of the tree of 3417da8 on the drawn core with the default tolerances, 15:17 to 18:05 UTC on 20 December 2026, about 150 CPU-minutes a corner) give 72.48 dB at tt and 75.21 dB at slow, against 76.81 dB for the model's ideal loop on the same record; at tt OTA1 swings 0.64 to 1.15 V and OTA2 0.45 to 1.34 V on each output. The same tree with the present deck's bypass and charge tolerance (19:13 to 20:36 UTC, about 80 minutes a corner) gives 73.11 dB at tt and 72.38 dB at slow. The ideal loop's own 2048-cycle figure moves between 74.0 and 82.0 dB (standard deviation 1.3 to 1.8 dB) when its amplitude or offset is moved by a few ppm, so the pairs agree within that scatter at tt and differ by about 1.6 standard deviations at slow; one pair of runs shows no loss of accuracy and cannot exclude one of about 1 dB. `make long-record` has not been run on the layout with the wider channels.

The model bench also prints the SNDR without mismatch (72.66 to 74.56 dB over the corners and seeds) and before calibration at 1% mismatch (48.71 to 63.23 dB), in the same CI run. Four planted faults are `[[fault]]` entries of `signoff/coutrim.toml`, and the CI run caught all four: the +0.2 V comparator with its threshold inputs swapped (`tests/faults/comparator_swap.patch`) must fail sndr_cal (63.51 to 66.46 dB over the twelve runs of the patched copy in the CI run), OTA1's Miller capacitors tied to the first-stage outputs, which shorts the nulling resistors (`tests/faults/ota1_rz_short.patch`), must fail pm_ota1 (36.4 to 50.3 degrees at -20 C in scratch runs of the loop deck), the 10% long unit resistor must fail dac_spread, and the wrong LFSR tap (`tests/faults/lfsr_tap.patch`) must fail the logic bench.

Both OTAs regulate their output common mode to the unloaded tap CM, so the VCM pin can be loaded by the input driver. The pin's buffer has an NMOS output stage on VSSA, so VDDA reaches the pin only through its output conductance. In the same CI run its output resistance at DC is 130 to 200 Ohm (vcm_load.zout_ohm), 2 uA drawn or sunk at the pin moves no comparator trip point by more than 1e-8 mV, and the buffer keeps 71.6 degrees of margin at 50 pF at worst (bias_loops, fast, 105 C). The bias loops are cut by double injection: each loop is built twice and cut at the same amplifier gate, once by a series voltage source and once by a shunt current source, so that both sides keep their loading; the reference drivers keep 63.4 degrees (VREFP, fast, 105 C) and 71.2 degrees (VREFN) at worst, with a 117 fF capacitor across each upper resistor of their sense dividers (`doc/notes/refbuf-tap-pole.md`). A closed-loop .ac of the bias block on the tree of commit 781aa1f, outside the sign-off, reads 0.9 to 2.8 kOhm at 300 kHz with 0 to 50 pF on the pin, and -56.7 dB from VDDA to the pin at worst. The pin is designed for 2 uA either way and 0 to 50 pF. The supply-rejection rows above are measured with the input driver centred on the pin (its DC sources follow the pin, which carries 50 pF); `signoff sim` runs of commit 781aa1f with the input held on ideal 0.9 V sources instead differ by at most 0.1 dB. OTA1's nulling resistor is now 3.5 kOhm, which brings its loop to 67.9 degrees at worst on the schematic, against the 60 degrees that the project row pm_ota1_margin keeps for the drawn cell.

The calibration logic synthesises to 6,056 sky130_fd_sc_hd cells (5,916 before its estimator took the corrected word), and the logic bench finds SEL, SWAP, Y_CAL and the store equal to the model's on every case. In the same CI run the flow gave 86,468 um² of cells in a 200,070 um² core and 2.10 mW at 20.48 MHz (report_power at the typical corner, every net toggling on 0.11 of the cycles, the mean of a zero-delay simulation of the logic bench), and took 10.7 minutes on eight cores shared with the project benches; alone on the eight cores (`signoff sim` of the flow on the tree of 345ca95) it took 7.3 minutes.

Figures marked pending or missed are listed with their reasons and attempts in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | in | analog input, 1.6 Vppd full scale around 0.9 V |
| VREF | in | 1.2 V reference from the die's bandgap |
| VCM | out | 0.9 V common mode for the input driver, a buffered copy of the midpoint of VREFP and VREFN; designed for up to 2 uA either way and 0 to 50 pF |
| CLK | in | 20.48 MHz, 50% duty; comparators decide on the rising edge |
| RC_TRIM[3:0] | in | integrator capacitor trim, levels on VDDA |
| SEL[2:0], SWAP | in | unit under calibration (0 for none) and its swap bit, from coutrim_cal |
| CODE[6:0] | out | thermometer code as the DACs used it, from the latch pairs, changing on the falling edge |
| VDDA, VSSA | supply | 1.62 V to 1.98 V |

The calibration logic coutrim_cal (`rtl/coutrim_cal.sv`, on VDDD) takes CLK, RST_N, CAL_EN and CODE[6:0] on the rising edge and drives SEL, SWAP and Y_CAL[15:0] (signed, 12 fraction bits, in DAC units). It steps SEL through units 1 to 7 every 2^20 cycles and holds SWAP at 0 while SEL is 0. It correlates the band-passed corrected word with the band-passed swap sign over each set, so that a set measures what the stored error still misses, stores the seven errors with valid bits and averages them over frames, discards a set in which the code sat at full scale for four cycles, and corrects each word with the errors less their mean through the outer-DAC-to-code response g (16 taps). Because of the discarded sets, the calibration stores errors only while the input stays well below full scale. CAL_EN low drops the set in progress and keeps the stored errors. The arithmetic is in `doc/notes/calibration-arithmetic.md`.

## Set-up and use

The project needs the machine's EDA tools (ngspice, xschem, Icarus Verilog, Verilator, Yosys, Magic, Netgen, and KLayout's Python module for the layout picture), the SKY130 kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make modulator    # builds everything and runs the whole modulator at typical, printing its figures
make test         # builds everything and runs the tests
```

`make check` runs the whole sign-off of every configuration in `signoff/`, as CI does in `.ci/run`. Other targets, none of them part of CI:

| Target | What it does |
|---|---|
| `make layout` | draws dac_core in Magic into `build/layout/dac_core.gds` (also part of `make all`) |
| `make layout-png` | renders the drawn core to `doc/dac_core_layout.png` |
| `make crossed` | runs each block's shortest bench at the crossed corners of `corners/crossed.toml` |
| `make long-record` | runs the whole modulator over 2048 cycles at tt and slow and reports the SNDR by FFT |
| `make psr-nodeset` | writes the supply-rejection benches' starting point (`benches/psr_nodeset.inc`) from the tt operating point |
| `make datasheet` | runs the model and a supply-rejection sweep at tt and draws the datasheet's curves into `doc/plots/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE of the levels above them, up to `coutrim` |
| `benches/` | ngspice decks and their post scripts |
| `layout/` | Magic script of the drawn outer DAC core and the picture script |
| `corners/` | configuration of the crossed corners, outside CI |
| `rtl/`, `tb/` | calibration logic and its Icarus benches |
| `flow/` | OpenROAD flow script of the calibration logic, its configuration and constraints |
| `model/coutrim/` | Python model: loop coefficients, the loop with its blocks' errors (`circuit`, `simulate`), block simulations (`blocks`), the calibration logic's bit-true twin (`calibration`), model runs (`runs`), measurement |
| `signoff/` | sign-off configurations (`coutrim.toml`, `dac_core.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements and the model; `tests/faults/` holds the planted faults |
| `doc/` | datasheet and its curves, design review, run times, design notes |
