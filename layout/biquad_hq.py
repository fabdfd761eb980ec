"""Layout of biquad_hq from the kit's PCells, sized from circuits/gm_cell.sp and circuits/biquad_hq.sp."""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

Device = namedtuple("Device", "name nodes model params")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25

# via stack: (cut, lower, upper, cut size, lower pad, upper pad)
CUTS = [
    ("Cont", "GatPoly", "Metal1", 0.16, 0.30, 0.40),
    ("Via1", "Metal1", "Metal2", 0.19, 0.40, 0.40),
    ("Via2", "Metal2", "Metal3", 0.19, 0.40, 0.40),
    ("Via3", "Metal3", "Metal4", 0.19, 0.40, 0.40),
    ("Via4", "Metal4", "Metal5", 0.19, 0.40, 0.62),
    ("TopVia1", "Metal5", "TopMetal1", 0.42, 0.62, 1.64),
]
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# MOS rows
UNIT_GAP = 0.8          # between device units in a row
GROUP_GAP = 2.0         # between interdigitated groups in one well
WELL_GAP = 4.0          # between actives of wells on different rails
TAP_GAP = 0.8           # active to tap
TAP_HEIGHT = 1.0
CONTACT_PITCH = 0.38    # added to L for the source/drain pitch of the kit's MOS PCells
BAR = (0.45, 0.75)      # gate poly bar beyond the active
GATE_Y = 0.6
DRAIN_Y = -0.25
WIRE = 0.3
TRACK_PITCH = 1.5
TRACK_WIDTH = 0.4
CHANNEL_MARGIN = 1.6

# MIM
PLATE_MARGIN = 0.6      # Metal5 around MIM in the kit's cmim
ISLAND = 0.62           # Metal5 landing of a TopVia1
ISLAND_SPACE = 0.3
CAP_GAP = 2.5
TOP_WIDTH = 1.64        # narrowest TopMetal1
CAP_ROW_GAP = 1.0
BUS_PITCH = 1.4
BUS_WIDTH = 0.4
RAIL_STRAP = 2.0


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not found:
        raise ValueError(f"unreadable size {text!r}")
    return float(found[1]) * scale.get(found[2], 1e6)


