import importlib.util
from pathlib import Path

import pytest

from simulation.rtl import RTL, TB, RtlError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_logic_bench_prints_its_figures(tmp_path, capsys):
    logic.main(tmp_path)
    printed = capsys.readouterr().out
    assert "encoder_cases = 1024" in printed
    assert "reset_unknowns = 0" in printed


def test_reset_test_counts_a_register_without_reset(tmp_path, capsys):
    source = (RTL / "tx_gearbox.sv").read_text()
    marker = "  always_ff @(posedge ck0 or negedge rst_n) begin\n    if (!rst_n) begin"
    assert source.count(marker) == 1
    broken = tmp_path / "tx_gearbox.sv"
    broken.write_text(source.replace(marker, "  always_ff @(posedge ck0) begin\n    if (1'b0) begin"))
    logic.main(tmp_path, {"reset": [RTL / "prbs7.sv", broken, TB / "reset_tb.sv"]})
    printed = capsys.readouterr().out
    unknowns = int(printed.split("reset_unknowns = ")[1].split()[0])
    assert unknowns > 0


def test_logic_bench_fails_on_a_missing_source(tmp_path):
    with pytest.raises(RtlError):
        logic.main(tmp_path, {"encoder": [RTL / "eti_mta_enc.sv", TB / "enc_exhaustive_tb.sv"]})
