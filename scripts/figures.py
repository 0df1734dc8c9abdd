#!/usr/bin/env python3
"""Datasheet curves from a `signoff sim` run of the transfer, gain and noise benches."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
SETTINGS = ("ten", "five", "two")
NOMINAL = {"ten": 10.0, "five": 5.0, "two": 2.0}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    """Every 'name = number' line of a bench log; a figure printed twice or not a number is an error."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: figure {name} is not a number: {text}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise ValueError(f"{path}: figure {name} is not finite: {text}")
        if name in figures and figures[name] != value:
            raise ValueError(f"{path}: figure {name} printed twice with different values")
        figures[name] = value
    return figures


def need(figures, name, path):
    if name not in figures:
        raise ValueError(f"{path}: no figure {name}")
    return figures[name]


def read_ramp(path):
    """Photodiode and column levels of the transfer bench's ramp pixel, from its wrdata file."""
    photodiode, column = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected four columns")
        time, level_pd, _, level_col = (float(field) for field in fields)
        if 3.1e-6 <= time <= 52.9e-6:
            photodiode.append(level_pd)
            column.append(level_col)
    if len(photodiode) < 100:
        raise ValueError(f"{path}: too few points in the ramp")
    return photodiode, column


def gain_and_noise(spec):
    """Gain error in percent and input-referred noise in uV, by corner and setting."""
    error, noise = {}, {}
    for corner in CORNERS:
        gain_log = spec / "gain" / corner / "run.log"
        noise_log = spec / "noise" / corner / "command.log"
        gains = read_figures(gain_log)
        noises = read_figures(noise_log)
        for setting in SETTINGS:
            measured = need(gains, f"gain_{setting}", gain_log)
            error[corner, setting] = 100.0 * (measured / NOMINAL[setting] - 1.0)
            noise[corner, setting] = need(noises, f"{setting}_uv", noise_log)
    return error, noise


def draw(spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    style = {"tt": "-", "slow": "--", "fast": ":"}

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        photodiode, column = read_ramp(spec / "transfer" / corner / "transfer_ramp.txt")
        axes.plot(photodiode, column, style[corner], color="black", label=corner)
    axes.set_xlabel("photodiode (V)")
    axes.set_ylabel("current line (V)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "column_transfer.png")
    plt.close(figure)

    error, noise = gain_and_noise(spec)
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.5, 3.0), dpi=100)
    positions = range(len(SETTINGS))
    for shift, corner in zip((-0.25, 0.0, 0.25), CORNERS):
        left.bar([p + shift for p in positions], [error[corner, s] for s in SETTINGS], 0.25, label=corner)
        right.bar([p + shift for p in positions], [noise[corner, s] for s in SETTINGS], 0.25, label=corner)
    for axes in (left, right):
        axes.set_xticks(list(positions), SETTINGS)
        axes.set_xlabel("gain setting")
        axes.grid(axis="y", alpha=0.3)
    left.axhline(-6, color="red", linewidth=0.8)
    left.axhline(6, color="red", linewidth=0.8)
    left.set_ylabel("gain error (%)")
    right.axhline(400, color="red", linewidth=0.8)
    right.set_ylabel("input-referred noise (uV rms)")
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "gain_noise.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of the run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.spec, arguments.out)
    except (OSError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
