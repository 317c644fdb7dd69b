import numpy as np

from simulation.waveform import UI, MeasurementError

THRESHOLDS = 3


def sampled_values(symbols, times, pulse, per_ui, weights, offset=0.0):
    """Slicer input at the given times by superposition of the slicer-input pulse.

    v(t) = offset + sum_m (w[a_m] - (w0 + w3) / 2) p(t - m UI), where symbol m is launched at
    m UI and p is interpolated linearly between its samples and zero outside them.
    """
    symbols = np.asarray(symbols)
    times = np.asarray(times, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if symbols.ndim != 1 or len(symbols) == 0 or not np.isin(symbols, np.arange(4)).all():
        raise MeasurementError("symbols must be a row of PAM4 symbols 0 to 3")
    if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)):
        raise MeasurementError("sampling times must be a row of finite times")
    if pulse.ndim != 1 or len(pulse) < 2 * per_ui or not np.all(np.isfinite(pulse)):
        raise MeasurementError("the pulse must be a finite row of at least two UI")
    if weights.shape != (4,) or not np.all(np.isfinite(weights)) or not np.isfinite(offset):
        raise MeasurementError("four finite level weights and a finite offset are needed")

    grid = np.arange(len(pulse)) * UI / per_ui
    centred = weights[symbols.astype(int)] - (weights[0] + weights[3]) / 2
    delays = times[:, None] - np.arange(len(symbols))[None, :] * UI
    return offset + np.interp(delays, grid, pulse, left=0.0, right=0.0) @ centred


def sampled_margins(symbols, decided, times, thresholds, pulse, per_ui, weights, offset=0.0):
    """Signed distance of each sample to each threshold it is judged against.

    Sample i decides symbol decided[i]; at threshold k the right decision is 1 when that
    symbol is above k. A right decision gives a positive distance, a wrong one a negative.
    """
    symbols = np.asarray(symbols)
    decided = np.asarray(decided)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (THRESHOLDS,) or not np.all(np.isfinite(thresholds)):
        raise MeasurementError("three finite thresholds are needed, low to high")
    if decided.shape != np.shape(times) or decided.ndim != 1 or len(decided) == 0:
        raise MeasurementError("each sampling time needs the index of the symbol it decides")
    if not np.issubdtype(decided.dtype, np.integer) or decided.min() < 0 or decided.max() >= len(symbols):
        raise MeasurementError("a decided symbol index lies outside the sequence")
    values = sampled_values(symbols, times, pulse, per_ui, weights, offset)
    above = symbols[decided][:, None] > np.arange(THRESHOLDS)[None, :]
    return np.where(above, values[:, None] - thresholds, thresholds - values[:, None])


def smallest_margin(symbols, decided, times, thresholds, pulse, per_ui, weights, offset=0.0):
    return float(sampled_margins(symbols, decided, times, thresholds, pulse, per_ui, weights, offset).min())


def model_error_pct(model, transistor):
    """100 |model - transistor| / transistor, for margins where the transistor lane is open."""
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise MeasurementError("both margins must be finite")
    if transistor <= 0:
        raise MeasurementError("the transistor margin is not positive, so no error can be taken")
    return float(100 * abs(model - transistor) / transistor)
