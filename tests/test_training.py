import numpy as np
import pytest

from simulation.training import delay_codes, eye_centre, wrapped
from simulation.waveform import UI, MeasurementError


def pam4_wave(sent, centre, swing=0.1, points_per_ui=40):
    """Raised-cosine PAM4 waveform whose symbol n peaks at centre + n UI."""
    time = np.arange(0, centre + (len(sent) + 4) * UI, UI / points_per_ui)
    wave = np.zeros_like(time)
    for index, symbol in enumerate(sent):
        offset = (time - centre - index * UI) / UI
        wave += (symbol - 1.5) * swing * np.where(np.abs(offset) < 1, 0.5 * (1 + np.cos(np.pi * offset)), 0)
    return time, wave


@pytest.fixture
def sent():
    return np.random.default_rng(7).integers(0, 4, 80)


def test_eye_centre_finds_a_known_alignment(sent):
    time, wave = pam4_wave(sent, centre=3.1e-9)
    centre, heights, thresholds = eye_centre(time, wave, sent, 16, 6e-9)
    assert centre == pytest.approx(3.1e-9, abs=6e-12)
    assert heights == pytest.approx([0.1, 0.1, 0.1], abs=0.005)
    assert thresholds == pytest.approx([-0.1, 0.0, 0.1], abs=0.005)


def test_eye_centre_rejects_the_neighbour_symbol_and_an_inverted_wave(sent):
    time, wave = pam4_wave(sent, centre=3.1e-9)
    centre, heights, _ = eye_centre(time, wave, sent, 16, 6e-9)
    assert abs(centre - (3.1e-9 - UI)) > UI / 2 and abs(centre - (3.1e-9 + UI)) > UI / 2
    _, inverted, _ = eye_centre(time, -wave, sent, 16, 6e-9)
    assert inverted.min() < 0


def test_eye_centre_fails_on_a_short_record(sent):
    time, wave = pam4_wave(sent[:20], centre=3.1e-9)
    with pytest.raises(MeasurementError):
        eye_centre(time, wave, sent, 16, 6e-9)
    with pytest.raises(MeasurementError):
        eye_centre(time, wave, sent[:18], 16, 6e-9)


def test_wrapped_folds_into_one_ui():
    assert wrapped(0.3 * UI) == pytest.approx(0.3 * UI)
    assert wrapped(0.7 * UI) == pytest.approx(-0.3 * UI)
    assert wrapped(-0.7 * UI) == pytest.approx(0.3 * UI)


CODES = [0, 32, 64, 96, 127]
DELAYS = [200e-12 + 8e-12 * code for code in CODES]
SKEWS = [8e-12 * (code - 8) + UI for code in range(16)]


def test_delay_codes_move_the_even_edge_onto_the_centre():
    # the even edge sits 96 ps after an eye centre, so the delay must shrink by 96 ps (12 codes)
    delay, skew = delay_codes(10e-9, 10e-9 + 96e-12, 10e-9 + UI + 96e-12, CODES, DELAYS, 64, SKEWS, 8)
    assert delay == 52
    assert skew == 8


def test_delay_codes_use_the_sign_of_the_error():
    early, _ = delay_codes(10e-9, 10e-9 - 100e-12, 10e-9 + UI - 100e-12, CODES, DELAYS, 64, SKEWS, 8)
    late, _ = delay_codes(10e-9, 10e-9 + 100e-12, 10e-9 + UI + 100e-12, CODES, DELAYS, 64, SKEWS, 8)
    assert early in (76, 77) and late in (51, 52)


def test_delay_codes_trim_the_odd_edge_alone():
    delay, skew = delay_codes(10e-9, 10e-9, 10e-9 + UI + 40e-12, CODES, DELAYS, 64, SKEWS, 8)
    assert delay == 64
    assert skew == 3
    delay, skew = delay_codes(10e-9, 10e-9, 10e-9 + UI - 40e-12, CODES, DELAYS, 64, SKEWS, 8)
    assert skew == 13


def test_delay_codes_refuse_a_broken_line():
    with pytest.raises(MeasurementError):
        delay_codes(10e-9, 10e-9, 10e-9, CODES, DELAYS[::-1], 64, SKEWS, 8)
    with pytest.raises(MeasurementError):
        delay_codes(10e-9, 10e-9 + 0.4 * UI, 10e-9, [0, 1], [200e-12, 201e-12], 0, SKEWS, 8)


def test_eye_centre_moves_to_the_middle_of_a_skewed_eye(sent):
    # each symbol holds its level from 0.1 UI before to 0.3 UI after its nominal time, so the
    # eye is flat and fully open over that span and its middle is 0.1 UI late
    levels = (sent - 1.5) * 0.1
    time = np.arange(0, 3.1e-9 + (len(sent) + 2) * UI, UI / 200)
    held = np.array([3.1e-9 + index * UI + offset * UI for index in range(len(sent)) for offset in (-0.1, 0.3)])
    wave = np.interp(time, held, np.repeat(levels, 2))
    centre, heights, _ = eye_centre(time, wave, sent, 16, 6e-9)
    first_best, _, _ = eye_centre(time, wave, sent, 16, 6e-9, plateau=1.0)
    assert centre == pytest.approx(3.1e-9 + 0.1 * UI, abs=10e-12)
    assert 3.1e-9 - 0.11 * UI < first_best < 3.1e-9 + 0.31 * UI
    assert heights == pytest.approx([0.1, 0.1, 0.1], abs=1e-6)


def test_framed_span_starts_on_a_group_after_a_late_strobe():
    from simulation.training import framed_span
    received = {index: 1 for index in list(range(3, 10)) + list(range(21, 60))}
    assert framed_span(received, 16, 96) == (24, 60)
    assert framed_span({index: 0 for index in range(96)}, 16, 96) == (16, 96)


def test_framed_span_takes_the_longest_run_and_fails_without_a_group():
    from simulation.training import framed_span
    received = {index: 2 for index in list(range(16, 30)) + list(range(32, 70))}
    assert framed_span(received, 16, 96) == (32, 70)
    with pytest.raises(MeasurementError):
        framed_span({17: 1, 18: 1, 19: 1}, 16, 96)
    with pytest.raises(MeasurementError):
        framed_span({}, 16, 96)
