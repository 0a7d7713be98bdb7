# ============================================================================
# read_waveform.py  Column waveforms of the second read
# ============================================================================
# Generated picture: doc/plots/read_waveform.png is written by this script
# from the run of `make plots`,
#   signoff sim signoff/gablecolumn.toml column --corner ss --at temp=105
#       --out build/plots/column_ss105
# The column testbench writes no waveforms, so its deck is copied out of that
# run, given a wrdata line, and simulated again under build/plots/.

import argparse
import os
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from runs import RunError  # noqa: E402

NODES   = ["clk", "pre_b", "wl", "sae", "bl", "blb", "dout", "dout_b", "xcol.xcell.q", "xseq.read_clk"]
WINDOW  = (37.5, 50.0)      # ns, P3 of the opposite write to the end of the pass
FIGURES = re.compile(r"^(?P<name>read_[01]_2_\w+|errors) = (?P<value>\S+)\s*$", re.MULTILINE)

# panel, node, colour, style
TRACES = [
    (0, "clk",          "#7a7a7a", "-"),
    (0, "pre_b",        "#3cb043", "-"),
    (0, "wl",           "#1f5fbf", "-"),
    (0, "sae",          "#d62728", "-"),
    (1, "bl",           "#1f5fbf", "-"),
    (1, "blb",          "#d62728", "-"),
    (1, "xcol.xcell.q", "#7a7a7a", ":"),
    (2, "dout",         "#1f5fbf", "-"),
    (2, "dout_b",       "#d62728", "-"),
]
PHASES = ["P1", "P2", "P3", "P0"]



# ---- Rerun with waveforms --------------------------------------------------------

def edit_deck(text):
    """Save the plotted nodes and write them after each pass's transient."""
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    transients = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line)]
    if len(saves) != 1 or len(transients) != 1:
        raise RunError(f"expected one save and one tran line in the deck, found {len(saves)} and {len(transients)}")

    vectors = " ".join(f"v({node})" for node in NODES)
    lines.insert(transients[0] + 1, f"wrdata waves_{{$value}}.txt {vectors}")
    lines[saves[0]] = lines[saves[0]] + " " + " ".join(f"v({node})" for node in NODES)
    lines.insert(saves[0], "set wr_singlescale")
    lines.insert(saves[0], "set wr_vecnames")
    return "\n".join(lines) + "\n"


