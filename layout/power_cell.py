# Draws power_cell as circuits/power_cell.sp has it, from the kit's PCells (SG13_dev).
# Run by make layout: klayout -zz -r layout/power_cell.py -rd out=build/gds/power_cell.gds
# (-rd schematic=FILE reads the gate-network sizes from another copy of the schematic)
import os
import re
import sys

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1", "tm1": "topvia2"}
# cut size, spacing in an array, enclosure by the metal below and by the one above
CUT_RULES = {"via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05),
             "via3": (0.19, 0.29, 0.05, 0.05), "via4": (0.19, 0.29, 0.05, 0.05),
             "topvia1": (0.42, 0.42, 0.10, 0.42), "topvia2": (0.90, 1.06, 0.50, 0.50)}
GRID = 0.005

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("power_cell")


def stop(message):
    """Ends the run with the message. KLayout turns SystemExit with a text into a silent
    exit 0, which would leave make with an old GDS, so we print and exit with 1."""
    print(f"power_cell.py: {message}", file=sys.stderr)
    raise SystemExit(1)


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def cut_array(name, x1, y1, x2, y2, size, space):
    """Centres as many cuts as fit in the box."""
    count_x = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    count_y = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    start_x = snap(x1 + (x2 - x1 - count_x * size - (count_x - 1) * space) / 2)
    start_y = snap(y1 + (y2 - y1 - count_y * size - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, bottom, upper):
    """Metal on every layer from bottom to upper over the box, with full via arrays between."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for metal in METALS[low:high + 1]:
        rect(metal, x1, y1, x2, y2)
    for metal in METALS[low:high]:
        cut = CUTS[metal]
        size, space, below, above = CUT_RULES[cut]
        inset = max(below, above)
        cut_array(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def label(metal, text, x1, y1, x2, y2):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def place(pcell, x, y, mirror=False, turned=False, **params):
    """A kit PCell at x, y, mirrored about its y axis and turned a quarter turn if asked, so
    that a turned resistor's width runs up the cell."""
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        stop(f"the kit has no PCell {pcell}; is KLAYOUT_PATH set?")
    rotation = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
                (False, True): pya.DTrans.R90, (True, True): pya.DTrans.M45}[(mirror, turned)]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))
    return cell


# Gate-network sizes, read from the schematic so that a change there redraws the cell.
# Each device is drawn in room kept for it: (w from, to) and (l from, to) in um. A key
# ending in a digit is for that CG alone. The drain MIMs and the CG1 gate stoppers are
# optional and are drawn only when the schematic has them, on both sides.
NETWORK_ROOM = {
    "rf": ("rppd", (0.5, 1.0), (10.0, 30.0)),
    "rs": ("rppd", (2.0, 12.0), (0.5, 1.5)),
    "cs1": ("cap_cmim", (16.0, 52.0), (16.0, 52.0)),
    "cs2": ("cap_cmim", (16.0, 36.0), (16.0, 36.0)),
    "cd": ("cap_cmim", (3.0, 6.0), (3.0, 6.0)),
    "rg1": ("rppd", (2.0, 8.0), (0.5, 1.5)),
}
OPTIONAL = ("cd", "rg")

# the netlist merge's own reader of SPICE numbers
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from merge_fingers import NetlistError, value  # noqa: E402


def microns(text):
    try:
        return value(text.lower()) * 1e6
    except NetlistError:
        return None


def network_sizes(path):
    """w and l in um of the gate-network devices in the schematic, keyed by instance name."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        stop(f"cannot read the schematic {path}: {error.strerror}")
    kinds = {}
    for key in NETWORK_ROOM:
        kind, gates = (key[:-1], key[-1]) if key[-1].isdigit() else (key, "12")
        kinds.update({f"x{kind}{gate}{side}": key for gate in gates for side in "pn"})
    network = re.compile(r"x(rf|rs|cs|cd|rg)[12][pn]")
    sizes = {}
    for line in lines:
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if network.fullmatch(name) and name not in kinds:
            stop(f"{path} has {name}, for which the cell keeps no room")
        if name not in kinds:
            continue
        if name in sizes:
            stop(f"{path} has more than one line for {name}")
        model, (w_min, w_max), (l_min, l_max) = NETWORK_ROOM[kinds[name]]
        params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        w, l = microns(params.get("w", "")), microns(params.get("l", ""))
        if model not in (field.lower() for field in fields[1:]) or w is None or l is None:
            stop(f"{path}: cannot read {name} as a {model} with w and l: {line.strip()!r}")
        if not (w_min <= w <= w_max and l_min <= l <= l_max):
            stop(f"{name} asks for w={w:g}u l={l:g}u, but the cell keeps room "
                 f"for w={w_min:g}u to {w_max:g}u and l={l_min:g}u to {l_max:g}u")
        sizes[name] = (w, l)
    optional = tuple(f"x{kind}" for kind in OPTIONAL)
    missing = sorted(name for name in set(kinds) - set(sizes) if not name.startswith(optional))
    if missing:
        stop(f"{path} has no line for {', '.join(missing)}")
    # the P and N networks are mirror images, so an optional device comes in pairs
    unpaired = sorted(name for name in sizes if name[:-1] + ("n" if name[-1] == "p" else "p") not in sizes)
    if unpaired:
        stop(f"{path} has {', '.join(unpaired)} on one side only")
    return sizes


try:
    schematic_path = schematic  # noqa: F821, given by klayout -rd
except NameError:
    schematic_path = "circuits/power_cell.sp"
sizes = network_sizes(schematic_path)


# Device units

def gate_bar(x, y, first, last, finger_w, length, gate="below"):
    """1.1 um of contacted poly across the ends of fingers first to last of a unit whose
    active starts at x. Returns the Metal1 bar's extent."""
    pitch = length + 0.38
    poly_x1, poly_x2 = x + 0.34 + first * pitch, x + 0.34 + last * pitch + length
    if gate == "below":
        bar = (y - 1.30, y - 0.18)
        metal = (y - 1.35, y - 0.25)
    else:
        bar = (y + finger_w + 0.18, y + finger_w + 1.30)
        metal = (y + finger_w + 0.25, y + finger_w + 1.35)
    rect("poly", poly_x1, bar[0], poly_x2, bar[1])
    cut_array("cont", poly_x1 + 0.07, bar[0] + 0.07, poly_x2 - 0.07, bar[1] - 0.07, 0.16, 0.20)
    rect("m1", poly_x1 - 0.05, metal[0], poly_x2 + 0.05, metal[1])
    return (poly_x1 - 0.05, metal[0], poly_x2 + 0.05, metal[1])


