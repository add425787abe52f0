"""Coherent spectrum of a top-level run: SFDR, SNDR, Vref+ drift and ripple."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from himix.waveform import MeasurementError, read_wrdata

SAMPLE_RATE = 400e6
RECORD_PERIODS = 64
LEAST_WARMUP_PERIODS = 4
POINTS_PER_PERIOD = 32
DRIFT_LIMIT_V = 1e-3
DRIFT_PERIODS = 4
WATCHED_BINS = (19, 43, 64)


@dataclasses.dataclass(frozen=True)
class Mode:
    signal_bin: int
    band: tuple


MODES = {
    "baseband": Mode(signal_bin=15, band=(1, 32)),
    "mixing": Mode(signal_bin=57, band=(32, 64)),
}


def integral(time, value):
    """Running integral of the piecewise-linear waveform at each time point."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def integral_at(time, value, running, points):
    """Integral of the piecewise-linear waveform from time[0] to each of points."""
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    start, span = time[index], time[index + 1] - time[index]
    into = points - start
    slope = (value[index + 1] - value[index]) / span
    return running[index] + value[index] * into + slope * into**2 / 2


def box_average(time, value, start, period, count):
    """Mean of the waveform over each of count windows of one period, from start.

    We integrate the simulator's waveform instead of taking points, so an edge that
    moves by a few picoseconds between two points still moves the result.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("the waveform needs matching time and value columns of two points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the waveform's time column is not strictly increasing")
    edges = start + period * np.arange(count + 1)
    if edges[0] < time[0] - period * 1e-6 or edges[-1] > time[-1] + period * 1e-6:
        raise MeasurementError(f"the record from {edges[0]:.4g} s to {edges[-1]:.4g} s is not inside the run "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    edges = np.clip(edges, time[0], time[-1])
    return np.diff(integral_at(time, value, integral(time, value), edges)) / period


def levels(record):
    """Power in each bin of a rectangular-window transform, bins 0 to len/2."""
    spectrum = np.fft.rfft(np.asarray(record, dtype=float))
    return np.abs(spectrum) ** 2


def figures(record, mode):
    """SFDR and SNDR in the mode's band, and the watched bins in dBc."""
    power = levels(record)
    low, high = mode.band
    if high >= len(power):
        raise MeasurementError(f"a record of {len(record)} points has no bin {high}")
    band = np.arange(low, high + 1)
    others = band[band != mode.signal_bin]
    signal = power[mode.signal_bin]
    if not signal > 0:
        raise MeasurementError(f"bin {mode.signal_bin} holds no signal")
    result = {
        "sfdr_db": 10 * np.log10(signal / power[others].max()),
        "sndr_db": 10 * np.log10(signal / power[others].sum()),
        "worst_bin": int(others[np.argmax(power[others])]),
    }
    for number in WATCHED_BINS:
        result[f"bin{number}_dbc"] = 10 * np.log10(max(power[number], signal * 1e-30) / signal)
    return result


def resample(time, value, warmup, periods=RECORD_PERIODS, points=POINTS_PER_PERIOD, rate=SAMPLE_RATE):
    window = 1 / rate / points
    return box_average(time, value, warmup / rate, window, periods * points)


def vref_drift(time, vref, warmup, periods=RECORD_PERIODS, rate=SAMPLE_RATE):
    """Mean Vref+ over the last four periods of the record less that over the first four."""
    first = box_average(time, vref, warmup / rate, DRIFT_PERIODS / rate, 1)[0]
    last = box_average(time, vref, (warmup + periods - DRIFT_PERIODS) / rate, DRIFT_PERIODS / rate, 1)[0]
    return last - first


def warmup_periods(record_start, rate=SAMPLE_RATE):
    """Whole periods before the record, from the start time that the bench writes beside its data."""
    record_start = np.asarray(record_start, dtype=float)
    if np.ptp(record_start) > 0:
        raise MeasurementError("the record's start time is not the same in every row")
    periods = record_start[0] * rate
    if abs(periods - round(periods)) > 1e-6 or round(periods) < LEAST_WARMUP_PERIODS:
        raise MeasurementError(f"the record starts {record_start[0]:.4g} s into the run, "
                               f"not after a whole number of at least {LEAST_WARMUP_PERIODS} periods")
    return int(round(periods))


def measure(columns, mode_name):
    if mode_name not in MODES:
        raise MeasurementError(f"unknown mode {mode_name!r}: use one of {', '.join(MODES)}")
    for name in ("time", "v(outp)", "v(outn)", "vref_core", "record_start"):
        if name not in columns:
            raise MeasurementError(f"the run wrote no column {name}")
    time = columns["time"]
    warmup = warmup_periods(columns["record_start"])
    drift = vref_drift(time, columns["vref_core"], warmup)
    if abs(drift) > DRIFT_LIMIT_V:
        raise MeasurementError(f"Vref+ drifted {drift * 1e3:.3f} mV over the record (limit 1 mV), so the record is not steady")
    record = resample(time, columns["v(outp)"] - columns["v(outn)"], warmup)
    result = figures(record, MODES[mode_name])
    start, stop = warmup / SAMPLE_RATE, (warmup + RECORD_PERIODS) / SAMPLE_RATE
    inside = (time >= start) & (time <= stop)
    result["vref_drift_mv"] = drift * 1e3
    result["vref_ripple_mv"] = np.ptp(columns["vref_core"][inside]) * 1e3
    return result


def main(argv):
    if len(argv) != 1:
        raise MeasurementError("usage: python3 -m himix.spectrum baseband|mixing (reads top.dat in $SIGNOFF_DIR)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    result = measure(read_wrdata(folder / "top.dat"), argv[0])
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
