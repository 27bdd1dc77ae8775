# -----------------------------------------------------------------------------
# draw_core.py    drawn npn13G2 and rppd arrays, into build/gds
# -----------------------------------------------------------------------------
"""Draw build/gds/hbt_array.gds from the kit's npn13G2 cell and build/gds/res_array.gds from its
rppd PCell, with the counts of cells/hbt_array.sp and cells/gen_res_array.py, and print the
resistance of every ground return. Run from the repository root with the KLayout Python module."""

import argparse
import importlib.util
import math
import os
import pathlib
import sys
import tempfile

import klayout.db as db
import numpy

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUT = pathlib.Path("build/gds")

# Typical sheet and via resistances come from the extraction section of the
# kit's Magic tech file, in milliohms, first of its corners.
EXTRACT = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"

# -----------------------------------------------------------------------------
# layers and rules
# -----------------------------------------------------------------------------

ACTIV  = (1, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD    = (14, 0)
VIA1   = (19, 0)
EXTBLK = (111, 0)
LABELS = {METAL1: (8, 25), METAL2: (10, 25)}

GRID      = 0.005
CUT       = {CONT: 0.16, VIA1: 0.19}
PITCH_CUT = 0.5    # contacts along a tie ring
TRACK     = 0.6    # track pitch
MARGIN    = 1.0    # array to its tie ring

# -----------------------------------------------------------------------------
# shared pieces
# -----------------------------------------------------------------------------


def kit_cell(layout, name):
    """A copy of one cell of the kit's sg13g2_pr.gds."""
    kit = db.Layout()
    kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


def pcell(layout, device):
    """One PCell of the kit's SG13_dev library from a netlist line such as 'rppd w=1u l=48.4u b=0'."""
    python = KIT / "libs.tech/klayout/python"
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]

    # The kit's library writes its preprocessed modules under fixed names in the
    # temporary folder, so two drawings at once race. Each import gets its own.
    if "sg13g2_pycell_lib" not in sys.modules:
        with tempfile.TemporaryDirectory(prefix="sg13g2_pycell_") as private:
            shared, tempfile.tempdir = tempfile.tempdir, private
            try:
                import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
            finally:
                tempfile.tempdir = shared
    name, *values = device.split()
    return layout.create_cell(name, "SG13_dev", dict(value.split("=") for value in values))


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def wire(cell, layer, x1, y1, x2, y2, width, end=None):
    """Straight wire between two centre points, running past each by end (half its width unless given)."""
    end = width / 2 if end is None else end
    path = db.DPath([db.DPoint(x1, y1), db.DPoint(x2, y2)], width, end, end)
    cell.shapes(cell.layout().layer(*layer)).insert(path.polygon())


def cut(cell, layer, x, y):
    half = CUT[layer] / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(text, x, y))


def tie_ring(cell, inner, width, implant):
    """p+ substrate tie on Metal1 around the box inner. Returns the outline of its pSD."""
    layout = cell.layout()
    outer = inner.enlarged(width, width)
    outline = outer.enlarged(implant, implant)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    implanted = (db.Region(outline.to_itype(layout.dbu))
                 - db.Region(inner.enlarged(-implant, -implant).to_itype(layout.dbu)))
    for layer, shapes in ((ACTIV, ring), (METAL1, ring), (PSD, implanted)):
        cell.shapes(layout.layer(*layer)).insert(shapes)

    # contacts on the centre line, corners once
    def spaced(low, high):
        count = int((high - low) / PITCH_CUT) + 1
        return [round((low + (high - low) * k / (count - 1)) / GRID) * GRID for k in range(count)]

    middle = inner.enlarged(width / 2, width / 2)
    xs = spaced(middle.left, middle.right)
    ys = spaced(middle.bottom, middle.top)
    for x in xs:
        cut(cell, CONT, x, ys[0])
        cut(cell, CONT, x, ys[-1])
    for y in ys[1:-1]:
        cut(cell, CONT, xs[0], y)
        cut(cell, CONT, xs[-1], y)
    return outline


# -----------------------------------------------------------------------------
# return resistance from the drawn metal
# -----------------------------------------------------------------------------


