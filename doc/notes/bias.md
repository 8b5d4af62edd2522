# Bias block

The bias block turns the 1.2 V VREF from the die's bandgap into the two DAC references, the common mode and nine bias currents. Every current and reference is set by VREF and by res_high_po ratios, and nothing in it is self-biased.

## Structure

- VREF is halved by two matched 600 kOhm resistors (VHALF, 0.6 V). The divider draws 1 uA, so a bandgap with 1 kOhm of output resistance loses 0.1%.
- A V-to-I loop forces VHALF across RB (60 kOhm, W = 1 um) and sets 10 uA in two PMOS units. The loop amplifier drives a degenerated lvt NMOS (MT, RS) into the master diode on PB, and the output mirrors copy the unit that feeds RB, so their drain voltages are close to that of the regulated device.
- VREFP and VREFN come from two identical buffers (refbuf). Each has an lvt PMOS pair at 0.6 V input common mode, an NMOS output sink, a 60 uA PMOS source on PB, 4 pF of Miller capacitance and 40 pF of MIM decoupling. The VREFP buffer compares VREFP/2 from a 2 x 200 kOhm divider with VHALF, and the VREFN buffer compares VREFN itself with VHALF. Both buffers inject the same supply current into their outputs.
- VCM is the midpoint of 2 x 100 kOhm between VREFP and VREFN with 6 pF of decoupling. Its source resistance is 50 kOhm, so it may drive gates only.
- The amplifier tails (2 uA each) come from a PMOS diode and 550 kOhm to VSSA. They vary by about 2:1 over supply and corners, which changes only loop bandwidths.

## Ports

| Port | Direction | Design value |
|---|---|---|
| VREF | in | 1.2 V, gate and 1.2 MOhm load |
| VREFP | out | VREF, sources up to 60 uA |
| VREFN | out | VREF/2, sinks the DAC and ladder current |
| VCM | out | (VREFP + VREFN)/2, 50 kOhm source, no DC load |
| IB_OTA1, IB_OTA2 | out | 2 x VREF/(2 RB), 10 uA nominal |
| IB_C1 to IB_C7 | out | VREF/(2 RB), 5 uA nominal |
| VDDA, VSSA | supply | |

The currents follow 1/R of res_high_po. They fall about 7% from -20 C to 105 C and move by about 8% with the resistor corner. The design value used by the benches is computed from a copy of RB held at VREF/2 at the same corner and temperature.

## Results

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| pm_min_deg, -20 C / 105 C | 71.8 / 71.1 | 76.8 / 74.5 | 65.5 / 65.0 | bias_loops |
| settle_us, -20 C / 105 C | 4.0 / 4.0 | 6.6 / 6.2 | 2.6 / 2.7 | startup |
| final_dev_pct, -20 C / 105 C | 0.30 / 0.23 | 0.40 / 0.23 | 0.24 / 0.31 | startup |

The references and currents stay within 0.4% of their design values at every corner without mismatch. We hold final_dev_pct to 2%, which leaves room for mirror and amplifier mismatch. The consumer diodes in the benches are lvt NMOS (W = 2 um, L = 1 um) for the OTAs and the comparator's own IBIAS diode. Supply current at typical is 175 uA (0.32 mW) with the DAC and ladder loads.

The loop margins are measured with each loop broken at an amplifier gate by a 1 GH inductor and driven through 1 F, with the ladder, the lumped DAC resistors and the consumer diodes as loads. The start-up bench ramps VDDA (and the bandgap with it) from a discharged state in 1 us and in 100 us.
