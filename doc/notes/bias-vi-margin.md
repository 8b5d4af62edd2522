# V-to-I loop margin after the longer mirror units

Lengthening the precise PMOS mirror units from 4/2 um to 8/4 um (to cut the output current error from 1.5% to under 1%) raised the capacitance on PB by about four times. The pole at PB then came down toward the crossover, and the phase margin of the V-to-I loop fell to 50 degrees at the fast corner and -20 C (55 degrees required).

We doubled the dominant-pole capacitor CY to four MIM units. The crossover dropped from 2.2 MHz to 1.3 MHz at that corner and the margin rose to 65 degrees. The reference buffers kept the 4/2 um source devices, because their current needs no precision and their gates would otherwise add to PB.
