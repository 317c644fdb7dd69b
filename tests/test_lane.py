import numpy as np
import pytest

from simulation import lane, rtl
from simulation.spice import Corner
from simulation.waveform import UI, MeasurementError, sample, thermometer_symbols

LEVELS = np.array([-0.3, -0.1, 0.1, 0.3])
REFERENCES = (-0.2, 0.0, 0.2)


def pam4_wave(sent, centre, points_per_ui=40):
    """Raised-cosine PAM4 wave whose symbol n peaks at centre + n UI at its level."""
    time = np.arange(0, centre + (len(sent) + 2) * UI, UI / points_per_ui)
    wave = np.zeros_like(time)
    for index, symbol in enumerate(sent):
        offset = (time - centre - index * UI) / UI
        wave += LEVELS[symbol] * np.where(np.abs(offset) < 1, 0.5 * (1 + np.cos(np.pi * offset)), 0)
    return time, wave


def flat(time, value):
    return np.full_like(time, value)


@pytest.fixture
def sent():
    return np.random.default_rng(11).integers(0, 4, 40)


# SAMPLED MARGIN

def test_margin_of_a_known_wave(sent):
    time, wave = pam4_wave(sent, centre=2e-9)
    edges = 2e-9 + np.arange(len(sent)) * UI
    references = [flat(time, value) for value in REFERENCES]
    margin, edge, _ = lane.smallest_margin(time, wave, references, edges, sent)
    assert margin == pytest.approx(0.1, abs=1e-3)

    # one symbol 30 mV low, the worst wherever it stands
    for position in (3, len(sent) - 4):
        dented = wave - 0.03 * np.where(np.abs(time - edges[position]) < UI / 4, 1, 0)
        symbols = sent.copy()
        symbols[position] = 2
        dented += np.where(np.abs(time - edges[position]) < UI / 4, LEVELS[2] - LEVELS[sent[position]], 0)
        margin, edge, threshold = lane.smallest_margin(time, dented, references, edges, symbols)
        assert margin == pytest.approx(0.07, abs=1e-3)
        assert edge == position and threshold == 1


def test_margin_catches_a_swapped_threshold_and_a_shifted_edge(sent):
    time, wave = pam4_wave(sent, centre=2e-9)
    edges = 2e-9 + np.arange(len(sent)) * UI
    right = lane.smallest_margin(time, wave, [flat(time, value) for value in REFERENCES], edges, sent)[0]
    swapped = lane.smallest_margin(time, wave, [flat(time, -value) for value in REFERENCES], edges, sent)[0]
    assert swapped < 0 < right
    inverted = lane.smallest_margin(time, -wave, [flat(time, value) for value in REFERENCES], edges, sent)[0]
    assert inverted < 0
    late = lane.smallest_margin(time, wave, [flat(time, value) for value in REFERENCES], edges + UI / 2, sent)[0]
    assert late < right / 2
    neighbour = lane.smallest_margin(time, wave, [flat(time, value) for value in REFERENCES], edges[1:], sent[:-1])[0]
    assert neighbour < 0


def test_margin_reads_the_references_at_the_edges(sent):
    time, wave = pam4_wave(sent, centre=2e-9)
    edges = 2e-9 + np.arange(len(sent)) * UI
    # the middle reference kicks by 40 mV for a quarter UI around every edge
    kicked = sum(np.where(np.abs(time - edge) < UI / 8, 0.04, 0.0) for edge in edges)
    references = [flat(time, REFERENCES[0]), kicked, flat(time, REFERENCES[2])]
    margin, _, threshold = lane.smallest_margin(time, wave, references, edges, sent)
    assert margin == pytest.approx(0.06, abs=1e-3) and threshold == 1


def test_margin_fails_on_a_missing_or_garbled_record(sent):
    time, wave = pam4_wave(sent, centre=2e-9)
    edges = 2e-9 + np.arange(len(sent)) * UI
    references = [flat(time, value) for value in REFERENCES]
    with pytest.raises(MeasurementError):
        lane.smallest_margin(time, wave, references[:2], edges, sent)
    with pytest.raises(MeasurementError):
        lane.smallest_margin(time, wave, references, edges, sent[:-1])
    with pytest.raises(MeasurementError):
        lane.smallest_margin(time, wave, references, edges + 10e-9, sent)
    with pytest.raises(MeasurementError):
        lane.smallest_margin(time, wave, references, edges, np.where(sent == 3, 4, sent))
    table = {"time": time, "outp": wave / 2, "outn": -wave / 2}
    for index, value in enumerate(REFERENCES):
        table[f"refp{index}"] = flat(time, value / 2)
        table[f"refn{index}"] = flat(time, -value / 2)
    assert lane.transistor_margin(table, edges, sent)[0] == pytest.approx(0.1, abs=1e-3)
    del table["refn2"]
    with pytest.raises(MeasurementError):
        lane.transistor_margin(table, edges, sent)



