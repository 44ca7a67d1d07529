# Integral filter of the loop logic

FRACTION = 8
ONE_STEP = 1 << FRACTION
# Count-0 step floor (1/128 of a DAC step) and the run of one sign that doubles it
STEP_FLOOR = 2
STEP_RUN = 16
WORD_MIN = 64 << FRACTION
WORD_MAX = 1983 << FRACTION
FULL_COUNT = 7


class Filter:
    """Word, gear-shifted count-0 step and first-order sigma-delta, one call per reference edge.

    d halves at each reversal of the count-0 sign down to STEP_FLOOR, and doubles up to one
    DAC step after STEP_RUN count-0 results of one sign in a row (never when STEP_RUN is 0).

    The word has 11 integer and FRACTION fraction bits. sign = 1 means the ring is slow,
    so the word goes up. Values are in fraction LSBs, as the RTL holds them.
    """

    def __init__(self, integ, ki):
        if not 0 <= ki <= 4:
            raise ValueError(f"ki {ki} is outside 0..4")
        self.ki = ki
        self.word = min(max(integ << FRACTION, WORD_MIN), WORD_MAX)
        self.accum = 0
        self.dac = self.word >> FRACTION
        self.close()

    def close(self):
        """Loop closes or wakes: the count-0 step starts at one DAC step."""
        self.step = ONE_STEP
        self.last_zero_sign = None
        self.run = 0

    def set_word(self, word):
        self.word = min(max(int(word), WORD_MIN), WORD_MAX)

    def increment(self, count, sign, ovr):
        magnitude = FULL_COUNT if ovr or count > FULL_COUNT else count
        direction = 1 if sign else -1
        if magnitude == 0:
            # a result moves the word by the d held before it, and d changes after it
            change = direction * self.step
            if self.last_zero_sign is not None and sign != self.last_zero_sign:
                self.step = max(self.step // 2, STEP_FLOOR)
                self.run = 1
            else:
                self.run += 1
                if STEP_RUN and self.run == STEP_RUN:
                    self.step = min(self.step * 2, ONE_STEP)
                    self.run = 0
            self.last_zero_sign = sign
            return change
        change = direction * (((magnitude * ONE_STEP) >> 2 << self.ki) + self.step)
        if ovr or magnitude >= 2:
            self.close()
        return change

    def update(self, count, sign, ovr):
        """Take one converter result at a reference edge and return the new DAC code."""
        if count < 0:
            raise ValueError(f"negative count {count}")
        self.set_word(self.word + self.increment(count, sign, ovr))
        return self.modulate()

    def modulate(self):
        """First-order sigma-delta of the word's fraction into the DAC code."""
        total = self.accum + (self.word & (ONE_STEP - 1))
        self.accum = total & (ONE_STEP - 1)
        self.dac = (self.word >> FRACTION) + (total >> FRACTION)
        return self.dac