def finger_unit(pcell, x, y, fingers, finger_w, length, mirror=False, gate="below", m2_w=None):
    """A multi-finger PCell at x (left edge of its active) and y, with its S/D strips widened
    and its poly fingers joined by a contacted bar (none when gate is None). Returns the strip
    centres, in the PCell's order (even strips on one terminal, odd on the other), and the
    gate bar's extent."""
    pitch = length + 0.38
    width = fingers * pitch + 0.30
    if mirror:
        place(pcell, x + width, y, mirror=True, w=f"{fingers * finger_w:.3f}u", l=f"{length}u", ng=fingers)
        strips = [x + width - (k * pitch + 0.15) for k in range(fingers + 1)]
    else:
        place(pcell, x, y, w=f"{fingers * finger_w:.3f}u", l=f"{length}u", ng=fingers)
        strips = [x + k * pitch + 0.15 for k in range(fingers + 1)]

    for centre in strips:
        rect("m1", centre - 0.15, y, centre + 0.15, y + finger_w)
        if m2_w:
            rect("m2", centre - m2_w / 2, y, centre + m2_w / 2, y + finger_w)
            cut_array("via1", centre - 0.095, y + 0.1, centre + 0.095, y + finger_w - 0.1, 0.19, 0.29)

    if gate is None:
        return strips, None
    return strips, gate_bar(x, y, 0, fingers - 1, finger_w, length, gate)


def strap(strips, x1, y1, x2, y2):
    """M3 strap over a device row, tied to the given strips' M2 by via2 columns."""
    rect("m3", x1, y1, x2, y2)
    for centre in strips:
        cut_array("via2", centre - 0.095, y1 + 0.05, centre + 0.095, y2 - 0.05, 0.19, 0.29)


def tie_dummy(strips, bar, finger_y, reach_x=None):
    """Shorts a dummy's strips and gate in Metal1, optionally out to reach_x."""
    x_first, x_last = min(strips), max(strips)
    bar_x1, bar_y1, bar_x2, bar_y2 = bar
    rect("m1", min(x_first - 0.15, bar_x1), bar_y1, max(x_last + 0.15, bar_x2), bar_y2)
    for centre in strips:
        rect("m1", centre - 0.15, min(bar_y2, finger_y), centre + 0.15, max(bar_y1, finger_y))
    if reach_x is not None:
        rect("m1", min(reach_x, x_first), bar_y1, max(reach_x, x_last), bar_y2)


