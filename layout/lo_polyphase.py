# Layout generator for lo_polyphase, the LO RC-CR polyphase network

import sys
import tomllib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer.kit import SMALLEST_SIDE_UM  # noqa: E402

CELL_NAME = "lo_polyphase"
LIBRARY = "SG13_dev"
GRID = 0.005

DEVICES = {
    "RIP": "rppd", "RIN": "rppd", "RQP": "rppd", "RQN": "rppd",
    "CIP": "cap_cmim", "CIN": "cap_cmim", "CQP": "cap_cmim", "CQN": "cap_cmim",
}
PCELLS = {"rppd": "rppd", "cap_cmim": "cmim"}

# The P half is drawn as is and the N half turned by 180 degrees about the centre,
# so every P wire has an N twin of the same shape.
HALVES = (
    {"series_resistor": "RIP", "shunt_capacitor": "CIP", "series_capacitor": "CQP", "shunt_resistor": "RQP",
     "input": "LOP", "in_phase": "IP", "quadrature": "QP"},
    {"series_resistor": "RIN", "shunt_capacitor": "CIN", "series_capacitor": "CQN", "shunt_resistor": "RQN",
     "input": "LON", "in_phase": "IN", "quadrature": "QN"},
)

LAYERS = {
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "PolyRes": 128,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
LABEL_DATATYPE = 25

# design rules
VIA = 0.19
VIA_ENCLOSURE = 0.05
TOP_VIA = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_IN_METAL5 = 0.1
TOP_VIA_IN_TOP_METAL = 0.42
TOP_METAL_WIDTH = 1.64
TOP_METAL_SPACE = 1.64
METAL_SPACE = 0.3

# Via arrays use the 0.29 um spacing of large arrays (V1.b1, Vn.b1) across a
# pad and 0.22 um along it, which the rule allows for any array size. Each cut
# extracts at about 9 ohm, so the pads carry as many as fit.
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29

# floorplan
ROW_GAP = 0.2
PLATE_OVERLAP = 1.0
VBQ_WIDTH = 0.8
RISER_WIDTH = 0.9
HUB_WIDTH = 1.4
SIDE_OFFSET = RISER_WIDTH + METAL_SPACE
TAP_SIDE = "1u"


def fail(message):
    print(f"lo_polyphase.py: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    steps = round(value / GRID, 6)
    return round((int(steps) + (steps > int(steps))) * GRID, 4)


def microns(value):
    return f"{round(value, 4):g}u"


# sizes file

def read_sizes(path):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        fail(f"{path}: no such sizes file")
    except OSError as error:
        fail(f"{path}: cannot read the sizes file ({error.strerror})")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        fail(f"{path}: not a valid TOML sizes file ({error})")

    cell = data.get(CELL_NAME)
    if not isinstance(cell, dict):
        fail(f"{path}: no [{CELL_NAME}] table")

    sizes = {}
    for name, kind in DEVICES.items():
        table = cell.get(name)
        if not isinstance(table, dict):
            fail(f"{path}: no [{CELL_NAME}.{name}] table")
        if table.get("device") != kind:
            fail(f"{path}: {CELL_NAME}.{name}: device must be {kind!r}, not {table.get('device')!r}")
        values = []
        for key in ("w_um", "l_um"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                fail(f"{path}: {CELL_NAME}.{name}.{key} must be a number, not {value!r}")
            if value < SMALLEST_SIDE_UM[kind]:
                fail(f"{path}: {CELL_NAME}.{name}.{key} = {value:g} is under the PCell minimum of {SMALLEST_SIDE_UM[kind]}")
            values.append(float(value))
        sizes[name] = tuple(values)
    return sizes


# geometry helpers

def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def shared_rows(first, second):
    bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
    return (bottom, top) if top > bottom else None


def cut_array(area, size, space, enclosure, space_across=None):
    """Cuts of one size filling area, centred, at least enclosure inside it.

    space_across, if given, spaces the cuts across the shorter side of area.
    """
    def positions(low, high, gap):
        count = int((high - low - 2 * enclosure + gap) / (size + gap) + 1e-6)
        while count > 0:
            span = count * size + (count - 1) * gap
            start = snap((low + high - span) / 2)
            if start < low + enclosure - 1e-6:
                start = round(start + GRID, 4)
            if start + span <= high - enclosure + 1e-6:
                return [round(start + i * (size + gap), 4) for i in range(count)]
            count -= 1
        return []

    across = space if space_across is None else space_across
    x_space, y_space = (across, space) if area.height() >= area.width() else (space, across)
    return [db.DBox(x, y, x + size, y + size)
            for x in positions(area.left, area.right, x_space)
            for y in positions(area.bottom, area.top, y_space)]


def cell_boxes(cell, layer):
    layout = cell.layout()
    found = []
    shapes = cell.begin_shapes_rec(layout.layer(LAYERS[layer], 0))
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


def cell_extent(cell, layer):
    total = db.DBox()
    for found in cell_boxes(cell, layer):
        total += found
    return total


# devices

class Device:
    """One PCell variant of the kit, with the geometry the routing needs."""

    def __init__(self, layout, name, kind, width, length):
        parameters = {"w": microns(width), "l": microns(length)}
        if kind == "rppd":
            parameters["b"] = "0"
        self.name = name
        self.cell = layout.create_cell(PCELLS[kind], LIBRARY, parameters)
        if self.cell is None:
            fail(f"no {LIBRARY} PCell {PCELLS[kind]}; run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        self.footprint = self.cell.dbbox()


class Placed:
    """A device at a transformation in the P frame."""

    def __init__(self, device, transformation):
        self.device = device
        self.transformation = transformation

    def footprint(self):
        return self.transformation * self.device.footprint

    def extent(self, layer):
        return self.transformation * cell_extent(self.device.cell, layer)

    def bars(self):
        return [self.transformation * found for found in cell_boxes(self.device.cell, "Metal1")]


class Half:
    """Draws in the P frame, turned by a fixed rotation about the centre."""

    def __init__(self, top, turn):
        self.top = top
        self.layout = top.layout()
        self.turn = db.DTrans(turn)

    def rectangle(self, layer, area):
        self.top.shapes(self.layout.layer(LAYERS[layer], 0)).insert(self.turn * area)

    def label(self, layer, name, point):
        text = db.DText(name, db.DTrans(self.turn * point))
        self.top.shapes(self.layout.layer(LAYERS[layer], LABEL_DATATYPE)).insert(text)

    def place(self, cell, transformation):
        self.top.insert(db.DCellInstArray(cell.cell_index(), self.turn * transformation))

    def stack(self, area, bottom="Metal1", top="Metal5"):
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.rectangle(metal, area)
        for cut in CUTS[first:last]:
            for via in cut_array(area, VIA, VIA_SPACE, VIA_ENCLOSURE, VIA_ARRAY_SPACE):
                self.rectangle(cut, via)


# floorplan in the P frame
#
# Ring of CIP RIP CQP along the top and RQP on the right, turned for the N half.
# Each capacitor sits in the corner of its slot nearest the centre, so a larger
# one grows outwards and moves nothing else.

def series_resistor_place(device, centre_y):
    turned = db.DTrans(db.DTrans.R90)
    body = turned * cell_extent(device.cell, "PolyRes")
    shift = db.DVector(snap(-body.center().x), snap(centre_y - body.center().y))
    return Placed(device, db.DTrans(shift) * turned)


def shunt_resistor_place(device, column_left):
    body = cell_extent(device.cell, "PolyRes")
    shift = db.DVector(snap(column_left - device.footprint.left), snap(-body.center().y))
    return Placed(device, db.DTrans(shift))


def corner_place(device, corner_x, corner_y, outward):
    plate = cell_extent(device.cell, "Metal5")
    inner_x = plate.right if outward < 0 else plate.left
    return Placed(device, db.DTrans(db.DVector(snap(corner_x - inner_x), snap(corner_y - plate.bottom))))


def island(bar, outward):
    """Metal1 to Metal5 pad on a series resistor's bar, with TopVia1 room at its outer end.

    The two top-plate straps of one resistor must stay 1.64 um apart on
    TopMetal1, so the TopVia1 columns sit outside that gap, past the bars.
    """
    reach = TOP_METAL_SPACE / 2 + TOP_VIA_IN_TOP_METAL + TOP_VIA + TOP_VIA_IN_METAL5
    middle = bar.center().y
    bottom = min(bar.bottom, middle - TOP_METAL_WIDTH / 2)
    top = max(bar.top, middle + TOP_METAL_WIDTH / 2)
    if outward < 0:
        return box(min(bar.left, -reach), bottom, bar.right, top)
    return box(bar.left, bottom, max(bar.right, reach), top)


def plan(devices):
    """Half width of the middle column and half height of the middle row."""
    middle_half_width = 0
    for half in HALVES:
        placed = series_resistor_place(devices[half["series_resistor"]], 0)
        left_bar, right_bar = sorted(placed.bars(), key=lambda found: found.left)
        reach = max(-island(left_bar, -1).left, island(right_bar, 1).right)
        middle_half_width = max(middle_half_width, reach + METAL_SPACE, placed.footprint().right)

    middle_half_height = HUB_WIDTH / 2 + METAL_SPACE
    for half in HALVES:
        placed = shunt_resistor_place(devices[half["shunt_resistor"]], 0)
        middle_half_height = max(middle_half_height, placed.footprint().top + ROW_GAP)

    return snap_up(middle_half_width), snap_up(middle_half_height)


# one half

def draw_half(half, roles, devices, middle_half_width, middle_half_height):
    shunt_capacitor = corner_place(devices[roles["shunt_capacitor"]], -middle_half_width, middle_half_height, -1)
    series_capacitor = corner_place(devices[roles["series_capacitor"]], middle_half_width, middle_half_height, 1)
    shunt_resistor = shunt_resistor_place(devices[roles["shunt_resistor"]], middle_half_width + SIDE_OFFSET)

    # series resistor centred on the top plates' shared rows
    plates = [capacitor.extent("TopMetal1") for capacitor in (shunt_capacitor, series_capacitor)]
    rows = shared_rows(*plates)
    if rows is None:
        fail(f"{roles['shunt_capacitor']} and {roles['series_capacitor']} top plates share no rows")
    series_device = devices[roles["series_resistor"]]
    lowest = middle_half_height + ROW_GAP + max(
        (db.DTrans(db.DTrans.R90) * series_device.footprint).height() / 2, TOP_METAL_WIDTH / 2)
    series_resistor = series_resistor_place(series_device, max(sum(rows) / 2, lowest))

    for placed in (series_resistor, shunt_resistor, shunt_capacitor, series_capacitor):
        half.place(placed.device.cell, placed.transformation)

    draw_top_plate_links(half, roles, series_resistor, shunt_capacitor, series_capacitor)
    draw_bottom_plate_link(half, roles, shunt_resistor, series_capacitor, middle_half_height)

    # VBQ on Metal1, a Z through the centre
    bar = min(shunt_resistor.bars(), key=lambda found: found.bottom)
    bottom = bar.top - VBQ_WIDTH
    half.rectangle("Metal1", box(bar.left, bottom, bar.right, bar.top))
    half.rectangle("Metal1", box(-VBQ_WIDTH / 2, bottom, bar.left + VBQ_WIDTH, bar.top))
    half.rectangle("Metal1", box(-VBQ_WIDTH / 2, bottom, VBQ_WIDTH / 2, VBQ_WIDTH / 2))

    # VSS riser from the shunt capacitor's bottom plate into the centre hub
    riser_left = -middle_half_width - RISER_WIDTH
    half.rectangle("Metal5", box(riser_left, -HUB_WIDTH / 2, -middle_half_width, middle_half_height + PLATE_OVERLAP))
    half.rectangle("Metal5", box(riser_left, -HUB_WIDTH / 2, HUB_WIDTH / 2, HUB_WIDTH / 2))

    draw_tap(half, shunt_capacitor)


def draw_top_plate_links(half, roles, series_resistor, shunt_capacitor, series_capacitor):
    """Series resistor to the shunt capacitor's top plate on the left, the series one's on the right."""
    left_bar, right_bar = sorted(series_resistor.bars(), key=lambda found: found.left)
    for bar, outward, capacitor, net in ((left_bar, -1, shunt_capacitor, roles["in_phase"]),
                                         (right_bar, 1, series_capacitor, roles["input"])):
        pad = island(bar, outward)
        half.stack(pad)

        plate = capacitor.extent("TopMetal1")
        rows = shared_rows(pad, plate)
        if rows is None or rows[1] - rows[0] < TOP_METAL_WIDTH:
            fail(f"{capacitor.device.name} top plate does not reach {series_resistor.device.name}")
        bottom, top = rows

        via_left = pad.left + TOP_VIA_IN_METAL5 if outward < 0 else pad.right - TOP_VIA_IN_METAL5 - TOP_VIA
        column = db.DBox(via_left, max(bottom + TOP_VIA_IN_TOP_METAL, pad.bottom + TOP_VIA_IN_METAL5),
                         via_left + TOP_VIA, min(top - TOP_VIA_IN_TOP_METAL, pad.top - TOP_VIA_IN_METAL5))
        for via in cut_array(column, TOP_VIA, TOP_VIA_SPACE, 0):
            half.rectangle("TopVia1", via)

        if outward < 0:
            strap = box(plate.center().x, bottom, via_left + TOP_VIA + TOP_VIA_IN_TOP_METAL, top)
        else:
            strap = box(via_left - TOP_VIA_IN_TOP_METAL, bottom, plate.center().x, top)
        half.rectangle("TopMetal1", strap)
        half.label("TopMetal1", net, strap.center())


def draw_bottom_plate_link(half, roles, shunt_resistor, series_capacitor, middle_half_height):
    """Shunt resistor's upper bar stacked straight up into the series capacitor's bottom plate."""
    top_bar = max(shunt_resistor.bars(), key=lambda found: found.top)
    plate = series_capacitor.extent("Metal5")
    reach = box(top_bar.left, top_bar.bottom, top_bar.right, middle_half_height + PLATE_OVERLAP)
    pad = reach & plate
    if pad.empty() or pad.height() < PLATE_OVERLAP:
        fail(f"{series_capacitor.device.name} bottom plate does not reach {shunt_resistor.device.name}")
    pad = box(pad.left, top_bar.bottom, pad.right, pad.top)
    half.stack(pad)
    half.label("Metal5", roles["quadrature"], pad.center())


def draw_tap(half, shunt_capacitor):
    """Substrate tie under the VSS bottom plate, so the resistors' bulk is VSS."""
    tap = half.layout.create_cell("ptap1", LIBRARY, {"w": TAP_SIDE, "l": TAP_SIDE})
    centre = shunt_capacitor.extent("Metal5").center() - tap.dbbox().center()
    shift = db.DTrans(db.DVector(snap(centre.x), snap(centre.y)))
    half.place(tap, shift)
    half.stack(shift * cell_extent(tap, "Metal1"))


def main():
    sizes_path = globals().get("sizes")
    gds_path = globals().get("gds")
    if not sizes_path or not gds_path:
        fail("give -rd sizes=SIZES.toml -rd gds=OUTPUT.gds")
    sizes = read_sizes(sizes_path)

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL_NAME)

    devices = {name: Device(layout, name, kind, *sizes[name]) for name, kind in DEVICES.items()}
    middle_half_width, middle_half_height = plan(devices)
    for turn, roles in zip((db.DTrans.R0, db.DTrans.R180), HALVES):
        draw_half(Half(top, turn), roles, devices, middle_half_width, middle_half_height)

    # shared nets, labelled once at the centre
    centre = Half(top, db.DTrans.R0)
    centre.label("Metal1", "VBQ", db.DPoint(0, 0))
    centre.label("Metal5", "VSS", db.DPoint(0, 0))

    output = Path(gds_path)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(output), options)
    size = top.dbbox()
    print(f"lo_polyphase: {size.width():.2f} um x {size.height():.2f} um, written to {output}")


main()