def kit_ohms():
    """Ohms per square of Metal1 and Metal2, and per Via1 cut."""
    names = {"(allm1)/metal1": METAL1, "(allm2)/metal2": METAL2, "via1": VIA1}
    ohms = {}
    for line in EXTRACT.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("resist", "contact") and words[1] in names:
            ohms.setdefault(names[words[1]], float(words[2]) / 1000)
    if len(ohms) != len(names):
        raise SystemExit(f"{EXTRACT}: no typical value for {', '.join(set(names) - set(ohms))}")
    return ohms


class Network:
    """Resistors between points of the drawn metal, each point named by its layer and place."""

    def __init__(self, ohms):
        self.ohms = ohms
        self.edges = []

    def wire(self, layer, points, width):
        """A straight wire through the points, counted in squares from point to point."""
        points = sorted({(round(x, 3), round(y, 3)) for x, y in points})
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            squares = math.hypot(x2 - x1, y2 - y1) / width
            self.edges.append(((layer, x1, y1), (layer, x2, y2), squares * self.ohms[layer]))

    def via(self, x, y):
        x, y = round(x, 3), round(y, 3)
        self.edges.append(((METAL1, x, y), (METAL2, x, y), self.ohms[VIA1]))

    def effective(self, devices, port):
        """Effective resistance from the port to the devices."""
        nodes = sorted({node for a, b, _ in self.edges for node in (a, b)})
        index = {node: k for k, node in enumerate(nodes)}
        devices = [(layer, round(x, 3), round(y, 3)) for layer, x, y in devices]
        port = (port[0], round(port[1], 3), round(port[2], 3))
        if port not in index or any(device not in index for device in devices):
            raise SystemExit("return network: the port or a device is not on the drawn metal")
        conductance = numpy.zeros((len(nodes), len(nodes)))
        for a, b, ohms in self.edges:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / ohms
            conductance[j, j] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms
        # Each device draws an equal share of one ampere with the port held at zero,
        # so the mean voltage of the devices is the resistance in series with them.
        current = numpy.zeros(len(nodes))
        for device in devices:
            current[index[device]] += 1 / len(devices)
        kept = [k for k in range(len(nodes)) if k != index[port]]
        try:
            voltage = numpy.linalg.solve(conductance[numpy.ix_(kept, kept)], current[kept])
        except numpy.linalg.LinAlgError:
            raise SystemExit("return network: a device is not joined to its port") from None
        voltage = dict(zip(kept, voltage))
        return sum(voltage[index[device]] for device in devices) / len(devices)


# -----------------------------------------------------------------------------
# hbt_array
# -----------------------------------------------------------------------------

# nodes (C B E S) of each group, as in cells/hbt_array.sp
GROUPS = {
    ("E1", "E1", "VSSQY", "VSS"): "QY",
    ("BZ", "BZ", "EZ", "VSS"):    "QZ",
    ("C2", "B2", "VSSQ2", "VSS"): "BJT2",
    ("VSS", "VSS", "VSS", "VSS"): "dummy",
}
NETS  = ["VSS", "E1", "BZ", "EZ", "C2", "B2", "VSSQ2"]
PORTS = ["E1", "BZ", "EZ", "C2", "B2", "VSSQ2"]

# npn13G2 of the kit: outline, terminal strips on Metal1, emitter pad on Metal2
PITCH_X     = 6.7     # pSD rings abut
PITCH_Y     = 7.11
COLLECTOR_Y = 1.13    # strip centres
BASE_Y      = -1.14
STRIP       = 0.24    # strip height
STRIP_END   = 0.9     # extensions start inside both strips
STUB_X      = 1.45    # collector stub left of the emitter, base stub right
CHANNEL     = 1.65    # first track from a row origin, clear of the strips
SPINE       = 0.6     # Metal2 spines at the left side
HBT_WIRE    = 0.3
HBT_RING    = 0.6     # tie ring width
HBT_IMPLANT = 0.1     # pSD past the tie ring
EMITTER_VIAS = 8      # Via1 under the kit cell's emitter pad
BELT        = 1.2     # Metal2 across QY's emitter pads, 0.38 from the stubs above and below
STRAP       = 2.9     # Metal2 between two columns, 0.3 from the stubs on either side
BAR         = 3.0     # Metal2 above the array, joining the straps


def counts(netlist):
    """Instances of each group of the hbt_array subcircuit."""
    found, inside = {}, False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", "hbt_array"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx" and "npn13g2" in map(str.lower, words):
            group = GROUPS.get(tuple(word.upper() for word in words[1:5]))
            if group is None:
                raise SystemExit(f"hbt_array: {words[0]} on {' '.join(words[1:5])} belongs to no group")
            found[group] = found.get(group, 0) + 1
    return found


