# Bias amplifier first stage out of saturation at the fast corner

At the fast corner (ff, 1.98 V, 105 C) the V-to-I loop gain fell from 43 dB to 19 dB and the VREFN buffer from 58 dB to 29 dB. The operating point showed VREFN at 0.617 V (2.9% high) and the reference node X of the V-to-I loop at 0.590 V.

The pair transistor MB had only 0.12 V across it. The lvt pair sits with its sources near 0.95 V at this corner, while the stage output had to reach 0.83 V to drive the narrow output sink MO (W = 10 um) at 88 uA, and 0.78 V to drive MT with 20 kOhm of degeneration.

We widened MO to 40 um, widened MT to 8 um and halved RS to 10 kOhm, which keeps every first-stage output between 0.58 V and 0.75 V across the corners. VREFN is now within 0.05% and the loop gains stay above 43 dB.
