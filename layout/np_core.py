import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUT_GDS = ROOT / "build" / "gds" / "np_core.gds"
DEVICE_DIR = ROOT / "build" / "layout" / "devices"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
TOP = "np_core"
SCHEMATIC_FILES = ["np_core", "np_mux8", "np_preamp", "np_comparator", "np_trim"]

# LAYERS (GDS layer, datatype) from the kit's KLayout layer map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
BOUNDARY = (235, 4)

# GRID AND RULES, conservative against the kit's minimum values
GRID = 0.005
VIA1_UM = 0.15
VIA2_UM = 0.20
VIA3_UM = 0.20
STUB_UM = 0.26  # metal-2 stub: via 1 plus 0.055 each side
PAD_TALL_UM = 0.32  # via 1 plus 0.085 above and below
TRACK_UM = 0.32  # metal-1 track, carries a via 1 with 0.085 above and below
LEVEL_PITCH_UM = 0.50  # track pitch in a channel
TRACK_GAP_UM = 0.60  # between two tracks on one level
DEVICE_GAP_UM = 0.50  # between the outlines of two devices in a row
GATE_COLUMN_UM = 0.60  # from the outermost source or drain strip to the gate stub
TAP_TO_DEVICE_UM = 0.45  # tap strip implant edge to the lowest device layer
CHANNEL_MARGIN_UM = 0.60  # device top to the first track

# PLACEMENT GRID LIMITS: a device beyond them makes the script stop instead of drawing it wrongly
FINGER_MAX_UM = 5.0
FINGERS_MAX = 8
LENGTH_MAX_UM = 4.0
RES_SEGMENT_MAX_UM = 20.0
RES_SEGMENTS_MAX = 40
MIM_COLUMNS = 8  # active units in a row of a trim array, even since columns pair up around a top-plate line

# MIM ARRAY, around the unit that Magic draws (capm at the left, bottom plate contact at the right)
MIM_GAP_X_UM = 1.24  # between the metal-3 plates of two units, beyond the 1.2 um of capm.2b

# MIRROR AXIS
INNER_UM = 1.8  # from the axis to the inner end of a half's rows
RISER_UM = 1.2  # metal-2 risers beside the axis
CROSS_UM = 0.6  # via of a crossing pair beside the axis
STUB_CLEAR_UM = 0.42  # closest metal-2 stubs of two nets in one channel
AXIS_GAP_UM = 3.0  # free middle of a row that straddles the axis
BUS_PITCH_UM = 0.8  # bitlines and their ground shields in metal 3


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


# NETLIST

def read_subcircuits():
    """Subcircuits of the five files: name -> (ports, [(instance, nodes, model, params)])."""
    subcircuits = {}
    for stem in SCHEMATIC_FILES:
        lines = []
        for raw in (CELLS / f"{stem}.spice").read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        params[key.lower()] = float(value)
                subcircuits[current][1].append((words[0], nodes[:-1], nodes[-1], params))
            elif current is not None:
                raise LayoutError(f"{stem}.spice: element '{words[0]}' is not an instance;"
                                  " ideal elements do not belong here")
    return subcircuits


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model.replace("sky130_fd_pr__", "")
        self.nets = nets
        self.params = params


def flatten(subcircuits, cell=TOP, prefix="", mapping=None):
    """Flat devices with hierarchical names (muxa.tg_n0) and nets (top nets by name, inner ones as muxa/selb0)."""
    ports, instances = subcircuits[cell]
    mapping = mapping or {port: port for port in ports}

    def net(node):
        return mapping.get(node, f"{prefix.rstrip('.')}/{node}" if prefix else node)

    devices = {}
    for instance, nodes, model, params in instances:
        name = prefix + instance[1:].lower()
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(nodes):
                raise LayoutError(f"{instance} of {cell}: {len(nodes)} nodes for {len(inner_ports)} ports of {model}")
            devices.update(flatten(subcircuits, model, name + ".", {p: net(n) for p, n in zip(inner_ports, nodes)}))
        elif "fet" in model:
            devices[name] = Device(name, model, dict(zip("dgsb", (net(n) for n in nodes))), params)
        elif "res_" in model:
            devices[name] = Device(name, model, dict(zip(("p", "n", "b"), (net(n) for n in nodes))), params)
        elif "cap_mim" in model:
            devices[name] = Device(name, model, dict(zip(("top", "bot"), (net(n) for n in nodes))), params)
        else:
            raise LayoutError(f"{instance} of {cell}: model {model} has no layout here")
    return devices


# DEVICE GENERATION

def mos_shape(device, parts=1):
    """Copies, fingers and finger width of one of `parts` equal units of a transistor."""
    # Under 0.5 um of length Magic staggers the gate contacts of neighbouring fingers, so a wide unit is drawn
    # as single-finger copies side by side instead.
    width = device.params["w"] / parts
    length = device.params["l"]
    if length > LENGTH_MAX_UM:
        raise LayoutError(f"{device.name}: L={length} um is beyond the {LENGTH_MAX_UM} um of the placement grid")
    count = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    while count <= FINGERS_MAX and not on_grid(width / count):
        count += 1
    if count > FINGERS_MAX:
        raise LayoutError(f"{device.name}: a unit of W={width} um needs more than {FINGERS_MAX} fingers of at most"
                          f" {FINGER_MAX_UM} um on the {GRID} um grid")
    finger = snap(width / count)
    if finger < 0.42:
        raise LayoutError(f"{device.name}: finger width {finger} um under the 0.42 um minimum")
    if length < 0.5:
        return count, 1, finger, length
    return 1, count, finger, length


def res_shape(device):
    """Equal series segments of a poly resistor, each at most RES_SEGMENT_MAX_UM long."""
    length = device.params["l"]
    segments = max(1, math.ceil(length / RES_SEGMENT_MAX_UM - 1e-9))
    while segments <= RES_SEGMENTS_MAX and not on_grid(length / segments, 0.01):
        segments += 1
    if segments > RES_SEGMENTS_MAX:
        raise LayoutError(f"{device.name}: l={length} um splits into no segment count up to {RES_SEGMENTS_MAX}")
    return segments, round(length / segments, 3)


def cell_name(model, **params):
    text = "_".join(f"{key}{value:g}".replace(".", "p") for key, value in params.items())
    return f"{model}_{text}"


