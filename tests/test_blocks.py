import numpy as np
import pytest

from link_figures import synthetic_figures
from simulation import blocks
from simulation.waveform import UI, MeasurementError

PERIOD = 2 * UI


def ramp_edge(time, at, low=0.0, high=1.2, rise=50e-12):
    return low + (high - low) * np.clip((time - at) / rise + 0.5, 0, 1)


# EDGES

def test_edge_after_finds_the_first_crossing_in_each_direction():
    time = np.linspace(0, 4e-9, 4001)
    wave = ramp_edge(time, 1e-9) - ramp_edge(time, 2.5e-9)
    assert blocks.edge_after(time, wave, 0.6, 0.0) == pytest.approx(1e-9, abs=1e-13)
    assert blocks.edge_after(time, wave, 0.6, 0.0, rising=False) == pytest.approx(2.5e-9, abs=1e-13)
    with pytest.raises(MeasurementError):
        blocks.edge_after(time, wave, 0.6, 1.5e-9)


def test_causal_delay_skips_arrivals_before_the_earliest_time():
    assert blocks.causal_delay(1e-9, [0.8e-9, 1.1e-9, 3.0e-9], 0.5e-9) == pytest.approx(2e-9)
    with pytest.raises(MeasurementError):
        blocks.causal_delay(1e-9, [0.8e-9, 1.1e-9], 0.5e-9)


# PULSE

def test_pulse_per_step_divides_a_symbol_3_by_three_from_its_launch():
    per_ui, launch, baseline = 8, 1.3e-9, 0.02
    time = np.linspace(0, 30e-9, 30001)
    shape = np.exp(-((time - launch - 4 * UI) / UI) ** 2) * 0.09
    pulse = blocks.pulse_per_step(time, baseline + 3 * shape, launch, baseline, per_ui, 20)
    assert len(pulse) == 20 * per_ui
    assert np.argmax(pulse) == 4 * per_ui
    assert pulse.max() == pytest.approx(0.09, rel=1e-3)


def test_pulse_per_step_refuses_a_record_shorter_than_the_pulse():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        blocks.pulse_per_step(time, np.zeros_like(time), 1e-9, 0.0, 32, 55)


# CTLE

def test_differential_gain_keeps_its_sign_and_size():
    assert blocks.differential_gain(-0.0078, 0.0078, 0.01) == pytest.approx(0.78)
    assert blocks.differential_gain(0.0078, -0.0078, 0.01) == pytest.approx(-0.78)
    with pytest.raises(MeasurementError):
        blocks.differential_gain(0.0, 0.1, 0.0)


def dc_sweep(gains, order=None, vdd=1.2):
    """A DC sweep table of two pad levels at each code, the codes in the given order."""
    rows = []
    for code in order or range(8):
        for pad in (0.167, 0.187):
            rows.append((gains[code] * (pad - 0.177) - 0.02, pad, *[vdd * (code >> bit & 1) for bit in range(3)]))
    columns = np.array(rows).T
    return dict(zip(["out", "pad", "b0", "b1", "b2"], columns))


def test_dc_gains_follow_the_codes_read_back_from_the_rails():
    gains = {code: 0.7 + 0.01 * code for code in range(8)}
    gray = [0, 1, 3, 2, 6, 7, 5, 4]
    found = blocks.dc_gains_from_sweep(dc_sweep(gains, gray), 1.2)
    assert found == pytest.approx(gains)
    inverted = {code: -gain for code, gain in gains.items()}
    assert blocks.dc_gains_from_sweep(dc_sweep(inverted), 1.2)[5] == pytest.approx(-0.75)


def test_dc_gains_refuse_a_short_or_repeated_sweep():
    gains = {code: 0.78 for code in range(8)}
    sweep = dc_sweep(gains)
    with pytest.raises(MeasurementError):
        blocks.dc_gains_from_sweep({name: column[:-2] for name, column in sweep.items()}, 1.2)
    with pytest.raises(MeasurementError):
        blocks.dc_gains_from_sweep(dc_sweep(gains, [0, 1, 2, 3, 4, 5, 6, 6]), 1.2)