def subcircuit(path, name):
    """Ports and devices of one .subckt, with continuation lines joined and comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            return ports, devices
        elif inside and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], nodes[:-1], nodes[-1], params))
    raise ValueError(f"{path} has no subcircuit {name}")


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1, purpose=0):
        number = LAYERS[layer][0]
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(number, purpose)).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, bottom, top, x, y):
        """Cuts and pads from layer bottom up to layer top at one point."""
        low, high = STACK.index(bottom), STACK.index(top)
        for cut, lower, upper, size, lower_pad, upper_pad in CUTS:
            if low <= STACK.index(lower) < high:
                self.square(lower, x, y, lower_pad)
                self.square(cut, x, y, size)
                self.square(upper, x, y, upper_pad)

    def vertical(self, layer, x, y0, y1, width=WIRE):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, layer, y, x0, x1, width=WIRE):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def pcell(self, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        return device

    def label(self, layer, text, x, y, width=0.4):
        number = LAYERS[layer][0]
        self.square_on(number, PIN, x, y, width)
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(pya.DText(text, snap(x), snap(y)))

    def square_on(self, number, purpose, x, y, size):
        self.cell.shapes(self.layout.layer(number, purpose)).insert(
            pya.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2)))


# MOS groups

class Mos:
    """One transistor of gm_cell, cut into units of two fingers (one where ng is odd)."""

    def __init__(self, device):
        self.device = device
        self.drain, self.gate, self.source, self.bulk = device.nodes
        self.kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[device.model]
        self.length = microns(device.params["l"])
        fingers = int(device.params.get("ng", "1"))
        self.fingers = 2 if fingers % 2 == 0 else 1
        self.units = fingers // self.fingers
        self.finger_width = microns(device.params["w"]) / fingers
        if abs(snap(self.finger_width) - self.finger_width) > 1e-6:
            raise ValueError(f"{device.name}: finger width {self.finger_width:.4f} um is off the 5 nm grid")
        self.pitch = self.length + CONTACT_PITCH
        self.width = self.fingers * self.pitch + 0.3

    def params(self):
        return {"w": f"{snap(self.finger_width * self.fingers):.3f}u", "l": f"{self.length:.3f}u", "ng": str(self.fingers)}


def interleave(first, second):
    """Units of two matched devices in ABBA order, each device a run of its own units."""
    order = []
    for number in range(max(first.units, second.units)):
        pair = [first, second] if number % 2 == 0 else [second, first]
        order += [mos for mos in pair if sum(unit is mos for unit in order) < mos.units]
    return order


class Row:
    """Units facing one channel: NMOS below it (side +1) or PMOS above it (side -1)."""

    def __init__(self, canvas, edge, side, depth, tracks, riser, reach):
        self.canvas, self.edge, self.side, self.depth = canvas, edge, side, depth
        self.tracks, self.riser, self.reach = tracks, riser, reach

    def y(self, local):
        return self.edge + self.side * local

    def group(self, x, first, second):
        """An interdigitated pair with a dummy at each end; returns the x after it."""
        for mos in [None, *interleave(first, second), None]:
            x = self.unit(x, mos or first, dummy=mos is None) + UNIT_GAP
        return x

    def unit(self, x, mos, dummy):
        height = mos.finger_width
        self.canvas.pcell(mos.kind, mos.params(), x, self.edge - height if self.side > 0 else self.edge)
        rail_top = -(self.depth + TAP_GAP)
        for stripe in range(mos.fingers + 1):
            centre = x + 0.15 + stripe * mos.pitch
            if dummy or stripe % 2 == 0:
                self.canvas.box("Metal1", centre - 0.08, self.y(-height), centre + 0.08, self.y(rail_top - TAP_HEIGHT / 2))
            else:
                self.riser_to(centre, DRAIN_Y, mos.drain, "Metal1")

        # gate poly joined by a bar with its contact over the first stripe
        for finger in range(mos.fingers):
            left = x + 0.34 + finger * mos.pitch
            self.canvas.box("GatPoly", left, self.y(0), left + mos.length, self.y(BAR[1]))
        self.canvas.box("GatPoly", x, self.y(BAR[0]), x + 0.34 + (mos.fingers - 1) * mos.pitch + mos.length, self.y(BAR[1]))
        self.canvas.stack("GatPoly", "Metal1", x + 0.15, self.y(GATE_Y))
        if dummy:
            self.canvas.box("Metal1", x + 0.07, self.y(0), x + 0.23, self.y(GATE_Y))
        else:
            self.riser_to(x + 0.15, GATE_Y, mos.gate, "Metal1")
        return x + mos.width

    def riser_to(self, x, local, net, bottom):
        """From a pad on the device up the riser layer to the net's channel track."""
        self.canvas.stack(bottom, self.riser, x, self.y(local))
        track = self.tracks[net]
        self.reach[net] = max(self.reach.get(net, x), x)
        self.canvas.vertical(self.riser, x, self.y(local), track)
        self.canvas.stack(*sorted([self.riser, "Metal3"], key=STACK.index), x, track)

    def tap(self, kind, x0, x1):
        """Tap strip and rail beyond the deepest unit; returns the rail's centre y."""
        bottom = -(self.depth + TAP_GAP + TAP_HEIGHT)
        y0 = self.y(bottom) if self.side > 0 else self.y(bottom + TAP_HEIGHT)
        self.canvas.pcell(kind, {"w": f"{snap(x1 - x0):.3f}u", "l": f"{TAP_HEIGHT:.3f}u"}, x0, y0)
        self.canvas.box("Metal1", x0, y0 + 0.03, x1, y0 + TAP_HEIGHT - 0.03)
        return y0 + TAP_HEIGHT / 2


