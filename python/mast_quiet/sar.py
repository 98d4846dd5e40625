"""Reference model of the trim SAR."""

RESET_CODE = 0b10000
BITS = 5


class SarTrim:
    """Clock-by-clock model of rtl/sar_trim.sv, advanced once per falling edge of clk."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.trim = RESET_CODE
        self.trial = 0
        self.busy = False
        self.done = False
        self.start_seen = False

    def falling_edge(self, start, cmp):
        """Apply one falling clock edge with the given start and cmp levels; return (trim, done)."""
        start = bool(start)
        begin = start and not self.start_seen and not self.busy
        self.start_seen = start

        # begin from the MSB
        if begin:
            self.trim = RESET_CODE
            self.trial = RESET_CODE
            self.busy = True
            self.done = False

        # keep or clear the trial bit, then try the next one
        elif self.busy:
            if cmp:
                self.trim &= ~self.trial & 0b11111
            self.trim |= self.trial >> 1
            last = self.trial == 1
            self.trial >>= 1
            if last:
                self.busy = False
                self.done = True
        return self.trim, self.done


def search(above_target):
    """Run a whole search; above_target(code) says whether the output exceeds the target at that code.

    Returns the final code and the list of codes that were tried, in order.
    """
    sar = SarTrim()
    sar.falling_edge(True, False)
    tried = []
    while not sar.done:
        tried.append(sar.trim)
        sar.falling_edge(True, above_target(sar.trim))
    return sar.trim, tried
