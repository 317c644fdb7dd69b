import importlib.util
import threading
from pathlib import Path

import pytest

from simulation import blocks, levels, memo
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


def test_level_search_is_shared_by_the_same_driver_cells_and_models(run_folder, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(levels, "searched", lambda corner, folder: calls.append(folder) or {"run": len(calls)})
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models mos_tt\n.temp 25\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    driver = "".join(f".subckt {cell} a b\nR1 a b 1k\n.ends\n" for cell in levels.CELLS)
    cells.write_text(driver + ".subckt ctle a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    nominal = TT.nominal()

    assert levels.search(nominal, tmp_path / "one") == {"run": 1}
    # a cell the driver does not hold
    cells.write_text(driver + ".subckt ctle a b\nR1 a b 2k\n.ends\n")
    assert levels.search(nominal, tmp_path / "two") == {"run": 1}
    # the driver's own cells, or the models
    cells.write_text(driver.replace("1k", "3k") + ".subckt ctle a b\nR1 a b 2k\n.ends\n")
    assert levels.search(nominal, tmp_path / "three") == {"run": 2}
    header.write_text("* tt\n.lib models mos_ss\n.temp 25\n.param vdd=1.2\n")
    assert levels.search(nominal, tmp_path / "four") == {"run": 3}
    assert levels.search(Corner("ss_nominal", "ss", 1.2, 25.0), tmp_path / "five") == {"run": 4}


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