def gm_cell_layout(layout, devices):
    """Devices and wiring of one gm_cell. Returns its cell and where its tracks, rails and straps lie."""
    cell = layout.create_cell("gm_cell")
    canvas = Canvas(layout, cell)
    mos = {device.name: Mos(device) for device in devices if device.model.startswith("sg13_hv")}
    caps = [device for device in devices if device.model == "cap_cmim"]
    pairs = [(1, 2), (3, 6), (4, 5)]

    # outputs on the outer tracks, so that they run apart once the short input tracks end
    outputs = list(dict.fromkeys(item.drain for item in mos.values()))
    inputs = [net for net in dict.fromkeys(item.gate for item in mos.values()) if net not in outputs]
    nets = [outputs[0], *inputs, *outputs[1:]]
    tracks = {net: CHANNEL_MARGIN + number * TRACK_PITCH for number, net in enumerate(nets)}
    pmos_edge = CHANNEL_MARGIN * 2 + (len(nets) - 1) * TRACK_PITCH

    def device(kind, number):
        return mos[f"XM{kind}{number}"]

    # NMOS, all on one substrate rail
    reach = {}
    depth = max(device("N", number).finger_width for pair in pairs for number in pair)
    nrow = Row(canvas, 0.0, +1, depth, tracks, "Metal2", reach)
    x = 0.0
    for first, second in pairs:
        x = nrow.group(x, device("N", first), device("N", second)) + GROUP_GAP - UNIT_GAP
    n_end = x - GROUP_GAP
    vssa = device("N", 1).source
    n_rail = nrow.tap("ptap1", -0.5, n_end + 0.5)

    # PMOS, one well for each rail
    depth = max(device("P", number).finger_width for pair in pairs for number in pair)
    prow = Row(canvas, pmos_edge, -1, depth, tracks, "Metal4", reach)
    wells = {}
    for first, second in pairs:
        wells.setdefault(device("P", first).source, []).append((first, second))
    x, p_rails = 0.0, {}
    for rail, members in wells.items():
        start = x
        for first, second in members:
            x = prow.group(x, device("P", first), device("P", second)) + GROUP_GAP - UNIT_GAP
        end = x - GROUP_GAP
        centre = prow.tap("ntap1", start - 0.5, end + 0.5)
        top = centre + TAP_HEIGHT / 2 + 0.8
        canvas.box("NWell", start - 1.2, pmos_edge - 0.62, end + 1.2, top)
        p_rails[rail] = (start - 0.5, end + 0.5, centre)
        x = end + WELL_GAP
    p_end = x - WELL_GAP

    # rail straps: the substrate and the first well's rail on the left, the others on the right
    strap_x = {vssa: -2.0 - RAIL_STRAP * 1.5}
    left_rail = next(iter(p_rails))
    strap_x[left_rail] = -1.5 - RAIL_STRAP / 2
    right = max(n_end, p_end) + 2.0
    for rail in p_rails:
        if rail not in strap_x:
            strap_x[rail] = right + RAIL_STRAP / 2
            right += RAIL_STRAP + 1.0
    low = n_rail - TAP_HEIGHT
    high = max(centre for _, _, centre in p_rails.values()) + TAP_HEIGHT
    for rail, x_strap in strap_x.items():
        canvas.vertical("Metal2", x_strap, low, high, RAIL_STRAP)
    canvas.box("Metal1", strap_x[vssa] - RAIL_STRAP / 2, n_rail - 0.47, -0.5, n_rail + 0.47)
    strap_via(canvas, strap_x[vssa], n_rail)
    for rail, (x0, x1, centre) in p_rails.items():
        if strap_x[rail] < x0:
            canvas.box("Metal1", strap_x[rail] - RAIL_STRAP / 2, centre - 0.47, x0, centre + 0.47)
        else:
            canvas.box("Metal1", x1, centre - 0.47, strap_x[rail] + RAIL_STRAP / 2, centre + 0.47)
        strap_via(canvas, strap_x[rail], centre)

    # feedthrough capacitors left of the straps, where the tracks leave for the buses
    x = min(strap_x.values()) - RAIL_STRAP / 2 - 1.5 - sum(feedthrough_pitch(cap) for cap in caps)
    track_start = x - 0.5
    for cap in caps:
        reach_cap = feedthrough(canvas, cap, x, tracks)
        for net in cap.nodes:
            reach[net] = max(reach.get(net, track_start), reach_cap[net])
        x = reach_cap["next"]
    for net, y in tracks.items():
        canvas.horizontal("Metal3", y, track_start, reach[net] + 0.2, TRACK_WIDTH)

    return cell, {"tracks": tracks, "straps": strap_x, "low": low, "high": high, "left": track_start,
                  "rows": (-0.5, max(n_end, p_end) + 0.5)}