def core_shape(devices, centred):
    """Rows and columns of the inner array, fewest cells with the border, then nearest to square."""
    shapes = []
    for rows in range(1, devices + 1):
        for columns in range(-(-devices // rows), -(-devices // rows) + 2):
            spare = rows * columns - devices
            if spare % 2 == 0 and (rows % 2 == 1 and columns % 2 == 1) == centred:
                cells = (rows + 2) * (columns + 2)
                shapes.append((cells, abs((columns + 2) * PITCH_X - (rows + 2) * PITCH_Y), rows, columns))
    return min(shapes)[2:]


def placement(found):
    """Group of each cell, by row and column, with a border of dummies.
    Every group is symmetric about the centre, so QY, QZ and BJT2 share one centroid."""
    active = {group: found.get(group, 0) for group in ("QY", "QZ", "BJT2")}
    if active["QZ"] % 2 or active["BJT2"] % 2:
        raise SystemExit("hbt_array: QZ and BJT2 need even counts for a common centroid")
    rows, columns = core_shape(sum(active.values()), active["QY"] % 2 == 1)

    # orbits under a half turn, nearest the centre first
    orbits = {}
    for row in range(rows):
        for column in range(columns):
            pair = tuple(sorted({(row, column), (rows - 1 - row, columns - 1 - column)}))
            distance = ((column - (columns - 1) / 2) * PITCH_X) ** 2 + ((row - (rows - 1) / 2) * PITCH_Y) ** 2
            orbits[pair] = (distance, pair)
    orbits = [pair for _, pair in sorted(orbits.values())]

    # QY in the middle, QZ and BJT2 interleaved around it, spare cells at the far corners
    grid = [["dummy"] * (columns + 2) for _ in range(rows + 2)]
    left = dict(active)
    for pair in orbits:
        if left["QY"] >= len(pair):
            group = "QY"
        elif left["QY"] or len(pair) == 1:
            raise SystemExit("hbt_array: QY does not fill the centre of the array")
        elif left["QZ"] or left["BJT2"]:
            group = max(("QZ", "BJT2"), key=lambda name: left[name] / active[name] if active[name] else -1)
        else:
            group = "dummy"
        left[group] = left.get(group, 0) - len(pair)
        for row, column in pair:
            grid[row + 1][column + 1] = group
    return grid


def hbt_array(layout, netlist):
    """QY, QZ and BJT2 on one centroid inside a border of dummies, wired to Metal2 spines at the left."""
    found = counts(netlist)
    grid = placement(found)
    nets = {group: dict(zip("CBE", nodes[:3])) for nodes, group in GROUPS.items()}
    device = kit_cell(layout, "npn13G2")
    top = layout.create_cell("hbt_array")

    # devices
    # Every device keeps the kit's orientation, because Magic loses an npn13G2 that is turned.
    for row, groups in enumerate(grid):
        for column in range(len(groups)):
            top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(column * PITCH_X, row * PITCH_Y)))

    # strip extensions, collector and emitter up, base down
    # Channel k lies below row k and serves the collectors and emitters of row k-1.
    channels = [{} for _ in range(len(grid) + 1)]
    for row, groups in enumerate(grid):
        y = row * PITCH_Y
        for column, group in enumerate(groups):
            x = column * PITCH_X
            wire(top, METAL1, x - STUB_X - HBT_WIRE / 2, y + COLLECTOR_Y, x - STRIP_END, y + COLLECTOR_Y, STRIP, 0)
            wire(top, METAL1, x + STRIP_END, y + BASE_Y, x + STUB_X + HBT_WIRE / 2, y + BASE_Y, STRIP, 0)
            cut(top, VIA1, x - STUB_X, y + COLLECTOR_Y)
            cut(top, VIA1, x + STUB_X, y + BASE_Y)
            channels[row + 1].setdefault(nets[group]["C"], []).append((x - STUB_X, y + COLLECTOR_Y))
            if group != "QY":
                channels[row + 1].setdefault(nets[group]["E"], []).append((x, y))
            channels[row].setdefault(nets[group]["B"], []).append((x + STUB_X, y + BASE_Y))

    # Metal1 tracks, Metal2 stubs down or up to them
    cell_box = device.dbbox()
    array = db.DBox(cell_box.left, cell_box.bottom,
                    (len(grid[0]) - 1) * PITCH_X + cell_box.right, (len(grid) - 1) * PITCH_Y + cell_box.top)
    used = [net for net in PORTS if any(net in stubs for stubs in channels)]
    spines = {net: array.left - MARGIN - SPINE / 2 - index * 2 * SPINE for index, net in enumerate(used)}
    tracks = {net: [] for net in NETS}
    track_y = {}
    for channel, stubs in enumerate(channels):
        for index, net in enumerate(net for net in NETS if net in stubs):
            y = (channel - 1) * PITCH_Y + CHANNEL + index * TRACK if channel else -CHANNEL - index * TRACK
            tracks[net].append(y)
            track_y[channel, net] = y
            for x, start in stubs[net]:
                wire(top, METAL2, x, start, x, y, HBT_WIRE)
                cut(top, VIA1, x, y)
            if net != "VSS":
                wire(top, METAL1, spines[net], y, max(x for x, _ in stubs[net]), y, HBT_WIRE)

    # Metal2 spines, one for each port
    for net, x in spines.items():
        wire(top, METAL2, x, min(tracks[net]), x, max(tracks[net]), SPINE, HBT_WIRE / 2)
        for y in tracks[net]:
            cut(top, VIA1, x, y)
        label(top, METAL2, net, x, sum(tracks[net]) / len(tracks[net]))

    # QY's return, all on Metal2: a belt across its emitter pads, a strap up
    # beside each QY column between the stubs, and a bar above the array
    qy = [(column * PITCH_X, row * PITCH_Y)
          for row, groups in enumerate(grid) for column, group in enumerate(groups) if group == "QY"]
    if len({y for _, y in qy}) != 1:
        raise SystemExit("hbt_array: QY must lie in one row for its return belt")
    row_y = qy[0][1]
    straps = sorted({round(x + side * PITCH_X / 2, 3) for x, _ in qy for side in (-1, 1)})
    bar_y = array.top + MARGIN + BAR / 2
    port = (sum(x for x, _ in qy) / len(qy), bar_y)
    wire(top, METAL2, straps[0], row_y, straps[-1], row_y, BELT, 0)
    for x in straps:
        wire(top, METAL2, x, row_y, x, bar_y, STRAP, 0)
    wire(top, METAL2, straps[0], bar_y, straps[-1], bar_y, BAR, STRAP / 2)
    label(top, METAL2, "VSSQY", *port)

    # substrate ties, joined by the VSS tracks
    inner = array.enlarged(MARGIN, MARGIN)
    inner.top = bar_y + BAR / 2 + MARGIN
    inner.left = min(spines.values(), default=array.left) - SPINE / 2 - MARGIN
    outline = tie_ring(top, inner, HBT_RING, HBT_IMPLANT)
    for y in tracks["VSS"]:
        wire(top, METAL1, inner.left, y, inner.right, y, HBT_WIRE, 0)
    label(top, METAL1, "VSS", inner.left - HBT_RING / 2, inner.center().y)

    drawn = sum(group == "dummy" for groups in grid for group in groups)
    print(f"hbt_array: {found.get('QY', 0)} QY, {found.get('QZ', 0)} QZ, {found.get('BJT2', 0)} BJT2, "
          f"{drawn} dummies ({found.get('dummy', 0)} in the netlist)")
    print(f"    {len(grid)} rows of {len(grid[0])}, {outline.width():.2f} by {outline.height():.2f} um")
    for groups in reversed(grid):
        print("    " + " ".join(f"{group:5}" for group in groups))

    # return resistances, from each emitter pad to the port label
    ohms = kit_ohms()
    belt = Network(ohms)
    belt.wire(METAL2, [(x, row_y) for x, _ in qy] + [(x, row_y) for x in straps], BELT)
    for x in straps:
        belt.wire(METAL2, [(x, row_y), (x, bar_y)], STRAP)
    belt.wire(METAL2, [(x, bar_y) for x in straps] + [port], BAR)
    returns = {"VSSQY": belt.effective([(METAL2, x, y) for x, y in qy], (METAL2, *port))}

    emitters = [stub for stubs in channels for stub in stubs.get("VSSQ2", [])]
    tree = Network(ohms)
    for channel, stubs in enumerate(channels):
        if "VSSQ2" in stubs:
            y = track_y[channel, "VSSQ2"]
            for x, start in stubs["VSSQ2"]:
                tree.wire(METAL2, [(x, start), (x, y)], HBT_WIRE)
                tree.via(x, y)
            tree.wire(METAL1, [(x, y) for x, _ in stubs["VSSQ2"]] + [(spines["VSSQ2"], y)], HBT_WIRE)
            tree.via(spines["VSSQ2"], y)
    middle = (spines["VSSQ2"], sum(tracks["VSSQ2"]) / len(tracks["VSSQ2"]))
    tree.wire(METAL2, [(spines["VSSQ2"], y) for y in tracks["VSSQ2"]] + [middle], SPINE)
    returns["VSSQ2"] = tree.effective([(METAL2, x, y) for x, y in emitters], (METAL2, *middle))

    print(f"    returns (Metal1 {ohms[METAL1]} and Metal2 {ohms[METAL2]} Ohm/sq, Via1 {ohms[VIA1]} Ohm)")
    print(f"    VSSQY  {returns['VSSQY']:.3f} Ohm  {len(qy)} QY emitters, Metal2 belt, {len(straps)} straps and bar")
    print(f"    VSSQ2  {returns['VSSQ2']:.3f} Ohm  {len(emitters)} BJT2 emitters, one Via1 each, Metal1 tracks")
    print(f"    every npn13G2 cell adds {ohms[VIA1] / EMITTER_VIAS:.3f} Ohm of its own Via1 under the emitter pad")