# DECISION INSTANT

def decided_record(sent, edges, instant, widths, step=1e-12):
    """Slicer input that holds each symbol's level only within `widths` of its edge plus `instant`
    and the level two away elsewhere in its UI, with flat references and the thermometer decisions
    of the sent symbols."""
    time = np.arange(edges[0] - UI, edges[-1] + 2 * UI, step)
    wave = np.zeros_like(time)
    for edge, symbol, width in zip(edges, sent, widths):
        slot = (time >= edge + instant - UI / 2) & (time < edge + instant + UI / 2)
        near = np.abs(time - edge - instant) <= width
        wave[slot & near] = LEVELS[symbol]
        wave[slot & ~near] = LEVELS[(symbol + 2) % 4]
    table = {"time": time, "outp": wave / 2, "outn": -wave / 2}
    for index, value in enumerate(REFERENCES):
        table[f"refp{index}"] = flat(time, value / 2)
        table[f"refn{index}"] = flat(time, -value / 2)
    bits = np.array([[symbol > threshold for threshold in range(3)] for symbol in sent], dtype=int)
    return table, bits


def test_decision_instant_of_a_known_slicer(sent):
    edges = 3e-9 + np.arange(len(sent)) * UI
    widths = np.random.default_rng(5).uniform(12e-12, 60e-12, len(sent))
    table, bits = decided_record(sent, edges, 90e-12, widths)
    found = lane.decision_instant(table, edges, bits)
    assert found["instant"] == pytest.approx(90e-12, abs=lane.INSTANT_STEP)
    assert found["explained"] == found["bits"] == 3 * len(sent)
    assert found["spread"] <= widths.min() + lane.INSTANT_STEP
    # an instant before the edges is found as well
    early, _ = decided_record(sent, edges, -40e-12, widths)
    assert lane.decision_instant(early, edges, bits)["instant"] == pytest.approx(-40e-12, abs=lane.INSTANT_STEP)
    # decisions read one symbol late no longer fit at any instant
    assert lane.decision_instant(table, edges[1:], bits[:-1])["explained"] < 3 * (len(sent) - 1)


def test_decision_instant_on_an_open_eye_fixes_nothing(sent):
    time, wave = pam4_wave(sent, centre=2e-9)
    edges = 2e-9 + np.arange(len(sent)) * UI
    table = {"time": time, "outp": wave / 2, "outn": -wave / 2}
    for index, value in enumerate(REFERENCES):
        table[f"refp{index}"] = flat(time, value / 2)
        table[f"refn{index}"] = flat(time, -value / 2)
    bits = np.array([[symbol > threshold for threshold in range(3)] for symbol in sent], dtype=int)
    found = lane.decision_instant(table, edges, bits)
    assert found["explained"] == 3 * len(sent)
    # the eye stays open from before the grid's start to about 220 ps, so the run reaches the grid's start
    assert found["first"] == lane.INSTANT_OFFSETS[0] and found["last"] == pytest.approx(222e-12, abs=4e-12)
    assert found["spread"] == pytest.approx(lane.INSTANT_OFFSETS[-1] - lane.INSTANT_OFFSETS[0])


def test_compared_instant_is_the_model_instant_inside_the_run_and_the_nearer_end_outside():
    found = {"first": 60e-12, "last": 120e-12}
    assert lane.compared_instant(found, 96e-12) == pytest.approx(96e-12)
    assert lane.compared_instant(found, 20e-12) == pytest.approx(60e-12)
    assert lane.compared_instant(found, 150e-12) == pytest.approx(120e-12)
    assert lane.compared_instant({"first": 90e-12, "last": 90e-12}, -90e-12) == pytest.approx(90e-12)
    with pytest.raises(MeasurementError):
        lane.compared_instant(found, float("nan"))
    with pytest.raises(MeasurementError):
        lane.compared_instant({"first": 120e-12, "last": 60e-12}, 96e-12)


