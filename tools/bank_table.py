#!/usr/bin/python3
# ============================================================================
# bank_table.py  Bank of 256 x 32 figures from the slice's runs
# ============================================================================
#
# Usage: bank_table.py RUNS FLOW_WORK GDS
#   RUNS       folder with the signoff sim runs that make bank writes
#   FLOW_WORK  the sequencer flow's work folder (sequencer_orfs)
#   GDS        folder with array.gds and column_drawn.gds

import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import sequencer_flow   # noqa: E402

# ---- Counts -------------------------------------------------------------------
COLUMNS     = 32
ROWS        = 256
BITS        = COLUMNS * ROWS
DRIVERS_RUN = 2                      # row 0's and the one holding the lumped rows low
ACCESS_NS   = 10.0                   # four 2.5 ns phases
KIT_PW_BIT  = 12.1
KIT_PJ_READ = 26.0
KIT_UM2_BIT = 6.04


def figures(runs, name):
    """name = value lines of the one run under runs/name."""
    logs = list((runs / name).glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"bank_table: expected one run log under {runs / name}, found {len(logs)}")
    found = dict(re.findall(r"^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", logs[0].read_text(), re.MULTILINE))
    return {key: float(value) for key, value in found.items()}, logs[0]


def need(values, key, log):
    if key not in values:
        raise SystemExit(f"bank_table: no {key} in {log}")
    return values[key]


def width_height(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def main(runs, flow_work, gds):
    runs, gds = Path(runs), Path(gds)
    active, active_log = figures(runs, "bank_active_tt")
    hold_typical, typical_log = figures(runs, "bank_hold_tt")
    hold_fast, fast_log = figures(runs, "bank_hold_ff")
    pins, pins_log = figures(runs, "pin_cap_tt")

    # active and idle at tt, 1.20 V, 100 MHz
    vdd = 1.20
    column = need(active, "column_active_ua", active_log)
    driver = need(active, "driver_active_ua", active_log)
    sequencer = need(active, "sequencer_active_ua", active_log)
    read = need(active, "column_read_ua", active_log)

    # the other 31 columns' control pins and the other 255 drivers' wl_en, one swing each an access
    # (pre_b, wl_en), or every other access (we in a write, sae in a read)
    rate = 1e9 / ACCESS_NS           # accesses a second
    fanout = {"pre_b": (COLUMNS - 1, 1.0), "we": (COLUMNS - 1, 0.5), "sae": (COLUMNS - 1, 0.5),
              "wl_en": (ROWS - 1, 1.0)}
    lines_ua = {name: count * need(pins, f"{name}_ff", pins_log) * 1e-15 * vdd * share * rate * 1e6
                for name, (count, share) in fanout.items()}
    controls = sum(lines_ua.values())
    bank_active = COLUMNS * column + driver + sequencer + controls
    read_only = COLUMNS * read + driver + sequencer + lines_ua["pre_b"] + lines_ua["wl_en"] + 2 * lines_ua["sae"]

    idle = (COLUMNS * need(active, "column_idle_ua", active_log)
            + ROWS * need(active, "driver_idle_ua", active_log) / DRIVERS_RUN
            + need(active, "sequencer_idle_ua", active_log))

    def hold(values, log):
        return (COLUMNS * need(values, "column_hold_ua", log)
                + ROWS * need(values, "driver_hold_ua", log) / DRIVERS_RUN
                + need(values, "sequencer_hold_ua", log))

    typical, fast = hold(hold_typical, typical_log), hold(hold_fast, fast_log)

    # area: 32 columns with their drivers as the array draws them, column height, sequencer core
    width = width_height(gds / "array.gds")[0]
    height = width_height(gds / "column_drawn.gds")[1]
    _, core = sequencer_flow.design_size(Path(flow_work) / "logs" / "ihp-sg13g2" / "sequencer" / "base")
    area = width * height + core

    rows = [
        ("Active current, tt, 1.20 V, 25 C, 100 MHz, write and read alternating", f"{bank_active:.0f} uA"),
        ("  of which 32 columns of cells and periphery", f"{COLUMNS * column:.0f} uA"),
        ("  of which one wordline driver firing an access", f"{driver:.1f} uA"),
        ("  of which the sequencer", f"{sequencer:.1f} uA"),
        ("  of which control pins of 31 more columns and wl_en of 255 more drivers", f"{controls:.1f} uA"),
        ("Energy an access, mean of write and read", f"{bank_active * vdd * ACCESS_NS * 1e-3:.2f} pJ"),
        ("Energy a read", f"{read_only * vdd * ACCESS_NS * 1e-3:.2f} pJ (kit 256 x 32 macro: about {KIT_PJ_READ:.0f} pJ)"),
        ("Idle current, clk running, req low, tt, 1.20 V, 25 C", f"{idle:.1f} uA"),
        ("Hold leakage, tt, 1.20 V, 25 C, clk stopped", f"{typical * 1e3:.0f} nA"),
        ("Leakage a bit, tt, 1.20 V, 25 C", f"{typical * 1e-6 * vdd / BITS * 1e12:.1f} pW (kit: {KIT_PW_BIT} pW)"),
        ("Hold leakage, ff, 1.32 V, 105 C, clk stopped", f"{fast:.2f} uA"),
        ("Leakage a bit, ff, 1.32 V, 105 C", f"{fast * 1e-6 * 1.32 / BITS * 1e12:.0f} pW"),
        ("Area, 32 columns with 256 drivers and the sequencer's core", f"{width:.2f} x {height:.2f} um + {core:.0f} um2"),
        ("Area a bit", f"{area / BITS:.2f} um2 (kit 256 x 32 macro: {KIT_UM2_BIT} um2)"),
    ]
    for name, value in rows:
        print(f"{name:<76} {value}")
    print("control pin currents (uA): " + ", ".join(f"{name} {value:.2f}" for name, value in lines_ua.items()))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: bank_table.py RUNS FLOW_WORK GDS")
    main(*sys.argv[1:])
