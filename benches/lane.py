#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from simulation import levels, rtl, spice  # noqa: E402
from model.pulse import peak_distortion_eye, pulse_response  # noqa: E402
from simulation.training import delay_codes, eye_centre, framed_span  # noqa: E402
from simulation.rtl import RtlError  # noqa: E402
from simulation.spice import Corner, SimulationError  # noqa: E402
from simulation.waveform import (UI, MeasurementError, average_power, crossings, energy_pj_per_bit,  # noqa: E402
                            latched_bits, thermometer_symbols)

CELLS = ["ser4", "predrv", "txdrv", "pad", "ctle", "refdac", "slicer", "strobe_rx", "dline", "bias"]
LEVELS = ["dq_tx", "dq_rx", "dqs_rx"]
WORD = 4 * UI
WORDS = 28
TRAINING_WORDS = 14
SETTLE = 12e-9
WARMUP_SYMBOLS = 16
FIRST_CK0 = 1.0e-9
DATA_AFTER_CK0 = 300e-12
EDGE = 50e-12
CHANNEL = os.environ.get("LANE_CHANNEL", "long")
THRESHOLD_NAMES = ("low", "middle", "high")
DLINE_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
SKEW_CODES = [0, 4, 8, 12, 15]
RESET_DELAY_CODE = 64
RESET_SKEW_CODE = 8


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def rails(value, width, high):
    return " ".join(high if bit else "0" for bit in bits(value, width))


def includes(corner, netlist_path):
    text = [spice.header(corner, os.environ.get("SIGNOFF_HEADER")), spice.cells_netlist(CELLS, netlist_path)]
    text += [(ROOT / "cells" / f"{level}.spice").read_text() for level in LEVELS]
    text.append((ROOT / "channels" / f"{CHANNEL}.spice").read_text())
    text.append(f".include {spice.STDCELLS}")
    return "\n".join(text)


# BENCH SOURCES

def clock_sources():
    lines = []
    for phase, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = FIRST_CK0 + phase * UI - EDGE / 2
        lines.append(f"Vsrc_{name} src_{name} 0 PULSE(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                     f"{WORD / 2 - EDGE:.6e} {WORD:.6e})")
        lines.append(f"Xbuf_{name} {name} src_{name} vdd_bench 0 sg13g2_buf_8")
    return lines


def data_sources(words, vdd):
    """PWL words for the two bit planes through kit buffers, launched after each ck0 edge."""
    lines = []
    for plane, shift in (("m", 1), ("l", 0)):
        for position in range(4):
            values = [vdd * ((word[position] >> shift) & 1) for word in words]
            points = [f"0 {values[0]:g}"]
            for index in range(1, len(values)):
                time = FIRST_CK0 + index * WORD + DATA_AFTER_CK0
                points.append(f"{time - EDGE / 2:.6e} {values[index - 1]:g}")
                points.append(f"{time + EDGE / 2:.6e} {values[index]:g}")
            lines.append(f"Vsrc_{plane}{position} src_{plane}{position} 0 PWL({' '.join(points)})")
            lines.append(f"Xbuf_{plane}{position} {plane}{position} src_{plane}{position} vdd_bench 0 sg13g2_buf_2")
    return lines


