import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy

INPUTS = ("INP", "INN")
OUTPUTS = ("OUTP", "OUTN")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# CONNECTIVITY: conductor layers, cut layers and the pairs each cut joins
CONDUCTORS = {"poly": (66, 20), "diff": (65, 20), "tap": (65, 44), "li": (67, 20), "met1": (68, 20),
              "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20), "capm": (89, 44)}
CUTS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44),
        "via4": (71, 44)}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}


class MeasurementError(Exception):
    pass


# GEOMETRY
def polygon_centroid(points):
    """Area and centroid of a simple polygon given as (x, y) pairs."""
    area = cx = cy = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        area += cross
        cx += (x1 + x2) * cross
        cy += (y1 + y2) * cross
    if area == 0:
        raise MeasurementError("degenerate polygon")
    return abs(area) / 2, (cx / (3 * area), cy / (3 * area))


def weighted_centroid(items):
    """items: (area, (x, y)); returns the area-weighted centre."""
    total = sum(area for area, _ in items)
    if total <= 0:
        raise MeasurementError("no area to weight")
    return (sum(area * c[0] for area, c in items) / total, sum(area * c[1] for area, c in items) / total)


def centroid_offset(groups):
    """groups: {name: (P items, N items)}; largest P to N centroid distance and the per-group values."""
    offsets = {}
    for name, (positive, negative) in groups.items():
        if not positive or not negative:
            raise MeasurementError("%s: one side has no devices" % name)
        (xp, yp), (xn, yn) = weighted_centroid(positive), weighted_centroid(negative)
        offsets[name] = math.hypot(xp - xn, yp - yn)
    return max(offsets.values()), offsets


# LAYOUT NETS
def read_layout(path):
    import klayout.db as db

    if not os.path.isfile(path):
        raise MeasurementError("no layout at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasurementError("unreadable layout %s: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError("layout %s has %d top cells" % (path, len(tops)))
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    raw = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    cut = {name: l2n.make_polygon_layer(layout.layer(*spec), name + "_cut") for name, spec in CUTS.items()}
    layers = dict(raw)
    # diffusion is split at the gates, and via3 lands on capm where capm lies under it
    layers["diff"] = raw["diff"] - raw["poly"]
    via3_plate = cut["via3"] & raw["capm"]
    via3_metal = cut["via3"] - raw["capm"]
    l2n.register(layers["diff"], "diff_split")
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_metal, "via3_metal")
    for layer in layers.values():
        l2n.connect(layer)
    for lower in ("poly", "diff", "tap"):
        l2n.connect(layers[lower], cut["licon"])
    l2n.connect(cut["licon"], layers["li"])
    for lower, via, upper in (("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"),
                              ("met4", "via4", "met5")):
        l2n.connect(layers[lower], cut[via])
        l2n.connect(cut[via], layers[upper])
    l2n.connect(layers["met3"], via3_metal)
    l2n.connect(via3_metal, layers["met4"])
    l2n.connect(layers["capm"], via3_plate)
    l2n.connect(via3_plate, layers["met4"])
    for name in TEXTS:
        for spec in (TEXTS[name], PINS[name]):
            text = l2n.make_text_layer(layout.layer(*spec), "%s_text_%d" % (name, spec[1]))
            l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return layout, l2n, layers, raw


