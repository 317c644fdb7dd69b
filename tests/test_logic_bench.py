import importlib.util
from pathlib import Path

import pytest

from simulation.rtl import RTL, TB, RtlError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_logic_bench_prints_its_encoder_and_reset_figures(tmp_path, capsys):
    # The model part's cases run in sign-off's logic bench; its printing is tested on judged lines
    # in test_logic_model.
    logic.main(tmp_path, parts=("encoder", "reset"))
    printed = capsys.readouterr().out
    assert "encoder_cases = 1024" in printed
    assert "reset_unknowns = 0" in printed


def test_reset_test_counts_a_register_without_reset(tmp_path, capsys):
    source = (RTL / "tx_gearbox.sv").read_text()
    marker = "  always_ff @(posedge ck0 or negedge ck0_rst_n) begin\n    if (!ck0_rst_n) begin"
    assert source.count(marker) == 1
    broken = tmp_path / "tx_gearbox.sv"
    broken.write_text(source.replace(marker, "  always_ff @(posedge ck0) begin\n    if (1'b0) begin"))
    sources = [broken if path.name == "tx_gearbox.sv" else path for path in logic.RESET]
    logic.main(tmp_path, {"reset": sources}, parts=("reset",))
    printed = capsys.readouterr().out
    unknowns = int(printed.split("reset_unknowns = ")[1].split()[0])
    assert unknowns > 0


def test_logic_bench_fails_on_a_missing_source(tmp_path):
    with pytest.raises(RtlError):
        logic.main(tmp_path, {"encoder": [RTL / "eti_mta_enc.sv", TB / "enc_exhaustive_tb.sv"]})


def test_reset_test_covers_the_registers_of_the_top(tmp_path, capsys):
    source = (RTL / "regs.sv").read_text()
    line = "      dly_held     <= 7'd64;\n"
    assert source.count(line) == 1
    broken = tmp_path / "regs.sv"
    broken.write_text(source.replace(line, ""))
    top = [broken if path.name == "regs.sv" else path for path in logic.RESET_TOP]
    logic.main(tmp_path, {"reset_top": top}, parts=("reset",))
    printed = capsys.readouterr().out
    assert int(printed.split("reset_unknowns = ")[1].split()[0]) >= 7


def test_reset_test_reads_every_register_address(tmp_path, capsys):
    # The BUBBLES flags reach no output pin, only reg_read_data at addresses 0xb0 to 0xb9, so only
    # the read of every address after the release can see them left without a reset.
    source = (RTL / "byte_top.sv").read_text()
    line = "        bubbles_seen[lane] <= 1'b0;\n      else if (clear_errors"
    assert source.count(line) == 1
    broken = tmp_path / "byte_top.sv"
    broken.write_text(source.replace(line, "        ;\n      else if (clear_errors"))
    top = [broken if path.name == "byte_top.sv" else path for path in logic.RESET_TOP]
    logic.main(tmp_path, {"reset_top": top}, parts=("reset",))
    printed = capsys.readouterr().out
    assert int(printed.split("reset_unknowns = ")[1].split()[0]) == 10


def test_logic_bench_fails_on_a_broken_model_build(tmp_path):
    with pytest.raises(RtlError):
        logic.main(tmp_path, {"model": [RTL / "byte_top.sv", TB / "logic_tb.sv"]}, parts=("model",))


def test_simulator_time_out_is_a_failure():
    with pytest.raises(RtlError):
        logic.run_binary("sleep", "5", timeout=0.2)
