import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "layout"))

from frontend import Drawing, Frame, draw_mos, route_channel  # noqa: E402

FINGER_PITCH = 1.33   # l = 1 plus one source and drain column
UNIT = 10.0


def draw_mim(drawing, x, y, side):
    drawing.box("capm", x, y, x + side, y + side)
    drawing.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    drawing.cuts("via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3)
    drawing.box("met4", x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)


def quad(path, rows, swap=False):
    """Input pair quad with one Cin and one Cf unit a side. rows such as ("ABBA", "BAAB");
    A is the gate net of INP's capacitor unless swap is set."""
    nets = {"A": "GP", "B": "GN"}
    if swap:
        nets = {"A": "GN", "B": "GP"}
    drawing = Drawing("quad")
    ends = {"GP": [], "GN": []}
    y = 0.0
    for row in rows:
        gates = [nets[letter] for letter in row]
        terminals, top, _ = draw_mos(Frame(drawing, 0, y), "pfet_lvt", 2, 1, ["VS"] * (len(gates) + 1), gates, "VDD")
        gate_terminals = [(x, net) for x, net in terminals if net in ("GP", "GN")]
        tracks = route_channel(drawing, gate_terminals, y + top, extend={"GP": [-5.0], "GN": [25.0]})
        for net, x in (("GP", -5.0), ("GN", 25.0)):
            drawing.stack("met2", "met4", x, tracks[net])
            ends[net].append(tracks[net])
        y += top + 4.0

    # CAPACITOR UNITS AND THEIR TOP PLATE WIRES
    for net, x, cin_x, port, output in (("GP", -5.0, -20.0, "INP", "OUTN"), ("GN", 25.0, 35.0, "INN", "OUTP")):
        drawing.wire("met4", x, min(ends[net]), x, 45.0)
        for unit_y, label, layer in ((20.0, port, "met3"), (35.0, output, "met3")):
            draw_mim(drawing, cin_x, unit_y, UNIT)
            drawing.wire("met4", x, unit_y + UNIT / 2, cin_x + UNIT / 2, unit_y + UNIT / 2)
            drawing.label(layer, label, cin_x - 0.05, unit_y + 1.0)
    drawing.save(path)
    return path