def strap_via(canvas, x, y):
    for dx in (-0.5, 0.0, 0.5):
        for dy in (-0.25, 0.25):
            canvas.square("Via1", x + dx, y + dy, 0.19)


def feedthrough_pitch(cap):
    return microns(cap.params["w"]) + 2 * PLATE_MARGIN + ISLAND_SPACE + ISLAND + CAP_GAP


def feedthrough(canvas, cap, x, tracks):
    """One feedthrough cmim over the channel, plates dropped to their tracks; returns the x after it."""
    top, bottom = cap.nodes
    side = microns(cap.params["w"])
    length = microns(cap.params["l"])
    middle = sum(tracks.values()) / len(tracks)
    y = middle - length / 2
    mim_x = x + PLATE_MARGIN
    canvas.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{length:.3f}u"}, mim_x, y)
    canvas.stack("Metal3", "Metal5", x + PLATE_MARGIN - ISLAND / 2, tracks[bottom])
    island = top_plate(canvas, mim_x, mim_x + side, tracks[top])
    canvas.stack("Metal3", "TopMetal1", island, tracks[top])
    return {bottom: x + PLATE_MARGIN - ISLAND / 2, top: island, "next": x + feedthrough_pitch(cap)}


def top_plate(canvas, mim_left, mim_right, y):
    """A TopMetal1 strap from the middle of a MIM out past its bottom plate; returns the x of its landing."""
    island = mim_right + PLATE_MARGIN + ISLAND_SPACE + ISLAND / 2
    canvas.horizontal("TopMetal1", y, (mim_left + mim_right) / 2, island + TOP_WIDTH / 2, TOP_WIDTH)
    return island


# capacitor array

