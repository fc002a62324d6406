import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "netlist"
TOP = "allrail_core"
GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICK_OXIDE = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

# cut size, spacing in an array, margin inside the overlap of the two metals
CUTS = {
    CONT: (0.16, 0.20, 0.07),
    VIA1: (0.19, 0.29, 0.05),
    VIA2: (0.19, 0.29, 0.05),
    VIA3: (0.19, 0.29, 0.05),
    VIA4: (0.19, 0.29, 0.05),
    TOP_VIA1: (0.42, 0.42, 0.42),
}

RAILS = {"nmos": "vss", "pmos": "vdd"}
WIDE_NETS = {"vdd", "vss", "out"}
UNIT_GAP = 1.0
STRIP_WIDTH = 0.26
TRACK_SPACE = 0.3
TRUNK_SPACE = 0.6
ROW_GAP = 0.6
WELL_GAP = 1.5
CAP_GAP = 6.0


def snap(value):
    return round(value / GRID) * GRID


def track_width(net):
    return 1.0 if net in WIDE_NETS else 0.4


def trunk_width(net):
    return 2.0 if net in WIDE_NETS else 0.5


def size_name(value):
    return f"{value:g}".replace(".", "p")


# netlist

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def micron(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return round(float(match.group(1)) * SUFFIX.get(match.group(2), 1.0) * 1e6, 6)


def subcircuit(path, name):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = [], None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
        elif words[0].lower() == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(words)
    raise ValueError(f"{path} holds no subcircuit {name}")


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int = 1

    @property
    def kind(self):
        return "nmos" if self.model == "sg13_hv_nmos" else "pmos"

    @property
    def finger(self):
        return round(self.w / self.ng, 6)


def read_devices():
    # every element of the core, named by its path (xin.xmp1) and wired to the core's own nets
    ports, body = subcircuit(NETLISTS / f"{TOP}.spice", TOP)
    devices = {}
    for words in body:
        if words[0][0].lower() != "x":
            raise ValueError(f"{TOP} holds {words[0]}, which is no block instance")
        instance, pins, block = words[0], words[1:-1], words[-1]
        block_ports, elements = subcircuit(NETLISTS / f"{block}.spice", block)
        nets = dict(zip(block_ports, pins))
        for element in elements:
            params = dict(word.split("=") for word in element if "=" in word)
            name, *terminals, model = [word for word in element if "=" not in word]
            path = f"{instance}.{name}"
            device = Device(path, model, [nets.get(net, f"{instance}.{net}") for net in terminals],
                            micron(params["w"]), micron(params["l"]), int(params.get("ng", 1)))
            if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                # IHP's PCells draw fingers without contacts off this grid
                if device.finger < 0.3 or abs(device.finger * 100 - round(device.finger * 100)) > 1e-6:
                    raise ValueError(f"{path}: a finger of {device.finger:g} um is under 0.3 um or off the 10 nm grid")
            elif model not in ("cap_cmim", "rppd"):
                raise ValueError(f"{path} is a {model}, which this script does not draw")
            devices[path] = device
    return ports, devices


# kit cells

class Kit:
    # IHP's PCells are made one at a time in KLayout, written out and read back into gdstk

    def __init__(self, library):
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path[:0] = [str(root), str(root / "pycell4klayout-api" / "source" / "python")]
        self.folder = tempfile.TemporaryDirectory()
        # the kit's library writes and then deletes a preprocessed module under the temporary
        # folder as it loads, under a fixed name, so two builds at once (the fault builds of the
        # sign-off run) remove each other's file; it loads here with a folder of its own
        shared_tempdir = tempfile.tempdir
        tempfile.tempdir = self.folder.name
        try:
            import pya
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared_tempdir
        self.pya = pya
        self.library = library
        self.cells = {}

    def cell(self, pcell, name, **params):
        if name in self.cells:
            return self.cells[name]
        layout = self.pya.Layout()
        made = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        if made is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        layout.rename_cell(made.cell_index(), name)
        options = self.pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(made.cell_index())
        path = Path(self.folder.name) / f"{name}.gds"
        layout.write(str(path), options)
        cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name).flatten()
        cell.remove(*cell.labels)
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def layer_boxes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return sorted(boxes)