def refdac_sweep(transfer, order, vdd=1.2):
    """Rows of a refdac sweep in the given code order, the code carried on rails c0..c6."""
    sweep = {"difference": np.array([transfer[code] for code in order])}
    for bit in range(7):
        sweep[f"c{bit}"] = np.array([vdd if code >> bit & 1 else 0.0 for code in order])
    return sweep


def test_refdac_transfer_follows_the_codes_read_back_from_the_rails():
    transfer = 3e-3 * (np.arange(128) - 64) + 1e-5 * np.arange(128) ** 2
    gray = [code ^ (code >> 1) for code in range(128)]
    found = blocks.transfer_from_sweep(refdac_sweep(transfer, gray), 1.2)
    assert found == pytest.approx(transfer)
    # the same rows in the reverse order give the same transfer, not its mirror
    assert blocks.transfer_from_sweep(refdac_sweep(transfer, gray[::-1]), 1.2)[127] == pytest.approx(transfer[127])


def test_refdac_transfer_refuses_a_short_or_repeated_sweep():
    transfer = 3e-3 * (np.arange(128) - 64)
    gray = [code ^ (code >> 1) for code in range(128)]
    with pytest.raises(MeasurementError):
        blocks.transfer_from_sweep(refdac_sweep(transfer, gray[:-1]), 1.2)
    with pytest.raises(MeasurementError):
        blocks.transfer_from_sweep(refdac_sweep(transfer, gray[:-1] + [gray[5]]), 1.2)


def test_integrated_noise_of_white_noise_follows_the_integrator_bandwidth():
    window, density = 100e-12, 10e-9
    freq = np.linspace(1e6, 2e12, 400001)
    rms = blocks.integrated_noise(freq, np.full_like(freq, density), window)
    assert rms == pytest.approx(density * np.sqrt(1 / (2 * window)), rel=0.01)
    # twice the window halves the bandwidth
    assert blocks.integrated_noise(freq, np.full_like(freq, density), 2 * window) == pytest.approx(rms / np.sqrt(2), rel=0.01)


def test_integrated_noise_refuses_garbled_input():
    freq = np.linspace(1e6, 1e9, 10)
    with pytest.raises(MeasurementError):
        blocks.integrated_noise(freq, np.ones(9), 1e-10)
    with pytest.raises(MeasurementError):
        blocks.integrated_noise(freq[::-1], np.ones(10), 1e-10)
    with pytest.raises(MeasurementError):
        blocks.integrated_noise(freq, -np.ones(10), 1e-10)
    with pytest.raises(MeasurementError):
        blocks.integrated_noise(freq, np.ones(10), 0.0)


def test_boost_is_taken_against_the_true_dc_gain():
    figures = synthetic_figures()
    # the first AC point sits at twice the DC gain, which must not be taken as DC
    flat = np.full(len(figures.ctle_freq), 1.6 + 0j)
    responses = {**figures.ctle_response, 7: flat, 0: flat / 2}
    figures = synthetic_figures(ctle_response=responses, ctle_dc_gain={**figures.ctle_dc_gain, 7: 0.8, 0: 0.8})
    assert blocks.boost_db(figures, 7) == pytest.approx(6.0206, abs=1e-3)
    assert blocks.boost_db(figures, 0) == pytest.approx(0.0, abs=1e-9)


# SLICER

def test_trim_table_passes_through_the_measured_magnitudes():
    magnitudes = [0, 1, 2, 4, 8, 16, 32, 63]
    shifts = [1.3e-3 * m * (1 - 0.003 * m) for m in magnitudes]
    table = blocks.trim_table(magnitudes, shifts)
    assert len(table) == 64
    assert np.allclose(table[magnitudes], shifts)
    assert np.all(np.diff(table) > 0)
    falling = blocks.trim_table(magnitudes, [-value for value in shifts])
    assert np.allclose(falling, -table)


