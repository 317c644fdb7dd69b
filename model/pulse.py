import numpy as np

from simulation.waveform import UI, MeasurementError


def pulse_response(freqs, response, dc_gain):
    """One-UI rectangular pulse response, sampled at UI/32, from a response on a uniform grid.

    An AC sweep cannot start at 0 Hz, so the DC bin takes dc_gain from an operating point. The
    first AC point would put its own error on every sample of the period.
    """
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.ndim != 1 or len(freqs) < 2 or response.shape != freqs.shape:
        raise MeasurementError("the response needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(response)) and np.isfinite(dc_gain) and np.isreal(dc_gain)):
        raise MeasurementError("the response and the DC gain must be finite, the DC gain real")
    step = freqs[1] - freqs[0]
    if not np.allclose(np.diff(freqs), step, rtol=1e-6) or abs(freqs[0] - step) > 1e-6 * step:
        raise MeasurementError("the AC grid must be uniform and start at one step")

    spectrum = np.concatenate([[float(np.real(dc_gain))], response])
    grid = np.concatenate([[0.0], freqs])
    shape = UI * np.sinc(grid * UI) * np.exp(-1j * np.pi * grid * UI)
    samples = np.fft.irfft(spectrum * shape, n=2 * (len(grid) - 1))
    return samples * (2 * (len(grid) - 1)) * step


def peak_distortion_eye(pulse, per_ui):
    """Worst PAM4 eye of a pulse response: h0 - 3 sum |hk| at the best phase, in pulse units.

    A phase whose largest cursor is not positive carries no signal and is skipped.
    """
    best = None
    for phase in range(per_ui):
        cursors = pulse[phase::per_ui]
        main = int(np.argmax(cursors))
        if cursors[main] <= 0:
            continue
        height = cursors[main] - 3 * (np.abs(cursors).sum() - abs(cursors[main]))
        best = height if best is None else max(best, height)
    if best is None:
        raise MeasurementError("the pulse has no positive cursor")
    return best


def through_response(pulse, per_ui, freqs, response, dc_gain, length_ui=55):
    """A sampled pulse through a linear block given by its AC sweep and its DC gain.

    The pulse is padded with zeros to a power of two at least twice its length, so the block's
    own tail does not wrap onto its start, and filtered on that FFT grid. The AC sweep is
    carried onto the grid by linear interpolation of magnitude and unwrapped phase, from the
    DC gain at 0 Hz to the first AC point and between AC points. Above the last AC point the
    magnitude is held and the phase goes on at the last group delay. The result keeps the
    pulse's length and sampling, and must be at least length_ui long.
    """
    pulse = np.asarray(pulse, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if int(per_ui) != per_ui or per_ui < 1:
        raise MeasurementError("per_ui must be a positive integer")
    if pulse.ndim != 1 or len(pulse) < length_ui * per_ui or not np.all(np.isfinite(pulse)):
        raise MeasurementError(f"the pulse must be finite and at least {length_ui} UI long")
    if freqs.ndim != 1 or len(freqs) < 2 or response.shape != freqs.shape:
        raise MeasurementError("the response needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(freqs)) and np.isfinite(dc_gain)
            and np.isreal(dc_gain) and dc_gain != 0):
        raise MeasurementError("the response and the DC gain must be finite, the DC gain real and nonzero")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("the AC frequencies must be positive and rising")

    step = UI / per_ui
    count = int(2 ** np.ceil(np.log2(2 * len(pulse))))
    grid = np.fft.rfftfreq(count, step)

    known = np.concatenate([[0.0], freqs])
    values = np.concatenate([[complex(np.real(dc_gain))], response])
    magnitude = np.abs(values)
    phase = np.unwrap(np.angle(values))
    slope = (phase[-1] - phase[-2]) / (known[-1] - known[-2])
    gain = np.interp(grid, known, magnitude)
    angle = np.where(grid <= known[-1], np.interp(grid, known, phase), phase[-1] + slope * (grid - known[-1]))

    spectrum = np.fft.rfft(pulse, count) * gain * np.exp(1j * angle)
    return np.fft.irfft(spectrum, count)[: len(pulse)]
