import numpy as np
import pytest

from model.pulse import peak_distortion_eye, pulse_response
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
    pulse = pulse_response(freqs, np.ones(len(freqs)))
    assert pulse[8:24].mean() == pytest.approx(1.0, abs=0.02)
    assert np.abs(pulse[40:-8]).max() < 0.05
    assert pulse.sum() * UI / 32 == pytest.approx(UI, rel=0.02)


def test_pulse_of_an_rc_channel_keeps_its_area_and_settles():
    top = 1 / (UI / 32) / 2
    freqs = top / 2048 * np.arange(1, 2049)
    tau = UI
    pulse = pulse_response(freqs, rc_response(freqs, tau))
    time = np.arange(len(pulse)) * UI / 32
    expected_peak = 1 - np.exp(-1)
    assert pulse.max() == pytest.approx(expected_peak, abs=0.03)
    assert time[np.argmax(pulse)] == pytest.approx(UI, abs=UI / 16)
    assert pulse[int(4 * 32)] == pytest.approx((np.e - 1) * np.exp(-4), abs=0.02)


def test_pulse_rejects_a_bad_grid():
    freqs = np.array([1e6, 2e6, 4e6])
    with pytest.raises(MeasurementError):
        pulse_response(freqs, np.ones(3))
    with pytest.raises(MeasurementError):
        pulse_response(np.array([2e6, 3e6, 4e6]), np.ones(3))


def test_peak_distortion_rejects_a_dead_pulse():
    with pytest.raises(MeasurementError):
        peak_distortion_eye(np.zeros(64), 32)
    with pytest.raises(MeasurementError):
        peak_distortion_eye(-cursors_to_pulse([0.1, 1.0]), 32)
