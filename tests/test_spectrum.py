import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from himix import spectrum
from himix.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WARMUP_PERIODS = 8
PERIOD = 1 / spectrum.SAMPLE_RATE
UNARY = 15
WEIGHTS = np.array([16] * UNARY + [8, 4, 2, 1])


def codes(tone):
    count = np.arange(spectrum.RECORD_PERIODS)
    return np.round(127.5 + 127.5 * np.sin(2 * np.pi * tone * count / 64 + np.pi / 128)).astype(int)


def cell_bits(code):
    """Bits of the 19 cells: unary thermometer of the upper nibble, then the lower nibble's bits 3 to 0."""
    upper, lower = code >> 4, code & 15
    return [int(cell < upper) for cell in range(UNARY)] + [(lower >> bit) & 1 for bit in (3, 2, 1, 0)]


def waveform(tone, mixing, delay=None, edge=1e-15, points=1):
    """Differential output of ideal cells with linear edges; delay[cell] moves that cell's edges."""
    delay = np.zeros(len(WEIGHTS)) if delay is None else np.asarray(delay)
    total = WARMUP_PERIODS + spectrum.RECORD_PERIODS
    record = codes(tone)
    halves = []
    for period in range(total):
        bits = np.array(cell_bits(record[(period - WARMUP_PERIODS) % spectrum.RECORD_PERIODS]))
        halves += [bits, 1 - bits if mixing else bits]
    halves = np.array(halves)
    grid = [np.linspace(0, total * PERIOD, total * points + 1)]
    shapes = []
    for cell, weight in enumerate(WEIGHTS):
        times, values = [0.0], [halves[0, cell]]
        for half in range(1, len(halves)):
            if halves[half, cell] != halves[half - 1, cell]:
                start = half * PERIOD / 2 + delay[cell]
                times += [start, start + edge]
                values += [halves[half - 1, cell], halves[half, cell]]
        times.append(total * PERIOD)
        values.append(halves[-1, cell])
        shapes.append((np.array(times), weight * (2 * np.array(values) - 1.0)))
        grid.append(np.array(times))
    time = np.unique(np.concatenate(grid))
    return time, sum(np.interp(time, *shape) for shape in shapes)


def measured(tone, mode, **options):
    time, value = waveform(tone, mode == "mixing", **options)
    return spectrum.figures(spectrum.resample(time, value, WARMUP_PERIODS), spectrum.MODES[mode])


def test_ideal_baseband_record():
    result = measured(15, "baseband")
    assert result["sfdr_db"] == pytest.approx(56.26, abs=0.01)
    assert result["sndr_db"] == pytest.approx(50.31, abs=0.01)
    assert result["bin19_dbc"] == pytest.approx(-68.2, abs=0.1)


def test_ideal_mixing_record():
    result = measured(7, "mixing")
    assert result["sfdr_db"] == pytest.approx(55.24, abs=0.01)
    assert result["sndr_db"] == pytest.approx(50.00, abs=0.01)
    assert result["bin64_dbc"] < -150


def dense_bin64(time, value):
    """Bin 64 by plain averaging on a 0.1 ps grid, as an oracle independent of the PWL integral."""
    start = WARMUP_PERIODS * PERIOD
    fine = start + np.arange(spectrum.RECORD_PERIODS * 25000) * (PERIOD / 25000)
    samples = np.interp(fine + PERIOD / 50000, time, value)
    spectrum_fine = np.fft.rfft(samples)
    return 20 * np.log10(abs(spectrum_fine[64]) / abs(spectrum_fine[57]))


def test_skew_on_fast_edges_is_seen():
    # cells 8 to 14 late by 10 ps, with 40 ps edges that end well inside one 78 ps window
    delay = np.zeros(len(WEIGHTS))
    delay[8:UNARY] = 10e-12
    time, value = waveform(7, True, delay=delay, edge=40e-12)
    result = spectrum.figures(spectrum.resample(time, value, WARMUP_PERIODS), spectrum.MODES["mixing"])
    assert result["bin64_dbc"] == pytest.approx(dense_bin64(time, value), abs=0.2)
    assert -44 < result["bin64_dbc"] < -40
    assert result["sfdr_db"] < 45

    # points taken 2 ps before each edge starts see every edge settled, early or late
    points = np.interp(WARMUP_PERIODS * PERIOD + np.arange(2048) * PERIOD / 32 - 2e-12, time, value)
    taken = spectrum.figures(points, spectrum.MODES["mixing"])
    assert taken["bin64_dbc"] < result["bin64_dbc"] - 15


def test_skew_scales_with_delay():
    # a factor of 2 in the delay is 6 dB at bin 64
    levels = []
    for late in (5e-12, 10e-12):
        delay = np.zeros(len(WEIGHTS))
        delay[8:UNARY] = late
        levels.append(measured(7, "mixing", delay=delay, edge=40e-12)["bin64_dbc"])
    assert levels[1] - levels[0] == pytest.approx(6.02, abs=0.3)


