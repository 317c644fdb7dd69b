import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("corner_runs", Path(__file__).resolve().parent.parent / "corners" / "run.py")
corner_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corner_runs)

REPORT = """ctle_ac fast temp=105.0: power_mw=3.001, boost_low_db=0.27462, edge=2.7e-08..3.9e-08
row ctle_boost_top, met on the schematic: 8.829842 dB (at least 6) at fast temp=105.0
row ctle_boost_low, missed on the schematic: 1.2 dB (at most 1) at fast temp=105.0
Not a sign-off.
"""


def test_figures_of_the_bench_line():
    found = corner_runs.figures(REPORT, "ctle_ac")
    assert found == {"power_mw": "3.001", "boost_low_db": "0.27462", "edge": "2.7e-08..3.9e-08"}


def test_figures_of_another_bench_or_a_garbled_report_are_empty():
    assert corner_runs.figures(REPORT, "ctle") == {}
    assert corner_runs.figures("ctle_ac fast temp=105.0 power_mw 3.0\n", "ctle_ac") == {}


def test_rows_keep_their_status():
    assert corner_runs.rows(REPORT) == [
        ("ctle_boost_top", "met on the schematic: 8.829842 dB (at least 6) at fast temp=105.0"),
        ("ctle_boost_low", "missed on the schematic: 1.2 dB (at most 1) at fast temp=105.0")]


def test_a_bench_runs_from_its_own_configuration_or_the_named_one():
    assert corner_runs.bench_source("ctle_ac", "signoff/maeslice.toml") == ("signoff/maeslice.toml", "ctle_ac")
    assert corner_runs.bench_source("corners/slicer_trim_table.toml:slicer_trim", "signoff/maeslice.toml") == (
        "corners/slicer_trim_table.toml", "slicer_trim")
    for garbled in ("corners/table:slicer_trim", "corners/slicer_trim_table.toml:"):
        with pytest.raises(ValueError):
            corner_runs.bench_source(garbled, "signoff/maeslice.toml")
