import numpy as np
import pytest

from model.pulse import peak_distortion_eye, pulse_response, through_response
from simulation.waveform import UI, MeasurementError


def cursors_to_pulse(cursors, per_ui=32, offset=5):
    pulse = np.zeros(per_ui * (len(cursors) + 2 * offset))
    for index, value in enumerate(cursors):
        pulse[(index + offset) * per_ui] = value
    return pulse


def test_peak_distortion_of_known_cursors():
    pulse = cursors_to_pulse([0.1, 1.0, -0.2, 0.05])
    assert peak_distortion_eye(pulse, 32) == pytest.approx(1.0 - 3 * (0.1 + 0.2 + 0.05))


def test_peak_distortion_counts_every_cursor_by_magnitude_in_both_orders():
    forward = cursors_to_pulse([0.3, 1.0, 0.05])
    backward = cursors_to_pulse([0.05, 1.0, 0.3])
    assert peak_distortion_eye(forward, 32) == pytest.approx(peak_distortion_eye(backward, 32))
    assert peak_distortion_eye(cursors_to_pulse([-0.3, 1.0, 0.05]), 32) == pytest.approx(1.0 - 3 * 0.35)
    assert peak_distortion_eye(cursors_to_pulse([0.0, 2.0, 0.0]), 32) == pytest.approx(2.0)


def test_peak_distortion_picks_the_best_phase():
    per_ui = 8
    pulse = np.zeros(8 * per_ui)
    pulse[3 * per_ui + 2] = 1.0
    pulse[4 * per_ui + 2] = 0.1
    pulse[3 * per_ui + 5] = 0.6
    assert peak_distortion_eye(pulse, per_ui) == pytest.approx(0.7)


def rc_response(freqs, tau):
    return 1 / (1 + 2j * np.pi * freqs * tau)


def test_pulse_of_a_flat_channel_is_one_ui_wide():
    top = 1 / (UI / 32) / 2
    freqs = top / 2048 * np.arange(1, 2049)
    pulse = pulse_response(freqs, np.ones(len(freqs)), 1.0)
    assert pulse[8:24].mean() == pytest.approx(1.0, abs=0.02)
    assert np.abs(pulse[40:-8]).max() < 0.05
    assert pulse.sum() * UI / 32 == pytest.approx(UI, rel=0.02)


def test_pulse_of_an_rc_channel_keeps_its_area_and_settles():
    top = 1 / (UI / 32) / 2
    freqs = top / 2048 * np.arange(1, 2049)
    tau = UI
    pulse = pulse_response(freqs, rc_response(freqs, tau), 1.0)
    time = np.arange(len(pulse)) * UI / 32
    expected_peak = 1 - np.exp(-1)
    assert pulse.max() == pytest.approx(expected_peak, abs=0.03)
    assert time[np.argmax(pulse)] == pytest.approx(UI, abs=UI / 16)
    assert pulse[int(4 * 32)] == pytest.approx((np.e - 1) * np.exp(-4), abs=0.02)


def zero_pole_pulse(time, period, zero_hz, pole_hz):
    """Periodic one-UI pulse through (1 + s tz) / (1 + s tp), summed over the periods before."""
    tz, tp = 1 / (2 * np.pi * zero_hz), 1 / (2 * np.pi * pole_hz)
    rect = ((time > 0) & (time < UI)).astype(float)

    def decay(start):
        return np.exp(-((time - start) % period) / tp) / (1 - np.exp(-period / tp))

    return rect - (1 - tz / tp) * (decay(0.0) - decay(UI))


def test_pulse_takes_its_dc_from_the_operating_point():
    top = 1 / (UI / 32) / 2
    freqs = top / 2048 * np.arange(1, 2049)
    zero_hz, pole_hz = 1e6, 3e6  # both below the first AC point at 9.4 MHz
    tz, tp = 1 / (2 * np.pi * zero_hz), 1 / (2 * np.pi * pole_hz)
    response = (1 + 2j * np.pi * freqs * tz) / (1 + 2j * np.pi * freqs * tp)
    assert abs(response[0]) > 2.5

    pulse = pulse_response(freqs, response, 1.0)
    time = np.arange(len(pulse)) * UI / 32
    expected = zero_pole_pulse(time, 1 / freqs[0], zero_hz, pole_hz)
    cursors = np.arange(4 * 32 + 16, len(pulse) - 4 * 32, 32)
    assert np.abs(pulse[cursors] - expected[cursors]).max() < 1e-3
    assert pulse.sum() * UI / 32 == pytest.approx(UI, rel=1e-6)

    first_point_as_dc = pulse_response(freqs, response, response[0].real)
    assert np.abs(first_point_as_dc[cursors] - expected[cursors]).min() > 0.01


def test_pulse_rejects_a_bad_dc_gain():
    freqs = np.array([1e6, 2e6, 3e6])
    for dc_gain in (np.nan, np.inf, 1 + 1j):
        with pytest.raises(MeasurementError):
            pulse_response(freqs, np.ones(3), dc_gain)
    with pytest.raises(MeasurementError):
        pulse_response(freqs, np.array([1.0, np.nan, 1.0]), 1.0)
    with pytest.raises(MeasurementError):
        pulse_response(freqs, np.ones(2), 1.0)


