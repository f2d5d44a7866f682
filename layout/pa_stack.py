import math
import os
import re
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

SCHEMATIC = "circuits/pa_stack.sp"
PORTS = ["b1", "vb1", "out", "lad", "foot", "gnd"]

# LAYERS
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
CUTS = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0), M5: (125, 0)}
LABEL = 25

# Via1 to Via4: 0.19 um cuts. The array space of 0.29 um also holds in arrays larger than 3 by 3.
CUT_SIZE, CUT_SPACE, CUT_ENCLOSURE = 0.19, 0.29, 0.05
TOP_CUT_SIZE, TOP_CUT_SPACE = 0.42, 0.84


# SCHEMATIC

def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.lower())
    if not match:
        raise SystemExit(f"{SCHEMATIC}: unreadable size {text}")
    value = float(match.group(1))
    return value * {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]


def read_schematic(path):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    devices = {}
    ports = None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            continue
        if not words[0].lower().startswith("x"):
            raise SystemExit(f"{path}: unexpected line: {line}")
        plain = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        devices[plain[0].lower()] = {"nodes": plain[1:-1], "model": plain[-1], "params": params}
    if ports != PORTS:
        raise SystemExit(f"{path}: ports {ports}, expected {PORTS}")
    return devices


devices = read_schematic(SCHEMATIC)


def device(name, model):
    if name not in devices:
        raise SystemExit(f"{SCHEMATIC}: no instance {name}")
    if devices[name]["model"] != model:
        raise SystemExit(f"{SCHEMATIC}: {name} is {devices[name]['model']}, expected {model}")
    return devices[name]


def size(name, key):
    return microns(devices[name]["params"][key])


drawn = set()


# GEOMETRY

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pa_stack")


def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(db.DText(text, snap(x), snap(y)))


