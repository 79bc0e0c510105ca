# ------------------------------------------------------------------------------
# search.py        bracketed constraint search over offset copies
# ------------------------------------------------------------------------------

from egret.char.ngspice import CharError


def narrow(evaluate, failing, passing, copies, resolution, rounds):
    """Least offset that passes, between a failing and a passing end.

    evaluate(offsets) simulates one copy at each offset in one run and returns,
    for each, the push-out of clock-to-Q over its early-data value (None for a
    wrong or unsettled output). Pass is a push-out of at most 10 %. The sense
    of the offset is free: failing may lie above or below passing. The bracket
    shrinks by copies + 1 in a plain round; once the failing end carries a
    push-out, a round straddles the crossing interpolated between the ends,
    and the two kinds alternate until the bracket is within resolution. The
    answer is then interpolated on the push-out between the last failing and
    passing offsets, so it moves smoothly with the circuit."""
    if copies < 1 or rounds < 1 or resolution <= 0:
        raise CharError("a search needs at least one copy, one round and a resolution")
    ends = evaluate([failing, passing])
    if not passes(ends[1]):
        raise CharError(f"the passing end {passing:.4g} of the bracket fails ({ends[1]})")
    if passes(ends[0]):
        raise CharError(f"the failing end {failing:.4g} of the bracket passes ({ends[0]})")
    low, high = (failing, ends[0]), (passing, ends[1])
    guessed = False
    for _ in range(rounds):
        width = high[0] - low[0]
        if abs(width) <= resolution:
            break
        if low[1] is not None and not guessed and abs(width) > 2 * resolution:
            # both ends carry a push-out: straddle the interpolated crossing
            span = 0.9 * resolution * (1 if width > 0 else -1)
            lowest, highest = sorted((low[0], high[0]))
            room = 0.01 * abs(width) + abs(span) / 2
            centre = min(max(interpolate(low, high), lowest + room), highest - room)
            offsets = [centre - span / 2 + span * index / (copies - 1) for index in range(copies)] \
                if copies > 1 else [centre]
            guessed = True
        else:
            step = width / (copies + 1)
            offsets = [low[0] + step * index for index in range(1, copies + 1)]
            guessed = False
        results = evaluate(offsets)
        # the passing side is taken past the last failure, so a stray pass is not trusted
        points = [low] + list(zip(offsets, results)) + [high]
        last_fail = max(index for index, (_, result) in enumerate(points) if not passes(result))
        low, high = points[last_fail], points[last_fail + 1]
    else:
        if abs(high[0] - low[0]) > resolution:
            raise CharError(f"the search ended {abs(high[0] - low[0]):.3g} wide after {rounds} rounds")
    return interpolate(low, high)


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
