# VCM pin and the integrators' common mode

The VCM pin is driven by its own buffer (cell vcm_buffer), a two-stage amplifier connected as a follower of the tap CM. CM is the midpoint of the two 100 kOhm resistors between VREFP and VREFN in bias_divider, held by 6 pF, and it carries no load but the buffer's gate and the CMFB gates of OTA1 and OTA2. It has the ladder's ratio between the same rails, so the integrators' output common modes sit at the ladder midpoint within the divider's mismatch, whatever the input driver draws from the pin.

Before the buffer the pin was the tap itself, with 50 kOhm of source resistance. A driver drawing 1 uA from it moved OTA2's output common mode by 50 mV against the ladder.

## Circuit

- The lvt PMOS pair (W = 40 um, L = 0.5 um) runs on a 1 uA tail, a fifth of the PB unit. The pair is wide and short so that the tail keeps 0.28 V of VDS at slow, 1.62 V, -20 C with the input at 0.9 V.
- An lvt NMOS mirror (W = 2 um, L = 4 um) loads the pair. Its area sets most of the offset.
- The output stage is an lvt NMOS common source on VSSA (forty units of W = 1 um, L = 2 um, at the mirror's current density, so there is no systematic offset) with a 20 uA PMOS source of four PB units.
- 3 pF of Miller capacitance in series with 45 kOhm places the crossing at 0.4 to 0.8 MHz with 50 pF on the pin and a left-half-plane zero below the output pole.
- The pin is sensed through its own port FB. The bias block ties FB to the output, and the loop bench breaks the loop there.

VDDA reaches the pin only through the output conductance. PB tracks VDDA, so the PMOS source passes little supply current, and the Miller capacitor ties the output to the gate of a device on VSSA. An earlier buffer drove the pin from a PMOS common source on VDDA, and with its loop out of gain at 300 kHz the pin followed VDDA (note on VCM pin supply rejection).

The bias block with the pin is the subcircuit bias_vcm (spice/bias.sp), which brings out both CM and VCM. The coutrim top level and the supply-rejection and start-up benches use it. The subcircuit bias keeps its old ports for the block benches and passes the tap out as its VCM, so the OTA, DAC and comparator benches see the same common mode as the chip.

| Port | Direction | Description |
|---|---|---|
| IN | in | tap CM |
| FB | in | sense, tied to OUT |
| OUT | out | VCM pin |
| PB | in | bias block's PMOS master gate |
| VDDA, VSSA | supply | 20.5 uA at tt, 37 uW at 1.8 V |

## Design load

The pin is designed for a DC load of 2 uA either way (sourcing or sinking) and 0 to 50 pF, which covers the common-mode input of an on-die driver, a resistive divider of 450 kOhm or more, and the wire. The phase margin falls as the capacitance rises, to 58 to 70 degrees at 100 pF, and 50 pF is the stated limit.

## Results

The supply-rejection benches centre the input driver on the pin: the DC sources of VINP and VINN follow v(vcm), and the pin carries 50 pF. psr and psr_codes then read, worst of 8 mismatch samples at -20 C and 105 C (`signoff sim signoff/coutrim.toml psr psr_codes --corner tt,slow,fast --at temp=-20,105 --samples 8` on the tree of commit 781aa1f):

| Figure | tt | slow | fast |
|---|---|---|---|
| psr_db | 67.39 dB | 63.70 dB | 69.85 dB |
| psr_6h_db | 56.55 dB | 52.66 dB | 58.90 dB |
| psr_1h_db | 56.00 dB | 52.49 dB | 58.42 dB |

The same runs with the input held on ideal 0.9 V sources differ by at most 0.1 dB, so the pin no longer limits the rejection.

The other figures come from `signoff sim signoff/coutrim.toml BENCH --corner C` on the same tree, except where the bench is a closed-loop .ac of bias_vcm with its loads, run outside the sign-off (a 1 V AC source on VDDA or a 1 A AC current into the pin, -20 C and 105 C):

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Phase margin, 50 pF, worst of 2 uA either way and both temperatures | 74.8 deg | 77.9 deg | 73.1 deg | bias_loops |
| Phase margin, no load capacitance | 91.7 deg | 91.7 deg | 91.8 deg | bias_loops |
| Unity-gain frequency, 50 pF | 0.45 to 0.63 MHz | 0.36 to 0.50 MHz | 0.50 to 0.79 MHz | bias_loops |
| DC loop gain | 64 to 65 dB | 64 to 66 dB | 63 to 65 dB | bias_loops |
| Output resistance at DC | 153 Ohm | 130 Ohm | 200 Ohm | vcm_load |
| Trip-point shift with 2 uA either way | 0.000 mV | 0.000 mV | 0.000 mV | vcm_load |
| Least VDS - VDSAT of the OTA output devices | 269 mV | 120 mV | 251 mV | vcm_load |
| VDDA to pin at 300 kHz, 50 pF, worst of 0 and 2 uA either way | -61.0 dB | -56.7 dB | -59.0 dB | closed-loop .ac |
| Output impedance at 300 kHz, 0 pF / 50 pF | 1.2 to 1.9 / 1.3 to 2.2 kOhm | 1.5 to 2.4 / 1.7 to 2.8 kOhm | 0.9 to 1.5 / 0.9 to 1.6 kOhm | closed-loop .ac |
| Pin less tap, no mismatch | 0.15 to 0.59 mV | 0.44 to 0.85 mV | -0.17 to 0.38 mV | closed-loop .ac |

The offset of the pin against the tap under mismatch has a sigma of 3.4 mV over 24 samples at tt, 27 C (operating points of the same deck, seeds 1 to 24), against 6.1 mV for the earlier buffer with the same seeds. The start-up bench, with the pin at 50 pF and 450 kOhm, settles in 9.3 to 17.5 us and the pin ends within 0.08% of 0.9 V.

## Load testbench

The vcm_load testbench holds OTA1 at +0.5 V and OTA2 at +0.9 V differential with a DC servo into their inputs, which is where OTA2's output PMOS has the least headroom. OTA1's inputs sit at the pin, as an input driver centred on it would hold them, and the comparators take their thresholds plus a swept input about OTA2's output common mode with the clock low. A nested DC sweep steps the pin load through 2 uA out, none and 2 uA in, and the comparator inputs through 2 mV below and above their thresholds. The trip point of each comparator is where its preamp outputs cross, interpolated between the two inputs, and the output devices' VDS and VDSAT are saved in the same sweep.

The testbench was checked against the old wiring by tying the tap to the pin and the CMFB inputs to the pin in a copy of its slow deck. It then reports a trip shift of 49.1 mV (comparators 1 and 7), 0.05 mV of headroom on OTA2's output PMOS and 54 kOhm of output resistance.

A first version held three copies of the whole block, one for each load, and swept the input in 0.25 mV steps. Every operating point of its 21 comparators needed gmin stepping, so it ran for more than ten minutes. One copy with six sweep points takes 13 to 14 s of CPU.
