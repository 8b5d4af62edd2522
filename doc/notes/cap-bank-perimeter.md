# Capacitor bank corner spread

## What was seen

The first cap_bank2 was an array of 40 fF MIM units (4.32 um squares), with the reference MIM a single unit. rc_trim gave a residual of 4.4% at slow, 105 C, with the bank at code 0, and 2.7% at fast, -20 C, with the bank at code 15. The measured RC moved from 0.717 to 1.375 of nominal.

## Cause

The kit's MIM perimeter term moves from 0.03 to 0.35 fF/um between the low and high cap corners, against 1.778 to 2.231 fF/um^2 for the area term. In a 4.32 um square the perimeter is 8% of the capacitance at tt, so small units spread 3% further than large plates, and the RC range outgrew the 16 levels.

## Fix

- Each bank is five single plates: a fixed plate of 19 units and one plate for each bit.
- The fixed plate of cap_bank2 is a 19.34 um square, and the reference MIM in rc_ref.sp is its twin.
- Each cap_bank1 plate is a rectangle with the perimeter-to-area ratio of its cap_bank2 twin and 2.657 times its area, so both banks follow the corners alike.

The measured RC now runs from 0.748 to 1.320 of nominal and the worst residual of the six corner runs is 2.74%.