def ptap(x1, y1, x2, y2):
    rect("activ", x1, y1, x2, y2)
    rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect("m1", x1, y1, x2, y2)
    cut_array("cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.20)


def ntap(x1, y1, x2, y2):
    rect("activ", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    cut_array("cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.20)


# Floorplan, in um. Rows from the bottom: the VSS plane under the capacitors, the comp pmos,
# the INP and INN buses, the CS row with the VSS bus and the csd straps over it, CG1, CG2,
# the OUTP and OUTN buses, then the CG gate networks.
CS = dict(fingers=15, finger_w=7.1, length=0.45)    # 6 units a side, 90 fingers of xm1/xm2
CG = dict(fingers=8, finger_w=10.0, length=0.6)     # 6 units a side, 48 fingers of xm3..xm6
PMOS = dict(fingers=35, finger_w=5.0, length=0.5)   # 2 units a side, 70 fingers of xmcp/xmcn
SLICE = 14.0
CS_OFFSET, CG_OFFSET = 0.625, 2.9
CENTRE = 9.0

Y_CS, Y_CG1, Y_CG2 = 0.0, 9.0, 21.0
CS_LOW, CS_HIGH = (0.4, 3.25), (3.85, 7.0)
CG_LOW, CG_HIGH = (0.3, 4.7), (5.3, 9.9)
VSS_BUS = (-1.0, 3.25)
CSD_TRACKS = ((4.0, 4.4), (6.6, 7.0))
# The VSS stacks stop 1.8 um below the lower csd track and still hold 15 TopVia1 a slice.
VSS_STACK_TOP = 2.2
# Gate bus tracks and the VCG line under each CG row, from the row's lower edge. The tracks
# keep 0.45 um apart, which takes the coupling between the two sides' gates from about 68 fF
# a row at 0.25 um to 38 fF. The gate bars' Metal1 reaches down to land the lower track's vias.
GATE_TRACKS = ((-1.6, -1.15), (-0.7, -0.25))
VCG_LINE = (-1.4, -0.2)
Y_PMOS = -21.5

# Each bus pair has a near and a far track. The sides change tracks at the centre, so in
# each half of the array a side's routes cross the other side's bus or none at all.
TRACKS = {"in": ((-7.5, -3.5), (-13.5, -9.5)), "out": ((32.0, 36.0), (38.0, 42.0))}
NEAR_LEFT = {"in": "n", "out": "p"}

# Common centroid: the sides of the twelve slices read the same from either end, so each
# side's centroid sits on the replica. Slices right of the centre are mirror images.
SIDES = "pnnppn" + "nppnnp"
slice_x = [k * SLICE for k in range(6)] + [6 * SLICE + CENTRE + k * SLICE for k in range(6)]
array_x1, array_x2 = slice_x[0], slice_x[-1] + SLICE
centre_x = (slice_x[5] + SLICE + slice_x[6]) / 2

LEFT, RIGHT = centre_x - 101.5, centre_x + 101.5
BOTTOM = -86.0
IN_X1, IN_X2 = array_x1, array_x2         # clear of the VSS plane's arms
PLANES = ((BOTTOM + 0.3, -60.1), (-55.1, -32.0))

# CG gate networks, in the left half's frame; the P side's are their mirror images.
# Feeds and gate routes stand in a column at the end of the CG rows, and the MIMs to VSS
# in a band above the output buses, with their VSS strip under the top edge. The CG1 MIM
# takes the band's full height, and the CG2 MIM hangs from the top, over its own node.
FEED_X = {1: -11.6, 2: -8.1}               # left edge of each feed's poly
FEED_Y = {2: 10.9}                         # where the CG2 feed's body starts
# VCG1's feed lands on its line, VCG2's on a Metal5 drop from its line down beside it
FEED_PAD = {1: (Y_CG1 + VCG_LINE[0], Y_CG1 + VCG_LINE[1]),
            2: (Y_CG1 + VCG_LINE[1] + 0.5, Y_CG1 + VCG_LINE[1] + 1.7)}
ROUTES = {1: (-10.1, -8.6), 2: (-6.6, -5.1)}
NET_Y = 43.75                              # lower edge, TopMetal1's space over the output bus and the MIMs' own margin
ROOM_TOP = NET_Y + NETWORK_ROOM["cs1"][2][1]
GROUND_CAP_X = {1: -3.0, 2: 51.0}
# CG1's node is a bar on Metal1 to Metal3 from the feed's top to the 70 ohm. A stopper,
# when drawn, stands on the bar's west end, and the route from the bus lands on its other
# head.
CG1_NODE = (NET_Y + 0.1, NET_Y + 0.9)
CG1_DAMP_X = -5.7                          # east edge of the 70 ohm body
STOPPER_X = -11.5                          # west edge of the stopper's west head
# CG2's route runs along a Metal3 channel under the CG1 MIM to a riser under its 70 ohm,
# which stands below the CG2 MIM
CHANNEL = (42.5, 43.5)
CG2_DAMP = (51.0, NET_Y + 1.6)             # west edge and lower end of the 70 ohm body
RISER = (51.1, 52.6)
DRAIN_CAP = {1: (-11.4, 58.0), 2: (65.0, NET_Y)}
# The VSS strip overlaps the guard ring, which is Metal1 only, to keep the cell low.
NETWORK_VSS = (ROOM_TOP + 1.7, ROOM_TOP + 3.7)
TOP = NETWORK_VSS[1] + 0.3


def track(bus, side, right):
    near, far = TRACKS[bus]
    return near if (side == NEAR_LEFT[bus]) != right else far


def csd_track(side, right):
    lower, upper = CSD_TRACKS
    return lower if (side == "p") != right else upper


def gate_track(side, right):
    lower, upper = GATE_TRACKS
    return upper if (side == "p") != right else lower


def crossed_pair(bus, x1, x2, near_ends=None, pad=16.0):
    """Both buses of a pair on TopMetal1 from x1 to x2, the near tracks only between
    near_ends if given. At the centre the P bus steps across on TopMetal1 and the N bus
    bridges it on TopMetal2. Each bridge pad holds 16 TopVia2, enough for the 20 mA peak of
    three slices even at TopVia1's 1.4 mA a via."""
    near, far = TRACKS[bus]
    low, high = min(near[0], far[0]), max(near[1], far[1])
    p_left, p_right = track(bus, "p", False), track(bus, "p", True)
    n_left, n_right = track(bus, "n", False), track(bus, "n", True)
    start, end = near_ends or (x1, x2)
    if NEAR_LEFT[bus] == "p":
        p_start, p_end, n_start, n_end = start, x2, x1, end
    else:
        p_start, p_end, n_start, n_end = x1, end, start, x2
    rect("tm1", p_start, p_left[0], centre_x + 2.0, p_left[1])
    rect("tm1", centre_x - 2.0, low, centre_x + 2.0, high)
    rect("tm1", centre_x - 2.0, p_right[0], p_end, p_right[1])
    rect("tm1", n_start, n_left[0], centre_x - 4.0, n_left[1])
    rect("tm1", centre_x + 4.0, n_right[0], n_end, n_right[1])
    rect("tm2", centre_x - 4.0 - pad, n_left[0], centre_x + 2.0, n_left[1])
    rect("tm2", centre_x - 2.0, low, centre_x + 2.0, high)
    rect("tm2", centre_x - 2.0, n_right[0], centre_x + 4.0 + pad, n_right[1])
    for a, b, (y1, y2) in ((centre_x - 4.0 - pad, centre_x - 4.0, n_left),
                           (centre_x + 4.0, centre_x + 4.0 + pad, n_right)):
        cut_array("topvia2", a + 0.5, y1 + 0.5, b - 0.5, y2 - 0.5, 0.90, 1.06)


for k, (side, x) in enumerate(zip(SIDES, slice_x)):
    mirror = k >= 6

    def local(a, b):
        return (x + SLICE - b, x + SLICE - a) if mirror else (x + a, x + b)

    # CS unit: even strips are sources, odd strips drains
    cs_strips, cs_bar = finger_unit("nmosHV", x + CS_OFFSET, Y_CS, **CS, mirror=mirror, m2_w=0.50)
    cs_x1, cs_x2 = x + CS_OFFSET - 0.2, x + CS_OFFSET + 12.95
    strap(cs_strips[0::2], cs_x1, Y_CS + CS_LOW[0], cs_x2, Y_CS + CS_LOW[1])
    strap(cs_strips[1::2], cs_x1, Y_CS + CS_HIGH[0], cs_x2, Y_CS + CS_HIGH[1])
    stack(*cs_bar, "m1", "m2")

    # CG1 and CG2 units: even strips on csd, odd strips on the drain
    cg_x = x + (SLICE - CG_OFFSET - 8.14 if mirror else CG_OFFSET)
    for row_y in (Y_CG1, Y_CG2):
        cg_strips, cg_bar = finger_unit("nmosHV", cg_x, row_y, **CG, mirror=mirror, m2_w=0.60)
        strap(cg_strips[0::2], cg_x - 0.2, row_y + CG_LOW[0], cg_x + 8.34, row_y + CG_LOW[1])
        strap(cg_strips[1::2], cg_x - 0.2, row_y + CG_HIGH[0], cg_x + 8.34, row_y + CG_HIGH[1])
        bar_x1, _, bar_x2, bar_top = cg_bar
        bar_bottom = row_y + GATE_TRACKS[0][0] + 0.1
        rect("m1", bar_x1, bar_bottom, bar_x2, bar_top)
        low, high = gate_track(side, mirror)
        cut_array("via1", bar_x1 + 0.05, max(row_y + low, bar_bottom) + 0.05, bar_x2 - 0.05,
                  row_y + high - 0.05, 0.19, 0.29)

    # VSS: CS sources up to the TopMetal1 bus
    stack(cs_x1, Y_CS + CS_LOW[0], cs_x2, Y_CS + VSS_STACK_TOP, "m3", "tm1")

    # csd: CS drains to both CG sources, and to this side's strap over the CS row
    csd_x1, csd_x2 = local(3.1, 6.6)
    rect("m4", csd_x1, Y_CS + CS_HIGH[0] + 0.1, csd_x2, Y_CG2 + CG_LOW[1])
    for low, high in [(Y_CS + CS_HIGH[0], Y_CS + CS_HIGH[1]), (Y_CG1 + CG_LOW[0], Y_CG1 + CG_LOW[1]),
                      (Y_CG2 + CG_LOW[0], Y_CG2 + CG_LOW[1])]:
        stack(csd_x1, max(low, Y_CS + CS_HIGH[0] + 0.1), csd_x2, high, "m3", "m4")
    stack(csd_x1, csd_track(side, mirror)[0], csd_x2, csd_track(side, mirror)[1], "m4", "m5")

    # drain: both CG drains up to this side's output bus
    out_x1, out_x2 = local(7.3, 10.8)
    out_bus = track("out", side, mirror)
    rect("m4", out_x1, Y_CG1 + CG_HIGH[0], out_x2, out_bus[1])
    for row_y in (Y_CG1, Y_CG2):
        stack(out_x1, row_y + CG_HIGH[0], out_x2, row_y + CG_HIGH[1], "m3", "m4")
    stack(out_x1, out_bus[0], out_x2, out_bus[1], "m4", "tm1")

    # gate: down from the CS gate bar to this side's input bus
    in_bus = track("in", side, mirror)
    tab_x1, tab_x2 = x + SLICE / 2 - 1.5, x + SLICE / 2 + 1.5
    stack(tab_x1, cs_bar[1], tab_x2, cs_bar[3], "m2", "m4")
    rect("m4", tab_x1, in_bus[0], tab_x2, cs_bar[3])
    stack(tab_x1, in_bus[0], tab_x2, in_bus[1], "m4", "tm1")


# VSS strap across the CS row, tied to the TopMetal1 bus by each slice's stack
rect("m3", LEFT, Y_CS + CS_LOW[0], RIGHT, Y_CS + CS_LOW[1])
rect("tm1", LEFT, VSS_BUS[0], RIGHT, VSS_BUS[1])

# substrate ties between slices, at most 7 um from any nmos, and tied to the VSS strap
for x in slice_x + [slice_x[5] + SLICE, array_x2]:
    ptap(x - 0.18, Y_CS - 1.35, x + 0.18, Y_CG2 + 10.0)
    stack(x - 0.18, Y_CS + CS_LOW[0], x + 0.18, Y_CS + CS_LOW[1], "m1", "m3")

# centre column: the replica's two fingers between two dummies a side, in one diffusion
# drawn like a CS unit's
REPLICA = dict(fingers=6, finger_w=7.1, length=0.45)
replica_x = centre_x - (REPLICA["fingers"] * 0.83 + 0.30) / 2
replica_strips, _ = finger_unit("nmosHV", replica_x, Y_CS, **REPLICA, gate=None, m2_w=0.50)
replica_bar = gate_bar(replica_x, Y_CS, 2, 3, REPLICA["finger_w"], REPLICA["length"])
for first, strips in ((0, replica_strips[0:2]), (4, replica_strips[5:7])):
    bar = gate_bar(replica_x, Y_CS, first, first + 1, REPLICA["finger_w"], REPLICA["length"])
    tie_dummy(strips, bar, Y_CS)
strap(replica_strips[:3] + replica_strips[4:], replica_x, Y_CS + CS_LOW[0], replica_x + 5.28, Y_CS + CS_LOW[1])
strap(replica_strips[3:4], centre_x - 0.5, Y_CS + CS_HIGH[0], centre_x + 0.5, Y_CS + CS_HIGH[1])

# IBCS trunk: replica drain and gate, down to the gate feeds and the replica's capacitor
TRUNK = (centre_x - 1.0, centre_x + 1.0)
rect("m4", TRUNK[0], -44.2, TRUNK[1], Y_CS + CS_HIGH[1])
stack(centre_x - 0.5, Y_CS + CS_HIGH[0], centre_x + 0.5, Y_CS + CS_HIGH[1], "m3", "m4")
stack(*replica_bar, "m1", "m4")

# centre column on the CG rows: one dummy each, tied out to the substrate ties on both sides
dummy_cg = dict(fingers=6, finger_w=10.0, length=0.6)
for row_y in (Y_CG1, Y_CG2):
    strips, bar = finger_unit("nmosHV", centre_x - 3.09, row_y, **dummy_cg, m2_w=0.60)
    for reach in (slice_x[5] + SLICE, slice_x[6]):
        tie_dummy(strips, bar, row_y, reach_x=reach)
    strap(strips, centre_x - 3.29, row_y + CG_LOW[0], centre_x + 3.29, row_y + CG_HIGH[1])

# dummies where the rows end, tied out to the substrate ties
dummy_cs = dict(fingers=2, finger_w=7.1, length=0.45)
for x, reach in ((array_x1 - 0.625 - 1.96, array_x1), (array_x2 + 0.625, array_x2)):
    strips, bar = finger_unit("nmosHV", x, Y_CS, **dummy_cs, m2_w=0.50)
    tie_dummy(strips, bar, Y_CS, reach_x=reach)
    strap(strips, x, Y_CS + CS_LOW[0], x + 1.96, Y_CS + CS_LOW[1])
for x, reach in ((array_x1 - 0.625 - 2.26, array_x1), (array_x2 + 0.625, array_x2)):
    for row_y in (Y_CG1, Y_CG2):
        strips, bar = finger_unit("nmosHV", x, row_y, fingers=2, finger_w=10.0, length=0.6)
        tie_dummy(strips, bar, row_y, reach_x=reach)

# thick gate oxide over the whole nmos array
rect("tgo", array_x1 - 3.6, Y_CS - 2.0, array_x2 + 3.6, Y_CG2 + 10.7)

# Buses across the array. The csd straps carry only what the slices of a side do not
# share, so they are narrow. Both run the whole array and change tracks beside the centre
# column, where csdn drops to Metal4 under csdp, so that each sees the same neighbours.
lower, upper = CSD_TRACKS
swap = slice_x[5] + SLICE + 1.0
rect("m5", array_x1, lower[0], swap + 0.4, lower[1])
rect("m5", swap - 0.4, lower[0], swap + 0.4, upper[1])
rect("m5", swap - 0.4, upper[0], array_x2, upper[1])
rect("m5", array_x1, upper[0], swap - 0.61, upper[1])
rect("m5", swap + 0.61, lower[0], array_x2, lower[1])
rect("m4", swap - 1.4, lower[1] + 0.1, swap - 0.61, upper[1])
rect("m4", swap - 1.4, lower[1] + 0.1, swap + 1.4, upper[0] - 0.1)
rect("m4", swap + 0.61, lower[0], swap + 1.4, upper[0] - 0.1)
cut_array("via4", swap - 1.35, upper[0] + 0.05, swap - 0.66, upper[1] - 0.05, 0.19, 0.29)
cut_array("via4", swap + 0.66, lower[0] + 0.05, swap + 1.35, lower[1] - 0.05, 0.19, 0.29)
crossed_pair("in", IN_X1, IN_X2)
# The near output tracks stop at the outer slices' drain lines, so that each end's gate routes
# pass under their own side's bus only.
crossed_pair("out", LEFT, RIGHT, near_ends=(array_x1 + 5.0, array_x2 - 5.0))

# CG gate buses, one a side in each row, on Metal2 and Metal3 under the row's gate bars.
# They swap tracks at the centre, where the P bus steps down and the N bus bridges it on
# Metal4, so that each side sees the same neighbours. The lower tracks run on to the
# gate routes at the ends of the array.
gate_x1, gate_x2 = array_x1 + CG_OFFSET, array_x2 - CG_OFFSET
for row_y, route in ((Y_CG1, ROUTES[1]), (Y_CG2, ROUTES[2])):
    lower, upper = [(row_y + low, row_y + high) for low, high in GATE_TRACKS]
    stack(gate_x1, upper[0], centre_x - 0.4, upper[1], "m2", "m3")
    stack(centre_x + 0.4, lower[0], 2 * centre_x - route[0], lower[1], "m2", "m3")
    for metal in ("m2", "m3"):
        rect(metal, centre_x - 0.4, lower[0], centre_x + 0.4, upper[1])
    stack(route[0], lower[0], centre_x - 0.8, lower[1], "m2", "m3")
    stack(centre_x + 0.8, upper[0], gate_x2, upper[1], "m2", "m3")
    rect("m4", centre_x - 2.0, lower[0], centre_x + 2.0, upper[1])
    cut_array("via3", centre_x - 1.95, lower[0] + 0.05, centre_x - 0.85, lower[1] - 0.05, 0.19, 0.29)
    cut_array("via3", centre_x + 0.85, upper[0] + 0.05, centre_x + 1.95, upper[1] - 0.05, 0.19, 0.29)

# VCG1 and VCG2 on Metal5 over the gate buses, from edge to edge
for row_y in (Y_CG1, Y_CG2):
    rect("m5", LEFT, row_y + VCG_LINE[0], RIGHT, row_y + VCG_LINE[1])


# CG gate networks: a feed from the level and 70 ohm into a MIM to VSS, with a drain MIM
# and, on CG1, a gate stopper where the schematic has them. The N networks stand at the
# left end, where OUTN is the outer output bus, and the P networks are their mirror images
# at the right end, so each gate node sees its own drain and no other.
class Half:
    """Draws in the left half's frame, mirrored about the axis for the P side."""

    def __init__(self, side):
        self.side = side
        self.right = side == "p"

    def at(self, x):
        return 2 * centre_x - x if self.right else x

    def span(self, x1, x2):
        return tuple(sorted((self.at(x1), self.at(x2))))

    def box(self, layer, x1, y1, x2, y2):
        rect(layer, self.at(x1), y1, self.at(x2), y2)

    def column(self, x1, y1, x2, y2, bottom, upper):
        left, right = self.span(x1, x2)
        stack(left, y1, right, y2, bottom, upper)

    def metals(self, x1, y1, x2, y2, bottom, upper):
        for metal in METALS[METALS.index(bottom):METALS.index(upper) + 1]:
            self.box(metal, x1, y1, x2, y2)

    def cuts(self, name, x1, y1, x2, y2, size, space):
        left, right = self.span(x1, x2)
        cut_array(name, left, y1, right, y2, size, space)

    def place(self, pcell, x, y, turned=False, **params):
        place(pcell, self.at(x), y, mirror=self.right, turned=turned, **params)


def feed(half, gate, top=None):
    """The feed from the gate's level, its body starting at FEED_Y or ending at top.
    Returns the upper end of its body."""
    feed_w, feed_l = sizes[f"xrf{gate}{half.side}"]
    x, pad = FEED_X[gate], FEED_PAD[gate]
    y = FEED_Y[gate] if top is None else top - feed_l
    line_y = {1: Y_CG1, 2: Y_CG2}[gate]
    line = (line_y + VCG_LINE[0], line_y + VCG_LINE[1])
    half.place("rppd", x, y, w=f"{feed_w:g}u", l=f"{feed_l:g}u", b=0)
    half.box("m1", x + 0.02, pad[0], x + feed_w - 0.02, y)
    half.column(x - 0.1, pad[0], x + feed_w + 0.1, pad[1], "m1", "m5")
    half.box("m5", x - 0.1, min(pad[0], line[0]), x + feed_w + 0.1, max(pad[1], line[1]))
    return y + feed_l


def ground_cap(half, gate, y):
    """The MIM to VSS at height y, its bottom plate straight up to the VSS strip. Returns
    the plate's east end."""
    ground_w, ground_l = sizes[f"xcs{gate}{half.side}"]
    x = GROUND_CAP_X[gate]
    half.place("cmim", x, y, w=f"{ground_w:g}u", l=f"{ground_l:g}u")
    half.box("m5", x - 0.6, y - 0.6, x + ground_w + 0.6, NETWORK_VSS[1])
    return x + ground_w + 0.6


def drain_cap(half, gate):
    """The drain MIM if the schematic has one, its top plate tied down to the outer output
    bus. The caller joins the bottom plate to the gate node."""
    name = f"xcd{gate}{half.side}"
    if name not in sizes:
        return False
    drain_w, drain_l = sizes[name]
    x, y = DRAIN_CAP[gate]
    half.place("cmim", x, y, w=f"{drain_w:g}u", l=f"{drain_l:g}u")
    out_bus = track("out", half.side, half.right)
    half.box("tm1", x + 0.4, out_bus[1] - 1.0, x + 2.6, y + drain_l / 2)
    return True


def cg1_network(half):
    name = f"1{half.side}"
    route = ROUTES[1]
    lower_track = (Y_CG1 + GATE_TRACKS[0][0], Y_CG1 + GATE_TRACKS[0][1])
    route_y = lower_track[0] - 1.0

    # feed, up the end column to the node
    feed(half, 1, top=CG1_NODE[0])

    # 70 ohm, turned, from the node to the MIM's top plate
    damp_w, damp_l = sizes[f"xrs{name}"]
    damp_y = CG1_NODE[0]
    half.place("rppd", CG1_DAMP_X, damp_y, turned=True, w=f"{damp_w:g}u", l=f"{damp_l:g}u", b=0)
    heads = (damp_y + 0.02, damp_y + damp_w - 0.02)
    west = CG1_DAMP_X - damp_l
    drain = f"xcd{name}" in sizes
    # The node carries the gate's RF current on three metals. Its vias are those of the
    # stacks that land on it, whose arrays must not overlap.
    half.metals(STOPPER_X - 0.4, CG1_NODE[0], west, CG1_NODE[1], "m1", "m3")
    half.column(west - 0.8, heads[0], west, heads[1], "m1", "m5" if drain else "m3")
    # two columns of TopVia1, since a short head holds only two rows
    half.column(CG1_DAMP_X, heads[0], CG1_DAMP_X + 1.46, heads[1], "m1", "m5")
    half.cuts("topvia1", CG1_DAMP_X + 0.1, heads[0] + 0.4, CG1_DAMP_X + 1.36, heads[1] - 0.4, 0.42, 0.42)
    half.box("tm1", CG1_DAMP_X - 0.4, damp_y, GROUND_CAP_X[1] + 2.0, damp_y + damp_w)
    ground_cap(half, 1, NET_Y)

    # gate route from the bus, onto the node or into the stopper above it
    half.column(route[0], route_y, route[1], lower_track[1], "m3", "m4")
    stopper = f"xrg{name}"
    if stopper in sizes:
        stopper_w, stopper_l = sizes[stopper]
        stopper_x, stopper_y = STOPPER_X + 0.43 + stopper_l, CG1_NODE[1] + 0.6
        half.place("rppd", stopper_x, stopper_y, turned=True, w=f"{stopper_w:g}u", l=f"{stopper_l:g}u", b=0)
        ends = (stopper_y + 0.02, stopper_y + stopper_w - 0.02)
        half.column(STOPPER_X - 0.4, CG1_NODE[0], STOPPER_X + 0.43, ends[1], "m1", "m3")
        half.box("m1", stopper_x, ends[0], route[1], ends[1])
        half.column(max(stopper_x, route[0]), ends[0], route[1], ends[1], "m1", "m4")
        route_top = ends[1]
    else:
        half.column(route[0], CG1_NODE[0], route[1], CG1_NODE[1], "m1", "m4")
        route_top = CG1_NODE[1]
    half.box("m4", route[0], route_y, route[1], route_top)

    # drain MIM above the stopper, its bottom plate down to the 70 ohm's node head on Metal5
    if drain_cap(half, 1):
        drain_x, drain_y = DRAIN_CAP[1]
        half.box("m5", west - 0.8, heads[0], west, drain_y)
        half.box("m5", drain_x - 0.6, drain_y - 0.6, west, drain_y)


def cg2_network(half):
    """Returns the east end of the MIM's bottom plate."""
    name = f"2{half.side}"
    route = ROUTES[2]
    lower_track = (Y_CG2 + GATE_TRACKS[0][0], Y_CG2 + GATE_TRACKS[0][1])

    # feed, up the end column to the route
    feed_top = feed(half, 2)
    half.box("m1", FEED_X[2] + 0.02, feed_top, route[1], feed_top + 0.43)
    half.column(route[0], feed_top - 0.4, route[1], feed_top + 0.83, "m1", "m4")

    # gate route: up the end column, along the channel, up the riser to the 70 ohm's foot
    route_y = min(lower_track[0] - 1.0, feed_top - 0.4)
    damp_x, damp_y = CG2_DAMP
    foot = (NET_Y + 0.2, damp_y)
    half.column(route[0], lower_track[0] - 1.0, route[1], lower_track[1], "m3", "m4")
    half.box("m4", route[0], route_y, route[1], CHANNEL[1])
    half.column(route[0], CHANNEL[0], route[1], CHANNEL[1], "m3", "m4")
    half.box("m3", route[0], CHANNEL[0], RISER[1], CHANNEL[1])
    half.column(RISER[0], CHANNEL[0], RISER[1], CHANNEL[1], "m3", "m4")
    half.box("m4", RISER[0], CHANNEL[0], RISER[1], foot[1])
    half.box("m1", damp_x + 0.02, foot[0], damp_x + sizes[f"xrs{name}"][0] - 0.02, foot[1])
    half.column(RISER[0], foot[0], RISER[1], foot[1], "m1", "m4")

    # 70 ohm, standing, its upper end on TopMetal1 up into the MIM's top plate
    damp_w, damp_l = sizes[f"xrs{name}"]
    half.place("rppd", damp_x, damp_y, w=f"{damp_w:g}u", l=f"{damp_l:g}u", b=0)
    head = damp_y + damp_l
    half.column(damp_x + 0.02, head, damp_x + damp_w - 0.02, head + 1.4, "m1", "tm1")
    ground_y = ROOM_TOP - sizes[f"xcs{name}"][1]
    half.box("tm1", damp_x, head, damp_x + damp_w, ground_y + 2.0)
    plate_end = ground_cap(half, 2, ground_y)

    # drain MIM beside the 70 ohm, its bottom plate on a Metal5 bar from the riser
    if drain_cap(half, 2):
        half.box("m5", RISER[0], foot[0], DRAIN_CAP[2][0], foot[0] + 1.0)
        half.cuts("via4", RISER[0] + 0.05, foot[0] + 0.05, RISER[1] - 0.05, foot[0] + 0.95, 0.19, 0.29)
    return plate_end


# one VSS strip a side over both MIMs, up to the plane
for side in "np":
    half = Half(side)
    cg1_network(half)
    plate_end = cg2_network(half)
    half.column(GROUND_CAP_X[1] - 0.6, NETWORK_VSS[0], plate_end, NETWORK_VSS[1], "m5", "tm2")
rect("tm2", LEFT, NETWORK_VSS[0] - 0.5, RIGHT, TOP)


# Compensation pmos: four units in one row, INP INN INN INP, with S, D and well on ICOMP.
# Their gate tabs rise at slice boundaries, clear of the CS gate tabs.
pmos_width = PMOS["fingers"] * 0.88 + 0.30
pmos_x = [centre_x - 7.0 - 2 * pmos_width - 2.0, centre_x - 7.0 - pmos_width,
          centre_x + 7.0, centre_x + 7.0 + pmos_width + 2.0]
boundaries = slice_x + [array_x2]
ICOMP_BAR = (Y_PMOS - 1.7, Y_PMOS - 0.9)
for side, x in zip("pnnp", pmos_x):
    in_bus = track("in", side, x > centre_x)
    strips, bar = finger_unit("pmosHV", x, Y_PMOS, **PMOS, gate="above")
    stack(*bar, "m1", "m2")
    rect("m1", x, Y_PMOS - 1.7, x + pmos_width, Y_PMOS)
    ntap(x + 0.3, Y_PMOS - 1.6, x + pmos_width - 0.3, Y_PMOS - 1.1)
    rect("nwell", x - 0.62, Y_PMOS - 2.3, x + pmos_width + 0.62, Y_PMOS + PMOS["finger_w"] + 0.62)
    tab = min((b for b in boundaries if x + 2 < b < x + pmos_width - 2), key=lambda b: abs(b - x - pmos_width / 2))
    stack(tab - 1.5, bar[1], tab + 1.5, bar[3], "m2", "m4")
    rect("m4", tab - 1.5, bar[1], tab + 1.5, in_bus[1])
    stack(tab - 1.5, in_bus[0], tab + 1.5, in_bus[1], "m4", "tm1")
    cut_array("via1", x + 0.3, ICOMP_BAR[0] + 0.05, x + pmos_width - 0.3, ICOMP_BAR[1] - 0.05, 0.19, 0.29)
for x1, x2 in ((pmos_x[0], pmos_x[1] + pmos_width), (pmos_x[2], pmos_x[3] + pmos_width)):
    rect("tgo", x1 - 0.9, Y_PMOS - 2.0, x2 + 0.9, Y_PMOS + PMOS["finger_w"] + 1.6)
rect("m2", pmos_x[0], ICOMP_BAR[0], pmos_x[3] + pmos_width, ICOMP_BAR[1])

# Gate feeds: 3 kohm from the IBCS trunk up to each input bus, where it runs on the far track
for side, x in (("p", centre_x - 5.5), ("n", centre_x + 4.5)):
    in_bus = track("in", side, side == "n")
    place("rppd", x, -26.0, w="1u", l="11.2u", b=0)
    rect("m1", x + 0.02, -14.67, x + 0.98, -13.9)
    stack(x - 0.15, -14.67, x + 1.15, -13.9, "m1", "m4")
    rect("m4", x - 0.15, -14.67, x + 1.15, in_bus[1])
    stack(x - 0.15, in_bus[0], x + 1.15, in_bus[1], "m4", "tm1")
    rect("m1", x + 0.02, -27.2, x + 0.98, -26.13)
    stack(x + 0.02, -27.2, x + 0.98, -26.4, "m1", "m4")
    rect("m4", min(x + 0.02, TRUNK[0]), -27.2, max(x + 0.98, TRUNK[1]), -26.4)

# Replica bypass, 2 pF: IBCS on the top plate, VSS below
place("cmim", centre_x - 18.25, -82.0, w="36.5u", l="36.5u")
stack(TRUNK[0] - 0.2, -44.2, TRUNK[1] + 0.2, -42.8, "m4", "tm1")
rect("tm1", TRUNK[0] - 0.2, -45.6, TRUNK[1] + 0.2, -42.8)

# Compensation bypass, 4 pF: ICOMP on the top plate, VSS below
place("cmim", 10.0, -82.0, w="52u", l="52u")
stack(30.0, ICOMP_BAR[0] - 0.4, 34.0, ICOMP_BAR[1] + 0.2, "m2", "tm1")
rect("tm1", 30.0, -30.2, 34.0, ICOMP_BAR[1])

# Compensation bias: 5 kohm from ICOMP, a pmos diode in its own well, an nmos diode to VSS
RCOMP_X, DIODE_Y = 112.0, -58.0
place("rppd", RCOMP_X, -46.0, w="1u", l="19.2u", b=0)
rect("m1", RCOMP_X + 0.02, -26.67, RCOMP_X + 0.98, Y_PMOS - 1.7)
rect("m1", RCOMP_X + 0.02, DIODE_Y - 0.9, RCOMP_X + 0.98, -46.13)

pdiode = dict(fingers=4, finger_w=10.0, length=0.5)
strips_p, bar_p = finger_unit("pmosHV", 116.0, DIODE_Y, **pdiode, gate="above")
rect("m1", RCOMP_X + 0.02, DIODE_Y - 0.9, strips_p[0] + 0.15, DIODE_Y - 0.3)
rect("m1", strips_p[0] - 0.15, DIODE_Y - 1.9, strips_p[-1] + 0.15, DIODE_Y - 0.3)
ntap(strips_p[0], DIODE_Y - 1.8, strips_p[-1], DIODE_Y - 1.3)
rect("nwell", 116.0 - 0.62, DIODE_Y - 2.5, 116.0 + 3.82 + 0.62, DIODE_Y + 10.62)

strips_n, bar_n = finger_unit("nmosHV", 124.0, DIODE_Y, **pdiode, gate="above")
rect("m1", strips_n[0] - 0.15, DIODE_Y - 0.9, 129.1, DIODE_Y - 0.3)
rect("m1", strips_n[2] - 0.4, DIODE_Y - 3.0, strips_n[2] + 0.4, DIODE_Y - 0.3)
stack(strips_n[2] - 1.0, DIODE_Y - 5.0, strips_n[2] + 1.0, DIODE_Y - 3.0, "m1", "tm2")
ptap(128.6, DIODE_Y - 0.3, 129.1, DIODE_Y + 10.0)
rect("tgo", 115.0, DIODE_Y - 1.0, 129.0, DIODE_Y + 11.6)
for strips, bar in ((strips_p, bar_p), (strips_n, bar_n)):
    for centre in strips[1::2]:
        rect("m1", centre - 0.15, DIODE_Y + 10.0, centre + 0.15, bar[1])
    for centre in strips[0::2]:
        rect("m1", centre - 0.15, DIODE_Y - 0.3, centre + 0.15, DIODE_Y)
    stack(*bar, "m1", "m2")
rect("m2", bar_p[0], bar_p[1], bar_n[2], bar_p[3])

# VSS plane on TopMetal2 under the capacitors and the bias stack, in two strips to stay
# under the width that needs slits. The strips are 5 um apart, the kit's least TopMetal2
# space beside a line wider than 5 um over a run of more than 50 um (TM2.bR; the runs
# between the arms are 60 to 62 um); nothing lands on TopMetal2 in the gap. Its arms reach
# the VSS bus at both ends of the cell and on either side of the centre and go on up to the
# strip over the gate networks, and the MIM bottom plates and the nmos diode go straight up
# to it.
for y1, y2 in PLANES:
    rect("tm2", LEFT, y1, RIGHT, y2)
for x1, x2, landing in ((LEFT, LEFT + 5.0, LEFT + 16.0), (centre_x - 35.0, centre_x - 30.0, None),
                        (centre_x + 30.0, centre_x + 35.0, None), (RIGHT - 5.0, RIGHT, RIGHT - 16.0)):
    rect("tm2", x1, PLANES[0][0], x2, TOP)
    pad_x1, pad_x2 = (x1, x2) if landing is None else (min(x1, landing), max(x2, landing))
    rect("tm2", pad_x1, VSS_BUS[0], pad_x2, VSS_BUS[1])
    cut_array("topvia2", pad_x1 + 0.5, VSS_BUS[0] + 0.5, pad_x2 - 0.5, VSS_BUS[1] - 0.5, 0.90, 1.06)
for x1, x2 in ((10.0, 62.0), (centre_x - 18.25, centre_x + 18.25)):
    rect("m5", x1 - 0.6, PLANES[0][0], x2 + 0.6, -82.0)
    stack(x1, PLANES[0][0], x2, PLANES[0][0] + 2.0, "m5", "tm2")

# guard ring, a substrate tie only, tied to the VSS strap on both sides
ring = 0.8
for x1, y1, x2, y2 in ((LEFT, BOTTOM, RIGHT, BOTTOM + ring), (LEFT, TOP - ring, RIGHT, TOP),
                       (LEFT, BOTTOM + ring, LEFT + ring, TOP - ring), (RIGHT - ring, BOTTOM + ring, RIGHT, TOP - ring)):
    ptap(x1, y1, x2, y2)
for x in (LEFT, RIGHT - ring):
    stack(x, Y_CS + CS_LOW[0], x + ring, Y_CS + CS_LOW[1], "m1", "m3")

# ports, on the outermost metal of each net
for side in "pn":
    in_bus, out_bus = track("in", side, False), track("out", side, side == "p")
    out_x = RIGHT - 4.0 if side == "p" else LEFT
    label("tm1", f"IN{side.upper()}", IN_X1, in_bus[0], IN_X1 + 4.0, in_bus[1])
    label("tm1", f"OUT{side.upper()}", out_x, out_bus[0], out_x + 4.0, out_bus[1])
    label("m5", f"csd{side}", array_x1, csd_track(side, False)[0], array_x1 + 2.0, csd_track(side, False)[1])
for x1, x2 in ((LEFT, LEFT + 4.0), (RIGHT - 4.0, RIGHT)):
    label("tm2", "VSS", x1, VSS_BUS[0], x2, VSS_BUS[1])
    label("m5", "VCG1", x1, Y_CG1 + VCG_LINE[0], x2, Y_CG1 + VCG_LINE[1])
    label("m5", "VCG2", x1, Y_CG2 + VCG_LINE[0], x2, Y_CG2 + VCG_LINE[1])
label("m4", "IBCS", TRUNK[0], -24.0, TRUNK[1], -22.0)
label("tm1", "ICOMP", 30.0, -29.0, 34.0, -26.0)

try:
    target = out  # noqa: F821, given by klayout -rd out=PATH
except NameError:
    stop("give the GDS path, as in klayout -zz -r layout/power_cell.py -rd out=FILE.gds")
layout.write(target)