def capacitor_array(canvas, caps, x0, y0, rail, apart=()):
    """Unit caps in a common-centroid core inside a ring of dummies, the nets in apart on the outer buses of their
    channel. Returns the column buses as (net, x, lowest y, highest y)."""
    sides = {(microns(cap.params["w"]), microns(cap.params["l"])) for cap in caps}
    if len(sides) != 1:
        raise ValueError(f"the array needs one unit size, found {sorted(sides)}")
    width, height = sides.pop()
    core = math.ceil(math.sqrt(len(caps)))
    size = core + 2
    centre = (size - 1) / 2

    # the smaller capacitor takes the middle of the middle column, the larger one the rest
    by_value = {}
    for cap in caps:
        by_value.setdefault(re.sub(r"U\d+$", "", cap.name), []).append(cap)
    groups = sorted(by_value.values(), key=len)
    cells = [(column, row) for column in range(1, size - 1) for row in range(1, size - 1)]
    cells.sort(key=lambda place: (abs(place[0] - centre) * 4 + abs(place[1] - centre), place[1], place[0]))
    placed = {}
    for group in groups:
        free = [place for place in cells if place not in placed]
        places = _symmetric_pick(free, len(group), centre)
        # alternate plate orientation over the places, each way round in balance
        forward = [cap for cap in group if cap.nodes == group[0].nodes]
        reverse = [cap for cap in group if cap.nodes != group[0].nodes]
        order = sorted(places, key=lambda place: (place[1], place[0]))
        for number, place in enumerate(order):
            use_forward = (number % 2 == 0 and forward) or not reverse
            placed[place] = (forward if use_forward else reverse).pop(0)

    columns = {}
    for column in range(size):
        used = []
        for row in range(size):
            cap = placed.get((column, row))
            for net in (cap.nodes if cap else [rail]):
                if net not in used:
                    used.append(net)
        ends = [net for net in apart if net in used]
        middle = sorted((net for net in used if net not in ends), key=lambda net: net != rail)
        columns[column] = ends[:1] + middle + ends[1:]

    plate_w, plate_h = width + 2 * PLATE_MARGIN, height + 2 * PLATE_MARGIN
    x = x0
    buses = []
    for column in range(size):
        edge = x + plate_w
        bus_x = {net: edge + 1.2 + BUS_PITCH * number + BUS_WIDTH / 2 for number, net in enumerate(columns[column])}
        reach = {}
        for row in range(size):
            y = y0 + row * (plate_h + CAP_ROW_GAP)
            cap = placed.get((column, row))
            top, bottom = cap.nodes if cap else (rail, rail)
            canvas.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x + PLATE_MARGIN, y + PLATE_MARGIN)
            upper = y + PLATE_MARGIN + height * 0.75
            lower = y + PLATE_MARGIN + height * 0.25
            island = top_plate(canvas, x + PLATE_MARGIN, x + PLATE_MARGIN + width, upper)
            canvas.stack("Metal3", "TopMetal1", island, upper)
            canvas.horizontal("Metal3", upper, island, bus_x[top] + 0.2, BUS_WIDTH)
            canvas.stack("Metal3", "Metal4", bus_x[top], upper)
            canvas.stack("Metal3", "Metal5", edge - ISLAND / 2, lower)
            canvas.horizontal("Metal3", lower, edge - ISLAND / 2, bus_x[bottom] + 0.2, BUS_WIDTH)
            canvas.stack("Metal3", "Metal4", bus_x[bottom], lower)
            for net, y in ((top, upper), (bottom, lower)):
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))
        for net, bus in bus_x.items():
            buses.append((net, bus, *reach[net]))
        x = edge + 1.2 + BUS_PITCH * len(columns[column]) + 0.4
        x = max(x, edge + 2.4)
    return buses, placed, x


def _symmetric_pick(free, count, centre):
    """count places from free, nearest the centre first, taken in point-symmetric pairs."""
    chosen = []
    for place in free:
        if len(chosen) == count or place in chosen:
            continue
        mirror = (int(2 * centre - place[0]), int(2 * centre - place[1]))
        if mirror == place:
            chosen.append(place)
        elif count - len(chosen) >= 2 and mirror in free and mirror not in chosen:
            chosen += [place, mirror]
    for place in free:
        if len(chosen) < count and place not in chosen:
            chosen.append(place)
    return chosen


# top level