def rerun(run, point, work, ngspice):
    source = os.path.join(run, "spec", "column", point)
    init = os.path.join(run, "spice", ".spiceinit")
    for path in (os.path.join(source, "run.sp"), os.path.join(source, "cells.spice"), init):
        if not os.path.isfile(path):
            raise RunError(f"{path}: missing, run the column testbench first")

    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    shutil.copy(os.path.join(source, "cells.spice"), work)
    shutil.copy(init, work)
    with open(os.path.join(source, "run.sp"), encoding="utf-8") as handle:
        deck = edit_deck(handle.read())
    with open(os.path.join(work, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write(deck)

    with open(os.path.join(work, "run.log"), "w", encoding="utf-8") as log:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(work, "run.log"), encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RunError(f"{work}/run.log: ngspice exited with {result.returncode}")
    # Failed measures of absent edges are expected, as in the bench's may_fail.
    if re.search(r"^Error(?!: measure)", text, re.MULTILINE):
        raise RunError(f"{work}/run.log: ngspice reported an error")
    return printed(text, f"{work}/run.log")


def printed(text, source):
    figures = {match["name"]: match["value"] for match in FIGURES.finditer(text)}
    try:
        figures = {name: float(value) for name, value in figures.items()}
    except ValueError:
        raise RunError(f"{source}: a figure is not a number") from None
    for name in ("errors", "read_1_2_access_ns", "read_0_2_access_ns", "read_1_2_split_mv", "read_0_2_split_mv"):
        if name not in figures:
            raise RunError(f"{source}: no line '{name} = number'")
    return figures


def read_waves(path):
    try:
        with open(path, encoding="utf-8") as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    if len(rows) < 100:
        raise RunError(f"{path}: only {len(rows)} lines")
    header = rows[0]
    expected = ["time"] + [f"v({node})" for node in NODES]
    if header != expected:
        raise RunError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise RunError(f"{path}: line {number}: {len(row)} columns")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise RunError(f"{path}: line {number}: not a number") from None
        for name, value in zip(header, values):
            columns[name].append(value)
    waves = {node: columns[f"v({node})"] for node in NODES}
    waves["time"] = [value * 1e9 for value in columns["time"]]
    return waves


# ---- Edges and phases ------------------------------------------------------------

def rising(time, values, level, start):
    for index in range(1, len(time)):
        if time[index] > start and values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def clock_edges(waves, level):
    edges, start = [], WINDOW[0] - 2.5
    while True:
        edge = rising(waves["time"], waves["clk"], level, start)
        if edge is None or edge > WINDOW[1]:
            return edges
        edges.append(edge)
        start = edge + 0.1


# ---- Picture -------------------------------------------------------------------

def draw_pass(axes, waves, value, figures, vdd):
    half = vdd / 2
    edges = clock_edges(waves, half)
    precharge_off = rising(waves["time"], waves["pre_b"], half, WINDOW[0])
    if precharge_off is None or not edges:
        raise RunError(f"pass {value}: no precharge release or clock edge in the window")
    first = max(index for index, edge in enumerate(edges) if edge <= precharge_off)

    # phases from the clock edge that releases precharge
    bounds = edges + [WINDOW[1]]
    for index in range(len(edges)):
        name = PHASES[(index - first) % 4]
        left, right = max(bounds[index], WINDOW[0]), min(bounds[index + 1], WINDOW[1])
        if index % 2 == 0:
            for panel in axes:
                panel.axvspan(left, right, color="#f0f0f0", linewidth=0)
        axes[0].text((left + right) / 2, vdd * 1.32, name, ha="center", va="top", fontsize=7)

    inside = [index for index, time in enumerate(waves["time"]) if WINDOW[0] <= time <= WINDOW[1]]
    time = [waves["time"][index] for index in inside]
    for panel, node, colour, style in TRACES:
        axes[panel].plot(time, [waves[node][index] for index in inside], color=colour, linestyle=style,
                         linewidth=0.9, label=node.replace("xcol.xcell.", "cell "))

    # access from wl to the first output at half supply
    start = rising(waves["time"], waves["wl"], half, precharge_off)
    outputs = [rising(waves["time"], waves[node], half, precharge_off) for node in ("dout", "dout_b")]
    outputs = [edge for edge in outputs if edge is not None]
    if start is not None and outputs:
        end = min(outputs)
        axes[2].annotate("", xy=(end, half), xytext=(start, half),
                         arrowprops=dict(arrowstyle="<->", linewidth=0.6))
        axes[2].text((start + end) / 2, half + 0.05, f"{figures[f'read_{value}_2_access_ns']:.2f} ns",
                     ha="center", va="bottom", fontsize=6)
    # dout_q is captured on the rising edge of the sequencer's read clock
    capture = rising(waves["time"], waves["xseq.read_clk"], half, precharge_off)
    if capture is not None:
        axes[2].axvline(capture, color="#7a7a7a", linewidth=0.6, linestyle="--")
        axes[2].text(capture, vdd * 0.6, " dout_q\n capture", fontsize=5, color="#7a7a7a", va="center")
    axes[1].text(0.02, 0.05, f"split at sae {figures[f'read_{value}_2_split_mv']:.0f} mV",
                 transform=axes[1].transAxes, fontsize=6)
    axes[0].set_title(f"second read of {value}", fontsize=8, pad=12)


def main():
    parser = argparse.ArgumentParser(description="Waveforms of the column testbench's second reads.")
    parser.add_argument("--run", default="build/plots/column_ss105")
    parser.add_argument("--point", default="ss_temp_105.0_vdd_1.08")
    parser.add_argument("--work", default="build/plots/column_ss105_waves")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="doc/plots/read_waveform.png")
    arguments = parser.parse_args()

    try:
        figures = rerun(arguments.run, arguments.point, arguments.work, arguments.ngspice)
        with open(os.path.join(arguments.run, "spec", "column", arguments.point, "run.log"),
                  encoding="utf-8", errors="replace") as handle:
            signed = printed(handle.read(), "the run's log")
        if any(abs(figures[name] - signed[name]) > 1e-3 for name in signed):
            raise RunError("the rerun's figures differ from the run's own")
        waves = {value: read_waves(os.path.join(arguments.work, f"waves_{value}.txt")) for value in (1, 0)}
    except (RunError, OSError) as error:
        print(f"read_waveform.py: {error}", file=sys.stderr)
        return 1

    supply = re.search(r"vdd_([0-9.]+)", arguments.point)
    vdd = float(supply[1]) if supply else max(waves[1]["clk"])
    corner = arguments.point.split("_")[0]
    temperature = re.search(r"temp_(-?[0-9.]+)", arguments.point)

    figure, axes = plt.subplots(3, 2, figsize=(6.0, 3.5), dpi=110, sharex="col", sharey="row")
    try:
        for column, value in enumerate((1, 0)):
            draw_pass(axes[:, column], waves[value], value, figures, vdd)
    except RunError as error:
        print(f"read_waveform.py: {error}", file=sys.stderr)
        return 1

    for row, label in enumerate(("controls (V)", "bitlines (V)", "outputs (V)")):
        axes[row, 0].set_ylabel(label, fontsize=6)
        axes[row, 1].legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=6, frameon=False)
    axes[0, 0].set_ylim(-0.1, vdd * 1.35)
    for panel in axes.flat:
        panel.tick_params(labelsize=6)
        panel.set_xlim(*WINDOW)
    for column in range(2):
        axes[2, column].set_xlabel("time (ns)", fontsize=7)

    where = f"{corner}, {vdd:g} V" + (f", {float(temperature[1]):g} C" if temperature else "")
    figure.suptitle(f"Column read, {where}, extracted blocks, {int(figures['errors'])} errors", fontsize=8)
    figure.text(0.99, 0.01, f"generated by doc/plots/read_waveform.py from {arguments.run}",
                ha="right", va="bottom", fontsize=5, color="grey")
    figure.subplots_adjust(left=0.08, right=0.86, bottom=0.13, top=0.84, hspace=0.12, wspace=0.06)
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
