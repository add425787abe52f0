import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTION = (CASES / "merge_core.spice").read_text()
ORDER = merge_fingers.subckt_ports((CASES / "merge_schematic.spice").read_text(), "core")


def merged():
    text, summary = merge_fingers.merge(EXTRACTION, "core", ORDER)
    lines = [line.split() for line in text.splitlines()]
    return lines, summary


def instances(lines, prefix):
    return [words for words in lines if words[0].startswith(prefix)]


# Known merges

def test_ports_follow_the_schematic():
    lines, _ = merged()
    assert lines[0] == [".subckt", "core", "vdd", "vss", "in", "out"]
    assert lines[-1] == [".ends", "core"]


def test_fingers_in_either_orientation_become_one_instance():
    lines, summary = merged()
    nfets = [w for w in instances(lines, "xm") if "sky130_fd_pr__nfet_01v8" in w]
    assert len(nfets) == 1
    words = nfets[0]
    assert words[1:5] == ["out", "in", "vss", "vss"]
    values = dict(w.split("=") for w in words if "=" in w)
    assert values["m"] == "3"
    # the kit's mismatch scales with mult, so it must count the fingers as m does
    assert values["mult"] == "3"
    # areas of the three fingers add up to what Magic gave, drain and source kept apart
    assert 3 * float(values["ad"]) == pytest.approx(0.3 + 0.3 + 0.3)
    assert 3 * float(values["as"]) == pytest.approx(0.6 + 0.0 + 0.0)
    assert summary["magic_transistors"] == 5
    assert summary["merged_transistors"] == 3


def test_different_widths_stay_apart():
    lines, _ = merged()
    pfets = [w for w in instances(lines, "xm") if "sky130_fd_pr__pfet_01v8" in w]
    widths = sorted(dict(x.split("=") for x in w if "=" in x)["w"] for w in pfets)
    assert widths == ["3.5", "4.8"]


def test_every_unit_resistor_is_its_own_instance_and_dummies_go():
    lines, summary = merged()
    resistors = instances(lines, "xr")
    assert len(resistors) == 2
    assert all("m=" not in " ".join(w) for w in resistors)
    assert summary["dummies_dropped"] == 1
    assert summary["devices"] == 3 + 2


def test_every_capacitor_is_kept():
    lines, summary = merged()
    assert len(instances(lines, "c")) == 3
    assert summary["capacitance_f"] == pytest.approx(4.0e-15)


# Garbled or missing input

def test_missing_port_fails():
    with pytest.raises(merge_fingers.NetlistError, match="extra"):
        merge_fingers.merge(EXTRACTION, "core", ORDER + ["extra"])


def test_missing_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no .subckt"):
        merge_fingers.merge(EXTRACTION, "other", ORDER)


def test_garbled_parameter_fails():
    garbled = EXTRACTION.replace("w=1.5 l=0.15\nX1", "w=1.5 l=0.15 junk\nX1")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled, "core", ORDER)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(CASES / "merge_schematic.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
