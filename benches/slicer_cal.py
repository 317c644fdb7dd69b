#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from simulation import spice  # noqa: E402
from simulation.calibration import CalibrationError, calibrate, trim_code  # noqa: E402
from simulation.offsets import largest_magnitude, ones_count, settling_time, toggle_offset  # noqa: E402
from simulation.spice import Corner, SimulationError  # noqa: E402
from simulation.waveform import MeasurementError, crossings, latched_bits, sample  # noqa: E402

CELLS = ["pad", "txdrv", "ctle", "refdac", "slicer", "bias"]
PERIOD = 1 / 600e6
EDGE = 40e-12
FIRST_EDGE = 0.5e-9
DECISIONS = 16
WARMUP = 1
BOOST = 4  # ctle_boost at reset
ZERO_CODE = 64
WAIT = 1e-6  # 75 core cycles
FAR_END_STEP = 0.104  # far-end level step, long channel, 330 mV level target
THRESHOLDS = ("low", "middle", "high")
SLICERS = [f"{phase}_{name}" for phase in ("even", "odd") for name in THRESHOLDS]
# Each product slicer's place in the receiver: its clock and its refdac.
PLACES = [("ck_even", k) for k in range(3)] + [("ck_odd", k) for k in range(3)]
# The slicer beyond the trim range sits on the middle refdac and ck_even, beside the even middle slicer.
FAR_PLACE = ("ck_even", 1)
FAR_DEVICE = "XMSP"
FAR_LENGTH = "0.4u"  # 0.13u in the product slicer
MAX_STEP = 25e-12
MOVE_AFTER = 0.3e-9  # pad moves this long after a decision edge, once the latch has integrated
HOLD = 0.35e-9  # pad holds its probe level this long before the decision edge
SEARCH_SPAN = 0.048
SEARCH_RUNS = 6
CORRECTION = 0.008  # largest shift of an aim from the level read in the run before


def bits(value, width=7):
    return [(value >> index) & 1 for index in range(width)]


# NETLIST

def far_slicer(netlist):
    """A copy of the slicer whose signal transistor XMSP is drawn FAR_LENGTH long, which weakens
    one side of the pair by far more than the trim can restore."""
    found = re.search(r"^\.subckt\s+slicer\s.*?^\.ends\b[^\n]*", netlist, re.S | re.M | re.I)
    if not found:
        raise SimulationError("the netlist holds no slicer subcircuit")
    text = re.sub(r"^(\.subckt\s+)slicer\b", r"\1slicer_far", found.group(0), flags=re.I | re.M)
    device = re.search(rf"^{FAR_DEVICE}\s[^\n]*", text, re.M | re.I)
    if not device or not re.search(r"\sl\s*=\s*\S+", device.group(0)):
        raise SimulationError(f"the slicer has no device {FAR_DEVICE} with a length")
    line = re.sub(r"(\sl\s*=\s*)\S+", rf"\g<1>{FAR_LENGTH}", device.group(0).split("$")[0].rstrip())
    return text.replace(device.group(0), line)


def receiver(dq_rx):
    """The receiver level with the CTLE outputs, vcm and one refdac's outputs brought out as ports,
    so the slicer beyond the trim range can sit on them beside the product slicers."""
    header = re.search(r"^\.subckt\s+dq_rx\s[^\n]*\n", dq_rx, re.M)
    end = re.search(r"^\.ends\s+dq_rx\b[^\n]*", dq_rx, re.M)
    if not header or not end:
        raise SimulationError("cells/dq_rx.spice has no dq_rx subcircuit")
    _, threshold = FAR_PLACE
    return (dq_rx[:header.start()] + header.group(0).replace("dq_rx", "dq_rx_cal", 1)
            + f"+ outp outn vcm refp{threshold} refn{threshold}\n" + dq_rx[header.end():end.start()] + ".ends dq_rx_cal\n")