def test_trim_table_refuses_gaps_and_folds():
    magnitudes = [0, 1, 2, 4, 8, 16, 32, 63]
    shifts = [1.3e-3 * m for m in magnitudes]
    with pytest.raises(MeasurementError):
        blocks.trim_table(magnitudes[:-1], shifts[:-1])
    with pytest.raises(MeasurementError):
        blocks.trim_table(magnitudes, shifts[:5] + [shifts[6], shifts[5], shifts[7]])
    with pytest.raises(MeasurementError):
        blocks.trim_table(magnitudes, shifts[:-1] + [float("nan")])
    with pytest.raises(MeasurementError):
        blocks.trim_table(magnitudes, [0.0] * len(magnitudes))


def test_trim_table_keeps_a_flat_first_step():
    magnitudes = [0, 1, 2, 4, 63]
    table = blocks.trim_table(magnitudes, [0.0, 0.0, 1e-3, 3e-3, 50e-3])
    assert table[1] == 0.0 and np.all(np.diff(table) >= 0)


def slicer_runs(offset, memory, reference=-40e-6):
    """Trips as the two slicer runs return them for a slicer with a known offset and memory."""
    centre = reference - offset
    after_zero = ({0: centre - memory, **{m: centre - memory - 1.3e-3 * m for m in blocks.TRIM_PROBES}}, (4e-4, 1e-10),
                  70e-12)
    after_one = ({0: centre + memory}, None, 90e-12)
    return {"refp": 0.3 + reference / 2, "refn": 0.3 - reference / 2}, after_zero, after_one


def test_slicer_figures_take_the_offset_between_the_two_histories():
    figures = blocks.slicer_figures(*slicer_runs(offset=1.5e-3, memory=2e-3))
    assert figures["offset"] == pytest.approx(1.5e-3)
    assert figures["memory"] == pytest.approx(2e-3)
    assert figures["transfer"][63] == pytest.approx(1.3e-3 * 63)
    assert figures["bit_sum"] == pytest.approx(1.3e-3 * 63)
    swapped = blocks.slicer_figures(*slicer_runs(offset=-1.5e-3, memory=-2e-3))
    assert swapped["offset"] == pytest.approx(-1.5e-3)
    assert swapped["memory"] == pytest.approx(-2e-3)
    assert figures["aperture"] == pytest.approx(80e-12)
    assert (figures["aperture_rising"], figures["aperture_falling"]) == (70e-12, 90e-12)


def test_slicer_figures_refuse_a_missing_trip():
    inputs, (trips, integration, aperture), after_one = slicer_runs(offset=0.0, memory=0.0)
    del trips[32]
    with pytest.raises(KeyError):
        blocks.slicer_figures(inputs, (trips, integration, aperture), after_one)


# SLICER APERTURE

def sampler_log(aperture, pin_delay=15e-12, clock_mid=0.286e-9, label="zero", steps=blocks.APERTURE_STEPS):
    """The log of aperture_lines for a sampler that takes its input exactly `aperture` after the
    clock's mid crossing, with the bench's input network delaying each step by `pin_delay`."""
    def probe(time):
        followed = int(time + pin_delay < aperture)
        lines.append(f"aperture_probe_{label} = {time:g} {followed}")
        return followed

    early, late = blocks.APERTURE_SPAN
    lines = [f"trip_{label} = -0.00053711", f"aperture_clock_{label} = {clock_mid:g}"]
    probe(early)
    lines.append(f"aperture_pin_{label} = {clock_mid + early + pin_delay:g}")
    probe(late)
    for _ in range(steps):
        middle = (early + late) / 2
        if probe(middle):
            early = middle
        else:
            late = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("known", [80e-12, 35e-12, 160e-12])
