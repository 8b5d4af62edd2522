# Comparator hysteresis from the SR latch

The first comparator bench ramped the input up and then down across each threshold at typical. The up-ramp tripped 3 to 9 mV above the threshold and the down-ramp 3 to 7 mV below it, so the comparator held about 5 mV of hysteresis while its systematic offset was under 1 mV.

The cause was the NAND SR latch hanging directly on the StrongARM outputs O1 and O2. The held Q and QB coupled through the NAND gate capacitances into O1 and O2 while both fell together at the start of evaluation, which favoured the previous decision.

We now buffer O1 and O2 with inverters (strong pull-down, weak pull-up, so they switch only once an output has fallen well below the common-mode dip) and hold the result in a NOR SR latch. The same ramps then trip within 0.2 mV of the ladder taps at every corner.
