# Bias generator hard macros, drawn from the kit's layers
from pathlib import Path

import klayout.db as db

GRID = 5  # nm

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
}
PIN = 16

# cut sizes and spacings
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2)}

# Source and drain strips are 0.29 um wide, room for one contact column. The gate bar keeps
# its contacts 0.24 um from the diffusion because Magic wants 0.235 um from p+ (licon.9).
SD = 0.29
BAR_GAP, BAR = 0.16, 0.33
IMPLANT = 0.125

layout = db.Layout()
layout.dbu = 0.001
cell = None


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


def rect(layer, x1, y1, x2, y2, purpose=None):
    number, datatype = LAYERS[layer]
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layout.layer(number, purpose or datatype)).insert(box)
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def cuts(layer, x1, y1, x2, y2, size=None, space=None):
    """Fill a box with as many cuts as fit, centred on the grid."""
    size = size or (CUTS[layer][0],) * 2
    space = space or (CUTS[layer][1],) * 2

    def starts(low, high, width, gap):
        low, high, width, pitch = nm(low), nm(high), nm(width), nm(width + gap)
        count = (high - low - width) // pitch + 1
        if count < 1:
            raise ValueError(f"no room for {layer} between {low} and {high} nm")
        first = low + (high - low - width - (count - 1) * pitch) // 2 // GRID * GRID
        return [(first + index * pitch) / 1000 for index in range(count)]

    for x in starts(x1, x2, size[0], space[0]):
        for y in starts(y1, y2, size[1], space[1]):
            rect(layer, x, y, x + size[0], y + size[1])


def sd_strip(x1, y1, x2, y2):
    """Contacts up a source or drain strip; returns its met1."""
    middle = (x1 + x2) / 2
    cuts("licon", x1 + 0.06, y1 + 0.08, x2 - 0.06, y2 - 0.08)
    rect("li", middle - 0.085, y1, middle + 0.085, y2)
    cuts("mcon", middle - 0.085, y1 + 0.06, middle + 0.085, y2 - 0.06)
    return rect("met1", x1, y1, x2, y2)


