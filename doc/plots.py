"""Datasheet curves and results tables from a named signoff run of the Akips channel."""

import argparse
import os
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import records  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
ELECTRON_FC = 1.602176634e-4
STEP = re.compile(r"^# held step at ([0-9.]+) fC: ([-0-9.]+) mV$")


def figures(log):
    """Every 'name = number' line of a bench log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = measure.LINE.match(line)
        if match and re.fullmatch(measure.NUMBER, match.group(2)):
            found[match.group(1).lower()] = float(match.group(2))
    return found


def held_steps(run):
    curves = {}
    for corner in CORNERS:
        log = run / "spec" / "inl" / corner / "command.log"
        points = [(float(m.group(1)), float(m.group(2))) for m in map(STEP.match, log.read_text().splitlines()) if m]
        if len(points) < 3:
            raise ValueError(f"{log}: no held steps")
        curves[corner] = points
    return curves


def finish(fig, axis, out, which="major"):
    axis.grid(alpha=0.3, which=which)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_held(curves, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True, height_ratios=[2, 1])
    for corner, points in curves.items():
        charges = [c for c, _ in points]
        steps = [s for _, s in points]
        count = len(charges)
        mean_c, mean_s = sum(charges) / count, sum(steps) / count
        slope = sum((c - mean_c) * (s - mean_s) for c, s in points) / sum((c - mean_c) ** 2 for c in charges)
        residual = [100 * (s - (mean_s + slope * (c - mean_c))) / steps[charges.index(16.0)] for c, s in points]
        top.plot(charges, steps, "o-", label=corner, markersize=3)
        bottom.plot(charges, residual, "o-", markersize=3)
    top.set_ylabel("held step at aout (mV)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("INL (% FS)")
    bottom.set_xlabel("charge (fC)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_noise(run, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.5))
    for corner in ("tt", "slow_cold", "slow_hot"):
        rows = [line.split() for line in (run / "spec" / "preamp" / corner / "noise_spectrum.txt").read_text().splitlines()[1:]]
        frequency = [float(row[0]) for row in rows if row]
        density = [1e9 * float(row[1]) ** 0.5 for row in rows if row]
        axis.loglog(frequency, density, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    finish(fig, axis, out, which="both")


def model_dead_times(folder):
    """The model's dead time at tt with its default parameters, built and run as the model records do."""
    image = records.build(folder, "akips_model_hit", None)
    charges = [1.6, 2.4, 3.2, 4.8, 6.4, 8.0, 9.6, 11.2, 12.8, 14.4, 16.0]
    return sorted(records.dead_times(image, charges).items())


def plot_dead_time(run, model_points, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.5))
    axis.plot(*zip(*model_points), "-", color="gray", label="model, tt")
    for corner in CORNERS:
        found = figures(run / "spec" / "inl" / corner / "command.log")
        axis.plot([1.6, 16.0], [found["dead_time_small_us"], found["dead_time_full_us"]], "o", label=corner)
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("dead time (us)")
    finish(fig, axis, out)


def plot_dac(run, curves_run, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.5))
    for corner in CORNERS:
        gain = figures(run / "spec" / "preamp" / corner / "run.log")["gain_mv_fc"]
        found = figures(curves_run / "spec" / "dac" / corner / "run.log")
        points = sorted((int(name[len("trip_mv_code"):]), value) for name, value in found.items()
                        if name.startswith("trip_mv_code"))
        axis.plot([code for code, _ in points], [value / gain / ELECTRON_FC for _, value in points], "o-",
                  markersize=3, label=corner)
    axis.axhline(3000, color="gray", linewidth=0.8)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("threshold (e-)")
    finish(fig, axis, out)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def results(run):
    """Each row of the run with its limit, its worst value at each corner and the item's verdict."""
    rows = []
    for config in (ROOT / "signoff" / "akips.limits.toml", ROOT / "signoff" / "akips.toml"):
        with open(config, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    statuses = {}
    for line in (run / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        statuses[cells[0]] = cells[-1]
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for line in csv.DictReader(handle):
            corner = line["where"].split(" sample ")[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    table = []
    for row in rows:
        name = row["name"]
        measured = values.get(name, {})
        cells = []
        for corner in CORNERS:
            found = measured.get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        status = statuses.get(row.get("about", name), "not run").replace(" on the schematic", "")
        if row.get("out_of_reach"):
            status = "open, out of reach"
        source = SOURCE.get(row["figure"].split(".")[0], "transistors")
        table.append([name, limit_text(row)] + cells + [source, status])
    return table


SOURCE = {"model": "model", "logic": "RTL", "sequences": "RTL", "flow": "routed netlist"}
HEADER = ["row", "limit"] + CORNERS + ["from", "status"]


def rst_table(table):
    widths = [max(len(str(cell)) for cell in column) for column in zip(HEADER, *table)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    body = [line([cell if cell else ".." for cell in row]) for row in table]
    return "\n".join([rule, line(HEADER), rule] + body + [rule])


def markdown_table(table):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in table]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "akips"))
    parser.add_argument("--curves", default=str(ROOT / "build" / "signoff" / "curves"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    run, curves_run, out = Path(arguments.run), Path(arguments.curves), Path(arguments.out)

    plot_held(held_steps(run), out / "held_amplitude.png")
    plot_noise(run, out / "noise_spectrum.png")
    plot_dead_time(run, model_dead_times(ROOT / "build" / "plots"), out / "dead_time.png")
    plot_dac(run, curves_run, out / "threshold_dac.png")

    table = results(run)
    source = f"Written by doc/plots.py from the signoff run in {os.path.relpath(run.resolve(), ROOT)}."
    (out / "results.rst").write_text(f".. {source}\n\n" + rst_table(table) + "\n")
    (out / "results.md").write_text(f"<!-- {source} -->\n" + markdown_table(table) + "\n")


if __name__ == "__main__":
    main()
