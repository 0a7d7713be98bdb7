# ============================================================================
# runs.py  Run folders of signoff sim, for the plot scripts
# ============================================================================

import os
import re

SAMPLE = re.compile(r"(?P<point>.+)_sample_(?P<number>\d+)\Z")


class RunError(Exception):
    pass


def sample_folders(run, bench):
    """The point's name and the folders of its mismatch samples, in sample order."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise RunError(f"{folder}: no {bench} runs")
    samples = {}
    for name in os.listdir(folder):
        match = SAMPLE.match(name)
        if match:
            samples[int(match["number"])] = (match["point"], os.path.join(folder, name))
    if not samples:
        raise RunError(f"{folder}: no mismatch samples")
    points = {point for point, _ in samples.values()}
    if len(points) != 1:
        raise RunError(f"{folder}: samples of several points ({', '.join(sorted(points))})")
    return points.pop(), [samples[number][1] for number in sorted(samples)]