def lane_deck(corner, netlist_path, words, codes, record, stop):
    tx = " ".join([f"m{i}" for i in range(4)] + [f"l{i}" for i in range(4)])
    refdacs = " ".join(rails(code, 7, "vdd_rxd") for code in codes["vref"])
    trims = " ".join(rails(code, 7, "vdd_rxd") for code in codes["trim"])
    lines = [f"maeslice lane, {CHANNEL} channel, corner {corner.name}", includes(corner, netlist_path), "",
             "* SUPPLIES",
             "Vtxd vdd_txd 0 {vdd}", "Vrxd vdd_rxd 0 {vdd}", "Vstx vdd_stx 0 {vdd}",
             "Vsrx vdd_srx 0 {vdd}", "Vbias vdd_bias 0 {vdd}", "Vbench vdd_bench 0 {vdd}", "",
             "* CONTROLLER CLOCKS AND WORDS"] + clock_sources() + data_sources(words, corner.vdd) + [
             "",
             "* DATA PIN",
             f"Xtx {tx} ck0 ck90 ck180 ck270 vdd_txd {rails(codes['lvl_trim'], 5, 'vdd_txd')} "
             f"{rails(codes['lvl_top'], 3, 'vdd_txd')} txpad vdd_txd 0 dq_tx",
             f"Xch txpad rxpad channel_{CHANNEL}",
             f"Xrx rxpad vref_pad bias_ctle {rails(codes['boost'], 3, 'vdd_rxd')} ck_even ck_odd 0 "
             f"{refdacs} {trims} qe0 qe1 qe2 qo0 qo1 qo2 vdd_rxd 0 dq_rx",
             "",
             "* STROBE PIN",
             "Xstx 0 vdd_stx 0 vdd_stx 0 vdd_stx 0 vdd_stx ck0 ck90 ck180 ck270 vdd_stx "
             f"{rails(codes['lvl_trim'], 5, 'vdd_stx')} {rails(codes['lvl_top'], 3, 'vdd_stx')} stxpad vdd_stx 0 dq_tx",
             f"Xsch stxpad srxpad channel_{CHANNEL}",
             f"Xsrx srxpad bias_strobe {rails(codes['dly'], 7, 'vdd_srx')} {rails(codes['skew'], 4, 'vdd_srx')} "
             "ck_even ck_odd vdd_srx 0 dqs_rx",
             "Xbias bias_ctle bias_strobe vref_pad vdd_bias 0 bias",
             "",
             ".control",
             "set wr_singlescale", "set wr_vecnames",
             f"tran 2p {stop:.6e} 0 10p",
             f"wrdata lane.txt {' '.join(record)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# CODE SEARCHES

def boost_search(corner, netlist_path, folder, level_codes):
    """Picks the CTLE code with the largest peak-distortion eye from AC responses.

    A 1 A AC current into the transmit pad stands for the driver's step, with the driver held
    at symbol 1; the response to a one-UI pulse follows by inverse FFT.
    """
    step_count, top = 2048, 1 / (UI / 32) / 2
    lines = [f"maeslice lane boost search, corner {corner.name}", includes(corner, netlist_path),
             "Vtxd vdd_txd 0 {vdd}", "Vrxd vdd_rxd 0 {vdd}", "Vbias vdd_bias 0 {vdd}",
             f"Xtx 0 0 0 0 vdd_txd vdd_txd vdd_txd vdd_txd vdd_txd 0 0 0 vdd_txd "
             f"{rails(level_codes['lvl_trim'], 5, 'vdd_txd')} {rails(level_codes['lvl_top'], 3, 'vdd_txd')} "
             "txpad vdd_txd 0 dq_tx",
             "Iac 0 txpad DC 0 AC 1",
             f"Xch txpad rxpad channel_{CHANNEL}",
             f"Xrx rxpad vref_pad bias_ctle b0 b1 b2 0 0 0 {' '.join(['0'] * 63)} qe0 qe1 qe2 qo0 qo1 qo2 vdd_rxd 0 dq_rx",
             "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0",
             "Xbias bias_ctle bias_strobe vref_pad vdd_bias 0 bias",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(8):
        for index, bit in enumerate(bits(code, 3)):
            lines.append(f"alter vb{index} {corner.vdd if bit else 0}")
        lines.append(f"ac lin {step_count} {top / step_count:.6e} {top:.6e}")
        lines.append(f"wrdata boost{code}.txt real(v(xrx.outp)-v(xrx.outn)) imag(v(xrx.outp)-v(xrx.outn))")
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "boost_search")
    best = None
    for code in range(8):
        table = spice.read_table(Path(folder) / f"boost{code}.txt", ["re", "im"])
        response = table["re"] + 1j * table["im"]
        pulse = pulse_response(table["time"], response)
        height = peak_distortion_eye(pulse, 32)
        print(f"boost_code{code}_pd_eye_per_amp = {height:.4g}")
        if best is None or height > best[1]:
            best = (code, height)
    return best[0]


def refdac_table(corner, netlist_path, folder):
    lines = [f"maeslice refdac transfer, corner {corner.name}", includes(corner, netlist_path),
             "Vrxd vdd_rxd 0 {vdd}"]
    lines += [f"Vc{index} c{index} 0 0" for index in range(7)]
    lines += ["Xdac c0 c1 c2 c3 c4 c5 c6 refp refn vdd_rxd 0 refdac", ".control"]
    for code in range(128):
        for index, bit in enumerate(bits(code, 7)):
            lines.append(f"alter vc{index} {corner.vdd if bit else 0}")
        lines += ["op", f"echo code{code} = $&v(refp) $&v(refn)"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "refdac_transfer")
    table = np.zeros(128)
    for code in range(128):
        for line in log.splitlines():
            if line.startswith(f"code{code} = "):
                refp, refn = (float(value) for value in line.split("=")[1].split())
                table[code] = refp - refn
                break
        else:
            raise SimulationError(f"refdac code {code} gave no output")
    return table


def dline_table(corner, netlist_path, folder):
    """Delay from the strobe receiver output to ck_even at a few codes, and the odd spacing per skew code."""
    lines = [f"maeslice dline sweep, corner {corner.name}", includes(corner, netlist_path),
             "Vsrx vdd_srx 0 {vdd}", "Vbench vdd_bench 0 {vdd}",
             f"Vsrc src 0 PULSE(0 {{vdd}} 1n {EDGE:.3e} {EDGE:.3e} {UI - EDGE:.6e} {2 * UI:.6e})",
             "Xbuf in src vdd_bench 0 sg13g2_buf_4"]
    lines += [f"Vd{index} d{index} 0 0" for index in range(7)]
    lines += [f"Vs{index} s{index} 0 0" for index in range(4)]
    lines += ["Xdl in d0 d1 d2 d3 d4 d5 d6 s0 s1 s2 s3 ck_even ck_odd vdd_srx 0 dline",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    runs = [(code, RESET_SKEW_CODE) for code in DLINE_CODES] + [(RESET_DELAY_CODE, skew) for skew in SKEW_CODES]
    for number, (code, skew) in enumerate(runs):
        for index, bit in enumerate(bits(code, 7)):
            lines.append(f"alter vd{index} {corner.vdd if bit else 0}")
        for index, bit in enumerate(bits(skew, 4)):
            lines.append(f"alter vs{index} {corner.vdd if bit else 0}")
        lines += [f"tran 2p {1e-9 + 5 * 2 * UI:.6e}", f"wrdata dline{number}.txt v(in) v(ck_even) v(ck_odd)"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "dline_sweep")
    delays, odd = {}, {}
    for number, (code, skew) in enumerate(runs):
        table = spice.read_table(Path(folder) / f"dline{number}.txt", ["in", "even", "odd"])
        level = corner.vdd / 2
        start = crossings(table["time"], table["in"], level)
        even = crossings(table["time"], table["even"], level)
        odd_edges = crossings(table["time"], table["odd"], level)
        reference = start[-2]
        after = even[even > reference]
        if not len(after):
            raise SimulationError(f"dline code {code}: no ck_even edge after the input edge")
        delays[(code, skew)] = after[0] - reference
        spacing = odd_edges[odd_edges > after[0]]
        if not len(spacing):
            raise SimulationError(f"dline code {code}: no ck_odd edge after ck_even")
        odd[(code, skew)] = spacing[0] - after[0]
    # The line is longer than a strobe period, so each delay is known modulo two UI and unwrapped
    # along the codes, whose neighbours differ by far less than a period.
    delay_curve = np.unwrap([delays[(code, RESET_SKEW_CODE)] for code in DLINE_CODES], period=2 * UI)
    skew_curve = np.interp(np.arange(16), SKEW_CODES, [odd[(RESET_DELAY_CODE, skew)] for skew in SKEW_CODES])
    return delay_curve, skew_curve


def main():
    corner = Corner.from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = corner.vdd

    # LEVEL TRIM, ONCE PER PROCESS
    found = levels.search(corner.nominal(), folder / "levels")
    codes = {"lvl_trim": found["lvl_trim"], "lvl_top": found["lvl_top"]}
    print(f"lvl_trim = {codes['lvl_trim']}")
    print(f"lvl_top = {codes['lvl_top']}")

    # TRANSMIT WORDS FROM THE RTL
    words, flags = rtl.lane_tx(WORDS, folder / "rtl_tx")
    sent = np.array([symbol for word in words for symbol in word])

    # BOOST, REFERENCE AND DELAY LINE CURVES
    codes["boost"] = boost_search(corner, netlist, folder / "boost", codes)
    transfer = refdac_table(corner, netlist, folder / "refdac")
    delay_curve, skew_curve = dline_table(corner, netlist, folder / "dline")
    print(f"boost = {codes['boost']}")
    print(f"dline_range_ps = {(delay_curve[-1] - delay_curve[0]) * 1e12:.1f}")

    # TRAINING RUN
    codes.update(vref=[64, 64, 64], trim=[0] * 6, dly=RESET_DELAY_CODE, skew=RESET_SKEW_CODE)
    record = ["v(xrx.outp)", "v(xrx.outn)", "v(ck_even)", "v(ck_odd)"]
    training_stop = FIRST_CK0 + TRAINING_WORDS * WORD + SETTLE
    spice.run(lane_deck(corner, netlist, words[:TRAINING_WORDS], codes, record, training_stop),
              folder / "training", "lane_training")
    table = spice.read_table(folder / "training" / "lane.txt", ["outp", "outn", "even", "odd"])
    difference = table["outp"] - table["outn"]
    even_edges = crossings(table["time"], table["even"], vdd / 2)
    odd_edges = crossings(table["time"], table["odd"], vdd / 2)
    centre, heights, thresholds = eye_centre(table["time"], difference, sent[:4 * TRAINING_WORDS],
                                             WARMUP_SYMBOLS, SETTLE + 3e-9)
    if min(len(even_edges), len(odd_edges)) < 4:
        raise MeasurementError("the strobe path gave no steady ck_even and ck_odd in the training run")
    # The last edges are the settled ones, because the strobe receiver's reference starts from 0 V.
    delay, skew = delay_codes(centre, even_edges[-3], odd_edges[-3],
                              DLINE_CODES, delay_curve, RESET_DELAY_CODE, skew_curve, RESET_SKEW_CODE)
    codes["dly"], codes["skew"] = delay, skew
    codes["vref"] = [int(np.argmin(np.abs(transfer - threshold))) for threshold in thresholds]
    for name, height, threshold, code in zip(THRESHOLD_NAMES, heights, thresholds, codes["vref"]):
        print(f"training_eye_{name}_mv = {height * 1e3:.1f}")
        print(f"threshold_{name}_mv = {threshold * 1e3:.1f}")
        print(f"vref_{name} = {code}")
    print(f"dly = {delay}")
    print(f"skew = {skew}")

    # LANE RUN
    record = ([f"v(qe{index})" for index in range(3)] + [f"v(qo{index})" for index in range(3)]
              + ["v(ck_even)", "v(ck_odd)", "i(vtxd)", "i(vrxd)", "i(vstx)", "i(vsrx)", "i(vbias)"])
    names = ["qe0", "qe1", "qe2", "qo0", "qo1", "qo2", "even", "odd", "txd", "rxd", "stx", "srx", "bias"]
    stop = FIRST_CK0 + WORDS * WORD + SETTLE
    spice.run(lane_deck(corner, netlist, words, codes, record, stop), folder / "lane", "lane")
    table = spice.read_table(folder / "lane" / "lane.txt", names)
    received = {}
    for phase in ("e", "o"):
        edges = crossings(table["time"], table["even" if phase == "e" else "odd"], vdd / 2)
        decided = [latched_bits(table["time"], table[f"q{phase}{index}"], edges, vdd) for index in range(3)]
        symbols = thermometer_symbols(*decided)
        for edge, symbol in zip(edges[:-1], symbols):
            index = int(round((edge - centre) / UI))
            if 0 <= index < len(sent):
                received[index] = int(symbol)
    first, last = framed_span(received, WARMUP_SYMBOLS, len(sent))
    groups = (last - first) // 4
    checked = range(first, first + 4 * groups)
    stream = [max(received[index], 0) for index in checked]
    print(f"symbols = {len(stream)}")
    print(f"symbol_errors = {sum(1 for index in checked if received[index] != sent[index])}")
    print(f"bubbles = {sum(1 for index in checked if received[index] < 0)}")
    print(f"slip = {(first - min(received)) % 16}")
    print(f"latency_ui = {(centre - FIRST_CK0) / UI:.2f}")
    outcome = rtl.lane_rx(stream, flags[first // 4: first // 4 + groups], folder / "rtl_rx")
    print(f"bits = {outcome['bits']}")
    print(f"errors = {outcome['errors']}")

    # ENERGY
    start, end = FIRST_CK0 + WORDS // 2 * WORD, FIRST_CK0 + WORDS * WORD
    power = {name: average_power(table["time"], -table[name], vdd, start, end)
             for name in ("txd", "rxd", "stx", "srx", "bias")}
    for name, value in power.items():
        print(f"power_{name}_mw = {value * 1e3:.3f}")
    energy = energy_pj_per_bit(power["txd"] + power["rxd"] + power["bias"], power["stx"] + power["srx"])
    print(f"energy_pj_per_bit = {energy:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, RtlError, OSError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
