# ============================================================================
# test_model.py  Column model and its bench's arithmetic
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


# ---- Sense constants -------------------------------------------------------------

def test_sense_constants_recover_a_known_latch():
    vdd, t_sense, tau = 1.2, 0.10, 0.03
    small = t_sense + tau * math.log(vdd / run.SPLIT_SMALL)
    large = t_sense + tau * math.log(vdd / run.SPLIT_LARGE)
    assert run.sense_constants(small, large, vdd) == pytest.approx((t_sense, tau), rel=1e-9)


def test_sense_constants_refuse_a_faster_small_split():
    with pytest.raises(SystemExit):
        run.sense_constants(0.20, 0.25, 1.2)


# ---- Figures and comparison --------------------------------------------------------

def model_figures(access_1, access_0, split_1, split_0):
    return {"model_1_errors": 0, "model_0_errors": 0,
            "model_1_access_ns": access_1, "model_0_access_ns": access_0,
            "model_1_split_mv": split_1, "model_0_split_mv": split_0,
            "model_1_energy_fj": 800.0, "model_0_energy_fj": 800.0,
            "model_hold_leakage_ua": 0.005}


TRANSISTORS = {"errors": 0, "read_access_ns": 2.5, "split_mv": 420.0}


@pytest.mark.parametrize("order", [(2.4, 2.6, 500.0, 300.0), (2.6, 2.4, 300.0, 500.0)])
def test_compare_takes_the_worst_read_in_either_order(order):
    summary = run.compare(model_figures(*order), TRANSISTORS)
    assert summary["model_read_access_ns"] == 2.6
    assert summary["model_split_mv"] == 300.0
    assert summary["read_access_error_pct"] == pytest.approx(4.0)
    assert summary["model_energy_per_access_fj"] == pytest.approx(200.0)


def test_compare_fails_on_a_wrong_read():
    figures = model_figures(2.4, 2.6, 500.0, 300.0)
    figures["model_0_errors"] = 1
    with pytest.raises(SystemExit):
        run.compare(figures, TRANSISTORS)


def test_compare_fails_on_a_missing_figure():
    with pytest.raises(SystemExit):
        run.compare(model_figures(2.4, 2.6, 500.0, 300.0), {"errors": 0, "split_mv": 420.0})


def split_figures(model_splits, transistor_splits):
    names = [f"read_{value}_{read}_split_mv" for value in (1, 0) for read in (1, 2)]
    model = {f"model_{name}": split for name, split in zip(names, model_splits)}
    transistors = dict(zip(names, transistor_splits))
    return model, transistors


@pytest.mark.parametrize("model_splits", [[600.0, 250.0, 505.0, 500.0], [500.0, 250.0, 505.0, 400.0]])
def test_split_error_takes_the_worst_read_in_either_order(model_splits):
    # one read 20 % off, high or low, first or last, and one 1 % off
    model, transistors = split_figures(model_splits, [500.0, 250.0, 500.0, 500.0])
    assert run.split_error(model, transistors) == pytest.approx(20.0)


def test_split_error_fails_on_a_missing_read():
    model, transistors = split_figures([500.0, 250.0, 450.0, 500.0], [500.0, 250.0, 500.0, 500.0])
    del transistors["read_0_2_split_mv"]
    with pytest.raises(SystemExit):
        run.split_error(model, transistors)


def test_split_error_fails_on_a_split_of_the_wrong_sign():
    model, transistors = split_figures([500.0, 250.0, 450.0, 500.0], [500.0, -250.0, 500.0, 500.0])
    with pytest.raises(SystemExit):
        run.split_error(model, transistors)


def test_figures_skip_garbled_lines():
    found = run.figures("i_read_ua = 53.4\nc_bl_ff = 2.1.9\nnote: t = 1e-9 ns\nsplit_mv = -4e2\n")
    assert found == {"i_read_ua": 53.4, "split_mv": -400.0}


# ---- Model equations --------------------------------------------------------------

@pytest.fixture(scope="module")
def model_pass(tmp_path_factory):
    """One read, write and read pass of the model with a strong row leakage."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    work = tmp_path_factory.mktemp("model")
    (work / "parameters.sv").write_text(
        "module parameters;\n"
        "    defparam bench.slice.column.I_READ = 40e-6;\n"
        "    defparam bench.slice.column.G_READ = 20e-6;\n"
        "    defparam bench.slice.column.I_LEAK = 10e-6;\n"
        "    defparam bench.slice.column.C_BL = 300e-15;\n"
        "    defparam bench.slice.column.T_WL_ON = 0.2;\n"
        "    defparam bench.slice.column.T_SENSE = 0.15;\n"
        "    defparam bench.slice.column.TAU_SENSE = 0.04;\n"
        "endmodule\n")
    sources = [ROOT / "model/bench.sv", ROOT / "model/slice.sv", ROOT / "model/column.sv", ROOT / "rtl/sequencer.sv",
               KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v", work / "parameters.sv"]
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", "model.vvp"] + [str(s) for s in sources],
                   cwd=work, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "model.vvp", "+value=1", "+vdd=1.2"],
                            cwd=work, check=True, capture_output=True, text=True)
    return run.figures(result.stdout)


def test_model_split_follows_read_less_leakage(model_pass):
    # the cell reads from T_WL_ON after the P1 edge to the P2 edge with a
    # current that falls by 20 uS with its bitline, so its droop approaches
    # 2 V with 15 ns, and the rows leak from the P1 edge, when precharge
    # turns off
    read_v = 40e-6 / 20e-6 * (1 - math.exp(-(2.5 - 0.2) / 15.0))
    leak_v = 10e-6 * 2.5e-9 / 300e-15
    expected_mv = (read_v - leak_v) * 1e3
    assert model_pass["model_read_1_2_split_mv"] == pytest.approx(expected_mv, rel=2e-3)


def test_model_access_is_phase_less_wordline_plus_sense(model_pass):
    split = model_pass["model_read_1_2_split_mv"] * 1e-3
    expected_ns = 2.5 - 0.2 + 0.15 + 0.04 * math.log(1.2 / split)
    assert model_pass["model_read_1_2_access_ns"] == pytest.approx(expected_ns, abs=2e-3)


def test_model_pass_writes_and_reads_back(model_pass):
    assert model_pass["model_1_errors"] == 0