def test_same_delay_everywhere_leaves_no_spur():
    result = measured(7, "mixing", delay=np.full(len(WEIGHTS), 10e-12), edge=40e-12)
    assert result["sfdr_db"] == pytest.approx(55.24, abs=0.05)


def record_with_spurs(spurs, signal=15, size=2048):
    count = np.arange(size)
    record = np.sin(2 * np.pi * signal * count / size)
    for number, level in spurs.items():
        record = record + 10 ** (level / 20) * np.sin(2 * np.pi * number * count / size + 0.3)
    return record


@pytest.mark.parametrize("spurs", [{20: -50, 27: -60}, {20: -60, 27: -50}])
def test_worst_spur_in_either_order(spurs):
    result = spectrum.figures(record_with_spurs(spurs), spectrum.MODES["baseband"])
    assert result["sfdr_db"] == pytest.approx(50, abs=0.01)
    assert result["worst_bin"] == max(spurs, key=spurs.get)
    expected = -10 * np.log10(sum(10 ** (level / 10) for level in spurs.values()))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.01)


def test_mixing_band_ignores_baseband_bins():
    record = record_with_spurs({7: 0.0, 40: -52, 10: -30}, signal=57)
    result = spectrum.figures(record, spectrum.MODES["mixing"])
    assert result["sfdr_db"] == pytest.approx(52, abs=0.01)
    assert result["worst_bin"] == 40


def test_sign_of_difference_does_not_matter():
    time, value = waveform(15, False)
    plus = spectrum.figures(spectrum.resample(time, value, WARMUP_PERIODS), spectrum.MODES["baseband"])
    minus = spectrum.figures(spectrum.resample(time, -value, WARMUP_PERIODS), spectrum.MODES["baseband"])
    assert plus["sfdr_db"] == pytest.approx(minus["sfdr_db"], abs=1e-9)


def drifting_run(drift_mv):
    time, value = waveform(15, False, points=8)
    ramp = 1.2 + drift_mv * 1e-3 * time / time[-1] * ((WARMUP_PERIODS + 64) / 64)
    return {"time": time, "v(outp)": 0.6 + value / 850, "v(outn)": 0.6 - value / 850, "vref_core": ramp,
            "record_start": np.full(time.size, WARMUP_PERIODS * PERIOD)}


def test_drift_over_the_limit_is_refused():
    with pytest.raises(MeasurementError, match="drifted"):
        spectrum.measure(drifting_run(1.5), "baseband")


def test_drift_under_the_limit_is_reported():
    result = spectrum.measure(drifting_run(0.5), "baseband")
    assert result["vref_drift_mv"] == pytest.approx(0.5 * 60 / 64, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(56.26, abs=0.02)


def test_record_outside_the_run_is_refused():
    time, value = waveform(15, False)
    with pytest.raises(MeasurementError, match="not inside the run"):
        spectrum.resample(time[time < 150e-9], value[time < 150e-9], WARMUP_PERIODS)


def test_record_start_from_the_data():
    run = drifting_run(0.2)
    assert spectrum.warmup_periods(run["record_start"]) == WARMUP_PERIODS


@pytest.mark.parametrize("start, match", [(8.5 * PERIOD, "whole number"), (2 * PERIOD, "at least"),
                                          (-8 * PERIOD, "at least")])
def test_odd_record_start_is_refused(start, match):
    with pytest.raises(MeasurementError, match=match):
        spectrum.warmup_periods(np.full(10, start))


def test_record_start_that_changes_is_refused():
    start = np.full(10, WARMUP_PERIODS * PERIOD)
    start[-1] += PERIOD
    with pytest.raises(MeasurementError, match="same in every row"):
        spectrum.warmup_periods(start)


def test_run_without_record_start_is_refused():
    run = drifting_run(0.2)
    del run["record_start"]
    with pytest.raises(MeasurementError, match="no column record_start"):
        spectrum.measure(run, "baseband")


def test_unknown_mode_is_refused():
    with pytest.raises(MeasurementError, match="unknown mode"):
        spectrum.measure(drifting_run(0), "third_zone")


def run_cli(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "himix.spectrum", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_missing_file_fails(tmp_path):
    done = run_cli(tmp_path, "baseband")
    assert done.returncode != 0
    assert "top.dat is missing" in done.stderr
    assert "sfdr_db" not in done.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "top.dat").write_text((CASES / "top_garbled.dat").read_text())
    done = run_cli(tmp_path, "mixing")
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_missing_column_fails(tmp_path):
    (tmp_path / "top.dat").write_text((CASES / "top_no_vref.dat").read_text())
    with pytest.raises(MeasurementError, match="no column vref_core"):
        spectrum.measure(read_wrdata(tmp_path / "top.dat"), "mixing")


def test_cli_prints_figures(tmp_path):
    run = drifting_run(0.2)
    names = ["time", "v(outp)", "v(outn)", "vref_core", "record_start"]
    rows = np.column_stack([run[name] for name in names])
    np.savetxt(tmp_path / "top.dat", rows, header=" ".join(names), comments=" ")
    done = run_cli(tmp_path, "baseband")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["sfdr_db"]) == pytest.approx(56.26, abs=0.02)
