"""dll_ctrl's sequencer held in one band, as with band_ovr_en, for runs of the model without Icarus."""

PRESET, TRACK, LOCKED = 0, 1, 2
PRESET_CYCLES = 16
IGNORED_CAPTURES = 2
STEP_CAPTURES = 4
LOCK_CAPTURES = 16
MISS_CAPTURES = 16
LONG_CAPTURES = 2


def in_window(flags):
    return not flags.early and not flags.late


def settled(flags):
    return in_window(flags) and flags.inper and not flags.long_delay


def mispaired(flags):
    """A rail read with the sampler pointing back into the band, and no harmonic."""
    return not flags.long_delay and ((flags.sat_hi and flags.early) or (flags.sat_lo and flags.late))


class Sequencer:
    """The RTL's PRESET, TRACK and LOCKED in one band, acting on a capture one edge after taking it.

    The band steps are off, as under band_ovr_en. We leave out the band's 64-cycle time-out and the
    ph0 stall too, so that a start of the model is never rescued by a PRESET that the search would
    spend on another band.
    """

    def __init__(self, state=TRACK, ignore=0):
        if state not in (PRESET, TRACK, LOCKED):
            raise ValueError(f"unknown state {state!r}")
        if ignore not in range(IGNORED_CAPTURES + 2):
            raise ValueError(f"ignore must be 0 to {IGNORED_CAPTURES + 1}, got {ignore!r}")
        self.state = state
        self.ignore = ignore
        self.captured = None
        self.preset_count = 0
        self.settled_count = 0
        self.pair_count = 0
        self.miss_count = 0
        self.long_count = 0
        self.repairs = 0

    def codes(self):
        """(preset, pfd_hold, hlock_en) for the cycle after the edge."""
        return self.state == PRESET, self.state == PRESET, self.state != PRESET

    def edge(self, flags):
        """One ref_clk rise: act on the capture of the rise before, then capture flags.

        flags is the model's Flags of the cycle that has just ended, or None where no cycle ran yet.
        Returns the codes for the next cycle.
        """
        captured = self.captured
        counted = captured is not None and captured.ph0_edges % 2 == 1 and self.ignore == 0

        following = self.state
        if self.state == PRESET:
            if self.preset_count == PRESET_CYCLES - 1:
                following = TRACK
        elif self.state == TRACK:
            if counted and settled(captured) and self.settled_count == LOCK_CAPTURES - 1:
                following = LOCKED
            elif counted and mispaired(captured) and self.pair_count == STEP_CAPTURES - 1:
                following = PRESET
                self.repairs += 1
        elif counted and ((not in_window(captured) and self.miss_count == MISS_CAPTURES - 1)
                          or (captured.long_delay and self.long_count == LONG_CAPTURES - 1)):
            following = TRACK

        entering = following != self.state
        if entering or following != PRESET:
            self.preset_count = 0
        else:
            self.preset_count += 1

        if entering and following == TRACK and self.state == PRESET:
            self.ignore = IGNORED_CAPTURES + 1
        elif self.ignore:
            self.ignore -= 1

        if following != TRACK or (entering and following == TRACK):
            self.settled_count = self.pair_count = 0
        elif counted:
            self.settled_count = self.settled_count + 1 if settled(captured) else 0
            self.pair_count = self.pair_count + 1 if mispaired(captured) else 0

        if following != LOCKED or (entering and following == LOCKED):
            self.miss_count = self.long_count = 0
        elif counted:
            self.miss_count = 0 if in_window(captured) else self.miss_count + 1
            self.long_count = self.long_count + 1 if captured.long_delay else 0

        self.state = following
        self.captured = flags
        return self.codes()