def generate(requests):
    """Draws each requested device once with Magic in batch and reads the GDS back: name -> gdstk cell."""
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    script = ["proc mk {name kind params} {", "  load $name -silent", "  set p [sky130::${kind}_defaults]",
              "  foreach {k v} $params { dict set p $k $v }", "  sky130::${kind}_draw $p", "  save $name",
              "  gds write $name.gds", "}"]
    for name, (kind, params) in sorted(requests.items()):
        for stale in (DEVICE_DIR / f"{name}.gds", DEVICE_DIR / f"{name}.mag"):
            stale.unlink(missing_ok=True)
        values = " ".join(f"{key} {value}" for key, value in params.items())
        script.append(f"mk {name} sky130_fd_pr__{kind} {{{values}}}")
    script.append("quit -noprompt")
    (DEVICE_DIR / "generate.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "generate.tcl"],
                            cwd=DEVICE_DIR, capture_output=True, text=True, timeout=600)
    (DEVICE_DIR / "magic.log").write_text(result.stdout + result.stderr)
    cells = {}
    for name in requests:
        path = DEVICE_DIR / f"{name}.gds"
        if not path.exists():
            raise LayoutError(f"Magic did not write {path}; see {DEVICE_DIR / 'magic.log'}")
        library = gdstk.read_gds(str(path))
        cell = next(c for c in library.cells if c.name == name)
        if cell.references:
            raise LayoutError(f"{name}: Magic drew subcells, which this script does not expect")
        cell.filter([BOUNDARY], remove=True)  # Magic's outline, which the flattened checks redefine
        cells[name] = cell
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


# DRAWING HELPERS

class Canvas:
    """The top cell's own shapes."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise LayoutError(f"empty rectangle on {layer} at {x0},{y0}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        """Via 1 with 0.055 of metal on the sides and 0.085 above and below, in both metals."""
        self.square(VIA1, x, y, VIA1_UM)
        for layer in (MET1, MET2):
            self.rect(layer, x - STUB_UM / 2, y - PAD_TALL_UM / 2, x + STUB_UM / 2, y + PAD_TALL_UM / 2)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA2_UM)
        self.square(MET2, x, y, 0.37)
        self.square(MET3, x, y, 0.50)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA3_UM)
        self.square(MET3, x, y, 0.50)
        self.square(MET4, x, y, 0.50)

    def stub(self, x, y0, y1):
        """Metal-2 stub between two via 1 centres."""
        low, high = sorted((y0, y1))
        self.rect(MET2, x - STUB_UM / 2, low - PAD_TALL_UM / 2, x + STUB_UM / 2, high + PAD_TALL_UM / 2)


# ROWS
# A row is its own cell with a tap strip, the devices standing on it and their terminal vias. A terminal is the
# centre of a via 1 from which a metal-2 stub runs to the channel that the row faces.

class Row:
    def __init__(self, name, kind):
        self.kind = kind
        self.cell = gdstk.Cell(f"np_core_{name}")
        self.canvas = Canvas(self.cell)
        self.terminals = []
        self.width = 0.0
        self.top = 0.0
        self.rail_net = "vdd" if kind == "p" else "vss"
        self.risers = {}  # net or "space" -> x of a free column
        self.units = {}  # unit -> x of its outline centre


def mos_geometry(cell):
    """Source and drain strips (metal 1) and gate pads of a generated transistor, in the cell's coordinates."""
    diffusion = boxes(cell, DIFF)
    bottom = min(b[1] for b in diffusion)
    top = max(b[3] for b in diffusion)
    strips, gates = [], []
    for box in boxes(cell, MET1):
        if box[1] >= top:
            gates.append(box)
        elif box[3] <= bottom:
            raise LayoutError(f"{cell.name}: a gate contact below the channel, which this script does not wire")
        else:
            strips.append(box)
    if not gates:
        raise LayoutError(f"{cell.name}: no gate contact above the channel")
    if len({(b[1], b[3]) for b in gates}) != 1:
        raise LayoutError(f"{cell.name}: gate contacts at more than one height")
    return sorted(strips), gates


def place_mos(row, cell, device, x_left, y_base, flip):
    """Places a transistor, its outline and gate column starting at x_left; returns the right end."""
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    strips, gates = mos_geometry(cell)
    sign = -1 if flip else 1
    origin_y = snap(y_base - by0)
    # the gate column sits beside the outermost strip, on the right (or on the left when flipped)
    if flip:
        outermost = min(-(b[0] + b[2]) / 2 for b in strips)
        gate_local = outermost - GATE_COLUMN_UM
        overshoot = max(0.0, -bx1 - (gate_local - STUB_UM / 2))
        origin_x = snap(x_left + overshoot + bx1)
    else:
        origin_x = snap(x_left - bx0)
        gate_local = max((b[0] + b[2]) / 2 for b in strips) + GATE_COLUMN_UM
    row.cell.add(gdstk.Reference(cell, (origin_x, origin_y), rotation=math.pi if flip else 0, x_reflection=flip))
    canvas = row.canvas
    strip_top = origin_y + min(b[3] for b in strips)
    for index, box in enumerate(strips):
        # strips alternate between the two diffusion terminals; netgen may exchange source and drain
        role = "s" if index % 2 == 0 else "d"
        x = origin_x + sign * (box[0] + box[2]) / 2
        if device.nets[role] == row.rail_net:  # straight down to the rail
            half = (box[2] - box[0]) / 2
            canvas.rect(MET1, x - half, 0.2, x + half, origin_y + box[1] + 0.1)
            continue
        y = strip_top - PAD_TALL_UM / 2
        canvas.via1(x, y)
        row.terminals.append((device.nets[role], x, y))
    gate_x = origin_x + gate_local
    gate_y0 = origin_y + gates[0][1]
    gate_y1 = origin_y + gates[0][3]
    pad_xs = [origin_x + sign * b[0] for b in gates] + [origin_x + sign * b[2] for b in gates]
    canvas.rect(MET1, min(pad_xs + [gate_x]), gate_y0, max(pad_xs + [gate_x]), gate_y1)
    canvas.via1(gate_x, (gate_y0 + gate_y1) / 2)
    row.terminals.append((device.nets["g"], gate_x, (gate_y0 + gate_y1) / 2))
    left = origin_x + (sign * bx0 if not flip else -bx1)
    right = origin_x + (bx1 if not flip else -bx0)
    row.top = max(row.top, origin_y + by1, gate_y1 + PAD_TALL_UM)
    return max(right, gate_x + STUB_UM / 2), (left + right) / 2


