# Supply ripple on VREFP and VREFN

VREFP and VREFN now come from two copies of the same driver (refbuf), each closing its loop through a 2:1 divider of its own output. The VREFP driver compares VREFP/2 with VHALF (0.6 V) and the VREFN driver compares VREFN/2 with VQ (0.3 V), a tap one step further down the VREF divider. Each driver is a two-stage amplifier: an lvt PMOS pair with an lvt NMOS mirror, then a wide NMOS shunt sink (MO) on the output, with a 0.5 pF Miller capacitor and a 25 kOhm zero resistor. The output is pulled up by a PMOS source (MSRC) of about 120 uA at tt. The driver's loop crosses unity at 4 to 10 MHz, so it still has a loop gain of about 10 at 300 kHz, and the supply current that MSRC injects meets a far lower output impedance than 1/gm of MO.

MSRC is a 20:1 copy of a local diode (MPD) whose current is set without reference to VDDA. The diode's sink (MND) is a copy of the bias core's degenerated sink, driven from NF (the core's loop node, filtered by 500 kOhm and 5.4 pF), and cascoded by an lvt NMOS with its gate on VREF, so the diode current does not follow the diode's own drain voltage and VDDA. The amplifier tails (10 uA) are PB copies, not PT copies, because PT's current follows VDDA through its 550 kOhm (about 1.8 uA/V), and the tail moves the pair's gates through Cgs.

## What was seen

The loop filter's supply rejection at 300 kHz was 40 dB at slow, 105 C with four units high and 26 dB with six high and one low. The same loads and ac run as the ref_ripple bench below gave VREFP - VREFN at -29.4 dB there.

## Cause

- The VREFP buffer's 60 uA PMOS source had 0.42 V across it at 1.62 V against a 0.30 V saturation voltage (13.5 uS). The buffer's loop was about unity at 300 kHz, so this current met 1/gm of the output sink (16 uA): -29 dB.
- The two buffers were different (VREFP through the divider, VREFN at unity gain), so nothing of this cancelled in VREFP - VREFN.
- VHALF carried about -47 dB of its own. It reached VREFP twice. Most of it was tail ripple through the Cgs of the input pairs on VHALF.

## Fix and results

The table gives the gain from VDDA to each reference at 300 kHz, without mismatch, before (the first cut's netlists) and after. It comes from the ref_ripple bench (`signoff sim signoff/coutrim.toml ref_ripple --corner C`), the bias block with the ladder, the lumped outer and inner DAC resistors returned to a held 0.9 V and the consumer diodes. Its row reference_ripple holds VREFP - VREFN below -50 dB.

| Corner | VREFP before / after (dB) | VREFN before / after (dB) | VREFP - VREFN before / after (dB) |
|---|---|---|---|
| tt, -20 C | -43.1 / -55.7 | -51.9 / -64.6 | -47.0 / -59.3 |
| tt, 27 C | -41.4 / -54.7 | -51.0 / -63.7 | -44.9 / -58.3 |
| tt, 105 C | -38.6 / -53.5 | -50.1 / -60.8 | -41.3 / -57.6 |
| slow, -20 C | -35.0 / -55.3 | -52.1 / -62.9 | -36.3 / -59.9 |
| slow, 105 C | -28.7 / -51.9 | -50.0 / -62.3 | -29.4 / -54.7 |
| fast, -20 C | -45.2 / -56.0 | -51.1 / -63.9 | -51.1 / -59.9 |
| fast, 105 C | -42.5 / -53.9 | -49.6 / -56.6 | -47.1 / -59.8 |

The code-level path is in the note on the supply rejection of the loop filter, with the same corners.

The pull-up still injects supply current. At slow, 105 C, in the version with 1 pF of Miller capacitance, MSRC carried 31 uA/V of supply current at 300 kHz (0.8 uA/V with an ideal DC sink for its diode, 0.2 uA/V with an ideal gate), and VREFP moved by 6 mV/V, so the output impedance at 300 kHz was about 200 Ohm. The loop bandwidth (0.5 pF, 10 uA tails) and the VHALF and VQ filters took it the rest of the way. With ideal VHALF and VQ the VREFP ripple there was -63 dB, so what is left is VHALF and VQ ripple, which the drivers pass at a gain of 2. Raising CH and CQ from 1.8 pF to 5.4 pF gained 3 to 7 dB and lengthens the divider's settling to 1.6 us.

VREFP sits 1 to 2 mV low and VREFN 0.2 to 3 mV high over the corners (0.15% and 0.5%), from the difference between the first-stage output and the mirror diode voltage.

## Attempts that were not kept

| Change (slow, 105 C) | VREFP - VREFN (dB) |
|---|---|
| first cut, as above | -29.4 |
| first cut, 40 pF decoupling doubled or cut to 10 pF | -29.1, -29.8 |
| first cut, MSRC at L = 4 or 8 um | -34.4, -38.4 |
| both drivers on the divider, MSRC cascoded (0.42 V for two devices), 73 uA | -31.4 |
| as above, cascode gate diode swept from W = 1 to 48 um | -24 to -38 |
| RC filter (500 kOhm, 5 pF to VDDA) between diode and MSRC gate | -36.2 |
| cascoded sink for the diode, 73 uA, 2 pF Miller | -39.2 |
| 200 uA pull-up, MO m = 10, 1 pF Miller, 5 uA tails | -47.3 |
| as above, 10 uA tails from PB, 0.5 pF Miller | -46.7 |

The cascode could not work in 0.42 V: both devices sat within 30 mV of saturation at slow, 105 C, and the supply current through them did not fall below 9 uA/V. The RC gate filter made things worse, because the filtered node has a high impedance and its stray capacitance to VSSA (the resistor's own) then sets its tracking error. What did work was loop gain at 300 kHz, a quiet diode current and a quiet VHALF.

A core amplifier tail taken from PB instead of PT also lowered VHALF ripple by 5 to 10 dB, but with the 0.5 uA PT start-up share that was tried the bias block started into a wrong state at slow, -20 C (VREFP at 0.64 V), so the core keeps its PT tail.
