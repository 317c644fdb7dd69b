import pytest

from model.coding import bits_to_symbols, decode, encode, prbs7, prbs7_check, symbols_to_bits
from simulation.rtl import LANE_RTL, RTL, TB, build, figure, lane_rx, lane_tx, read_tx, run

WORDS = 12


def write_rx(folder, symbols, flags=None):
    symbols_path = folder / "symbols.txt"
    symbols_path.write_text("".join(f"{s}\n" for s in symbols))
    plusargs = [f"+symbols={symbols_path}"]
    if flags is not None:
        flags_path = folder / "flags.txt"
        flags_path.write_text("".join(f"{f2}{f4}\n" for f2, f4 in flags))
        plusargs.append(f"+flags={flags_path}")
    return plusargs


def model_lane(words, seed=0x7F):
    symbols = bits_to_symbols(prbs7(8 * words, seed))
    coded, flags = encode(symbols)
    return symbols, coded, flags


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("rtl")


@pytest.fixture(scope="module")
def tx_bench(folder):
    return build(folder, [*LANE_RTL, TB / "lane_tx_tb.sv"], "lane_tx")


@pytest.fixture(scope="module")
def rx_bench(folder):
    return build(folder, [*LANE_RTL, TB / "lane_rx_tb.sv"], "lane_rx")


# ENCODER BENCH

def test_encoder_bench_is_exhaustive_and_clean(folder):
    image = build(folder, [RTL / "eti_mta_enc.sv", RTL / "eti_mta_dec.sv",
                           TB / "enc_exhaustive_tb.sv"], "enc_exhaustive")
    result = run(image)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "encoder_cases") == 1024
    assert figure(result.stdout, "failures") == 0


def test_encoder_bench_catches_a_missing_flag(tmp_path):
    source = (RTL / "eti_mta_enc.sv").read_text()
    line = "assign f4 = s4[1] ~^ s4[0];"
    assert source.count(line) == 1
    broken = tmp_path / "eti_mta_enc.sv"
    broken.write_text(source.replace(line, "assign f4 = 1'b0;"))
    image = build(tmp_path, [broken, RTL / "eti_mta_dec.sv", TB / "enc_exhaustive_tb.sv"], "broken")
    result = run(image)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") > 0


# LANE TRANSMIT

@pytest.mark.parametrize("seed", [None, 0x7F, 0x35])
def test_lane_tx_matches_model(tx_bench, tmp_path, seed):
    out = tmp_path / "tx.txt"
    plusargs = [f"+out={out}", f"+words={WORDS}"]
    if seed is not None:
        plusargs.append(f"+seed={seed}")
    result = run(tx_bench, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr

    _, coded, flags = model_lane(WORDS, seed or 0x7F)
    words = read_tx(out)
    assert len(words) == WORDS
    for index, (symbols, pair) in enumerate(words):
        assert symbols == coded[4 * index:4 * index + 4], index
        assert pair == flags[index], index


def test_lane_tx_bypass_sends_raw_prbs(tx_bench, tmp_path):
    out = tmp_path / "tx.txt"
    result = run(tx_bench, f"+out={out}", f"+words={WORDS}", "+seed=9", "+bypass")
    assert result.returncode == 0, result.stdout + result.stderr

    raw, coded, _ = model_lane(WORDS, 9)
    sent = [s for symbols, _ in read_tx(out) for s in symbols]
    assert sent == raw != coded
    assert {pair for _, pair in read_tx(out)} == {(0, 0)}


@pytest.mark.parametrize("plusargs", [
    ["+words=4"],
    ["+out=OUT", "+seed=0"],
    ["+out=OUT", "+seed=128"],
    ["+out=OUT", "+words=0"],
])
def test_lane_tx_rejects_bad_settings(tx_bench, tmp_path, plusargs):
    out = tmp_path / "tx.txt"
    result = run(tx_bench, *(arg.replace("OUT", str(out)) for arg in plusargs))
    assert result.returncode != 0
    assert "words =" not in result.stdout


# LANE RECEIVE

def test_lane_rx_passes_clean_coded_prbs(rx_bench, tmp_path):
    _, coded, flags = model_lane(20, 0x22)
    result = run(rx_bench, *write_rx(tmp_path, coded, flags))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "bits") == 8 * 20 - 7
    assert figure(result.stdout, "errors") == 0


