"""Netlist of the drawn core for simulation, from Magic's capacitance-only extraction.

Magic writes every gate finger as its own transistor. Fingers with the same terminals and size
are merged here into one instance with m, and every capacitor is kept. Resistors stay one
instance each, because copies made with m share one mismatch draw; a resistor with both ends
on one net (a dummy) is dropped.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("**")[0].rstrip() if "**" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise NetlistError(f"no .subckt {name}")


def parameters(words):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, found {word!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", value.strip())
    if not match:
        raise NetlistError(f"not a number: {value!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(text, top, port_order):
    """Return (netlist text, summary dict)."""
    ports = None
    fingers = OrderedDict()
    resistors = []
    capacitors = []
    dropped = 0
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] == top:
                ports = words[2:]
                inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if head.startswith("x"):
            model_at = next((i for i, w in enumerate(words) if "=" in w), len(words)) - 1
            nodes, model = words[1:model_at], words[model_at]
            values = parameters(words[model_at + 1:])
            if MOS.match(model):
                if len(nodes) != 4:
                    raise NetlistError(f"transistor without four terminals: {line}")
                drain, gate, source, body = nodes
                if source < drain:
                    drain, source = source, drain
                    values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                    values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
                key = (model, drain, gate, source, body, values["w"], values["l"])
                fingers.setdefault(key, []).append(values)
            elif nodes[0] == nodes[1]:
                dropped += 1
            else:
                resistors.append((nodes, model, values))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise NetlistError(f"unexpected element: {line}")

    if ports is None:
        raise NetlistError(f"no .subckt {top} in the extraction")
    missing = sorted(set(port_order) - set(ports))
    if missing:
        raise NetlistError(f"ports missing from the extraction: {' '.join(missing)}")

    out = [f".subckt {top} " + " ".join(port_order)]
    for index, (key, group) in enumerate(fingers.items()):
        model, drain, gate, source, body, width, length = key
        averages = []
        for name in GEOMETRY:
            mean = sum(number(v.get(name, "0")) for v in group) / len(group)
            averages.append(f"{name}={mean:.6g}")
        # the kit scales a device's mismatch by its mult, so mult goes with m, as in the schematic
        out.append(f"xm{index} {drain} {gate} {source} {body} {model} w={width} l={length} "
                   f"mult={len(group)} m={len(group)} " + " ".join(averages))
    for index, (nodes, model, values) in enumerate(resistors):
        text_values = " ".join(f"{k}={v}" for k, v in values.items())
        out.append(f"xr{index} {' '.join(nodes)} {model} {text_values}")
    for index, (a, b, value) in enumerate(capacitors):
        out.append(f"c{index} {a} {b} {value:.6g}")
    out.append(f".ends {top}")

    transistors = sum(len(group) for group in fingers.values())
    summary = {
        "magic_devices": transistors + len(resistors) + dropped,
        "magic_transistors": transistors,
        "merged_transistors": len(fingers),
        "resistors": len(resistors),
        "dummies_dropped": dropped,
        "capacitors": len(capacitors),
        "capacitance_f": sum(value for _, _, value in capacitors),
        "devices": len(fingers) + len(resistors),
    }
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", type=Path)
    parser.add_argument("schematic", type=Path, help="SPICE file holding the top subcircuit")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="core")
    args = parser.parse_args(argv)
    try:
        order = subckt_ports(args.schematic.read_text(), args.top)
        netlist, summary = merge(args.extraction.read_text(), args.top, order)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.write_text("* Drawn core, Magic's extraction with fingers merged "
                           "(written by layout/merge_fingers.py)\n" + netlist)
    for key, value in summary.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