def place_res(row, cell, nets, x_left, y_base):
    """One resistor segment: a stub from its upper contact, one from its lower contact brought beside it."""
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    contacts = boxes(cell, MET1)
    if len(contacts) != 2:
        raise LayoutError(f"{cell.name}: {len(contacts)} metal-1 contacts, two expected")
    origin_x = snap(x_left - bx0)
    origin_y = snap(y_base - by0)
    row.cell.add(gdstk.Reference(cell, (origin_x, origin_y)))
    low, high = sorted(contacts, key=lambda b: b[1])
    x = origin_x + (high[0] + high[2]) / 2
    y_top = origin_y + high[3] - PAD_TALL_UM / 2
    row.canvas.via1(x, y_top)
    side_x = origin_x + bx1 + GATE_COLUMN_UM / 2
    y_low = origin_y + low[1] + PAD_TALL_UM / 2
    row.canvas.rect(MET1, origin_x + low[0], y_low - PAD_TALL_UM / 2, side_x, y_low + PAD_TALL_UM / 2)
    row.canvas.via1(side_x, y_low)
    row.terminals += [(nets[0], x, y_top), (nets[1], side_x, y_low)]
    row.top = max(row.top, origin_y + by1)
    return side_x + STUB_UM / 2, origin_x


def tap_strip(canvas, kind, x0, x1, y0):
    """Substrate tap (kind 'p') or n-well tap (kind 'n') along a row under a metal-1 rail; returns the rail's y span."""
    top = y0 + 0.34
    canvas.rect(TAP, x0, y0, x1, top)
    canvas.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)
    canvas.rect(LI, x0 + 0.04, y0 + 0.045, x1 - 0.04, top - 0.045)
    for index in range(int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1):
        canvas.square(LICON, x0 + 0.205 + index * 0.34, y0 + 0.17, 0.17)
    for index in range(int((x1 - x0 - 0.24 - 0.17) / 0.36) + 1):
        canvas.square(MCON, x0 + 0.205 + index * 0.36, y0 + 0.17, 0.17)
    return y0 + 0.025, top - 0.025


def build_row(name, kind, entries, devices, unit_cell, cells):
    """A row of devices from its outer end, with free columns for risers and gaps where the plan asks."""
    row = Row(name, kind)
    base_y = 0.34 + 0.125 + TAP_TO_DEVICE_UM
    x = 0.0
    for entry, value in entries:
        if entry == "risers":
            for net in value:
                row.risers[net] = x + 0.13
                x += 0.55
            x += 0.35
            continue
        if entry == "centre":
            unit, centre = value
            (bx0, _), (bx1, _) = cells[unit_cell[unit][0]].bounding_box()
            if centre - (bx1 - bx0) / 2 < x - 1e-6:
                raise LayoutError(f"{name}: no room to centre {unit} at {centre:.2f} um")
            x = snap(centre - (bx1 - bx0) / 2)
            continue
        if entry == "space":
            row.risers["space"] = x + value / 2 - DEVICE_GAP_UM / 2
            x += value
            continue
        drawn, count = unit_cell[entry]
        device = devices[entry.split("#")[0]]
        if kind == "r":
            chain = [device.nets["p"]] + [f"{device.name}/seg{k}" for k in range(1, count)] + [device.nets["n"]]
            for k in range(count):
                right, _ = place_res(row, cells[drawn], chain[k:k + 2], x, base_y)
                x = right + DEVICE_GAP_UM
        else:
            for _ in range(count):
                right, centre = place_mos(row, cells[drawn], device, x, base_y, value)
                row.units.setdefault(entry, centre)
                x = right + DEVICE_GAP_UM
    row.width = x - DEVICE_GAP_UM
    row.rail = tap_strip(row.canvas, "n" if kind == "p" else "p", -0.5, row.width + 0.5, 0.0)
    row.canvas.rect(MET1, -0.5, row.rail[0], row.width + 0.5, row.rail[1])
    if kind == "p":
        row.canvas.rect(NWELL, -0.9, -0.4, row.width + 0.9, row.top + 0.2)
    if kind == "r":
        row.canvas.rect(RPM, -0.3, base_y, row.width + 0.3, row.top)
    return row


# TRIM ARRAY

def trim_units(devices, name, ground):
    """MIM units of one trim array: unit (w, l), base count and [(bottom-plate net, gate net)] of the switched ones."""
    units = [d for d in devices.values() if d.name.startswith(name + ".") and "cap_mim" in d.model]
    sizes = {(d.params["w"], d.params["l"]) for d in units}
    if len(sizes) != 1:
        raise LayoutError(f"{name}: MIM units of more than one size {sorted(sizes)}")
    nodes = {d.nets["top"] for d in units}
    if len(nodes) != 1 or ground in nodes:
        raise LayoutError(f"{name}: MIM top plates on {sorted(nodes)}, one integrating node expected")
    switches = {d.nets["d"]: d for d in devices.values() if d.name.startswith(name + ".") and "fet" in d.model}
    switched = []
    for unit in sorted(units, key=lambda d: d.name):
        if unit.nets["bot"] == ground:
            continue
        switch = switches.get(unit.nets["bot"])
        if switch is None or switch.nets["s"] != ground:
            raise LayoutError(f"{unit.name}: its bottom plate needs a switch of its own to {ground}")
        switched.append((unit.nets["bot"], switch.nets["g"]))
    if len(switches) != len(switched):
        raise LayoutError(f"{name}: switches that serve no unit of their own")
    base = sum(1 for d in units if d.nets["bot"] == ground)
    return sizes.pop(), base, switched


