"""Datasheet plots and tables from the run folders of a signoff run.

Usage: .venv/bin/python scripts/datasheet.py [RUN_FOLDER [LABEL]]
RUN_FOLDER defaults to build/signoff/piatrim, as left by `signoff run`, and
LABEL names that run in the text (default: the folder). The
script writes doc/datasheet_figures.md and the PNG files in doc/plots/.
"""

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.fit import fast_delay  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_figures(folder):
    """Figures printed by each run: {(bench, where): {name: value}}."""
    figures = {}
    spec = folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"no run folders under {spec}")
    for run in sorted(spec.glob("*/*")):
        if not run.is_dir():
            continue
        values = {}
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    found = FIGURE_LINE.match(line.strip())
                    if found:
                        values[found[1]] = float(found[2])
        # one thread a run, so the span from the deck to the last file written is its CPU time
        deck = run / "run.sp"
        if "cpu_min" in values:
            values["cpu_s"] = values["cpu_min"] * 60
        elif deck.exists():
            last = max(path.stat().st_mtime for path in run.iterdir())
            values["cpu_s"] = last - deck.stat().st_mtime
        figures[(run.parent.name, run.name)] = values
    return figures


def cpu_table(figures):
    per_bench = defaultdict(list)
    for (bench, _), run in figures.items():
        if "cpu_s" in run:
            per_bench[bench].append(run["cpu_s"])
    lines = ["| Bench | Runs | CPU total (min) | Longest run (min) |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(per_bench):
        times = per_bench[bench]
        total += sum(times)
        lines.append(f"| {bench} | {len(times)} | {sum(times) / 60:.1f} | {max(times) / 60:.1f} |")
    lines.append(f"| all | {sum(len(t) for t in per_bench.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def split_where(where):
    corner = next((name for name in CORNERS if where == name or where.startswith(name + "_")), where)
    rest = where[len(corner):].lstrip("_")
    sample = None
    if "_sample_" in "_" + rest:
        rest, _, sample = ("_" + rest).rpartition("_sample_")
        rest = rest.lstrip("_")
        sample = int(sample)
    params = dict(re.findall(r"([a-z]+)_(-?[0-9.]+)", rest))
    return corner, {key: float(value) for key, value in params.items()}, sample


def save(fig, axes, path):
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_residual(figures, path):
    fig, axes = plt.subplots(figsize=(5.5, 3.2))
    for mode, marker in ((0.0, "o"), (1.0, "s")):
        for index, corner in enumerate(CORNERS):
            values = [run["residual_mv"] for (bench, where), run in figures.items()
                      if bench == "offset" and "residual_mv" in run
                      and split_where(where)[0] == corner and split_where(where)[1].get("lownoise") == mode]
            label = f"{'low-noise' if mode else 'fast'}" if index == 0 else None
            axes.scatter([index + (0.12 if mode else -0.12)] * len(values), values, marker=marker,
                         label=label, color="C1" if mode else "C0")
    axes.axhline(1.5, color="red", linewidth=1, label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("residual offset (mV)")
    axes.set_title("Residual offset after trim, mismatch samples (extracted core)")
    save(fig, axes, path)


def plot_pretrim(figures, path):
    fig, axes = plt.subplots(figsize=(5.5, 3.2))
    for mode in (0.0, 1.0):
        values = [run["offset_mv"] for (bench, where), run in figures.items()
                  if bench == "pretrim" and "offset_mv" in run and split_where(where)[1].get("lownoise") == mode]
        axes.hist(values, bins=10, alpha=0.6, label=f"{'low-noise' if mode else 'fast'} ({len(values)} samples)")
    axes.set_xlabel("offset before trim (mV)")
    axes.set_ylabel("samples")
    axes.set_title("Input offset before trim, tt (extracted core)")
    save(fig, axes, path)


def model_runs(figures):
    return {split_where(where)[0]: run for (bench, where), run in figures.items() if bench == "model"}


def plot_delay(figures, path):
    fig, axes = plt.subplots(figsize=(5.5, 3.2))
    overdrive = np.logspace(np.log10(0.2), np.log10(15), 60)
    points = {"0p3": 0.3, "1": 1.0, "3": 3.0, "10": 10.0}
    for index, (corner, run) in enumerate(sorted(model_runs(figures).items())):
        color = f"C{index}"
        if "delay_fast_ns" in run:
            axes.plot(overdrive, fast_delay(overdrive, run["delay_fast_ns"], run["tau_fast_ns"],
                                            run["knee_fast_mv"]), color=color, label=f"model, {corner}")
        fitted = [(value, run[f"fast_{label}mv_ns"]) for label, value in points.items()
                  if label != "1" and f"fast_{label}mv_ns" in run]
        if fitted:
            axes.scatter(*zip(*fitted), color=color, marker="o", label=f"transistors, fit points")
        if "fast_1mv_ns" in run:
            axes.scatter([1.0], [run["fast_1mv_ns"]], color=color, marker="x", s=60,
                         label="transistors, 1 mV (compared)" if index == 0 else None)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive beyond the trip (mV)")
    axes.set_ylabel("delay, CLK to OUTP (ns)")
    axes.set_title("Fast-mode decision delay (extracted core) and the model")
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_residual_histogram(folder, figures, path):
    fig, (model_axes, transistor_axes) = plt.subplots(1, 2, figsize=(7.5, 3.2), sharex=True)
    bins = np.linspace(0, 1.6, 33)
    for corner in CORNERS:
        record = folder / "spec" / "model" / corner / "residuals.json"
        if not record.exists():
            continue
        residuals = json.loads(record.read_text())
        for mode, style in (("fast", "-"), ("lownoise", "--")):
            model_axes.hist(np.abs(residuals[mode]), bins=bins, histtype="step", linestyle=style,
                            label=f"{corner}, {'low-noise' if mode == 'lownoise' else 'fast'}")
    for mode in (0.0, 1.0):
        values = [run["residual_mv"] for (bench, where), run in figures.items()
                  if bench == "offset" and "residual_mv" in run and split_where(where)[1].get("lownoise") == mode]
        transistor_axes.hist(values, bins=bins, alpha=0.6, label=f"{'low-noise' if mode else 'fast'} ({len(values)} runs)")
    for axes, title in ((model_axes, "model, 1000 calibrations a mode, noise on"),
                        (transistor_axes, "transistors, mismatch samples")):
        axes.axvline(1.5, color="red", linewidth=1, label="limit")
        axes.set_xlabel("residual offset (mV)")
        axes.set_title(title, fontsize=9)
        axes.legend(fontsize=6)
    model_axes.set_ylabel("calibrations")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_trim(figures, path):
    fig, axes = plt.subplots(figsize=(5.5, 3.2))
    codes = np.arange(64)
    for index, (corner, run) in enumerate(sorted(model_runs(figures).items())):
        if "trim_step_mv" not in run:
            continue
        axes.plot(codes, -run["trim_step_mv"] * codes, color=f"C{index}",
                  label=f"{corner}, {run['trim_step_mv']:.3f} mV a step")
        axes.scatter([0, 32], [0, run["trip_trimmed_mv"] - run["trip_mv"]], color=f"C{index}")
    axes.set_xlabel("code on BP")
    axes.set_ylabel("trip shift (mV)")
    axes.set_title("Trim transfer: trim gain times the DAC step (points: trip searches)")
    save(fig, axes, path)


def plot_noise(figures, path):
    fig, axes = plt.subplots(figsize=(5.5, 3.2))
    for offset, (name, label) in ((-0.15, ("fast_mv", "fast")), (0.15, ("lownoise_mv", "low-noise"))):
        values = [next((run[name] for (bench, where), run in figures.items()
                        if bench == "noise" and split_where(where)[0] == corner and name in run), np.nan)
                  for corner in CORNERS]
        axes.bar(np.arange(len(CORNERS)) + offset, values, width=0.3, label=label)
    axes.axhline(0.4, color="red", linewidth=1, label="low-noise limit")
    axes.axhline(0.9, color="red", linewidth=1, linestyle="--", label="fast limit (stretch)")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("input-referred noise (mV rms)")
    axes.set_title("Noise by mode, estimate from .noise (extracted core)")
    save(fig, axes, path)


def table(figures, bench, names):
    rows = defaultdict(dict)
    for (name, where), run in figures.items():
        if name == bench:
            for figure in names:
                if figure in run:
                    rows[where][figure] = run[figure]
    lines = ["| Run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for where in sorted(rows):
        lines.append(f"| {where} | " + " | ".join(f"{rows[where].get(n, float('nan')):.4g}" for n in names) + " |")
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/piatrim")
    label = argv[2] if len(argv) > 2 else f"the run in `{folder}`"
    figures = read_figures(folder)
    out = Path("doc")
    plot_residual(figures, out / "plots" / "residual_offset.png")
    plot_pretrim(figures, out / "plots" / "pretrim_offset.png")
    plot_delay(figures, out / "plots" / "delay_overdrive.png")
    plot_residual_histogram(folder, figures, out / "plots" / "residual_histogram.png")
    plot_trim(figures, out / "plots" / "trim_transfer.png")
    plot_noise(figures, out / "plots" / "noise_by_mode.png")
    summary = folder / "spec" / "table.md"
    rows = summary.read_text().strip() if summary.exists() else (
        "The run had not finished, so signoff had not written its row table; "
        "the figures below are those of the runs that had.")
    sections = [
        "<!-- Generated by scripts/datasheet.py from the run folders of a signoff run; do not edit. -->",
        f"Figures of {label}. The comparator and side_select are simulated from their extracted "
        "layout, the other blocks from their schematics.",
        "## Rows", rows,
        "## Delay, fast mode", table(figures, "delay", ["fast_ns", "trip_mv"]),
        "## Noise (estimate from .noise)", table(figures, "noise", ["lownoise_mv", "fast_mv"]),
        "## Power", table(figures, "power", ["fast_uw"]),
        "## VALID", table(figures, "valid", ["valid", "stale", "missing", "wrong"]),
        "## Trim node settling", table(figures, "settle", ["worst_err_lsb"]),
        "## Whole macro", table(figures, "macro", ["errors", "ready_us", "trim_side", "trim_code"]),
        "## Trim range", table(figures, "trim", ["residual_mv", "up_trip_mv", "down_trip_mv", "trim_code"]),
        "## Residual offset", table(figures, "offset", ["residual_mv", "up_trip_mv", "down_trip_mv", "trim_code"]),
        "## Model bench",
        table(figures, "model", ["delay_error_pct", "fast_1mv_ns", "model_1mv_ns", "tau_fast_ns",
                                 "noise_fast_mv", "noise_lownoise_mv", "trim_step_mv",
                                 "residual_p999_fast_mv", "residual_p999_lownoise_mv"]),
        "## Controller flow", table(figures, "flow", ["setup_slack_ns", "hold_slack_ns", "violations"]),
        "## Logic bench", table(figures, "logic", ["failures", "unknown_outputs"]),
        "## CPU time of each bench (time from deck to last output, one thread a run)", cpu_table(figures),
    ]
    (out / "datasheet_figures.md").write_text("\n\n".join(sections) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
