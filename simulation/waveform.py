import numpy as np

UI = 1 / 1.2e9
DATA_RATE = 2.4e9


class MeasurementError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("time and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, values


def crossings(time, values, level, rising=True):
    """Times where a waveform crosses a level in one direction, linearly interpolated."""
    time, values = _checked(time, values)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    """Waveform values at given times; a time outside the record raises."""
    time, values = _checked(time, values)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sampling time lies outside the record")
    return np.interp(at, time, values)


def latched_bits(time, q, edges, vdd, guard=30e-12):
    """Decision of a clocked latch for each clock edge but the last.

    The output is read just before the next edge of the same clock, where the SR latch still
    holds the decision taken at this edge, and is compared with half the supply.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= guard):
        raise MeasurementError("need two or more clock edges further apart than the guard time")
    return sample(time, q, edges[1:] - guard) > vdd / 2


def thermometer_symbols(low, middle, high):
    """PAM4 symbols from three slicer decisions; a bubble (e.g. high without middle) gives -1."""
    low, middle, high = (np.asarray(bits, dtype=bool) for bits in (low, middle, high))
    if not (low.shape == middle.shape == high.shape):
        raise MeasurementError("the three decision streams differ in length")
    symbols = low.astype(int) + middle.astype(int) + high.astype(int)
    legal = (low >= middle) & (middle >= high)
    return np.where(legal, symbols, -1)


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], with current positive when it is delivered."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the averaging window lies outside the record")
    grid = np.linspace(start, stop, 20001)
    return vdd * float(np.mean(np.interp(grid, time, current)))


def energy_pj_per_bit(p_data_w, p_strobe_w, rate=DATA_RATE):
    """Energy per data bit: the data lane carries its share of the two flag lanes (8 + 2 lanes)."""
    for power in (p_data_w, p_strobe_w):
        if not np.isfinite(power) or power < 0:
            raise MeasurementError(f"power {power} W is not a drawn power")
    return (1.25 * p_data_w + p_strobe_w) / rate * 1e12