def deck(corner, title, sources, control, tail=(), boost=BOOST):
    """One bench deck. Every run has the same devices in the same order and differs only in its
    sources and analyses, so a seed draws the same mismatch in each. Devices that only one run
    needs go in `tail`, after all the others, where they leave the earlier draws alone."""
    netlist = spice.cells_netlist(CELLS, os.environ.get("SIGNOFF_NETLIST"))
    head = spice.header(corner, os.environ.get("SIGNOFF_HEADER"))
    if "sg13g2_stdcell" not in head:
        head += f".include {spice.STDCELLS}\n"
    refdac_bits = " ".join(f"r{k}_{i}" for k in range(3) for i in range(7))
    trim_bits = " ".join(f"t{s}_{i}" for s in range(6) for i in range(7))
    outputs = " ".join(f"q{s}" for s in range(6))
    lines = [title, head, netlist, far_slicer(netlist), receiver((ROOT / "cells" / "dq_rx.spice").read_text()),
             "* SUPPLIES",
             "Vrx vdd_rx 0 {vdd}", "Vbias vdd_bias 0 {vdd}", "Vbench vdd_bench 0 {vdd}", "",
             "* FAR END",
             "* The far end's back termination, as the transmitter's own pull-down.",
             "XRFAR far pad 0 rppd w=40u l=5.8u b=0 m=1", "",
             "* CLOCKS",
             "Xbufe ck_even cke vdd_bench 0 sg13g2_buf_4", "Xbufo ck_odd cko vdd_bench 0 sg13g2_buf_4", "",
             "* RECEIVER",
             f"Xrx pad vref_pad bias_ctle {' '.join('vdd_rx' if bit else '0' for bit in bits(boost, 3))} "
             f"ck_even ck_odd cal rx_outp rx_outn rx_vcm rx_refp rx_refn {refdac_bits} {trim_bits} {outputs} vdd_rx 0 dq_rx_cal",
             "Xbias bias_ctle bias_strobe vref_pad vdd_bias 0 bias", "",
             "* DESERIALISER INPUTS"]
    lines += [f"Xload{s} qload{s} q{s} vdd_rx 0 sg13g2_inv_1" for s in range(6)]
    lines += ["", "* BENCH SOURCES"] + sources + ["", *tail]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_sources(running):
    """600 MHz into the kit buffers. The sources are sine waves because a PULSE corner makes ngspice
    collapse its time step at every edge, which tripled the run time; the buffers square them up."""
    if not running:
        return ["Vcke cke 0 0", "Vcko cko 0 0"]
    return [f"Vcke cke 0 SIN({{vdd/2}} {{vdd/2}} {1 / PERIOD:.6e} {FIRST_EDGE:.6e} 0 -90)",
            f"Vcko cko 0 SIN({{vdd/2}} {{vdd/2}} {1 / PERIOD:.6e} {FIRST_EDGE + PERIOD / 2:.6e} 0 -90)"]


def static_sources(vdd, cal, codes, positions, far=None):
    """Rails for cal, the refdac codes and the seven trims (trim bits as rails)."""
    lines = [f"Vcal cal 0 {vdd if cal else 0:g}"]
    for k, code in enumerate(codes):
        lines += [f"Vr{k}_{i} r{k}_{i} 0 {vdd * bit:g}" for i, bit in enumerate(bits(code))]
    for s, position in enumerate(positions):
        lines += [f"Vt{s}_{i} t{s}_{i} 0 {vdd * bit:g}" for i, bit in enumerate(bits(trim_code(position)))]
    if far is not None:
        lines.append(far)
    return lines


def reference_nodes():
    """refp and refn of each refdac; the one the slicer beyond the trim range shares is a port."""
    _, shared = FAR_PLACE
    return [("rx_refp", "rx_refn") if k == shared else (f"xrx.refp{k}", f"xrx.refn{k}") for k in range(3)]


def edges_of(table, name, vdd):
    return crossings(table["time"], table[name], vdd / 2)


# DC TRANSFER AND WORKING CODES

