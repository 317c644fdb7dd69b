import numpy as np

from model.waveform import UI, MeasurementError, eyes, sample


def eye_centre(time, difference, sent, first, latest, step=5e-12):
    """Time of the centre of symbol 0's eye at the receiver, found as the widest-open alignment.

    Symbol n is taken at centre + n UI. Every alignment up to `latest` is tried, and the one whose
    smallest eye is largest wins, so a wrong symbol alignment (a shifted frame) loses to the
    right one. Returns the centre, the three eye heights and the mid-eye thresholds.
    """
    sent = np.asarray(sent)
    if first >= len(sent) - 4:
        raise MeasurementError("too few symbols after the warm-up")
    best = None
    for start in np.arange(0.0, latest, step):
        times = start + np.arange(first, len(sent)) * UI
        if times[-1] > time[-1]:
            break
        heights, thresholds = eyes(sample(time, difference, times), sent[first:])
        if best is None or heights.min() > best[1].min():
            best = (start, heights, thresholds)
    if best is None:
        raise MeasurementError("the record is too short to hold the symbols")
    return best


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
