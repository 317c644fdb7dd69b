import math

import numpy as np
import pytest

from simulation.calibration import CalibrationError, calibrate, trim_code
from simulation.offsets import largest_magnitude, ones_count, settling_time, toggle_offset
from simulation.waveform import MeasurementError


def sharp(toggle, rising=True):
    """A noiseless slicer whose output flips between positions toggle - 0.5 and toggle + 0.5."""
    def ones(position):
        high = position >= toggle
        return 16 if high == rising else 0
    return ones


class Bench:
    def __init__(self, *slicers):
        self.slicers, self.calls = slicers, []

    def __call__(self, positions):
        self.calls.append(list(positions))
        return [slicer(position) for slicer, position in zip(self.slicers, positions)]


# SEARCH

@pytest.mark.parametrize("toggle", [17.3, -20.4, 0.2, -62.6, 62.6])
def test_search_lands_within_one_position_of_a_known_offset(toggle):
    positions, failed = calibrate(Bench(sharp(toggle)), slicers=1)
    assert failed == [False]
    assert abs(positions[0] - toggle) <= 1


@pytest.mark.parametrize("toggle", [17.3, -20.4])
def test_search_follows_a_slicer_whose_output_falls_with_the_trim(toggle):
    positions, failed = calibrate(Bench(sharp(toggle, rising=False)), slicers=1)
    assert failed == [False]
    assert abs(positions[0] - toggle) <= 1


def test_slicer_that_never_flips_is_failed_and_left_at_zero():
    always = Bench(lambda position: 16, sharp(5.5), lambda position: 0)
    positions, failed = calibrate(always, slicers=3)
    assert failed == [True, False, True]
    assert positions[0] == 0 and positions[2] == 0
    assert abs(positions[1] - 5.5) <= 1


def test_slicers_are_searched_at_once_in_nine_evaluations():
    bench = Bench(sharp(-40.5), sharp(3.5), sharp(44.5, rising=False))
    positions, failed = calibrate(bench, slicers=3)
    assert failed == [False] * 3
    assert [abs(p - t) <= 1 for p, t in zip(positions, (-40.5, 3.5, 44.5))] == [True] * 3
    assert len(bench.calls) == 9
    assert bench.calls[0] == [-63] * 3 and bench.calls[1] == [63] * 3 and bench.calls[2] == [0] * 3


def soft(counts):
    return lambda position: counts.get(position, 16 if position > 0 else 0)


def test_result_is_the_end_nearer_half_ones():
    # The bisection ends on lo = -1, hi = 0 for any slicer that is 0 below -1 and 1 from 0 up.
    positions, _ = calibrate(Bench(soft({-1: 7, 0: 12})), slicers=1)
    assert positions == [-1]
    positions, _ = calibrate(Bench(soft({-1: 4, 0: 9})), slicers=1)
    assert positions == [0]


def test_tie_goes_to_the_high_end():
    positions, _ = calibrate(Bench(soft({-1: 6, 0: 10})), slicers=1)
    assert positions == [0]


@pytest.mark.parametrize("answer", [[8, 8], [17], [-1], [8.5], ["8"], [True], [None]])
def test_garbled_evaluation_raises(answer):
    with pytest.raises(CalibrationError):
        calibrate(lambda positions: answer, slicers=1)


def test_trim_code_is_sign_and_magnitude():
    assert [trim_code(p) for p in (0, 5, 63, -1, -5, -63)] == [0, 5, 63, 65, 69, 127]
    with pytest.raises(CalibrationError):
        trim_code(64)
    with pytest.raises(CalibrationError):
        trim_code(-64)


# DECISIONS FROM A WAVEFORM

PERIOD = 1 / 600e6


def latch_record(decisions, vdd=1.2):
    """A clock edge every period and q taking each decision 200 ps after its edge."""
    edges = 0.5e-9 + PERIOD * np.arange(len(decisions) + 1)
    time = np.linspace(0, edges[-1] + 0.2e-9, 20001)
    q = np.zeros_like(time)
    for edge, bit in zip(edges, decisions):
        q[time >= edge + 200e-12] = vdd * bit
    return time, q, edges


def test_ones_count_counts_after_the_skipped_decisions():
    decided = [1, 0, 1, 1, 0, 1, 1, 1, 0, 0]
    time, q, edges = latch_record(decided)
    assert ones_count(time, q, edges, 1.2, 0, 10) == 6
    assert ones_count(time, q, edges, 1.2, 2, 8) == 5
    assert ones_count(time, q, edges, 1.2, 1, 3) == 2


def test_ones_count_needs_enough_edges():
    time, q, edges = latch_record([1] * 4)
    with pytest.raises(MeasurementError):
        ones_count(time, q, edges, 1.2, 1, 4)
    with pytest.raises(MeasurementError):
        ones_count(time, q * np.nan, edges, 1.2, 0, 4)


# TOGGLE LEVEL