def test_aperture_of_a_sampler_with_a_known_delay(known):
    found = blocks.step_aperture(*blocks.aperture_record(sampler_log(known), "zero"))
    assert found == pytest.approx(known, abs=0.5e-12)
    # the bench's input delay counts toward the step, not the sampler
    assert blocks.step_aperture(*blocks.aperture_record(sampler_log(known, pin_delay=40e-12), "zero")) == \
        pytest.approx(known, abs=0.5e-12)


def test_aperture_of_random_data_is_the_mean_of_both_steps_in_either_order():
    assert blocks.slicer_aperture(70e-12, 90e-12) == pytest.approx(80e-12)
    assert blocks.slicer_aperture(90e-12, 70e-12) == pytest.approx(80e-12)
    for rising, falling in ((-5e-12, 90e-12), (90e-12, UI), (float("nan"), 80e-12)):
        with pytest.raises(MeasurementError):
            blocks.slicer_aperture(rising, falling)


def garbled_logs():
    good = sampler_log(80e-12)
    lines = good.splitlines()
    probes = [index for index, line in enumerate(lines) if line.startswith("aperture_probe")]
    flipped = lines.copy()
    time, followed = flipped[probes[2]].split(" = ")[1].split()
    flipped[probes[2]] = f"aperture_probe_zero = {time} {1 - int(followed)}"
    unbracketed = lines.copy()
    unbracketed[probes[0]] = unbracketed[probes[0]][:-1] + "0"
    return {
        "missing probe": "\n".join(lines[:probes[-1]] + lines[probes[-1] + 1:]),
        "missing clock": "\n".join(line for line in lines if not line.startswith("aperture_clock")),
        "two pin lines": good + "aperture_pin_zero = 1e-10\n",
        "not a sampler": "\n".join(flipped),
        "not bracketed": "\n".join(unbracketed),
        "garbled decision": good.replace(" 1\n", " 0.5\n", 1),
        "other label": sampler_log(80e-12, label="one"),
    }


@pytest.mark.parametrize("name", sorted(garbled_logs()))
def test_aperture_from_a_garbled_log_fails(name):
    with pytest.raises(MeasurementError):
        blocks.step_aperture(*blocks.aperture_record(garbled_logs()[name], "zero"))


def test_aperture_lines_step_across_the_trip_in_the_named_direction():
    rising = "\n".join(blocks.aperture_lines("zero", 1.2, rising=True))
    falling = "\n".join(blocks.aperture_lines("zero", 1.2, rising=False))
    assert "alter @vsp[pulse] = [ -0.0075 0.0075 $&start" in rising
    assert "alter @vsn[pulse] = [ 0.0075 -0.0075 $&start" in rising
    assert "alter @vsp[pulse] = [ 0.0075 -0.0075 $&start" in falling
    assert "if $decided > 0.5" in rising and "if $decided < 0.5" in falling
    assert rising.count("tran 20p") == 4


