"""Complex pole section layout"""

import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from licpoly.spicevalue import spice_value  # noqa: E402

# Take every size from the schematic
# MOS devices take w, l and ng, resistors w, l and b, and MIM plates w and l from
# the section's own netlist, with its parameters evaluated, so one script draws
# pole1, pole2 and pole3. A MOS is drawn with as many single-finger devices as its
# ng, and LVS compares w and l within 1%.
SECTIONS = ("pole1", "pole2", "pole3")


# Mark a grounded shield track
# A shield track carries the row's supply across the whole row, beside a net
# that must not couple to its neighbours.
SHIELD = "-"

# Name drawing layers
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "Via1": 19, "Via2": 29, "Via3": 49,
    "Via4": 66, "TopVia1": 125, "NWell": 31,
}

# Space the bank's plates
# Plates stand 0.45 um apart, which keeps their top plates 1.64 um apart whatever the
# PCell's TopMetal1 inset, and a main plate's TopMetal1 rises through a 5 um gap in
# the top row.
PLATE_GAP = 0.45
MAIN_GAP = 5.0

# Name the layers that count as device area
DEVICE_LAYERS = {"mim_um2": 36, "active_um2": 1, "poly_resistor_um2": 128}

# Set routing pitches in um
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# Read schematic values
def evaluate(word, scope):
    """Return a parameter's value, a number or a braced expression over the scope."""
    if word.startswith("{") and word.endswith("}"):
        try:
            return float(eval(word[1:-1], {"__builtins__": {}, "sqrt": math.sqrt}, dict(scope)))
        except (NameError, SyntaxError, ZeroDivisionError) as error:
            raise SystemExit(f"pole.py: cannot evaluate {word}: {error}")
    try:
        return spice_value(word)
    except ValueError as error:
        raise SystemExit(f"pole.py: {error}")


def split_parameters(words):
    """Split name=value words into a dictionary."""
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def read_subckt(path, name, given=None):
    """Return the ports of one subcircuit and {instance: (nodes, model, values)}.

    The values are the instance's parameters, evaluated with the subcircuit's defaults,
    the parameters given by the level above, and the .param lines of its body.
    """
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    ports, scope, instances, inside = None, {}, {}, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            scope = {key: evaluate(value, {}) for key, value in split_parameters(words[2:]).items()}
            scope.update(given or {})
        elif not inside:
            continue
        elif keyword == ".ends":
            break
        elif keyword == ".param":
            key, value = " ".join(words[1:]).replace(" ", "").split("=", 1)
            scope[key.lower()] = evaluate(value, scope)
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = {key: evaluate(value, scope) for key, value in split_parameters(words[1:]).items()}
            instances[keyword] = (nodes[:-1], nodes[-1], values)
    if ports is None:
        raise SystemExit(f"pole.py: {path} holds no subcircuit {name}")
    return ports, instances


MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh",
          "cap_cmim": "cmim"}


