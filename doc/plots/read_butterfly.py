# ============================================================================
# read_butterfly.py  Read butterflies of the mismatch samples
# ============================================================================
# Generated picture: doc/plots/read_butterfly.png is written by this script
# from the run of `make plots`,
#   signoff sim signoff/gablecolumn.toml snm --corner ff --at vdd=1.08
#       --at temp=105 --samples 50 --out build/plots/snm_ff105
# which leaves read_a.txt, read_b.txt and post.log in each sample's folder.

import argparse
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt       # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import snm  # noqa: E402
from runs import RunError, sample_folders  # noqa: E402

FIGURE   = "read_snm_mv"
SUPPLY   = re.compile(r"vdd_(?P<volts>[0-9.]+)")
LINE     = re.compile(r"(?P<name>\w+) = (?P<value>\S+)\Z")



# ---- Reading the run ---------------------------------------------------------

def printed_figure(folder):
    path = os.path.join(folder, "post.log")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    values = []
    for line in lines:
        match = LINE.match(line)
        if not match:
            raise RunError(f"{path}: unexpected line '{line}'")
        if match["name"] == FIGURE:
            values.append(float(match["value"]))
    if len(values) != 1:
        raise RunError(f"{path}: {len(values)} lines '{FIGURE} = number'")
    return values[0]


def butterfly(folder, vdd):
    try:
        sweep_a = snm.read_sweep(os.path.join(folder, "read_a.txt"), vdd)
        sweep_b = snm.read_sweep(os.path.join(folder, "read_b.txt"), vdd)
    except snm.SweepError as error:
        raise RunError(str(error)) from None
    return sweep_a, sweep_b


def smaller_square(sweep_a, sweep_b, vdd):
    """Lower left corner and side of the smaller lobe's inscribed square."""
    curve_a = snm.place_curve(sweep_a, "q", "read_a.txt")
    curve_b = snm.place_curve(sweep_b, "qb", "read_b.txt")

    # peak of each run of one sign, as snm.find_lobes takes them
    runs = []
    for offset, side in snm.separation(curve_a, curve_b):
        if abs(side) <= snm.DEAD_BAND * vdd:
            continue
        if runs and runs[-1][0] == (side > 0):
            if abs(side) > runs[-1][1]:
                runs[-1][1:] = [abs(side), offset]
        else:
            runs.append([side > 0, abs(side), offset])
    lobes = set()
    for index in range(1, len(runs)):
        if not runs[index - 1][0] and runs[index][0]:
            lobes.update((index - 1, index))
    if not lobes:
        return None

    _, side, offset = min((runs[index] for index in lobes), key=lambda run: run[1])
    low = min(curve_a.q_at(offset), curve_b.q_at(offset))
    return low, low + offset, side


# ---- Picture -------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Read butterflies of an snm run with mismatch samples.")
    parser.add_argument("--run", default="build/plots/snm_ff105")
    parser.add_argument("--out", default="doc/plots/read_butterfly.png")
    arguments = parser.parse_args()

    try:
        point, folders = sample_folders(arguments.run, "snm")
        supply = SUPPLY.search(point)
        if not supply:
            raise RunError(f"{point}: no supply in the point's name")
        vdd = float(supply["volts"])
        figures = [printed_figure(folder) for folder in folders]
        curves = [butterfly(folder, vdd) for folder in folders]
        square = smaller_square(*curves[0], vdd)
    except snm.SweepError as error:
        print(f"read_butterfly.py: {error}", file=sys.stderr)
        return 1
    except RunError as error:
        print(f"read_butterfly.py: {error}", file=sys.stderr)
        return 1

    mean = statistics.mean(figures)
    sigma = statistics.stdev(figures)
    corner = point.split("_")[0]
    temperature = re.search(r"temp_(-?[0-9.]+)", point)

    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=110)

    # every sample thin, the first one bold with its square
    for sweep_a, sweep_b in curves[1:]:
        axes.plot([x for x, _ in sweep_a], [y for _, y in sweep_a], color="#1f5fbf", linewidth=0.3, alpha=0.35)
        axes.plot([y for _, y in sweep_b], [x for x, _ in sweep_b], color="#d62728", linewidth=0.3, alpha=0.35)
    sweep_a, sweep_b = curves[0]
    axes.plot([x for x, _ in sweep_a], [y for _, y in sweep_a], color="#1f5fbf", linewidth=1.6,
              label="qb with q forced (sample 1)")
    axes.plot([y for _, y in sweep_b], [x for x, _ in sweep_b], color="#d62728", linewidth=1.6,
              label="q with qb forced (sample 1)")
    if square:
        left, bottom, side = square
        axes.add_patch(Rectangle((left, bottom), side, side, facecolor="none", edgecolor="black", linewidth=0.8))
        axes.annotate(f"{side * 1000:.1f} mV", (left + side, bottom + side), xytext=(4, 2),
                      textcoords="offset points", fontsize=7)

    summary = (f"read SNM over {len(figures)} samples\n"
               f"mean {mean:.1f} mV, sigma {sigma:.2f} mV\n"
               f"mean - 3 sigma {mean - 3 * sigma:.1f} mV (limit 50 mV)\n"
               f"lowest sample {min(figures):.1f} mV")
    axes.text(1.06, 0.97, summary, transform=axes.transAxes, ha="left", va="top", fontsize=7,
              bbox=dict(facecolor="white", edgecolor="grey", linewidth=0.5))
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)", fontsize=8)
    axes.set_ylabel("qb (V)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(loc="lower left", bbox_to_anchor=(1.03, 0.0), fontsize=6, frameon=False)
    title_temperature = f", {float(temperature[1]):g} C" if temperature else ""
    axes.set_title(f"Read butterfly on the column, {corner}, {vdd:g} V{title_temperature}, "
                   f"extracted bitcell", fontsize=8)
    figure.text(0.99, 0.01, f"generated by doc/plots/read_butterfly.py from {arguments.run}",
                ha="right", va="bottom", fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
