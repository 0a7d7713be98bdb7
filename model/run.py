#!/usr/bin/env python3
# ============================================================================
# run.py  Model bench: block runs, model and transistor column
# ============================================================================
# Run by signoff as a command bench. The block decks and the column testbench
# are simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at one corner,
# the model takes its parameters from the block decks, and the model's read
# access and bitline split are compared with the transistors'.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STDCELL_VERILOG = KIT / "libs.ref/sg13g2_stdcell/verilog"
SEQUENCER_SPICE = ROOT / "build/sequencer/sequencer.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Split levels of sense.sp, in volts
SPLIT_SMALL = 0.05
SPLIT_LARGE = 0.3

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set, so the bench cannot reach its corner's netlist")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ---- Decks ---------------------------------------------------------------------

def column_subcircuit():
    lines = (ROOT / "cells/column.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def assemble(title, body, header, netlist, extra=()):
    parts = [title, f".include {header}", f".include {netlist}"]
    if ".subckt sg13g2_" not in Path(netlist).read_text().lower():
        parts.append(f".include {STDCELL_SPICE}")
    parts.extend(f".include {path}" for path in extra)
    parts.append(column_subcircuit())
    parts.append(body)
    return "\n".join(parts) + "\n"


def deck_body(path, dropped=()):
    lines = path.read_text().splitlines()
    kept = []
    for line in lines[1:]:
        lower = line.strip().lower()
        if lower.startswith(".include") or lower.startswith(".param vdd"):
            continue
        if any(lower.startswith(prefix) for prefix in dropped):
            continue
        kept.append(line)
    return lines[0], "\n".join(kept)


def simulate(name, title, body, work, header, netlist, extra=()):
    deck = work / f"{name}.sp"
    deck.write_text(assemble(title, body, header, netlist, extra))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                            capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice stopped on {name}.sp with code {result.returncode}, see {name}.log")
    return figures(result.stdout)


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# ---- Parameters from the block runs ----------------------------------------------

def sense_constants(small, large, vdd):
    """T_SENSE and TAU_SENSE of t = T_SENSE + TAU_SENSE ln(vdd / split), through both splits."""
    if small <= large:
        fail(f"the sense amplifier resolved a {SPLIT_SMALL * 1e3:.0f} mV split no slower than a "
             f"{SPLIT_LARGE * 1e3:.0f} mV one, so no regeneration constant follows")
    tau_sense = (small - large) / math.log(SPLIT_LARGE / SPLIT_SMALL)
    return large - tau_sense * math.log(vdd / SPLIT_LARGE), tau_sense


def parameters(work, header, netlist, vdd):
    decks = ROOT / "model/decks"
    found = {}
    for name in ("cell", "bitline", "wordline", "sense"):
        title, body = deck_body(decks / f"{name}.sp")
        found.update(simulate(name, title, body, work, header, netlist))

    i_read, g_read, i_leak, i_hold_cell, i_hold_row = need(
        found, ["i_read_ua", "g_read_us", "i_leak_na", "i_hold_cell_na", "i_hold_row_na"], "cell.sp")
    c_bl, t_write, tau_write, v_trip = need(found, ["c_bl_ff", "t_write_ns", "tau_write_ns", "v_trip_mv"],
                                            "bitline.sp")
    t_on, t_off, c_wl = need(found, ["t_wl_on_ns", "t_wl_off_ns", "c_wl_ff"], "wordline.sp")
    small, large = need(found, [f"resolve_{SPLIT_SMALL}_ns", f"resolve_{SPLIT_LARGE}_ns"], "sense.sp")
    energies = need(found, [f"sense_energy_{SPLIT_SMALL}_fj", f"sense_energy_{SPLIT_LARGE}_fj"], "sense.sp")

    if g_read <= 0:
        fail(f"the cell's read current did not fall with its bitline ({g_read:.3f} uS), "
             "which the model's read cannot take")
    if t_write < 0:
        fail(f"the driven bitline fell faster than an RC from we ({t_write:.3f} ns of dead time), "
             "which the model's write driver cannot take")

    t_sense, tau_sense = sense_constants(small, large, vdd)

    return {
        "I_READ":    i_read * 1e-6,
        "G_READ":    g_read * 1e-6,
        "I_LEAK":    i_leak * 1e-9,
        "I_HOLD_CELL": i_hold_cell * 1e-9,
        "I_HOLD_ROW":  i_hold_row * 1e-9,
        "C_BL":      c_bl * 1e-15,
        "C_WL":      c_wl * 1e-15,
        "T_WL_ON":   t_on,
        "T_WL_OFF":  t_off,
        "T_SENSE":   t_sense,
        "TAU_SENSE": tau_sense,
        "E_SENSE":   sum(energies) / len(energies) * 1e-15,
        "T_WRITE":   t_write,
        "TAU_WRITE": tau_write,
        "V_TRIP":    v_trip * 1e-3,
    }


# ---- Model with the sequencer's RTL ------------------------------------------------

def run_model(work, values, vdd):
    overrides = work / "parameters.sv"
    lines = ["// parameters.sv  generated by model/run.py from the block runs of this corner",
             "module parameters;"]
    lines += [f"    defparam bench.slice.column.{name} = {value:.6e};" for name, value in values.items()]
    lines.append("endmodule")
    overrides.write_text("\n".join(lines) + "\n")

    sources = [ROOT / "model/bench.sv", ROOT / "model/slice.sv", ROOT / "model/column.sv",
               ROOT / "rtl/sequencer.sv", STDCELL_VERILOG / "sg13g2_udp.v",
               STDCELL_VERILOG / "sg13g2_stdcell.v", overrides]
    # The kit's cell models carry specify paths that Icarus cannot parse, and
    # their delays are zero, so specify blocks are left out.
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", "model.vvp"]
                              + [str(path) for path in sources],
                              cwd=work, capture_output=True, text=True)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        fail("iverilog could not compile the model bench, see iverilog.log")

    found = {}
    for value in (1, 0):
        result = subprocess.run(["vvp", "-n", "model.vvp", f"+value={value}", f"+vdd={vdd}"],
                                cwd=work, capture_output=True, text=True)
        (work / f"model_{value}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            fail(f"vvp stopped with code {result.returncode}, see model_{value}.log")
        found.update(figures(result.stdout))
    return found


# ---- Bench ----------------------------------------------------------------------------

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    if not SEQUENCER_SPICE.exists():
        fail(f"{SEQUENCER_SPICE} is missing; make netlist builds it")

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    (work / ".spiceinit").write_text("\n".join(init) + "\n")

    values = parameters(work, header, netlist, vdd)
    model = run_model(work, values, vdd)

    title, body = deck_body(ROOT / "benches/column.sp")
    transistors = simulate("column", title, body, work, header, netlist, extra=[SEQUENCER_SPICE])

    # ---- Parameters -------------------------------------------------------------
    print(f"i_read_ua = {values['I_READ'] * 1e6:.3f}")
    print(f"g_read_us = {values['G_READ'] * 1e6:.3f}")
    print(f"i_leak_na = {values['I_LEAK'] * 1e9:.3f}")
    print(f"i_hold_cell_na = {values['I_HOLD_CELL'] * 1e9:.4f}")
    print(f"i_hold_row_na = {values['I_HOLD_ROW'] * 1e9:.4f}")
    print(f"c_bl_ff = {values['C_BL'] * 1e15:.2f}")
    print(f"c_wl_ff = {values['C_WL'] * 1e15:.2f}")
    print(f"t_wl_on_ns = {values['T_WL_ON']:.4f}")
    print(f"t_wl_off_ns = {values['T_WL_OFF']:.4f}")
    print(f"tau_sense_ns = {values['TAU_SENSE']:.4f}")
    print(f"t_sense_ns = {values['T_SENSE']:.4f}")
    print(f"e_sense_fj = {values['E_SENSE'] * 1e15:.2f}")
    print(f"t_write_ns = {values['T_WRITE']:.4f}")
    print(f"tau_write_ns = {values['TAU_WRITE']:.4f}")
    print(f"v_trip_mv = {values['V_TRIP'] * 1e3:.1f}")

    # ---- Model beside the transistors ---------------------------------------------
    names = []
    for value in (1, 0):
        for read in (1, 2):
            names += [f"read_{value}_{read}_access_ns", f"read_{value}_{read}_split_mv"]
    model_reads = need(model, [f"model_{name}" for name in names], "the model bench")
    transistor_reads = need(transistors, names, "the column testbench")
    for name, ours, theirs in zip(names, model_reads, transistor_reads):
        print(f"model_{name} = {ours:.4f}")
        print(f"transistor_{name} = {theirs:.4f}")

    summary = compare(model, transistors)
    summary["split_error_pct"] = split_error(model, transistors)
    for name, value in summary.items():
        print(f"{name} = {value:.4f}")


def compare(model, transistors):
    """Worst read of the model and of the transistors, and their difference."""
    errors = need(model, ["model_1_errors", "model_0_errors"], "the model bench")
    errors += need(transistors, ["errors"], "the column testbench")
    if any(errors):
        fail(f"a pass read or stored a wrong value (model {errors[0]:.0f} and {errors[1]:.0f}, "
             f"transistors {errors[2]:.0f}), so the access times are not compared")

    model_access = max(need(model, ["model_1_access_ns", "model_0_access_ns"], "the model bench"))
    model_split = min(need(model, ["model_1_split_mv", "model_0_split_mv"], "the model bench"))
    access, split = need(transistors, ["read_access_ns", "split_mv"], "the column testbench")
    if access <= 0:
        fail(f"the column testbench printed a read access of {access} ns")
    energy = sum(need(model, ["model_1_energy_fj", "model_0_energy_fj"], "the model bench")) / 8
    hold = need(model, ["model_hold_leakage_ua"], "the model bench")[0]

    return {
        "model_read_access_ns":       model_access,
        "transistor_read_access_ns":  access,
        "model_split_mv":             model_split,
        "transistor_split_mv":        split,
        "model_energy_per_access_fj": energy,
        "model_array_hold_ua":        hold,
        "read_access_error_pct":      abs(model_access - access) / access * 100,
    }


def split_error(model, transistors):
    """Largest difference of the model's split at sae from the transistors', read by read, in %."""
    worst = 0.0
    for value in (1, 0):
        for read in (1, 2):
            name = f"read_{value}_{read}_split_mv"
            ours = need(model, [f"model_{name}"], "the model bench")[0]
            theirs = need(transistors, [name], "the column testbench")[0]
            if theirs <= 0:
                fail(f"the column testbench printed a split of {theirs} mV for {name}")
            worst = max(worst, abs(ours - theirs) / theirs * 100)
    return worst


if __name__ == "__main__":
    main()
