import numpy as np
import pytest

from simulation.waveform import (MeasurementError, UI, average_power, crossings, energy_pj_per_bit,
                            latched_bits, sample, thermometer_symbols)


def sine(freq=600e6, points=4001, phase=0.0):
    time = np.linspace(0, 5e-9, points)
    return time, 0.6 + 0.5 * np.sin(2 * np.pi * freq * time + phase)


def test_crossings_of_a_sine():
    time, values = sine()
    rising = crossings(time, values, 0.6, rising=True)
    falling = crossings(time, values, 0.6, rising=False)
    period = 1 / 600e6
    assert np.allclose(np.diff(rising), period, rtol=1e-3)
    assert np.allclose(rising[1:] - period, np.arange(1, len(rising)) * period - period, atol=2e-12)
    assert np.allclose(falling, period / 2 + np.arange(len(falling)) * period, atol=2e-12)


def test_crossings_catch_a_swapped_edge_and_double_frequency():
    time, values = sine()
    assert not np.allclose(crossings(time, values, 0.6, rising=False)[:3],
                           crossings(time, values, 0.6, rising=True)[:3], atol=1e-10)
    time, fast = sine(freq=1.2e9)
    assert len(crossings(time, sine()[1], 0.6)) == 3
    assert len(crossings(time, fast, 0.6)) == 6


def test_garbled_waveforms_raise():
    time, values = sine()
    with pytest.raises(MeasurementError):
        crossings(time[:-1], values, 0.6)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        crossings(time, broken, 0.6)
    with pytest.raises(MeasurementError):
        crossings(time[::-1], values, 0.6)
    with pytest.raises(MeasurementError):
        sample(time, values, [6e-9])


def test_latched_bits_read_before_the_next_edge():
    edges = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    time = np.linspace(0, 5e-9, 5001)
    decisions = [1, 0, 1]
    q = np.zeros_like(time)
    for edge, bit in zip(edges[:-1], decisions):
        q[time >= edge + 150e-12] = 1.2 * bit
    assert list(latched_bits(time, q, edges, 1.2)) == [True, False, True]
    assert list(latched_bits(time, 1.2 - q, edges, 1.2)) == [False, True, False]
    with pytest.raises(MeasurementError):
        latched_bits(time, q, edges[:1], 1.2)


def test_thermometer_symbols_and_bubbles():
    low = [0, 1, 1, 1, 0]
    middle = [0, 0, 1, 1, 1]
    high = [0, 0, 0, 1, 0]
    assert list(thermometer_symbols(low, middle, high)) == [0, 1, 2, 3, -1]
    with pytest.raises(MeasurementError):
        thermometer_symbols(low, middle, high[:-1])


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time % 2e-9) < 1e-9, 10e-3, 0.0)
    assert average_power(time, current, 1.2, 0, 10e-9) == pytest.approx(6e-3, rel=0.02)
    with pytest.raises(MeasurementError):
        average_power(time, current, 1.2, 0, 11e-9)


def test_energy_per_bit_formula():
    assert energy_pj_per_bit(20e-3, 16e-3) == pytest.approx((25 + 16) / 2.4)
    assert energy_pj_per_bit(16e-3, 20e-3) != pytest.approx(energy_pj_per_bit(20e-3, 16e-3))
    with pytest.raises(MeasurementError):
        energy_pj_per_bit(float("nan"), 1e-3)
    with pytest.raises(MeasurementError):
        energy_pj_per_bit(-1e-3, 1e-3)
    assert UI == pytest.approx(833.33e-12, rel=1e-4)
