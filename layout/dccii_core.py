"""Draws dccii_core into build/layout/dccii_core.gds from the kit's PCells and hand-placed rows."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GRID = 0.005
LAYER = kit.layers()
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PORTS = "P Y X1 X2 ZA ZB VG1 VG2 IX IB VDD VSS".split()

# WIRES
VIA = 0.19          # Via1 to Via4
PAD = 0.4           # pads of a via stack, above the 0.144 um2 least area of Metal2 to Metal5
WIRE = 0.36         # risers, tracks and spines, below the 0.39 um of a wide line
TRACK_PITCH = 0.8
SPINE_PITCH = 0.8

# ROWS
# Each row lists its groups left to right. A group of PMOS shares one well, a group of NMOS one substrate tie.
# "|" marks the edges of the centre part; the parts beside it start at mirror places about the centre
# line, so that a branch 1 device on the left mirrors its branch 2 twin on the right.
PAIR = ["dummy", "XM1", "XM2", "XM2", "XM1", "dummy"]  # common centroid, one finger each
ROWS = [
    [("XCgate1",), "|", ("XCshift",), "|", ("XCgate2",)],
    [("XMgate1",), "|", tuple(PAIR), "|", ("XMgate2", "XMczb", "XMcczb"), ("XRczb",)],
    [("XRcopy_fold",), ("XMcascode_fold", "XMcopy_fold", "XMsense1", "XMinput1"), ("XRinput1",), "|", ("XMreplica",), "|",
     ("XRinput2",), ("XMinput2", "XMsense2", "XMcza", "XMccza"), ("XRcza",)],
    [("XMfo1", "XMfd1"), ("XMfy1", "XMfx1"), ("XMtail1", "XMix1"), "|", ("XMbias", "XMreplica_load", "XMix_diode"), "|",
     ("XMix2", "XMtail2"), ("XMfx2", "XMfy2"), ("XMfd2", "XMfo2")],
    [("XMgate_load1",), ("XMpcza",), "|", ("XMpza", "XMfold", "XMpzb"), ("XMfold_cascode",), "|", ("XMpczb",),
     ("XMgate_load2",)],
    [("XRix1",), "|", ("XRreplica", "XRix_diode", "XRshift"), "|", ("XRix2",)],
    [("XRfold", "XRfold_cascode"), "|", ("XRshift_return",), "|", ("XRza", "XRzb")],
]
SEGMENT = 20.0      # longest straight resistor segment; longer resistors are drawn as segments in series
SEGMENTS = {"XRreplica": 26.0, "XRshift_return": 70.0}  # fewer, longer segments where a resistor is long
DEVICE_GAP = 2.2    # between devices of one group
GROUP_GAP = 5.6     # between groups, wells of other nets 1.8 um apart at least
ROW_GAP = 1.2       # between a row's top and its channel's first track


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text.strip())
    if not match:
        raise SystemExit(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# NETLIST
def subcircuits(path):
    """{name: (ports, [(instance, nodes, model, {param: value})])} of a SPICE file, its includes left out."""
    lines, found, current = [], {}, None
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            found[current][1].append((words[0], plain[:-1], plain[-1], params))
    return found


def devices():
    """{instance: (model, nets, sizes)} of the flattened core, by the leaf instance names of its two subcircuits."""
    cells = {}
    for name in ("dccii_core", "dccii", "ohmic_pair"):
        cells.update(subcircuits(ROOT / "cells" / f"{name}.spice"))
    ports, children = cells["dccii_core"]
    if ports != PORTS:
        raise SystemExit(f"dccii_core's ports are {ports}, the layout labels {PORTS}")
    found = {}
    for _, nodes, model, _ in children:
        inner, leaves = cells[model]
        mapping = dict(zip(inner, nodes))
        for instance, leaf_nodes, leaf_model, params in leaves:
            nets = [mapping.get(node, node) for node in leaf_nodes]
            sizes = {key: microns(value) if key in ("w", "l") else float(value) for key, value in params.items()
                     if key in ("w", "l", "ng", "b")}
            if instance in found:
                raise SystemExit(f"{instance} is in both subcircuits")
            found[instance] = (leaf_model, nets, sizes)
    return found


# DEVICE CELLS
def size(value):
    return f"{snap(value):.6g}u"


def pcell_list(netlist):
    """The PCells to make, one cell a placed device or resistor segment."""
    items = []
    for instance, (model, nets, sizes) in netlist.items():
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            pcell = "nmosHV" if model == "sg13_hv_nmos" else "pmosHV"
            fingers = int(sizes.get("ng", 1))
            if instance in PAIR:
                items.append({"name": f"unit_{instance}", "pcell": pcell,
                              "params": {"w": size(sizes["w"] / fingers), "l": size(sizes["l"]), "ng": "1"}})
            else:
                items.append({"name": f"dev_{instance}", "pcell": pcell,
                              "params": {"w": size(sizes["w"]), "l": size(sizes["l"]), "ng": str(fingers)}})
        elif model in ("rppd", "rhigh"):
            count = segments(instance, sizes["l"])
            items.append({"name": f"dev_{instance}", "pcell": model,
                          "params": {"w": size(sizes["w"]), "l": size(sizes["l"] / count), "b": "0"}})
        elif model == "cap_cmim":
            items.append({"name": f"dev_{instance}", "pcell": "cmim",
                          "params": {"w": size(sizes["w"]), "l": size(sizes["l"])}})
        else:
            raise SystemExit(f"{instance}: no layout for the model {model}")
    if any(instance in PAIR for instance in netlist):
        model, _, sizes = netlist["XM1"]
        items.append({"name": "unit_dummy", "pcell": "nmosHV",
                      "params": {"w": size(sizes["w"] / int(sizes.get("ng", 1))), "l": size(sizes["l"]), "ng": "1"}})
    return items


def segments(instance, length):
    """An odd count, so that a resistor's two ends lie at opposite sides of its block."""
    count = max(1, int(-(-length // SEGMENTS.get(instance, SEGMENT))))
    return count if count % 2 else count + 1


def make_cells(items):
    BUILD.mkdir(parents=True, exist_ok=True)
    spec, out = BUILD / "devices.json", BUILD / "devices.gds"
    klayout = shutil.which("klayout")
    if not klayout:
        raise SystemExit("klayout is not installed: the kit's PCells need it")
    text = json.dumps(items, indent=1)
    if out.exists() and spec.exists() and spec.read_text() == text:
        return gdstk.read_gds(str(out))
    spec.write_text(text)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.layer_file().parent.parent))
    run = subprocess.run([klayout, "-zz", "-r", str(Path(__file__).with_name("pcells.py")),
                          "-rd", f"spec={spec}", "-rd", f"out={out}"], env=environment,
                         capture_output=True, text=True)
    if run.returncode or not out.exists():
        out.unlink(missing_ok=True)
        raise SystemExit(f"klayout failed to make the device cells:\n{run.stdout}{run.stderr}")
    return gdstk.read_gds(str(out))


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    return sorted((polygon.bounding_box() for polygon in cell.polygons
                   if polygon.layer == number and polygon.datatype == datatype), key=lambda box: (box[0][0], box[0][1]))


# DRAWING
class Drawing:
    def __init__(self, library):
        self.library = library
        self.top = gdstk.Cell("dccii_core")
        self.cells = {cell.name: cell for cell in library.cells}
        self.terminals = []  # (net, x, y, row)
        self.row = 0
        self.flip = None  # twice the x of the line that the present part is mirrored about

    def fx(self, x):
        return snap(self.flip - x) if self.flip is not None else snap(x)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        x0, x1 = self.fx(x0), self.fx(x1)
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=number, datatype=datatype))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def stack(self, x, y, low, high):
        """Vias from metal index low up to high at one point, with pads on every metal."""
        for index in range(low, high + 1):
            self.square(METALS[index], x, y, PAD)
        for index in range(low, high):
            self.square(VIAS[index], x, y, VIA)

    def terminal(self, net, x, y, low):
        self.stack(x, y, low, 3)
        self.terminals.append((net, self.fx(x), snap(y), self.row))

    def place(self, name, x, y, rotation=0.0):
        if self.flip is None:
            reference = gdstk.Reference(self.cells[name], (snap(x), snap(y)), rotation=rotation)
        else:
            reference = gdstk.Reference(self.cells[name], (self.fx(x), snap(y)), rotation=math.pi - rotation,
                                        x_reflection=True)
        self.top.add(reference)
        return self.cells[name]

    # MOS
    def mos(self, cell_name, nets, x, y):
        """A MOS PCell with its Activ's lower left at (x, y): sources joined below, drains on Metal2 across
        the middle, gates by a poly bar above; returns the right edge of what it drew."""
        cell = self.place(cell_name, x, y)
        drain, gate, source, _ = nets
        activ = max(shapes(cell, "Activ"), key=lambda box: (box[1][1] - box[0][1]) * (box[1][0] - box[0][0]))
        height, width = activ[1][1], activ[1][0]
        strips = [box for box in shapes(cell, "Metal1") if box[1][1] - box[0][1] > 0.5 * height]
        gates = [box for box in shapes(cell, "GatPoly") if box[1][1] - box[0][1] > height]
        centres = [x + (box[0][0] + box[1][0]) / 2 for box in strips]
        # gates
        top = y + height
        self.rect("GatPoly", x + gates[0][0][0], top + 0.16, x + gates[-1][1][0], top + 0.575)
        contacts = [x + (box[0][0] + box[1][0]) / 2 for box in gates]
        for centre in contacts:
            self.rect("Cont", centre - 0.08, top + 0.345, centre + 0.08, top + 0.505)
        gate_x = x + width + 0.55
        self.rect("Metal1", contacts[0] - 0.13, top + 0.28, gate_x + 0.2, top + 0.57)
        self.terminal(gate, gate_x, top + 0.425, 0)
        # sources: even strips
        for centre in centres[::2]:
            self.rect("Metal1", centre - 0.08, y + 0.1, centre + 0.08, y - 0.62)
        self.rect("Metal1", centres[0] - 0.08, y - 0.62, centres[-1 if len(centres) % 2 else -2] + 0.08, y - 0.33)
        self.terminal(source, centres[0], y - 0.475, 0)
        # drains: odd strips
        middle = y + height / 2
        for centre in centres[1::2]:
            self.square("Metal1", centre, middle, PAD)
            self.square("Via1", centre, middle, VIA)
        odd = centres[1::2]
        self.rect("Metal2", odd[0] - PAD / 2, middle - WIRE / 2, odd[-1] + PAD / 2, middle + WIRE / 2)
        self.terminal(drain, odd[len(odd) // 2], middle, 1)
        return x + width + 0.75, top + 0.575

    # RESISTOR
    def resistor(self, cell_name, nets, x, y, count):
        """count resistor segments lying along x, one above the other, joined end to end on Metal2;
        count is odd, so the first end lies at the lower left and the last at the upper right."""
        cell = self.cells[cell_name]
        pads = shapes(cell, "Metal1")
        width = shapes(cell, "PolyRes")[0][1][0]
        length = shapes(cell, "PolyRes")[0][1][1]
        pitch = width + 1.6
        ends = []
        for index in range(count):
            bottom = y + index * pitch
            # turned a quarter clockwise: the body runs from (x, bottom) to (x + length, bottom + width)
            self.place(cell_name, x, bottom + width, rotation=-math.pi / 2)
            ends.append([(x + (box[0][1] + box[1][1]) / 2, bottom + width / 2) for box in (pads[0], pads[-1])])
        for index in range(count - 1):
            side = 1 if index % 2 == 0 else 0
            (x0, y0), (x1, y1) = ends[index][side], ends[index + 1][side]
            self.stack(x0, y0, 0, 1)
            self.stack(x1, y1, 0, 1)
            self.rect("Metal2", x0 - WIRE / 2, y0, x1 + WIRE / 2, y1)
        self.terminal(nets[0], *ends[0][0], 0)
        self.terminal(nets[1], *ends[-1][1], 0)
        return x + length + 1.0, y + (count - 1) * pitch + width + 0.6

    # CAPACITOR
    def capacitor(self, cell_name, nets, x, y):
        """A cap_cmim: bottom plate (second net) on Metal5, top plate (first net) brought out on TopMetal1."""
        cell = self.place(cell_name, x, y)
        size = shapes(cell, "MIM")[0][1]
        top_net, bottom_net = nets
        via_x, via_y = x + size[0] - 3.0, y + size[1] + 2.0
        self.rect("TopMetal1", via_x - 0.82, y + size[1] - 1.0, via_x + 0.82, via_y + 0.7)
        self.square("TopVia1", via_x, via_y, 0.42)
        self.rect("Metal5", via_x - 0.4, via_y - 0.4, via_x + 1.4, via_y + 0.4)
        self.square("Via4", via_x + 1.0, via_y, VIA)
        self.square("Metal4", via_x + 1.0, via_y, PAD)
        self.terminals.append((top_net, self.fx(via_x + 1.0), snap(via_y), self.row))
        self.square("Via4", x + 2.0, y + 2.0, VIA)
        self.square("Metal4", x + 2.0, y + 2.0, PAD)
        self.terminals.append((bottom_net, self.fx(x + 2.0), snap(y + 2.0), self.row))
        return x + size[0] + 1.0, via_y + 1.0

    # TAPS
    def tap(self, net, x0, x1, y, well):
        """A strip of substrate tie (p+) or well tie (n+) from x0 to x1, 1 um tall, its lower edge at y."""
        self.rect("Activ", x0, y, x1, y + 1.0)
        if not well:
            self.rect("pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + 1.1)
        count = int(round(x1 - x0 - 0.46, 4) // 0.36) + 1
        for index in range(count):
            cx = x0 + 0.23 + index * 0.36
            self.rect("Cont", cx - 0.08, y + 0.42, cx + 0.08, y + 0.58)
        self.rect("Metal1", x0 + 0.1, y + 0.35, x0 + 0.23 + (count - 1) * 0.36 + 0.13, y + 0.65)
        self.terminal(net, x0 + 0.45, y + 0.5, 0)


KINDS = {"sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "rppd": "resistor", "rhigh": "resistor", "cap_cmim": "cap"}


def kind_of(netlist, name):
    return "mos" if name == "dummy" else KINDS[netlist[name][0]]


def row_layout(drawing, netlist, groups, y, centre):
    """Draws one row from its list of groups and centre marks; returns its top edge."""
    def width(name):
        """What the device takes along the row, its body first and then its pad."""
        kind = kind_of(netlist, name)
        if name == "dummy" or name in PAIR:
            return shapes(drawing.cells["unit_dummy"], "Activ")[-1][1][0] + pad(name)
        cell = drawing.cells[f"dev_{name}"]
        if kind == "resistor":
            return shapes(cell, "PolyRes")[0][1][1] + pad(name)
        if kind == "cap":
            return shapes(cell, "MIM")[0][1][0] + pad(name)
        return max(shapes(cell, "Activ"), key=lambda box: box[1][0])[1][0] + pad(name)

    def pad(name):
        return 0.75 if kind_of(netlist, name) == "mos" else 1.0

    def span(part):
        return sum(sum(width(name) for name in group) + DEVICE_GAP * (len(group) - 1) for group in part) + \
            GROUP_GAP * (len(part) - 1)

    # The parts left and right of the centre part start at mirror places about x = centre, and the right
    # part is drawn as the mirror image of the left, so that a device on the left mirrors its twin.
    parts, part = [], []
    for group in groups:
        if group == "|":
            parts.append(part)
            part = []
        else:
            part.append(group)
    parts.append(part)
    if len(parts) == 2:
        parts.insert(1, [])
    if len(parts) == 1:
        starts = [snap(centre - (span(parts[0]) - pad(parts[0][-1][-1])) / 2)]
    elif len(parts) == 3:
        middle, last = (span(parts[1]), pad(parts[1][-1][-1])) if parts[1] else (0.75, 0.75)
        first = snap(centre - (middle - last) / 2)
        left_end = first - GROUP_GAP  # where the left part's last body ends
        starts = [snap(left_end + pad(parts[0][-1][-1]) - span(parts[0])) if parts[0] else None, first,
                  snap(2 * centre - left_end) if parts[2] else None]
    else:
        raise SystemExit(f"a row has {len(parts) - 1} centre marks: none, one or two")
    pair_done = {}

    def draw_group(group, x):
        """Draws one group from x; returns the place of the next group and the group's top."""
        kinds = {kind_of(netlist, name) for name in group}
        if len(kinds) != 1:
            raise SystemExit(f"the group {group} mixes {sorted(kinds)}: one kind a group")
        kind = kinds.pop()
        x0, top = x, y
        for name in group:
            if kind == "mos":
                if name == "dummy":
                    right, up = drawing.mos("unit_dummy", ["VSS"] * 4, x, y)
                elif name in PAIR:
                    right, up = drawing.mos(f"unit_{name}", netlist[name][1], x, y)
                    pair_done[name] = pair_done.get(name, 0) + 1
                else:
                    right, up = drawing.mos(f"dev_{name}", netlist[name][1], x, y)
            elif kind == "resistor":
                _, nets, sizes = netlist[name]
                right, up = drawing.resistor(f"dev_{name}", nets[:2], x, y, segments(name, sizes["l"]))
            else:
                right, up = drawing.capacitor(f"dev_{name}", netlist[name][1], x, y)
            top = max(top, up)
            x = snap(right + DEVICE_GAP)
        x1 = x - DEVICE_GAP
        if kind == "mos":
            models = {netlist[name][0] for name in group if name != "dummy"} or {"sg13_hv_nmos"}
            bodies = {netlist[name][1][3] if name != "dummy" else "VSS" for name in group}
            if len(models) != 1 or len(bodies) != 1:
                raise SystemExit(f"the group {group} holds {sorted(models)} of the bodies {sorted(bodies)}: "
                                 "one kind and one body a group")
            body = bodies.pop()
            if models == {"sg13_hv_nmos"}:
                if body != "VSS":
                    raise SystemExit(f"the group {group} has its NMOS body on {body}: the substrate is VSS")
                drawing.tap(body, x0 - 1.3, x1 + 0.2, y - 2.1, False)
            else:
                drawing.tap(body, x0 - 1.3, x1 + 0.2, y - 2.1, True)
                drawing.rect("NWell", x0 - 2.0, y - 2.8, x1 + 0.9, top + 0.3)
            drawing.rect("ThickGateOx", x0 - 2.3, y - 3.1, x1 + 1.2, top + 0.6)
        return snap(x1 + GROUP_GAP), top

    top = y
    for side, (start, part) in enumerate(zip(starts, parts)):
        if not part:
            continue
        if side == 2:
            # the right part is drawn as the mirror image of its own mirror image on the left
            drawing.flip = snap(2 * centre)
            start = snap(2 * centre - start - span(part) + pad(part[0][0]))
            part = [tuple(reversed(group)) for group in reversed(part)]
        x = start
        for group in part:
            x, up = draw_group(group, x)
            top = max(top, up)
        drawing.flip = None
    for name in [n for n in PAIR if n != "dummy"]:
        if tuple(PAIR) in groups and pair_done.get(name) != int(netlist[name][2].get("ng", 1)):
            raise SystemExit(f"{name} has {int(netlist[name][2].get('ng', 1))} fingers, the pair's pattern {pair_done.get(name)}")
    return top


def draw():
    netlist = devices()
    placed = [name for groups in ROWS for group in groups if group != "|" for name in group if name != "dummy"]
    missing = sorted(set(netlist) - set(placed))
    unknown = sorted(set(placed) - set(netlist))
    if missing or unknown:
        raise SystemExit(f"the rows leave out {missing} and name {unknown}, which the netlist lacks")
    library = make_cells(pcell_list(netlist))
    drawing = Drawing(library)
    channels = []
    y = 3.0
    for index, groups in enumerate(ROWS):
        drawing.row = index
        mos = any(kind_of(netlist, name) == "mos" for group in groups if group != "|" for name in group)
        top = row_layout(drawing, netlist, groups, y + (3.2 if mos else 0.0), 0.0)
        nets = []
        for net, *_ in [t for t in drawing.terminals if t[3] == index]:
            if net not in nets:
                nets.append(net)
        first = top + ROW_GAP
        channels.append({net: snap(first + TRACK_PITCH * position) for position, net in enumerate(nets)})
        y = first + TRACK_PITCH * len(nets) + ROW_GAP
    wire(drawing, channels)
    return drawing, y


def wire(drawing, channels):
    """Risers on Metal4 from each terminal up to its net's Metal3 track in the channel above its row;
    tracks of one net in several channels joined by a Metal5 spine beside the rows, on the side where
    the net's terminals lie on the whole."""
    xs_of = {}
    for net, x, _, _ in drawing.terminals:
        xs_of.setdefault(net, []).append(x)
    left = min(x for _, x, _, _ in drawing.terminals) - 2.0
    right = max(x for _, x, _, _ in drawing.terminals) + 2.0
    spread = {}
    for channel in channels:
        for net in channel:
            spread[net] = spread.get(net, 0) + 1
    spines = [net for net in dict.fromkeys(net for channel in channels for net in channel) if spread[net] > 1]
    on_left = [net for net in spines if sum(xs_of[net]) <= 0]
    on_right = [net for net in spines if sum(xs_of[net]) > 0]
    spine_x = {net: snap(left - SPINE_PITCH * position) for position, net in enumerate(on_left)}
    spine_x |= {net: snap(right + SPINE_PITCH * position) for position, net in enumerate(on_right)}
    reach = {}
    for net, x, y, row in drawing.terminals:
        track = channels[row][net]
        drawing.rect("Metal4", x - WIRE / 2, y, x + WIRE / 2, track)
        drawing.stack(x, track, 2, 3)
        reach.setdefault((row, net), []).append(x)
    for (row, net), xs in reach.items():
        track = channels[row][net]
        ends = xs + ([spine_x[net]] if net in spine_x else [])
        drawing.rect("Metal3", min(ends) - PAD / 2, track - WIRE / 2, max(ends) + PAD / 2, track + WIRE / 2)
        if net in spine_x:
            drawing.stack(spine_x[net], track, 2, 4)
    for net, x in spine_x.items():
        ys = [channel[net] for channel in channels if net in channel]
        drawing.rect("Metal5", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
    # labels
    text = {metal: (LAYER[metal][0], LAYER.get(f"{metal}.text", (LAYER[metal][0], 25))[1]) for metal in METALS}
    for port in PORTS:
        where = [(row, channel[port]) for row, channel in enumerate(channels) if port in channel]
        if not where:
            raise SystemExit(f"the port {port} reaches no track")
        row, track = where[0]
        x = spine_x.get(port, min(reach[(row, port)]))
        layer, datatype = text["Metal3"]
        drawing.top.add(gdstk.Label(port, (x, track), layer=layer, texttype=datatype))


def main():
    drawing, height = draw()
    library = gdstk.Library("dccii_core", unit=1e-6, precision=1e-9)
    library.add(drawing.top, *drawing.top.dependencies(True))
    out = BUILD / "dccii_core.gds"
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"wrote {out.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
