#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# FIGURES RECORDED PER BENCH
# Every figure stays in the bench's log beside the table.
RECORDED = {
    "ctle_ac": ["boost_top_db", "boost_low_db", "power_mw"],
    "slicer_trim": ["range_mv", "step_max_mv", "offset0_mv"],
    "slicer_timing": ["ckq_5mv_ps", "hold_ok"],
    "driver_levels": ["lvl_trim", "lvl_top", "full_scale_mv", "rlm"],
    "refdac_kick": ["kick_mv", "kick_single_mv", "settle_ns"],
    "refdac_dc": ["step_max_mv", "range_pos_mv", "range_neg_mv"],
    "bias_startup": ["ctle_up_ns", "vref_pad_mv", "strobe_unit_ua", "bias_power_mw"],
    "ser4_timing": ["margin_min_ps", "bit_errors", "latency_ps"],
    "dline_sweep": ["range_ps", "step_max_ps", "spacing_ps", "skew_range_pos_ps", "skew_range_neg_ps",
                    "skew_step_max_ps"],
    "strobe": ["lvl_trim", "lvl_top", "spacing_reset_ps", "duty_error_reset_ps", "skew_code",
               "duty_error_trimmed_ps"],
}


def figures(text, bench):
    """Figures of a `signoff sim` report as {name: printed value}, from the line 'BENCH CORNER: a=1, b=2'."""
    for line in text.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            body = line.split(": ", 1)[1]
            found = dict(re.findall(r"([A-Za-z_]\w*)=(\S+?)(?:,\s|$)", body))
            if found:
                return found
    return {}


def rows(text):
    """(row, status and figure) for every row line of a `signoff sim` report."""
    return re.findall(r"^row (\S+?), (.+)$", text, re.M)


def bench_source(name, config):
    """(configuration, bench) of a --bench argument: BENCH runs from `config`, OTHER.toml:BENCH from OTHER.toml."""
    if ":" not in name:
        return config, name
    other, bench = name.rsplit(":", 1)
    if not other.endswith(".toml") or not bench:
        raise ValueError(f"--bench {name!r} is neither BENCH nor CONFIG.toml:BENCH")
    return other, bench


def run(config, bench, corner, out, at, samples):
    """One bench at one corner, through signoff sim; returns its outcome as a dict."""
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    if at:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (out / f"{bench}_{corner}.log").write_text(text + f"signoff sim exit status {done.returncode}\n")
    return outcome_of(bench, corner, text, done.returncode)


def outcome_of(bench, corner, text, status):
    """Outcome of one run from its report and exit status: ran, missed a row, or did not run."""
    found = figures(text, bench)
    judged = rows(text)
    if not found:
        reasons = [line for line in text.splitlines() if re.search(r"exited with|failed:|Error", line)]
        outcome = "did not run: " + (reasons[0] if reasons else f"signoff sim exited with {status}")
    elif any(not state.startswith("met") for _, state in judged):
        outcome = "missed a row"
    elif status != 0:
        outcome = f"did not run: signoff sim exited with {status}"
    else:
        outcome = "ran"
    return {"bench": bench, "corner": corner, "outcome": outcome, "figures": found, "rows": judged}


def recorded(out, bench, corner):
    """The outcome of an earlier run, from the log that it left."""
    text = (out / f"{bench}_{corner}.log").read_text()
    status = re.search(r"^signoff sim exit status (-?\d+)$", text, re.M)
    if not status:
        raise ValueError(f"{bench} at {corner}: the log has no exit status")
    return outcome_of(bench, corner, text, int(status.group(1)))


def table(results, title, conditions):
    lines = [f"# {title}", "", conditions, "",
             "| bench | corner | outcome | rows | figures |", "|---|---|---|---|---|"]
    for result in results:
        judged = "<br>".join(f"{name}: {status}" for name, status in result["rows"]) or "none"
        names = RECORDED.get(result["bench"], list(result["figures"]))
        shown = ", ".join(f"{name} = {result['figures'][name]}" for name in names if name in result["figures"])
        lines.append(f"| {result['bench']} | {result['corner']} | {result['outcome'].replace('|', '/')} | "
                     f"{judged.replace('|', '/')} | {shown or 'none'} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="block benches at corners outside the locked list")
    parser.add_argument("config")
    parser.add_argument("--corner", action="append", required=True, help="a corner of the configuration")
    parser.add_argument("--bench", action="append", required=True,
                        help="a bench of the configuration, or CONFIG.toml:BENCH for one of another")
    parser.add_argument("--at", help="conditions passed to signoff sim, e.g. temp=105")
    parser.add_argument("--samples", type=int, help="mismatch samples for rows that have any")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--conditions", required=True, help="a sentence that states the corners")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, each one ngspice at a time")
    parser.add_argument("--from-logs", action="store_true", help="write the table from the logs of an earlier run")
    arguments = parser.parse_args()

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    benches = [bench_source(name, arguments.config) for name in arguments.bench]
    jobs = [(config, bench, corner) for corner in arguments.corner for config, bench in benches]
    if arguments.from_logs:
        results = [recorded(out, bench, corner) for _, bench, corner in jobs]
    else:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda job: run(job[0], job[1], job[2], out, arguments.at, arguments.samples),
                                    jobs))
    (out / "results.md").write_text(table(results, arguments.title, arguments.conditions))
    for result in results:
        print(f"{result['bench']} {result['corner']}: {result['outcome']}")
    sys.exit(0 if all(result["outcome"] == "ran" for result in results) else 1)


if __name__ == "__main__":
    main()
