import numpy as np

from simulation.waveform import UI, MeasurementError


def pulse_response(freqs, response):
    """One-UI rectangular pulse response, sampled at UI/32, from a response on a uniform grid."""
    step = freqs[1] - freqs[0]
    if not np.allclose(np.diff(freqs), step, rtol=1e-6) or abs(freqs[0] - step) > 1e-6 * step:
        raise MeasurementError("the AC grid must be uniform and start at one step")
    spectrum = np.concatenate([[response[0].real], response])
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