def trim_array(unit_cell, switch_cell, base, switched, ground, name):
    """One trim array in its own cell: the cell, the x of its top-plate spine, its lower edge, the x of the gate
    bus of each trim bit and the heights of the ring's rows."""
    # A switched unit carries its switch under its own bottom plate. Switched units sit on a checkerboard from
    # the second row up, so every neighbour across a gap is a plate on ground. Below each row of plates runs the
    # same set of lines, a ground rail and one line per trim bit, so every switched plate sees the same
    # surroundings.
    cell = gdstk.Cell(name)
    canvas = Canvas(cell)
    gates = sorted({gate for _, gate in switched})
    slots, inner_rows = [], 1
    while len(slots) < len(switched):
        inner_rows += 1
        slots += [(c, inner_rows) for c in range(1, MIM_COLUMNS + 1) if (c + inner_rows) % 2]
    grid = dict(zip(slots, switched))
    while MIM_COLUMNS * inner_rows - len(switched) < base:
        inner_rows += 1
    free = [(c, r) for r in range(1, inner_rows + 1) for c in range(1, MIM_COLUMNS + 1) if (c, r) not in grid]
    for index, place in enumerate(free):
        grid[place] = ground if index < base else "filler"
    columns, height = MIM_COLUMNS + 2, inner_rows + 2
    for c in range(columns):
        for r in range(height):
            grid.setdefault((c, r), "dummy")

    capm = boxes(unit_cell, CAPM)[0]
    m3 = boxes(unit_cell, MET3)[0]
    m4 = boxes(unit_cell, MET4)
    top_pad = min(m4, key=lambda b: b[0])
    strip = max(m4, key=lambda b: b[0])
    rail_y = m3[1] - 0.15
    line_y = [m3[1] - 0.6 - 0.5 * k for k in range(len(gates))]
    pitch_x = m3[2] - m3[0] + MIM_GAP_X_UM
    pitch_y = snap(m3[3] - line_y[-1] + 0.085 + 0.4)

    def centre(c, r):
        return c * pitch_x, r * pitch_y

    # switch under the plate, upside down so that its gate faces the lines
    strips, gate_pads = mos_geometry(switch_cell)
    origin = (snap(capm[2] + 0.68), 0.0)
    drain_box, source_box, gate_box = strips[0], strips[-1], gate_pads[0]
    drain = (origin[0] + (drain_box[0] + drain_box[2]) / 2, origin[1] - (drain_box[1] + drain_box[3]) / 2)
    gate_x = origin[0] + (gate_box[0] + gate_box[2]) / 2
    # The gate's via lies across its pad and low on it, which keeps its metal 1 clear of the strips.
    gate_y = origin[1] - gate_box[3] + 0.085
    stack_x = drain[0]

    # PLATES AND SWITCHES
    # Every other column is drawn mirrored, so two columns turn their top-plate pads towards one gap and share
    # one top-plate line there, while the gaps in between face bottom-plate strips only.
    for (c, r), kind in sorted(grid.items(), key=lambda item: item[0]):
        x, y = centre(c, r)
        side = -1 if c % 2 == 0 else 1

        def at(dx):
            return x + side * dx

        cell.add(gdstk.Reference(unit_cell, (x, y), rotation=math.pi if side < 0 else 0, x_reflection=side < 0))
        if kind in ("dummy", "filler"):
            canvas.rect(MET4, at(top_pad[2] - 0.05), y - 0.15, at(strip[0] + 0.05), y + 0.15)
        if isinstance(kind, tuple):
            cell.add(gdstk.Reference(switch_cell, (at(origin[0]), y + origin[1]), rotation=math.pi if side < 0 else 0,
                                     x_reflection=side > 0))
            canvas.via1(at(drain[0]), y + drain[1])
            canvas.via2(at(drain[0]), y + drain[1])
            leg = origin[0] + source_box[2]
            canvas.rect(MET1, at(leg - 0.025), y + rail_y, at(leg + 0.215), y + origin[1] - source_box[1])
            canvas.square(VIA1, at(gate_x), y + gate_y, VIA1_UM)
            for layer in (MET1, MET2):
                canvas.rect(layer, at(gate_x) - 0.16, y + gate_y - 0.13, at(gate_x) + 0.16, y + gate_y + 0.13)
            line = line_y[gates.index(kind[1])]
            canvas.rect(MET2, at(gate_x) - 0.13, y + line, at(gate_x) + 0.13, y + gate_y)
            canvas.via1(at(gate_x), y + line)
        else:
            canvas.via1(at(stack_x), y + rail_y)
            canvas.via2(at(stack_x), y + rail_y)
        ring_row = r in (0, height - 1)
        if ring_row and c + 1 < columns:
            canvas.rect(MET3, x + m3[2] - 0.01, y + m3[1], x + pitch_x + m3[0] + 0.01, y + m3[3])
        if c in (0, columns - 1) and r + 1 < height:
            canvas.rect(MET3, x + m3[0], y + m3[3] - 0.01, x + m3[2], y + pitch_y + m3[1] + 0.01)

    # RAILS ON SUBSTRATE TAPS AND GATE LINES under every row
    x_left = centre(0, 0)[0] + m3[0] - 0.3
    x_right = centre(columns - 1, 0)[0] + m3[2]
    buses = [x_right + 0.8 + 0.6 * k for k in range(len(gates))]
    for r in range(height):
        y = centre(0, r)[1]
        tap_strip(canvas, "p", x_left + 0.2, x_right, y + rail_y - 0.17)
        canvas.rect(MET1, x_left, y + rail_y - 0.145, x_right + 0.3, y + rail_y + 0.145)
        for k, bus in enumerate(buses):
            canvas.rect(MET1, x_left, y + line_y[k] - 0.085, bus + 0.13, y + line_y[k] + 0.085)
            canvas.via1(bus, y + line_y[k])
    lower_edge = line_y[-1] - 0.6
    for k, bus in enumerate(buses):
        canvas.rect(MET2, bus - 0.13, lower_edge, bus + 0.13, centre(0, height - 1)[1] + line_y[k] + 0.16)

    # TOP PLATES, a line up each gap between two pads from a collector under the first row
    # The first row holds only base units, so the collector adds nothing to a switched plate.
    lines = [centre(c, 0)[0] + m3[2] + MIM_GAP_X_UM / 2 for c in range(0, columns - 1, 2)]
    collector_y = centre(0, 1)[1] + strip[1] - 0.45
    top_y = centre(0, inner_rows)[1] + 0.15
    for x in lines:
        canvas.rect(MET4, x - 0.15, collector_y - 0.15, x + 0.15, top_y)
    canvas.rect(MET4, lines[0] - 0.15, collector_y - 0.15, lines[-1] + 0.15, collector_y + 0.15)
    canvas.rect(MET4, lines[0] - 0.15, lower_edge, lines[0] + 0.15, collector_y)
    for (c, r), kind in grid.items():
        if kind not in ("dummy", "filler"):
            x, y = centre(c, r)
            side = -1 if c % 2 == 0 else 1
            line = lines[(c - 1) // 2] if side > 0 else lines[c // 2]
            canvas.rect(MET4, line - side * 0.15, y - 0.15, x + side * (top_pad[0] + 0.05), y + 0.15)
    return cell, lines[0], lower_edge, dict(zip(gates, buses)), [centre(0, r)[1] for r in range(height)]


# CHANNELS

def ordered_levels(spans, below):
    """Left-edge packing of track spans that keeps a under b for each pair (a, b) in below."""
    under = {net: {a for a, b in below if b == net and a in spans and a != net} for net in spans}
    occupied, result = [], {}
    while len(result) < len(spans):
        ready = [net for net in spans if net not in result and under[net] <= set(result)]
        if not ready:
            raise LayoutError(f"stubs of {sorted(set(spans) - set(result))} cross each other in both orders")
        net = min(ready, key=lambda n: (spans[n][0], n))
        x0, x1 = spans[net]
        index = max([result[a] + 1 for a in under[net]], default=0)
        while index < len(occupied) and any(not (x1 + TRACK_GAP_UM <= y0 or y1 + TRACK_GAP_UM <= x0)
                                            for y0, y1 in occupied[index]):
            index += 1
        while len(occupied) <= index:
            occupied.append([])
        occupied[index].append((x0, x1))
        result[net] = index
    return result, len(occupied)


def sort_units(order, below):
    """Fixed levels from the bottom, one unit per net or crossing pair, in the given order where stubs allow."""
    units = [list(unit) for unit in order]
    for unit in units:
        if len(unit) == 2 and (unit[1], unit[0]) in below:
            unit.reverse()
    done = []
    while units:
        for unit in units:
            if not any((other, net) in below for rest in units if rest is not unit for other in rest for net in unit):
                break
        else:
            raise LayoutError(f"no order of the levels {units} keeps every stub clear")
        units.remove(unit)
        done.append(unit)
    return done


class Channel:
    """Two rows facing a channel of metal-1 tracks, the lower row as drawn and the upper one upside down."""

    def __init__(self, canvas, y, lower=None, x_lower=0.0, upper=None, x_upper=0.0, extra=(), order=(),
                 axis_nets=(), above=(), gap=CHANNEL_MARGIN_UM):
        self.rails = []
        terms = []
        if lower:
            canvas.cell.add(gdstk.Reference(lower.cell, (snap(x_lower), snap(y))))
            terms += [(n, x_lower + x, y + ty) for n, x, ty in lower.terminals]
            self.rails.append((lower.rail_net, y + sum(lower.rail) / 2))
            channel_y = y + lower.top + gap
        else:
            channel_y = y + 0.6
        upper_terms = [(n, x_upper + x, ty) for n, x, ty in upper.terminals] if upper else []
        spans = {}
        for net, x, *_ in terms + upper_terms + [(n, x) for n, x, _ in extra]:
            x0, x1 = spans.get(net, (x, x))
            spans[net] = (min(x0, x), max(x1, x))
        below = {(a, b) for a, xa, _ in terms for b, xb, _ in upper_terms
                 if a != b and abs(xa - xb) < STUB_CLEAR_UM} | set(above)
        levels, fixed = {}, 0
        for unit in sort_units(order, below):
            for net in unit:
                levels[net] = fixed
                fixed += 1
            fixed += not unit
        rest, count = ordered_levels({net: span for net, span in spans.items() if net not in levels}, below)
        levels.update({net: fixed + level for net, level in rest.items()})
        crossed = sorted((a, b) for a, b in below if levels[a] >= levels[b])
        if crossed:
            raise LayoutError(f"stubs of {crossed} cross in the channel at {y:.2f} um")
        count += fixed
        self.spans = spans
        self.y = {net: snap(channel_y + TRACK_UM / 2 + level * LEVEL_PITCH_UM) for net, level in levels.items()}
        self.top = channel_y + max(count - 1, 0) * LEVEL_PITCH_UM + TRACK_UM
        for net, (x0, x1) in spans.items():
            right = 0.0 if net in axis_nets else x1 + 0.16
            canvas.rect(MET1, x0 - 0.16, self.y[net] - TRACK_UM / 2, right, self.y[net] + TRACK_UM / 2)
        landed = {}  # net -> x of its vias on its track

        def land(net, x):
            near = [other for other in landed.get(net, []) if abs(other - x) < STUB_CLEAR_UM]
            if near:
                canvas.rect(MET2, min(x, near[0]) - STUB_UM / 2, self.y[net] - PAD_TALL_UM / 2,
                            max(x, near[0]) + STUB_UM / 2, self.y[net] + PAD_TALL_UM / 2)
                return
            canvas.via1(x, self.y[net])
            landed.setdefault(net, []).append(x)

        for net, x, ty in terms:
            canvas.stub(x, ty, self.y[net])
            land(net, x)
        for net, x, via in extra:
            if via:
                canvas.via1(x, self.y[net])
        self.end = self.top + 0.6
        if upper:
            y_upper = snap(self.top + gap + upper.top)
            canvas.cell.add(gdstk.Reference(upper.cell, (snap(x_upper), y_upper), x_reflection=True))
            for net, x, ty in upper_terms:
                canvas.stub(x, y_upper - ty, self.y[net])
                land(net, x)
            self.rails.append((upper.rail_net, y_upper - sum(upper.rail) / 2))
            self.end = y_upper + 0.6


def crossover(canvas, *levels):
    """Two nets on adjacent levels change sides on the axis, one in metal 1 and the other in metal 2."""
    y_low, y_high = sorted(levels)
    half = TRACK_UM / 2 - 0.01
    canvas.rect(MET1, -CROSS_UM, y_low - half, half, y_low + half)
    canvas.rect(MET1, -half, y_low - half, half, y_high + half)
    canvas.rect(MET1, -half, y_high - half, CROSS_UM, y_high + half)
    canvas.rect(MET2, -CROSS_UM, y_high - half, half, y_high + half)
    canvas.rect(MET2, -half, y_low - half, half, y_high + half)
    canvas.rect(MET2, -half, y_low - half, CROSS_UM, y_low + half)


# VIAS AND PINS

def stack(canvas, x, y):
    """Via 1 to via 3 on one spot, metal 1 to metal 4."""
    canvas.via1(x, y)
    canvas.via2(x, y)
    canvas.via3(x, y)


def pin(top, layer, name, x0, y0, x1, y1):
    pin_layer = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}[layer]
    text_layer = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}[layer]
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=pin_layer[0], datatype=pin_layer[1]))
    top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer[0],
                        texttype=text_layer[1]))


