# ============================================================================
# test_snm.py  Static noise margin tool against known butterflies
# ============================================================================

import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SNM  = ROOT / "tools" / "snm.py"

sys.path.insert(0, str(SNM.parent))
import snm  # noqa: E402

VDD = 1.2


# ---- Model inverters -------------------------------------------------------

def pwl_inverter(vdd, gain, threshold):
    """Flat at each rail, with a straight slope of -gain through (threshold, vdd/2)."""
    def transfer(x):
        return min(vdd, max(0.0, vdd / 2 - gain * (x - threshold)))
    half_width = vdd / (2 * gain)
    return transfer, (threshold - half_width, threshold + half_width)


def logistic_inverter(vdd, steepness, threshold, low):
    """Smooth curve from vdd down to a read-disturbed low level."""
    def transfer(x):
        return low + (vdd - low) / (1 + math.exp(steepness * (x - threshold)))
    return transfer


def sample(transfer, vdd, points=121, corners=()):
    """Sweep 0 to vdd, with the corners of a piecewise-linear curve included."""
    grid = {vdd * index / (points - 1) for index in range(points)}
    grid.update(corner for corner in corners if 0 < corner < vdd)
    grid = {round(x, 12) for x in grid}
    return [(x, transfer(x)) for x in sorted(grid)]


def pwl_sweep(vdd, gain, threshold, points=121):
    transfer, corners = pwl_inverter(vdd, gain, threshold)
    return sample(transfer, vdd, points, corners)


def mirrored(sweep, vdd):
    """Point reflection of a sweep through the centre (vdd/2, vdd/2)."""
    return sorted((vdd - x, vdd - y) for x, y in sweep)


# ---- Hand-derived lobes ----------------------------------------------------
#
# Both inverters are pwl_inverter(vdd, g, .) with g > 1, half width h = vdd/2g.
# Along the line qb = q + c the square side is d(c) = qA(c) - qB(c).
#
# Equal thresholds at vdd/2. Where both curves are on their slopes,
# qA = (vdd + g*a - c)/(1 + g) and qB = (vdd + g*a - g*c)/(1 + g) with
# a = vdd/2 - h, so d = c(g - 1)/(1 + g), rising with c. Both curves reach
# their flat parts at c* = vdd/2 + h, beyond which qA = vdd - c and qB = 0, so
# d falls. Each lobe peaks at S0 = d(c*) = (vdd/2)(1 - 1/g).
#
# Threshold of A moved up by s > 0. Now qA(c) = qA0(c + s) + s, and on the
# slopes d = (c(g - 1) + g*s)/(1 + g). A reaches its flat top first, at
# c* - s, where d peaks at S0 + s/(1 + g), the upper-left lobe. The lower-right
# lobe follows from the point reflection through the centre, which turns the
# shift s into -s. Its peak falls at c*, giving S0 - g*s/(1 + g).

def pwl_lobes(vdd, gain, shift):
    """(lower-right, upper-left) squares when A's threshold is vdd/2 + shift."""
    equal = vdd / 2 * (1 - 1 / gain)
    grow = abs(shift) / (1 + gain)
    shrink = gain * abs(shift) / (1 + gain)
    if shift >= 0:
        return equal - shrink, equal + grow
    return equal + grow, equal - shrink


# ---- Independent square search ---------------------------------------------

def largest_square(outer, inner):
    """Largest square with its low corner at a point of inner and its high corner
    inside the boundary, where outer(q, qb, side) >= 0."""
    best = 0.0
    for q_low, qb_low in inner:
        if outer(q_low, qb_low, 0.0) < 0:
            continue
        low, high = 0.0, 2.0 * VDD
        for _ in range(60):
            middle = (low + high) / 2
            if outer(q_low, qb_low, middle) >= 0:
                low = middle
            else:
                high = middle
        best = max(best, low)
    return best


def brute_force_lobes(transfer_a, transfer_b, vdd, steps=600):
    grid = [vdd * index / steps for index in range(steps + 1)]

    # upper-left lobe
    on_b = [(transfer_b(y), y) for y in grid]
    upper_left = largest_square(
        lambda q, qb, side: transfer_a(q + side) - (qb + side), on_b)

    # lower-right lobe
    on_a = [(x, transfer_a(x)) for x in grid]
    lower_right = largest_square(
        lambda q, qb, side: transfer_b(qb + side) - (q + side), on_a)

    return lower_right, upper_left


# ---- Files and command line ------------------------------------------------

