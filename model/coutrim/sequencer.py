"""Calibration sequencer, bit-true with coutrim_cal: unit select and swap bit."""

LFSR_BITS = 23
LFSR_TAPS = (22, 17)                          # x^23 + x^18 + 1
LFSR_SEED = 0x5A5A5A


class Sequencer:
    def __init__(self, set_bits=20):
        self.set_bits = set_bits
        self.reset()

    def reset(self):
        self.lfsr = LFSR_SEED
        self.sel = 0
        self.swap = 0
        self.count = 0

    def clock(self, cal_en):
        """One rising edge; returns (sel, swap) as they stand after it."""
        feedback = ((self.lfsr >> LFSR_TAPS[0]) ^ (self.lfsr >> LFSR_TAPS[1])) & 1
        self.lfsr = ((self.lfsr << 1) | feedback) & ((1 << LFSR_BITS) - 1)

        full = self.count == (1 << self.set_bits) - 1
        if not cal_en:
            sel = 0
        elif self.sel == 0:
            sel = 1
        elif full:
            sel = 1 if self.sel == 7 else self.sel + 1
        else:
            sel = self.sel

        self.count = 0 if sel != self.sel else (self.count + 1) & ((1 << self.set_bits) - 1)
        self.swap = feedback if sel != 0 else 0
        self.sel = sel
        return self.sel, self.swap
