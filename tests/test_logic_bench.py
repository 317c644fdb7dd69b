import importlib.util
from pathlib import Path

import pytest

from simulation.rtl import RTL, TB, RtlError, figure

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


def reset_unknowns_with(tmp_path, capsys, test, name, old, new):
    """reset_unknowns of one reset test run on a copy of RTL file `name` with `old` put as `new`."""
    source = (RTL / name).read_text()
    assert source.count(old) == 1
    broken = tmp_path / name
    broken.write_text(source.replace(old, new))
    defaults = {"reset": logic.RESET, "reset_top": logic.RESET_TOP}
    sources = [broken if path.name == name else path for path in defaults[test]]
    logic.main(tmp_path, {test: sources}, parts=("reset",))
    return figure(capsys.readouterr().out, "reset_unknowns")


def test_reset_test_counts_a_register_without_reset(tmp_path, capsys):
    assert reset_unknowns_with(
        tmp_path, capsys, "reset", "tx_gearbox.sv",
        "  always_ff @(posedge ck0 or negedge ck0_rst_n) begin\n    if (!ck0_rst_n) begin",
        "  always_ff @(posedge ck0) begin\n    if (1'b0) begin") > 0


def test_logic_bench_fails_on_a_missing_source(tmp_path):
    with pytest.raises(RtlError):
        logic.main(tmp_path, {"encoder": [RTL / "eti_mta_enc.sv", TB / "enc_exhaustive_tb.sv"]})


def test_reset_test_covers_the_registers_of_the_top(tmp_path, capsys):
    assert reset_unknowns_with(tmp_path, capsys, "reset_top", "regs.sv", "      dly_held     <= 7'd64;\n", "") >= 7


def test_reset_test_reads_every_register_address(tmp_path, capsys):
    # The BUBBLES flags reach no output pin, only reg_read_data at addresses 0xb0 to 0xb9, so only
    # the read of every address after the release can see them left without a reset.
    assert reset_unknowns_with(
        tmp_path, capsys, "reset_top", "byte_top.sv",
        "        bubbles_seen[lane] <= 1'b0;\n      else if (clear_errors",
        "        ;\n      else if (clear_errors") == 10


def test_logic_bench_fails_on_a_broken_model_build(tmp_path):
    with pytest.raises(RtlError):
        logic.main(tmp_path, {"model": [RTL / "byte_top.sv", TB / "logic_tb.sv"]}, parts=("model",))


def test_simulator_time_out_is_a_failure():
    with pytest.raises(RtlError):
        logic.run_binary("sleep", "5", timeout=0.2)
