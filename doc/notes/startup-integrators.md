# Start-up with the integrators

The startup testbench powers the bias block, both integrators and the quantizer from a discharged state, once with a 1 us supply ramp and once with a 100 us ramp, in one deck. The bandgap input follows the supply up to 1.2 V through 1 kOhm. VCM comes from the bias block and feeds both CMFB references, and the input driver's common mode rises from 0 V to 0.9 V over 1.2 times the supply ramp, behind 1 kOhm per side. The summing nodes carry Rin and the outer and inner DAC units with a balanced held code (the seventh inner unit on VCM), the quantizer has its clock held low, and each integrator capacitor has 1 MOhm across it to hold the differential DC while the quantizer loop is open. Each OTA has its own ammeter in its VDDA pin.

## Figures

settle_us is the time from VDDA at 90% until every watched quantity stays within 1% of its final value. final_dev_pct is the largest final deviation from the design value. The watched quantities are:

| Quantity | Design value |
|---|---|
| VREFP, VREFN, VCM | 1.2 V, 0.6 V, 0.9 V |
| OTA and comparator bias currents | one or one half of VREF/2 over a copy of RB |
| Output common mode of each integrator | the final VCM |
| Supply current of each OTA | 18 units (ota1) and 31 units (ota2) of that current |

The output common mode catches a latched CMFB, and the supply current catches an OTA whose tail or second stage carries no current, because both then end far from their design values.

## Results

`signoff sim signoff/coutrim.toml startup --corner CORNER -j 2`, rows at -20 C and 105 C:

| Corner | Temperature | settle_us | final_dev_pct | Largest deviation |
|---|---|---|---|---|
| tt | -20 C | 11.72 | 0.43 | OTA2 output common mode |
| tt | 105 C | 12.35 | 0.67 | OTA1 supply current |
| slow | -20 C | 15.45 | 0.49 | OTA2 supply current |
| slow | 105 C | 16.05 | 0.43 | OTA1 supply current |
| fast | -20 C | 8.74 | 0.55 | OTA1 output common mode |
| fast | 105 C | 9.25 | 1.02 | OTA2 output common mode |

The OTA and comparator bias currents settle last on the fast ramp, and the integrators follow them within 0.2 us. The output common modes end within 1.03% of VCM and the OTA supply currents within 1.02% of their design values at every corner. Against the bias block alone (4.03 us at tt and 6.63 us at slow in the first circuit's record) the settling is now 12 to 16 us. The integrators follow the bias currents, so the longer time comes from the present bias block, not from the integrators. One run takes about 60 s of CPU on the loaded development machine (1650 time points, a 100 ns step limit), and the sign-off makes six.

## Cases that must fail

Two bench-only variants of the deck were run on a scratch copy of the tree and are not kept (tt, 27 C, `--at temp=27`):

| Variant | settle_us | final_dev_pct | What moved |
|---|---|---|---|
| none | 12.06 | 0.38 | |
| OTA1's IBIAS pin opened (1 MOhm to VSSA), a dead OTA | 111.4 | 94.2 | OTA1 supply current 10 uA against 177 uA, its output common mode 1.26 V against 0.95 V |
| input driver's common mode stuck at 0.2 V | 12.7 | 4.80 | OTA1 output common mode 0.850 V against 0.893 V, its supply current 4.1% low |

Both variants fail startup_final, and the dead OTA also fails startup. The unchanged deck passes both rows at the same corner. A variant with 1 kH in place of each 1 MOhm (the arrangement that latched the first loop testbench) started up normally at tt, -20 C and 105 C, because Rin and the DAC units set the summing-node common mode.
