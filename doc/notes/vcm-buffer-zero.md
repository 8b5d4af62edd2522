# VCM buffer zero

The first cut of vcm_buffer had 15 kOhm in series with its 3 pF Miller capacitor. With 50 pF on the pin and 2 uA pushed into it, its loop kept 56.7 degrees at fast, -20 C (58.1 degrees at 105 C), against the 55 degrees of pm_bias, and 61.9 degrees at tt.

The output pole with 50 pF sits near 2 MHz, and 15 kOhm put the zero at about 4 MHz, where it added little phase at the 0.4 MHz crossing. At fast the poly resistor and the MIM capacitor are both low, which moves the zero further out.

We raised the resistor to 45 kOhm (L = 45 um), which brings the zero below the output pole. The worst margin with 50 pF became 64.5 degrees (fast, 105 C), and 30 kOhm gave 61.0 degrees. The pole that the resistor forms with the output device's gate (about 0.45 pF) stays near 8 MHz. The margin falls monotonically with the load, 84 to 89 degrees at 20 pF and 50 to 59 degrees at 100 pF.

The buffer was later rebuilt with an NMOS output stage on VSSA (note on VCM pin supply rejection). It keeps the 3 pF and 45 kOhm, and its margin at 50 pF is 73.1 degrees at worst.
