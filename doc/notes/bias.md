# Bias block

The bias block turns the 1.2 V VREF from the die's bandgap into the two DAC references, the common mode and nine bias currents. Every current and reference is set by VREF and by res_high_po ratios, and nothing in it is self-biased.

## Structure

- VREF is divided by four matched 300 kOhm segments into VHALF (0.6 V) and VQ (0.3 V), each held by 5.4 pF. The divider draws 1 uA, so a bandgap with 1 kOhm of output resistance loses 0.1%.
- A V-to-I loop forces VHALF across RB (60 kOhm, W = 1 um) and sets 10 uA in two PMOS units. The loop amplifier drives a degenerated lvt NMOS (MT, RS) into the master diode on PB, and the output mirrors copy the unit that feeds RB, so their drain voltages are close to that of the regulated device. The amplifier's output also leaves the core as NF, through 500 kOhm and 5.4 pF.
- VREFP and VREFN come from two copies of one driver (refbuf), each sensing its own output through a 2 x 200 kOhm divider: VREFP/2 against VHALF and VREFN/2 against VQ. A 117 fF MIM across each upper resistor matches the lower resistor's time constant with the driver's input capacitance, so the tap is a flat half up to the loop's crossing and adds no pole. Each driver has an lvt PMOS pair with a 10 uA PB tail, an lvt NMOS mirror, a wide lvt NMOS shunt sink (MO), 0.5 pF of Miller capacitance in series with 25 kOhm, and 36 pF of MIM decoupling. The output is pulled up by a PMOS source (MSRC, about 120 uA at tt) that copies a local diode twentyfold; the diode's current comes from a copy of MT and RS driven by NF, cascoded by an NMOS on VREF. The loop crosses unity at 4 to 10 MHz. The note on supply ripple on VREFP and VREFN gives the reasons.
- The tap CM is the midpoint of 2 x 100 kOhm between VREFP and VREFN with 6 pF of decoupling. It drives only the CMFB gates of both OTAs and the VCM buffer, which drives the pin (note on the VCM pin).
- The core amplifier's tail (2 uA) comes from a PMOS diode and 550 kOhm to VSSA, which needs no start-up circuit. It varies by about 2:1 over supply and corners.

## Ports

| Port | Direction | Design value |
|---|---|---|
| VREF | in | 1.2 V, gate and 1.2 MOhm load |
| VREFP | out | VREF, sources up to about 100 uA |
| VREFN | out | VREF/2, sinks the DAC and ladder current |
| CM | out | (VREFP + VREFN)/2, 50 kOhm source, gates only |
| VCM | out | CM through vcm_buffer, 2 uA either way, 0 to 50 pF |
| IB_OTA1, IB_OTA2 | out | 2 x VREF/(2 RB), 10 uA nominal |
| IB_C1 to IB_C7 | out | VREF/(2 RB), 5 uA nominal |
| VDDA, VSSA | supply | |

The currents follow 1/R of res_high_po. They fall about 7% from -20 C to 105 C and move by about 8% with the resistor corner. The design value used by the benches is computed from a copy of RB held at VREF/2 at the same corner and temperature.

## Results

The table comes from `signoff sim` runs of commit c3edcdf.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| pm_min_deg, -20 C / 105 C | 66.0 / 65.5 | 67.9 / 67.5 | 64.3 / 63.4 | bias_loops |
| settle_us, -20 C / 105 C | 14.0 / 12.6 | 17.7 / 16.7 | 8.9 / 9.5 | startup |
| final_dev_pct, -20 C / 105 C | 0.43 / 0.67 | 0.49 / 0.44 | 0.56 / 1.03 | startup |

The startup bench powers up the integrators, the quantizer and the VCM pin (50 pF and 450 kOhm, with the input driver centred on it) with the bias block (`signoff sim signoff/coutrim.toml startup --corner C`). The last figure to settle at slow, -20 C is OTA2's supply current.

The loops (V-to-I, VREFP driver, VREFN driver) cross unity at 0.6 to 1.3 MHz, 4.8 to 9.6 MHz and 5.9 to 11.1 MHz, with margins of 64.3 to 76.6, 63.4 to 67.9 and 71.2 to 76.7 degrees. The VCM buffer keeps 71.6 to 81.1 degrees with 50 pF on the pin and 91.7 degrees without it. The drivers' DC loop gains are 53 to 57 dB, and 43 dB for the VREFN driver at fast, 105 C.

Without mismatch VREFP is 1.198 to 1.199 V and VREFN 0.600 to 0.603 V over the corners and temperatures (ref_ripple bench). With the mismatch of sample 1 at slow, -20 C a 100 us power-up of the bias block with the same loads (a build-only transient deck) settles to VREFP 1.1993 V and VREFN 0.5960 V (0.7% low), with no ringing after 60 us.

With the loads of the ref_ripple bench (ladder, lumped DAC resistors returned to 0.9 V, consumer diodes) the block draws 306 uA from VDDA at typical, against 282 uA for the first cut in the same deck, so the modulator's power rises by about 0.04 mW. The consumer diodes in the benches are lvt NMOS (W = 2 um, L = 1 um) for the OTAs and the comparator's own IBIAS diode.

The loop margins are measured by double injection (Middlebrook): each loop is built twice and cut at the same amplifier gate, once by a series voltage source and once by a shunt current source, so that the driving side and the gate both keep their loading, and the two ratios are combined into the loop gain. The loads are the ladder, the lumped DAC resistors and the consumer diodes (`signoff sim signoff/coutrim.toml bias_loops --corner C`).