class Drawing:
    """One cell with helpers for boxes, vias and PCells."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(number, 0) for key, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, side, height=None):
        x, y = snap(x), snap(y)
        height = height or side
        self.box(layer, x - side / 2, y - height / 2, x + side / 2, y + height / 2)

    def pcell(self, name, params, trans):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"pole.py: PCell {name} is missing from SG13_dev")
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return device

    def shapes_of(self, device, trans, layer_number):
        layer = self.layout.find_layer(layer_number, 0)
        if layer is None:
            return []
        return [shape.dbox.transformed(trans) for shape in device.shapes(layer).each()
                if shape.is_box()]


def um(value):
    return f"{snap(value):.3f}u"


def shift(x, y, rotation=0):
    return db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))


# Draw devices
# Each drawer returns the terminals as (net, stub kind, x, y) and the item's extent.
def draw_mos(drawing, kind, width, length, x, y, nets):
    """Draw one single-finger MOS with its gate contact; nets are (d, g, s)."""
    trans = shift(x, y)
    device = drawing.pcell(kind, {"w": um(width), "l": um(length), "ng": 1}, trans)
    columns = sorted(drawing.shapes_of(device, trans, 8), key=lambda b: b.left)
    source, drain = columns[0], columns[-1]
    gate = drawing.shapes_of(device, trans, 5)[0]
    top = max(source.top, drain.top)

    # Contact the gate above the channel
    centre = (gate.left + gate.right) / 2
    contact_y = top + 0.43
    drawing.box("GatPoly", centre - 0.15, gate.top - 0.05, centre + 0.15, contact_y + 0.15)
    drawing.square("Cont", centre, contact_y, 0.16)
    gate_x = drain.center().x + 0.55
    drawing.box("Metal1", centre - 0.13, contact_y - 0.1, gate_x, contact_y + 0.1)

    terminals = [
        (nets[0], "m1", drain.center().x, drain.center().y),
        (nets[1], "m1", gate_x, contact_y),
        (nets[2], "m1", source.center().x, source.center().y),
    ]
    return terminals, db.DBox(x, y, gate_x + 0.145, contact_y + 0.25)


def draw_tap(drawing, kind, x, y, net):
    """Draw one substrate or well tie."""
    side = 0.3 if kind == "ptap1" else 1.0
    drawing.pcell(kind, {"w": um(side), "l": "1u"}, shift(x, y))
    return [(net, "m1", x + side / 2, y + 0.5)], db.DBox(x, y, x + side, y + 1.0)


def draw_resistor(drawing, kind, width, length, bends, x, y, nets):
    """Draw an rppd or rhigh with both heads on top: a straight one lies on its side."""
    if bends % 2 == 0 and bends:
        raise SystemExit("pole.py: give a bent resistor an odd number of bends")
    params = {"w": um(width), "l": um(length), "b": bends, "ps": "0.18u"}
    device = drawing.layout.create_cell(kind, "SG13_dev", params)
    rotation = 90 if bends == 0 else 180
    box = device.bbox().to_dtype(drawing.layout.dbu).transformed(shift(0, 0, rotation))
    trans = shift(x - box.left, y - box.bottom, rotation)
    drawing.cell.insert(db.DCellInstArray(device.cell_index(), trans))
    heads = sorted(drawing.shapes_of(device, trans, 8), key=lambda b: b.center().x)
    terminals = [(net, "m1", head.center().x, head.center().y) for net, head in zip(nets, (heads[0], heads[-1]))]
    return terminals, box.moved(db.DVector(x - box.left, y - box.bottom))


def draw_cmim(drawing, side, x, y, top_net, bottom_net):
    """Draw one MIM plate; its Metal5 reaches 0.6 um past the dielectric."""
    drawing.pcell("cmim", {"w": um(side), "l": um(side)}, shift(x + 0.6, y + 0.6))
    terminals = []
    if top_net is not None:
        terminals.append((top_net, "tm1", x + 0.6 + side / 2, y + side - 0.4))
    if bottom_net is not None:
        terminals.append((bottom_net, "m5", x + 0.31, y + side + 0.6))
    return terminals, db.DBox(x, y, x + side + 1.2, y + side + 1.2)


# Drop terminals onto tracks
def draw_stub(drawing, kind, x, y, track_y):
    """Run a Metal2, Metal5 or TopMetal1 stub from a terminal up to its track, with the vias."""
    # Snap the terminal first: a column centre off the grid would round the via and its
    # enclosure in opposite directions.
    x, y = snap(x), snap(y)
    if kind == "m1":
        drawing.square("Metal1", x, y, 0.29, 0.37)
        drawing.square("Via1", x, y, 0.19)
        low, high = min(y, track_y) - 0.145, max(y, track_y) + 0.145
        if high - low < 0.6:
            low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
        drawing.box("Metal2", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
        drawing.square("Via2", x, track_y, 0.19)
    elif kind == "tm1":
        drawing.box("TopMetal1", x - 0.82, y, x + 0.82, track_y + 0.82)
        drop_to_metal3(drawing, x, track_y, "TopMetal1")
    elif kind == "tm1down":
        drawing.box("TopMetal1", x - 0.82, track_y - 0.82, x + 0.82, y)
        drop_to_metal3(drawing, x, track_y, "TopMetal1")
    elif kind == "m5":
        drawing.box("Metal5", x - 0.31, y, x + 0.31, track_y + 0.31)
        drop_to_metal3(drawing, x, track_y, "Metal5")


def drop_to_metal3(drawing, x, y, start):
    """Stack the vias from TopMetal1 or Metal5 down to a Metal3 track at one point."""
    if start == "TopMetal1":
        drawing.square("TopVia1", x, y, 0.42)
        drawing.square("Metal5", x, y, 0.62)
    drawing.square("Via4", x, y, 0.19)
    drawing.square("Metal4", x, y, 0.4)
    drawing.square("Via3", x, y, 0.19)


class Block:
    """Rows of devices, each with a channel of Metal3 tracks above it, and Metal4 spines on the left.

    A row is (name, kind, items, tracks). Kind n and p rows hold MOS fingers and ties, kind np rows
    both with a gap between them, kind c rows passives and kind f a bank's plate field (see
    draw_field). Items name schematic instances, one finger each; ~NAME is a dummy of NAME's
    size, t a tie to the row's supply, t:NET a tie to NET and | a gap before a new well. The tracks list the channel's nets from the bottom up, with - for a
    shield on the row's supply (vss in c and np rows); each terminal drops straight onto its net's
    track, which runs over the devices in MOS rows and above the row otherwise. Spines list the
    nets that leave their channel, left to right.
    """

    def __init__(self, layout, name, schematic, rows, spines, ports, joined=None, spine_offset=0.0):
        self.drawing = Drawing(layout, name)
        self.schematic = schematic
        self.joined = joined or {}
        self.fingers = {}
        channels = []
        base = 0.0
        for row in rows:
            if row[1] == "f":
                channel = self.draw_field(row, base, channels[-1])
            else:
                channel = self.draw_row(row, base)
            channels.append(channel)
            base = channel["top"] + 1.6
        self.top = base
        self.spine_x = self.draw_spines(channels, spines, ports, spine_offset)
        self.check_fingers()

    def nets_of(self, instance):
        nodes, model, _ = self.schematic[instance]
        return [self.joined.get(node, node) for node in nodes], MODELS[model]

    def size_of(self, instance):
        """Return a device's drawn sizes in um: w, l and ng, w, l and b, or the plate's side."""
        _, model, values = self.schematic[instance]
        kind = MODELS[model]
        if kind in ("nmos", "pmos"):
            return 1e6 * values["w"], 1e6 * values["l"], int(values.get("ng", 1))
        if kind in ("rppd", "rhigh"):
            return 1e6 * values["w"], 1e6 * values["l"], int(values.get("b", 0))
        if abs(values["w"] - values["l"]) > 1e-9:
            raise SystemExit(f"pole.py: {instance} is no square plate")
        return (1e6 * values["w"],)

    def draw_row(self, row, base):
        name, kind, items, tracks = row
        drawing = self.drawing
        supply = "vdd" if kind == "p" else "vss"
        terminals = []
        islands = []
        x = 0.0
        top = base + 1.0

        # Place the items left to right
        for item in items:
            if item == "|":
                x += 2.6
                continue
            if item == "t" or item.startswith("t:"):
                body = item[2:] or supply
                well = kind == "p" or (kind == "np" and body == "vdd")
                found, extent = draw_tap(drawing, "ntap1" if well else "ptap1", x, base, body)
            else:
                found, extent, body = self.draw_item(item.lstrip("~"), kind, x, base,
                                                     supply if item.startswith("~") else None)
                well = kind == "p" or (kind == "np" and self.schematic[item.lstrip("~")][1] == "sg13_lv_pmos")
            terminals += found
            top = max(top, extent.top)
            if well:
                if islands and islands[-1][0] == body:
                    islands[-1][2] = extent.right
                elif islands and islands[-1][2] > extent.left - 2.4:
                    raise SystemExit(f"pole.py: row {name} changes well at {item} without a gap")
                else:
                    islands.append([body, extent.left, extent.right])
            x = extent.right + (1.0 if kind == "c" else 0.45)

        # Draw the wells
        for island in islands:
            drawing.box("NWell", island[1] - 0.5, base - 0.5, island[2] + 0.5, top - 0.25)

        # Run the channel over a MOS row
        # Metal3 clears all that a MOS row draws, so its tracks start at the row's base and
        # a stub runs up or down to its track. A passive row keeps its channel above it,
        # where no plate's Metal5 meets a stub's via pad.
        first = base + 0.2 if kind in ("n", "p", "np") else top + 0.75

        # Drop every terminal onto its track
        ys = {net: first + index * TRACK_PITCH for index, net in enumerate(tracks) if net != SHIELD}
        shields = [(first + index * TRACK_PITCH, supply) for index, net in enumerate(tracks) if net == SHIELD]
        used = {}
        for net, stub, terminal_x, terminal_y in terminals:
            if net not in ys:
                raise SystemExit(f"pole.py: row {name} has no track for net {net}")
            draw_stub(drawing, stub, terminal_x, terminal_y, ys[net])
            used.setdefault(net, []).append(terminal_x)
        unused = [net for net in tracks if net not in used and net != SHIELD]
        if unused:
            raise SystemExit(f"pole.py: row {name} lists unused tracks {unused}")
        print(f"  row {name}: {len(items)} items, {x:.1f} um wide, {len(tracks)} tracks")
        return {"name": name, "ys": ys, "used": used, "shields": shields, "right": x,
                "top": max(top, first + len(tracks) * TRACK_PITCH)}

    def draw_item(self, instance, kind, x, y, dummy_net):
        drawing = self.drawing
        nets, model = self.nets_of(instance)
        size = self.size_of(instance)
        if dummy_net is None:
            self.fingers[instance] = self.fingers.get(instance, 0) + 1
        if model in ("nmos", "pmos"):
            if kind != "np" and (model == "pmos") != (kind == "p"):
                raise SystemExit(f"pole.py: {instance} sits in a row of the wrong kind")
            width, length, fingers = size
            terminals = nets[:3] if dummy_net is None else [dummy_net] * 3
            body = nets[3] if dummy_net is None else dummy_net
            found, extent = draw_mos(drawing, model, snap(width / fingers), length, x, y, terminals)
            return found, extent, body
        if model in ("rppd", "rhigh"):
            width, length, bends = size
            found, extent = draw_resistor(drawing, model, width, length, bends, x, y, nets[:2])
            return found, extent, None
        found, extent = draw_cmim(drawing, size[0], x, y, nets[0], nets[1])
        return found, extent, None

    def draw_field(self, row, base, below):
        """Draw a bank's plates as a field on one Metal5 sheet, with a channel above it.

        The main plates stand side by side between a top and a bottom row of unit plates.
        Top units and the main plates rise to the channel above, each main through a gap in
        the top row, and bottom units drop to the tracks of the row below. The dummies at the
        bottom row's ends tie their top plates to the sheet, which the bottom row's offset
        leaves bare at both ends.
        """
        name, _, items, tracks = row
        drawing = self.drawing
        unit = self.size_of("xca0")[0]
        pitch = unit + 1.2 + PLATE_GAP
        mains = [item for item in items["top"] if self.size_of(item)[0] > unit]
        height = max(self.size_of(main)[0] for main in mains) + 1.2
        middle = base + unit + 1.2 + PLATE_GAP
        upper = middle + height + PLATE_GAP
        terminals = []
        below_terminals = []

        # Place the top row and the main plates under their gaps
        x = 0.0
        for item in items["top"]:
            if item in mains:
                side = self.size_of(item)[0]
                centre = x + MAIN_GAP / 2
                found, _ = draw_cmim(drawing, side, centre - side / 2 - 0.6, middle, None, None)
                nets, _ = self.nets_of(item)
                terminals.append((nets[0], "tm1", centre, middle + side - 0.4))
                self.fingers[item] = 1
                x += MAIN_GAP
                continue
            found, extent = self.draw_plate(item, x, upper)
            terminals += [(net, "tm1", px, upper + unit - 0.4) for net, px in found]
            x = extent.right + PLATE_GAP
        width = x - PLATE_GAP

        # Place the bottom row, centred under the top row
        x = (width - len(items["bottom"]) * pitch + PLATE_GAP) / 2
        for index, item in enumerate(items["bottom"]):
            found, extent = self.draw_plate(item, x, base)
            below_terminals += [(net, "tm1down", px, base + 1.6) for net, px in found]
            if item.startswith("~"):
                outward = -1 if index == 0 else 1
                self.short_field_dummy(extent, outward)
            x = extent.right + PLATE_GAP

        # Draw the sheet and tie it to the lead track
        field_top = upper + unit + 1.2
        drawing.box("Metal5", 0, base, width, field_top)
        bottom_net = self.nets_of(mains[0])[0][1]
        terminals.append((bottom_net, "m5", width - 0.31, field_top - 0.3))

        # Drop the bottom units onto the tracks below
        for net, stub, terminal_x, terminal_y in below_terminals:
            if net not in below["ys"]:
                raise SystemExit(f"pole.py: row {below['name']} has no track for net {net}")
            draw_stub(drawing, stub, terminal_x, terminal_y, below["ys"][net])
            below["used"].setdefault(net, []).append(terminal_x)

        # Raise the rest onto the channel above
        first = field_top + 0.75
        ys = {net: first + index * TRACK_PITCH for index, net in enumerate(tracks)}
        used = {}
        for net, stub, terminal_x, terminal_y in terminals:
            if net not in ys:
                raise SystemExit(f"pole.py: row {name} has no track for net {net}")
            draw_stub(drawing, stub, terminal_x, terminal_y, ys[net])
            used.setdefault(net, []).append(terminal_x)
        unused = [net for net in tracks if net not in used]
        if unused:
            raise SystemExit(f"pole.py: row {name} lists unused tracks {unused}")
        print(f"  field {name}: {width:.1f} um wide, {field_top - base:.1f} um tall, {len(tracks)} tracks")
        return {"name": name, "ys": ys, "used": used, "shields": [], "right": width,
                "top": first + len(tracks) * TRACK_PITCH}

    def draw_plate(self, item, x, y):
        """Draw one unit plate, or a dummy unit for ~unit, and return its top-plate terminal."""
        unit = self.size_of("xca0")[0]
        if item.startswith("~"):
            _, extent = draw_cmim(self.drawing, unit, x, y, None, None)
            return [], extent
        nets, _ = self.nets_of(item)
        _, extent = draw_cmim(self.drawing, unit, x, y, None, None)
        self.fingers[item] = 1
        return [(nets[0], x + 0.6 + unit / 2)], extent

    def short_field_dummy(self, extent, outward):
        """Tie a field dummy's top plate to the sheet beyond the field's edge."""
        drawing = self.drawing
        centre = extent.center()
        edge = extent.left + 0.6 if outward < 0 else extent.right - 0.6
        via_x = edge + outward * 1.6
        drawing.box("TopMetal1", edge - outward * 1.2, centre.y - 0.82, via_x + outward * 0.82, centre.y + 0.82)
        drawing.square("TopVia1", via_x, centre.y, 0.42)

    def draw_spines(self, channels, spines, ports, offset):
        drawing = self.drawing

        # Find the nets that need a spine
        where = {}
        for channel in channels:
            for net in channel["used"]:
                where.setdefault(net, []).append(channel)
        needed = {net for net, found in where.items() if len(found) > 1} | set(ports)
        missing = needed - set(spines)
        if missing:
            raise SystemExit(f"pole.py: {self.drawing.cell.name} needs spines for {sorted(missing)}")

        # Run each spine along its tracks and shields
        spine_x = {}
        # A listed net that stays in one channel keeps its place but gets no spine.
        for index, net in enumerate(reversed(spines)):
            if net not in needed:
                continue
            x = -(offset + 1.5 + index * SPINE_PITCH)
            spine_x[net] = x
            ys = [channel["ys"][net] for channel in where.get(net, [])]
            ys += [y for channel in channels for y, supply in channel["shields"] if supply == net]
            if not ys:
                raise SystemExit(f"pole.py: spine {net} meets no track")
            bottom = -2.0 if net in ports else min(ys) - 0.2
            drawing.box("Metal4", x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, max(ys) + 0.2)
            for y in ys:
                drawing.square("Via3", x, y, 0.19)

        # Extend each track from its stubs to its spine
        for channel in channels:
            for net, xs in channel["used"].items():
                y = channel["ys"][net]
                left = min(xs + [spine_x.get(net, min(xs))]) - 0.2
                drawing.box("Metal3", left, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)

        # Run each shield from its supply spine across the row
        for channel in channels:
            for y, supply in channel["shields"]:
                if supply not in spine_x:
                    raise SystemExit(f"pole.py: row {channel['name']} has a shield but no {supply} spine")
                drawing.box("Metal3", spine_x[supply] - 0.2, y - TRACK_WIDTH / 2, channel["right"],
                            y + TRACK_WIDTH / 2)
        return spine_x

    def check_fingers(self):
        missing = sorted(set(self.schematic) - set(self.fingers))
        if missing:
            raise SystemExit(f"pole.py: {self.drawing.cell.name} leaves out {missing}")
        for instance, count in self.fingers.items():
            wanted = 1
            if MODELS[self.schematic[instance][1]] in ("nmos", "pmos"):
                wanted = self.size_of(instance)[2]
            if count != wanted:
                raise SystemExit(f"pole.py: {instance} has {count} fingers drawn, {wanted} in the table")


# Spell rows
def pattern(letters, names, dummy=None, ties=5, tie="t"):
    """Spell a row from letters, with a dummy at each end and a tie every few fingers."""
    items = [tie]
    if dummy:
        items.append("~" + names[dummy])
    for count, letter in enumerate(letters.replace(" ", ""), start=1):
        items.append(names[letter])
        if count % ties == 0:
            items.append(tie)
    if dummy:
        items.append("~" + names[dummy])
    if items[-1] != tie:
        items.append(tie)
    return items


def stack(name):
    """Spell a stack of four devices, two fingers each, in the order of their names."""
    return [f"{name}{position}" for position in range(1, 5) for _ in range(2)]


SINKS = {"A": "xmsink_ap", "B": "xmsink_an", "C": "xmsink_bp", "D": "xmsink_bn"}
TAILS = {"A": "xmtail_a", "B": "xmtail_b"}
PAIRS = {"A": "xmin_ap", "B": "xmin_an", "C": "xmin_bp", "D": "xmin_bn"}
CASCODES = {"A": "xmcas_ap", "B": "xmcas_an", "C": "xmcas_bp", "D": "xmcas_bn",
            "E": "xmstart_ap", "F": "xmstart_an", "G": "xmstart_bp", "H": "xmstart_bn"}
DRIVERS = {"A": "xmdrive_ap", "B": "xmdrive_an", "C": "xmdrive_bp", "D": "xmdrive_bn",
           "E": "xsdrive_p", "F": "xsdrive_n"}
LOADS = {"A": "xmload_ap", "B": "xmload_an", "C": "xmload_bp", "D": "xmload_bn",
         "E": "xmbias_a", "F": "xmbias_b"}

# Order the tracks of each channel
# The p nets fill a channel from one edge and the n nets from the other, with supplies
# and bias nets between them, so that the two sides of every differential net carry
# about the same wiring. The common-mode nets of each loop (cmo1, cmsense1 and cmo2,
# cmsense2) lie beside a supply, a shield, a quiet bias or a net of their own loop,
# never beside an output or a net of the other loop: 16 fF from cmsense2 and 9 fF from
# stepmid_p onto cmsense1 took the stage-1 CM loop of the drawn OTA from 48 to 15 deg.
SWITCH_TRACKS = ["firstp", "compstep_p", "stepmid_p", "vss", "vdd", "mode", "modeb", "biasgate_b", "ibias",
                 "tailgate_b", "cmo1", "cm1gate_b", "loadgate_b", "cm1dummygate_b", "cm1dummy", "nbias",
                 "cmo2", "sinkgate_b", SHIELD, "stepmid_n", "compstep_n", "firstn"]

# Floor-plan the OTA, bottom row first
# The sink rows alternate which output lies beside the sink gates' switch net, which
# joins cmo2 in the 2 MHz mode, so both outputs couple equally to the stage-2 CM loop.
SINK_TRACKS = ["outp", "vss", "cmo2", "sinkgate_b", SHIELD, "outn"]
SINK_TRACKS_FLIPPED = ["outp", SHIELD, "sinkgate_b", "cmo2", "vss", "outn"]
TAIL_TRACKS = ["vss", "tailgate_b", "nbias", "tail_b", "tail_a"]
OTA_ROWS = [
    ("sinks1", "n", pattern("ABCD DCBA ABCD DCBA", SINKS, "A", ties=4), SINK_TRACKS),
    ("sinks2", "n", pattern("DCBA ABCD DCBA ABCD", SINKS, "D", ties=4), SINK_TRACKS_FLIPPED),
    ("tails1", "n", pattern("ABBA ABBA ABBA ABBA A", TAILS, "A"), TAIL_TRACKS),
    ("tails2", "n", pattern("BAAB BAAB BAAB BAAB B", TAILS, "B"), TAIL_TRACKS),
    ("cascodes", "n", pattern("ABDC CDBA", PAIRS, "A", ties=4) + pattern("ABDC CDBA", CASCODES, "A", ties=4)[1:]
     + pattern("EFHG HGFE GHEF FEHG", CASCODES, "E", ties=4)[1:],
     ["firstp", "casp_a", "casp_b", "inp", "tail_a", "casgate", "vss", "nbias", "tailgate_b", "tail_b", "inn",
      "casn_b", "casn_a", "firstn"]),
    ("nbias", "n", ["t"] + ["xmnbias_diode"] * 5 + ["t", "xmcm2_mirror", "xmcm2_diode", "t",
                    "xmcm1_tail_bot_a", "xmcm1_tail_top_a", "xmcm1_tail_top_a", "xmcm1_tail_bot_a",
                    "xmcm1_tail_bot_a", "xmcm1_tail_top_a", "xmcm1_tail_top_a", "xmcm1_tail_bot_a", "t",
                    "xmcm1_tail_bot_b", "xmcm1_tail_top_b", "xmcm1_tail_top_b", "xmcm1_tail_bot_b",
                    "xmcm1_tail_bot_b", "xmcm1_tail_top_b", "xmcm1_tail_top_b", "xmcm1_tail_bot_b", "t",
                    "xmcm1_sense_a", "xmcm1_ref_a", "xmcm1_ref_b", "xmcm1_sense_b", "t"],
     ["cmo2", "cm2mirror", "vss", "nbias", "tailgate_b", "ibias", "cmo1", "cm1tail_stack_a", "cm1tail_b",
      "cm1tail_stack_b", "cm1dummy", "cm1tail_a", "cmsense1"]),
    ("switches", "np", ["t:vss", "xsbias_n", "xsstack_n", "xsdummy_n", "xstail_n", "xstail_off", "t:vss",
                        "xsload_n", "xssink_n", "xssink_off", "t:vss",
                        "xscomp_np", "xscomp_nn", "xsshort_np", "xsshort_nn", "t:vss", "|",
                        "t:vdd", "xsbias_p", "xsbias_off", "xsstack_p", "xsstack_off", "xsdummy_p", "t:vdd",
                        "xsdummy_off", "xsload_p", "xsload_off", "xstail_p", "xssink_p", "t:vdd",
                        "xsshort_pp", "xsshort_pn", "xscomp_pp", "xscomp_pn", "t:vdd"],
     SWITCH_TRACKS),
    ("drivers", "p", pattern("ABCDDCBA" * 3, DRIVERS, "A", ties=6) + ["xsdrive_p", "xsdrive_n", "t"],
     ["outp", "drain_bp", "firstp", "vdd", "modeb", "firstn", "drain_bn", "outn"]),
    ("loads", "p", pattern("ABCDDCBA ABCDDCBA ABCD", LOADS, "A") + pattern("EFFE", LOADS, "E")[1:],
     ["firstp", SHIELD, "loadgate_b", "cmo1", "ibias", "biasgate_b", "vdd", "firstn"]),
    ("stacks", "p", ["t"] + stack("xmcm1_diode_a") + ["t"] + stack("xmcm1_diode_b") + ["t"] +
     stack("xmcm1_dummy_a") + ["t"] + stack("xmcm1_dummy_b") + ["t",
                     "xmnbias_source", "xmcm2_tail", "xmcasbias_source", "xmcasbias_follower", "t",
                     "|", "t:cm2tail", "xmcm2_sense", "xmcm2_ref", "xmcm2_ref", "xmcm2_sense", "t:cm2tail"],
     ["vdd", "vss", "ibias", "nbias", "tail_a", "casgate", "vcm", "cm2tail", "cmsense2", "cm2mirror", "cmo2",
      SHIELD, "cmo1", "cm1gate_b", "cm1stack_a1", "cm1stack_a2", "cm1stack_a3", "cm1stack_b1", "cm1stack_b2",
      "cm1stack_b3", "cm1dummy", "cm1dummygate_b", "cm1dummy_a1", "cm1dummy_a2", "cm1dummy_a3",
      "cm1dummy_b1", "cm1dummy_b2", "cm1dummy_b3"]),
    ("resistors", "c", ["xrsense1_p", "xrsense1_n", "xrsense2_p", "xrsense2_n",
                        "xrnull_p", "xrnull_n", "xrstep_p", "xrstep_n"],
     [SHIELD, "cmsense2", SHIELD, "firstp", "millerp", "outp", "stepmid_p", SHIELD, "cmsense1", SHIELD,
      "stepmid_n", "outn", "millern", "firstn", SHIELD]),
    ("capacitors", "c", ["xcsense1_p", "xcsense1_n", "xcsense1_shunt", "xcsense2_p", "xcsense2_n",
                         "xccm2_p", "xccm2_n", "xcstep_p", "xcstep_n", "xcmiller_p", "xcmiller_n"],
     ["firstn", "millern", "compstep_n", "outn", "stepmid_n", SHIELD, "cmsense2", "cmo2", "vss", "cmsense1",
      SHIELD, "stepmid_p", "outp", "compstep_p", "millerp", "firstp"]),
]
OTA_SPINES = ["outp", "vss", "outn", "vdd", "inp", "mode", "inn", "ibias", "firstp", "firstn",
              "casp_a", "casn_a", "casp_b", "casn_b", "tail_a", "tail_b", "casgate",
              "compstep_p", "compstep_n", "stepmid_p", "stepmid_n", "millerp", "millern",
              "tailgate_b", "sinkgate_b", "cmo2", "cm2mirror", "cmsense2", "modeb", "cm1gate_b", "cmo1",
              "loadgate_b", "biasgate_b", "cm1dummygate_b", "cm1dummy", "nbias", "cmsense1", "vcm"]
OTA_PORTS = ["inp", "inn", "outp", "outn", "ibias", "vcm", "mode", "modeb", "vdd", "vss"]

# Floor-plan the bank: switches, then half A's plates, then half B's
# Half A's units surround main plate A on the left and half B's main plate B on the
# right, the bits of each half placed about its main, and the dummies close the bottom row.
BANK_ROWS = [
    ("switches", "n", ["t", "xswmode", "xswmode", "t", "xswa0", "xswa1", "xswa2", "t", "xswb0", "xswb1", "xswb2", "t",
                       "xrlead"],
     ["vss", "modeb", "trim0", "trim1", "trim2", "vg", "halfb", "platea0", "platea1", "platea2",
      "plateb0", "plateb1", "plateb2", "lead", "out"]),
    ("plates", "f", {"top": ["xca2a", "xca1a", "xcmaina", "xca0", "xca2b", "xcb2b", "xcb0", "xcmainb", "xcb1a",
                             "xcb2a"],
                     "bottom": ["~unit", "xca2c", "xca1b", "xca2d", "xcb2d", "xcb1b", "xcb2c", "~unit"]},
     ["lead", "vg", "platea0", "platea1", "platea2", "plateb2", "plateb1", "plateb0", "halfb"]),
]
BANK_SPINES = ["vg", "vss", "out", "modeb", "trim0", "trim1", "trim2", "halfb", "platea0", "platea1",
               "platea2", "plateb0", "plateb1", "plateb2", "lead"]
BANK_PORTS = ["vg", "out", "modeb", "trim0", "trim1", "trim2", "vss"]


# Order the section's nets on the global channel, bottom up
# A pair shares one track: the I net left of the axis, the Q net right of it.
GLOBAL_TRACKS = ["xip xqp", "vss", "xin xqn", "vdd", "vgip vgqp", "mode", "vgin vgqn", "modeb",
                 "trim0", "trim1", "trim2", "vcm", "bi bq"]
GLOBAL_PITCH = 0.8

# Connect block ports to section nets as spice/pole1.sp does
CONNECT = {
    "xotai": {"inp": "vgip", "inn": "vgin", "outp": "xip", "outn": "xin", "ibias": "bi", "vcm": "vcm",
              "mode": "mode", "modeb": "modeb", "vdd": "vdd", "vss": "vss"},
    "xotaq": {"inp": "vgqp", "inn": "vgqn", "outp": "xqp", "outn": "xqn", "ibias": "bq", "vcm": "vcm",
              "mode": "mode", "modeb": "modeb", "vdd": "vdd", "vss": "vss"},
    "xbankip": {"vg": "vgin", "out": "xip", "modeb": "modeb", "trim0": "trim0", "trim1": "trim1",
                "trim2": "trim2", "vss": "vss"},
    "xbankin": {"vg": "vgip", "out": "xin", "modeb": "modeb", "trim0": "trim0", "trim1": "trim1",
                "trim2": "trim2", "vss": "vss"},
    "xbankqp": {"vg": "vgqn", "out": "xqp", "modeb": "modeb", "trim0": "trim0", "trim1": "trim1",
                "trim2": "trim2", "vss": "vss"},
    "xbankqn": {"vg": "vgqp", "out": "xqn", "modeb": "modeb", "trim0": "trim0", "trim1": "trim1",
                "trim2": "trim2", "vss": "vss"},
}

# Interleave the cross-coupling segments, left to right, about a common centroid
# Each segment whose lower head is on an I net lies left of the axis, its twin on the right.
COUPLING_ORDER = [("xrifip", "a"), ("xrifqp", "b"), ("xrifin", "a"), ("xrifqn", "b"),
                  ("xrifqn", "a"), ("xrifin", "b"), ("xrifqp", "a"), ("xrifip", "b")]
COUPLING_PITCH = 2.4


class Section:
    """The top cell: blocks on both sides of the axis, the coupling resistors on it."""

    def __init__(self, layout, name, instances):
        self.drawing = Drawing(layout, name)
        self.instances = instances
        self.track_y = {net: 1.0 + index * GLOBAL_PITCH
                        for index, pair in enumerate(GLOBAL_TRACKS) for net in pair.split()}
        self.track_x = {net: [] for net in self.track_y}
        self.base = 1.0 + len(GLOBAL_TRACKS) * GLOBAL_PITCH + 3.0

    def place(self, block, instance, x, mirror, y=0.0):
        """Place a block and drop its port spines onto the global channel."""
        trans = db.DCplxTrans(1.0, 0, False, snap(x), snap(self.base + y))
        if mirror:
            trans = trans * db.DCplxTrans(1.0, 180, True, 0, 0)
        self.drawing.cell.insert(db.DCellInstArray(block.drawing.cell.cell_index(), trans))
        for port, net in CONNECT[instance].items():
            spine = trans * db.DPoint(block.spine_x[port], -1.5)
            track = self.track_y[net]
            self.drawing.box("Metal4", spine.x - SPINE_WIDTH / 2, track - 0.2, spine.x + SPINE_WIDTH / 2, spine.y)
            self.drawing.square("Via3", spine.x, track, 0.19)
            self.track_x[net].append(spine.x)
        return trans

    def draw_coupling(self):
        """Draw the four cross-coupling resistors as interleaved straight segments."""
        drawing = self.drawing
        mids = {}
        y = self.base
        for index, (name, segment) in enumerate(COUPLING_ORDER):
            nodes, model, values = self.instances[f"{name}_{segment}"]
            if model != "rppd" or values.get("b", 0):
                raise SystemExit(f"pole.py: {name}_{segment} must be a straight rppd")
            width, length = 1e6 * values["w"], 1e6 * values["l"]
            x = (index - (len(COUPLING_ORDER) - 1) / 2) * COUPLING_PITCH - width / 2
            drawing.pcell("rppd", {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u"}, shift(x, y))
            head_x = x + width / 2

            # Drop the lower head onto its section net
            low = nodes[0] if segment == "a" else nodes[1]
            middle = nodes[1] if segment == "a" else nodes[0]
            track = self.track_y[low]
            drawing.square("Metal1", head_x, y - 0.28, 0.29)
            drawing.square("Via1", head_x, y - 0.28, 0.19)
            drawing.box("Metal2", head_x - STUB_WIDTH / 2, track - 0.145, head_x + STUB_WIDTH / 2, y - 0.135)
            drawing.square("Via2", head_x, track, 0.19)
            self.track_x[low].append(head_x)
            mids.setdefault(middle, []).append((head_x, y + length + 0.28))

        # Join the segments over the top
        top = max(head_y for heads in mids.values() for _, head_y in heads)
        for index, (net, heads) in enumerate(sorted(mids.items())):
            track = top + 0.9 + index * TRACK_PITCH
            for head_x, head_y in heads:
                draw_stub(drawing, "m1", head_x, head_y, track)
            xs = [head_x for head_x, _ in heads]
            drawing.box("Metal3", min(xs) - 0.2, track - TRACK_WIDTH / 2, max(xs) + 0.2, track + TRACK_WIDTH / 2)
        return len(COUPLING_ORDER) * COUPLING_PITCH / 2

    def draw_channel(self):
        """Draw the global tracks and label the section's ports on them."""
        drawing = self.drawing
        label = drawing.layout.layer(LAYERS["Metal3"], 25)
        for pair in GLOBAL_TRACKS:
            nets = pair.split()
            for net in nets:
                xs = self.track_x[net]
                if not xs:
                    raise SystemExit(f"pole.py: section net {net} meets nothing")
                y = self.track_y[net]
                drawing.box("Metal3", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
                drawing.cell.shapes(label).insert(db.DText(net, db.DTrans(snap(xs[0]), snap(y))))

            # Keep the I half of a shared track clear of the Q half
            if len(nets) == 2 and max(self.track_x[nets[0]]) + 1.0 > min(self.track_x[nets[1]]):
                raise SystemExit(f"pole.py: {nets[0]} and {nets[1]} meet on their shared track")


def build(name, output):
    sys.path += [os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"),
                 os.path.join(os.environ["PDK_ROOT"],
                              "ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    # Read the section and its blocks at the section's own parameters
    _, section_instances = read_subckt(os.path.join(ROOT, f"spice/{name}.sp"), name)
    ota_values = same_values(section_instances, ("xotai", "xotaq"))
    bank_values = same_values(section_instances, ("xbankip", "xbankin", "xbankqp", "xbankqn"))
    _, ota = read_subckt(os.path.join(ROOT, "spice/ota.sp"), "ota", ota_values)
    _, bank = read_subckt(os.path.join(ROOT, "spice/capbank.sp"), "capbank", bank_values)

    # Draw the blocks
    layout = db.Layout()
    layout.dbu = 0.001
    print(f"drawing the capacitor banks of {name}")
    inner = Block(layout, f"{name}_bank_inner", bank, BANK_ROWS, BANK_SPINES, BANK_PORTS)
    outer = Block(layout, f"{name}_bank_outer", bank, BANK_ROWS, BANK_SPINES, BANK_PORTS,
                  spine_offset=len(inner.spine_x) * SPINE_PITCH + 1.0)
    print(f"drawing the OTA of {name}")
    ota_block = Block(layout, f"{name}_ota", ota, OTA_ROWS, OTA_SPINES, OTA_PORTS,
                      joined={"cmg1": "cmo1", "cmg2": "cmo2"})

    # Place I on the left and Q as its mirror image
    print(f"placing {name}")
    section = Section(layout, name, section_instances)
    half = section.draw_coupling()
    ota_box = ota_block.drawing.cell.dbbox()
    ota_x = -half - 4.0 - ota_box.right
    bank_box = outer.drawing.cell.dbbox()
    bank_x = ota_x + ota_box.left - 4.0 - bank_box.right
    for side, mirror in ((-1, False), (1, True)):
        letter = "i" if side < 0 else "q"
        section.place(ota_block, f"xota{letter}", side * -ota_x, mirror)
        section.place(inner, f"xbank{letter}n", side * -bank_x, mirror)
        section.place(outer, f"xbank{letter}p", side * -bank_x, mirror, inner.top + 2.0)
    section.draw_channel()

    # Write the GDS
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    top = section.drawing.cell
    layout.write(output)
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")

    # Report the device area beside the GDS
    # MIM, Activ and PolyRes are merged over the whole hierarchy, so a plate or a
    # diffusion counts once however many shapes draw it.
    areas = {}
    for key, number in DEVICE_LAYERS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        areas[key] = region.merged().area() * layout.dbu ** 2
    areas["box_um2"] = box.width() * box.height()
    areas["device_fraction"] = sum(areas[key] for key in DEVICE_LAYERS) / areas["box_um2"]
    summary = os.path.splitext(output)[0] + ".areas"
    with open(summary, "w") as handle:
        handle.write(f"# device areas of {name}, written by layout/pole.py\n")
        handle.writelines(f"{key} = {value:.4f}\n" for key, value in areas.items())
    print(f"device area: MIM {areas['mim_um2']:.0f} um2, active {areas['active_um2']:.0f} um2, "
          f"poly resistor {areas['poly_resistor_um2']:.0f} um2, {100 * areas['device_fraction']:.1f} % "
          f"of the box, in {summary}")


def same_values(instances, names):
    """Return the parameters that every named instance shares, and fail if they differ."""
    values = [instances[name][2] for name in names]
    if any(other != values[0] for other in values[1:]):
        raise SystemExit(f"pole.py: {', '.join(names)} differ in their parameters")
    return values[0]


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in SECTIONS:
        raise SystemExit(f"usage: pole.py {{{','.join(SECTIONS)}}} OUTPUT.gds")
    build(sys.argv[1], sys.argv[2])
