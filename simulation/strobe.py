import re

import numpy as np

from simulation.waveform import UI, MeasurementError

SKEW_CODES = range(32)
PERIOD = 2 * UI
# A skew code change disturbs ck_odd for about a nanosecond, while its switched load settles.
GUARD = 1e-9


def _edges(edges, start, stop, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges must be a 1-D list of finite times")
    inside = edges[(edges >= start) & (edges < stop)]
    if not len(inside):
        raise MeasurementError(f"{name} has no edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    if len(inside) > 1 and np.any(np.abs(np.diff(inside) - PERIOD) > 0.1 * PERIOD):
        raise MeasurementError(f"{name} does not toggle once a strobe period between "
                               f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return inside


def pairs(strobe_rise, strobe_fall, even_rise, odd_rise, start, stop, lag=None):
    """Spacing, strobe high time and pairing lag for each ck_even rising edge whose ck_odd edge lies inside [start, stop).

    Each ck_even edge is paired with the strobe pulse at the delay line's input that rose about
    lag before it. Without a lag, the first edge fixes it from the last strobe rise before that
    edge, and later spans pass it back in, so the pairing is the same in every span.
    """
    if stop - start < PERIOD * (1 - 1e-9):
        raise MeasurementError("the span is shorter than one strobe period")
    even = _edges(even_rise, start, stop, "ck_even")
    odd = _edges(odd_rise, start, stop, "ck_odd")
    rise = np.asarray(strobe_rise, dtype=float)
    fall = np.asarray(strobe_fall, dtype=float)
    if rise.ndim != 1 or fall.ndim != 1 or not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("strobe edges must be 1-D lists of finite times")
    if not len(rise):
        raise MeasurementError("the strobe has no rising edge")
    spacing, high = [], []
    for edge in even:
        later = odd[odd > edge]
        if not len(later):
            continue
        if lag is None:
            earlier = rise[rise < edge]
            # A delay a few picoseconds over a whole number of periods puts the causing pulse just
            # beyond one period, so a quarter period of slack is allowed before a pulse counts as missing.
            if not len(earlier) or edge - earlier[-1] > 1.25 * PERIOD:
                raise MeasurementError(f"no strobe edge precedes the ck_even edge at {edge * 1e9:.3f} ns")
            lag = edge - earlier[-1]
        nearest = rise[np.argmin(np.abs(rise - (edge - lag)))]
        if abs(nearest - (edge - lag)) > PERIOD / 4:
            raise MeasurementError(f"no strobe pulse rose {lag * 1e12:.0f} ps before the ck_even edge at {edge * 1e9:.3f} ns")
        ends = fall[fall > nearest]
        if not len(ends) or ends[0] - nearest > PERIOD:
            raise MeasurementError(f"the strobe pulse before {edge * 1e9:.3f} ns does not end within a period")
        spacing.append(later[0] - edge)
        high.append(ends[0] - nearest)
    if not spacing:
        raise MeasurementError(f"no ck_odd edge follows a ck_even edge between {start * 1e9:.3f} "
                               f"and {stop * 1e9:.3f} ns")
    return np.array(spacing), np.array(high), lag


def probes(log):
    """(code, start, stop) of every span that the search held, in order, from 'probe' lines of a log."""
    found = [(int(float(code)), float(start), float(stop))
             for code, start, stop in re.findall(r"^probe\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M)]
    if len(found) < 2:
        raise MeasurementError("the skew search logged fewer than two spans")
    for code, start, stop in found:
        if code not in SKEW_CODES or not stop > start:
            raise MeasurementError(f"garbled probe line: code {code}, {start} to {stop}")
    return found


def spacings(strobe_rise, strobe_fall, even_rise, odd_rise, spans):
    """Spacing at every code held, referred to the strobe of the last span.

    The strobe's duty cycle may still drift while the codes are stepped, so each code's own
    offset (its spacing less the high time of the strobe pulses paired with it) is added to the
    high time in the last span, which is the most settled. Each span gives its first two pairs
    after the guard, the ones that the search read. The transmitter repeats its word every two
    strobe periods, and the high time may alternate by several picoseconds from one period to
    the next, so both the spacings and the high times are averaged over those two pairs.
    Returns (spacing at the first span's code, {code: spacing}).
    """
    offsets = {}
    high = None
    lag = None
    for code, start, stop in spans:
        spacing, highs, lag = pairs(strobe_rise, strobe_fall, even_rise, odd_rise, start + GUARD, stop, lag)
        if len(spacing) < 2:
            raise MeasurementError(f"the span at skew code {code} holds {len(spacing)} pair after the guard, not two")
        offsets[code] = spacing[:2].mean() - highs[:2].mean()
        high = highs[:2].mean()
    table = {code: float(offset + high) for code, offset in offsets.items()}
    return table[spans[0][0]], table


def trimmed(table):
    """Skew code whose spacing is closest to one UI, the lower code on a tie, and that spacing.

    The search must have found where the spacing crosses one UI (two adjacent codes on either
    side) or shown that no code reaches it (code 0 already above, or code 31 still below).
    """
    if not table or not all(code in SKEW_CODES for code in table):
        raise MeasurementError(f"spacings must be at skew codes 0 to 31, got {sorted(table)}")
    if not np.all(np.isfinite(list(table.values()))):
        raise MeasurementError("a spacing is not finite")
    crossed = any(code + 1 in table and (table[code] - UI) * (table[code + 1] - UI) <= 0 for code in table)
    beyond = (0 in table and table[0] > UI) or (31 in table and table[31] < UI)
    if not (crossed or beyond):
        raise MeasurementError(f"the skew codes held ({sorted(table)}) do not bracket one UI")
    code = min(sorted(table), key=lambda k: abs(table[k] - UI))
    return code, table[code]
