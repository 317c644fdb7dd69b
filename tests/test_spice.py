import pytest

from simulation import spice

DIVIDER = """divider test
.subckt half a b
R1 a b 1k
.ends
V1 in 0 1
Xh in out half
R2 out 0 2k
.control
op
let vout = v(out)
echo vout = $&vout
wrdata out.txt v(out)
.endc
.end
"""


class CountedRuns:
    def __init__(self, run):
        self.run, self.calls = run, 0

    def __call__(self, *arguments, **options):
        self.calls += 1
        return self.run(*arguments, **options)


def test_a_run_returns_its_log_and_writes_its_files(tmp_path):
    log = spice.run(DIVIDER, tmp_path / "first", "divider")
    assert spice.measures(log, ["vout"])["vout"] == pytest.approx(2 / 3, rel=1e-6)
    assert (tmp_path / "first" / "out.txt").exists()
    assert (tmp_path / "first" / "divider.log").read_text() == log


def test_every_run_of_the_same_deck_simulates(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "spec" / "model" / "tt"))
    counted = CountedRuns(spice.subprocess.run)
    monkeypatch.setattr(spice.subprocess, "run", counted)
    first = spice.run(DIVIDER, tmp_path / "one", "divider")
    second = spice.run(DIVIDER, tmp_path / "two", "divider")
    assert counted.calls == 2
    assert spice.measures(first, ["vout"]) == spice.measures(second, ["vout"])


def test_a_broken_deck_raises_every_time(tmp_path):
    broken = DIVIDER.replace("Xh in out half", "Xh in out nowhere")
    for folder in ("one", "two"):
        with pytest.raises(spice.SimulationError):
            spice.run(broken, tmp_path / folder, "divider")


def test_a_missing_measure_raises():
    with pytest.raises(spice.SimulationError):
        spice.measures("vout = 0.5\n", ["vout", "vin"])
