"""Static linearity and output resistance from the static bench's code table."""

import os
import sys

import numpy as np

from himix.waveform import MeasurementError, read_wrdata

CODES = 256
LOAD_OHM = 100.0
TABLE = "static_codes.txt"
COLUMNS = ("code", "vdiff", "rpins", "vrefp")
CODE_TOLERANCE = 1e-6


def read_table(path):
    """The deck's code table, with the codes set to exact integers."""
    table = read_wrdata(path)
    if tuple(table) != COLUMNS:
        raise MeasurementError(f"{path}: header must be '{' '.join(COLUMNS)}'")

    # The deck reads its codes back from a node, so they carry solver rounding.
    codes = table["code"]
    if len(codes) != CODES or not np.allclose(codes, np.arange(CODES), rtol=0, atol=CODE_TOLERANCE):
        raise MeasurementError(f"{path}: needs codes 0 to {CODES - 1} in order, got {len(codes)} rows")
    table["code"] = np.arange(CODES, dtype=float)
    return table


def linearity(vdiff):
    """Endpoint-fit INL and DNL in LSB, worst absolute values."""
    vdiff = np.asarray(vdiff, dtype=float)
    lsb = (vdiff[-1] - vdiff[0]) / (len(vdiff) - 1)
    if not lsb > 0:
        raise MeasurementError("output does not rise from the first code to the last")
    ideal = vdiff[0] + lsb * np.arange(len(vdiff))
    inl = (vdiff - ideal) / lsb
    dnl = np.diff(vdiff) / lsb - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), float(lsb)


def dac_resistance(rpins, load=LOAD_OHM):
    """Differential resistance of the DAC alone, with the load's conductance removed."""
    rpins = np.asarray(rpins, dtype=float)
    if np.any(rpins <= 0) or np.any(rpins >= load):
        raise MeasurementError(f"pin resistance must lie between 0 and the {load:g} ohm load")
    return 1 / (1 / rpins - 1 / load)


def span_pct(values):
    values = np.asarray(values, dtype=float)
    return float((values.max() - values.min()) / values.mean() * 100)


def figures(table):
    inl, dnl, lsb = linearity(table["vdiff"])
    rdac = dac_resistance(table["rpins"])
    vrefp = table["vrefp"]
    return {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "lsb_mv": lsb * 1e3,
        "rout_span_pct": span_pct(rdac),
        "rout_mean_ohm": float(rdac.mean()),
        "vrefp_min_v": float(vrefp.min()),
        "vrefp_span_mv": float((vrefp.max() - vrefp.min()) * 1e3),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], TABLE)
    else:
        print("himix.static: give the table's path or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(read_table(path))
    except MeasurementError as error:
        print(f"himix.static: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