def test_lane_rx_drops_a_trailing_part_group(rx_bench, tmp_path):
    _, coded, flags = model_lane(20)
    result = run(rx_bench, *write_rx(tmp_path, coded[:-2], flags))
    assert figure(result.stdout, "bits") == 8 * 19 - 7
    assert figure(result.stdout, "errors") == 0


@pytest.mark.parametrize("position, level", [(41, 0), (42, 1), (43, 1), (77, 1)])
def test_lane_rx_counts_errors_like_model(rx_bench, tmp_path, position, level):
    _, coded, flags = model_lane(20)
    received = list(coded)
    assert received[position] != level
    received[position] = level
    expected = prbs7_check(symbols_to_bits(decode(received, flags)))

    result = run(rx_bench, *write_rx(tmp_path, received, flags))
    assert result.returncode == 0, result.stdout + result.stderr
    assert (figure(result.stdout, "bits"), figure(result.stdout, "errors")) == expected
    assert expected[1] > 0


def test_lane_rx_fails_one_symbol_late(rx_bench, tmp_path):
    _, coded, flags = model_lane(20)
    result = run(rx_bench, *write_rx(tmp_path, coded[1:], flags))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "errors") > 0


def test_lane_rx_bypass_fails_a_dead_input(rx_bench, tmp_path):
    result = run(rx_bench, *write_rx(tmp_path, [0] * 40), "+bypass")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "errors") == 8 * 10 - 7


def test_lane_rx_error_count_saturates(rx_bench, tmp_path):
    result = run(rx_bench, *write_rx(tmp_path, [0] * 65536), "+bypass")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "bits") == 2 * 65536 - 7
    assert figure(result.stdout, "errors") == 0xFFFF


@pytest.mark.parametrize("symbols, flags", [
    ("0\n1\n2x\n3\n", "10\n"),
    ("0\n1\n4\n3\n", "10\n"),
    ("0\n1\n2\n3\n", "12\n"),
    ("0\n1\n2\n3\n", "1\n"),
    ("0\n1\n2\n3\n0\n1\n2\n3\n", "10\n"),
    ("", "10\n"),
    ("0\n1\n2\n3\n", None),
    (None, "10\n"),
])
def test_lane_rx_rejects_bad_files(rx_bench, tmp_path, symbols, flags):
    plusargs = []
    for name, text in (("symbols", symbols), ("flags", flags)):
        path = tmp_path / f"{name}.txt"
        if text is not None:
            path.write_text(text)
        plusargs.append(f"+{name}={path}")
    result = run(rx_bench, *plusargs)
    assert result.returncode != 0
    assert "errors =" not in result.stdout


# LANE TRANSMIT TO RECEIVE

@pytest.mark.parametrize("bypass", [False, True])
def test_lane_tx_file_round_trip(tx_bench, rx_bench, tmp_path, bypass):
    out = tmp_path / "tx.txt"
    extra = ["+bypass"] if bypass else []
    assert run(tx_bench, f"+out={out}", f"+words={WORDS}", "+seed=77", *extra).returncode == 0
    words = read_tx(out)
    symbols = [s for group, _ in words for s in group]
    flags = None if bypass else [pair for _, pair in words]

    result = run(rx_bench, *write_rx(tmp_path, symbols, flags), *extra)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "bits") == 8 * WORDS - 7
    assert figure(result.stdout, "errors") == 0


def test_lane_runners_round_trip(tmp_path):
    words, flags = lane_tx(WORDS, tmp_path / "tx", seed=0x41)
    symbols = [symbol for word in words for symbol in word]
    assert lane_rx(symbols, flags, tmp_path / "rx") == {"bits": 8 * WORDS - 7, "errors": 0}
    symbols[20] = 3 - symbols[20]
    assert lane_rx(symbols, flags, tmp_path / "rx")["errors"] > 0
