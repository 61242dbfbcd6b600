"""Records too long for CI, run on the channel model: linearity, hit arrival against the clock, hit trains."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from model import park_level  # noqa: E402

SOURCES = ["model/akips_channel_model.sv", "model/akips_model_rig.sv", "rtl/akips_holdctl.sv", "tb/akips_sequencer.sv"]
FULL_SCALE_FC = 16.0
POINTS = 100
PHASES = 40
RATES_KHZ = [5, 10, 20, 40, 60, 80, 100]
TRAIN_HITS = 300
SEED = 1
VDD = 1.8


def build(folder, top, parameters):
    include = folder / "include"
    include.mkdir(parents=True, exist_ok=True)
    text = Path(parameters).read_text() if parameters else ""
    (include / "model_parameters.svh").write_text(text)
    image = folder / f"{top}.vvp"
    sources = [str(ROOT / path) for path in SOURCES + [f"model/{top}.sv"]]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(include), "-s", top, "-o", str(image)] + sources,
                            cwd=include, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def run(image, *arguments, names):
    result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{image.name} {' '.join(arguments)} failed:\n{result.stdout}{result.stderr}")
    return measure.read_figures(result.stdout, names)


def park(charge):
    return park_level(charge, VDD)


def linearity(image):
    charges = [1.6 + (FULL_SCALE_FC - 1.6) * index / (POINTS - 1) for index in range(POINTS)]
    steps = [run(image, f"+charge_fc={charge:.5f}", f"+park_v={park(charge)}", names=["held_step_v"])["held_step_v"]
             for charge in charges]
    charges[-1] = FULL_SCALE_FC
    inl = measure.best_fit_inl(charges, steps, FULL_SCALE_FC)
    gain = (steps[-1] - steps[0]) / (charges[-1] - charges[0])
    return inl, gain, steps[-1]


def arrival(image, full_scale):
    rows = []
    for charge in (1.6, FULL_SCALE_FC):
        steps = [run(image, f"+charge_fc={charge}", f"+hit_ns={1000 + 20.0 * index / PHASES:.3f}",
                     f"+park_v={park(charge)}", names=["held_step_v"])["held_step_v"] for index in range(PHASES)]
        rows.append((charge, 1e3 * (max(steps) - min(steps)), 100 * (max(steps) - min(steps)) / full_scale))
    return rows


def dead_times(image, charges=(1.6, 4.8, 8.0, 11.2, FULL_SCALE_FC)):
    return {charge: run(image, f"+charge_fc={charge}", f"+park_v={park(charge)}", "+rearm",
                        names=["dead_time_us"])["dead_time_us"] for charge in charges}


def lost_fraction(held, hits):
    if hits <= 0 or held < 0 or held > hits:
        raise ValueError(f"{held} held of {hits} hits")
    return 1 - held / hits


def dead_time_loss(rate_khz, dead_us):
    """Fraction of hits lost to a non-paralysable dead time at a mean rate."""
    if rate_khz < 0 or dead_us < 0:
        raise ValueError("rate and dead time must not be negative")
    load = rate_khz * 1e3 * dead_us * 1e-6
    return load / (1 + load)


def trains(image, mean_dead_us):
    rows = []
    for rate in RATES_KHZ:
        figures = run(image, f"+rate_khz={rate}", f"+hits={TRAIN_HITS}", f"+seed={SEED}",
                      names=["hits", "held", "busy_at_hit"])
        lost = lost_fraction(figures["held"], figures["hits"])
        expected = dead_time_loss(rate, mean_dead_us)
        rows.append((rate, int(figures["hits"]), int(figures["held"]), int(figures["busy_at_hit"]), lost, expected))
    return rows


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="model_parameters.svh written by the model bench; the model's own defaults if absent")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_records"))
    parser.add_argument("--report", help="reStructuredText file to write the results to")
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    single = build(folder, "akips_model_hit", arguments.parameters)
    train = build(folder, "akips_model_train", arguments.parameters)

    inl, gain, full_scale = linearity(single)
    phases = arrival(single, full_scale)
    dead = dead_times(single)
    mean_dead = sum(dead.values()) / len(dead)
    rates = trains(train, mean_dead)

    source = arguments.parameters or "the model's default parameters (the model bench's at tt)"
    text = [
        "Model records",
        "=============",
        "",
        f"Written by ``make model-records`` (``model/records.py``) from {source}. Each figure is the",
        "real-number model's, run in Icarus with the hold controller and the testbench's ADC sequencer.",
        "",
        "Linearity",
        "---------",
        "",
        f"{POINTS} charges evenly spaced over 1.6 to 16 fC, each a single hit read out at readout start:",
        f"best-fit INL {inl:.4f} % of full scale, gain {1e3 * gain:.3f} mV/fC, full-scale step {1e3 * full_scale:.2f} mV.",
        "",
        "Hit arrival against the clock",
        "-----------------------------",
        "",
        f"The same hit at {PHASES} arrival times over one 20 ns clock period.",
        "",
        table(["charge (fC)", "held step spread (mV)", "spread (% of full scale)"],
              [(f"{charge:g}", f"{spread:.4f}", f"{percent:.4f}") for charge, spread, percent in phases]),
        "",
        "Dead time",
        "---------",
        "",
        "From the hit to the next arming, with ``ack`` 200 ns after ``sel``.",
        "",
        table(["charge (fC)", "dead time (us)"], [(f"{charge:g}", f"{value:.2f}") for charge, value in dead.items()]),
        "",
        "Hit trains",
        "----------",
        "",
        f"{TRAIN_HITS} hits a rate with exponential gaps (seed {SEED}) and charges uniform over 1.6 to 16 fC. The",
        f"estimate is that of a non-paralysable dead time equal to the mean above ({mean_dead:.2f} us).",
        "",
        table(["rate (kHz)", "hits", "held", "busy at the hit", "lost", "estimate"],
              [(rate, hits, held, busy, f"{lost:.3f}", f"{expected:.3f}") for rate, hits, held, busy, lost, expected in rates]),
        "",
    ]
    report = "\n".join(text)
    print(report)
    if arguments.report:
        Path(arguments.report).write_text(report)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
