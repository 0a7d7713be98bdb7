# ============================================================================
# sa_offset.py  Histogram of the sense amplifier's offset
# ============================================================================
# Generated picture: doc/plots/sa_offset.png is written by this script from
# the run of `make plots`,
#   signoff sim signoff/gablecolumn.toml sa_offset --corner ff --at vdd=1.08
#       --at temp=105 --samples 50 --out build/plots/sa_offset_ff105
# which leaves each sample's printed offset in its run.log.

import argparse
import math
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE     = "offset_mv"
RESOLUTION = 0.5          # mV, width of the search's last bracket
SAMPLE     = re.compile(r"(?P<point>.+)_sample_(?P<number>\d+)\Z")
LINE       = re.compile(r"offset_mv\s*=\s*(?P<value>\S+)\s*\Z")


class RunError(Exception):
    pass


# ---- Reading the run ---------------------------------------------------------

def sample_folders(run):
    bench = os.path.join(run, "spec", "sa_offset")
    if not os.path.isdir(bench):
        raise RunError(f"{bench}: no sa_offset runs")
    samples = {}
    for name in os.listdir(bench):
        match = SAMPLE.match(name)
        if match:
            samples[int(match["number"])] = (match["point"], os.path.join(bench, name))
    if not samples:
        raise RunError(f"{bench}: no mismatch samples")
    points = {point for point, _ in samples.values()}
    if len(points) != 1:
        raise RunError(f"{bench}: samples of several points ({', '.join(sorted(points))})")
    return points.pop(), [samples[number][1] for number in sorted(samples)]


def printed_offset(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = [line.strip() for line in handle if line.startswith(FIGURE)]
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    if len(lines) != 1:
        raise RunError(f"{path}: {len(lines)} lines '{FIGURE} = number'")
    match = LINE.match(lines[0])
    if not match:
        raise RunError(f"{path}: unparsed line '{lines[0]}'")
    try:
        value = float(match["value"])
    except ValueError:
        raise RunError(f"{path}: not a number in '{lines[0]}'") from None
    if not math.isfinite(value):
        raise RunError(f"{path}: non-finite offset '{lines[0]}'")
    return value


# ---- Picture -------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Histogram of sa_offset over the mismatch samples of a run.")
    parser.add_argument("--run", default="build/plots/sa_offset_ff105")
    parser.add_argument("--out", default="doc/plots/sa_offset.png")
    arguments = parser.parse_args()

    try:
        point, folders = sample_folders(arguments.run)
        offsets = [printed_offset(folder) for folder in folders]
    except RunError as error:
        print(f"sa_offset.py: {error}", file=sys.stderr)
        return 1

    mean = statistics.mean(offsets)
    sigma = statistics.stdev(offsets)
    corner = point.split("_")[0]
    temperature = re.search(r"temp_(-?[0-9.]+)", point)
    supply = re.search(r"vdd_([0-9.]+)", point)

    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=110)

    # The search returns bracket midpoints, a quarter step off the grid, so
    # bins two steps wide with edges on the grid hold two midpoints each.
    width = 2 * RESOLUTION
    reach = math.ceil(max(abs(value) for value in offsets) / width + 1) * width
    edges = [-reach + width * index for index in range(round(2 * reach / width) + 1)]
    axes.hist(offsets, bins=edges, color="#1f5fbf", alpha=0.7, edgecolor="white", linewidth=0.5)

    axes.axvline(mean, color="black", linewidth=1.0, label="mean")
    for side in (-1, 1):
        axes.axvline(mean + side * sigma, color="#d62728", linewidth=0.8, linestyle="--",
                     label="mean +/- 1 sigma" if side > 0 else None)
        axes.axvline(mean + side * 3 * sigma, color="#d62728", linewidth=0.6, linestyle=":",
                     label="mean +/- 3 sigma" if side > 0 else None)
    axes.legend(loc="lower left", bbox_to_anchor=(1.02, 0.0), fontsize=7, frameon=False)

    summary = (f"{len(offsets)} samples\n"
               f"mean {mean:+.2f} mV\n"
               f"sigma {sigma:.2f} mV (limit 15 mV)\n"
               f"from {min(offsets):+.2f} to {max(offsets):+.2f} mV\n"
               f"search resolution {RESOLUTION} mV")
    axes.text(1.03, 0.97, summary, transform=axes.transAxes, ha="left", va="top", fontsize=7,
              bbox=dict(facecolor="white", edgecolor="grey", linewidth=0.5))
    axes.set_xlabel("input offset, v(bl) - v(blb) (mV)", fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.tick_params(labelsize=7)
    where = corner
    if supply:
        where += f", {float(supply[1]):g} V"
    if temperature:
        where += f", {float(temperature[1]):g} C"
    axes.set_title(f"Sense amplifier offset, {where}, extracted sense_amp", fontsize=8)
    figure.text(0.99, 0.01, f"generated by doc/plots/sa_offset.py from {arguments.run}",
                ha="right", va="bottom", fontsize=5, color="grey")
    figure.subplots_adjust(left=0.09, right=0.72, bottom=0.15, top=0.91)
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