def layout_groups(path):
    """Input pair gates, Cin and Cf units of each side, found from the layout's own nets."""
    import klayout.db as db

    layout, l2n, layers, raw = read_layout(path)
    scale = layout.dbu

    def net_at(layer, point):
        net = l2n.probe_net(layer, db.DPoint(point[0], point[1]))
        if net is None:
            return None
        return net.expanded_name() if net.name else "#%d" % net.cluster_id

    def named(net):
        return net is not None and not net.startswith("#")

    def inside_point(polygon):
        box = polygon.bbox()
        centre = box.center()
        if polygon.inside(centre):
            return centre
        for point in polygon.each_point_hull():
            trial = db.Point((point.x + centre.x) // 2, (point.y + centre.y) // 2)
            if polygon.inside(trial):
                return trial
        raise MeasurementError("no inner point in a polygon")

    def items(region):
        found = []
        for polygon in region.merged().each():
            points = [(p.x * scale, p.y * scale) for p in polygon.each_point_hull()]
            area, centre = polygon_centroid(points)
            inner = inside_point(polygon)
            found.append((area, centre, (inner.x * scale, inner.y * scale)))
        return found

    # MIM UNITS
    units = []
    for area, centre, inner in items(raw["capm"]):
        top = net_at(layers["capm"], inner)
        bottom = net_at(layers["met3"], inner)
        units.append((area, centre, top, bottom))
    if not units:
        raise MeasurementError("no MIM capacitor in the layout")

    # INPUT CAPACITORS AND GATE NETS
    cin = {0: [], 1: []}
    gate_nets = {0: set(), 1: set()}
    for area, centre, top, bottom in units:
        if top == bottom:
            continue
        for side, port in enumerate(INPUTS):
            if bottom == port or top == port:
                cin[side].append((area, centre))
                gate_nets[side].add(top if bottom == port else bottom)
    for side in (0, 1):
        if len(gate_nets[side]) != 1:
            raise MeasurementError("%s reaches %d amplifier input nets through Cin"
                                   % (INPUTS[side], len(gate_nets[side])))
    gates = (gate_nets[0].pop(), gate_nets[1].pop())
    if gates[0] == gates[1] or named(gates[0]) and gates[0] in INPUTS:
        raise MeasurementError("the two inputs share an amplifier input net")

    # FEEDBACK CAPACITORS: the chain of units from each input net to a labelled net
    feedback = {0: [], 1: []}
    ends = {0: set(), 1: set()}
    used = set()
    for side in (0, 1):
        frontier, seen = [gates[side]], {gates[side]}
        while frontier:
            net = frontier.pop()
            for index, (area, centre, top, bottom) in enumerate(units):
                if net not in (top, bottom) or top == bottom or {top, bottom} & set(INPUTS):
                    continue
                if index in used and index not in [i for i, _ in feedback[side]]:
                    raise MeasurementError("a feedback unit is reached from both sides")
                if index not in [i for i, _ in feedback[side]]:
                    feedback[side].append((index, (area, centre)))
                    used.add(index)
                other = bottom if top == net else top
                if named(other):
                    ends[side].add(other)
                elif other not in seen:
                    seen.add(other)
                    frontier.append(other)
    for side in (0, 1):
        if not ends[side] or not ends[side] <= set(OUTPUTS):
            raise MeasurementError("the feedback chain of side %d ends on %s" % (side, sorted(ends[side]) or "nothing"))

    # INPUT PAIR GATES
    gate_region = raw["poly"] & raw["diff"]
    pair = {0: [], 1: []}
    for area, centre, inner in items(gate_region):
        net = net_at(layers["poly"], inner)
        for side in (0, 1):
            if net == gates[side]:
                pair[side].append((area, centre))

    return {
        "input_pair": (pair[0], pair[1]),
        "cin": (cin[0], cin[1]),
        "cf": ([item for _, item in feedback[0]], [item for _, item in feedback[1]]),
    }


# EXTRACTED CAPACITANCE
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumakgt])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError("not a number: %r" % text)
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def read_capacitors(text):
    """Capacitors of a flat netlist: C elements as values and MIM instances as (w, l, copies)."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    fixed, mim = [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("c") and len(words) >= 4:
            fixed.append((words[1], words[2], spice_number(words[3])))
        elif head.startswith("x") and any(word.lower() == MIM for word in words):
            position = [word.lower() for word in words].index(MIM)
            nets = words[1:position]
            if len(nets) != 2:
                raise MeasurementError("MIM instance with %d terminals: %s" % (len(nets), line))
            params = dict(word.lower().split("=", 1) for word in words[position + 1:] if "=" in word)
            try:
                w, l = spice_number(params["w"]), spice_number(params["l"])
            except KeyError:
                raise MeasurementError("MIM instance without w and l: %s" % line)
            # mult sizes only the kit's mismatch term; the copies come from m
            count = spice_number(params.get("m", "1"))
            mim.append((nets[0], nets[1], w, l, count))
    if not mim:
        raise MeasurementError("no MIM capacitor in the netlist")
    return fixed, mim


def kron_capacitance(elements, terminals, floating):
    """Capacitance matrix among the terminals, floating nets eliminated, every other net grounded."""
    nodes = list(terminals) + list(floating)
    index = {net: i for i, net in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, value in elements:
        if a == b:
            continue
        for net in (a, b):
            if net in index:
                matrix[index[net], index[net]] += value
        if a in index and b in index:
            matrix[index[a], index[b]] -= value
            matrix[index[b], index[a]] -= value
    k = len(terminals)
    kk, kf, ff = matrix[:k, :k], matrix[:k, k:], matrix[k:, k:]
    if len(floating):
        if numpy.linalg.matrix_rank(ff) < len(floating):
            raise MeasurementError("a floating net has no capacitance")
        kk = kk - kf @ numpy.linalg.solve(ff, kf.T)
    return kk


def side_ratios(elements, mim_nets):
    """Cin/Cf of each side. mim_nets lists (top, bottom) of every MIM instance."""
    ratios = []
    adjacency = {}
    for top, bottom in mim_nets:
        if top == bottom:
            continue
        adjacency.setdefault(top, set()).add(bottom)
        adjacency.setdefault(bottom, set()).add(top)
    for port in INPUTS:
        gates = adjacency.get(port, set())
        if len(gates) != 1:
            raise MeasurementError("%s meets %d nets through MIM" % (port, len(gates)))
        gate = next(iter(gates))
        stops = set(INPUTS) | set(OUTPUTS) | {"VSS", "VDD", "0"}
        floating, frontier, outputs = set(), [gate], set()
        while frontier:
            net = frontier.pop()
            for other in adjacency.get(net, ()):
                if other in stops:
                    if other in OUTPUTS:
                        outputs.add(other)
                elif other != gate and other not in floating:
                    floating.add(other)
                    frontier.append(other)
        if len(outputs) != 1:
            raise MeasurementError("the feedback chain from %s reaches %s" % (port, sorted(outputs) or "no output"))
        output = outputs.pop()
        reduced = kron_capacitance(elements, [port, gate, output], sorted(floating))
        cin, cf = -reduced[1, 0], -reduced[1, 2]
        if cin <= 0 or cf <= 0:
            raise MeasurementError("non-positive Cin or Cf on %s" % port)
        ratios.append(cin / cf)
    return ratios


def ratio_mismatch(ratios):
    positive, negative = ratios
    return 100.0 * abs(positive - negative) / ((positive + negative) / 2)


def mim_values(sizes, header):
    """Capacitance of each MIM size at the corner, from one ngspice AC run."""
    sizes = sorted(set(sizes))
    lines = ["mim unit capacitance", ".include %s" % header]
    for index, (w, l) in enumerate(sizes):
        lines.append("V%d a%d 0 dc 0 ac 1" % (index, index))
        lines.append("X%d a%d 0 %s w=%g l=%g" % (index, index, MIM, w, l))
    lines += [".control", "set num_threads=1", "ac lin 1 1k 1k"]
    for index in range(len(sizes)):
        lines.append("print -imag(i(V%d))/(2*3.141592653589793*1000)" % index)
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "mim.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    values = re.findall(r"^-imag\(i\(v\d+\)\)\S*\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(values) != len(sizes):
        raise MeasurementError("ngspice gave no MIM capacitance:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    found = {}
    for size, value in zip(sizes, values):
        if float(value) <= 0:
            raise MeasurementError("MIM %s gives %s F" % (size, value))
        found[size] = float(value)
    return found


def netlist_ratio(path, unit_value):
    """Side-to-side Cin/Cf mismatch in percent; unit_value maps (w, l) in um to farads."""
    if not path or not os.path.isfile(path):
        raise MeasurementError("no netlist at %s" % path)
    with open(path) as handle:
        fixed, mim = read_capacitors(handle.read())
    values = unit_value(sorted({(w, l) for _, _, w, l, _ in mim}))
    elements = list(fixed) + [(a, b, values[(w, l)] * count) for a, b, w, l, count in mim]
    ratios = side_ratios(elements, [(a, b) for a, b, _, _, _ in mim])
    return ratio_mismatch(ratios), ratios


def main():
    parser = argparse.ArgumentParser(description="front-end matching from the drawn and extracted layout")
    parser.add_argument("--gds", default="build/layout/frontend.gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    args = parser.parse_args()
    try:
        offset, offsets = centroid_offset(layout_groups(args.gds))
        if not args.header or not os.path.isfile(args.header):
            raise MeasurementError("no model header at %s" % args.header)
        mismatch, ratios = netlist_ratio(args.netlist, lambda sizes: mim_values(sizes, os.path.abspath(args.header)))
    except MeasurementError as error:
        print("frontend_matching: %s" % error, file=sys.stderr)
        return 1
    for name, value in offsets.items():
        print("* %s centroid offset %.4f um" % (name, value))
    print("* Cin/Cf %.3f (INP side) and %.3f (INN side)" % tuple(ratios))
    print("centroid_offset_um = %.4f" % offset)
    print("ratio_mismatch_pct = %.4f" % mismatch)
    return 0


if __name__ == "__main__":
    sys.exit(main())
