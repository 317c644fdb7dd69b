import importlib.util
import threading
from pathlib import Path

import pytest

from simulation import blocks, memo
from simulation.spice import Corner

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25.0)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    folder = tmp_path / "out" / "spec" / "bench" / "tt"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


class Counter:
    def __init__(self, value):
        self.value, self.calls = value, 0

    def __call__(self):
        self.calls += 1
        return self.value


# KEY AND FOLDER

def test_spice_text_drops_comments_and_blank_lines_only():
    text = "* The cells of bench lane\n.subckt a x y\n\nR1 x y 1k $ kept\n  * indented comment\n.ends\n"
    assert memo.spice_text(text) == ".subckt a x y\nR1 x y 1k $ kept\n.ends"
    assert memo.spice_text(text.replace("lane", "model")) == memo.spice_text(text)
    assert memo.spice_text(text.replace("1k", "2k")) != memo.spice_text(text)


def test_folder_lies_beside_the_spec_folder(run_folder):
    assert memo.folder() == run_folder.parent.parent / "memo"


def test_sources_digest_follows_every_cell(tmp_path):
    for name in memo.SOURCES:
        (tmp_path / name).mkdir()
    cell = tmp_path / "cells" / "a.spice"
    cell.write_text(".subckt a x\n.ends\n")
    first = memo.sources_digest(tmp_path)
    cell.write_text(".subckt a x y\n.ends\n")
    assert memo.sources_digest(tmp_path) != first
    cell.write_text(".subckt a x\n.ends\n")
    assert memo.sources_digest(tmp_path) == first
    (tmp_path / "simulation" / "b.py").write_text("")
    assert memo.sources_digest(tmp_path) != first


# ONCE

