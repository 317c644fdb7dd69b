# Eyes at the slicer input of one lane run, from the link model and from the transistor waveform.
# usage: python3 doc/plots/eyes.py LANE_FOLDER PNG --run "NAME"  (LANE_FOLDER is the lane bench's corner folder)
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import lane_run  # noqa: E402
from model.agreement import sampled_values  # noqa: E402
from simulation import lane, rtl, spice  # noqa: E402
from simulation.waveform import UI, crossings, sample  # noqa: E402

POINTS = 97  # per trace of two UI


def fold(time, values, instants, points=POINTS):
    """Traces of a waveform from one UI before to one UI after each instant, on a common grid."""
    offsets = np.linspace(-UI, UI, points)
    at = np.asarray(instants, dtype=float)[:, None] + offsets[None, :]
    return offsets, sample(time, values, at.ravel()).reshape(at.shape)


def sampling_instants(table, vdd, start):
    """Rising ck_even and ck_odd edges from `start` to one UI before the end of the record."""
    edges = np.concatenate([crossings(table["time"], table[name], vdd / 2) for name in ("even", "odd")])
    edges = np.sort(edges[(edges >= start) & (edges <= table["time"][-1] - UI)])
    if len(edges) < 8:
        raise lane_run.RunError(f"only {len(edges)} sampling edges lie in the checked run")
    return edges


def model_traces(values, sent, instants, launch):
    """The model's slicer input for the symbols sent, at the transistor run's sampling instants.

    Symbol 0 of the run leaves SETTLE_WORDS words before the launch that the lane bench measures,
    and the symbols before it count as symbol 0, as in the lane's own comparison.
    """
    per_ui = int(values["per_ui"][0])
    pulse = values["pulse_uv"] * 1e-6
    quiet = -(-len(pulse) // per_ui)
    sequence = np.concatenate([np.zeros(quiet, dtype=int), sent])
    shift = -launch + (4 * lane.SETTLE_WORDS + quiet) * UI
    offsets = np.linspace(-UI, UI, POINTS)
    at = (np.asarray(instants)[:, None] + shift + offsets[None, :]).ravel()
    wave = sampled_values(sequence, at, pulse, per_ui, values["weights_milli"] / 1e3, values["offset_uv"][0] * 1e-6)
    return offsets, wave.reshape(len(instants), POINTS)


def panel(axes, offsets, traces, thresholds, title):
    axes.plot(1e12 * offsets, 1e3 * traces.T, color="tab:blue", linewidth=0.4, alpha=0.25)
    for threshold in thresholds:
        axes.axhline(1e3 * threshold, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(0.0, color="black", linewidth=0.6)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("time from the sampling edge (ps)")
    axes.set_xlim(-1e12 * UI, 1e12 * UI)
    axes.grid(alpha=0.3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--run", required=True, help="the run named in the title")
    arguments = parser.parse_args()
    folder = arguments.folder

    # RUN FILES
    found = lane_run.figures(folder)
    release, low, middle, high, transistor, model = lane_run.required(
        found, "lane_release_ps", "vref_low", "vref_middle", "vref_high", "transistor_margin_mv", "model_margin_mv")
    vdd = lane_run.supply(folder)
    channel, values = lane_run.frontend(folder)
    sent = np.array([symbol for word, _ in rtl.read_tx(folder / "lane" / "rtl_tx" / "tx.txt") for symbol in word])
    table = spice.read_table(folder / "lane" / "lane" / "lane.txt", lane.lane_record()[1])

    # TRANSISTOR EYE
    launch = lane.launch_time(table, vdd)
    instants = sampling_instants(table, vdd, launch + 1e-12 * release)
    offsets, measured = fold(table["time"], table["outp"] - table["outn"], instants)
    references = [np.mean(sample(table["time"], table[f"refp{k}"] - table[f"refn{k}"], instants)) for k in range(3)]

    # MODEL EYE
    _, predicted = model_traces(values, sent, instants, launch)
    codes = np.array([low, middle, high], dtype=int)
    thresholds = values["refdac_uv"][codes] * 1e-6

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True, dpi=90)
    panel(left, offsets, predicted, thresholds, f"link model, smallest sampled margin {model:.1f} mV")
    panel(right, offsets, measured, references,
          f"transistor lane, smallest sampled margin {transistor:.1f} mV")
    left.set_ylabel("outp - outn (mV)")
    figure.suptitle(f"Slicer input, {channel} channel, {folder.name}, {len(instants)} sampling edges "
                    f"({arguments.run})", fontsize=9)
    figure.tight_layout()
    lane_run.save(figure, arguments.png)
    print(f"{arguments.png}: {len(instants)} sampling edges, thresholds {np.round(1e3 * thresholds, 1)} mV "
          f"(model) and {np.round(1e3 * np.array(references), 1)} mV (transistors)")


if __name__ == "__main__":
    try:
        main()
    except (lane_run.RunError, rtl.RtlError, spice.SimulationError, ValueError, OSError) as failure:
        raise SystemExit(f"eyes: {failure}")
