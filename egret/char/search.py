# ------------------------------------------------------------------------------
# search.py        bracketed constraint search over offset copies
# ------------------------------------------------------------------------------

from egret.char.ngspice import CharError


class Bracket:
    """A failing and a passing offset with their push-outs, narrowed round by
    round.

    evaluate(offsets) simulates one copy at each offset in one run and returns,
    for each, the push-out of clock-to-Q over its early-data value (None for a
    wrong or unsettled output). Pass is a push-out of at most 10 %. The sense
    of the offset is free: failing may lie above or below passing. The bracket
    shrinks by copies + 1 in a plain round; once the failing end carries a
    push-out, a round straddles the crossing interpolated between the ends,
    and the two kinds alternate. Each round keeps the last failure and the
    sample after it, so the bracket only ever shrinks inside itself."""

    def __init__(self, evaluate, failing, passing, copies, resolution, rounds):
        if copies < 1 or rounds < 1 or resolution <= 0:
            raise CharError("a search needs at least one copy, one round and a resolution")
        self.evaluate = evaluate
        self.copies = copies
        self.resolution = resolution
        self.rounds = rounds
        self.used = 0
        self.guessed = False
        ends = evaluate([failing, passing])
        if not passes(ends[1]):
            raise CharError(f"the passing end {passing:.4g} of the bracket fails ({ends[1]})")
        if passes(ends[0]):
            raise CharError(f"the failing end {failing:.4g} of the bracket passes ({ends[0]})")
        self.low, self.high = (failing, ends[0]), (passing, ends[1])

    @property
    def width(self):
        return abs(self.high[0] - self.low[0])

    @property
    def span(self):
        """Least and greatest offset that the answer can take."""
        return tuple(sorted((self.low[0], self.high[0])))

    def close(self, until=0.0):
        """Narrow until the bracket is within the resolution, or within
        'until' where that is wider; every round is the one that a search to
        the resolution makes, so a bracket closed in two steps ends where one
        closed at once does."""
        goal = max(self.resolution, until)
        while self.width > goal:
            if self.used == self.rounds:
                raise CharError(f"the search ended {self.width:.3g} wide after {self.rounds} rounds")
            self.round()
        return self

    def round(self):
        low, high, resolution, copies = self.low, self.high, self.resolution, self.copies
        width = high[0] - low[0]
        if low[1] is not None and not self.guessed and abs(width) > 2 * resolution:
            # both ends carry a push-out: straddle the interpolated crossing
            span = 0.9 * resolution * (1 if width > 0 else -1)
            lowest, highest = sorted((low[0], high[0]))
            room = 0.01 * abs(width) + abs(span) / 2
            centre = min(max(interpolate(low, high), lowest + room), highest - room)
            offsets = [centre - span / 2 + span * index / (copies - 1) for index in range(copies)] \
                if copies > 1 else [centre]
            self.guessed = True
        else:
            step = width / (copies + 1)
            offsets = [low[0] + step * index for index in range(1, copies + 1)]
            self.guessed = False
        results = self.evaluate(offsets)
        self.used += 1
        # the passing side is taken past the last failure, so a stray pass is not trusted
        points = [low] + list(zip(offsets, results)) + [high]
        last_fail = max(index for index, (_, result) in enumerate(points) if not passes(result))
        self.low, self.high = points[last_fail], points[last_fail + 1]

    def answer(self):
        """The offset interpolated on the push-out between the last failing
        and passing offsets, so it moves smoothly with the circuit."""
        return interpolate(self.low, self.high)


def narrow(evaluate, failing, passing, copies, resolution, rounds):
    """Least offset that passes, between a failing and a passing end."""
    return Bracket(evaluate, failing, passing, copies, resolution, rounds).close().answer()


def passes(pushout):
    return pushout is not None and pushout <= 0.10


def interpolate(low, high):
    """Offset at which the push-out reaches 10 %, between a failing and a passing point."""
    offset_fail, pushout_fail = low
    offset_pass, pushout_pass = high
    if pushout_fail is None or pushout_fail <= pushout_pass:
        return offset_pass
    share = (pushout_fail - 0.10) / (pushout_fail - pushout_pass)
    share = min(max(share, 0.0), 1.0)
    return offset_fail + share * (offset_pass - offset_fail)