def test_longest_best_run_in_both_orders():
    assert lane.longest_best_run([1, 5, 5, 2, 5, 5, 5, 0]) == (4, 6)
    assert lane.longest_best_run([5, 5, 5, 2, 5, 5, 1, 0]) == (0, 2)
    assert lane.longest_best_run([5, 5, 1, 5, 5]) == (0, 1)
    assert lane.longest_best_run([3, 4, 3]) == (1, 1)
    with pytest.raises(MeasurementError):
        lane.longest_best_run([])


def test_decision_instant_fails_without_decisions_or_on_a_garbled_record(sent):
    edges = 3e-9 + np.arange(len(sent)) * UI
    table, bits = decided_record(sent, edges, 90e-12, np.full(len(sent), 30e-12))
    with pytest.raises(MeasurementError):
        lane.decision_instant(table, [], np.zeros((0, 3)))
    with pytest.raises(MeasurementError):
        lane.decision_instant(table, edges, bits[:, :2])
    with pytest.raises(MeasurementError):
        lane.decision_instant(table, edges, np.where(bits, 2, 0))
    with pytest.raises(MeasurementError):
        lane.decision_instant(table, edges + 10e-9, bits)
    for name in ("outn", "refp1", "time"):
        partial = dict(table)
        del partial[name]
        with pytest.raises(MeasurementError):
            lane.decision_instant(partial, edges, bits)
    garbled = dict(table, outp=np.where(np.arange(len(table["time"])) == 500, np.nan, table["outp"]))
    with pytest.raises(MeasurementError):
        lane.decision_instant(garbled, edges, bits)
    shortened = dict(table, refn2=table["refn2"][:-3])
    with pytest.raises(MeasurementError):
        lane.decision_instant(shortened, edges, bits)


def test_model_edges_follow_the_capture_edge_and_the_odd_spacing():
    first = 12.0e-9
    edges = lane.model_edges(first, 843e-12, np.array([6, 7, 8, 9]))
    # pairs 3 and 4, sampled two strobe periods before the edges that take them
    assert edges[0] == pytest.approx(first + 2 * UI * (3 - 2))
    assert edges[1] == pytest.approx(edges[0] + 843e-12)
    assert edges[2] == pytest.approx(edges[0] + 2 * UI)
    assert edges[3] == pytest.approx(edges[2] + 843e-12)


def test_model_instant_counts_from_the_lane_edges():
    edges = lane.model_edges(12.0e-9, UI + 10e-12, np.arange(8, 24))
    # the lane's edges come 20 ps before the model's, so the model decides 96 + 20 ps after them
    assert lane.model_instant(edges, 96e-12, edges - 20e-12) == pytest.approx(116e-12)
    assert lane.model_instant(edges, 96e-12, edges + 30e-12) == pytest.approx(66e-12)
    with pytest.raises(MeasurementError):
        lane.model_instant(edges, 96e-12, edges[1:])


def test_edge_errors_over_every_even_edge():
    index = np.arange(3, 19)
    predicted = lane.model_edges(12.0e-9, 830e-12, index)
    drift = np.linspace(-30e-12, -10e-12, len(index))
    errors = lane.edge_errors(predicted + drift, index, predicted)
    assert len(errors) == 8 and errors.mean() == pytest.approx(drift[index % 2 == 0].mean())
    with pytest.raises(MeasurementError):
        lane.edge_errors(predicted - 1.2 * UI, index, predicted)
    with pytest.raises(MeasurementError):
        lane.edge_errors(predicted[::2], index[::2], predicted[::2])


def test_aperture_is_read_from_the_model_figures():
    class Figures:
        aperture = 96e-12

    assert lane.slicer_aperture(Figures()) == pytest.approx(96e-12)
    for value in (None, -5e-12, float("nan"), 2 * UI):
        Figures.aperture = value
        with pytest.raises(MeasurementError):
            lane.slicer_aperture(Figures())
    with pytest.raises(MeasurementError):
        lane.slicer_aperture(object())


# DECISIONS AND FRAMING

FIRST = 1e-9
LATENCY = 9.5e-9


