import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from himix import loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(0, 9, 181)


def two_pole(freq, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def exact_margins(dc_gain, pole1, pole2):
    def phase(f):
        return -np.degrees(np.arctan(f / pole1) + np.arctan(f / pole2))

    ugf = brentq(lambda f: abs(two_pole(f, dc_gain, pole1, pole2)) - 1, pole1, 1e9)
    pole = brentq(lambda f: phase(f) + 135, pole1, 1e9)
    return 180 + phase(ugf), ugf, pole


def write_ac(path, gain, zout, columns=loop.AC_COLUMNS):
    # the bench sees v(vrefp) = -T v(fb) at the break
    vfb = np.full(FREQ.size, 0.5 + 0.0j)
    vout = -gain * vfb
    rows = [" ".join(columns)]
    for values in zip(FREQ, vout.real, vout.imag, vfb.real, vfb.imag, zout.real, zout.imag):
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def write_dc(path, current, vrefp):
    rows = [" ".join(loop.DC_COLUMNS)]
    rows += [f"{i:.9e} {v:.12e} 1.2" for i, v in zip(current, vrefp)]
    path.write_text("\n".join(rows) + "\n")


def capacitor(farad):
    return 1 / (2j * np.pi * FREQ * farad)


@pytest.mark.parametrize("pole2", [1.5e6, 4e6])
def test_two_pole_margins(pole2):
    margin, ugf, pole = loop.loop_margins(FREQ, two_pole(FREQ, 1e4, 100, pole2))
    expected = exact_margins(1e4, 100, pole2)
    assert margin == pytest.approx(expected[0], abs=0.3)
    assert ugf == pytest.approx(expected[1], rel=0.01)
    assert pole == pytest.approx(expected[2], rel=0.01)


def test_known_margin_and_crossover():
    margin, ugf, _ = loop.loop_margins(FREQ, two_pole(FREQ, 1e4, 100, 1e6))
    assert 50 < margin < 53
    assert 0.75e6 < ugf < 0.8e6


def test_bench_sign_is_read_as_negative_feedback(tmp_path):
    gain = two_pole(FREQ, 1e4, 100, 3e6)
    write_ac(tmp_path / "loop.txt", gain, capacitor(2e-9))
    freq, read_gain, zout = loop.read_ac(tmp_path / "loop.txt")
    assert np.allclose(read_gain, gain)
    assert loop.impedance_at(freq, zout, 87.5e6) == pytest.approx(1 / (2 * np.pi * 87.5e6 * 2e-9), rel=0.01)


def test_positive_feedback_fails():
    freq, gain, _ = loop.read_ac(CASES / "loop_wrong_sign" / "loop_0ma.txt")
    with pytest.raises(loop.LoopDataError, match="not negative"):
        loop.loop_margins(freq, gain)


def test_loop_without_crossover_fails():
    with pytest.raises(loop.LoopDataError, match="never falls below one"):
        loop.loop_margins(FREQ, 1e4 / (1 + 1j * FREQ / 1e9))


@pytest.mark.parametrize("slopes, worst", [((0.1, 0.3), 0.3), ((0.3, 0.1), 0.3)])
def test_resistance_takes_worst_step(slopes, worst):
    current = np.arange(0, 23e-3, 0.5e-3)
    steps = np.where(current[1:] <= 11e-3, slopes[0], slopes[1]) * 0.5e-3
    vrefp = 1.2 - np.concatenate([[0], np.cumsum(steps)])
    table = np.column_stack([current, vrefp, np.full(current.size, 1.2)])
    assert loop.dc_resistance(table, (6, 22)) == pytest.approx(worst, rel=1e-6)


def test_errors_are_magnitudes_at_each_load():
    current = np.arange(0, 23e-3, 0.5e-3)
    vrefp = np.full(current.size, 1.2)
    vrefp[current == 5e-3] = 1.2 + 0.006
    vrefp[np.isclose(current, 15e-3)] = 1.2 - 0.012
    table = np.column_stack([current, vrefp, np.full(current.size, 1.2)])
    errors = loop.dc_errors(table, (0, 5, 15))
    assert errors == pytest.approx([0, 0.5, 1.0], abs=1e-9)


def test_garbled_file_fails():
    with pytest.raises(loop.LoopDataError, match="non-numeric"):
        loop.read_ac(CASES / "loop_garbled" / "loop_0ma.txt")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "himix.loop"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_bench_output(folder, core_pole2=(3e6, 4e6)):
    for index, load in enumerate(loop.AC_LOADS_MA):
        write_ac(folder / f"loop_{load}ma.txt", two_pole(FREQ, 1e4, 100, 2e6 + 1e6 * index),
                 capacitor(2e-9))
    for code, pole2 in zip(loop.CORE_CODES, core_pole2):
        write_ac(folder / f"loop_code{code}.txt", two_pole(FREQ, 1e4, 100, pole2), capacitor(2e-9),
                 loop.CORE_AC_COLUMNS)
    current = np.arange(0, 22.25e-3, 0.5e-3)
    write_dc(folder / "vref_dc.txt", current, 1.2 - 0.2 * current)


def test_main_prints_every_load(tmp_path):
    write_bench_output(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    assert len(figures["pm_deg"]) == len(loop.AC_LOADS_MA) + len(loop.CORE_CODES)
    assert len(figures["zout_87m5_ohm"]) == len(loop.AC_LOADS_MA) + len(loop.CORE_CODES)
    assert figures["core_code"] == list(loop.CORE_CODES)
    assert len(figures["vref_error_pct"]) == len(loop.DC_LOADS_MA)
    assert figures["vref_error_pct"][-1] == pytest.approx(100 * 0.2 * 22e-3 / 1.2, rel=1e-3)
    assert figures["rout_dc_ohm"] == pytest.approx([0.2], rel=1e-3)


@pytest.mark.parametrize("core_pole2", [(0.5e6, 4e6), (4e6, 0.5e6)])
def test_core_loads_take_part_in_the_margin(tmp_path, core_pole2):
    write_bench_output(tmp_path, core_pole2)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    margins = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("pm_deg")]
    assert min(margins) == pytest.approx(exact_margins(1e4, 100, 0.5e6)[0], abs=0.3)


def test_core_sweep_with_the_ideal_load_columns_fails(tmp_path):
    write_bench_output(tmp_path)
    write_ac(tmp_path / "loop_code0.txt", two_pole(FREQ, 1e4, 100, 3e6), capacitor(2e-9))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "expected columns" in result.stderr


def test_main_fails_on_missing_data(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "loop_0ma.txt" in result.stderr
    assert "pm_deg" not in result.stdout


def test_main_fails_on_garbled_data():
    result = run_main(CASES / "loop_garbled")
    assert result.returncode != 0
    assert "non-numeric" in result.stderr