# transistors as drawn: one PCell each, its source and drain strips left to right

@dataclass
class Transistor:
    kind: str
    finger: float
    length: float
    strips: list
    gate: str
    counts: dict = field(default_factory=dict)

    @property
    def fingers(self):
        return len(self.strips) - 1


def part(device, fingers):
    drain, gate, source, _ = device.nets
    return Transistor(device.kind, device.finger, device.l,
                      [source if index % 2 == 0 else drain for index in range(fingers + 1)], gate,
                      {device.name: fingers})


def single(device):
    return part(device, device.ng)


def dummy(like, fingers=2):
    rail = RAILS[like.kind]
    return Transistor(like.kind, like.finger, like.l, [rail] * (fingers + 1), rail)


def quad(first, second):
    # a pair as a cross-coupled quad, two rows of two halves with a dummy at each row end
    if (first.kind, first.finger, first.l, first.ng) != (second.kind, second.finger, second.l, second.ng):
        raise ValueError(f"{first.name} and {second.name} differ in size")
    head, tail = (first.ng + 1) // 2, first.ng // 2
    lower = [dummy(first), part(second, head), part(first, tail), dummy(first)]
    upper = [dummy(first), part(first, head), part(second, tail), dummy(first)]
    return lower, upper


def abba(count_a, count_b):
    order = []
    while count_a and count_b:
        pick = "ABBA"[len(order) % 4]
        order.append(pick)
        count_a, count_b = (count_a - 1, count_b) if pick == "A" else (count_a, count_b - 1)
    return order + ["A"] * count_a + ["B"] * count_b


def interdigitated(first, second):
    # two devices with one gate and one source in one diffusion, each drain strip serving two fingers
    drain_a, gate, source, _ = first.nets
    drain_b, gate_b, source_b, _ = second.nets
    if (gate, source, first.finger, first.l) != (gate_b, source_b, second.finger, second.l):
        raise ValueError(f"{first.name} and {second.name} share no gate and source, or differ in finger")
    drains = {"A": drain_a, "B": drain_b}
    # an odd finger count leaves one single-finger drain, which goes to an end of the diffusion
    lead = ["A"] if first.ng % 2 else []
    trail = ["B"] if second.ng % 2 else []
    strips = [drains[pick] for pick in lead] + [source]
    for pick in abba((first.ng - len(lead)) // 2, (second.ng - len(trail)) // 2):
        strips += [drains[pick], source]
    strips += [drains[pick] for pick in trail]
    return Transistor(first.kind, first.finger, first.l, strips, gate, {first.name: first.ng, second.name: second.ng})


# drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.wires = {}
        self.trunk_x = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, side=None):
        # as many cuts as fit, centred; side is a smaller margin left and right, for narrow strips
        size, space, margin = CUTS[layer]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = int((x1 - x0 - 2 * (margin if side is None else side) + space) / pitch + 1e-6)
        rows = int((y1 - y0 - 2 * margin + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a cut on layer {layer[0]} in ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})")
        left = snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * snap(pitch), bottom + row * snap(pitch)
                self.box(layer, x, y, x + size, y + size)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def wire(self, net, layer, y, width, x_end):
        # a horizontal wire on Metal2 or Metal4 from x_end to the net's trunk, drawn with the trunks
        self.wires.setdefault(net, []).append((layer, snap(y), width, x_end))


@dataclass
class Row:
    kind: str
    transistors: list
    right: float = 0.0