def lane_table(whole, release_edges=0, odd_spacing=UI, end=None, settling=200e-12):
    """Clocks and slicer outputs of an ideal lane deciding `whole`.

    ck_even rises at FIRST + LATENCY + 2j UI, falls a UI later and samples symbol 2j, ck_odd
    follows by `odd_spacing` and samples symbol 2j + 1; every output settles `settling` after its
    edge.
    """
    end = end or FIRST + LATENCY + (len(whole) + 4) * UI
    time = np.arange(0, end, 5e-12)
    table = {"time": time}
    for letter, phase in (("e", 0), ("o", 1)):
        first = FIRST + LATENCY + (odd_spacing if phase else 0)
        count = len(whole) // 2
        edges = first + 2 * UI * np.arange(count)
        clock = np.zeros_like(time)
        for edge in edges:
            clock[(time >= edge) & (time < edge + UI)] = 1.2
        table["even" if phase == 0 else "odd"] = clock
        for threshold in range(3):
            q = np.zeros_like(time)
            for j, edge in enumerate(edges):
                q[time >= edge + settling] = 1.2 if whole[2 * j + phase] > threshold else 0.0
            table[f"q{letter}{threshold}"] = q
    return table


def test_capture_takes_the_pair_two_strobe_periods_before_each_edge():
    whole = np.array([0, 1, 2, 3, 3, 2, 1, 0, 2, 2, 1, 1, 3, 0, 0, 3])
    table = lane_table(whole)
    release = FIRST + LATENCY + 2 * UI + UI / 2
    captured = lane.capture(table, 1.2, release)
    # the edges at 4 and 6 UI release the strobe side, the one at 8 UI takes the first pair, which
    # the capture flops took at 6 UI (even) and 7 UI (odd) and the slicers sampled at 4 and 5 UI
    assert captured.reset_edges == pytest.approx([FIRST + LATENCY + 4 * UI, FIRST + LATENCY + 6 * UI], abs=6e-12)
    assert captured.edges[0] == pytest.approx(FIRST + LATENCY + 8 * UI, abs=6e-12)
    assert list(captured.stream) == list(whole[4:12])
    assert captured.sampling_times[:2] == pytest.approx([FIRST + LATENCY + 4 * UI, FIRST + LATENCY + 5 * UI], abs=6e-12)
    late = lane.capture(table, 1.2, release + 2 * UI)
    assert list(late.stream) == list(whole[6:12])


def test_capture_reads_the_odd_decision_before_the_falling_edge():
    # Outputs that settle 950 ps after their edge, as a slow slicer's do. An odd decision is then
    # not yet out at the rising ck_even edge after its ck_odd edge but out by the falling edge after
    # that, and an even decision is out only after the falling edge, so a read of either half at
    # the other edge takes the symbol two before.
    whole = np.array([0, 1, 2, 3, 3, 2, 1, 0, 2, 2, 1, 1, 3, 0, 0, 3])
    table = lane_table(whole, settling=950e-12)
    release = FIRST + LATENCY + 2 * UI + UI / 2
    captured = lane.capture(table, 1.2, release)
    assert list(captured.stream) == list(whole[4:12])
    assert np.array_equal(captured.decisions, lane.capture(lane_table(whole), 1.2, release).decisions)
    rises = captured.edges - 2 * UI - 30e-12
    odd_at_rise = thermometer_symbols(*[sample(table["time"], table[f"qo{k}"], rises) > 0.6 for k in range(3)])
    assert list(captured.stream[1::2]) == list(whole[5:12:2])
    assert list(odd_at_rise) == list(whole[3:10:2])


def test_capture_fails_on_a_missing_odd_edge_or_a_late_release():
    whole = np.array([0, 1, 2, 3] * 4)
    table = lane_table(whole)
    gap = (table["time"] > FIRST + LATENCY + 4.5 * UI) & (table["time"] < FIRST + LATENCY + 6 * UI)
    table["odd"] = np.where(gap, 0.0, table["odd"])
    with pytest.raises(MeasurementError):
        lane.capture(table, 1.2, FIRST + LATENCY + UI)
    with pytest.raises(MeasurementError):
        lane.capture(lane_table(whole), 1.2, FIRST + LATENCY + 100 * UI)
    # ck_even held high for a period, so one falling edge and one rising edge are missing
    table = lane_table(whole)
    held = (table["time"] >= FIRST + LATENCY + 8 * UI) & (table["time"] < FIRST + LATENCY + 10.5 * UI)
    table["even"] = np.where(held, 1.2, table["even"])
    with pytest.raises(MeasurementError):
        lane.capture(table, 1.2, FIRST + LATENCY + UI)


