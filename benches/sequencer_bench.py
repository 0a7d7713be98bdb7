#!/usr/bin/env python3
# ============================================================================
# sequencer_bench.py  Sequencer testbench and reset test in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL = ROOT / "rtl/sequencer.sv"
NETLIST = ROOT / "build/sequencer/sequencer.v"

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
FAILURE = re.compile(r"^(failure at |unknown output at |precharge on in reset at |further failures)")

BENCH_FIGURES = ["failures", "accesses", "reads", "writes", "idle_accesses",
                 "reads_checked", "reads_other_row"]
RESET_FIGURES = ["unknown_outputs", "output_samples", "reset_precharges", "resting_samples"]
MIN_ACCESSES  = 1000


def fail(message):
    print(f"sequencer_bench: {message}", file=sys.stderr)
    sys.exit(1)


# ---- Icarus runs ------------------------------------------------------------------

def simulate(name, sources, work, names):
    compile_log = work / f"{name}_iverilog.log"
    run_log = work / f"{name}.log"

    # The kit's cell models carry specify paths that Icarus cannot parse, and
    # their delays are zero, so specify blocks are left out.
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", f"{name}.vvp"]
                              + [str(path) for path in sources],
                              cwd=work, capture_output=True, text=True)
    compile_log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        fail(f"iverilog could not compile {name}, see {compile_log}")

    result = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=work, capture_output=True, text=True)
    run_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"vvp stopped {name} with code {result.returncode}, see {run_log}")

    lines = result.stdout.splitlines()
    if f"{name} finished" not in lines:
        fail(f"{name} did not reach its end, see {run_log}")

    found = {}
    for line in lines:
        if FAILURE.match(line):
            print(line)
        match = FIGURE.match(line)
        if match:
            if match.group(1) in found:
                fail(f"{name} printed {match.group(1)} twice, see {run_log}")
            found[match.group(1)] = int(match.group(2))
    missing = [figure for figure in names if figure not in found]
    if missing:
        fail(f"{name} printed no {', '.join(missing)}, see {run_log}")
    return found


# ---- Main -------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer_bench")
    work.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    column = [ROOT / "model/slice.sv", ROOT / "model/column.sv"]
    models = [STDCELL / "sg13g2_udp.v", STDCELL / "sg13g2_stdcell.v"]
    for path in models + [RTL] + column:
        if not path.is_file():
            fail(f"{path} is missing")

    # The reset test runs the mapped netlist, so an old one would test old logic.
    if not NETLIST.is_file():
        fail(f"{NETLIST.relative_to(ROOT)} is missing, run make netlist first")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        fail(f"{NETLIST.relative_to(ROOT)} is older than {RTL.relative_to(ROOT)}, run make netlist")

    bench = simulate("sequencer_bench", [ROOT / "benches/sequencer_bench.sv"] + column + [RTL] + models,
                     work, BENCH_FIGURES)
    reset = simulate("sequencer_reset", [ROOT / "benches/sequencer_reset.sv"] + column + [NETLIST] + models,
                     work, RESET_FIGURES)

    if bench["accesses"] < MIN_ACCESSES or bench["reads_checked"] == 0:
        fail(f"the bench ran {bench['accesses']} accesses and checked {bench['reads_checked']} reads, "
             f"too few to judge")
    if reset["output_samples"] == 0 or reset["resting_samples"] == 0:
        fail("the reset test took no output samples, or none while the sequencer rested")

    for name in BENCH_FIGURES:
        print(f"{name} = {bench[name]}")
    for name in RESET_FIGURES:
        print(f"{name} = {reset[name]}")


if __name__ == "__main__":
    main()
