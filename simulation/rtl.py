import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
LANE_RTL = [RTL / "eti_mta_enc.sv", RTL / "eti_mta_dec.sv", RTL / "prbs7.sv", RTL / "tx_gearbox.sv"]


class RtlError(RuntimeError):
    pass


def build(folder, sources, name):
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise RtlError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RtlError(f"iverilog failed on {name}: {result.stderr.strip()}")
    return image


def run(image, *plusargs):
    vvp = shutil.which("vvp")
    if not vvp:
        raise RtlError("vvp is not installed")
    return subprocess.run([vvp, "-n", str(image), *plusargs], capture_output=True, text=True, timeout=120)


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise RtlError(f"no single '{name} = N' line in:\n{output}")
    return int(found[0])


def read_tx(path):
    """Lines 'index s0 s1 s2 s3 f2f4' of the transmit bench, one a 300 MHz word."""
    words = []
    for index, line in enumerate(Path(path).read_text().splitlines()):
        fields = line.split()
        if len(fields) != 6 or int(fields[0]) != index or not re.fullmatch("[01]{2}", fields[5]) \
                or not all(field in "0123" and len(field) == 1 for field in fields[1:5]):
            raise RtlError(f"{path}: garbled line {index}: {line!r}")
        words.append(([int(symbol) for symbol in fields[1:5]], (int(fields[5][0]), int(fields[5][1]))))
    return words


def lane_tx(words, folder, seed=0x7F, bypass=False):
    """Coded PRBS7 words from the RTL: per word, its four symbols in send order and {F2, F4}."""
    folder = Path(folder)
    image = build(folder, [*LANE_RTL, TB / "lane_tx_tb.sv"], "lane_tx")
    out = folder / "tx.txt"
    extra = ["+bypass"] if bypass else []
    result = run(image, f"+out={out}", f"+words={words}", f"+seed={seed}", *extra)
    if result.returncode != 0:
        raise RtlError(f"lane_tx bench failed: {result.stdout}{result.stderr}")
    sent = read_tx(out)
    if len(sent) != words:
        raise RtlError(f"lane_tx bench wrote {len(sent)} words, not {words}")
    return [symbols for symbols, _ in sent], [pair for _, pair in sent]


def lane_rx(symbols, flags, folder):
    """RTL decoder and PRBS7 checker on framed symbols; returns the bits checked and the errors."""
    folder = Path(folder)
    image = build(folder, [*LANE_RTL, TB / "lane_rx_tb.sv"], "lane_rx")
    symbols_path, flags_path = folder / "symbols.txt", folder / "flags.txt"
    symbols_path.write_text("".join(f"{symbol}\n" for symbol in symbols))
    flags_path.write_text("".join(f"{f2}{f4}\n" for f2, f4 in flags))
    result = run(image, f"+symbols={symbols_path}", f"+flags={flags_path}")
    if result.returncode != 0:
        raise RtlError(f"lane_rx bench failed: {result.stdout}{result.stderr}")
    return {"bits": figure(result.stdout, "bits"), "errors": figure(result.stdout, "errors")}