def test_integration_window_runs_from_tail_on_to_regeneration():
    time = np.linspace(0, 2e-9, 20001)
    ckb = 1.2 - ramp_edge(time, 0.30e-9)
    mean = np.clip((time - 0.30e-9) / 0.5e-9, 0, 1) * 0.6
    start, end = blocks.integration_window(time, ckb, mean + 0.01, mean - 0.01, 1.2, 0.0)
    assert start == pytest.approx(0.30e-9, abs=1e-13)
    assert end - start == pytest.approx(0.1e-9, abs=1e-12)
    # outputs reset high and falling, as in a latch whose outputs precharge to the supply
    falling = 1.2 - 2 * mean
    start, end = blocks.integration_window(time, ckb, falling, falling, 1.2, 0.0)
    assert end - start == pytest.approx(0.05e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        blocks.integration_window(time, 1.2 - ckb, mean, mean, 1.2, 0.0)


def test_window_mean_averages_inside_the_window_only():
    time = np.linspace(0, 1e-9, 1001)
    values = np.where(time < 0.5e-9, 1.0, 3.0)
    assert blocks.window_mean(time, values, 0.6e-9, 0.9e-9) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        blocks.window_mean(time, values, 0.6e-9, 1.2e-9)


# DELAY LINE AND STROBE

def synthetic_delay(code):
    weights = [5.1, 10.3, 20.2, 40.6, 81.0, 162.5, 325.0]
    extra = {(6, 1): 3.7, (5, 0): 2.2, (6, 3): 1.1}
    value = 1300.0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
    return value + sum(e for (a, b), e in extra.items() if code >> a & 1 and code >> b & 1)


def test_delay_table_rebuilds_pairwise_interactions_exactly():
    measured = {code: synthetic_delay(code) for code in blocks.dline_codes()}
    table = blocks.delay_table(measured)
    assert np.allclose(table, [synthetic_delay(code) for code in range(128)])
    assert table[64] - table[63] == pytest.approx(synthetic_delay(64) - synthetic_delay(63))


def test_delay_table_refuses_a_missing_code():
    measured = {code: synthetic_delay(code) for code in blocks.dline_codes() if code != 66}
    with pytest.raises(MeasurementError):
        blocks.delay_table(measured)


def test_channel_delay_reads_the_lossless_line():
    assert blocks.channel_delay("long") == pytest.approx(7.24147e-9)
    assert blocks.channel_delay("short") < blocks.channel_delay("long")
    with pytest.raises(OSError):
        blocks.channel_delay("nochannel")


def strobe_record(launch_to_far, receiver, line, vdd=1.2):
    """Square waves at each stage of a strobe path with known stage delays."""
    time = np.arange(0, 30e-9, 2e-12)

    def square(offset, period=PERIOD):
        phase = np.mod(time - offset, period)
        return np.where(phase < period / 2, vdd, 0.0)

    # ck180 and ck0 launch the two symbol 3s of each word, a strobe period apart
    first_launch = 1e-9 + 2 * UI
    far = 0.1 + 0.2 * square(first_launch + launch_to_far) / vdd
    return {"time": time, "ck180": square(first_launch, 4 * UI), "ck0": square(first_launch + 2 * UI, 4 * UI),
            "near": far, "far": far, "strobe": square(first_launch + launch_to_far + receiver),
            "even": square(first_launch + launch_to_far + receiver + line)}


def test_strobe_delay_adds_the_stages_from_the_causal_launch():
    table = strobe_record(7.9e-9, 0.4e-9, 2.1e-9)
    delay = blocks.strobe_delay(table, 1.2, 7.24e-9, 2.1e-9, 8.0e-9)
    assert delay == pytest.approx(7.9e-9 + 0.4e-9 + 2.1e-9, abs=3e-12)


def test_strobe_delay_refuses_a_flight_no_launch_fits_and_a_late_receiver():
    table = strobe_record(7.9e-9, 0.4e-9, 2.1e-9)
    with pytest.raises(MeasurementError):
        blocks.strobe_delay(table, 1.2, 7.24e-9, 2.1e-9, 8.0e-9 + UI)
    late = strobe_record(7.9e-9, 0.9e-9, 2.1e-9)
    with pytest.raises(MeasurementError):
        blocks.strobe_delay(late, 1.2, 7.24e-9, 2.1e-9, 8.0e-9)
    with pytest.raises(MeasurementError):
        blocks.strobe_delay(table, 1.2, 7.24e-9, 3.0e-9, 8.0e-9)



def settling_record(start_error, relaxation, ripple, periods=40, vdd=1.2):
    """ck_even whose period starts `start_error` short of a strobe period, relaxes exponentially
    and alternates by `ripple` from one period to the next, as the strobe receiver's does."""
    steps = np.arange(periods)
    period = PERIOD - start_error * np.exp(-steps * PERIOD / relaxation) + ripple * (-1) ** steps
    edges = 3e-9 + np.concatenate([[0.0], np.cumsum(period)])
    time = np.arange(0, edges[-1] + PERIOD / 4, 1e-12)
    ramp = 10e-12
    corners = np.concatenate([[edge - ramp, edge + ramp, edge + PERIOD / 2 - ramp, edge + PERIOD / 2 + ramp]
                              for edge in edges])
    levels = np.tile([0.0, vdd, vdd, 0.0], len(edges))
    return {"time": time, "even": np.interp(time, corners, levels)}


def test_settled_period_averages_the_word_and_keeps_the_sign():
    settled = settling_record(12e-12, 7e-9, 2.6e-12)
    error = blocks.settled_period(settled, 1.2)
    assert error == pytest.approx(-12e-12 * np.exp(-38.5 * PERIOD / 7e-9), abs=0.02e-12)
    assert error < 0
    long_period = settling_record(-12e-12, 7e-9, 0.0)
    assert blocks.settled_period(long_period, 1.2) > 0


def test_settled_period_fails_on_a_record_that_ends_too_soon():
    # the 7-word record of a slow_cold strobe: ck_even still 10 ps a period short
    with pytest.raises(MeasurementError):
        blocks.settled_period(settling_record(12e-12, 7e-9, 2.6e-12, periods=8), 1.2)
    with pytest.raises(MeasurementError):
        blocks.settled_period(settling_record(-12e-12, 7e-9, 0.0, periods=8), 1.2)
    with pytest.raises(MeasurementError):
        blocks.settled_period(settling_record(12e-12, 7e-9, 0.0, periods=1), 1.2)
    record = settling_record(12e-12, 7e-9, 0.0)
    with pytest.raises(MeasurementError):
        blocks.settled_period({**record, "even": record["even"][:-5]}, 1.2)
    with pytest.raises(KeyError):
        blocks.settled_period({"time": record["time"]}, 1.2)


# CPU TIME OF THE BLOCK RUNS

def burn(seconds):
    """A child process that spends a known CPU time, as an ngspice run under a pool worker would."""
    import subprocess
    import sys
    subprocess.run([sys.executable, "-c", f"import time\nwhile time.process_time() < {seconds}: pass"], check=True)
    return seconds


def pooled_burn(seconds):
    def measured(setting, workers, channel):
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(burn, seconds / 2) for _ in range(2)]
            assert [job.result() for job in jobs] == [seconds / 2] * 2
        return "figures", {}
    return measured