def draw_row(drawing, kit, row, left, bottom):
    # tracks for sources and drains below the devices, gate tracks above, a tie along the top
    rail = RAILS[row.kind]
    pcell = "nmosHV" if row.kind == "nmos" else "pmosHV"
    below = []
    for net in (net for transistor in row.transistors for net in transistor.strips):
        if net not in below:
            below.append(net)
    track_y, y = {}, bottom + ROW_GAP
    for net in reversed(below):
        track_y[net] = y + track_width(net) / 2
        y += track_width(net) + TRACK_SPACE
    active_bottom = snap(y + 0.5)

    x = left
    for transistor in row.transistors:
        name = f"{pcell}_w{size_name(transistor.finger)}_l{size_name(transistor.length)}_nf{transistor.fingers}"
        cell = kit.cell(pcell, name, w=f"{transistor.finger * transistor.fingers:.4f}u",
                        l=f"{transistor.length:g}u", ng=transistor.fingers)
        strips = [box for box in layer_boxes(cell, METAL1) if abs(box[3] - box[1] - transistor.finger) < 1e-3]
        gates = layer_boxes(cell, GATPOLY)
        active = max(layer_boxes(cell, ACTIV), key=lambda box: box[2] - box[0])
        if len(strips) != transistor.fingers + 1 or len(gates) != transistor.fingers:
            raise RuntimeError(f"{name} came out with {len(strips)} strips and {len(gates)} gates")
        origin = x - active[0]
        drawing.place(cell, origin, active_bottom)
        transistor.strip_x = [origin + (strip[0] + strip[2]) / 2 for strip in strips]
        transistor.gate_span = (origin + gates[0][0], origin + gates[-1][2])
        for net, center in zip(transistor.strips, transistor.strip_x):
            low, high = track_y[net] - track_width(net) / 2, track_y[net] + track_width(net) / 2
            drawing.box(METAL1, center - STRIP_WIDTH / 2, low, center + STRIP_WIDTH / 2,
                        active_bottom + min(0.15, transistor.finger / 2))
            drawing.cuts(VIA1, center - STRIP_WIDTH / 2, low, center + STRIP_WIDTH / 2, high, side=0.03)
        x += active[2] - active[0] + UNIT_GAP
    row.right = x - UNIT_GAP
    for net in below:
        xs = [x for transistor in row.transistors for x, strip in zip(transistor.strip_x, transistor.strips)
              if strip == net]
        drawing.box(METAL2, min(xs) - 0.3, track_y[net] - track_width(net) / 2,
                    max(xs) + 0.3, track_y[net] + track_width(net) / 2)
        drawing.wire(net, METAL2, track_y[net], track_width(net), min(xs))

    # gate straps, contacted along their length, and risers; a gate on the rail rises to the tie
    tallest = max(transistor.finger for transistor in row.transistors)
    above = []
    for transistor in row.transistors:
        if transistor.gate != rail and transistor.gate not in above:
            above.append(transistor.gate)
    y = active_bottom + tallest + 1.0
    for net in above:
        track_y[f"gate {net}"] = y + track_width(net) / 2
        y += track_width(net) + TRACK_SPACE
    tie_bottom = snap(y + 0.4)
    for transistor in row.transistors:
        x0, x1 = transistor.gate_span
        top = active_bottom + transistor.finger
        drawing.box(GATPOLY, x0, top + 0.10, x1, top + 0.56)
        drawing.cuts(CONT, x0, top + 0.23, x1, top + 0.53)
        drawing.box(METAL1, x0, top + 0.25, x1, top + 0.51)
        transistor.riser = snap((x0 + x1) / 2)
        if transistor.gate == rail:
            end = tie_bottom + 0.3
        else:
            end = track_y[f"gate {transistor.gate}"] + track_width(transistor.gate) / 2
        drawing.box(METAL1, transistor.riser - STRIP_WIDTH / 2, top + 0.25, transistor.riser + STRIP_WIDTH / 2, end)
    for net in above:
        y, half = track_y[f"gate {net}"], track_width(net) / 2
        xs = [transistor.riser for transistor in row.transistors if transistor.gate == net]
        for riser in xs:
            drawing.cuts(VIA1, riser - STRIP_WIDTH / 2, y - half, riser + STRIP_WIDTH / 2, y + half, side=0.03)
        drawing.box(METAL2, min(xs) - 0.3, y - half, max(xs) + 0.3, y + half)
        drawing.wire(net, METAL2, y, track_width(net), min(xs))

    # ntap1 is 1 um high for NBL.a
    width = snap(row.right - left)
    tie_name, tie_height = ("ptap1", 0.8) if row.kind == "nmos" else ("ntap1", 1.0)
    tie = kit.cell(tie_name, f"{tie_name}_w{size_name(width)}", w=f"{width:.3f}u", l=f"{tie_height}u")
    drawing.place(tie, left, tie_bottom)
    metal = layer_boxes(tie, METAL1)
    x0, y0 = left + min(box[0] for box in metal), tie_bottom + min(box[1] for box in metal)
    x1, y1 = left + max(box[2] for box in metal), tie_bottom + max(box[3] for box in metal)
    drawing.cuts(VIA1, x0, y0, x1, y1)
    drawing.box(METAL2, x0 - 0.3, y0, x1, y1)
    drawing.wire(rail, METAL2, (y0 + y1) / 2, y1 - y0, x0)
    return snap(tie_bottom + tie_height + ROW_GAP)