def transfer(corner, folder):
    """The CTLE's differential output against the far-end source, and the refdac's ends and middle."""
    vdd = corner.vdd
    sources = clock_sources(False) + static_sources(vdd, False, [0, ZERO_CODE, 127], [0] * 7) + ["Vfar far 0 0"]
    control = ["dc Vfar 0 0.8 0.02",
               "wrdata transfer.txt v(pad) v(rx_outp)-v(rx_outn) "
               + " ".join(f"v({p})-v({n})" for p, n in reference_nodes())
               + " v(rx_vcm) (v(rx_refp)+v(rx_refn))/2"]
    spice.run(deck(corner, f"maeslice slicer calibration transfer, corner {corner.name}", sources, control),
              folder, "transfer")
    table = spice.read_table(folder / "transfer.txt", ["pad", "diff", "code0", "code64", "code127", "vcm", "centre"])
    table["far"] = table.pop("time")
    if np.any(np.diff(table["diff"]) <= 0) or np.any(np.diff(table["pad"]) <= 0):
        raise SimulationError("the CTLE's output is not monotonic in the pad level")
    return table


def working_codes(table):
    """Refdac codes nearest the CTLE output at the middles of the far-end levels."""
    zero = float(np.mean(table["code64"]))
    lsb = float(np.mean(table["code127"] - table["code0"])) / 127
    codes, targets = [], []
    for k in range(3):
        level = (k + 0.5) * FAR_END_STEP
        if not table["pad"][0] <= level <= table["pad"][-1]:
            raise SimulationError(f"pad level {level} V lies outside the transfer sweep")
        target = float(np.interp(level, table["pad"], table["diff"]))
        code = ZERO_CODE + int(round((target - zero) / lsb))
        if not 0 <= code <= 127:
            raise SimulationError(f"threshold {THRESHOLDS[k]} needs refdac code {code}, outside 0..127")
        codes.append(code)
        targets.append(zero + (code - ZERO_CODE) * lsb)
    return codes, targets, lsb


# STEP 1: REFERENCES TO THE ZERO CODE AND BACK

def settling(corner, folder, codes, lsb):
    """Refdacs from the working codes to code 64 and back, their code bits driven through kit
    buffers, with cal asserted and the slicer clocks idle. Returns the longest time to settle
    within one LSB."""
    vdd = corner.vdd
    first, second, stop = 20e-9, 20e-9 + WAIT, 20e-9 + 2 * WAIT
    sources = clock_sources(False) + ["Vfar far 0 0", f"Vcal cal 0 {vdd:g}"]
    sources += [f"Vt{s}_{i} t{s}_{i} 0 0" for s in range(7) for i in range(7)]
    buffers = ["* REGISTER OUTPUTS"]
    for k, code in enumerate(codes):
        for i, (old, new) in enumerate(zip(bits(code), bits(ZERO_CODE))):
            a, b = vdd * old, vdd * new
            sources.append(f"Vcr{k}_{i} cr{k}_{i} 0 PWL(0 {a:g} {first:.6e} {a:g} {first + EDGE:.6e} {b:g} "
                           f"{second:.6e} {b:g} {second + EDGE:.6e} {a:g})")
            buffers.append(f"Xbufr{k}_{i} r{k}_{i} cr{k}_{i} vdd_bench 0 sg13g2_buf_1")
    control = [f"tran 1n {stop:.6e} 0 20n",
               "wrdata settle.txt " + " ".join(f"v({p})-v({n})" for p, n in reference_nodes())]
    spice.run(deck(corner, f"maeslice refdac settling, corner {corner.name}", sources, control, buffers),
              folder, "settle")
    table = spice.read_table(folder / "settle.txt", ["r0", "r1", "r2"])
    into = table["time"] < second
    back = table["time"] >= second
    worst = 0.0
    for k in range(3):
        to_zero = settling_time(table["time"][into], table[f"r{k}"][into], first, lsb, 50e-9)
        to_work = settling_time(table["time"][back], table[f"r{k}"][back], second, lsb, 50e-9)
        worst = max(worst, to_zero, to_work)
    return worst


# STEP 2: THE SEARCH

def transient(stop):
    # The latch's decision moves by up to 3 mV with steps of 40 ps or more, and by 0.3 mV at 25 ps.
    return f"tran 20p {stop:.6e} 0 {MAX_STEP:.3e}"


def far_instance():
    clock, _ = FAR_PLACE
    trims = " ".join(f"t6_{i}" for i in range(7))
    return ["* SLICER BEYOND THE TRIM RANGE",
            f"Xsfar rx_outp rx_outn rx_refp rx_refn rx_vcm {clock} cal {trims} qfar qbfar vdd_rx 0 slicer_far",
            "Xloadfar qloadfar qfar vdd_rx 0 sg13g2_inv_1"]


