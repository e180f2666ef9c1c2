"""Bench clock edges at their 50 % points, in seconds from the start of period k."""

PERIOD = 500e-9
P1_FALL = 245e-9
P1E_FALL = 243e-9
P2_RISE = 250e-9
P2_FALL = 495e-9
HOLD = P2_FALL - P2_RISE
SAR_LEAD = 2e-9         # the SAR samples this long before p2 falls
TRACK_SAMPLE = 200e-9
SOURCE_LEAD = 1e-9      # source read this long before p1e falls
RESET_READ = 240e-9     # drive nodes read 5 ns before p1 falls

# A run that starts awake begins from an operating point with the common-mode loop open, and its
# first track ends up to 40 mV off vcmo, so figures are read from the second period on.
FIRST_PERIOD = 1


def end_of_hold(k):
    return k * PERIOD + P2_FALL - SAR_LEAD


def mid_hold(k):
    return k * PERIOD + (P2_RISE + P2_FALL) / 2


def p2_fall(k):
    return k * PERIOD + P2_FALL


def in_track(k):
    return k * PERIOD + TRACK_SAMPLE


def sampled(k):
    return k * PERIOD + P1E_FALL - SOURCE_LEAD


def end_of_track(k):
    return k * PERIOD + RESET_READ


# HOLDS OF ANY LENGTH
class HoldSchedule:
    """Periods of track and hold in which a hold can outlast the normal 245 ns.

    Track and the gap after p2 keep their normal lengths. The SAR captures of a long hold are
    taken where they would fall in a normal hold, so the procedure sees the same waveform up to
    the normal end of hold, and the settled value is read 2 ns before its own p2 falls.
    """

    def __init__(self, holds):
        self.holds = tuple(float(hold) for hold in holds)
        if not self.holds:
            raise ValueError("a schedule needs at least one hold")
        for hold in self.holds:
            if not hold >= HOLD:
                raise ValueError(f"hold of {hold:g} s is shorter than the normal {HOLD:g} s")
        starts, start = [], 0.0
        for hold in self.holds:
            starts.append(start)
            start += P2_RISE + hold + (PERIOD - P2_FALL)
        self.starts = tuple(starts)
        self.end = start

    def __len__(self):
        return len(self.holds)

    def p2_rise(self, index):
        return self.starts[index] + P2_RISE

    def p2_fall(self, index):
        return self.p2_rise(index) + self.holds[index]

    def capture_mid(self, index):
        return self.p2_rise(index) + HOLD / 2

    def capture_end(self, index):
        return self.p2_rise(index) + HOLD - SAR_LEAD

    def settled(self, index):
        return self.p2_fall(index) - SAR_LEAD

    # edges of each line, in the order in which it toggles
    def _track_edges(self, fall):
        edges = []
        for index, start in enumerate(self.starts):
            if index:
                edges.append(start)
            edges.append(start + fall)
        return edges

    def p1_edges(self):
        return self._track_edges(P1_FALL)

    def p1e_edges(self):
        return self._track_edges(P1E_FALL)

    def p2_edges(self):
        edges = []
        for index in range(len(self)):
            edges += [self.p2_rise(index), self.p2_fall(index)]
        return edges