# -----------------------------------------------------------------------------
# res_array
# -----------------------------------------------------------------------------

RES_WIRE    = 0.29    # 0.05 of metal around a via on every side
CLEARANCE   = 0.6     # pad or ring edge to the centre of the nearest track
BAR_PITCH   = 1.0     # port bars outside the ring
RES_RING    = 0.5     # tie ring width
RES_IMPLANT = 0.03    # pSD past the tie ring
LANES       = 4       # parallel tracks of each return, each with its own vias
STUB_SPACE  = 0.5     # stub centres in one channel, Metal1 space 0.18
CROSSING    = 1.0     # Metal2 bar joining the two tap bands


class Row:
    """A row of abutted rppd cells, centred on the array, with None for a dummy."""

    def __init__(self, layout, cell, names):
        self.cell, self.names = cell, names
        self.outline = cell.dbbox()
        self.pitch = self.outline.width()
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1)))
        self.pads = sorted((shape.bbox().to_dtype(layout.dbu) for shape in metal.each()), key=lambda pad: pad.bottom)
        self.x = self.y = 0.0

    def place(self, centre):
        self.x = centre - len(self.names) * self.pitch / 2 - self.outline.left

    def pad(self, column, side):
        return self.pads[side].moved(db.DVector(self.x + column * self.pitch, self.y))

    def pad_y(self, side):
        return self.y + self.pads[side].center().y