class Evaluator:
    """evaluate(positions) for the search: one short transient from the operating point with cal
    asserted, every refdac at code 64 and the pad idle, counting the ones of each slicer."""

    def __init__(self, corner, folder):
        self.corner, self.folder, self.runs = corner, folder, 0
        self.first_edge = None

    def __call__(self, positions):
        vdd = self.corner.vdd
        self.runs += 1
        name = f"evaluate{self.runs}"
        stop = FIRST_EDGE + PERIOD * (0.75 + WARMUP + DECISIONS) + 0.6e-9  # after the buffer delay
        sources = clock_sources(True) + static_sources(vdd, True, [ZERO_CODE] * 3, positions, "Vfar far 0 0")
        probes = " ".join(f"v(q{s})" for s in range(6)) + " v(qfar) v(ck_even) v(ck_odd)"
        control = [transient(stop), f"wrdata {name}.txt {probes}"]
        spice.run(deck(self.corner, f"maeslice calibration step, corner {self.corner.name}", sources, control,
                       far_instance()), self.folder, name)
        table = spice.read_table(self.folder / f"{name}.txt", [f"q{s}" for s in range(6)] + ["qfar", "even", "odd"])
        clocks = {"ck_even": edges_of(table, "even", vdd), "ck_odd": edges_of(table, "odd", vdd)}
        self.first_edge = clocks["ck_even"][0] if len(clocks["ck_even"]) else None
        outputs = [f"q{s}" for s in range(6)] + ["qfar"]
        counts = [ones_count(table["time"], table[output], clocks[clock], vdd, WARMUP, DECISIONS)
                  for output, (clock, _) in zip(outputs, PLACES + [FAR_PLACE])]
        print(f"# step {self.runs}: positions {list(positions)}, ones {counts}")
        return counts


# OFFSETS AT THE OPERATING POINTS

def probe_run(corner, folder, name, table, codes, targets, positions, probes, first):
    """One transient with cal released in which each slicer decides once at its own probe level.

    The slicers decide in turn, even and odd alternating half a period apart, and the far-end
    source moves the pad to the next probe just after each decision. The CTLE runs at boost code 0
    here: its DC operating point does not depend on the code, but at the reset code its peaking
    leaves about 10 mV of slow tail 2 ns after a move between thresholds. The level is read at
    each decision rather than assumed. Returns (level, decision) for each slicer, the level being
    (outp - outn) - (refp - refn) at its clock edge.
    """
    vdd = corner.vdd
    order = [0, 3, 1, 4, 2, 5]  # even and odd slicer of each pair in turn
    moments = [first + PERIOD + turn * PERIOD / 2 for turn in range(6)]

    def far(s):
        return float(np.interp(targets[PLACES[s][1]] + probes[s], table["diff"], table["far"]))

    points = [(0.0, far(order[0]))]
    for turn in range(1, 6):
        points += [(moments[turn - 1] + MOVE_AFTER, far(order[turn - 1])), (moments[turn] - HOLD, far(order[turn]))]
    stop = moments[-1] + PERIOD + 0.4e-9  # the next edge reads the last decision
    pwl = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    sources = clock_sources(True) + static_sources(vdd, False, codes, list(positions), f"Vfar far 0 PWL({pwl})")
    recorded = (" ".join(f"v(q{s})" for s in range(6)) + " v(ck_even) v(ck_odd) v(rx_outp)-v(rx_outn) "
                + " ".join(f"v({p})-v({n})" for p, n in reference_nodes()))
    spice.run(deck(corner, f"maeslice slicer offsets, corner {corner.name}", sources,
                   [transient(stop), f"wrdata {name}.txt {recorded}"], boost=0), folder, name)
    wave = spice.read_table(folder / f"{name}.txt", [f"q{s}" for s in range(6)] + ["even", "odd", "diff", "r0", "r1", "r2"])
    clocks = {"ck_even": edges_of(wave, "even", vdd), "ck_odd": edges_of(wave, "odd", vdd)}
    found = [None] * 6
    for turn, s in enumerate(order):
        clock, k = PLACES[s]
        edges = clocks[clock]
        index = int(np.argmin(np.abs(edges - moments[turn])))
        if abs(edges[index] - moments[turn]) > PERIOD / 4 or index + 1 >= len(edges):
            raise MeasurementError(f"{name}: no {clock} edge near {moments[turn] * 1e9:.2f} ns")
        decided = latched_bits(wave["time"], wave[f"q{s}"], edges[index:index + 2], vdd)[0]
        at = edges[index]
        level = float(sample(wave["time"], wave["diff"], [at])[0] - sample(wave["time"], wave[f"r{k}"], [at])[0])
        found[s] = (level, bool(decided))
    return found


