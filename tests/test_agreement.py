import numpy as np
import pytest

from model.agreement import model_error_pct, sampled_margins, sampled_values, smallest_margin
from simulation.waveform import UI, MeasurementError

PER_UI = 4
EVEN = np.arange(4.0)


def two_cursor_pulse():
    """Main cursor 0.1 V at 2 UI after launch, post cursor 0.02 V one UI later."""
    pulse = np.zeros(10 * PER_UI)
    pulse[2 * PER_UI] = 0.1
    pulse[3 * PER_UI] = 0.02
    return pulse


def test_values_by_superposition():
    symbols = np.array([0, 3, 1, 2, 2])
    times = (np.arange(2, 5) + 2) * UI
    values = sampled_values(symbols, times, two_cursor_pulse(), PER_UI, EVEN, offset=0.01)
    # v = 0.01 + 0.1 (a_m - 1.5) + 0.02 (a_(m-1) - 1.5)
    expected = [0.01 + 0.1 * (1 - 1.5) + 0.02 * (3 - 1.5),
                0.01 + 0.1 * (2 - 1.5) + 0.02 * (1 - 1.5),
                0.01 + 0.1 * (2 - 1.5) + 0.02 * (2 - 1.5)]
    assert values == pytest.approx(expected)


def test_values_between_samples_are_interpolated():
    symbols = np.array([3])
    half_sample = UI / PER_UI / 2
    value = sampled_values(symbols, [2 * UI + half_sample], two_cursor_pulse(), PER_UI, EVEN)
    assert value[0] == pytest.approx(1.5 * 0.1 / 2)
    outside = sampled_values(symbols, [-UI, 20 * UI], two_cursor_pulse(), PER_UI, EVEN, offset=0.003)
    assert outside == pytest.approx([0.003, 0.003])


def test_smallest_margin_of_a_known_sequence():
    symbols = np.array([0, 3, 1, 2, 2])
    decided = np.array([2, 3, 4])
    times = (decided + 2) * UI
    thresholds = np.array([-0.1, 0.0, 0.1])
    margins = sampled_margins(symbols, decided, times, thresholds, two_cursor_pulse(), PER_UI, EVEN)
    # values -0.02, 0.04, 0.06: symbol 1 must sit above -0.1 and below 0 and 0.1
    assert margins[0] == pytest.approx([0.08, 0.02, 0.12])
    assert margins[1] == pytest.approx([0.14, 0.04, 0.06])
    assert smallest_margin(symbols, decided, times, thresholds, two_cursor_pulse(), PER_UI, EVEN) == pytest.approx(0.02)


def test_a_swapped_threshold_sign_changes_the_margin():
    symbols = np.array([0, 3, 1, 2, 2])
    decided = np.array([2, 3, 4])
    times = (decided + 2) * UI
    right = smallest_margin(symbols, decided, times, [-0.1, 0.0, 0.1], two_cursor_pulse(), PER_UI, EVEN)
    swapped = smallest_margin(symbols, decided, times, [0.1, 0.0, -0.1], two_cursor_pulse(), PER_UI, EVEN)
    assert right == pytest.approx(0.02)
    assert swapped < 0


def test_a_late_sampling_time_changes_the_margin():
    symbols = np.array([0, 3, 1, 2, 2])
    decided = np.array([2, 3, 4])
    on_time = smallest_margin(symbols, decided, (decided + 2) * UI, [-0.1, 0.0, 0.1],
                              two_cursor_pulse(), PER_UI, EVEN)
    late = smallest_margin(symbols, decided, (decided + 2.25) * UI, [-0.1, 0.0, 0.1],
                           two_cursor_pulse(), PER_UI, EVEN)
    assert late != pytest.approx(on_time)


def test_garbled_input_raises():
    symbols = np.array([0, 3, 1, 2, 2])
    decided = np.array([2, 3, 4])
    times = (decided + 2) * UI
    pulse = two_cursor_pulse()
    cases = [
        (symbols, decided, times, [0.0, 0.1], pulse),
        (symbols, decided, times, [0.0, np.nan, 0.1], pulse),
        (symbols, np.array([2, 3, 5]), times, [-0.1, 0.0, 0.1], pulse),
        (symbols, decided, times[:2], [-0.1, 0.0, 0.1], pulse),
        (symbols, decided, np.array([np.nan, 1e-9, 2e-9]), [-0.1, 0.0, 0.1], pulse),
        (np.array([0, 4, 1, 2, 2]), decided, times, [-0.1, 0.0, 0.1], pulse),
        (symbols, decided, times, [-0.1, 0.0, 0.1], np.array([])),
        (symbols, decided, times, [-0.1, 0.0, 0.1], np.full(40, np.nan)),
    ]
    for case in cases:
        with pytest.raises(MeasurementError):
            smallest_margin(*case, PER_UI, EVEN)


def test_model_error_pct():
    assert model_error_pct(0.011, 0.010) == pytest.approx(10.0)
    assert model_error_pct(0.009, 0.010) == pytest.approx(10.0)
    for model, transistor in ((0.01, 0.0), (0.01, -0.01), (np.nan, 0.01)):
        with pytest.raises(MeasurementError):
            model_error_pct(model, transistor)