def test_toggle_offset_brackets_a_known_offset():
    levels = np.arange(-10e-3, 10e-3, 0.8e-3)
    assert toggle_offset(levels, levels > 3.3e-3) == pytest.approx(3.3e-3, abs=0.4e-3)
    assert toggle_offset(levels, levels > -6.1e-3) == pytest.approx(-6.1e-3, abs=0.4e-3)
    # unordered levels, as a settling amplifier gives them
    shuffled = levels[::-1].copy()
    assert toggle_offset(shuffled, shuffled > 3.3e-3) == pytest.approx(3.3e-3, abs=0.4e-3)


def test_toggle_offset_takes_the_majority_split_of_mixed_decisions():
    levels = np.arange(-6e-3, 6e-3, 0.25e-3)
    decided = levels > 1.5e-3
    mixed = decided.copy()
    mixed[np.argmin(abs(levels - 1.3e-3))] = True
    mixed[np.argmin(abs(levels - 1.9e-3))] = False
    assert toggle_offset(levels, mixed) == pytest.approx(1.5e-3, abs=0.4e-3)
    assert toggle_offset(-levels, ~mixed) == pytest.approx(-1.5e-3, abs=0.4e-3)


def test_toggle_offset_refuses_a_swapped_sign_or_no_toggle():
    levels = np.arange(-10e-3, 10e-3, 0.8e-3)
    with pytest.raises(MeasurementError):
        toggle_offset(levels, levels < 3e-3)
    with pytest.raises(MeasurementError, match="did not toggle"):
        toggle_offset(levels, levels > 20e-3)
    with pytest.raises(MeasurementError):
        toggle_offset(levels[:-1], levels > 0)
    with pytest.raises(MeasurementError):
        toggle_offset(np.append(levels[:-1], np.nan), levels > 0)
    with pytest.raises(MeasurementError):
        toggle_offset(levels, np.where(levels > 0, 2, 0))


def test_largest_magnitude_in_either_order():
    assert largest_magnitude([1e-3, -5e-3, 3e-3]) == pytest.approx(5e-3)
    assert largest_magnitude([3e-3, -5e-3, 1e-3][::-1]) == pytest.approx(5e-3)
    assert largest_magnitude([-2e-3, 4e-3]) == pytest.approx(4e-3)
    assert largest_magnitude([4e-3, -2e-3]) == pytest.approx(4e-3)
    for bad in ([], [1e-3, None], [np.nan]):
        with pytest.raises(MeasurementError):
            largest_magnitude(bad)


# SETTLING

def test_settling_of_an_exponential():
    tau, step, tolerance, start = 10e-9, 0.1, 1e-3, 20e-9
    time = np.linspace(0, 1e-6, 100001)
    values = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(step / tolerance)
    assert settling_time(time, values, start, tolerance, 50e-9) == pytest.approx(expected, rel=0.01)
    falling = step - values
    assert settling_time(time, falling, start, tolerance, 50e-9) == pytest.approx(expected, rel=0.01)


def test_settling_refuses_a_waveform_still_moving():
    time = np.linspace(0, 1e-6, 10001)
    ramp = time * 1e6 * 0.1
    with pytest.raises(MeasurementError):
        settling_time(time, ramp, 20e-9, 1e-3, 50e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, ramp, 2e-6, 1e-3, 50e-9)
    with pytest.raises(MeasurementError):
        settling_time(time[:-1], ramp, 20e-9, 1e-3, 50e-9)


# BENCH NETLIST

def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "slicer_cal.py"
    spec = importlib.util.spec_from_file_location("slicer_cal_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SLICER = """.subckt slicer inp inn refp refn vcm clk cal t0 t1 t2 t3 t4 t5 t6 q qb vdd vss
XMSP dp gn tail vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ pair
XMSN dn gp tail vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ pair
.ends
"""


def test_far_slicer_lengthens_one_input_transistor_only():
    module = bench()
    text = module.far_slicer("* other cells\n" + SLICER)
    assert text.startswith(".subckt slicer_far ")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("XM")}
    assert f"l={module.FAR_LENGTH}" in lines["XMSP"] and "$" not in lines["XMSP"]
    assert "l=0.13u" in lines["XMSN"]


def test_far_slicer_and_receiver_refuse_a_netlist_without_them():
    from simulation.spice import SimulationError

    module = bench()
    with pytest.raises(SimulationError):
        module.far_slicer(SLICER.replace("slicer", "latch"))
    with pytest.raises(SimulationError):
        module.far_slicer(SLICER.replace("XMSP", "XMSQ"))
    with pytest.raises(SimulationError):
        module.receiver(".subckt dq_tx a b\n.ends dq_tx\n")
    text = module.receiver(".subckt dq_rx pad vdd vss\nR1 pad vss 1k\n.ends dq_rx\n")
    assert text.splitlines()[:2] == [".subckt dq_rx_cal pad vdd vss", "+ outp outn vcm refp1 refn1"]
    assert text.rstrip().endswith(".ends dq_rx_cal")
