import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from himix import static
from himix.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CODES = np.arange(256)
LSB = 4.6e-3


def write_table(folder, vdiff, rpins=None, vrefp=None, codes=CODES):
    rpins = np.full(256, 50.0) if rpins is None else rpins
    vrefp = np.full(256, 1.2) if vrefp is None else vrefp
    path = Path(folder) / static.TABLE
    lines = [" code vdiff rpins vrefp"]
    lines += [f" {c:.12e} {v:.10e} {r:.10e} {q:.10e}" for c, v, r, q in zip(codes, vdiff, rpins, vrefp)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "himix.static"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# Known transfers

def test_step_at_midscale():
    vdiff = -0.59 + LSB * CODES + 0.4 * LSB * (CODES >= 128)
    inl, dnl, lsb = static.linearity(vdiff)
    fit = 1 + 0.4 / 255
    assert lsb == pytest.approx(LSB * fit)
    assert inl == pytest.approx(0.4 * 127 / 255 / fit, rel=1e-9)
    assert dnl == pytest.approx(1.4 / fit - 1, rel=1e-9)


def test_ideal_transfer_is_zero():
    inl, dnl, _ = static.linearity(0.1 + LSB * CODES)
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("high, low", [(0.3, -0.2), (0.2, -0.3)])
def test_worst_inl_either_sign(high, low):
    vdiff = LSB * CODES.astype(float)
    vdiff[50] += high * LSB
    vdiff[200] += low * LSB
    inl, _, _ = static.linearity(vdiff)
    assert inl == pytest.approx(max(high, -low))


@pytest.mark.parametrize("wide, narrow", [(1.35, 0.8), (1.2, 0.65)])
def test_worst_dnl_either_sign(wide, narrow):
    steps = np.ones(255)
    steps[30] = wide
    steps[31] = 2 - wide
    steps[150] = narrow
    steps[151] = 2 - narrow
    vdiff = np.concatenate(([0], np.cumsum(steps))) * LSB
    _, dnl, _ = static.linearity(vdiff)
    assert dnl == pytest.approx(max(wide - 1, 1 - narrow))


def test_falling_output_is_refused():
    with pytest.raises(MeasurementError, match="does not rise"):
        static.linearity(0.5 - LSB * CODES)


# Output resistance

def test_load_is_removed_from_span():
    rdac = np.linspace(100, 101.9, 256)
    rpins = 1 / (1 / rdac + 1 / static.LOAD_OHM)
    span = static.span_pct(static.dac_resistance(rpins))
    assert span == pytest.approx(1.9 / rdac.mean() * 100)
    assert span > 1.85


@pytest.mark.parametrize("order", [1, -1])
def test_span_either_order(order):
    rdac = np.full(256, 100.0)
    rdac[10], rdac[240] = (99.0, 101.0)[::order]
    rpins = 1 / (1 / rdac + 1 / static.LOAD_OHM)
    assert static.span_pct(static.dac_resistance(rpins)) == pytest.approx(2 / rdac.mean() * 100)


def test_pin_resistance_above_load_is_refused():
    with pytest.raises(MeasurementError, match="between 0"):
        static.dac_resistance(np.array([50.0, 100.0]))


# Files

def test_module_prints_figures(tmp_path):
    vdiff = -0.59 + LSB * CODES + 0.4 * LSB * (CODES >= 128)
    vrefp = 1.2 - 1e-3 * np.sin(np.pi * CODES / 255)
    write_table(tmp_path, vdiff, vrefp=vrefp)
    done = run_module(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["dnl_lsb"]) == pytest.approx(1.4 / (1 + 0.4 / 255) - 1, rel=1e-5)
    assert float(printed["rout_span_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["rout_mean_ohm"]) == pytest.approx(100)
    assert float(printed["vrefp_span_mv"]) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("case, message", [("static_garbled.txt", "not a number"),
                                           ("static_short.txt", "needs codes 0 to 255")])
def test_bad_table_fails(tmp_path, case, message):
    (tmp_path / static.TABLE).write_text((CASES / case).read_text())
    with pytest.raises(MeasurementError, match=message):
        static.read_table(tmp_path / static.TABLE)
    done = run_module(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "inl_lsb" not in done.stdout


def test_missing_table_fails(tmp_path):
    done = run_module(tmp_path)
    assert done.returncode != 0
    assert "is missing" in done.stderr
    assert done.stdout == ""


def test_codes_with_solver_rounding_are_read(tmp_path):
    codes = CODES + 3e-11 * np.cos(CODES)
    path = write_table(tmp_path, LSB * CODES, codes=codes)
    assert np.array_equal(static.read_table(path)["code"], CODES)


@pytest.mark.parametrize("shift", [0.5, -1])
def test_shifted_codes_fail(tmp_path, shift):
    codes = CODES.astype(float)
    codes[100:] += shift
    path = write_table(tmp_path, LSB * CODES, codes=codes)
    with pytest.raises(MeasurementError, match="needs codes 0 to 255"):
        static.read_table(path)


def test_non_finite_value_fails(tmp_path):
    vdiff = LSB * CODES.astype(float)
    vdiff[7] = np.nan
    path = write_table(tmp_path, vdiff)
    with pytest.raises(MeasurementError, match="not finite"):
        static.read_table(path)
