"""Merges the parallel fingers of an extracted netlist where the schematic has one device, for simulation.

Magic extracts every gate stripe as a device of its own, so a schematic device of m=68 simulates as 68
model evaluations. Fingers with the same four nets, model, width and length are grouped. A group that
the schematic writes as one device with m equal to the group's count becomes that one device again,
with the mean junction areas of its fingers, so it draws one mismatch sample as the schematic's does.
Where the schematic has several devices of the group's kind (a DAC's unit sources), or the fingers split
one wide device, they stay apart, each with its own draw. Shorted dummies, which carry no current, become
one device. Every other line is copied unchanged.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines_of(text):
    """Logical lines, with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.split("$")[0].rstrip())
    return joined


def parse_mos(line):
    """Name, the four nets, the model and the parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"a MOS parameter without a value: {word!r} in {line.strip()!r}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS without {key}: {line.strip()!r}")
    return words[0], words[1:5], words[5].lower(), params


def key_of(nets, model, params):
    drain, gate, source, body = nets
    return (tuple(sorted((drain, source))), gate, body, model, round(value(params["w"]), 6), round(value(params["l"]), 6))


def schematic_devices(text, top):
    """Multiplicities of the schematic's MOS devices under the top subcircuit, flattened with the
    extraction's net names (an inner net n of instance x1 is x1_n), by group key."""
    subckts = {}
    current = None
    for line in lines_of(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subckts[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subckts[current]["lines"].append(line)
    if top.lower() not in subckts:
        raise NetlistError(f"the schematic has no subcircuit {top}")
    found = defaultdict(list)

    def walk(name, mapping, prefix):
        for line in subckts[name]["lines"]:
            device = parse_mos(line)
            if device:
                _, nets, model, params = device
                flat = [mapping.get(net, prefix + net) for net in nets]
                found[key_of(flat, model, params)].append(value(params.get("m", "1")))
                continue
            words = line.split()
            if words[0][0] not in "Xx":
                continue
            cell = next((w.lower() for w in words[1:] if "=" not in w and w.lower() in subckts), None)
            if cell is None:
                continue
            nodes = words[1:words.index(next(w for w in words[1:] if w.lower() == cell))]
            inner = {port: mapping.get(node, prefix + node) for port, node in zip(subckts[cell]["ports"], nodes)}
            walk(cell, inner, prefix + words[0] + "_")

    walk(top.lower(), {port: port for port in subckts[top.lower()]["ports"]}, "")
    return found


def mean_junctions(fingers):
    """Per-finger mean of the junction areas, each finger turned so its drain is the group's."""
    count = len(fingers)
    means = {}
    for key in JUNCTIONS:
        if any(key in params for _, params in fingers):
            means[key] = sum(value(params.get(key, "0")) for _, params in fingers) / count
    return means


def oriented(nets, params):
    drain, gate, source, body = nets
    if drain <= source:
        return nets, params
    turned = dict(params)
    for a, b in (("ad", "as"), ("pd", "ps")):
        turned[a], turned[b] = params.get(b, "0"), params.get(a, "0")
    return [source, gate, drain, body], turned


def device_line(name, nets, model, params, junctions, m):
    words = [name, *nets, model]
    words += [f"{key}={junctions[key]:.6g}" for key in JUNCTIONS if key in junctions]
    words += [f"{key}={text}" for key, text in params.items() if key not in JUNCTIONS and key != "m"]
    if m != 1:
        words.append(f"m={m:g}")
    return " ".join(words)


def merge(text, schematic):
    """The extracted subcircuit with its groups of fingers merged where the schematic allows."""
    out = []
    groups = {}
    for line in lines_of(text):
        device = parse_mos(line)
        if device is None:
            if line.split()[0].lower() == ".ends":
                for group in groups.values():
                    out.extend(group_lines(group, schematic))
                groups = {}
            out.append(line)
            continue
        name, nets, model, params = device
        if value(params.get("m", "1")) != 1:
            raise NetlistError(f"an extracted device with m already set: {line.strip()!r}")
        nets, params = oriented(nets, params)
        key = key_of(nets, model, params)
        groups.setdefault(key, {"nets": nets, "model": model, "fingers": []})["fingers"].append((name, params))
    if groups:
        raise NetlistError("a device stands outside any .subckt ... .ends")
    return "\n".join(out) + "\n"


def group_lines(group, schematic):
    nets, model, fingers = group["nets"], group["model"], group["fingers"]
    key = key_of(nets, model, fingers[0][1])
    wanted = schematic.get(key, [])
    shorted = len(set(nets)) == 1
    if shorted or (len(wanted) == 1 and wanted[0] == len(fingers)):
        name, params = fingers[0]
        return [device_line(name, nets, model, params, mean_junctions(fingers), len(fingers))]
    return [device_line(name, nets, model, params, mean_junctions([(name, params)]), 1) for name, params in fingers]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="netlist from signoff extract")
    parser.add_argument("target", type=Path)
    parser.add_argument("--schematic", type=Path, required=True, help="the cell's schematic, with its subcells")
    args = parser.parse_args()
    text = args.source.read_text()
    tops = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if len(tops) != 1:
        raise NetlistError(f"{args.source} holds {len(tops)} subcircuits, not one")
    merged = merge(text, schematic_devices(args.schematic.read_text(), tops[0]))
    args.target.write_text(merged)
    before = sum(parse_mos(line) is not None for line in lines_of(text))
    after = sum(parse_mos(line) is not None for line in lines_of(merged))
    print(f"{args.source.name}: {before} fingers simulated as {after} devices")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