def free_x(low, high, taken):
    """The place in [low, high] nearest its middle that keeps STUB_SPACE from every x taken."""
    steps = round((high - low) / GRID)
    middle = (low + high) / 2
    for x in sorted((low + k * GRID for k in range(steps + 1)), key=lambda x: abs(x - middle)):
        if all(abs(x - other) >= STUB_SPACE for other in taken):
            return round(x / GRID) * GRID
    raise SystemExit(f"res_array: no room for a stub between {low:.2f} and {high:.2f} um")


def res_array(layout, generator):
    """Two rows of rppd units on one centroid, a band of taps above and below, wired in Metal2 channels."""
    spec = importlib.util.spec_from_file_location("gen_res_array", generator)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if module.DUMMIES != 4 or module.TAP_DUMMIES != 8:
        raise SystemExit("res_array has two unit rows and four tap rows with a dummy at each end, "
                         "so DUMMIES must be 4 and TAP_DUMMIES 8")
    segment, start_node, end_node, taps, _ = module.SEGMENT
    if taps % 8:
        raise SystemExit("res_array: each tap band turns an even number of columns, so TAPS must be a multiple of 8")
    strings = module.STRINGS
    top = layout.create_cell("res_array")
    unit = pcell(layout, module.UNIT)
    tap = pcell(layout, module.TAP)

    # unit row 0 interleaves half of every string, unit row 1 is row 0 turned by 180 degrees
    units = {name: count for name, _, _, count, _ in strings}
    halves = {name: count // 2 for name, count in units.items()}
    total = sum(halves.values())
    placed = dict.fromkeys(halves, 0)
    sequence = []
    for position in range(1, total + 1):
        name = max(halves, key=lambda name: halves[name] * position / total - placed[name])
        placed[name] += 1
        sequence.append(name)
    odd = [name for name, count in units.items() if count % 2]
    half = total // 2
    unit_rows = [[None] + sequence[:half] + odd[0::2] + sequence[half:] + [None],
                 [None] + sequence[half:][::-1] + odd[1::2] + sequence[:half][::-1] + [None]]

    # rows from the bottom: tap band A, the unit rows, tap band B
    # Row k has its bottom pads in channel k and its top pads in channel k + 1. The unit
    # rows start at one x, so their stubs in the middle channel keep apart.
    columns = taps // 4
    tap_row = [None] + [segment] * columns + [None]
    rows = ([Row(layout, tap, tap_row), Row(layout, tap, tap_row)]
            + [Row(layout, unit, names) for names in unit_rows]
            + [Row(layout, tap, tap_row), Row(layout, tap, tap_row)])
    outer = len(rows)

    # ports: bars outside the ring at the left, taps leave at the sides, VSS on the ring
    tap_ports = {f"T{code}" for code in range(taps)}
    terminals = {node for _, start, end, _, _ in strings for node in (start, end)}
    if terminals - set(module.PORTS) - {start_node, end_node} or "VSS" in terminals:
        raise SystemExit("res_array: every string ends on a port other than VSS or on the tap segment")
    bars = {port: BAR_PITCH * k
            for k, port in enumerate(port for port in module.PORTS if port != "VSS" and port not in tap_ports)}
    returns = [port for port in bars if port.startswith("VSS")]
    ring_left = BAR_PITCH * len(bars)
    width = max(len(row.names) * row.pitch for row in rows)
    centre = ring_left + RES_RING + MARGIN + width / 2
    ring_right = centre + width / 2 + MARGIN + RES_RING
    for row in rows:
        row.place(centre)
    rows[3].x = rows[2].x
    exits = (-BAR_PITCH / 2, ring_right + BAR_PITCH / 2)

    # unit pads of each net: row 0 left to right, then row 1 right to left, turning in the middle channel
    ends = {}
    stubs = (rows[2].pads[0].left + RES_WIRE / 2, rows[2].pads[0].right - RES_WIRE / 2)
    for name, start, end, count, _ in strings:
        order = [(0, column) for column, one in enumerate(unit_rows[0]) if one == name]
        order += [(1, column) for column, one in reversed(list(enumerate(unit_rows[1]))) if one == name]
        first_row = sum(row == 0 for row, _ in order)
        middle = first_row % 2 == 0 or first_row == len(order)
        nodes = [start] + [f"{name}_{k}" for k in range(1, count)] + [end]
        for k, (row, column) in enumerate(order):
            index = 2 + row
            x = rows[index].x + column * rows[index].pitch + stubs[row]
            for node, inward in ((nodes[k], middle), (nodes[k + 1], not middle)):
                side = int(inward == (row == 0))
                ends.setdefault(node, []).append((index + side, x, index, side))
            middle = not middle

    # tap chain: band B up one column and down the next from its left end, band A likewise from its right
    chain = []
    for pair, order in (((4, 5), range(1, columns + 1)), ((1, 0), range(columns, 0, -1))):
        for k, column in enumerate(order):
            steps = [(row, column) for row in pair]
            chain += steps if k % 2 == 0 else steps[::-1]

    def taken(channel):
        return [x for points in ends.values() for one, x, _, _ in points if one == channel]

    def pad_stub(row, column, side, node):
        pad = rows[row].pad(column, side)
        x = free_x(pad.left + RES_WIRE / 2, pad.right - RES_WIRE / 2, taken(row + side))
        ends.setdefault(node, []).append((row + side, x, row, side))

    # tap joins: strips across the inner channels, turns beside a neighbour, outward turns leave the ring
    strips, turns, outward = [], [], []
    for index in (0, taps - 1):
        row, column = chain[index]
        neighbour = chain[1] if index == 0 else chain[-2]
        pad_stub(row, column, int(neighbour[0] < row), start_node if index == 0 else end_node)
    for index in range(1, taps):
        (row, column), (next_row, next_column) = chain[index - 1], chain[index]
        node = f"T{taps - index}"
        if abs(row - next_row) > 1:
            # the two bands meet on a bar outside the ring
            crossing = node
            for one, other in ((index - 1, index - 2), (index, index + 1)):
                pad_stub(*chain[one], int(chain[other][0] < chain[one][0]), node)
        elif column == next_column:
            lower = min(row, next_row)
            strips.append((lower, column))
            x = rows[lower].pad(column, 1).center().x
            ends.setdefault(node, []).append((lower + 1, x, lower, 1))
        else:
            side = row % 2
            first = rows[row].pad(min(column, next_column), side)
            second = rows[row].pad(max(column, next_column), side)
            turns.append((row, min(column, next_column), side))
            if row + side in (0, outer):
                outward.append((node, first.right / 2 + second.left / 2, row, side))
            else:
                x = free_x(first.left + RES_WIRE / 2, second.right - RES_WIRE / 2, taken(row + side))
                ends.setdefault(node, []).append((row + side, x, row, side))
    bars[crossing] = ring_right + BAR_PITCH + CROSSING / 2

    def reach(node, xs):
        """Span of a track, from the port's bar or the nearer side of the array to the farthest stub."""
        if node in bars:
            xs = xs + [bars[node]]
        elif node in tap_ports:
            xs = xs + [exits[0] if sum(xs) / len(xs) < centre else exits[1]]
        return min(xs), max(xs)

    # tracks, first fit from the left in each channel, the longest of equal start first
    # Tap exits to the left all start at the side, so the one from nearest the middle takes
    # the track by the inner tap row. Beside the outer row, a long exit couples to the films
    # of the taps next to its own, and layout/film_caps.py can no longer tell their units apart.
    spans = []
    for node, points in ends.items():
        for channel in sorted({point[0] for point in points}):
            left, right = reach(node, [x for one, x, _, _ in points if one == channel])
            for lane in range(LANES if node in returns else 1):
                spans.append((left, right, channel, node, lane))
    tracks, reaches = {}, [[] for _ in range(outer + 1)]
    for left, right, channel, node, _ in sorted(spans, key=lambda span: (span[0], -span[1], *span[2:])):
        free = [k for k, end in enumerate(reaches[channel]) if end + RES_WIRE + TRACK / 2 < left]
        k = free[0] if free else len(reaches[channel])
        reaches[channel][k:k + 1] = [right]
        tracks.setdefault((channel, node), []).append(k)

    # heights, channel 0 at the bottom
    def height(channel):
        return 2 * CLEARANCE + max(len(reaches[channel]) - 1, 0) * TRACK

    bases = [RES_RING]
    for index, row in enumerate(rows):
        row.y = bases[-1] + height(index) - row.pads[0].bottom
        bases.append(row.y + row.pads[1].top)
    ring_top = bases[-1] + height(outer) + RES_RING

    # Channels below the unit rows count their tracks from the top, as band B's turned by
    # 180 degrees, so the long tap exits keep off the films of band A as they do in band B.
    def track_ys(channel, node):
        if channel < 3:
            return [bases[channel] + height(channel) - CLEARANCE - k * TRACK for k in tracks[channel, node]]
        return [bases[channel] + CLEARANCE + k * TRACK for k in tracks[channel, node]]

    # cells and dummies, dummies also tied to the ring
    # Abutted cells leave 40 nm slots in pSD and EXTBlock, so each row gets one piece of both.
    for row in rows:
        last = len(row.names) - 1
        for column in range(last + 1):
            top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(row.x + column * row.pitch, row.y)))
        for layer in (PSD, EXTBLK):
            shape = db.Region(row.cell.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)
            box(top, layer, row.x + shape.left, row.y + shape.bottom,
                row.x + last * row.pitch + shape.right, row.y + shape.top)
        for side in (0, 1):
            first, final = row.pad(0, side), row.pad(last, side)
            box(top, METAL1, ring_left + RES_RING / 2, first.bottom, first.right, first.top)
            box(top, METAL1, final.left, final.bottom, ring_right - RES_RING / 2, final.top)
    tie_ring(top, db.DBox(ring_left + RES_RING, RES_RING, ring_right - RES_RING, ring_top - RES_RING),
             RES_RING, RES_IMPLANT)

    # tap joins on Metal1
    for lower, column in strips:
        below, above = rows[lower].pad(column, 1), rows[lower + 1].pad(column, 0)
        box(top, METAL1, below.left, below.bottom, below.right, above.top)
    for row, column, side in turns:
        first, second = rows[row].pad(column, side), rows[row].pad(column + 1, side)
        box(top, METAL1, first.left, first.bottom, second.right, second.top)
    for node, x, row, side in outward:
        y = rows[row].pad_y(side)
        cut(top, VIA1, x, y)
        end = -BAR_PITCH / 2 if side == 0 else ring_top + BAR_PITCH / 2
        wire(top, METAL2, x, y, x, end, RES_WIRE)
        label(top, METAL2, node, x, end)

    # stubs on Metal1 through every track of their net, tracks on Metal2
    feet = {}
    for node, points in ends.items():
        for channel, x, row, side in points:
            y_pad, ys = rows[row].pad_y(side), track_ys(channel, node)
            wire(top, METAL1, x, y_pad, x, max(ys, key=lambda y: abs(y - y_pad)), RES_WIRE)
            for y in ys:
                cut(top, VIA1, x, y)
            feet[node] = (x, y_pad, ys)
        for channel in sorted({point[0] for point in points}):
            left, right = reach(node, [x for one, x, _, _ in points if one == channel])
            ys = track_ys(channel, node)
            for y in ys:
                wire(top, METAL2, left, y, right, y, RES_WIRE)
                if node in bars and node != crossing:
                    cut(top, VIA1, bars[node], y)
            if node in tap_ports and node not in bars:
                label(top, METAL2, node, left if left in exits else right, ys[0])

    # port bars and labels
    for port, x in bars.items():
        ys = [y for channel in range(outer + 1) if (channel, port) in tracks for y in track_ys(channel, port)]
        if port == crossing:
            wire(top, METAL2, x, min(ys), x, max(ys), CROSSING, RES_WIRE / 2)
            label(top, METAL2, port, x, (min(ys) + max(ys)) / 2)
        else:
            wire(top, METAL1, x, min(ys) - 0.5, x, max(ys) + 0.5, RES_WIRE)
            label(top, METAL1, port, x, ys[0])
    label(top, METAL1, "VSS", ring_left + RES_RING / 2, ring_top / 2)

    size = top.dbbox()
    print(f"res_array: {sum(units.values())} units in {len(strings)} strings, {module.DUMMIES} dummies, "
          f"{taps} taps in {segment}, {module.TAP_DUMMIES} dummies")
    print(f"    unit rows of {len(unit_rows[0])} and {len(unit_rows[1])}, tap rows of {len(tap_row)} "
          f"above and below, {size.width():.2f} by {size.height():.2f} um")

    # return resistances, from the foot's pad to the port label
    ohms = kit_ohms()
    print(f"    returns (Metal1 {ohms[METAL1]} and Metal2 {ohms[METAL2]} Ohm/sq, Via1 {ohms[VIA1]} Ohm)")
    for port in returns:
        if len(ends[port]) != 1:
            raise SystemExit(f"res_array: {port} is not the foot of one string")
        x, y_pad, ys = feet[port]
        foot = Network(ohms)
        foot.wire(METAL1, [(x, y_pad)] + [(x, y) for y in ys], RES_WIRE)
        for y in ys:
            foot.via(x, y)
            foot.wire(METAL2, [(x, y), (bars[port], y)], RES_WIRE)
            foot.via(bars[port], y)
        foot.wire(METAL1, [(bars[port], y) for y in ys], RES_WIRE)
        string = next(name for name, _, end, _, _ in strings if end == port)
        print(f"    {port:6} {foot.effective([(METAL1, x, y_pad)], (METAL1, bars[port], ys[0])):.3f} Ohm  "
              f"foot of {string}, {len(ys)} tracks of {abs(x - bars[port]):.1f} um")


# -----------------------------------------------------------------------------
# both arrays
# -----------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hbt-netlist", default="cells/hbt_array.sp", help="netlist that sets the npn13G2 counts")
    parser.add_argument("--res-generator", default="cells/gen_res_array.py", help="script that sets the rppd counts")
    options = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    for name, draw, source in (("hbt_array", hbt_array, options.hbt_netlist),
                               ("res_array", res_array, options.res_generator)):
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, source)
        layout.write(str(OUT / f"{name}.gds"))


if __name__ == "__main__":
    main()
