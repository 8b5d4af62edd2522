# Outer and inner DAC

Each outer unit is a pair of res_high_po resistors (W = 0.69 um, two segments of L = 164.49 um in series), one per side. The reference end of each resistor is switched between VREFP and VREFN by the retimed data, with a pfet to VREFP (W = 12 um) and an lvt nfet to VREFN (W = 24 um) on a common gate. Neither device conducts while the gate passes through mid-rail, because the pfet needs its gate below about 0.7 V and the nfet above about 1.0 V, so there is no shoot-through between the references. The P-side pair is driven by D and the N-side pair by DB, so data 1 puts VREFN on the OUTP side.

The output end of each resistor goes to OUTP or OUTN through a single lvt pfet (W = 24 um, L = 0.35 um) whose gate is low when the unit is active. When PK is high these pfets are off and a dump gate ties the two output ends together. A parked unit then still draws its reference current, and its dump node sits at VCM.

Every pfet of the core has its n-well on VREFP, and VDDA reaches no device of dac_core (the port stays for compatibility). The resistance of the switches that carry the unit current then depends on VDDA only through the VREFN nfet, whose gate is a latch output on VDDA. That nfet is 80 Ohm, 0.05% of the unit. The supply-rejection note gives the code-level path that remains.

The inner DAC has the same reference switches (lvt nfet W = 12 um to VREFN, pfet W = 12 um to VREFP, wells on VREFP) and seven units of W = 0.35 um, L = 290.4 um, wired straight to the second summing nodes. Its mismatch is shaped by the first integrator, so the smaller resistor is enough.

## Retiming

Each unit has a dac_latch for its data and one for its park bit. The latch pair is a master latch open while CK is high and a slave open while CK is low, both transmission-gate latches with a clocked keeper. Q and QB are driven by separate inverters (n 1 um, p 2 um) from the two slave nodes. dac_select sits ahead of the latches and is static CMOS on VDDA.

| Signal | Rule |
|---|---|
| DS | D<SEL>, and 0 when SEL = 0 |
| PK0 | 1 unless SEL is nonzero and SWAP = 1 |
| PKj (j = 1 to 7) | 1 only when SEL = j and SWAP = 1 |

## Results

| Bench | Corner | Figure | Value |
|---|---|---|---|
| dac_units | tt, 30 samples | spread_pct | 0.045 to 0.144 (mean 0.089) |
| dac_units | tt | unit_ua | 1.906 |
| dac_units | slow | unit_ua | 1.721 |
| dac_units | fast | unit_ua | 2.105 |
| dac_select | tt, slow, fast, tt at -20 C | errors | 0 of 1008 |
| dac_select | tt | power_uw | 41.9 |

The switches add about 0.8 kOhm per side at tt and 2.5 kOhm at slow. This part of the unit resistance is not in the kit's R, so an RC trim code computed from the kit alone leaves k1 about 1% low at slow.

In dac_select the clock comes from two bench sources with 150 ps edges behind 200 Ohm until the clock buffer exists, and VREFP and VREFN come from ideal sources until the bias block exists.