def cuts(lower, x1, y1, x2, y2):
    """Fill a rectangle that both metals cover with an array of cuts."""
    if lower == M5:
        size_, space, enclosure = TOP_CUT_SIZE, TOP_CUT_SPACE, 0.42
    else:
        size_, space, enclosure = CUT_SIZE, CUT_SPACE, CUT_ENCLOSURE
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = int((x2 - x1 - 2 * enclosure + space) // (size_ + space))
    rows = int((y2 - y1 - 2 * enclosure + space) // (size_ + space))
    if columns < 1 or rows < 1:
        raise SystemExit(f"no room for a cut at {x1:.3f} {y1:.3f}")
    left = (x1 + x2) / 2 - (columns * size_ + (columns - 1) * space) / 2
    bottom = (y1 + y2) / 2 - (rows * size_ + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size_ + space)
            y = bottom + row * (size_ + space)
            box(CUTS[lower], x, y, x + size_, y + size_)


def stack(x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper over one rectangle, with cuts between."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for layer in levels:
        box(layer, x1, y1, x2, y2)
    for layer in levels[:-1]:
        cuts(layer, x1, y1, x2, y2)


def place(cell, x, y, rotation=0):
    transform = db.DTrans(rotation, False, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return transform


def moved(transform, x1, y1, x2, y2):
    """A box of a device's own coordinates, where the device was placed."""
    return transform * db.DBox(x1, y1, x2, y2)


def npn(name, nx):
    device(name, "npn13G2")
    if int(devices[name]["params"]["nx"]) != nx:
        raise SystemExit(f"{SCHEMATIC}: {name} has Nx={devices[name]['params']['nx']}, the floorplan holds Nx={nx}")
    drawn.add(name)
    return layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})


def rppd(name, length=None):
    device(name, "rppd")
    if devices[name]["params"].get("b", "0") != "0":
        raise SystemExit(f"{SCHEMATIC}: {name} must have b=0")
    drawn.add(name)
    return layout.create_cell("rppd", "SG13_dev", {
        "w": f"{size(name, 'w'):.3f}u", "l": f"{(length or size(name, 'l')):.3f}u", "b": 0})


def cmim(name):
    device(name, "cap_cmim")
    drawn.add(name)
    return layout.create_cell("cmim", "SG13_dev", {"w": f"{size(name, 'w'):.3f}u", "l": f"{size(name, 'l'):.3f}u"})


def net(name, terminal):
    return devices[name]["nodes"][terminal]


# NPN13G2 PINS (Nx = 10, own coordinates)
COLLECTOR_Y = (1.02, 1.46)
BASE_Y = (-1.26, -1.02)
EMITTER_Y = (-0.785, 0.77)
STRIP_X = (-0.925, 17.575)
NPN_LEFT, NPN_RIGHT, NPN_BOTTOM, NPN_TOP = -3.35, 20.0, -3.33, 3.78

# STACK FLOORPLAN
# Each level is three Nx = 10 devices side by side. The collector sheet of one level
# (Metal1, then Metal2 through Via1) runs up over the base bus of the next level
# straight onto its emitter strip, so every device sees the same wiring.
LEVEL_PITCH = 8.2
DEVICE_PITCH = 24.35
LEVEL_Y = [11.0, 11.0 + LEVEL_PITCH, 11.0 + 2 * LEVEL_PITCH]
DEVICE_X = [-NPN_LEFT + column * DEVICE_PITCH for column in range(3)]
SHEET_X = (DEVICE_X[0] + STRIP_X[0], DEVICE_X[2] + STRIP_X[1])
GROUND_Y = (1.0, 3.0)

levels = [["xq1a", "xq1b", "xq1c"], ["xq2a", "xq2b", "xq2c"], ["xq3a", "xq3b", "xq3c"]]
expected = [("n1", "b1", "gnd"), ("n2", "b2", "n1"), ("out", "b3", "n2")]
for level, names in enumerate(levels):
    y0 = LEVEL_Y[level]
    for column, name in enumerate(names):
        if tuple(device(name, "npn13G2")["nodes"][:3]) != expected[level]:
            raise SystemExit(f"{SCHEMATIC}: {name} is wired {devices[name]['nodes']}, the floorplan expects {expected[level]}")
        place(npn(name, 10), DEVICE_X[column], y0)

    # collector sheet
    collector = (y0 + COLLECTOR_Y[0], y0 + 3.6)
    box(M1, SHEET_X[0], collector[0], SHEET_X[1], collector[1])
    for x in DEVICE_X:
        box(M2, x + STRIP_X[0], y0 + 1.5, x + STRIP_X[1], collector[1])
        cuts(M1, x + STRIP_X[0], y0 + 1.5, x + STRIP_X[1], collector[1])
    top_y = LEVEL_Y[level + 1] + EMITTER_Y[1] if level < 2 else y0 + 5.0
    box(M2, SHEET_X[0], y0 + 1.5, SHEET_X[1], top_y)

    # base bus, out to the cap tab above Q1
    bus_end = DEVICE_X[2] + NPN_RIGHT + 1.8 if level > 0 else SHEET_X[1]
    box(M1, SHEET_X[0] - 0.05, y0 - 2.6, bus_end, y0 + BASE_Y[1])

# ground sheet over the Q1 emitters
box(M2, SHEET_X[0], GROUND_Y[0], SHEET_X[1], LEVEL_Y[0] + EMITTER_Y[1])

# BALLAST
# One horizontal segment under each Q1, from the base bus down to the vb1 bus.
BALLAST_Y = LEVEL_Y[0] + NPN_BOTTOM - 1.2
VB1_Y = (BALLAST_Y - 1.9, BALLAST_Y - 1.1)
for column, name in enumerate(["xrball_a", "xrball_b", "xrball_c"]):
    if device(name, "rppd")["nodes"][:2] != ["vb1", "b1"]:
        raise SystemExit(f"{SCHEMATIC}: {name} is wired {devices[name]['nodes']}")
    length, width = size(name, "l"), size(name, "w")
    if length > 15:
        raise SystemExit(f"{SCHEMATIC}: {name} of {length} um does not fit under its device")
    # R90 turns the body along x, from x - length to x
    x = DEVICE_X[column] + 3.0 + length
    transform = place(rppd(name), x, BALLAST_Y, 1)
    left = moved(transform, 0.02, length + 0.13, width - 0.02, length + 0.43)
    right = moved(transform, 0.02, -0.43, width - 0.02, -0.13)
    box(M1, left.left, left.bottom, left.right, LEVEL_Y[0] - 2.6)
    box(M1, right.left, right.top, right.right, VB1_Y[0])
box(M1, SHEET_X[0] - 0.05, VB1_Y[0], DEVICE_X[2] + 3.5 + 15, VB1_Y[1])

# C2 AND C3 BESIDE THEIR BASES
# The top plate (TopMetal1) reaches the base bus through a tab and a via stack left of
# the cap; the bottom plate (Metal5) leaves on the right for the damper and the ground.
device("xc2", "cap_cmim")
device("xc3", "cap_cmim")
if net("xc2", 0) != "b2" or net("xc3", 0) != "b3":
    raise SystemExit(f"{SCHEMATIC}: the base caps' top plates must be b2 and b3")
TAB_X = DEVICE_X[2] + NPN_RIGHT + 0.6
CAP_X = TAB_X + 3.2
DAMPER_X = CAP_X + max(size("xc2", "w"), size("xc3", "w")) + 0.6 + 2.5


def base_cap(cap, damper, bus_y, bottom):
    """Draw a base cap with its bottom plate edge at `bottom`; return its Metal5 box and its ground strap."""
    width, length = size(cap, "w"), size(cap, "l")
    x0 = CAP_X
    place(cmim(cap), x0, bottom)
    plate = (x0 - 0.6, bottom - 0.6, x0 + width + 0.6, bottom + length + 0.6)
    middle = (bus_y[0] + bus_y[1]) / 2

    # top plate tab and stack to the base bus
    box(TM1, TAB_X - 0.5, middle - 0.85, x0 + 0.33 + 1.0, middle + 0.85)
    stack(TAB_X, middle - 0.45, TAB_X + 0.9, middle + 0.45, M1, M5)
    box(M5, TAB_X - 0.1, middle - 0.31, TAB_X + 1.0, middle + 0.31)
    box(CUTS[M5], TAB_X + 0.24, middle - 0.21, TAB_X + 0.66, middle + 0.21)

    # bottom plate tab and stack to Metal1
    low = plate[1] + 1.0
    box(M5, plate[2] - 0.1, low, plate[2] + 1.3, low + 0.9)
    stack(plate[2] + 0.4, low, plate[2] + 1.3, low + 0.9, M1, M5)
    x_damper = DAMPER_X
    if damper in devices:
        node = device(damper, "rppd")["nodes"]
        if sorted(node[:2]) != sorted([net(cap, 1), "gnd"]):
            raise SystemExit(f"{SCHEMATIC}: {damper} is wired {node}")
        damper_width, damper_length = size(damper, "w"), size(damper, "l")
        # the damper's upper contact sits level with the bottom plate's stack
        y_body = low + 0.45 - damper_length - 0.28
        place(rppd(damper), x_damper, y_body)
        box(M1, plate[2] + 0.4, low + 0.3, x_damper + 0.5, low + 0.6)
        box(M1, x_damper + 0.02, y_body + damper_length + 0.13, x_damper + damper_width - 0.02, low + 0.6)
        ground_y = y_body - 0.43
        box(M1, x_damper + 0.02, ground_y - 0.9, x_damper + damper_width - 0.02, y_body - 0.13)
        return plate, (x_damper + damper_width, ground_y - 0.9, ground_y)
    if net(cap, 1) != "gnd":
        raise SystemExit(f"{SCHEMATIC}: {cap} has no damper, so its bottom plate must be gnd")
    box(M1, plate[2] + 0.4, low, x_damper + 1.0, low + 0.9)
    return plate, (x_damper + 1.0, low, low + 0.9)


b2_bus = (LEVEL_Y[1] - 2.6, LEVEL_Y[1] + BASE_Y[1])
b3_bus = (LEVEL_Y[2] - 2.6, LEVEL_Y[2] + BASE_Y[1])
c3_bottom = b3_bus[0] - 0.33 - 0.2
c3_plate, c3_ground = base_cap("xc3", "xrd3", b3_bus, c3_bottom)
c2_bottom = min(b2_bus[0] - 0.33 - 0.2, c3_plate[1] - 0.8 - 0.6 - size("xc2", "l"))
c2_plate, c2_ground = base_cap("xc2", "xrd2", b2_bus, c2_bottom)

# BASE FEEDS
# Each feed stands in the tab column next to its cap, so the long route to the ladder
# carries the far side of the feed and not the base.


def base_feed(name, base, middle, above):
    """Draw a feed from a base tab's stack; return the far end's Metal3 spot and net."""
    width, length = size(name, "w"), size(name, "l")
    nodes = device(name, "rppd")["nodes"][:2]
    if base not in nodes:
        raise SystemExit(f"{SCHEMATIC}: {name} is wired {nodes}, expected one end on {base}")
    far = nodes[1] if nodes[0] == base else nodes[0]
    # left edge held at the column's edge, so a wide feed grows away from the devices
    x = TAB_X - 0.05
    if above:
        bottom = middle + 1.2
        place(rppd(name), x, bottom)
        box(M1, TAB_X, middle, TAB_X + 0.9, bottom - 0.13)
        contact = bottom + length + 0.13
        box(M1, TAB_X, contact, TAB_X + 0.9, contact + 1.2)
        stack(TAB_X, contact + 0.3, TAB_X + 0.9, contact + 1.2, M1, M3)
        return TAB_X + 0.45, contact + 0.75, far
    upper = middle - 1.2
    bottom = upper - length
    place(rppd(name), x, bottom)
    box(M1, TAB_X, upper + 0.13, TAB_X + 0.9, middle)
    contact = bottom - 0.13
    box(M1, TAB_X, contact - 1.2, TAB_X + 0.9, contact)
    stack(TAB_X, contact - 1.2, TAB_X + 0.9, contact - 0.3, M1, M3)
    return TAB_X + 0.45, contact - 0.75, far


feed2 = base_feed("xrf2", "b2", (b2_bus[0] + b2_bus[1]) / 2, False)
feed3 = base_feed("xrf3", "b3", (b3_bus[0] + b3_bus[1]) / 2, True)

# GROUND SPINE
# Metal2 from the ground sheet up the right of the dampers, the short return of C2 and C3.
SPINE_X = max(c2_ground[0], c3_ground[0], c2_plate[2], c3_plate[2]) + 1.5
for ground in (c2_ground, c3_ground):
    box(M1, ground[0] - 0.5, ground[1], SPINE_X + 2.0, ground[2])
    box(M2, SPINE_X, ground[1], SPINE_X + 2.0, ground[2])
    cuts(M1, SPINE_X, ground[1], SPINE_X + 2.0, ground[2])

# SIDE NETWORK
# The follower and its resistors, the ladder, the replica, the foot diodes and the tap cap
# stand in one row. Each pin rises on a Metal3 stub to a Metal4 track of its net above it.
SIDE_X = SPINE_X + 6.0
ROW_Y = 5.0
NPN_Y = ROW_Y + 2.5
pins = {}


def pin(name, x, y, layer):
    """A 0.8 um pad from `layer` up to Metal3 at a pin of net `name`."""
    stack(x - 0.4, y - 0.4, x + 0.4, y + 0.4, layer, M3)
    pins.setdefault(name, []).append((x, y))


def side_npn(name, x):
    place(npn(name, 1), x, NPN_Y)
    collector, base, emitter = devices[name]["nodes"][:3]
    box(M1, x - 1.6, NPN_Y + 1.01, x + 0.925, NPN_Y + 1.25)
    box(M1, x - 1.6, NPN_Y + 1.2, x - 0.8, NPN_Y + 2.0)
    pin(collector, x - 1.2, NPN_Y + 1.6, M1)
    box(M1, x - 0.975, NPN_Y - 1.26, x + 1.6, NPN_Y - 1.02)
    box(M1, x + 0.8, NPN_Y - 2.3, x + 1.6, NPN_Y - 1.02)
    pin(base, x + 1.2, NPN_Y - 1.9, M1)
    pin(emitter, x, NPN_Y, M2)


def side_resistor(name, x):
    """One resistor, or a long one as equal series segments; returns its right edge."""
    width, length = size(name, "w"), size(name, "l")
    count = max(1, math.ceil(length / 20.0))
    segment = snap(length / count, 0.01)
    cell = rppd(name, segment)
    pitch = width + 1.0
    first, last = devices[name]["nodes"][:2]
    for index in range(count):
        place(cell, x + index * pitch, ROW_Y)
    # serpentine bridges, tops after even segments and bottoms after odd ones
    for index in range(count - 1):
        left = x + index * pitch
        if index % 2 == 0:
            box(M1, left + 0.02, ROW_Y + segment + 0.13, left + pitch + width - 0.02, ROW_Y + segment + 0.43)
        else:
            box(M1, left + 0.02, ROW_Y - 0.43, left + pitch + width - 0.02, ROW_Y - 0.13)
    # the first segment's lower contact
    box(M1, x - 1.4, ROW_Y - 0.43, x + width - 0.02, ROW_Y - 0.13)
    box(M1, x - 1.4, ROW_Y - 0.9, x - 0.6, ROW_Y - 0.13)
    pin(first, x - 1.0, ROW_Y - 0.5, M1)
    end = x + (count - 1) * pitch
    if count % 2 == 1:
        box(M1, end + width / 2 - 0.4, ROW_Y + segment + 0.13, end + width / 2 + 0.4, ROW_Y + segment + 1.23)
        pin(last, end + width / 2, ROW_Y + segment + 0.83, M1)
        return end + max(width + 0.2, width / 2 + 0.4)
    box(M1, end + 0.02, ROW_Y - 0.43, end + width + 1.4, ROW_Y - 0.13)
    box(M1, end + width + 0.6, ROW_Y - 0.9, end + width + 1.4, ROW_Y - 0.13)
    pin(last, end + width + 1.0, ROW_Y - 0.5, M1)
    return end + width + 1.4


def side_cap(name, x):
    width, length = size(name, "w"), size(name, "l")
    bottom = ROW_Y - 1.0
    place(cmim(name), x, bottom)
    upper, lower = devices[name]["nodes"][:2]
    plate_top = bottom + length + 0.6
    # top plate tab above the bottom plate, down to an island of Metal5
    box(TM1, x + 1.0, bottom + length - 0.33 - 1.0, x + 2.64, plate_top + 2.6)
    stack(x + 1.37, plate_top + 1.3, x + 2.27, plate_top + 2.2, M3, M5)
    box(CUTS[M5], x + 1.61, plate_top + 1.54, x + 2.03, plate_top + 1.96)
    pins.setdefault(upper, []).append((x + 1.82, plate_top + 1.75))
    # bottom plate tab
    box(M5, x + 4.0, plate_top - 0.1, x + 4.9, plate_top + 2.2)
    stack(x + 4.0, plate_top + 1.3, x + 4.9, plate_top + 2.2, M3, M5)
    pins.setdefault(lower, []).append((x + 4.45, plate_top + 1.75))
    return x + width + 0.6


x = SIDE_X
side = ["xrf2e", "xrf2pd", "xqf2", "xrf2c", "xrla", "xrlb", "xrlc", "xqr", "xrlift", "xqd2", "xqd1", "xct2"]
for name in side:
    if name not in devices:
        raise SystemExit(f"{SCHEMATIC}: no instance {name}")
    model = devices[name]["model"]
    if model == "npn13G2":
        side_npn(name, x + 3.35)
        x += 6.7 + 0.6
    elif model == "rppd":
        x = side_resistor(name, x + 1.4) + 0.6
    elif model == "cap_cmim":
        x = side_cap(name, x + 0.6) + 0.6
    else:
        raise SystemExit(f"{SCHEMATIC}: the row has no place for a {model}")
right_edge = x

# TRACKS
# One Metal4 track a net, 1 um apart, above the highest pin.
highest = max(y for spots in pins.values() for _, y in spots)
order = sorted(pins, key=lambda name: min(x for x, _ in pins[name]))
track = {name: highest + 1.5 + index for index, name in enumerate(order)}
for name, spots in pins.items():
    for x, y in spots:
        box(M3, x - 0.2, y, x + 0.2, track[name] + 0.25)
        box(M4, x - 0.3, track[name] - 0.25, x + 0.3, track[name] + 0.25)
        cuts(M3, x - 0.3, track[name] - 0.25, x + 0.3, track[name] + 0.25)

# feeds into the tracks
ends = {name: [x for x, _ in spots] for name, spots in pins.items()}
low_route = min(c2_plate[1], LEVEL_Y[0] + NPN_BOTTOM) - 1.2
high_route = max(track.values()) + 1.5
for (x, y, far), route, column in ((feed2, low_route, SIDE_X - 1.2), (feed3, high_route, SIDE_X - 2.4)):
    if far not in track:
        raise SystemExit(f"{SCHEMATIC}: no device of the row is on {far}")
    box(M3, x - 0.2, y, x + 0.2, route)
    box(M3, x - 0.2, route - 0.2, column + 0.2, route + 0.2)
    box(M3, column - 0.2, route, column + 0.2, track[far] + (0.25 if route < track[far] else -0.25))
    box(M4, column - 0.3, track[far] - 0.25, column + 0.3, track[far] + 0.25)
    cuts(M3, column - 0.3, track[far] - 0.25, column + 0.3, track[far] + 0.25)
    ends[far].append(column)

# ground track down the spine
box(M2, SPINE_X, GROUND_Y[0], SPINE_X + 2.0, track["gnd"] + 0.45)
stack(SPINE_X, track["gnd"] - 0.45, SPINE_X + 2.0, track["gnd"] + 0.45, M2, M4)
ends["gnd"].append(SPINE_X + 1.0)

for name, xs in ends.items():
    box(M4, min(xs) - 0.3, track[name] - 0.25, max(xs) + 0.3, track[name] + 0.25)

# GROUND BUS AND TIES
tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
box(M2, SHEET_X[0], GROUND_Y[0], right_edge, GROUND_Y[1])
# wide under the caps, for the return of C2 and C3
box(M2, SHEET_X[1], GROUND_Y[0], SPINE_X + 2.0, low_route - 0.6)
for x in [SHEET_X[0] + 1.0 + 6.0 * index for index in range(int((right_edge - SHEET_X[0] - 2.0) // 6.0) + 1)]:
    place(tie, x, GROUND_Y[0] + 0.5)
    box(M1, x + 0.08, GROUND_Y[0] + 0.58, x + 0.92, GROUND_Y[0] + 1.42)
    cuts(M1, x + 0.08, GROUND_Y[0] + 0.58, x + 0.92, GROUND_Y[0] + 1.42)

# PORTS
OUT_Y = (LEVEL_Y[2] + 1.5, LEVEL_Y[2] + 5.0)
label(M1, "b1", SHEET_X[0] + 0.5, (LEVEL_Y[0] - 2.6 + LEVEL_Y[0] + BASE_Y[1]) / 2)
label(M1, "vb1", SHEET_X[0] + 0.5, (VB1_Y[0] + VB1_Y[1]) / 2)
label(M2, "out", SHEET_X[0] + 0.5, (OUT_Y[0] + OUT_Y[1]) / 2)
label(M2, "gnd", SHEET_X[0] + 0.5, (GROUND_Y[0] + GROUND_Y[1]) / 2)
for name in ("lad", "foot"):
    x, y = pins[name][0]
    label(M2, name, x, y)

missing = sorted(set(devices) - drawn)
if missing:
    raise SystemExit(f"{SCHEMATIC}: no place in the floorplan for {', '.join(missing)}")
os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
layout.write(sys.argv[1])
bounds = top.dbbox()
print(f"pa_stack: {bounds.width():.2f} x {bounds.height():.2f} um, {len(drawn)} devices")
