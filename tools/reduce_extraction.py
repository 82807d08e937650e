"""Merge the parallel fingers and units of a flat Magic extraction into multiplied devices."""

import argparse
import collections
import sys

AREA_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def parse(text):
    """Return the subcircuit name, its ports, its devices and its wire capacitors."""
    name, ports, devices, capacitors = None, [], [], []
    ended = False
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError("more than one subcircuit")
            name, ports = tokens[1], tokens[2:]
        elif head == ".ends":
            ended = True
        elif name is None or ended:
            raise NetlistError(f"line outside the subcircuit: {line}")
        elif head.startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if len(plain) < 3:
                raise NetlistError(f"device with too few terminals: {line}")
            devices.append({"name": tokens[0], "nodes": plain[:-1], "model": plain[-1], "params": params})
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"capacitor line not understood: {line}")
            capacitors.append((tokens[1], tokens[2], number(tokens[3])))
        else:
            raise NetlistError(f"element not understood: {line}")
    if name is None or not ended:
        raise NetlistError("no complete .subckt ... .ends")
    return name, ports, devices, capacitors


def kind(device):
    model = device["model"]
    if "fet" in model:
        if len(device["nodes"]) != 4:
            raise NetlistError(f"transistor {device['name']} without four terminals")
        return "mos"
    if "cap_mim" in model:
        if len(device["nodes"]) != 2:
            raise NetlistError(f"capacitor {device['name']} without two terminals")
        return "mim"
    return "other"


def multiplied(count):
    # ngspice gives the m copies one mismatch draw, and the kit scales that draw by 1/sqrt(area * mult),
    # so mult must equal m for the merged device to draw the spread of its whole area
    return {"m": str(count), "mult": str(count)}


def merge_transistors(devices):
    """Fingers with the same model, gate, body, size and pair of diffusion nets become one device with m and mult."""
    groups = collections.OrderedDict()
    for device in devices:
        drain, gate, source, body = device["nodes"]
        rest = {key: value for key, value in device["params"].items() if key not in AREA_KEYS}
        if "m" in rest or "nf" in rest or "mult" in rest:
            key = ("single", device["name"])
        else:
            key = (device["model"], gate, body, frozenset((drain, source)), tuple(sorted(rest.items())))
        groups.setdefault(key, []).append(device)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        if len(fingers) == 1:
            merged.append(first)
            continue
        drain, gate, source, body = first["nodes"]

        # diffusion on each net, summed over the fingers whichever way round each was drawn
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in fingers:
            values = {key: number(finger["params"].get(key, "0")) for key in AREA_KEYS}
            if finger["nodes"][0] == drain:
                area["ad"] += values["ad"]
                area["pd"] += values["pd"]
                area["as"] += values["as"]
                area["ps"] += values["ps"]
            else:
                area["ad"] += values["as"]
                area["pd"] += values["ps"]
                area["as"] += values["ad"]
                area["ps"] += values["pd"]

        count = len(fingers)
        params = {key: value for key, value in first["params"].items() if key not in AREA_KEYS}
        params.update({key: f"{area[key] / count:.9g}" for key in AREA_KEYS})
        params.update(multiplied(count))
        merged.append({"name": first["name"], "nodes": list(first["nodes"]), "model": first["model"],
                       "params": params})
    return merged


def merge_capacitor_units(devices):
    """MIM units with the same plates and size become one device with m and mult."""
    groups = collections.OrderedDict()
    for device in devices:
        if "m" in device["params"] or "mult" in device["params"]:
            key = ("single", device["name"])
        else:
            key = (device["model"], tuple(device["nodes"]), tuple(sorted(device["params"].items())))
        groups.setdefault(key, []).append(device)
    merged = []
    for units in groups.values():
        first = dict(units[0])
        if len(units) > 1:
            first["params"] = dict(first["params"], **multiplied(len(units)))
        merged.append(first)
    return merged


def merge_wires(capacitors):
    """Wire capacitors between the same two nets are summed; one with both ends on a net is dropped."""
    total = collections.OrderedDict()
    for first, second, value in capacitors:
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        total[key] = total.get(key, 0.0) + value
    return [(first, second, value) for (first, second), value in total.items()]


def reduce(text):
    name, ports, devices, capacitors = parse(text)
    transistors = [device for device in devices if kind(device) == "mos"]
    units = [device for device in devices if kind(device) == "mim"]
    others = [device for device in devices if kind(device) == "other"]
    kept = merge_transistors(transistors) + merge_capacitor_units(units) + others
    wires = merge_wires(capacitors)
    summary = {
        "transistors": (len(transistors), len([d for d in kept if kind(d) == "mos"])),
        "mim": (len(units), len([d for d in kept if kind(d) == "mim"])),
        "wire_capacitors": (len(capacitors), len(wires)),
        "wire_fF": (1e15 * sum(value for _, _, value in capacitors), 1e15 * sum(value for _, _, value in wires)),
    }
    return name, ports, kept, wires, summary


def write(name, ports, devices, wires, source):
    lines = [f"* {name}, fingers and units of {source} merged by tools/reduce_extraction.py",
             f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {params}".rstrip())
    for index, (first, second, value) in enumerate(wires):
        lines.append(f"Cw{index} {first} {second} {value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat netlist written by signoff extract")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        name, ports, devices, wires, summary = reduce(text)
    except (OSError, NetlistError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(write(name, ports, devices, wires, args.extracted))
    for key, (before, after) in summary.items():
        print(f"{key}: {before:.6g} -> {after:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
