import numpy as np

from simulation.waveform import UI, MeasurementError, eyes, sample


def eye_centre(time, difference, sent, first, latest, step=5e-12, plateau=0.9):
    """Time of the centre of symbol 0's eye at the receiver.

    Symbol n is taken at centre + n UI. Every alignment up to `latest` is tried, and the one whose
    smallest eye is largest wins, so a wrong symbol alignment (a shifted frame) loses to the
    right one. An eye is often flat near its top and skewed, so the centre is then moved to the
    middle of the run of alignments within `plateau` of that best height, which gives both edges
    of the eye the same timing margin. Returns the centre, the three eye heights there and the
    mid-eye thresholds.
    """
    sent = np.asarray(sent)
    if first >= len(sent) - 4:
        raise MeasurementError("too few symbols after the warm-up")
    starts, results = [], []
    for start in np.arange(0.0, latest, step):
        times = start + np.arange(first, len(sent)) * UI
        if times[-1] > time[-1]:
            break
        starts.append(start)
        results.append(eyes(sample(time, difference, times), sent[first:]))
    if not results:
        raise MeasurementError("the record is too short to hold the symbols")
    smallest = np.array([heights.min() for heights, _ in results])
    best = int(np.argmax(smallest))
    low = high = best
    if smallest[best] > 0:
        while low > 0 and smallest[low - 1] >= plateau * smallest[best]:
            low -= 1
        while high < len(smallest) - 1 and smallest[high + 1] >= plateau * smallest[best]:
            high += 1
    middle = (low + high) // 2
    return (starts[middle],) + results[middle]


def wrapped(offset):
    """An offset folded into [-UI/2, UI/2)."""
    return (offset + UI / 2) % UI - UI / 2


def delay_codes(centre, even_edge, odd_edge, codes, delays, reset_code, skews, reset_skew):
    """Delay and skew codes that move the even and odd sampling edges onto eye centres.

    `delays` is the delay line's delay at each code in `codes` (interpolated between them),
    `skews` the odd edge's spacing at each skew code. An edge may land on any symbol's centre,
    so the move is taken modulo one UI, the smallest reachable move winning.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if np.any(np.diff(delays) <= 0):
        raise MeasurementError("the delay line is not monotonic over the measured codes")
    every = np.interp(np.arange(codes[0], codes[-1] + 1), codes, delays)
    now = np.interp(reset_code, codes, delays)
    wanted = [now - wrapped(even_edge - centre) + turn * UI for turn in range(-3, 4)]
    reachable = [value for value in wanted if every[0] <= value <= every[-1]]
    if not reachable:
        raise MeasurementError("no delay code reaches an eye centre")
    target = min(reachable, key=lambda value: abs(value - now))
    delay = int(codes[0] + np.argmin(np.abs(every - target)))
    moved = every[delay - codes[0]] - now

    skews = np.asarray(skews, dtype=float)
    odd_error = wrapped(odd_edge + moved - centre)
    skew = int(np.argmin(np.abs(skews - skews[reset_skew] + odd_error)))
    return delay, skew


def framed_span(received, warmup, count):
    """First and end index of the longest unbroken run of decided symbols after the warm-up,
    starting on a group boundary. A slow start of the strobe path only delays the first group."""
    best = (warmup, warmup)
    index = warmup
    while index < count:
        if index not in received:
            index += 1
            continue
        start = -(-index // 4) * 4
        end = index
        while end in received:
            end += 1
        if end - start > best[1] - best[0]:
            best = (start, end)
        index = end
    if best[1] - best[0] < 4:
        raise MeasurementError("no whole group was decided after the warm-up")
    return best