def draw_capacitor(drawing, kit, device, left, bottom):
    # top plate out below the MIM, bottom plate out to the right, both on Metal4 to the trunks
    top_net, bottom_net = device.nets
    cell = kit.cell("cmim", f"cmim_w{size_name(device.w)}_l{size_name(device.l)}",
                    w=f"{device.w:g}u", l=f"{device.l:g}u")
    mim = layer_boxes(cell, MIM)[0]
    width, height = mim[2] - mim[0], mim[3] - mim[1]
    drawing.place(cell, left - mim[0], bottom - mim[1])

    # TopMetal1 covers the MIM with 0.6 um to spare on every side, because an edge of TopMetal1
    # nearer than that to the MIM's edge breaks MIM.e even where the two overlap
    island = (left + width - 4.0, bottom - 3.6, left + width + 0.6, bottom - 1.6)
    drawing.box(TOP_METAL1, left - 0.6, island[1], left + width + 0.6, bottom + height + 0.6)
    drawing.box(METAL5, *island)
    drawing.cuts(TOP_VIA1, *island)
    drawing.box(METAL4, *island)
    drawing.cuts(VIA4, *island)
    drawing.wire(top_net, METAL4, (island[1] + island[3]) / 2, track_width(top_net) * 1.5, island[2] - 0.5)

    middle = bottom + height / 2
    pad = (left + width + 0.5, middle - 1.0, left + width + 2.6, middle + 1.0)
    drawing.box(METAL5, *pad)
    drawing.box(METAL4, *pad)
    drawing.cuts(VIA4, *pad)
    drawing.wire(bottom_net, METAL4, middle, track_width(bottom_net) * 1.5, pad[2] - 0.5)
    return snap(bottom + height + 0.6), snap(pad[2])