class Usage:
    def __init__(self, user, system):
        self.ru_utime, self.ru_stime = user, system


def test_children_cpu_adds_user_and_system_time():
    assert blocks.children_cpu(Usage(1.0, 0.5), Usage(250.0, 3.0)) == pytest.approx(251.5)


def test_children_cpu_refuses_swapped_or_empty_readings():
    with pytest.raises(MeasurementError):
        blocks.children_cpu(Usage(250.0, 3.0), Usage(1.0, 0.5))
    with pytest.raises(MeasurementError):
        blocks.children_cpu(Usage(2.0, 1.0), Usage(2.0, 1.0))


def test_measure_counts_the_runs_under_its_pool_workers(monkeypatch):
    monkeypatch.setattr(blocks, "measured", pooled_burn(0.6))
    figures, extra = blocks.measure(blocks.Setting(None, None))
    assert figures == "figures"
    # two children of 0.3 s each, plus the start-up of the interpreters
    assert 0.6 <= extra["block_cpu_s"] < 0.9


def test_every_measure_simulates_its_own_blocks(monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "measured", lambda setting, workers, channel: calls.append(channel) or pooled_burn(0.1)(
        setting, workers, channel))
    setting = blocks.Setting(None, None)
    blocks.measure(setting)
    blocks.measure(setting)
    assert calls == ["long", "long"]


def test_block_cpu_line_prints_the_figure_and_refuses_a_missing_one():
    assert blocks.block_cpu_line({"block_cpu_s": 251.34}) == "block_cpu_s = 251.3"
    for extra in ({}, {"block_cpu_s": None}, {"block_cpu_s": float("nan")}, {"block_cpu_s": 0.0}):
        with pytest.raises(MeasurementError):
            blocks.block_cpu_line(extra)
