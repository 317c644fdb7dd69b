#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simulation.rtl import RTL, TB, RtlError, build, figure, run  # noqa: E402

ENCODER = [RTL / "eti_mta_enc.sv", RTL / "eti_mta_dec.sv", TB / "enc_exhaustive_tb.sv"]
RESET = [RTL / "prbs7.sv", RTL / "tx_gearbox.sv", TB / "reset_tb.sv"]


def main(folder, sources=None):
    sources = sources or {}

    # EXHAUSTIVE ENCODER BENCH
    image = build(folder, sources.get("encoder", ENCODER), "enc_exhaustive")
    result = run(image)
    cases = figure(result.stdout, "encoder_cases")
    failures = figure(result.stdout, "failures")
    if result.returncode != 0 or failures:
        raise RtlError(f"encoder bench failed with {failures} failures:\n{result.stdout}{result.stderr}")
    print(f"encoder_cases = {cases}")

    # ICARUS RESET TEST
    image = build(folder, sources.get("reset", RESET), "reset")
    result = run(image)
    if result.returncode != 0:
        raise RtlError(f"reset test failed:\n{result.stdout}{result.stderr}")
    if figure(result.stdout, "reset_samples") < 10:
        raise RtlError("reset test sampled too few cycles")
    print(f"reset_unknowns = {figure(result.stdout, 'reset_unknowns')}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (RtlError, OSError) as failure:
        print(f"logic failed: {failure}", file=sys.stderr)
        sys.exit(1)
