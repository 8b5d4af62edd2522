# Model of errors and noise

The model proves the calibrated linearity, which no transistor run can reach: eight frames of 7 x 2^20 cycles before a record of 2^16 cycles. It is the continuous loop filter stepped exactly between DAC edges, with every block's error put in where the circuit makes it, and the calibration logic's bit-true twin in the loop.

## Loop

The loop filter is a linear state-space system in differential volts (`circuit.continuous`): the first summing node E1, OTA1's output X1, the voltage on C2 and OTA2's output X2. Each OTA is one pole set by its DC gain and gain-bandwidth under its real loads. C1 sits between E1 and X1 with 30 fF of summing-node wire. The second summing node is solved at each instant from R2, the seven inner units, and Rz with C2. Each period is two exact steps (`scipy.linalg.expm`), the old DAC value up to the falling edge and the new one after it. The input enters as its mean and slope over each half period, which follows a sine to first order.

Between the two steps the cycle loop (`simulate._run`, compiled with numba) adds what is not linear:

| Error | Where it enters | Figure from |
|---|---|---|
| RC of both integrators | R and C of the state-space system, trim code chosen 30 C nearer to 27 C than the run's temperature | rc deck |
| OTA gain and bandwidth | one pole of each OTA | chain deck, .ac in the integrator with its loads |
| OTA1's nonlinearity | summing-node error against X1 and OTA1's output current into C1 and R2, its quadratic and cubic terms and the cross term, plus OTA1's offset | chain deck, DC grid |
| Comparator offsets and hysteresis | trip points of each comparator against its own ladder tap, rising or falling after its last decision | quantizer deck |
| Unit currents | each outer unit's (1 + e_j), parked units give 0; each inner unit's (1 + e_j) | dac deck, plus the drawn 1% or 2% |
| Reference gain | both DACs and the ladder scale with VREFP - VREFN | dac deck |
| Charge per DAC edge | a charge per outer-unit transition, a reference change per transition, and the charges of a park and of a return | dynamic deck |
| Thermal noise | white noise at the input, one value a period, from the front end's .noise at 105 C | chain deck |

The noise is an estimate. ngspice has no periodic noise analysis, so the density is taken from .noise of the front end at its operating point with the DAC held, averaged from 1 kHz to 320 kHz, and entered as seeded white noise.

## A model run

The model bench simulates its blocks through the run's header and netlist, then runs four modulators with the same -3 dBFS tone at 80.3 kHz (bin 257 of 2^16):

- the mismatch-free loop, calibration off;
- 1% and 2% unit mismatch, drawn once from the run's seed on top of the drawn core's own spread, calibration off;
- the same two, calibrated for eight frames and then recorded while the calibration goes on.

SNDR is the Hann-windowed FFT of the record in the 320 kHz band, the tone in three bins. The corrected records use Y_CAL of the bit-true logic, including the edge at which each new error reaches it. The bench prints sndr_cal_db (1%), cal_loss_2pct_db (mismatch-free less calibrated at 2%), the uncalibrated and mismatch-free figures and the largest stored error less the true one after each frame.

## Checks of the model code

- The ideal model gives the same SQNR as the analytic ideal loop of `modulator.py` within 0.5 dB over three phases of a 2^16-cycle record, and the same codes for the first 300 cycles.
- A DC input gives its mean code, and a reference 2% high reads the input 2% low.
- Exact unit errors through the outer-DAC-to-code response g give the mismatch-free SNDR within 0.5 dB, while g doubled or with its sign swapped loses more than 3 dB.
- A block figure that is missing, not finite or of the wrong shape stops the run.

## Results

In the CI run of 8b67759 (the same as that of 122a8cb for these rows) the calibrated SNDR at 1% mismatch was 72.03 to 73.76 dB over the twelve runs, the mismatch-free SNDR 72.33 to 73.80 dB and the 2% loss -0.27 to 1.06 dB. The ideal loop's long record gives 77.7 dB, so the blocks cost about 4 dB: the noise estimate alone limits the SNR to about 78.6 dB at -3 dBFS, and the OTAs' finite bandwidth changes the loop's response. The model's means of 128 cycles agree with the transistor modulator within 0.016 LSB at DC and 0.031 LSB on the sine.

A model run took 162 to 193 s of CPU in that CI run, with every core busy, against the 3 minutes aimed at (row model_cpu of the pending list).
