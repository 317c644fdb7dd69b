import numpy as np

from simulation.waveform import MeasurementError, latched_bits


def ones_count(time, q, edges, vdd, skip, count):
    """Ones among `count` decisions of a clocked latch, after `skip` decisions at the start."""
    if skip < 0 or count < 1:
        raise MeasurementError("a count needs one or more decisions and no negative skip")
    if len(edges) < skip + count + 1:
        raise MeasurementError(f"{len(edges)} clock edges hold fewer than {skip + count} decisions")
    decided = latched_bits(time, q, edges[:skip + count + 1], vdd)
    return int(np.count_nonzero(decided[skip:]))


def toggle_offset(levels, decisions, tolerance=0.1):
    """Input-referred offset of a slicer from decisions taken at known input levels.

    The slicer decides 1 above its offset and 0 below it. Near the offset its decisions can mix
    (kickback and the previous decision move it by a fraction of a millivolt), so the offset is
    taken at the split of the sorted levels that leaves the fewest decisions on the wrong side,
    midway between the levels on either side of it. Decisions that are all alike, or more than
    `tolerance` of them on the wrong side (a swapped sign), cannot give an offset and raise.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape:
        raise MeasurementError("levels and decisions must be equal 1-D arrays")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("a decision is neither 0 nor 1")
    order = np.argsort(levels, kind="stable")
    levels, decisions = levels[order], decisions[order].astype(int)
    if decisions.all() or not decisions.any():
        raise MeasurementError("the slicer did not toggle within the levels applied")

    # ones below the split plus zeros above it, for every split
    wrong = np.concatenate(([0], np.cumsum(decisions))) + np.concatenate((np.cumsum((1 - decisions)[::-1])[::-1], [0]))
    best = np.flatnonzero(wrong == wrong.min())
    split = int(best[len(best) // 2])
    if split in (0, len(levels)):
        raise MeasurementError("the slicer did not toggle within the levels applied")
    if wrong[split] > tolerance * len(levels):
        raise MeasurementError(f"{wrong[split]} of {len(levels)} decisions disagree with any single toggle level")
    return (levels[split - 1] + levels[split]) / 2


def settling_time(time, values, start, tolerance, tail):
    """Time from `start` until a waveform stays within `tolerance` of its final value.

    The final value is the mean over the last `tail` seconds of the record. A waveform that is
    still outside the band at the start of that tail has not settled and raises.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("time and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite value")
    if tolerance <= 0 or tail <= 0:
        raise MeasurementError("tolerance and tail must be positive")
    end = time[-1] - tail
    if not time[0] <= start < end:
        raise MeasurementError("the start lies outside the record or inside its tail")
    final = float(np.mean(values[time >= end]))
    window = time >= start
    outside = np.nonzero(window & (np.abs(values - final) > tolerance))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if time[last] >= end:
        raise MeasurementError("the waveform has not settled before the end of the record")
    # The band is left between the last outside point and the next one, interpolated.
    v0, v1 = values[last] - final, values[last + 1] - final
    edge = np.sign(v0) * tolerance
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def largest_magnitude(values):
    """The offset of largest magnitude among several slicers, as a magnitude."""
    if not len(values) or any(value is None for value in values):
        raise MeasurementError("every slicer needs a measured offset")
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("an offset is not finite")
    return float(np.max(np.abs(values)))