def test_checked_words_start_on_sent_data_and_end_with_the_record():
    # stream symbol i is sent symbol i - 88: word 5 starts at sent -8 + slip, and the words before
    # FIRST_WORD never count
    assert lane.checked_words(248, 176, slip=3, offset=-88) == (6, 9)
    assert lane.checked_words(248, 176, slip=9, offset=-88) == (5, 9)
    assert lane.checked_words(248, 120, slip=9, offset=-88) == (5, 7)
    assert lane.checked_words(137, 176, slip=9, offset=-88) == (5, 3)
    assert lane.checked_words(136, 176, slip=9, offset=-88) == (5, 2)
    # a record one symbol short of the first whole word after FIRST_WORD
    end = 16 * (lane.FIRST_WORD + 1) + 3
    assert lane.checked_words(end, 176, slip=3, offset=-7) == (lane.FIRST_WORD, 1)
    with pytest.raises(MeasurementError):
        lane.checked_words(end - 1, 176, slip=3, offset=-7)


def test_rtl_deserialiser_frames_the_lane_only_at_the_trained_slip(tmp_path):
    words, flags = rtl.lane_tx(56, tmp_path / "tx")
    sent = np.array([symbol for word in words for symbol in word])
    table = lane_table(sent)
    release = FIRST + 5e-9
    # the first two edges after the release clock the reset synchroniser, and the third takes the
    # pair sampled two strobe periods before it
    first_edge = int(np.ceil((release - FIRST - LATENCY) / (2 * UI)))
    offset = 2 * (max(first_edge, 0) + lane.RESET_EDGES - 2)
    right = (-offset) % 16
    outcome = lane.check_lane(table, 1.2, sent, flags, release, right, tmp_path / "right")
    assert outcome["offset"] == offset and outcome["frame_offset"] == 0
    assert outcome["errors"] == 0 and outcome["symbol_errors"] == 0 and outcome["bubbles"] == 0
    assert outcome["bits"] == 32 * outcome["words_checked"] - 7 >= 128
    assert np.all(np.diff(outcome["sampling_times"]) == pytest.approx(UI, abs=6e-12))
    for wrong in (right + 1, right + 2, (right + 4) % 16):
        missed = lane.check_lane(table, 1.2, sent, flags, release, wrong % 16, tmp_path / f"wrong{wrong}")
        if (wrong - right) % 4:
            assert missed["errors"] > 0
        else:
            # a whole group off still decodes, as a frame 4 symbols off does on the byte
            assert missed["errors"] == 0
    flipped = [(1 - f2, f4) for f2, f4 in flags]
    assert lane.check_lane(table, 1.2, sent, flipped, release, right, tmp_path / "flags")["errors"] > 0


def wandering_capture(sent, start, amplitude):
    """Pairs of `sent` on strobe edges that start `start` after the first and wander by `amplitude`."""
    pairs = len(sent) // 2
    release = 5e-9
    steps = np.arange(pairs + 2)
    edges = release + 1e-9 + start + 2 * UI * steps + amplitude * np.sin(2 * np.pi * steps / 320)
    assert np.all(np.diff(edges) > 1.4e-9)
    decisions = np.array([[sent[2 * j + phase] > threshold for phase in (0, 1) for threshold in range(3)]
                          for j in range(pairs)])
    return lane.Capture(edges[:2], edges[2:], decisions, np.zeros((pairs, 2))), release


