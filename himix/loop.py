"""Vref+ buffer loop figures from the AC and DC data of the vref_loop bench."""

import os
import sys

import numpy as np

AC_LOADS_MA = (0, 1, 5, 10, 15)
DC_LOADS_MA = (0, 1, 5, 10, 15, 22)
CORE_SPAN_MA = (6, 22)
LIGHT_SPAN_MA = (0, 6)
RIPPLE_HZ = 87.5e6
AC_COLUMNS = ("frequency", "v(vrefp1)", "v(vrefp1)", "v(fb1)", "v(fb1)", "v(vrefp2)", "v(vrefp2)")
CORE_CODES = (128, 0)
CORE_AC_COLUMNS = ("frequency", "v(vrefp3)", "v(vrefp3)", "v(fb3)", "v(fb3)", "v(vrefp4)", "v(vrefp4)")
DC_COLUMNS = ("load", "vrefp", "vref_in")


class LoopDataError(Exception):
    pass


def read_table(path, columns):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopDataError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or tuple(lines[0]) != tuple(columns):
        raise LoopDataError(f"{path}: expected columns {' '.join(columns)}")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise LoopDataError(f"{path}: non-numeric data") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(columns):
        raise LoopDataError(f"{path}: expected at least two rows of {len(columns)} values")
    if not np.all(np.isfinite(table)):
        raise LoopDataError(f"{path}: data is not finite")
    return table


def read_ac(path, columns=AC_COLUMNS):
    table = read_table(path, columns)
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopDataError(f"{path}: frequency is not positive and rising")
    vout = table[:, 1] + 1j * table[:, 2]
    vfb = table[:, 3] + 1j * table[:, 4]
    zout = table[:, 5] + 1j * table[:, 6]
    if np.any(vfb == 0):
        raise LoopDataError(f"{path}: no test signal at fb")
    return freq, -vout / vfb, zout


def loop_margins(freq, gain):
    """Phase margin (deg), unity-gain frequency and second pole (Hz) of a loop gain."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopDataError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) > 45:
        raise LoopDataError(f"loop gain phase is {phase[0]:.0f} deg at the lowest frequency, "
                            "so the feedback is not negative")
    phase -= 360 * np.round(phase[0] / 360)

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopDataError("loop gain never falls below one")
    upper = below[0]
    lower = upper - 1
    log_freq = np.log(freq)
    step = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    ugf = np.exp(log_freq[lower] + step * (log_freq[upper] - log_freq[lower]))
    phase_ugf = phase[lower] + step * (phase[upper] - phase[lower])

    past = np.nonzero(phase <= -135)[0]
    if past.size == 0:
        raise LoopDataError("loop gain phase never reaches -135 deg, so the second pole is out of range")
    upper = past[0]
    lower = upper - 1
    step = (phase[lower] + 135) / (phase[lower] - phase[upper])
    pole = np.exp(log_freq[lower] + step * (log_freq[upper] - log_freq[lower]))
    return 180 + phase_ugf, ugf, pole


def impedance_at(freq, zout, target):
    if not freq[0] <= target <= freq[-1]:
        raise LoopDataError(f"{target:g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(np.abs(zout)))))


def dc_errors(table, loads_ma):
    """Vref+ error against vref_in in percent at each load."""
    current, vrefp, vref_in = check_dc(table)
    errors = []
    for load in loads_ma:
        match = np.nonzero(np.isclose(current, load * 1e-3, rtol=0, atol=1e-9))[0]
        if match.size == 0:
            raise LoopDataError(f"DC sweep has no point at {load} mA")
        index = match[0]
        errors.append(100 * abs(vrefp[index] - vref_in[index]) / vref_in[index])
    return errors


def dc_resistance(table, span_ma):
    """Worst DC output resistance between neighbouring sweep points within a load span."""
    current, vrefp, _ = check_dc(table)
    inside = (current >= span_ma[0] * 1e-3 - 1e-9) & (current <= span_ma[1] * 1e-3 + 1e-9)
    if np.count_nonzero(inside) < 2 or current[inside][-1] < span_ma[1] * 1e-3 - 1e-9:
        raise LoopDataError(f"DC sweep does not cover {span_ma[0]} to {span_ma[1]} mA")
    slope = np.diff(vrefp[inside]) / np.diff(current[inside])
    return float(np.max(np.abs(slope)))


def check_dc(table):
    current, vrefp, vref_in = table[:, 0], table[:, 1], table[:, 2]
    if np.any(np.diff(current) <= 0):
        raise LoopDataError("DC sweep current is not rising")
    if np.any(vref_in <= 0):
        raise LoopDataError("DC sweep has no reference voltage")
    return current, vrefp, vref_in


def print_ac(sweep):
    freq, gain, zout = sweep
    margin, ugf, pole = loop_margins(freq, gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.4f}")
    print(f"p2_mhz = {pole / 1e6:.4f}")
    print(f"zout_87m5_ohm = {impedance_at(freq, zout, RIPPLE_HZ):.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LoopDataError("SIGNOFF_DIR is not set")

    for load in AC_LOADS_MA:
        print(f"load_ma = {load}")
        print_ac(read_ac(os.path.join(folder, f"loop_{load}ma.txt")))

    # the core and the transformer as the load, at its heaviest and lightest codes
    for code in CORE_CODES:
        print(f"core_code = {code}")
        print_ac(read_ac(os.path.join(folder, f"loop_code{code}.txt"), CORE_AC_COLUMNS))

    table = read_table(os.path.join(folder, "vref_dc.txt"), DC_COLUMNS)
    for load, error in zip(DC_LOADS_MA, dc_errors(table, DC_LOADS_MA)):
        print(f"dc_load_ma = {load}")
        print(f"vref_error_pct = {error:.4f}")

    # The core never draws less than 6 mA, so the light-load figure is printed apart.
    print(f"rout_dc_ohm = {dc_resistance(table, CORE_SPAN_MA):.4f}")
    print(f"rout_light_ohm = {dc_resistance(table, LIGHT_SPAN_MA):.4f}")


if __name__ == "__main__":
    try:
        main()
    except LoopDataError as error:
        sys.exit(f"himix.loop: {error}")
