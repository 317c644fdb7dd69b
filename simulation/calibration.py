import numbers

LOWEST = -63
HIGHEST = 63


class CalibrationError(ValueError):
    pass


def trim_code(position):
    """The 7-bit trim word of a signed position: trim[6] set for negative positions."""
    if not LOWEST <= position <= HIGHEST:
        raise CalibrationError(f"trim position {position} lies outside {LOWEST}..{HIGHEST}")
    return position if position >= 0 else 64 | -position


def _counts(evaluate, positions, decisions):
    counts = list(evaluate(list(positions)))
    if len(counts) != len(positions):
        raise CalibrationError(f"evaluate returned {len(counts)} counts for {len(positions)} slicers")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or not 0 <= count <= decisions:
            raise CalibrationError(f"evaluate returned {count!r}, not a count of ones out of {decisions}")
    return [int(count) for count in counts]


def calibrate(evaluate, decisions=16, slicers=6):
    """Offset calibration of every slicer at once by bisection over the signed trim position.

    evaluate(positions) takes one position per slicer and returns the ones among `decisions`
    decisions of each. Returns the trim positions and the failed flags. A slicer whose majority
    is the same at both ends of the range never flips, so it is marked failed and left at 0.
    """
    if decisions < 1 or slicers < 1:
        raise CalibrationError("calibration needs at least one slicer and one decision")

    def majority(count):
        return 2 * count >= decisions

    # RANGE ENDS
    low_counts = _counts(evaluate, [LOWEST] * slicers, decisions)
    high_counts = _counts(evaluate, [HIGHEST] * slicers, decisions)
    failed = [majority(low) == majority(high) for low, high in zip(low_counts, high_counts)]

    # BISECTION
    lo = [LOWEST] * slicers
    hi = [HIGHEST] * slicers
    lo_counts, hi_counts = list(low_counts), list(high_counts)
    while any(not dead and h - l > 1 for dead, l, h in zip(failed, lo, hi)):
        searching = [not dead and h - l > 1 for dead, l, h in zip(failed, lo, hi)]
        # Slicers that are done or failed are evaluated at their low end, and their counts are not used.
        mid = [(l + h) // 2 if busy else l for busy, l, h in zip(searching, lo, hi)]
        counts = _counts(evaluate, mid, decisions)
        for index, busy in enumerate(searching):
            if not busy:
                continue
            if majority(counts[index]) == majority(lo_counts[index]):
                lo[index], lo_counts[index] = mid[index], counts[index]
            else:
                hi[index], hi_counts[index] = mid[index], counts[index]

    # RESULT
    half = decisions / 2
    positions = []
    for dead, l, h, lo_count, hi_count in zip(failed, lo, hi, lo_counts, hi_counts):
        if dead:
            positions.append(0)
        elif abs(lo_count - half) < abs(hi_count - half):
            positions.append(l)
        else:
            positions.append(h)
    return positions, failed
