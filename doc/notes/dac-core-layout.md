# Outer DAC core layout

`layout/dac_core.tcl` draws dac_core in Magic; `make layout` writes build/layout/dac_core.gds. The core is 29,403 um² (signoff's dac_core.area_um2 in a `signoff run signoff/dac_core.toml` of the tree with the wider channels below); it was 22,753 um² with the channels at the metal pitch.

## Floorplan

- The sixteen Ru1 resistors (P and N side of eight units) are 32 res_high_po strips of w = 0.69 um in one row at the generator's 1.17 um pitch, with a dummy strip at each end. Both dummies have their heads tied to the substrate taps beside them, which carry VSSA.
- Each Ru1 is two segments of l = 164.49 um in series. Resistor k (2u for the P side of unit u, 2u + 1 for the N side) takes column k and column 31 - k, so every resistor, and every unit, has its centroid at the middle of the row. A linear gradient in either direction cancels; a gradient that is curved across the row does not, and unit 0 (the outer columns) against unit 7 (the middle) would show it first.
- The two heads and 0.247 um of body that a second segment adds are 933 Ohm, so each segment is 2.01 um shorter than half of the old 331 um device. The schematic carries the same two segments, so LVS compares like with like and the simulated unit current is that of the first cut.
- The reference switches of each unit form one row left of the array, the steering and dump switches one row right of it, unit 0 at the top. The reference end of each segment pair and its steering end rise to one of sixteen tracks above the array, run out on metal2 and come down a metal3 channel beside their own column. Tracks are 1.4 um apart and channels 1.6 um, twice the metal pitch: at 0.7 and 0.8 um the P and N ends of unit 1 coupled 7.55 fF to each other and 2.3 to 4.2 fF to the next units' ends, and the lower units' ends, with the longest channels, carried up to 45 fF. With the wider pitch unit 1's ends couple 6.52 fF to each other and 1.5 to 2.6 fF to their neighbours, and unit 6's ends carry 34 fF instead of 41 fF. What is left between the P and N ends of a unit runs where they are still side by side: the dump switches, whose two strips sit 0.44 um apart, the switch rows' bars and the adjacent resistor columns. The dynamic DAC note gives what these capacitances do to a park. The bottom heads are joined on sixteen tracks below the array.
- VREFN, OUTP and OUTN run as metal3 spines along the outer edge of their column; VREFP has a spine on each side, joined over the array. Gate inputs D, DB, PK and PKB leave on metal2 at the outer edges, where the latch pairs are meant to sit.

## Sign-off

`signoff run signoff/dac_core.toml` checks DRC (KLayout deck and Magic), LVS (Magic and netgen), and simulates the eight unit currents of the extracted core, with wire resistance, at tt, slow and fast without mismatch (row unit_systematic, 0.1%). It read 0.0058% at fast in a `signoff run signoff/dac_core.toml` of the tree that added the column floorplan, set by the different lengths of the unit ends' routes, and 0.0078% at fast in the CI run of e0c2432, with the tracks and channels at twice the metal pitch. The first floorplan, with both switch rows above the array, gave 0.043% and 82,350 um².

The modulator's configuration (`signoff/coutrim.toml`) gives dac_core its layout key, so every bench that holds the outer DAC simulates the extracted core, with wire capacitance (`parasitics = "c"`). The wire resistance is judged in the core's own configuration, where it moves the unit currents by 0.006%; in the modulator's benches it would triple the extracted netlist (about 1,800 resistors and 2,400 capacitors against 770 capacitors) for the same figures: psr at slow over 8 samples and both temperatures read 62.58 to 70.32 dB with capacitance alone and 62.60 to 70.35 dB with both. dac_spread over its 30 samples reads 0.054 to 0.132% on the extracted core, against 0.044 to 0.148% on the schematic.

The first attempt to simulate the extracted core failed: the whole modulator's transient operating point landed with every latch and logic node near 0.87 V, 0.37 A through VDDA and VREFP at 0.52 V. The causes were two, neither of them the drawn core: device bypass let the operating point search report convergence on a state that was no solution, and the DAC flip-flops' master latches could start at their metastable point (see the note on the modulator's run time). Before they were found, nodesets and initial conditions on the reference nodes, source stepping, a reset before the transient and a transient operating point were tried, each on a 0.4 us run at tt, and none helped.

## Faults

- tests/faults/dac_unit_long.patch draws both segments of unit 1's N-side resistor 10% long. In signoff/dac_core.toml it fails unit_systematic (1.59% at fast), and in signoff/coutrim.toml it fails dac_spread (1.55 to 1.68% over the 30 samples, in a `signoff sim` of a patched copy).
- tests/faults/dac_gate_short.patch puts a metal2 strap across the D3 and DB3 pins, which LVS reports as shorted ports.

Both patches are diffs of the layout script, so they must be made again whenever the lines around them move.

## What went wrong on the way

- **Contacts without cuts.** The first extraction had 88 via1 contacts with no cut: the bars of the switch rows sat on a y of 106.4425 um, and a 0.26 um via1 whose corners were rounded to the 5 nm grid came out 0.255 um, too small for a 0.15 um cut with its border, so Magic wrote no cut. Every corner now goes through one rounding to the 5 nm grid, and every contact centre is on that grid before its size is added.
- **Generator gate pads below minimum area.** The MOSFET generator contacts alternate fingers top and bottom, and a pad that nothing lands on is 0.067 um², under the 0.083 um² of metal1. Every gate pad now gets a 0.4 um square of metal1 when its device is placed.
- **LVS refuses the 10% resistor.** netgen merges series resistors and then compares their length, so a resistor drawn 10% long fails LVS as well. In a fault run signoff still simulates the extracted core, and the fault is caught by the unit-current rows.
