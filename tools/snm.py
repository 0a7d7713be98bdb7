#!/usr/bin/env python3
# ============================================================================
# snm.py  Static noise margin of an SRAM cell butterfly
# ============================================================================

import argparse
import bisect
import math
import os
import re
import sys
from dataclasses import dataclass

MIN_POINTS    = 20        # sweep points per file
SPAN_MARGIN   = 0.02      # of vdd, allowed gap at either end of the sweep
DEAD_BAND     = 1e-3      # of vdd, separation taken as the curves touching
VDD_VARIABLE  = "SIGNOFF_VDD"

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class SweepError(Exception):
    pass


# ---- Reading sweeps --------------------------------------------------------

def parse_number(field):
    try:
        return float(field)
    except ValueError:
        return None


def read_sweep(path, vdd):
    """Return the (x, y) points of one wrdata file in ascending x."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise SweepError(f"{path}: not a text file") from None
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise SweepError(f"{path}: empty file")

    # wr_vecnames header, one name a column
    header_width = None
    if all(parse_number(field) is None for field in numbered[0][1]):
        header_width = len(numbered[0][1])
        numbered = numbered[1:]

    points = []
    line_of_point = []
    width = header_width
    for number, fields in numbered:
        values = [parse_number(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                raise SweepError(f"{path}: line {number}: not a number: '{field}'")
            if not math.isfinite(value):
                raise SweepError(f"{path}: line {number}: non-finite value '{field}'")
        if len(values) < 2:
            raise SweepError(f"{path}: line {number}: short row, one column only")
        if width is None:
            width = len(values)
        elif len(values) != width:
            reference = f"line {line_of_point[0]}" if line_of_point else "the header"
            raise SweepError(f"{path}: line {number}: {len(values)} columns where "
                             f"{reference} has {width}")
        points.append((values[0], values[1]))
        line_of_point.append(number)

    # point count
    if not points:
        raise SweepError(f"{path}: no sweep points")
    if len(points) < MIN_POINTS:
        raise SweepError(f"{path}: only {len(points)} sweep points, "
                         f"at least {MIN_POINTS} needed")

    # monotonic sweep
    rising = points[1][0] > points[0][0]
    for index in range(1, len(points)):
        step = points[index][0] - points[index - 1][0]
        if (step > 0) != rising or step == 0:
            raise SweepError(f"{path}: line {line_of_point[index]}: sweep not "
                             f"monotonic (x = {points[index][0]:.6g} after "
                             f"{points[index - 1][0]:.6g})")
    if not rising:
        points.reverse()

    # span of the supply
    low, high = points[0][0], points[-1][0]
    if low > SPAN_MARGIN * vdd or high < (1 - SPAN_MARGIN) * vdd:
        raise SweepError(f"{path}: truncated sweep, x runs from {low:.6g} to "
                         f"{high:.6g} V but must cover 0 to {vdd:.6g} V")

    return points


# ---- Butterfly -------------------------------------------------------------
#
# Both curves are placed in the (q, qb) plane and indexed by their diagonal
# offset c = qb - q. A square whose diagonal lies on the line qb = q + c, with
# opposite corners on the two curves, has side qA(c) - qB(c), where qA and qB
# are the q coordinates at which that line meets curves A and B. This is the
# 45 degree rotation of Seevinck, List and Lohstroh (IEEE JSSC, 1987), in which
# the separation along the diagonal is sqrt(2) times the side.

@dataclass
class PlacedCurve:
    offsets: list    # qb - q, ascending
    q: list

    def q_at(self, offset):
        index = bisect.bisect_left(self.offsets, offset)
        if index == 0:
            return self.q[0]
        lower, upper = self.offsets[index - 1], self.offsets[index]
        weight = (offset - lower) / (upper - lower)
        return self.q[index - 1] + weight * (self.q[index] - self.q[index - 1])


def place_curve(points, forced, source):
    """Place a sweep of the forced node ("q" or "qb") in the (q, qb) plane."""
    if forced == "q":
        plane = [(x, y) for x, y in points]
    else:
        plane = [(y, x) for x, y in points]
    offsets = [qb - q for q, qb in plane]

    # An inverter curve runs steadily across every diagonal. One that folds back
    # has a slope of +1 or more and cannot be a transfer curve of the cell.
    direction = offsets[1] > offsets[0]
    for index in range(1, len(offsets)):
        step = offsets[index] - offsets[index - 1]
        if (step > 0) != direction or step == 0:
            raise SweepError(f"{source}: not an inverter transfer curve, slope "
                             f"reaches +1 near x = {points[index][0]:.6g} V")

    if not direction:
        plane.reverse()
        offsets.reverse()
    return PlacedCurve(offsets, [q for q, _ in plane])


@dataclass
class Margin:
    lobes: tuple    # inscribed square of each lobe in V, in ascending offset

    @property
    def monostable(self):
        return not self.lobes

    @property
    def snm(self):
        return min(self.lobes) if self.lobes else 0.0


def separation(curve_a, curve_b):
    """Return (c, qA(c) - qB(c)) at every break point of either curve."""
    low = max(curve_a.offsets[0], curve_b.offsets[0])
    high = min(curve_a.offsets[-1], curve_b.offsets[-1])
    if low >= high:
        return []

    grid = {low, high}
    grid.update(c for c in curve_a.offsets if low < c < high)
    grid.update(c for c in curve_b.offsets if low < c < high)
    return [(c, curve_a.q_at(c) - curve_b.q_at(c)) for c in sorted(grid)]


def find_lobes(samples, dead_band):
    """Return the largest square of each lobe next to a metastable crossing."""

    # runs of one sign
    runs = []
    for _, side in samples:
        if abs(side) <= dead_band:
            continue
        sign = side > 0
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(side))
        else:
            runs.append([sign, abs(side)])

    # The separation turns from negative to positive at a metastable point, and
    # the runs on either side of it are the lobes. Runs beyond the stable points,
    # where read-disturbed curves end apart, enclose nothing and are skipped.
    lobe_runs = set()
    for index in range(1, len(runs)):
        if not runs[index - 1][0] and runs[index][0]:
            lobe_runs.update((index - 1, index))
    return tuple(runs[index][1] for index in sorted(lobe_runs))


def static_noise_margin(sweep_a, sweep_b, vdd, source_a="A", source_b="B"):
    """Margin of the butterfly of q-forced sweep A and qb-forced sweep B."""
    curve_a = place_curve(sweep_a, "q", source_a)
    curve_b = place_curve(sweep_b, "qb", source_b)
    samples = separation(curve_a, curve_b)
    return Margin(find_lobes(samples, DEAD_BAND * vdd))


# ---- Command line ----------------------------------------------------------

def supply_voltage(argument):
    text = argument if argument is not None else os.environ.get(VDD_VARIABLE)
    if text is None:
        return None, f"no supply given, use --vdd or set {VDD_VARIABLE}"
    value = parse_number(text)
    if value is None or not math.isfinite(value) or value <= 0:
        return None, f"supply '{text}' is not a positive number of volts"
    return value, None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="snm.py",
        fromfile_prefix_chars="@",
        description="Print 'NAME = value' with the static noise margin in mV "
                    "of each butterfly. FILE_A forces q and FILE_B forces qb. "
                    "A monostable cell is reported as 0 with a note on stderr. "
                    "@FILE reads arguments from FILE, one a line.")
    parser.add_argument("--vdd", metavar="VOLTS",
                        help=f"supply in V (default: ${VDD_VARIABLE})")
    parser.add_argument("--dir", metavar="FOLDER", default=".",
                        help="folder of the sweep files named relatively")
    parser.add_argument("triples", nargs="+", metavar="NAME FILE_A FILE_B")
    args = parser.parse_args(argv)

    vdd, problem = supply_voltage(args.vdd)
    if problem:
        parser.error(problem)
    if len(args.triples) % 3:
        parser.error("arguments must come in triples NAME FILE_A FILE_B")
    triples = [(args.triples[index],
                os.path.join(args.dir, args.triples[index + 1]),
                os.path.join(args.dir, args.triples[index + 2]))
               for index in range(0, len(args.triples), 3)]
    for name, _, _ in triples:
        if not NAME_PATTERN.match(name):
            parser.error(f"'{name}' is not a figure name")

    # Every triple is judged alone, so one broken sweep still leaves the other
    # figures printed. The exit code reports any failure.
    failed = False
    for name, path_a, path_b in triples:
        try:
            sweep_a = read_sweep(path_a, vdd)
            sweep_b = read_sweep(path_b, vdd)
            margin = static_noise_margin(sweep_a, sweep_b, vdd, path_a, path_b)
        except SweepError as error:
            print(f"snm.py: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        if margin.monostable:
            print(f"snm.py: {name}: monostable butterfly (one stable "
                  f"point), reported as 0", file=sys.stderr)
        print(f"{name} = {margin.snm * 1000:.3f}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