def words_through_wander(tmp_path, start, amplitude):
    words, flags = rtl.lane_tx(100, tmp_path / "tx")
    sent = np.array([symbol for word in words for symbol in word])
    captured, release = wandering_capture(sent, start, amplitude)
    first, count = lane.FIRST_WORD, (len(sent) // 2 - 64) // 8
    outcome = lane.deser_check(captured, lane.flag_symbols(flags), release, 0, first, count, tmp_path / "rx")
    return outcome, sent[16 * first:16 * (first + count)]


# The read phase is set once after the release, somewhere in a core cycle (eight strobe periods),
# so the strobe's start is stepped across one core cycle. A wander of 5 ns either way stays inside
# the read window at every start.
@pytest.mark.parametrize("start", [k * 2 * UI for k in range(8)])
def test_rtl_deserialiser_keeps_every_word_while_the_strobe_phase_wanders(tmp_path, start):
    outcome, expected = words_through_wander(tmp_path, start, 5e-9)
    assert outcome["overflow"] == 0 and outcome["bubbles"] == 0
    assert outcome["words"].ravel().tolist() == expected.tolist()


# An 8 ns wander reaches past the window's late side at two of the eight starts, where a word is
# passed over and overflow is set. Those two are listed misses.
MISSED_8NS = {1, 2}


@pytest.mark.parametrize("step", [
    pytest.param(k, marks=pytest.mark.xfail(strict=True, reason="8 ns wander past the read window's late side"))
    if k in MISSED_8NS else k for k in range(8)])
def test_rtl_deserialiser_keeps_every_word_through_an_8_ns_wander(tmp_path, step):
    outcome, expected = words_through_wander(tmp_path, step * 2 * UI, 8e-9)
    assert outcome["overflow"] == 0 and outcome["bubbles"] == 0
    assert outcome["words"].ravel().tolist() == expected.tolist()


def test_rtl_deserialiser_flags_the_word_it_loses(tmp_path):
    outcome, _ = words_through_wander(tmp_path, 1 * 2 * UI, 8e-9)
    assert outcome["overflow"] == 1


def test_alignment_finds_the_offset_and_counts_bubbles(sent):
    received = sent[5:25].copy()
    assert lane.best_alignment(received, sent, 15) == (5, 0)
    received[3] = -1
    received[7] = (received[7] + 1) % 4
    assert lane.best_alignment(received, sent, 15) == (5, 2)
    with pytest.raises(MeasurementError):
        lane.best_alignment([], sent, 15)
    with pytest.raises(MeasurementError):
        lane.best_alignment(np.zeros(50, dtype=int), sent, 15)


# DECK AND ENERGY

CODES = {"lvl_trim": 21, "lvl_top": 5, "boost": 6, "vref": [17, 64, 111], "trim": [0, 65, 3, 0, 0, 127],
         "dly": 70, "skew": 19}


def test_deck_carries_every_code(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "includes", lambda corner, netlist, channel: "* models")
    corner = Corner("tt", "tt", 1.2, 27)
    words = [[0, 1, 2, 3], [3, 2, 1, 0]]
    text = lane.lane_deck(corner, None, words, CODES, ["v(qe0)"], 10e-9)
    receiver = next(line for line in text.splitlines() if line.startswith("Xrx "))
    fields = receiver.split()
    assert fields[4:7] == ["0", "vdd_rxd", "vdd_rxd"]          # boost 6, LSB first
    assert fields[10:17] == ["vdd_rxd", "0", "0", "0", "vdd_rxd", "0", "0"]  # vref 17
    strobe = next(line for line in text.splitlines() if line.startswith("Xsrx "))
    assert strobe.split()[3:10] == ["0", "vdd_srx", "vdd_srx", "0", "0", "0", "vdd_srx"]  # dly 70
    assert strobe.split()[10:15] == ["vdd_srx", "vdd_srx", "0", "0", "vdd_srx"]  # skew 19
    for name, value in (("boost", 8), ("dly", -1), ("skew", 32), ("vref", [1, 2])):
        with pytest.raises(ValueError):
            lane.lane_deck(corner, None, words, {**CODES, name: value}, ["v(qe0)"], 10e-9)
    missing = dict(CODES)
    del missing["skew"]
    with pytest.raises(ValueError):
        lane.lane_deck(corner, None, words, missing, ["v(qe0)"], 10e-9)


def test_energy_split_and_total():
    time = np.linspace(0, 10e-9, 1001)
    currents = {"txd": 10e-3, "rxd": 2e-3, "stx": 8e-3, "srx": 1e-3, "bias": 0.5e-3}
    table = {"time": time, **{name: flat(time, -value) for name, value in currents.items()}}
    power = lane.lane_power(table, 1.2, 1e-9, 9e-9)
    assert power["data_driver"] == pytest.approx(12e-3)
    assert power["strobe_receiver"] == pytest.approx(1.2e-3)
    assert lane.lane_energy(power) == pytest.approx((1.25 * 12.5e-3 * 1.2 + 9e-3 * 1.2) / 2.4e9 * 1e12)
    del table["bias"]
    with pytest.raises(KeyError):
        lane.lane_power(table, 1.2, 1e-9, 9e-9)


# TRAINED CODES AND RUN LENGTH

TRAINING = {"done": 1, "timeout": 0, "no_frame": 0, "failure": 0, "dly": 70, "skew": 19, "slip": 6,
            "word_phase": 3, "vref": [[17, 64, 111]] + [[1, 2, 3]] * 9, "trim": [[0, 65, 3, 0, 0, 127]] + [[5] * 6] * 9}


def test_lane_takes_lane_zero_and_refuses_unfinished_training():
    codes = lane.lane_codes(TRAINING, 6, {"lvl_trim": 21, "lvl_top": 5})
    assert codes == CODES
    for status in ({"done": 0}, {"timeout": 1}, {"no_frame": 1}):
        with pytest.raises(MeasurementError):
            lane.lane_codes({**TRAINING, **status}, 6, {"lvl_trim": 21, "lvl_top": 5})
    with pytest.raises(ValueError):
        lane.lane_codes({**TRAINING, "dly": 128}, 6, {"lvl_trim": 21, "lvl_top": 5})


def test_first_capture_follows_the_trained_delay():
    delays = np.linspace(8e-9, 10e-9, 128)
    delays[70] = 9.5e-9
    edge, before = lane.first_capture(delays, 70, 5e-9)
    # the first edge after the release is at -5 UI, two edges clock the reset synchroniser, and
    # the pair was sampled two strobe periods before the edge that takes it
    assert edge == pytest.approx(-UI + 9.5e-9)
    assert before == pytest.approx(edge - 4 * UI)
    later, _ = lane.first_capture(delays, 70, edge + 1e-12)
    assert later == pytest.approx(edge + 6 * UI)
    assert lane.first_capture(delays, 0, 5e-9)[0] != pytest.approx(edge)


def held_word_phase(delay, word_start):
    """The logic's word phase in a plain model: ck_even edges (2s + 1) UI + delay after the launch of
    symbol 0 of a transmit word, words starting at strobe word_start, a transmit word toggle
    through two synchroniser flops and the pair held when the second one changes."""
    flops = [0, 0, 0]
    held = None
    for strobe in range(-40, 40):
        time = (2 * strobe + 1) * UI + delay
        toggle = int(np.floor(time / (16 * UI))) % 2
        if flops[2] != flops[1]:
            held = (strobe - word_start) % 8
        flops = [toggle, flops[0], flops[1]]
    return held


@pytest.mark.parametrize("delay", [0.3e-9, 2.1e-9, 9.5e-9, 13.9e-9])
def test_word_phase_names_the_strobe_that_starts_a_word(delay):
    for word_start in range(8):
        assert lane.word_start_strobe(held_word_phase(delay, word_start), delay) == word_start


def test_word_start_of_a_known_delay():
    # the first ck_even edge after the launch is strobe -6, 333 ps later, so the held pair is
    # taken by strobe -4
    assert lane.word_start_strobe(0, 9.5e-9) == 4
    assert lane.word_start_strobe(3, 9.5e-9) == 1
    # one strobe period more delay moves the reference one strobe earlier, half a period none
    assert lane.word_start_strobe(0, 9.5e-9 + 2 * UI) == 3
    assert lane.word_start_strobe(0, 9.5e-9 + 0.5 * UI) == 4


@pytest.mark.parametrize("word_phase, delay", [(8, 9.5e-9), (-1, 9.5e-9), (2, 11 * UI + 1e-12),
                                               (2, 11 * UI - 1e-12), (2, 3 * UI)])
def test_word_phase_out_of_range_or_on_a_launch_fails(word_phase, delay):
    with pytest.raises(MeasurementError):
        lane.word_start_strobe(word_phase, delay)


def test_run_length_holds_the_checked_words():
    per_ui = 32
    pulse = np.zeros(60 * per_ui)
    pulse[3 * per_ui] = 1.0
    assert lane.predicted_offset(pulse, per_ui, 3 * UI + 4.4 * UI) == 4
    assert lane.predicted_offset(pulse, per_ui, 3 * UI + 4.6 * UI) == 5
    with pytest.raises(MeasurementError):
        lane.predicted_offset(-pulse, per_ui, 5 * UI)

    delays = np.full(128, 9.5e-9)
    first_edge, before = lane.first_capture(delays, 70, 5e-9)
    first_strobe = int(round((first_edge - 9.5e-9 - UI) / (2 * UI)))
    sampled = lane.predicted_offset(pulse, per_ui, before) + 16
    starts = set()
    for word_start in range(8):
        word_phase = held_word_phase(9.5e-9, word_start)
        plan = lane.lane_plan(pulse, per_ui, delays, 70, 1, word_phase, 5e-9, 0.0, lead=16)
        # the word clock starts on the first strobe past the release that the logic names
        assert plan["pairs"] == (word_start - first_strobe) % 8
        assert plan["first_capture"] == pytest.approx(first_edge + 2 * UI * plan["pairs"])
        assert plan["offset"] == sampled + 2 * plan["pairs"]
        assert plan["model_frame_offset"] == (1 + plan["offset"]) % 16
        starts.add(plan["offset"] % 16)
        stream = int(round((plan["stop"] - UI - plan["first_capture"]) / (2 * UI))) * 2 + 2
        first, count = lane.checked_words(stream, 16 + plan["data_symbols"], 1, plan["offset"])
        assert first == lane.FIRST_WORD and count >= lane.CHECK_WORDS
        assert plan["data_symbols"] * UI > plan["stop"]
    assert len(starts) == 8
    late = np.roll(pulse, 7 * per_ui)
    phase = held_word_phase(9.5e-9, first_strobe)
    assert lane.lane_plan(late, per_ui, delays, 70, 0, phase, 5e-9, 0.0, lead=0)["offset"] == \
        lane.lane_plan(late, per_ui, delays, 70, 0, phase, 5e-9, 0.0, lead=16)["offset"] - 16


def test_run_plan_decides_an_aperture_after_the_edge():
    # the pulse peaks 3.3 UI before the edge that samples the first pair, so the decision moves
    # to the next symbol once the aperture passes 0.2 UI
    per_ui = 32
    delays = np.full(128, 9.5e-9)
    _, before = lane.first_capture(delays, 70, 5e-9)
    pulse = np.zeros(60 * per_ui)
    pulse[int(round((before / UI - 3.3) * per_ui))] = 1.0
    phase = held_word_phase(9.5e-9, 0)
    offsets = {aperture: lane.lane_plan(pulse, per_ui, delays, 70, 0, phase, 5e-9, aperture * UI, lead=0)["offset"]
               for aperture in (0.0, 0.1, 0.4, 0.8)}
    assert offsets[0.1] == offsets[0.0]
    assert offsets[0.4] == offsets[0.0] + 1
    assert offsets[0.8] == offsets[0.0] + 1


def test_worst_case_margin_reads_the_coded_eyes_at_the_trained_row():
    from model.peak import Eyes

    low = np.array([[0.05, 0.25, 0.45], [0.02, 0.20, 0.40]])
    high = np.array([[-0.05, 0.15, 0.35], [-0.02, 0.18, 0.38]])
    coded = Eyes(np.array([10, 11]), low, high)
    analysis = {"eyes": type("ChannelEyes", (), {"coded": coded})(), "row": 0, "thresholds": [0.0, 0.2, 0.4]}
    assert lane.worst_case_margin(analysis) == pytest.approx(0.05)
    assert lane.worst_case_margin({**analysis, "row": 1}) == pytest.approx(0.0)
    # a threshold pushed against one edge gives that edge's distance
    assert lane.worst_case_margin({**analysis, "thresholds": [0.0, 0.17, 0.4]}) == pytest.approx(0.02)


def test_block_figures_refuse_a_strobe_channel_that_does_not_exist(tmp_path):
    from simulation import blocks

    setting = blocks.Setting(Corner("tt", "tt", 1.2, 27), tmp_path)
    with pytest.raises(MeasurementError):
        blocks.measure(setting, strobe_channel="medium")
    assert not any(tmp_path.iterdir())


# DRAWN SLICER IN THE LANE

WIRED = """.subckt ctle inp outp vdd vss
C1 inp vss 9f
.ends
* slicer, extracted by Magic
.subckt slicer inp inn q vdd vss
X0 q inp vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 inp inn 1.5f
Cw1 q vss 2.5e-16
.ends
"""


def test_wiring_sums_only_the_slicers_own_capacitors():
    from simulation.spice import wiring_ff

    assert wiring_ff(WIRED, "slicer") == pytest.approx(1.75)
    assert wiring_ff(WIRED, "ctle") == pytest.approx(9.0)


def test_a_schematic_slicer_has_no_wiring_and_a_missing_one_fails():
    from simulation.spice import SimulationError, wiring_ff

    schematic = ".subckt slicer inp q vdd vss\nXCW1 inp vss cparasitic c=2f\n.ends\n"
    assert wiring_ff(schematic, "slicer") == 0.0
    with pytest.raises(SimulationError):
        wiring_ff(WIRED, "latch")
    with pytest.raises(SimulationError):
        wiring_ff(WIRED.replace("1.5f", "one"), "slicer")
    with pytest.raises(SimulationError):
        wiring_ff(WIRED.replace("Cw1 q vss 2.5e-16", "Cw1 q vss"), "slicer")


def test_spice_numbers_keep_their_scale():
    from simulation.spice import spice_number

    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3.3pF") == pytest.approx(3.3e-12)
    assert spice_number("1e-15") == pytest.approx(1e-15)
    assert spice_number("4m") == pytest.approx(4e-3)