# MAIN

# left-half unit and its mirror image on the right
MIRROR_PAIRS = [("comp.in1#0", "comp.in2#1"), ("comp.in2#0", "comp.in1#1"), ("pre.in2#0", "pre.in1#1"),
                ("pre.in1#0", "pre.in2#1"), ("pre.tail#0", "pre.tail#1"), ("pre.c2", "pre.c1"),
                ("comp.ln1", "comp.ln2"), ("comp.lp1", "comp.lp2"), ("comp.rp1", "comp.rp2"),
                ("comp.rp3", "comp.rp4"), ("comp.on1", "comp.on2"), ("comp.op1", "comp.op2"), ("pre.rl2", "pre.rl1")]


def build():
    subcircuits = read_subcircuits()
    devices = flatten(subcircuits)
    ports = subcircuits[TOP][0]
    ground, supply = "vss", "vdd"
    for device in devices.values():
        body = device.nets.get("b")
        if "nfet" in device.model and body != ground or "pfet" in device.model and body != supply:
            raise LayoutError(f"{device.name}: body on {body}; the rows tie every body to its well's tap")
        if "res_" in device.model and body != ground:
            raise LayoutError(f"{device.name}: resistor body on {body}, the substrate is {ground}")

    # MIRROR PAIRS
    switches = sorted(n.split(".")[1] for n, d in devices.items() if n.startswith("trimp.") and "fet" in d.model)
    pairs = list(MIRROR_PAIRS) + [(f"trimp.{s}", f"trimn.{s}") for s in switches]
    pairs += [(f"muxb.{part}{k}", f"muxa.{part}{k}") for k in range(8) for part in ("inv_n", "inv_p", "tg_n", "tg_p")]
    for left_unit, right_unit in pairs:
        a, b = devices[left_unit.split("#")[0]], devices[right_unit.split("#")[0]]
        if a.model != b.model or a.params != b.params:
            raise LayoutError(f"{left_unit} and {right_unit} differ, so the two halves cannot mirror each other")

    # PLAN, each row of the left half from its outer end inwards
    # The right half is the left one mirrored, so a net and its partner see the same surroundings. A pair's
    # two units stand one above the other in the half, which makes a cross quad, and its nets cross on the axis.
    mux_n, mux_p = [], []
    for k in reversed(range(8)):
        mux_n += [("risers", [f"bl{k}", f"sel_b{k}"]), (f"muxb.tg_n{k}", False), ("space", 0.3),
                  (f"muxb.inv_n{k}", False), ("space", 0.3)]
        mux_p += [(f"muxb.tg_p{k}", False), (f"muxb.inv_p{k}", False)]
    half_rows = {
        "mux_n": ("n", mux_n),
        "mux_p": ("p", mux_p),
        "pre_lower": ("n", [("pre.tail#0", False), ("pre.in1#0", False)]),
        "pre_upper": ("n", [("pre.c2", False), ("pre.in2#0", False)]),
        "load": ("r", [("pre.rl2", False)]),
        "pair_lower": ("n", [("comp.in2#0", False)]),
        "pair_upper": ("n", [("comp.in1#0", False)]),
        "latch_n": ("n", [("comp.on1", False), ("comp.ln1", False)]),
        "latch_p": ("p", [("comp.op1", False), ("comp.rp3", False), ("comp.lp1", False), ("comp.rp1", False)]),
    }
    top_n = ["comp.bn1b", "comp.bn2b", "comp.bn1", "comp.tail", "comp.bn2", "comp.qn2", "comp.qn1"]
    top_p = ["comp.bp1b", "comp.bp2b", "comp.bp1", "comp.bp2", "comp.qp2", "comp.qp1"]
    axis_rows = {
        "top_n": ("n", [(n, False) for n in top_n[:4]] + [("space", AXIS_GAP_UM)] + [(n, False) for n in top_n[4:]]),
        "top_p": ("p", [(n, False) for n in top_p[:3]] + [("space", AXIS_GAP_UM)] + [(n, False) for n in top_p[3:]]),
        "bias_n": ("n", [("pre.off", False), ("pre.dio", False), ("space", AXIS_GAP_UM), ("pre.en_n", False)]),
        "bias_p": ("p", [("pre.sw", False), ("space", AXIS_GAP_UM), ("pre.en_p", False)]),
        "bias_r": ("r", [("pre.rb", False)]),
    }
    plan = list(half_rows.items()) + list(axis_rows.items())

    # DEVICE CELLS
    placed = {unit.split("#")[0] for _, (_, entries) in plan for unit, _ in entries if unit not in ("risers", "space")}
    placed |= {right_unit.split("#")[0] for _, right_unit in pairs}
    missing = sorted(n for n, d in devices.items() if n.split(".")[0] not in ("trimp", "trimn") and n not in placed)
    if missing:
        raise LayoutError(f"devices with no place in the plan: {missing}")
    requests, unit_cell = {}, {}
    for _, (kind, entries) in plan:
        for unit, _ in entries:
            if unit in ("risers", "space"):
                continue
            device = devices[unit.split("#")[0]]
            if kind == "r":
                segments, length = res_shape(device)
                name = cell_name(device.model, l=length)
                requests[name] = (device.model, {"l": length, "guard": 0})
                unit_cell[unit] = (name, segments)
                continue
            if not device.model.startswith("nfet" if kind == "n" else "pfet"):
                raise LayoutError(f"{device.name} ({device.model}) placed in a row of kind {kind}")
            copies, fingers, finger, length = mos_shape(device, 2 if "#" in unit else 1)
            name = cell_name(device.model, w=finger, l=length, nf=fingers)
            requests[name] = (device.model, {"w": finger, "l": length, "nf": fingers, "guard": 0,
                                             "topc": 1, "botc": 0})
            unit_cell[unit] = (name, copies)
    (unit_w, unit_l), base_p, switched_p = trim_units(devices, "trimp", ground)
    size_n, base_n, switched_n = trim_units(devices, "trimn", ground)
    if size_n != (unit_w, unit_l) or base_n != base_p or len(switched_n) != len(switched_p):
        raise LayoutError("the two trim arrays differ")
    mim = cell_name("cap_mim_m3_1", w=unit_w, l=unit_l)
    requests[mim] = ("cap_mim_m3_1", {"w": unit_w, "l": unit_l})
    switch_sizes = {(devices[f"trimp.{s}"].model, devices[f"trimp.{s}"].params["w"], devices[f"trimp.{s}"].params["l"])
                    for s in switches}
    if len(switch_sizes) != 1:
        raise LayoutError(f"trim switches of more than one size {sorted(switch_sizes)}")
    switch_model, switch_w, switch_l = switch_sizes.pop()
    trim_switch = cell_name(switch_model, w=switch_w, l=switch_l, nf=1)
    requests[trim_switch] = (switch_model, {"w": switch_w, "l": switch_l, "nf": 1, "guard": 0, "topc": 1, "botc": 0})
    cells = generate(requests)

    # ROWS, the mux's p row centred on its n row device by device
    rows = {name: build_row(name, kind, entries, devices, unit_cell, cells)
            for name, (kind, entries) in plan if name != "mux_p"}
    entries = []
    for unit, flip in mux_p:
        partner = unit.replace("_p", "_n")
        entries += [("centre", (unit, rows["mux_n"].units[partner])), (unit, flip)]
    rows["mux_p"] = build_row("mux_p", "p", entries, devices, unit_cell, cells)
    array, spine, lower_edge, buses, ring_rows = trim_array(cells[mim], cells[trim_switch], base_p, switched_p, ground,
                                                            "np_core_trim")
    array_x0 = array.bounding_box()[0][0]

    # COLUMNS OF THE LEFT HALF
    half = gdstk.Cell("np_core_half")
    top = gdstk.Cell(TOP)
    left = Canvas(half)
    middle = Canvas(top)

    def inner(row):
        return -INNER_UM - rows[row].width

    core = INNER_UM + max(rows[r].width for r in ("pre_lower", "pre_upper", "load", "pair_lower", "pair_upper",
                                                  "latch_n", "latch_p"))
    x_mux = inner("mux_n")
    x_fep = -INNER_UM - max(rows[r].width for r in ("pre_upper", "load", "pair_lower")) - 0.7
    x_intp = -core - 0.7
    x_setp = x_intp - 0.6
    x_vss = x_setp - 1.2
    mux_risers = [x_mux + x for x in rows["mux_n"].risers.values()]
    while any(abs(x_vss - x) < 0.8 or abs(x_vss - 1.0 - x) < 0.8 for x in mux_risers):
        x_vss = snap(x_vss - 0.1)
    x_vdd = x_vss - 1.0
    array_edge = x_vdd - 2.0
    half_rails, axis_rails = [], []

    # BITLINES, each between two ground lines in metal 3
    bus_x = rows["mux_n"].width + INNER_UM + 1.0
    bus_ground = [1.0 + k * 2 * BUS_PITCH_UM for k in range(9)]
    bus_y = {f"bl{k}": bus_ground[k] + BUS_PITCH_UM for k in range(8)}
    for y in bus_ground + list(bus_y.values()):
        middle.rect(MET3, -bus_x, y - 0.15, bus_x, y + 0.15)
    for net, y in bus_y.items():
        pin(top, MET3, net, -bus_x, y - 0.15, -bus_x + 0.6, y + 0.15)
    y = bus_ground[-1] + 1.2

    # MUXES
    extra = [(net, x_mux + rows["mux_n"].risers[net], True) for net in rows["mux_n"].risers]
    mux = Channel(left, y, rows["mux_n"], x_mux, rows["mux_p"], x_mux, extra + [("inb", -RISER_UM, True)])
    half_rails += mux.rails
    for k in range(8):
        x = x_mux + rows["mux_n"].risers[f"bl{k}"]
        left.stub(x, bus_y[f"bl{k}"], mux.y[f"bl{k}"])
        left.via2(x, bus_y[f"bl{k}"])
        x = x_mux + rows["mux_n"].risers[f"sel_b{k}"]
        left.stub(x, 0.0, mux.y[f"sel_b{k}"])
    y = mux.end + 1.0

    # FRONT END, pair in a cross quad
    # inb comes up and fep leaves upwards on one column beside the axis, so inb keeps the lower level.
    pre = Channel(left, y, rows["pre_lower"], inner("pre_lower"), rows["pre_upper"], inner("pre_upper"),
                  [("inb", -RISER_UM, True), ("ina", -CROSS_UM, True), ("inb", -CROSS_UM, True),
                   ("pre/dn", -CROSS_UM, True), ("pre/dp", -CROSS_UM, True), ("fep", x_fep, True),
                   ("pre/bias", 0.0, False), ("pre/tail", 0.0, False), (supply, x_vdd, True)],
                  order=[["pre/tail"], ["pre/bias"], ["ina", "inb"], ["pre/dn", "pre/dp"], ["fep"], [supply]],
                  above=[("inb", "fep")], axis_nets=("pre/bias", "pre/tail"))
    half_rails += pre.rails
    left.stub(-RISER_UM, mux.y["inb"], pre.y["inb"])
    crossover(middle, pre.y["ina"], pre.y["inb"])
    crossover(middle, pre.y["pre/dn"], pre.y["pre/dp"])
    stack(left, x_vdd, pre.y[supply])
    y = pre.end + 1.0

    # LOADS
    load = Channel(left, y, rows["load"], inner("load"), extra=[("fep", x_fep, True), (supply, x_vdd, True)])
    half_rails += load.rails
    left.stub(x_fep, pre.y["fep"], load.y["fep"])
    stack(left, x_vdd, load.y[supply])
    y = load.end + 1.0

    # COMPARATOR PAIR, a cross quad
    # fep comes up and the tail leaves upwards on one column beside the axis, so fep keeps the lower level.
    pair = Channel(left, y, rows["pair_lower"], inner("pair_lower"), rows["pair_upper"], inner("pair_upper"),
                   [("fep", x_fep, True), ("fen", -CROSS_UM, True), ("fep", -CROSS_UM, True),
                    ("intn", -CROSS_UM, True), ("intp", -CROSS_UM, True), ("intp", x_intp, True),
                    ("comp/tail", -RISER_UM, True)],
                   order=[["fen", "fep"], [], ["intn", "intp"], [], ["comp/tail"]], above=[("fep", "comp/tail")])
    half_rails += pair.rails
    left.stub(x_fep, load.y["fep"], pair.y["fep"])
    crossover(middle, pair.y["fen"], pair.y["fep"])
    crossover(middle, pair.y["intn"], pair.y["intp"])
    y = pair.end + 1.0

    # LATCH
    # clki comes down the axis itself, so its level stays above the crossing of the latch outputs.
    latch = Channel(left, y, rows["latch_n"], inner("latch_n"), rows["latch_p"], inner("latch_p"),
                    [("intp", x_intp, True), ("comp/setp", x_setp, True), ("comp/outn", -CROSS_UM, True),
                     ("comp/outp", -CROSS_UM, True), ("comp/clki", 0.0, True)],
                    order=[["intp"], ["comp/setp"], ["comp/outn", "comp/outp"], ["comp/clki"]],
                    above=[("comp/outn", "comp/clki"), ("comp/outp", "comp/clki")], axis_nets=("comp/clki",))
    half_rails += latch.rails
    left.stub(x_intp, pair.y["intp"], latch.y["intp"])
    crossover(middle, latch.y["comp/outn"], latch.y["comp/outp"])
    y = latch.end + 1.0

    # TRIM ARRAY, beside the latch with its spine towards the axis
    origin_x = array_edge + array_x0
    origin_y = pair.y["intp"] + 0.3 - lower_edge
    half.add(gdstk.Reference(array, (snap(origin_x), snap(origin_y)), rotation=math.pi, x_reflection=True))
    spine_x = snap(origin_x - spine)
    left.rect(MET1, spine_x - 0.2, pair.y["intp"] - TRACK_UM / 2, x_intp, pair.y["intp"] + TRACK_UM / 2)
    stack(left, spine_x, pair.y["intp"])
    left.rect(MET4, spine_x - 0.15, pair.y["intp"] - 0.25, spine_x + 0.15, origin_y + lower_edge + 0.3)
    trim_ports = sorted({(devices[f"trimp.{s}"].nets["g"], devices[f"trimn.{s}"].nets["g"]) for s in switches})

    # OUTPUT LATCH, CLOCK BUFFER AND TAIL on the axis, between the arrays
    upper = Channel(middle, y, rows["top_n"], -rows["top_n"].risers["space"], rows["top_p"],
                    -rows["top_p"].risers["space"],
                    [("comp/tail", -RISER_UM, True), ("comp/tail", RISER_UM, True), ("comp/setp", x_setp, True),
                     ("comp/setn", -x_setp, True), ("comp/clki", 0.0, True)])
    axis_rails += upper.rails
    left.stub(-RISER_UM, pair.y["comp/tail"], upper.y["comp/tail"])
    left.stub(x_setp, latch.y["comp/setp"], upper.y["comp/setp"])
    middle.stub(0.0, latch.y["comp/clki"], upper.y["comp/clki"])
    y = upper.end + 1.0

    # BIAS, its resistor on top and clear of the arrays
    x_lower, x_upper = -rows["bias_n"].risers["space"], -rows["bias_p"].risers["space"]
    x_bias = min(x_lower, x_upper) - 1.0
    x_rtop = x_bias - 0.6
    bias = Channel(middle, y, rows["bias_n"], x_lower, rows["bias_p"], x_upper,
                   [("pre/bias", 0.0, True), ("pre/bias", x_bias, True), ("pre/rtop", x_rtop, True)])
    axis_rails += bias.rails
    y = bias.end + 0.6
    if rows["bias_r"].width / 2 > -array_edge:
        y = max(y, origin_y + array.bounding_box()[1][1] + 1.0)
    resistor = Channel(middle, y, upper=rows["bias_r"], x_upper=-rows["bias_r"].width / 2,
                       extra=[("pre/bias", x_bias, True), ("pre/rtop", x_rtop, True)])
    axis_rails += resistor.rails
    middle.stub(x_bias, bias.y["pre/bias"], resistor.y["pre/bias"])
    middle.stub(x_rtop, bias.y["pre/rtop"], resistor.y["pre/rtop"])
    stack(middle, 0.0, bias.y["pre/bias"])
    stack(middle, 0.0, pre.y["pre/bias"])
    middle.rect(MET4, -0.2, pre.y["pre/bias"] - 0.25, 0.2, bias.y["pre/bias"] + 0.25)
    y_top = resistor.end + 1.0

    # SUPPLIES, a metal-4 strap of each supply on each side
    for net, ry in half_rails:
        strap = x_vdd if net == supply else x_vss
        left.rect(MET1, strap - 0.25, ry - 0.145, 0.0, ry + 0.145)
        stack(left, strap, ry)
    for net, ry in axis_rails:
        strap = x_vdd if net == supply else x_vss
        middle.rect(MET1, strap - 0.25, ry - 0.145, -strap + 0.25, ry + 0.145)
        stack(middle, strap, ry)
        stack(middle, -strap, ry)
    for y in bus_ground:
        left.via3(x_vss, y)
    for strap in (x_vss, x_vdd):
        left.rect(MET4, strap - 0.3, 0.0, strap + 0.3, y_top)

    # TRIM GROUND, from the ring's inner column in metal 3 to the ground strap
    stacked = [ry for _, ry in half_rails + axis_rails] + [pair.y["intp"]]
    ring_y = next((origin_y + ry for ry in ring_rows if all(abs(origin_y + ry - y) > 1.0 for y in stacked)), None)
    if ring_y is None:
        raise LayoutError("no row of the trim ring clear of the supply stacks")
    left.rect(MET3, origin_x, ring_y - 0.25, x_vss, ring_y + 0.25)
    left.via3(x_vss, ring_y)

    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (0, 0), rotation=math.pi, x_reflection=True))  # the right half

    # PORT LABELS
    for k in range(8):
        x = x_mux + rows["mux_n"].risers[f"sel_b{k}"]
        pin(top, MET2, f"sel_b{k}", x - 0.13, 0.0, x + 0.13, 0.5)
        pin(top, MET2, f"sel_a{k}", -x - 0.13, 0.0, -x + 0.13, 0.5)
    for net, image in trim_ports:
        x, y = origin_x - buses[net], origin_y + lower_edge
        pin(top, MET2, net, x - 0.13, y, x + 0.13, y + 0.5)
        pin(top, MET2, image, -x - 0.13, y, -x + 0.13, y + 0.5)
    for channel, net in ((bias, "eval"), (upper, "clk"), (upper, "dout")):
        x0, ty = channel.spans[net][0], channel.y[net]
        pin(top, MET1, net, x0 - 0.16, ty - 0.16, x0 + 0.3, ty + 0.16)
    pin(top, MET4, ground, x_vss - 0.3, 0.0, x_vss + 0.3, 1.0)
    pin(top, MET4, supply, x_vdd - 0.3, 0.0, x_vdd + 0.3, 1.0)
    unlabelled = sorted(set(ports) - {label.text for label in top.labels})
    if unlabelled:
        raise LayoutError(f"ports without a label: {unlabelled}")

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    for cell in sorted(top.dependencies(True), key=lambda c: c.name):
        library.add(cell)
    library.add(top)
    OUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    # a fixed stamp keeps the file identical from run to run
    library.write_gds(str(OUT_GDS), timestamp=datetime.datetime(1970, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"np_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {OUT_GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        build()
    except LayoutError as error:
        sys.exit(f"np_core layout: {error}")
