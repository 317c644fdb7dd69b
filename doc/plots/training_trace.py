# Training of the byte logic on the front end of one lane run: step and codes against core cycles.
# usage: python3 doc/plots/training_trace.py LANE_FOLDER PNG --run "NAME"  (builds a traced logic bench in build/plots)
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import lane_run  # noqa: E402
from simulation import lane, rtl  # noqa: E402

MONITOR = Path(__file__).resolve().parent / "training_monitor.sv"
BUILD = lane_run.ROOT / "build" / "plots" / "trace"
FIELDS = ("cycle", "step", "waiting", "drive", "dly", "skew", "slip", "vref_low", "vref_middle", "vref_high",
          "cal_busy", "cal_pair", "trim_even", "trim_odd")
STEPS = ("idle", "calibration", "search", "skew", "framing")


def traced_bench(jobs):
    """The logic bench with the monitor bound into train_seq, built again when a source is newer."""
    binary = BUILD / "logic_tb.obj" / "logic_tb"
    sources = [*rtl.LOGIC_BENCH, MONITOR]
    if not binary.exists() or any(path.stat().st_mtime > binary.stat().st_mtime for path in sources):
        rtl.verilate(BUILD, sources, "logic_tb", "logic_tb", jobs)
    return binary


def read_trace(output):
    """Rows of the monitor's lines as an integer array, one column per name in FIELDS."""
    rows = []
    for line in output.splitlines():
        if not line.startswith("training_trace"):
            continue
        fields = line.split()[1:]
        if len(fields) != len(FIELDS) or not all(field.isdigit() for field in fields):
            raise lane_run.RunError(f"garbled trace line {line!r}")
        rows.append([int(field) for field in fields])
    if not rows:
        raise lane_run.RunError("the bench printed no training trace")
    trace = np.array(rows)
    if np.any(np.diff(trace[:, 0]) <= 0):
        raise lane_run.RunError("the trace's cycles do not rise")
    return {name: trace[:, index] for index, name in enumerate(FIELDS)}


def step_spans(trace):
    """Each step shown, with the core cycle it began and the one where the next began, in order."""
    steps, cycles = trace["step"], trace["cycle"]
    spans = []
    for index, step in enumerate(steps):
        if step and (index == 0 or steps[index - 1] != step):
            later = np.flatnonzero(steps[index:] != step)
            if not len(later):
                raise lane_run.RunError("training did not end inside the trace")
            spans.append((int(step), int(cycles[index]), int(cycles[index + later[0]])))
    if not spans:
        raise lane_run.RunError("the trace shows no training step")
    return spans


def signed_trim(word):
    return np.where(word & 64, -(word & 63), word & 63)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--jobs", type=int, default=2, help="Verilator compile jobs")
    arguments = parser.parse_args()

    # TRAINING AS THE LANE RAN IT
    channel, _ = lane_run.frontend(arguments.folder)
    frontend = arguments.folder / "lane" / f"frontend_{channel}.txt"
    printed = lane_run.required(lane_run.figures(arguments.folder), "dly", "skew", "slip", "vref_low",
                                "vref_middle", "vref_high")
    binary = traced_bench(arguments.jobs)
    result = rtl.run_binary(binary, f"+frontend={frontend.resolve()}", "+latency=0", "+noise_seed=1",
                            f"+release_ps={int(round(lane.RELEASE * 1e12))}", "+phase_ps=0", timeout=900)
    if result.returncode != 0:
        raise rtl.RtlError(f"logic bench failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    codes = rtl.training_dict(rtl.results(result.stdout, ("bench_end", *rtl.TRAINING_LINES)))
    trace = read_trace(result.stdout)
    trained = [codes["dly"], codes["skew"], codes["slip"], *codes["vref"][0]]
    if trained != [int(value) for value in printed]:
        raise lane_run.RunError(f"training gave {trained}, the lane printed {[int(value) for value in printed]}")

    # The trace's steps run from one step's first cycle to the next one's, and the bench counts
    # framing without its wait for the confirm bit, so only the first three must agree exactly.
    spans = step_spans(trace)
    counted = [last - first for _, first, last in spans]
    if counted[:3] != [codes["cycles"][name] for name in rtl.STEPS[:3]]:
        raise lane_run.RunError(f"the trace's steps last {counted}, the bench counted {codes['cycles']}")

    # PLOT
    start = spans[0][1]
    cycles = (trace["cycle"] - start) / 1e3
    figure = plt.figure(figsize=(7.0, 6.6), dpi=90)
    grid = figure.add_gridspec(4, 1, height_ratios=(1.0, 1.0, 1.2, 1.2))
    steps_axis = figure.add_subplot(grid[0])
    trims_axis = figure.add_subplot(grid[1])
    vref_axis = figure.add_subplot(grid[2], sharex=steps_axis)
    codes_axis = figure.add_subplot(grid[3], sharex=steps_axis)

    steps_axis.step(cycles, trace["step"], where="post", color="black")
    steps_axis.set_yticks(range(len(STEPS)), STEPS, fontsize=7)
    steps_axis.set_ylim(-0.5, len(STEPS) - 0.2)
    for step, first, last in spans:
        steps_axis.text((first - start) / 1e3 + 0.5, step + 0.2, f"{last - first}", fontsize=7)

    calibrating = trace["cal_busy"] == 1
    for pair in range(3):
        chosen = calibrating & (trace["cal_pair"] == pair)
        trims_axis.step(cycles[chosen], signed_trim(trace["trim_even"][chosen]), where="post", linewidth=0.8,
                        label=f"{('low', 'middle', 'high')[pair]}")
    trims_axis.set_ylabel("lane 0 even trim", fontsize=8)
    trims_axis.set_xlabel("core cycles from the start of training (thousands), calibration step", fontsize=8)
    trims_axis.legend(fontsize=6, loc="upper right")

    for name in ("vref_low", "vref_middle", "vref_high"):
        vref_axis.step(cycles, trace[name], where="post", linewidth=0.8, label=name.removeprefix("vref_"))
    vref_axis.set_ylabel("lane 0 vref", fontsize=8)
    vref_axis.legend(fontsize=6, loc="upper right")
    for name in ("dly", "skew", "slip"):
        codes_axis.step(cycles, trace[name], where="post", linewidth=0.8, label=name)
    codes_axis.set_ylabel("code", fontsize=8)
    codes_axis.legend(fontsize=6, loc="upper right")
    codes_axis.set_xlabel("core cycles from the start of training (thousands)", fontsize=8)
    for axis in (steps_axis, trims_axis, vref_axis, codes_axis):
        axis.grid(alpha=0.3)
    steps_axis.set_title(f"Training on the link model's {channel}-channel front end, {arguments.folder.name} "
                         f"({arguments.run})\ndly {codes['dly']}, skew {codes['skew']}, slip {codes['slip']}, "
                         f"lane 0 thresholds {codes['vref'][0]}", fontsize=9)
    figure.tight_layout()
    lane_run.save(figure, arguments.png)
    print(f"{arguments.png}: steps {[(STEPS[step], last - first) for step, first, last in spans]}, "
          f"step cycles printed by the bench {codes['cycles']}")


if __name__ == "__main__":
    try:
        main()
    except (lane_run.RunError, rtl.RtlError, ValueError, OSError) as failure:
        raise SystemExit(f"training_trace: {failure}")