def test_without_signoff_every_call_computes(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    compute = Counter(3)
    assert memo.once("kind", ["a"], compute) == 3
    assert memo.once("kind", ["a"], compute) == 3
    assert compute.calls == 2


def test_the_second_run_reads_the_first_result(run_folder):
    first, second = Counter({"x": 1.5}), Counter({"x": 2.5})
    assert memo.once("kind", ["a", 1], first) == {"x": 1.5}
    assert memo.once("kind", ["a", 1], second) == {"x": 1.5}
    assert (first.calls, second.calls) == (1, 0)


def test_other_inputs_or_kinds_compute_afresh(run_folder):
    compute = Counter(1)
    memo.once("kind", ["a", 1], compute)
    memo.once("kind", ["a", 2], compute)
    memo.once("kind", [1, "a"], compute)
    memo.once("other", ["a", 1], compute)
    assert compute.calls == 4


def test_a_failed_run_leaves_nothing_behind(run_folder):
    def failing():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        memo.once("kind", ["a"], failing)
    compute = Counter(7)
    assert memo.once("kind", ["a"], compute) == 7
    assert compute.calls == 1
    assert not list(memo.folder().glob("*.part"))


def test_a_run_that_finds_the_lock_held_waits_for_the_result(run_folder):
    started, release = threading.Event(), threading.Event()
    results = {}

    def slow():
        started.set()
        release.wait(30)
        return "first"

    holder = threading.Thread(target=lambda: results.update(first=memo.once("kind", ["a"], slow)))
    holder.start()
    assert started.wait(30)
    waiting = Counter("second")
    reader = threading.Thread(target=lambda: results.update(second=memo.once("kind", ["a"], waiting)))
    reader.start()
    release.set()
    holder.join(30)
    reader.join(30)
    assert results == {"first": "first", "second": "first"}
    assert waiting.calls == 0


# USERS

def test_block_runs_are_shared_by_benches_with_the_same_cells(run_folder, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "measured", lambda setting, workers, channel: calls.append(setting.folder) or len(calls))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    lane_cells, model_cells = tmp_path / "lane.spice", tmp_path / "model.spice"
    lane_cells.write_text("* The cells of bench lane\n.subckt ctle a b\nR1 a b 1k\n.ends\n")
    model_cells.write_text("* The cells of bench model\n.subckt ctle a b\nR1 a b 1k\n.ends\n")

    def setting(cells, corner=TT):
        return blocks.Setting(corner, tmp_path / cells.stem, str(header), str(cells))

    assert blocks.measure(setting(lane_cells)) == 1
    assert blocks.measure(setting(model_cells)) == 1
    assert blocks.measure(setting(model_cells), strobe_channel="short") == 2
    assert blocks.measure(setting(model_cells, Corner("fast", "ff", 1.26, -40.0))) == 3
    model_cells.write_text("* The cells of bench model\n.subckt ctle a b\nR1 a b 10k\n.ends\n")
    assert blocks.measure(setting(model_cells)) == 4
    assert calls == [tmp_path / "lane", tmp_path / "model", tmp_path / "model", tmp_path / "model"]


# NGSPICE RUNS

DECK = """shared run test
.subckt half a b
R1 a b 1k
.ends
* a comment
.subckt quarter a b
Xh1 a m half
Xh2 m b half
.ends
.subckt unused a b
R1 a b 5k
.ends
V1 in 0 1
Xq in out
+ quarter
R2 out 0 1k
.control
op
let vout = v(out)
echo vout = $&vout
wrdata out.txt v(out)
.endc
.end
"""


def test_used_text_keeps_every_subcircuit_an_instance_reaches():
    text = memo.used_text(DECK)
    assert text.startswith("shared run test\n")
    assert ".subckt half" in text and ".subckt quarter" in text
    assert ".subckt unused" not in text and "comment" not in text
    assert memo.used_text(DECK.replace("R1 a b 5k", "R1 a b 6k")) == text
    assert memo.used_text(DECK.replace("R1 a b 1k", "R1 a b 2k")) != text
    # a field that names a subcircuit takes it in, even where it is a net
    assert ".subckt unused" in memo.used_text(DECK.replace("R2 out 0 1k", "Xr out unused half"))
    with pytest.raises(ValueError):
        memo.used_text(DECK.replace("R1 a b 5k\n.ends", "R1 a b 5k"))


def test_included_project_files_enter_the_key(tmp_path):
    data = tmp_path / "source.txt"
    data.write_text("0 0 1n 1")
    deck = DECK.replace("V1 in 0 1", f".include {data}\nV1 in 0 1")
    first = memo.run_key(deck, "set num_threads=1", tmp_path)
    data.write_text("0 0 1n 2")
    assert memo.run_key(deck, "set num_threads=1", tmp_path) != first
    assert memo.run_key(deck, "set num_threads=2", tmp_path) != memo.run_key(deck, "set num_threads=1", tmp_path)
    kit = DECK.replace("V1 in 0 1", ".include /nokit/models.lib\nV1 in 0 1")
    assert memo.included_files(kit, tmp_path) == []


def test_a_shared_run_is_read_back_with_its_files(run_folder, tmp_path, monkeypatch):
    from simulation import spice

    log = spice.run(DECK, tmp_path / "first", "divider", shared=True)
    assert spice.measures(log, ["vout"])["vout"] == pytest.approx(1 / 3, rel=1e-6)
    written = (tmp_path / "first" / "out.txt").read_text()

    def no_ngspice(*arguments, **options):
        raise AssertionError("ngspice ran for a stored deck")

    monkeypatch.setattr(spice.subprocess, "run", no_ngspice)
    again = spice.run(DECK.replace("* a comment", "* another comment"), tmp_path / "second", "divider", shared=True)
    assert again == log
    assert (tmp_path / "second" / "out.txt").read_text() == written
    assert (tmp_path / "second" / "divider.log").read_text() == log
    with pytest.raises(AssertionError):
        spice.run(DECK.replace("R2 out 0 1k", "R2 out 0 2k"), tmp_path / "third", "divider", shared=True)
    with pytest.raises(AssertionError):
        spice.run(DECK, tmp_path / "fourth", "divider")


def test_a_fault_reads_the_runs_of_the_run_that_planted_it(tmp_path, monkeypatch):
    from simulation import spice

    main = tmp_path / "out"
    monkeypatch.setenv("SIGNOFF_DIR", str(main / "spec" / "model" / "tt"))
    log = spice.run(DECK, tmp_path / "main", "divider", shared=True)
    fault = main / "faults" / "ctle" / "run" / "spec" / "model" / "tt"
    monkeypatch.setenv("SIGNOFF_DIR", str(fault))
    assert memo.enclosing_folders() == [main / "spec" / "memo"]
    monkeypatch.setattr(spice.subprocess, "run", lambda *arguments, **options: 1 / 0)
    assert spice.run(DECK, tmp_path / "fault", "divider", shared=True) == log
    # a run that nothing planted reads only its own memo
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "other" / "spec" / "model" / "tt"))
    assert memo.enclosing_folders() == []
    with pytest.raises(ZeroDivisionError):
        spice.run(DECK, tmp_path / "other_run", "divider", shared=True)


def test_a_failed_run_is_not_stored(run_folder, tmp_path):
    from simulation import spice

    broken = DECK.replace("Xq in out", "Xq in out nowhere")
    for folder in ("one", "two"):
        with pytest.raises(spice.SimulationError):
            spice.run(broken, tmp_path / folder, "divider", shared=True)
    assert not list(memo.folder().glob("run_*.pickle"))


def test_strobe_samples_search_their_levels_on_one_plain_header(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("strobe_bench", ROOT / "benches" / "strobe.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    headers = []
    monkeypatch.setattr(bench.levels, "search",
                        lambda corner, folder: headers.append(Path(bench.os.environ["SIGNOFF_HEADER"]).read_text()))
    for sample in (1, 2):
        header = tmp_path / f"header{sample}.spice"
        header.write_text(f"* tt sample {sample}\n.lib models mos_tt_mismatch\n.option seed={sample} \n"
                          ".temp 25\n.param vdd=1.2\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        bench.level_codes(TT, tmp_path / f"levels{sample}")
        assert bench.os.environ["SIGNOFF_HEADER"] == str(header)
    assert [memo.spice_text(text) for text in headers] == [".lib models mos_tt\n.temp 25\n.param vdd=1.2"] * 2