def offset_search(corner, folder, label, table, codes, targets, positions, first):
    """Offsets of the six slicers at their pairs' operating points, by bisection on the pad level.

    Every decision brackets the offset, so each run probes the middle of the bracket, less the
    difference between the level aimed at and the level read in the run before. The offset is the
    toggle level of all the decisions together; one outside +-SEARCH_SPAN raises.
    """
    seen = [[] for _ in range(6)]
    correction = [0.0] * 6
    for run in range(SEARCH_RUNS):
        probes = []
        for s in range(6):
            below = [level for level, high in seen[s] if not high] + [-SEARCH_SPAN]
            above = [level for level, high in seen[s] if high] + [SEARCH_SPAN]
            probes.append((max(below) + min(above)) / 2)
        aimed = [probe - shift for probe, shift in zip(probes, correction)]
        found = probe_run(corner, folder, f"{label}{run + 1}", table, codes, targets, positions, aimed, first)
        for s, (level, high) in enumerate(found):
            seen[s].append((level, high))
            correction[s] = float(np.clip(level - aimed[s], -CORRECTION, CORRECTION))
    offsets = []
    for s in range(6):
        levels, decisions = zip(*seen[s])
        try:
            offsets.append(toggle_offset(levels, decisions, tolerance=0.3))
        except MeasurementError as failure:
            raise MeasurementError(f"{label} offset of {SLICERS[s]}: {failure} (levels {np.round(levels, 4)}, "
                                   f"decisions {[int(d) for d in decisions]})") from None
    return offsets


def main():
    corner = Corner.from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cal" / corner.name))
    folder.mkdir(parents=True, exist_ok=True)

    # WORKING CODES
    table = transfer(corner, folder)
    codes, targets, lsb = working_codes(table)
    for name, code in zip(THRESHOLDS, codes):
        print(f"vref_{name} = {code}")
    print(f"refdac_lsb_mv = {lsb * 1e3:.3f}")
    # The signal pair works at the CTLE's common mode and the reference pair at the refdac's centre.
    print(f"ctle_common_mode_mv = {table['vcm'][0] * 1e3:.1f}")
    print(f"refdac_centre_mv = {table['centre'][0] * 1e3:.1f}")

    # STEP 1: REFERENCES TO CODE 64 AND BACK
    settle = settling(corner, folder, codes, lsb)
    print(f"refdac_settle_ns = {settle * 1e9:.1f}")

    # STEP 2: CALIBRATION
    evaluate = Evaluator(corner, folder)
    positions, failed = calibrate(evaluate, DECISIONS, slicers=7)
    print(f"calibration_steps = {evaluate.runs}")

    # OFFSETS BEFORE AND AFTER TRIM
    if evaluate.first_edge is None:
        raise MeasurementError("the calibration steps gave no ck_even edge")
    before = offset_search(corner, folder, "before", table, codes, targets, [0] * 7, evaluate.first_edge)
    after = offset_search(corner, folder, "after", table, codes, targets, positions, evaluate.first_edge)

    for name, position, dead, old, new in zip(SLICERS, positions, failed, before, after):
        print(f"offset_before_{name}_mv = {old * 1e3:.2f}")
        print(f"offset_after_{name}_mv = {new * 1e3:.2f}")
        print(f"position_{name} = {position}")
        print(f"trim_{name} = {trim_code(position)}")
        print(f"failed_{name} = {int(dead)}")
    print(f"residual_mv = {largest_magnitude(after) * 1e3:.2f}")
    print(f"unreachable_flagged = {int(failed[6])}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, CalibrationError, OSError) as failure:
        print(f"slicer_cal failed: {failure}", file=sys.stderr)
        sys.exit(1)
