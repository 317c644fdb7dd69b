import numpy as np
import pytest

from simulation.strobe import GUARD, PERIOD, pairs, probes, spacings, trimmed
from simulation.waveform import MeasurementError

DELAY = 450e-12
HOLD = 2.3 * PERIOD
SPANS = [(8, 26e-9, 26e-9 + HOLD), (11, 26e-9 + HOLD, 26e-9 + 2 * HOLD), (10, 26e-9 + 2 * HOLD, 26e-9 + 3 * HOLD)]


def path(high, offset, count=30):
    """Strobe pulses at the delay line's input and the clocks they give after DELAY.

    high(t) is the strobe's high time and offset(t) the delay line's odd offset at time t.
    """
    strobe_rise = 0.3e-9 + PERIOD * np.arange(count)
    strobe_fall = strobe_rise + np.array([high(t) for t in strobe_rise])
    even_rise = strobe_rise + DELAY
    odd_rise = strobe_fall + DELAY + np.array([offset(t + DELAY) for t in strobe_fall])
    return strobe_rise, strobe_fall, even_rise, odd_rise


def code_at(t):
    return [code for code, start, _ in SPANS if t >= start][-1] if t >= SPANS[0][1] else 8


def test_pairs_of_known_clocks():
    edges = path(lambda t: 830e-12, lambda t: -20e-12)
    spacing, high = pairs(*edges, 5e-9, 15e-9)
    assert spacing == pytest.approx(810e-12, abs=1e-15)
    assert high == pytest.approx(830e-12, abs=1e-15)


def test_spacing_is_even_to_next_odd_not_odd_to_even():
    strobe_rise, strobe_fall, even_rise, odd_rise = path(lambda t: 700e-12, lambda t: 0.0)
    spacing, _ = pairs(strobe_rise, strobe_fall, even_rise, odd_rise, 5e-9, 15e-9)
    assert spacing == pytest.approx(700e-12, abs=1e-15)
    swapped, _ = pairs(strobe_rise, strobe_fall, odd_rise, even_rise, 5e-9, 15e-9)
    assert swapped == pytest.approx(PERIOD - 700e-12, abs=1e-15)


def test_missing_edge_raises():
    strobe_rise, strobe_fall, even_rise, odd_rise = path(lambda t: 830e-12, lambda t: 0.0)
    with pytest.raises(MeasurementError):
        pairs(strobe_rise, strobe_fall, np.delete(even_rise, 5), odd_rise, 5e-9, 15e-9)


def test_no_edges_or_garbled_input_raises():
    strobe_rise, strobe_fall, even_rise, odd_rise = path(lambda t: 830e-12, lambda t: 0.0)
    with pytest.raises(MeasurementError):
        pairs(strobe_rise, strobe_fall, even_rise, np.array([]), 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        pairs(np.full(30, np.nan), strobe_fall, even_rise, odd_rise, 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        pairs(strobe_rise, strobe_fall, even_rise, odd_rise, 5e-9, 5.5e-9)
    with pytest.raises(MeasurementError):
        pairs(strobe_rise + 10e-9, strobe_fall + 10e-9, even_rise, odd_rise, 5e-9, 15e-9)


def test_probe_lines_are_read_in_order_and_garbled_ones_fail():
    log = "x\nprobe 8 2.6e-08 2.966667e-08\nprobe 11 2.966667e-08 3.333333e-08\nrest\n"
    assert probes(log) == [(8, 2.6e-08, 2.966667e-08), (11, 2.966667e-08, 3.333333e-08)]
    with pytest.raises(MeasurementError):
        probes("probe 8 2.6e-08 2.966667e-08\n")
    with pytest.raises(MeasurementError):
        probes("probe 8 2.6e-08 2.966667e-08\nprobe 16 3e-08 3.3e-08\n")
    with pytest.raises(MeasurementError):
        probes("probe 8 2.6e-08 2.966667e-08\nprobe 9 3.3e-08 3e-08\n")


def test_drift_of_the_strobe_drops_out_of_every_code():
    # the strobe's high time creeps 1 ps/ns, and each skew code adds 5 ps to ck_odd
    edges = path(lambda t: 800e-12 + 1e-3 * t, lambda t: -50e-12 + 5e-12 * code_at(t))
    first, table = spacings(*edges, SPANS)
    strobe_rise, _, even_rise, _ = edges
    last = strobe_rise[even_rise >= SPANS[-1][1] + GUARD][0]
    reference = 800e-12 + 1e-3 * last
    assert first == pytest.approx(reference - 10e-12, abs=1e-15)
    assert table[8] == pytest.approx(first, abs=1e-15)
    assert table[11] == pytest.approx(reference + 5e-12, abs=1e-15)
    assert table[10] == pytest.approx(reference, abs=1e-15)


def test_trimmed_picks_code_closest_to_one_ui():
    table = {code: 800e-12 + 5e-12 * code for code in range(16)}
    code, spacing = trimmed(table)
    assert code == 7
    assert spacing == pytest.approx(835e-12)


def test_trimmed_falling_curve_in_both_orders():
    table = {code: 880e-12 - 6e-12 * code for code in (6, 7, 8, 9)}
    assert trimmed(table)[0] == 8
    assert trimmed(dict(reversed(list(table.items()))))[0] == 8


def test_trimmed_at_a_range_end():
    assert trimmed({8: 790e-12, 14: 820e-12, 15: 825e-12}) == (15, 825e-12)
    assert trimmed({8: 870e-12, 0: 840e-12, 1: 846e-12}) == (0, 840e-12)


def test_trimmed_needs_a_bracket():
    with pytest.raises(MeasurementError):
        trimmed({8: 800e-12, 10: 812e-12})
    with pytest.raises(MeasurementError):
        trimmed({8: 800e-12, 16: 840e-12})