def draw_resistor(drawing, kit, device, left, bottom):
    # a vertical rppd whose two end contacts step up to Metal4 pads, wired to the trunks on Metal4
    first_net, second_net, _ = device.nets
    cell = kit.cell("rppd", f"rppd_w{size_name(device.w)}_l{size_name(device.l)}",
                    w=f"{device.w:g}u", l=f"{device.l:g}u")
    ends = sorted(layer_boxes(cell, METAL1), key=lambda box: box[1])
    if len(ends) != 2:
        raise RuntimeError(f"the rppd PCell came out with {len(ends)} Metal1 shapes, not two end contacts")
    origin_y = bottom - ends[0][1] + 1.2
    drawing.place(cell, left, origin_y)
    right = left
    for net, (x0, y0, x1, y1), outward in ((first_net, ends[0], -1), (second_net, ends[1], 1)):
        x0, x1 = left + x0, left + x1
        y0, y1 = origin_y + y0, origin_y + y1
        # the contact row is 0.3 um high, so Metal1 runs 1 um outward to a landing of its own
        landing = (y0 - 1.0, y0) if outward < 0 else (y1, y1 + 1.0)
        drawing.box(METAL1, x0, min(y0, landing[0]), x1, max(y1, landing[1]))
        for layer in (VIA1, VIA2, VIA3):
            drawing.cuts(layer, x0, landing[0], x1, landing[1])
        for layer in (METAL2, METAL3, METAL4):
            drawing.box(layer, x0, landing[0], x1, landing[1])
        drawing.wire(net, METAL4, (landing[0] + landing[1]) / 2, track_width(net), x1 - 0.3)
        right = max(right, x1)
    top = origin_y + ends[1][3] + 1.0
    return snap(top + 0.6), snap(right)


def place_trunks(drawing, ports, nets, left):
    # one Metal3 trunk per net in a channel, ports first; returns the channel's right edge
    x = left
    for net in [net for net in ports if net in nets] + sorted(nets - set(ports)):
        drawing.trunk_x[net] = snap(x + trunk_width(net) / 2)
        x += trunk_width(net) + TRUNK_SPACE
    return snap(x)


def draw_trunks(drawing, ports, top):
    if missing := [net for net in ports if net not in drawing.wires]:
        raise ValueError(f"no device of the core reaches the ports {', '.join(missing)}")
    for net, wires in drawing.wires.items():
        half, center = trunk_width(net) / 2, drawing.trunk_x[net]
        low = min(y - width / 2 for _, y, width, _ in wires) - 0.1
        high = max(y + width / 2 for _, y, width, _ in wires) + 0.1
        if net in ports:
            high = max(high, top)
        drawing.box(METAL3, center - half, low, center + half, high)
        for layer, y, width, end in wires:
            drawing.box(layer, min(center - half, end), y - width / 2, max(center + half, end), y + width / 2)
            drawing.cuts(VIA2 if layer == METAL2 else VIA3, center - half, y - width / 2, center + half, y + width / 2)
        if net in ports:
            drawing.cell.add(gdstk.Label(net, (center, snap(high - 0.5)), layer=METAL3_LABEL[0],
                                         texttype=METAL3_LABEL[1]))


def floorplan(devices):
    # rows from the bottom: nmos pair, nmos mirrors, nmos cascodes and switches, output stage, then pmos up to its pair
    d = devices
    nmos_pair_lower, nmos_pair_upper = quad(d["xin.xmn1"], d["xin.xmn2"])
    pmos_pair_lower, pmos_pair_upper = quad(d["xin.xmp1"], d["xin.xmp2"])

    # chopper switches alternate straight and crossed, so the pair on one folding node is a
    # shifted copy of the pair on the other
    def chopper(kind):
        return [single(d[f"xch.xm{kind}{phase}{side}"]) for side in "12" for phase in "sc"]

    nmos = [
        Row("nmos", nmos_pair_lower),
        Row("nmos", nmos_pair_upper),
        Row("nmos", [single(d["xin.xmncd"]), single(d["xin.xmnt"]), interdigitated(d["xsum.xmn3"], d["xsum.xmn4"])]),
        Row("nmos", [single(d["xsum.xmnmd"]), single(d["xsum.xmnmr"]), single(d["xsum.xmncr"]), single(d["xsum.xmn5"]),
                     single(d["xsum.xmn6"]), *chopper("n")]),
        Row("nmos", [single(d["xout.xmno"]), single(d["xout.xmncl"]), single(d["xsum.xmn8d"]), single(d["xsum.xmn8"]), single(d["xsum.xmn7"]),
                     single(d["xsum.xmn7d"]), single(d["xsum.xmn10"]), single(d["xsum.xmn9"])]),
    ]
    pmos = [
        Row("pmos", [single(d["xout.xmpo"]), single(d["xout.xmpcl"]), single(d["xsum.xmp8"]), single(d["xsum.xmp7"]),
                     single(d["xsum.xmp10"]), single(d["xsum.xmp9"])]),
        Row("pmos", [single(d["xsum.xmpnf"]), single(d["xsum.xmpmr"]), single(d["xsum.xmpcr"]), single(d["xsum.xmp5"]), single(d["xsum.xmp6"])]),
        Row("pmos", [single(d["xsum.xmptd"]), interdigitated(d["xsum.xmp3"], d["xsum.xmp4"]), *chopper("p")]),
        Row("pmos", [single(d["xin.xmptd"]), single(d["xin.xmpt"]), single(d["xin.xmpc"])]),
        Row("pmos", pmos_pair_lower),
        Row("pmos", pmos_pair_upper),
    ]
    capacitors = [d["xsum.xcncas"], d["xout.xcc2"], d["xout.xcc1"], d["xsum.xcpcas"]]
    resistors = [d["xout.xrz"]]
    return nmos, pmos, capacitors, resistors