def poly_contacts(x1, x2, y1):
    """A row of poly contacts from x1 to x2 with its bottom at y1; returns its met1."""
    cuts("licon", x1, y1, x2, y1 + 0.17)
    rect("npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + 0.27)
    li = rect("li", x1 - 0.08, y1, x2 + 0.08, y1 + 0.17)
    cuts("mcon", li[0] + 0.06, y1, li[2] - 0.06, y1 + 0.17)
    return rect("met1", li[0], y1 - 0.03, li[2], y1 + 0.2)


def mos(x, y, w, l, fingers=1, kind="n", gate="top", pad=None):
    """A transistor with its diffusion's lower left corner at (x, y), fingers side by side.

    Strips alternate source, drain, source from the left. The gates are joined by a poly bar
    above or below the diffusion, contacted over each finger across pad (default the whole finger).
    Returns the met1 of every strip and of the gate bar. A pfet's nwell and n-taps are the caller's.
    """
    end = x + (fingers + 1) * SD + fingers * l
    rect("diff", x, y, end, y + w)
    rect("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, end + IMPLANT, y + w + IMPLANT)
    strips = [sd_strip(x + index * (SD + l), y, x + index * (SD + l) + SD, y + w) for index in range(fingers + 1)]
    gates = [(x + SD + index * (SD + l), x + SD + index * (SD + l) + l) for index in range(fingers)]

    # draw the gate fingers and their bar
    if gate == "top":
        bar = (y + w + BAR_GAP, y + w + BAR_GAP + BAR)
        for left, right in gates:
            rect("poly", left, y - 0.13, right, bar[1])
    else:
        bar = (y - BAR_GAP - BAR, y - BAR_GAP)
        for left, right in gates:
            rect("poly", left, bar[0], right, y + w + 0.13)
    rect("poly", gates[0][0], bar[0], gates[-1][1], bar[1])

    # contact each finger and join the contacts
    pads = []
    for left, right in gates:
        half = min(pad or l, l) / 2 - 0.05
        middle = (left + right) / 2
        pads.append(poly_contacts(middle - half, middle + half, bar[0] + 0.08))
    if fingers > 1:
        rect("npc", pads[0][0] - 0.02, bar[0] - 0.02, pads[-1][2] + 0.02, bar[0] + 0.35)
        rect("li", pads[0][0], bar[0] + 0.08, pads[-1][2], bar[0] + 0.25)
        rect("met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    return {"strips": strips, "gate": (pads[0][0], pads[0][1], pads[-1][2], pads[0][3])}


def tap(x1, y1, x2, y2, kind="p", metal=True):
    """A substrate (p) or n-well (n) tie, contacted up to li and, with metal, to met1."""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    rect("li", x1, y1, x2, y2)
    if metal:
        cuts("mcon", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
        return rect("met1", x1, y1, x2, y2)


def ring(x1, y1, x2, y2, width=0.6, kind="p"):
    """A guard ring of taps whose outer edge is the given box."""
    tap(x1, y1, x2, y1 + width, kind)
    tap(x1, y2 - width, x2, y2, kind)
    tap(x1, y1 + width, x1 + width, y2 - width, kind)
    tap(x2 - width, y1 + width, x2, y2 - width, kind)


def res_high_po(x, y, w, l):
    """A res_high_po segment whose body runs up from (x, y), centred on x; returns the met1 of both ends.

    Each head is 2.08 um of poly beyond the body with a 0.19 x 2.0 um contact slot per 0.71 um of
    width, so that Magic reads 2.16 um of contact head and extracts the body's w and l.
    """
    head = 2.08
    bottom, top = y - head, y + l + head
    rect("poly", x - w / 2, bottom, x + w / 2, top)
    rect("polyres", x - w / 2, y, x + w / 2, y + l)
    rect("psdm", x - w / 2 - 0.11, bottom - 0.11, x + w / 2 + 0.11, top + 0.11)
    rect("npc", x - w / 2 - 0.095, bottom - 0.095, x + w / 2 + 0.095, top + 0.095)
    half = max(w / 2 + 0.2, 0.635)
    rect("rpm", x - half, bottom - 0.2, x + half, top + 0.2)
    ends = []
    for start, sign in ((y, -1), (y + l, 1)):
        far = start + sign * head
        cuts("licon", x - w / 2 + 0.08, min(start, start + sign * 2.0), x + w / 2 - 0.08, max(start, start + sign * 2.0),
             size=(0.19, 2.0), space=(0.52, 0.17))
        rect("li", x - w / 2, start - sign * 0.08, x + w / 2, far)
        metal = rect("met1", x - w / 2 + 0.05, start - sign * 0.055, x + w / 2 - 0.05, far - sign * 0.025)
        cuts("mcon", metal[0] + 0.035, metal[1] + 0.06, metal[2] - 0.035, metal[3] - 0.06)
        ends.append(metal)
    return ends


def via(x, y):
    """A via1 centred at (x, y) with its landing on met1 and met2."""
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    """A via2 centred at (x, y) with its landing on met2 and met3."""
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def wire(layer, x1, y1, x2, y2, width=0.3):
    """A straight wire between two points on one axis."""
    half = width / 2
    return rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def port(layer, name, x1, y1, x2, y2):
    """Metal with a pin shape and its label on the pin purpose."""
    rect(layer, x1, y1, x2, y2)
    rect(layer, x1, y1, x2, y2, purpose=PIN)
    x, y = centre((x1, y1, x2, y2))
    cell.shapes(layout.layer(LAYERS[layer][0], PIN)).insert(db.Text(name, db.Trans(nm(x), nm(y))))


# mirror rows, left to right, with the reference pair about ISNK's unit in the middle
ROW = ["dummy", "xm0", "xm1", "xm2", "xm3", "xmr0", "xms", "xmr1", "xm4", "xm5", "xm6", "xm7", "dummy"]
OUTPUT = {"xms": "ISNK", **{f"xm{k}": f"OUTI{k}" for k in range(8)}}
UNIT_W, UNIT_L = 10.8, 5.8
CASCODE_W, CASCODE_L = 6.0, 0.5

# floorplan in um: unit row from y = 0, cascode row above it, clamps left, cascode bias right
PITCH = 7.4
ROW2 = 12.4
ROW2_TOP = ROW2 + CASCODE_W
CLAMPS_X, BIAS_X = -3.2, 97.0
LEFT, RIGHT, BOTTOM, TOP = -5.5, 107.1, -1.2, 20.6

# met1 gate buses just above each row, over the gate contacts
IARR_BUS = (UNIT_W + 0.21, UNIT_W + 0.71)
ICAS_BUS = (ROW2_TOP + 0.21, ROW2_TOP + 0.71)
IARR_Y, ICAS_Y = sum(IARR_BUS) / 2, sum(ICAS_BUS) / 2


def draw_mirror():
    global cell
    cell = layout.create_cell("bias_mirror")
    sref = []

    # draw each unit with its cascode above its drain
    for column, name in enumerate(ROW):
        x = column * PITCH
        unit = mos(x, 0, UNIT_W, UNIT_L, gate="top")
        source, drain = unit["strips"]
        rect("met1", source[0], BOTTOM + 0.3, source[2], source[1])

        # Dummy cascodes take their gate bar below, so that the ICAS bus can pass over them.
        if name == "dummy":
            cascode = mos(drain[0], ROW2, CASCODE_W, CASCODE_L, gate="bottom")
            rect("met1", x, UNIT_W, cascode["strips"][1][2], ROW2)
            continue
        cascode = mos(drain[0], ROW2, CASCODE_W, CASCODE_L, gate="top")

        # join the unit's drain to the cascode's source on met2
        middle = centre(drain)[0]
        via(middle, UNIT_W - 0.4)
        via(middle, ROW2 + 0.4)
        wire("met2", middle, UNIT_W - 0.4, middle, ROW2 + 0.4)

        # take each output up to the top edge
        top_drain = centre(cascode["strips"][1])[0]
        if name in OUTPUT:
            via(top_drain, ROW2_TOP - 0.4)
            wire("met2", top_drain, ROW2_TOP - 0.4, top_drain, TOP - 0.15)
            port("met2", OUTPUT[name], top_drain - 0.15, TOP - 0.5, top_drain + 0.15, TOP)
            continue

        # return the reference cascodes' drains to IARR
        via(top_drain, ROW2 + 0.4)
        via(top_drain, IARR_Y)
        wire("met2", top_drain, IARR_Y, top_drain, ROW2 + 0.4)
        sref.append(middle)

    # Join the two reference drains (sref) below the vias of xms, whose drain runs up between them.
    for middle in sref:
        via(middle, UNIT_W - 1.2)
    wire("met2", sref[0], UNIT_W - 1.2, sref[1], UNIT_W - 1.2)

    # place the cascode bias, whose xcb drain is its own gate
    xcb = mos(BIAS_X, ROW2_TOP - 3.0, 3.0, CASCODE_L, gate="top")
    xmb = mos(BIAS_X + 2.0, ROW2_TOP - 1.6, 1.6, UNIT_L, gate="top", pad=2.0)
    rect("met1", xcb["strips"][0][0], ROW2_TOP, xcb["strips"][0][2], ICAS_BUS[0])
    rect("met1", xcb["strips"][1][0], ROW2_TOP - 1.4, xmb["strips"][0][2], ROW2_TOP - 1.0)
    rect("met1", xmb["strips"][1][0], ROW2_TOP, xmb["strips"][1][2], TOP - 0.8)

    # place the clamps xkc and xkl on one shared source
    clamps = mos(CLAMPS_X, 15.0, 1.0, CASCODE_L, fingers=2, gate="bottom")
    icas_drain, shared, iarr_drain = clamps["strips"]
    rect("met1", icas_drain[0], icas_drain[3], icas_drain[2], ICAS_BUS[0])
    gate = clamps["gate"]
    rect("met1", gate[0], 14.1, gate[2], gate[3])
    via(gate[0] + 0.4, 14.3)
    port("met2", "EN_B", LEFT, 14.15, gate[0] + 0.4, 14.45)
    via(centre(shared)[0], 15.5)
    via(LEFT + 0.8, 15.5)
    wire("met2", LEFT + 0.8, 15.5, centre(shared)[0], 15.5)

    # draw the gate buses and bring IARR and ICAS out to the left edge
    rect("met1", PITCH + SD, IARR_BUS[0], 11 * PITCH + SD + UNIT_L, IARR_BUS[1])
    rect("met1", CLAMPS_X, ICAS_BUS[0], xmb["gate"][2], ICAS_BUS[1])
    iarr_x = centre(iarr_drain)[0]
    via(iarr_x, 15.5)
    wire("met2", iarr_x, 15.5, iarr_x, IARR_Y)
    via(PITCH + 0.6, IARR_Y)
    wire("met2", iarr_x, IARR_Y, PITCH + 0.6, IARR_Y)
    port("met2", "IARR", LEFT, IARR_Y - 0.15, iarr_x, IARR_Y + 0.15)
    via(CLAMPS_X + 0.2, ICAS_Y)
    port("met2", "ICAS", LEFT, ICAS_Y - 0.15, CLAMPS_X + 0.2, ICAS_Y + 0.15)

    # close the substrate ring and label the ports that no device uses
    ring(LEFT + 0.5, BOTTOM, RIGHT, TOP - 0.5)
    port("met1", "VSS", LEFT + 0.5, 1.0, LEFT + 1.1, 3.0)
    port("met2", "VDD", LEFT, 4.0, LEFT + 1.5, 4.3)
    port("met2", "EN", LEFT, 6.0, LEFT + 1.5, 6.3)


# core nets kept on wide metal
WIDE = {"vbp": 1.0, "vbn": 1.0, "vcn": 1.0, "IARR": 1.0}
tracks, spans, bars = {}, {}, set()


# Narrow tracks and risers are as wide as a via2 landing, which leaves no notches between landings.
def width(net):
    return WIDE.get(net, 0.38)


def stack(y, nets):
    """Track heights for nets listed bottom to top from y, 0.2 um apart."""
    heights = {}
    for net in nets.split():
        heights[net] = y + width(net) / 2
        y += width(net) + 0.2
    return heights


def channel(name, heights, bar=False):
    """A set of met2 tracks, or with bar a met1 gate bar that risers reach through a via."""
    tracks[name] = heights
    spans[name] = {net: [] for net in heights}
    if bar:
        bars.add(name)


def land(name, net, x, top=None):
    """A via from met1 at x onto the net's track, with a stub up from top when the track is higher."""
    y = tracks[name][net]
    if top is not None and y > top:
        rect("met1", x - 0.145, top, x + 0.145, y)
    via(x, y)
    spans[name][net].append(x)


def riser(net, x, names, heads=()):
    """A met3 riser joining the net's tracks in the named channels, and stacked down to met1 at heads."""
    levels = [tracks[name][net] for name in names] + list(heads)
    for name in names:
        if name in bars:
            via(x, tracks[name][net])
        via2(x, tracks[name][net])
        spans[name][net].append(x)
    for y in heads:
        via(x, y)
        via2(x, y)
    wire("met3", x, min(levels), x, max(levels), width(net))


def draw_tracks():
    for name, nets in spans.items():
        for net, xs in nets.items():
            if xs:
                y = tracks[name][net]
                wire("met2", min(xs), y, max(xs), y, width(net))


# matched pfets: unit fingers of 18/5 in pairs about a drain strip, xpb in the middle of row B
LEG_W, LEG_L = 18.0, 5.0
FINGER = SD + LEG_L
LEGS = {"xp1": "p1c", "xp2": "p2c", "xla": "IARR", "xlb": "IARR", "xlc": "ICAS", "xld": "IAMP", "xpb": "vcn"}
ROW_A = "xlb xla xp1 xld xp2 xld xlc xp2 xlc xp1 xla xlb".split()
ROW_B = "xp1 xla xp2 xlb xp2 xlb xpb xp1 xla xla xlb xp1 xp2".split()

# M1 (1) in the middle of the eight M2 units (2), in a ring of dummies (d)
ARRAY = ["ddddd", "d222d", "d212d", "d222d", "ddddd"]
CORE_UNIT_W, CORE_UNIT_L = 17.0, 7.0
ARRAY_GAPS = [0.7, 1.3, 1.3, 0.7]
ARRAY_PITCH = 18.2

# cell width: the pfet rows with their dummies, ring, n-well and the outer ring
CORE_RIGHT = 2.28 + 2 * (2 * SD + LEG_L + 0.3) + 26 * FINGER + SD + 1.0 + 0.18 + 0.5 + 0.6

# small devices by row, left to right: name, strips, gate, finger W, L
CHAINS = [
    ("xsne", "sz sn0", "EN", 0.42, 0.5),
    ("xsn1-8", "sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 VSS", "VDD", 0.42, 10),
    ("xcsn", "VSS VSS", "sn0", 2, 2),
    ("xcsz", "VSS VSS", "sz", 2, 2),
]
SENSE = [
    ("xke", "ks kn0", "start", 0.42, 0.5),
    ("xkn1-4", "kn0 kn1 kn2 kn3 VSS", "VDD", 0.42, 10),
    ("xkc", "ks VSS", "EN_B", 0.42, 0.5),
    ("xcks", "VSS VSS", "ks", 2, 1),
    ("xic", "ig VSS", "start_b", 0.42, 0.5),
    ("xid", "ig VSS", "ig", 1, 1),
    ("xif", "VDD IARR", "ig", 4, 1),
    ("xif2", "VDD IAMP", "ig", 2, 1),
    ("xfd", "fs VSS", "vbn", 1.21, 2),
    ("xf2", "frs fg frs", "vbn", 4.84, 2),
    ("xcfs", "VSS VSS", "fs", 2, 2),
    ("xfin", "fb VSS", "fs", 0.5, 0.5),
]
SWITCHES = [
    ("xsw1n", "vbn p1c vbn", "EN", 5, 0.5),
    ("xsw2", "vbp p2c vbp", "EN", 5, 0.5),
    ("xtn1", "n1d VSS", "EN_B", 0.42, 0.5),
    ("xtn2", "n2d VSS", "EN_B", 0.42, 0.5),
    ("xcbn", "vbn VSS", "EN_B", 0.42, 2),
    ("xccn", "vcn VSS", "EN_B", 0.42, 1),
    ("xcia", "IAMP VSS", "EN_B", 1, 0.5),
    ("xma", "nb vcn nb vcn nb", "vcn", 5, 1),
    ("xfa", "vbp VSS", "slew", 1, 2),
    ("xfw", "vbp VSS", "start", 0.42, 6),
    ("xgn", "start VSS", "fb", 0.5, 0.35),
    ("xgc", "start VSS", "EN_B", 0.5, 0.35),
    ("xgin", "start_b VSS", "start", 0.5, 0.35),
    ("xhn", "slew VSS", "ks", 0.5, 0.35),
    ("xhc", "slew VSS", "start_b", 0.5, 0.35),
    ("xrbn", "RUN_B VSS", "fb", 1, 0.35),
    ("xrn", "RUN VSS", "RUN_B", 2, 0.35),
    ("xcrn", "VSS VSS", "RUN", 2, 2),
]
PFETS = [
    ("xsw1", "p1c vbn p1c", "EN_B", 5, 0.35),
    ("xtc1", "p1c VDD", "EN", 1, 0.35),
    ("xtc2", "p2c VDD", "EN", 1, 0.35),
    ("xcbp", "vbp VDD", "EN", 2, 0.35),
    ("xsp", "VDD sz VDD", "vbp", 3.2, 1),
    ("xss", "sz VDD", "EN", 0.5, 0.35),
    ("xfr", "fs VDD", "EN", 0.42, 0.35),
    ("xfr2", "fs VDD", "sz", 0.42, 0.35),
    ("xft", "fsup VDD", "fb", 2, 0.35),
    ("xfm xfu", "fg fsup fs", "fg", 4, 1),
    ("xfip", "fb VDD", "fs", 1, 0.35),
    ("xrbp", "RUN_B VDD", "fb", 2, 0.35),
    ("xrp", "RUN VDD", "RUN_B", 4, 0.35),
    ("xcrp", "VDD VDD", "RUN", 2, 2),
    ("xgp", "start EN", "fb", 2, 0.35),
    ("xgip", "start_b VDD", "start", 1, 0.35),
    ("xhp", "slew start", "ks", 1, 0.35),
    ("xfc", "vcn VDD", "start_b", 0.42, 4),
    ("xfj", "ICAS VDD", "start_b", 0.42, 2),
    ("xig", "ig VDD", "start_b", 0.42, 1),
    ("xfn", " ".join(["vbn", "start"] * 6 + ["vbn"]), "vbp", 4, 1),
    ("xkp", " ".join(["VDD", "ks"] * 4 + ["VDD"]), "vbp", 4, 1),
]

# one track per net in each row's channel, bottom to top
CHANNELS = {
    "chains": "VSS sn0 EN sz VDD",
    "sense": "VSS kn0 ks start EN_B VDD ig start_b IARR IAMP vbn frs fg fs fb",
    "switches": "VSS vbn p1c EN vbp p2c EN_B n1d n2d vcn IAMP nb slew start RUN_B RUN fb start_b ks sz",
    "pfets": "p1c vbn EN_B VDD EN p2c vbp sz fs fsup fb fg RUN_B RUN start start_b slew ks vcn ICAS ig",
    "spine": "n1d n2d vbn vcn vbp",
}

# met3 risers: net, x, channels joined
RISERS = [
    ("n1d", 13.0, "row2 xnc1 spine"),
    ("vbn", 19.5, "bar1 bar2 bar3 xnc1 spine"),
    ("vcn", 22.05, "xnc spine"),
    ("vbp", 27.0, "xnc2 spine"),
    ("n2d", 31.0, "row1 row2 row3 xnc2 spine"),
    ("ns", 43.0, "row1 row2 row3 heads"),
    ("EN", 45.3, "chains switches pfets"),
    ("p1c", 46.6, "switches pfets A B"),
    ("VDD", 47.8, "chains sense pfets A"),
    ("p2c", 49.2, "switches pfets A B"),
    ("vbn", 50.6, "sense switches pfets spine"),
    ("vbp", 52.2, "switches pfets spine vbp"),
    ("n1d", 53.6, "switches spine"),
    ("n2d", 54.6, "switches spine"),
    ("sz", 57.0, "chains switches pfets"),
    ("IAMP", 62.0, "sense switches A"),
    ("fg", 64.8, "sense pfets"),
    ("fs", 66.2, "sense pfets"),
    ("vcn", 70.0, "switches pfets spine B"),
    ("start", 74.0, "sense switches pfets"),
    ("slew", 77.9, "switches pfets"),
    ("fb", 80.2, "sense switches pfets"),
    ("EN_B", 85.0, "sense switches pfets"),
    ("ICAS", 86.5, "pfets A"),
    ("start_b", 88.0, "sense switches pfets"),
    ("ks", 90.5, "sense switches pfets"),
    ("ig", 92.0, "sense pfets"),
    ("RUN_B", 94.5, "switches pfets"),
    ("RUN", 96.0, "switches pfets"),
    ("IARR", 99.0, "sense A B"),
]


def row(name, x, y, kind, devices):
    """Place a row with its gate bars below and take every terminal up to the channel above; returns its top.

    Each device keeps a lane on its left for the stub from its gate bar.
    """
    pins = []
    for _, strips, gate, w, l in devices:
        x += 0.95
        device = mos(x, y, w, l, len(strips.split()) - 1, kind, gate="bottom")
        bar = device["gate"]
        rect("met1", x - 0.61, bar[1], bar[0], bar[3])
        pins.append((gate, x - 0.465, bar[1]))
        pins += [(net, centre(strip)[0], strip[3]) for net, strip in zip(strips.split(), device["strips"])]
        x = device["strips"][-1][2]
    channel(name, stack(max(pin[2] for pin in pins) + 0.45, CHANNELS[name]))
    for net, px, top in pins:
        if net in tracks[name]:
            land(name, net, px, top)
    print(f"  {name}: {len(devices)} devices to x = {x:.2f}")
    return max(tracks[name][net] + width(net) / 2 for net in tracks[name])


def dummy_leg(x, y, gate, outer):
    """A dummy finger with its gate tied to the outer strip; returns its strips."""
    device = mos(x, y, LEG_W, LEG_L, kind="p", gate=gate, pad=1.0)
    bar = device["gate"]
    strip = device["strips"][0 if outer == "left" else 1]
    low, high = (strip[3], bar[3]) if gate == "top" else (bar[1], strip[1])
    rect("met1", min(strip[0], bar[0]), low, max(strip[2], bar[2]), high)
    return device["strips"]


def draw_legs(x, y):
    """Both rows of matched pfets, gate bars facing, in an n-tap ring; returns the ring's box."""
    row_a, row_b = y, y + LEG_W + 2.19
    channel("A", {"VDD": row_a + 1.5, "p1c": row_a + 4.0, "p2c": row_a + 6.5, "IARR": row_a + 9.5,
                  "ICAS": row_a + 12.5, "IAMP": row_a + 15.0})
    channel("B", {"vcn": row_b + 3.5, "IARR": row_b + 7.5, "p2c": row_b + 11.0, "p1c": row_b + 13.5,
                  "VDD": row_b + 16.5})

    # The lone fingers of xlc and xld end row A, so its dummies sit on diffusions of their own.
    nets = ["ICAS", "VDD"] + [net for unit in ROW_A for net in (LEGS[unit], "VDD")] + ["IAMP"]
    left = dummy_leg(x, row_a, "top", "left")
    active = mos(left[1][2] + 0.3, row_a, LEG_W, LEG_L, len(nets) - 1, "p", gate="top")
    right = dummy_leg(active["strips"][-1][2] + 0.3, row_a, "top", "right")
    rect("psdm", x - IMPLANT, row_a - IMPLANT, right[1][2] + IMPLANT, row_a + LEG_W + IMPLANT)
    for net, strip in zip(["VDD"] * 2 + nets + ["VDD"] * 2, left + active["strips"] + right):
        land("A", net, centre(strip)[0])
    bar_a, end = active["gate"], right[1][2]

    # place row B, whose dummies share its end strips
    nets = ["VDD"] + [net for unit in ROW_B for net in (LEGS[unit], "VDD")]
    start = active["strips"][0][0] - FINGER
    left = dummy_leg(start, row_b, "bottom", "left")
    active = mos(start + FINGER, row_b, LEG_W, LEG_L, len(nets) - 1, "p", gate="bottom")
    right = dummy_leg(active["strips"][-1][0], row_b, "bottom", "right")
    for net, strip in zip(["VDD"] + nets + ["VDD"], left[:1] + active["strips"] + right[1:]):
        land("B", net, centre(strip)[0])

    # join both gate bars on a wide met2 bus
    bus = (centre(bar_a)[1], centre(active["gate"])[1])
    rect("met2", bar_a[0], bus[0] - 0.16, bar_a[2], bus[1] + 0.16)
    for strip in active["strips"][:-1:2]:
        via(strip[2] + LEG_L / 2, bus[0])
        via(strip[2] + LEG_L / 2, bus[1])
    channel("vbp", {"vbp": sum(bus) / 2})

    # close the n-tap ring and tie the well between the rows
    box = (x - 1.0, row_a - 1.0, end + 1.0, row_b + LEG_W + 1.0)
    ring(*box, kind="n")
    tap(box[0] + 0.6, bus[0] + 0.575, box[2] - 0.6, bus[0] + 1.075, kind="n", metal=False)
    rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    land("A", "VDD", box[0] + 0.3)
    land("A", "VDD", box[2] - 0.3)
    land("B", "VDD", box[0] + 0.3)
    land("B", "VDD", box[2] - 0.3)
    return box


def draw_array(x, y):
    """The M1 and M2 units with li tap columns in the wide gaps; returns the array's right edge and top."""
    columns = [x]
    for gap in ARRAY_GAPS:
        columns.append(columns[-1] + 2 * SD + CORE_UNIT_L + gap)
    for index, units in enumerate(ARRAY):
        bottom = y + index * ARRAY_PITCH
        name = f"row{index}"
        channel(name, {"VSS": bottom + 2.0, "ns": bottom + 5.0, "n2d": bottom + 8.5, "n1d": bottom + 12.0})
        land(name, "VSS", 0.3)
        pads = []
        for left, unit in zip(columns, units):
            device = mos(left, bottom, CORE_UNIT_W, CORE_UNIT_L, gate="top")
            source, drain = device["strips"]
            if unit == "d":
                rect("met1", source[0], source[3], drain[2], device["gate"][3])
                land(name, "VSS", centre(source)[0])
                continue
            pads.append(device["gate"])
            land(name, "ns" if unit == "2" else "VSS", centre(source)[0])
            land(name, "n2d" if unit == "2" else "n1d", centre(drain)[0])

        # join the active gates on a wide met1 bar
        if pads:
            rect("met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][1] + 0.6)
            channel(f"bar{index}", {"vbn": pads[0][1] + 0.3}, bar=True)
    right = columns[-1] + 2 * SD + CORE_UNIT_L
    top = y + (len(ARRAY) - 1) * ARRAY_PITCH + CORE_UNIT_W + BAR_GAP + BAR
    for gap, left in zip(ARRAY_GAPS, columns[1:]):
        if gap > 1.0:
            tap(left - 0.9, y - 0.5, left - 0.4, top + 0.41, metal=False)
    return right, top


def draw_cascodes(middle, y):
    """xnc1 and xnc2 side by side about middle, gates joined between them."""
    span = 8 * 1.0 + 9 * SD
    gates = []
    sides = (("xnc1", middle - 0.7 - span, "vbn", "n1d"), ("xnc2", middle + 0.7, "vbp", "n2d"))
    for name, left, drain, source in sides:
        device = mos(left, y, 10.0, 1.0, 8, gate="top")
        channel(name, {source: y + 1.6, drain: y + 6.1})
        for index, strip in enumerate(device["strips"]):
            land(name, drain if index % 2 else source, centre(strip)[0])
        gates.append(device["gate"])
    rect("met1", gates[0][2], gates[0][1], gates[1][0], gates[0][3])
    channel("xnc", {"vcn": centre(gates[0])[1]}, bar=True)


# resistor pitches, which keep the rpm outlines 0.84 um apart (rpm.2)
WIDE_PITCH, NARROW_PITCH = 5.73 + 0.4 + 0.84, 1.27 + 0.84


def draw_resistors(x, y, vss_low, vss_high):
    """R in six segments between dummies, then xrb and xfrr folded; returns the ends that leave."""
    def join(first, second, height=1.0):
        middle = centre(first)[1]
        rect("met1", first[2], middle - height / 2, second[0], middle + height / 2)

    def to_vss(end, high):
        rect("met1", end[0], end[3] if high else vss_low, end[2], vss_high if high else end[1])

    # chain R from ns at the top of xr1 to VSS at the top of xr6
    wide = [res_high_po(x + (WIDE_PITCH - 0.84) / 2 + index * WIDE_PITCH, y, 5.73, 31.4) for index in range(8)]
    for index in range(1, 6):
        end = 0 if index % 2 else 1
        join(wide[index][end], wide[index + 1][end])
    for index in (0, 7):
        to_vss(wide[index][0], False)
        to_vss(wide[index][1], True)
    to_vss(wide[6][1], True)

    # fold xrb into five segments and xfrr into four, each entered at its top
    left = x + 8 * WIDE_PITCH + (NARROW_PITCH - 0.84) / 2
    narrow = [res_high_po(left + index * NARROW_PITCH, y, 0.35, 30.4 if index < 5 else 28.75) for index in range(9)]
    for first, count in ((0, 5), (5, 4)):
        for index in range(first, first + count - 1):
            end = 0 if (index - first) % 2 == 0 else 1
            join(narrow[index][end], narrow[index + 1][end], 0.5)
        to_vss(narrow[first + count - 1][0 if count % 2 else 1], count % 2 == 0)
    return {"ns": wide[1][1], "nb": narrow[0][1], "frs": narrow[5][1]}


def draw_core():
    global cell
    cell = layout.create_cell("bias_core")

    # place the array on the outer ring's corner and the cascodes above it, in p-tap rings
    array_right, array_top = draw_array(1.1, 1.1)
    column = array_right + 0.45
    cascodes = array_top + 1.51
    tap(column, 0.6, column + 0.6, cascodes + 10.9)
    tap(0.6, array_top + 0.41, column, array_top + 1.01)
    draw_cascodes((1.1 + array_right) / 2, cascodes)
    tap(0.6, cascodes + 10.9, column + 0.6, cascodes + 11.5)
    left_top = cascodes + 11.5

    # stack the resistors, three nfet rows in a p-tap ring and the pfet row in an n-well to the right
    logic = column + 0.6
    ends = draw_resistors(logic + 1.0, 3.9, 0.6, 38.3)
    y = 38.3
    for name, devices in (("chains", CHAINS), ("sense", SENSE), ("switches", SWITCHES)):
        base = 0.6 if name == "chains" else 0.5
        tap(logic, y, CORE_RIGHT - 0.6, y + base)
        y = row(name, logic + 0.4, y + base + 0.9, "n", devices) + 0.45
    tap(logic, y, CORE_RIGHT - 0.6, y + 0.6)

    # keep the n-well 0.5 um from the p-taps, with its n-tap ring 0.18 um inside it
    left, bottom = logic + 0.68, y + 1.28
    top = row("pfets", left + 0.6, bottom + 1.0 + BAR_GAP + BAR, "p", PFETS) + 1.05
    box = (left, bottom, CORE_RIGHT - 1.28, top)
    ring(*box, kind="n")
    rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    land("pfets", "VDD", box[0] + 0.3)
    land("pfets", "VDD", box[2] - 0.3)

    # run the spine of the core nets across, then put the matched pfets above it
    channel("spine", stack(max(left_top, box[3] + 0.18) + 0.5, CHANNELS["spine"]))
    legs = draw_legs(2.28, tracks["spine"]["vbp"] + 0.5 + 0.5 + 0.18 + 1.0)
    top = legs[3] + 1.28
    ring(0, 0, CORE_RIGHT, top)

    # join the blocks with risers
    channel("heads", {"ns": centre(ends["ns"])[1]})
    land("heads", "ns", centre(ends["ns"])[0])
    riser("nb", centre(ends["nb"])[0], ["switches"], heads=[centre(ends["nb"])[1]])
    riser("frs", centre(ends["frs"])[0], ["sense"], heads=[centre(ends["frs"])[1]])
    for net, x, names in RISERS:
        riser(net, x, names.split())
    for name in ("chains", "sense", "switches"):
        land(name, "VSS", CORE_RIGHT - 0.3)

    # bring the ports out
    for net in ("IARR", "ICAS", "IAMP"):
        spans["A"][net].append(0.5)
        y = tracks["A"][net]
        port("met2", net, 0, y - 0.15, 1.0, y + 0.15)
    for net in ("EN", "EN_B", "RUN", "RUN_B"):
        spans["pfets"][net].append(CORE_RIGHT - 0.5)
        y = tracks["pfets"][net]
        port("met2", net, CORE_RIGHT - 1.0, y - 0.15, CORE_RIGHT, y + 0.15)
    port("met1", "VSS", 0, 2.0, 0.6, 3.0)
    port("met1", "VDD", legs[0], legs[1] + 2.0, legs[0] + 0.6, legs[1] + 3.0)
    draw_tracks()


def main():
    out = Path(__file__).resolve().parents[1] / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("bias_mirror", draw_mirror), ("bias_core", draw_core)):
        print(f"drawing {name}")
        draw()
        path = out / f"{name}.gds"
        layout.cell(name).write(str(path))
        box = layout.cell(name).dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