def test_pulse_rejects_a_bad_grid():
    freqs = np.array([1e6, 2e6, 4e6])
    with pytest.raises(MeasurementError):
        pulse_response(freqs, np.ones(3), 1.0)
    with pytest.raises(MeasurementError):
        pulse_response(np.array([2e6, 3e6, 4e6]), np.ones(3), 1.0)


def test_peak_distortion_rejects_a_dead_pulse():
    with pytest.raises(MeasurementError):
        peak_distortion_eye(np.zeros(64), 32)
    with pytest.raises(MeasurementError):
        peak_distortion_eye(-cursors_to_pulse([0.1, 1.0]), 32)


# PULSE THROUGH A BLOCK

def rc_pulse(time, tau, width=UI):
    rise = lambda t: np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)
    return rise(time) - rise(time - width)


def test_a_pulse_through_an_rc_block_matches_the_analytic_pulse():
    per_ui, tau = 32, UI / 2
    time = np.arange(60 * per_ui) * UI / per_ui
    smooth = rc_pulse(time - 2 * UI, UI / 8)  # a smooth input keeps the band edge out of the check
    freqs = np.arange(1, 1025) * 10e6
    dc_gain = 2.0
    response = dc_gain / (1 + 2j * np.pi * freqs * tau)
    out = through_response(smooth, per_ui, freqs, response, dc_gain)
    assert len(out) == len(smooth)

    # the RC of tau UI/2 after the RC of UI/8: a two-pole step, built from both exponentials
    def step(t, a=UI / 8, b=tau):
        t = np.clip(t, 0, None)
        return np.where(t > 0, 1 - (b * np.exp(-t / b) - a * np.exp(-t / a)) / (b - a), 0.0)

    expected = dc_gain * (step(time - 2 * UI) - step(time - 3 * UI))
    assert np.abs(out - expected).max() < 0.01 * expected.max()
    assert out.sum() == pytest.approx(dc_gain * smooth.sum(), rel=1e-3)


def test_through_response_uses_the_dc_gain_below_the_first_point():
    per_ui = 32
    pulse = rc_pulse(np.arange(60 * per_ui) * UI / per_ui - 2 * UI, UI / 8)
    dc_gain, zero_hz, pole_hz = 0.5, 20e6, 40e6
    block = lambda f: dc_gain * (1 + 1j * f / zero_hz) / (1 + 1j * f / pole_hz)
    freqs = np.arange(1, 2001) * 10e6
    fine = np.fft.rfftfreq(2 ** 18, UI / per_ui)
    expected = np.fft.irfft(np.fft.rfft(pulse, 2 ** 18) * block(fine), 2 ** 18)[: len(pulse)]

    out = through_response(pulse, per_ui, freqs, block(freqs), dc_gain)
    assert np.abs(out - expected).max() < 2e-3 * expected.max()
    assert out.sum() == pytest.approx(expected.sum(), rel=5e-3)
    first_point = through_response(pulse, per_ui, freqs, block(freqs), abs(block(freqs[0])))
    assert abs(first_point.sum() / expected.sum() - 1) > 0.02


def test_through_response_keeps_a_delay_and_its_sign():
    per_ui = 32
    pulse = rc_pulse(np.arange(60 * per_ui) * UI / per_ui - 2 * UI, UI / 8)
    freqs = np.arange(1, 2001) * 10e6
    delay = 5 * UI / per_ui
    delayed = through_response(pulse, per_ui, freqs, np.exp(-2j * np.pi * freqs * delay), 1.0)
    assert np.argmax(delayed) - np.argmax(pulse) == 5
    inverted = through_response(pulse, per_ui, freqs, -np.ones(len(freqs)), -1.0)
    assert inverted == pytest.approx(-pulse, abs=1e-9)


def test_through_response_rejects_garbled_input():
    per_ui = 32
    pulse = np.zeros(60 * per_ui)
    pulse[100] = 1.0
    freqs = np.arange(1, 101) * 10e6
    good = np.ones(100)
    with pytest.raises(MeasurementError):
        through_response(pulse[: 50 * per_ui], per_ui, freqs, good, 1.0)
    with pytest.raises(MeasurementError):
        through_response(np.array([]), per_ui, freqs, good, 1.0)
    with pytest.raises(MeasurementError):
        through_response(np.where(np.arange(len(pulse)) == 3, np.nan, pulse), per_ui, freqs, good, 1.0)
    with pytest.raises(MeasurementError):
        through_response(pulse, per_ui, freqs, good[:-1], 1.0)
    with pytest.raises(MeasurementError):
        through_response(pulse, per_ui, freqs, good, np.nan)
    with pytest.raises(MeasurementError):
        through_response(pulse, per_ui, freqs[::-1], good, 1.0)
