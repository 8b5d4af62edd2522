# Quantizer and clock buffer

The quantizer has a ladder of six 10 kOhm res_high_po segments from VREFP to VREFN and seven comparators. Comparator k takes the taps that give REFP - REFN = 0.2 (k - 4) V, so the thresholds scale with VREFP - VREFN like the DAC units do.

## Comparator

Each comparator has two lvt NMOS pairs on 5 uA tails. One pair compares INP with REFP and the other compares REFN with INN, and their drains are summed on two 100 kOhm loads. Near its threshold every pair sees a small differential input, so there is no dead zone at the outer thresholds. One of the two pairs always sits at a common mode of at least 0.9 V, which keeps the gain up for comparator 1, whose other pair sits at 0.6 V with a starved tail.

The preamp gain is about 7. A StrongARM latch evaluates while CLK is high, and two inverters feed a NOR SR latch that holds Q through the reset phase. IBIAS goes into an lvt diode (W = 4 um, L = 2 um) that sits near 0.6 V, close to the bias block's regulated node.

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | OTA2 outputs |
| REFP, REFN | in | ladder taps |
| CLK | in | decides on the rising edge |
| Q, QB | out | Q high when INP - INN exceeds REFP - REFN |
| IBIAS | in | 5 uA into the diode |

## Clock buffer

CLKIN is buffered by two inverters to node N2. CK follows through two inverters and CKB through an always-on transmission gate and one inverter, so both paths have two stages. A weak cross-coupled inverter pair between CK and CKB pulls the edges together. The final inverters (24/60 um) drive the seven comparators, sixteen latch pairs and an estimated 40 fF of wire.

## Results

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| decision_ns (1 mV overdrive) | 0.62 | 0.80 | 0.55 | comparator |
| cin_ff | 12.7 | 12.9 | 12.4 | comparator |
| clock_edge_ps | 120 | 110 | 160 | comparator |
| clock_skew_ps | 0 | 10 | 10 | comparator |
| quantizer_power_uw | 158 | 125 | 240 | comparator |

Over 30 mismatch samples at typical the offset sigma of the seven comparators ranges from 6.4 mV to 8.4 mV (offset_mv, comparator 4, has sigma 7.5 mV). The largest single offset was 22.5 mV. The clock edges and skew are timed with sixteen dac_latch cells on CK and CKB, seven of them taking the comparator outputs. Skew is read at the 10 ps step of the decision run.

The offset is found with a 2 mV/cycle ramp and then a 0.1 mV/cycle ramp around each threshold. It is measured against the actual tap voltages, so the reference gain error of the bias block is not counted. The decision time is then taken at 1 mV above and below each trip point, from the 50% crossing of CK to that of Q. The input capacitance is from .ac at 1 MHz with the latch in reset. The quantizer power counts the comparators and the ladder current at VDDA.