def build(output):
    ports, devices = subcircuit(ROOT / "circuits/biquad_hq.sp", "biquad_hq")
    cell_ports, cell_devices = subcircuit(ROOT / "circuits/gm_cell.sp", "gm_cell")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("biquad_hq")
    canvas = Canvas(layout, top)
    gm, where = gm_cell_layout(layout, cell_devices)
    array = layout.create_cell("cap_array")

    cells = [device for device in devices if device.model == "gm_cell"]
    caps = [device for device in devices if device.model == "cap_cmim"]
    outputs, rail = ports[2:4], ports[-1]
    tracks = where["tracks"]
    rails = dict(zip(cell_ports, cells[0].nodes))
    for device in cells:
        if any(rails[port] != net for port, net in zip(cell_ports, device.nodes) if port in where["straps"]):
            raise ValueError(f"{device.name} takes other rails than {cells[0].name}")

    # capacitor array at the bottom; the C2 column's buses run straight up to the cells on the C2 node
    array_buses, placed, width = capacitor_array(Canvas(layout, array), caps, 0.0, 0.0, rail, outputs)
    top.insert(pya.DCellInstArray(array.cell_index(), pya.DTrans(0, 0)))
    array_top = max(high for *_, high in array_buses)
    straight = {}
    for net in outputs:
        candidates = [x for name, x, *_ in array_buses if name == net]
        if candidates:
            straight[net] = min(candidates, key=lambda x: abs(x - width / 2))

    # signal buses: the C2 nodes over their column, the others further right
    cells.sort(key=lambda device: -len(set(outputs) & set(device.nodes)))
    bus_nets = list(dict.fromkeys(net for device in cells for net in device.nodes[:4]))
    bus_x = dict(straight)
    x = max(bus_x.values(), default=width / 2) + 2.0
    for net in bus_nets:
        if net not in bus_x:
            bus_x[net] = x
            x += 2.0
    shift = x - where["left"]

    # feed lines over the array, one per net
    feed_nets = list(dict.fromkeys(name for name, *_ in array_buses))
    feed_nets.sort(key=lambda net: (net == rail, net in outputs))
    feed_y = {net: array_top + 3.0 + number * 2.0 for number, net in enumerate(feed_nets)}
    strap_rail = shift + where["straps"][next(port for port, net in rails.items() if net == rail)]
    span = {}
    for net, x_bus, low, high in array_buses:
        canvas.vertical("Metal4", x_bus, low - 0.2, feed_y[net] + 0.2, BUS_WIDTH)
        canvas.stack("Metal3", "Metal4", x_bus, feed_y[net])
    for net, y in feed_y.items():
        ends = [x_bus for name, x_bus, *_ in array_buses if name == net]
        ends.append(strap_rail if net == rail else bus_x[net])
        if max(ends) > min(ends):
            canvas.horizontal("Metal3", y, min(ends) - 0.3, max(ends) + 0.3, TRACK_WIDTH)
        if net == rail:
            canvas.stack("Metal2", "Metal3", strap_rail, y)
        else:
            canvas.stack("Metal3", "Metal4", bus_x[net], y)
            span.setdefault(net, []).append(y)

    # transconductors stacked over the feed, those on the C2 node at the bottom
    pitch = where["high"] - where["low"] + 3.0
    base = max(feed_y.values()) + 3.0 - where["low"]
    for number, device in enumerate(cells):
        y = base + number * pitch
        top.insert(pya.DCellInstArray(gm.cell_index(), pya.DTrans(snap(shift), snap(y))))
        mapping = dict(zip(cell_ports, device.nodes))
        for port, track in tracks.items():
            net = mapping[port]
            canvas.horizontal("Metal3", y + track, bus_x[net] - 0.3, shift + where["left"] + 0.5, TRACK_WIDTH)
            canvas.stack("Metal3", "Metal4", bus_x[net], y + track)
            span.setdefault(net, []).append(y + track)
    stack_top = base + (len(cells) - 1) * pitch + where["high"]

    # signal buses, each as long as its connections
    for net, x_bus in bus_x.items():
        canvas.vertical("Metal4", x_bus, min(span[net]) - 0.3, max(span[net]) + 0.3, BUS_WIDTH if net in straight else 0.6)
        if net in ports:
            canvas.label("Metal4", net, x_bus, max(span[net]))

    # rail straps through the stack
    for port, x_strap in where["straps"].items():
        net = rails[port]
        low = feed_y[rail] - 1.5 if net == rail else base + where["low"]
        canvas.vertical("Metal2", shift + x_strap, low, stack_top, RAIL_STRAP)
        canvas.label("Metal2", net, shift + x_strap, stack_top - 1.0)

    # thick oxide over every MOS
    canvas.box("ThickGateOx", shift + where["rows"][0] - 1.0, base + where["low"] - 1.0,
               shift + where["rows"][1] + 1.0, stack_top + 1.0)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return placed


if __name__ == "__main__":
    placed = build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/biquad_hq.gds")
    size = max(max(place) for place in placed) + 2
    for row in reversed(range(size)):
        print(" ".join(placed[(column, row)].name[1:3] if (column, row) in placed else "--" for column in range(size)))