def write_wrdata(path, sweep, header=True):
    """Write a sweep the way ngspice wrdata does, with x repeated per vector."""
    lines = [" v-sweep      v(xcell.out) v-sweep      i(vforce)"] if header else []
    for x, y in sweep:
        lines.append(f" {x: e}  {y: e}  {x: e}  {-1e-6 * y: e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*arguments, env_vdd=None):
    environment = {key: value for key, value in os.environ.items()
                   if key != snm.VDD_VARIABLE}
    if env_vdd is not None:
        environment[snm.VDD_VARIABLE] = env_vdd
    return subprocess.run([sys.executable, str(SNM), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


@pytest.fixture
def good_pair(tmp_path):
    """Equal PWL inverters of gain 4, with an SNM of 405 mV at 1.08 V."""
    vdd = 1.08
    sweep = pwl_sweep(vdd, 4, vdd / 2, points=109)
    file_a = write_wrdata(tmp_path / "good_a.txt", sweep)
    file_b = write_wrdata(tmp_path / "good_b.txt", sweep)
    return file_a, file_b


# ---- Analytic butterflies --------------------------------------------------

def test_step_inverters_give_half_supply():
    sweep = pwl_sweep(VDD, 1e9, VDD / 2)
    margin = snm.static_noise_margin(sweep, sweep, VDD)

    assert margin.lobes == pytest.approx((VDD / 2, VDD / 2), abs=1e-6)
    assert margin.snm == pytest.approx(VDD / 2, abs=1e-6)


@pytest.mark.parametrize("gain", [1.5, 2, 4, 10])
def test_linear_inverters_match_hand_derivation(gain):
    sweep = pwl_sweep(VDD, gain, VDD / 2)
    margin = snm.static_noise_margin(sweep, sweep, VDD)

    assert margin.snm == pytest.approx(VDD / 2 * (1 - 1 / gain), abs=1e-9)


def test_smooth_read_curves_match_square_search():
    transfer_a = logistic_inverter(VDD, 14, 0.50, 0.14)
    transfer_b = logistic_inverter(VDD, 18, 0.64, 0.06)
    sweep_a = sample(transfer_a, VDD, points=1201)
    sweep_b = sample(transfer_b, VDD, points=1201)
    margin = snm.static_noise_margin(sweep_a, sweep_b, VDD)

    expected = brute_force_lobes(transfer_a, transfer_b, VDD)
    assert margin.lobes == pytest.approx(expected, abs=5e-4)
    assert abs(expected[0] - expected[1]) > 0.05
    assert margin.snm == pytest.approx(min(expected), abs=5e-4)


@pytest.mark.parametrize("seed", range(5))
def test_solver_noise_near_the_rails_is_ignored(seed):
    # Hold curves meet at the rails, where the separation is near zero and its
    # sign is set by solver noise. A spurious crossing there must not be taken
    # for a tiny lobe.
    transfer = logistic_inverter(VDD, 14, 0.6, 0.0)
    clean = sample(transfer, VDD, points=1201)
    jitter = random.Random(seed)
    noisy_a = [(x, y + jitter.uniform(-5e-5, 5e-5)) for x, y in clean]
    noisy_b = [(x, y + jitter.uniform(-5e-5, 5e-5)) for x, y in clean]

    expected = snm.static_noise_margin(clean, clean, VDD).snm
    margin = snm.static_noise_margin(noisy_a, noisy_b, VDD)
    assert len(margin.lobes) == 2
    assert margin.snm == pytest.approx(expected, abs=2e-4)


# ---- Unequal lobes ---------------------------------------------------------

@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_unequal_lobes_report_the_smaller(shift):
    gain = 4
    sweep_a = pwl_sweep(VDD, gain, VDD / 2 + shift)
    sweep_b = pwl_sweep(VDD, gain, VDD / 2)
    margin = snm.static_noise_margin(sweep_a, sweep_b, VDD)

    expected = pwl_lobes(VDD, gain, shift)
    assert margin.lobes == pytest.approx(expected, abs=1e-9)
    assert margin.snm == pytest.approx(0.37, abs=1e-9)
    assert abs(margin.snm - max(expected)) > 0.09


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_swapped_and_mirrored_curves_agree(shift):
    sweep_a = pwl_sweep(VDD, 4, VDD / 2 + shift)
    sweep_b = pwl_sweep(VDD, 4, VDD / 2)
    smaller = min(pwl_lobes(VDD, 4, shift))

    direct = snm.static_noise_margin(sweep_a, sweep_b, VDD)
    swapped = snm.static_noise_margin(sweep_b, sweep_a, VDD)
    reflected = snm.static_noise_margin(mirrored(sweep_a, VDD),
                                        mirrored(sweep_b, VDD), VDD)

    assert swapped.lobes == pytest.approx(direct.lobes[::-1], abs=1e-9)
    assert reflected.lobes == pytest.approx(direct.lobes[::-1], abs=1e-9)
    for margin in (direct, swapped, reflected):
        assert margin.snm == pytest.approx(smaller, abs=1e-9)


def test_very_unequal_lobes():
    sweep_a = pwl_sweep(VDD, 1e9, 0.95)
    sweep_b = pwl_sweep(VDD, 1e9, 0.25)
    margin = snm.static_noise_margin(sweep_a, sweep_b, VDD)

    # step lobes are min(vdd - tA, tB) and min(tA, vdd - tB)
    assert margin.lobes == pytest.approx((0.25, 0.95), abs=1e-6)
    assert margin.snm == pytest.approx(0.25, abs=1e-6)


# ---- Monostable cells ------------------------------------------------------
#
# A cell with one stable point has no second lobe. Its margin is reported as
# 0 with a note on stderr, never as a signed value.

def test_low_gain_cell_is_monostable():
    sweep = pwl_sweep(VDD, 0.5, VDD / 2)
    margin = snm.static_noise_margin(sweep, sweep, VDD)

    assert margin.monostable
    assert margin.snm == 0.0


def test_collapsed_lobe_is_monostable():
    sweep_a = pwl_sweep(VDD, 4, VDD)
    sweep_b = pwl_sweep(VDD, 4, VDD / 2)
    margin = snm.static_noise_margin(sweep_a, sweep_b, VDD)

    assert margin.monostable
    assert margin.snm == 0.0


def test_monostable_prints_zero_with_note(tmp_path):
    sweep = pwl_sweep(1.08, 0.5, 0.54)
    file_a = write_wrdata(tmp_path / "a.txt", sweep)
    file_b = write_wrdata(tmp_path / "b.txt", sweep)
    result = run_cli("--vdd", "1.08", "hold_snm_mv", file_a, file_b)

    assert result.returncode == 0
    assert result.stdout == "hold_snm_mv = 0.000\n"
    assert "hold_snm_mv" in result.stderr and "monostable" in result.stderr


# ---- Output format ---------------------------------------------------------

def test_several_triples_print_one_line_each(tmp_path, good_pair):
    vdd = 1.08
    file_a, file_b = good_pair
    shifted_a = write_wrdata(tmp_path / "shifted_a.txt",
                             pwl_sweep(vdd, 4, vdd / 2 + 0.1, points=109))
    result = run_cli("--vdd", "1.08",
                     "read_snm_mv", file_a, file_b,
                     "hold_snm_mv", shifted_a, file_b)

    assert result.returncode == 0
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["read_snm_mv", "hold_snm_mv"]
    for line in lines:
        assert re.fullmatch(r"[a-z_]+ = \d+\.\d{3}", line)

    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == pytest.approx(405.0, abs=0.01)
    assert values[1] == pytest.approx(1000 * min(pwl_lobes(vdd, 4, 0.1)), abs=0.01)


def test_arguments_from_file(tmp_path, good_pair):
    listing = tmp_path / "butterfly.txt"
    listing.write_text("hold_snm_mv\n{}\n{}\n".format(*good_pair))
    result = run_cli("--vdd", "1.08", f"@{listing}")

    assert result.returncode == 0
    assert result.stdout == "hold_snm_mv = 405.000\n"


def test_relative_files_from_folder(tmp_path, good_pair):
    listing = tmp_path / "butterfly.txt"
    listing.write_text("read_snm_mv\ngood_a.txt\ngood_b.txt\n")
    result = run_cli("--vdd", "1.08", "--dir", tmp_path, f"@{listing}")
    elsewhere = run_cli("--vdd", "1.08", f"@{listing}")

    assert result.returncode == 0
    assert result.stdout == "read_snm_mv = 405.000\n"
    assert elsewhere.returncode != 0
    assert elsewhere.stdout == ""


def test_missing_argument_file_fails(tmp_path):
    result = run_cli("--vdd", "1.08", f"@{tmp_path / 'butterfly.txt'}")

    assert result.returncode != 0
    assert result.stdout == ""


def test_exact_line_without_header_and_with_descending_sweep(tmp_path):
    sweep = pwl_sweep(1.08, 4, 0.54, points=109)
    file_a = write_wrdata(tmp_path / "a.txt", sweep, header=False)
    file_b = write_wrdata(tmp_path / "b.txt", sweep[::-1])
    result = run_cli("--vdd", "1.08", "read_snm_mv", file_a, file_b)

    assert result.returncode == 0
    assert result.stdout == "read_snm_mv = 405.000\n"


def test_supply_from_environment(good_pair):
    file_a, file_b = good_pair
    from_environment = run_cli("read_snm_mv", *good_pair, env_vdd="1.08")
    overridden = run_cli("--vdd", "1.08", "read_snm_mv", file_a, file_b,
                         env_vdd="5")

    assert from_environment.returncode == 0
    assert from_environment.stdout == "read_snm_mv = 405.000\n"
    assert overridden.stdout == from_environment.stdout


@pytest.mark.parametrize("arguments, cause", [
    (("read_snm_mv", "a.txt", "b.txt"), "SIGNOFF_VDD"),
    (("--vdd", "zero", "read_snm_mv", "a.txt", "b.txt"), "positive number"),
    (("--vdd", "1.08", "read_snm_mv", "a.txt"), "triples"),
    (("--vdd", "1.08", "RUN/a.txt", "RUN/b.txt", "read_snm_mv"), "figure name"),
])
def test_usage_errors(arguments, cause):
    result = run_cli(*arguments)

    assert result.returncode == 2
    assert result.stdout == ""
    assert cause in result.stderr


# ---- Broken sweeps ---------------------------------------------------------

def body(sweep):
    return [f" {x: e}  {y: e}  {x: e}  {y: e}" for x, y in sweep]


GOOD = pwl_sweep(1.08, 4, 0.54, points=109)

BROKEN = {
    "empty":            ("", "empty file"),
    "header only":      (" v-sweep v(qb)\n", "no sweep points"),
    "garbled line":     ("\n".join(body(GOOD[:50]) + ["Error: timestep too small"]
                                   + body(GOOD[50:])), "line 51: not a number"),
    "late header":      ("\n".join(body(GOOD[:50]) + [" v-sweep v(qb)"]
                                   + body(GOOD[50:])), "line 51: not a number"),
    "nan":              ("\n".join(body(GOOD[:50]) + [" 5.0e-01  nan"]
                                   + body(GOOD[50:])), "non-finite"),
    "short row":        ("\n".join(body(GOOD[:50]) + [" 5.0e-01"]
                                   + body(GOOD[50:])), "short row"),
    "cut last row":     ("\n".join(body(GOOD) + [" 1.1e+00  0.0e+00"]),
                         "2 columns where line 1 has 4"),
    "stray first line": ("\n".join(["Error: no convergence in DC sweep"] + body(GOOD)),
                         "line 2: 4 columns where the header has 6"),
    "few points":       ("\n".join(body(GOOD[::10])), "only 12 sweep points"),
    "truncated":        ("\n".join(body([point for point in GOOD
                                         if point[0] <= 0.7 * 1.08])),
                         "truncated sweep"),
    "late start":       ("\n".join(body([point for point in GOOD
                                         if point[0] >= 0.05])),
                         "truncated sweep"),
    "not monotonic":    ("\n".join(body(GOOD[:40] + [GOOD[41], GOOD[40]] + GOOD[42:])),
                         "not monotonic"),
    "repeated x":       ("\n".join(body(GOOD[:40] + [GOOD[40]] + GOOD[40:])),
                         "not monotonic"),
    "not inverting":    ("\n".join(body([(x, x) for x, _ in GOOD])), "not an inverter"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_sweep_fails_without_number(tmp_path, good_pair, case):
    text, cause = BROKEN[case]
    broken = tmp_path / "broken_a.txt"
    broken.write_text(text)
    result = run_cli("--vdd", "1.08", "read_snm_mv", broken, good_pair[1])

    assert result.returncode == 1
    assert result.stdout == ""
    message = result.stderr.strip()
    assert "\n" not in message
    assert str(broken) in message and cause in message


def test_missing_file_fails(tmp_path, good_pair):
    missing = tmp_path / "missing_b.txt"
    result = run_cli("--vdd", "1.08", "read_snm_mv", good_pair[0], missing)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == f"snm.py: read_snm_mv: {missing}: file not found"


def test_one_broken_triple_leaves_the_others(tmp_path, good_pair):
    truncated = tmp_path / "truncated_a.txt"
    write_wrdata(truncated, [point for point in GOOD if point[0] <= 0.7 * 1.08])
    result = run_cli("--vdd", "1.08",
                     "read_snm_mv", truncated, good_pair[1],
                     "hold_snm_mv", *good_pair)

    assert result.returncode == 1
    assert result.stdout == "hold_snm_mv = 405.000\n"
    assert "read_snm_mv" in result.stderr and "truncated sweep" in result.stderr