def check_drawn(devices, rows, capacitors, resistors):
    # every device once at its full width, with its body on its row's rail
    width = {name: 0.0 for name in devices}
    for transistor in (transistor for row in rows for transistor in row.transistors):
        for name, fingers in transistor.counts.items():
            width[name] += fingers * transistor.finger
    for passive in capacitors + resistors:
        width[passive.name] += passive.w
    for device in devices.values():
        if abs(width[device.name] - device.w) > 0.01 * device.w:
            raise ValueError(f"{device.name} is drawn {width[device.name]:g} um wide, not {device.w:g} um")
        if device.model == "rppd" and device.nets[2] != "vss":
            raise ValueError(f"{device.name} has its body on {device.nets[2]}, not on the substrate's vss")
        if device.model not in ("cap_cmim", "rppd") and device.nets[3] != RAILS[device.kind]:
            raise ValueError(f"{device.name} has its body on {device.nets[3]}, not {RAILS[device.kind]}")


def build(output):
    ports, devices = read_devices()
    nmos, pmos, capacitors, resistors = floorplan(devices)
    check_drawn(devices, nmos + pmos, capacitors, resistors)
    library = gdstk.Library(TOP)
    top = gdstk.Cell(TOP)
    library.add(top)
    kit = Kit(library)
    drawing = Drawing(top)

    # capacitors in a column at the left, then the trunk channel, then the rows
    y, cap_right = 3.6, 0.0
    for capacitor in capacitors:
        high, right = draw_capacitor(drawing, kit, capacitor, 0.0, y)
        y, cap_right = high + CAP_GAP, max(cap_right, right)
    for resistor in resistors:
        high, right = draw_resistor(drawing, kit, resistor, 0.0, y)
        y, cap_right = high + CAP_GAP, max(cap_right, right)
    nets = {net for device in devices.values() for net in device.nets}
    left = snap(place_trunks(drawing, ports, nets, snap(cap_right + 1.5)) + 1.0)

    y = 0.0
    for row in nmos:
        y = draw_row(drawing, kit, row, left, y)
    well_bottom = y = snap(y + WELL_GAP)
    for row in pmos:
        y = draw_row(drawing, kit, row, left, y)
    right = max(row.right for row in nmos + pmos)
    drawing.box(NWELL, left - 1.0, well_bottom, right + 1.0, y + 0.2)
    drawing.box(THICK_OXIDE, left - 1.0, -0.2, right + 1.0, y + 0.4)
    draw_trunks(drawing, ports, y)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{TOP}: {x1 - x0:.1f} um by {y1 - y0:.1f} um, {len(devices)} devices, {output}")


def main():
    parser = argparse.ArgumentParser(description="draw the allrail core from its netlists")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / f"{TOP}.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
