# Replica loop amplifier hard macro
from devices import (BAR, BAR_GAP, IMPLANT, SD, centre, cuts, fingers, mos, poly_contacts, port, rect, res_high_po,
                     ring, save, sd_strip, start, tap, via, via2, wire)

# Rows bottom to top, each with its routing channel above it. A device is its name, its strips
# from the left, its gate net, finger W and L; a dummy is its W and L, tied to the row's rail.
NFET_ROWS = {
    "tail": [
        ("xtail", "VSS tail VSS tail VSS tail VSS tail VSS", "IAMP", 0.75, 5),
        ("xsinkc", "VSS vbpc", "IAMP", 0.75, 5),
    ],
    "bias": [
        ("xbias", "VSS IAMP VSS IAMP VSS", "IAMP", 0.75, 5),
        ("xsinkp", "VSS vbp VSS vbp", "IAMP", 0.75, 5),
        ("xclmir", "VSS mir", "EN_B", 1, 0.5),
        ("xclgate", "VSS GATE", "EN_B", 2, 0.5),
    ],
    "lower": [
        ("pair", "ABBAAB"),
        ("dummy", 12, 0.6),
        ("xncas1", "mir low1", "IAMP", 12, 0.6),
        ("xncas2", "low2 GATE", "IAMP", 12, 0.6),
        ("dummy", 12, 0.6),
        ("dummy", 3, 3),
        ("xmir1 xmir2", "low1 VSS low2 VSS low1", "mir", 3, 3),
        ("dummy", 3, 3),
    ],
    "upper": [
        ("pair", "BAABBA"),
        ("xkbp", "vbp kickbp", "EN", 2, 0.5),
        ("xkbpd", "kickbp VSS", "delay", 2, 0.5),
        ("xkbc", "vbpc kickbc", "EN", 1, 0.5),
        ("xkbcd", "kickbc VSS", "delay", 1, 0.5),
        ("xclampd",),
        ("xhold", "clamp0 VSS", "hold", 8, 0.5),
    ],
}
PFET_ROWS = {
    "sources_a": [
        ("dummy", 3.5, 5),
        ("xsrc1 xsrc2", "fold1 vdp fold2 vdp fold1 vdp fold2", "vbp", 3.5, 5),
        ("dummy", 3.5, 5),
    ],
    "sources_b": [
        ("dummy", 3.5, 5),
        ("xsrc2 xsrc1", "fold2 vdp fold1 vdp fold2 vdp fold1", "vbp", 3.5, 5),
        ("dummy", 3.5, 5),
    ],
    "cascodes": [
        ("xdiodep", "vdp vbp vdp vbp", "vbp", 3.5, 5),
        ("xdiodec", "vdp vbpc", "vbpc", 1.5, 9),
        ("xsw", "VDD vdp", "EN_B", 10, 0.35),
        ("xclbp", "VDD vbp", "EN", 1, 0.35),
        ("xclbpc", "VDD vbpc", "EN", 1, 0.35),
        ("xclf1", "VDD fold1", "EN", 1, 0.35),
        ("xclf2", "VDD fold2", "EN", 1, 0.35),
        ("dummy", 8, 0.6),
        ("xpcas1", "mir fold1", "vbpc", 8, 0.6),
        ("xpcas2", "fold2 GATE", "vbpc", 8, 0.6),
        ("dummy", 8, 0.6),
    ],
}

# one met2 track per net in each channel, bottom to top, with a quiet track between fold1 and fold2
CHANNELS = {
    "tail": "VSS tail vbpc IAMP",
    "bias": "VSS IAMP vbp mir GATE EN_B",
    "lower": "VSS fold1 tail fold2 SENSE REFN mir low1 low2 GATE IAMP",
    "upper": "VSS fold1 tail fold2 SENSE REFN vbp kickbp EN delay vbpc kickbc GATE clamp0 hold EN_B",
    "sources_a": "VDD fold1 vdp fold2 vbp",
    "sources_b": "VDD fold1 vdp fold2 vbp",
    "cascodes": "VDD vdp vbp vbpc EN_B fold1 EN fold2 mir GATE",
}

# met3 risers over the rows: net, x, channels joined
RISERS = [
    ("SENSE", 9.0, "lower upper"),
    ("REFN", 10.0, "lower upper"),
    ("tail", 11.0, "tail lower upper"),
    ("fold1", 14.0, "lower upper sources_a sources_b cascodes"),
    ("fold2", 18.0, "lower upper sources_a sources_b cascodes"),
    ("IAMP", 21.0, "tail bias lower"),
    ("vdp", 24.0, "sources_a sources_b cascodes"),
    ("vbp", 27.0, "bias upper sources_a sources_b cascodes"),
    ("EN", 30.0, "upper cascodes"),
    ("EN_B", 40.0, "bias upper cascodes"),
    ("mir", 42.0, "bias lower cascodes"),
    ("GATE", 44.6, "bias lower upper cascodes"),
    ("vbpc", 46.0, "tail upper cascodes"),
]

# ports on the left edge: net and the channel whose track it leaves on
PORTS = [("IAMP", "bias"), ("EN_B", "bias"), ("SENSE", "lower"), ("REFN", "lower"), ("GATE", "lower"), ("EN", "upper")]

# input pair fingers, with the drains at the row ends so that both devices have three fingers a row
PAIR_W, PAIR_L = 8.0, 1.5
PAIR_NETS = {"A": ("fold1", "SENSE"), "B": ("fold2", "REFN")}

# capacitors stacked up the right-hand column: name, top plate net, side
CAPS = [("xcomp", "GATE", 35.0), ("xchold", "hold", 20.0), ("xcdelay", "delay", 19.0), ("xcsense", "SENSE", 10.0)]

# kick resistors, each four segments of 25 um in series
SEGMENT_L = 25.0
SEGMENT_PITCH = 1.27 + 0.84

TRACK = 0.38
tracks, spans, centroids = {}, {}, []


def stack(y, nets):
    """Track heights for nets listed bottom to top from y, 0.2 um apart."""
    return {net: y + TRACK / 2 + index * (TRACK + 0.2) for index, net in enumerate(nets.split())}


def land(name, net, x, end=None):
    """A via from met1 at x onto the net's track, with a stub from end when the track is away from it."""
    y = tracks[name][net]
    if end is not None and end != y:
        rect("met1", x - 0.145, min(end, y), x + 0.145, max(end, y))
    via(x, y)
    spans[name].setdefault(net, []).append(x)


def via3(x, y):
    """A via3 centred at (x, y) with its landing on met3 and met4."""
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def riser(net, x, names, leads=()):
    """A met3 riser joining the net's tracks in the named channels, and met4 leads at the given heights."""
    levels = [tracks[name][net] for name in names] + list(leads)
    for name in names:
        via2(x, tracks[name][net])
        spans[name].setdefault(net, []).append(x)
    for y in leads:
        via3(x, y)
    wire("met3", x, min(levels), x, max(levels), TRACK)


def draw_tracks():
    for name, nets in spans.items():
        for net, xs in nets.items():
            wire("met2", min(xs), tracks[name][net], max(xs), tracks[name][net], TRACK)


def standard(x, y, kind, strips, gate, w, l):
    """A device from mos() with its gate bar below and a lane on its left up to the channel."""
    device = mos(x, y, w, l, len(strips) - 1, kind, gate="bottom")
    bar = device["gate"]
    rect("met1", x - 0.61, bar[1], bar[0], bar[3])
    pins = [(gate, x - 0.465, bar[1])]
    pins += [(net, centre(strip)[0], strip[3]) for net, strip in zip(strips, device["strips"])]
    return pins, device["strips"][-1][2]


def gated(x, y, strips, gates):
    """Fingers of the input pair on one diffusion, each gate contacted above it on its own."""
    end = x + (len(gates) + 1) * SD + len(gates) * PAIR_L
    rect("diff", x, y, end, y + PAIR_W)
    pins = []
    for index, net in enumerate(strips):
        strip = sd_strip(x + index * (SD + PAIR_L), y, x + index * (SD + PAIR_L) + SD, y + PAIR_W)
        pins.append((net, centre(strip)[0], strip[3]))
    for index, net in enumerate(gates):
        left = x + SD + index * (SD + PAIR_L)
        rect("poly", left, y - 0.13, left + PAIR_L, y + PAIR_W + BAR_GAP + BAR)
        middle = left + PAIR_L / 2
        pad = poly_contacts(middle - 0.2, middle + 0.2, y + PAIR_W + BAR_GAP + 0.08)
        pins.append((net, middle, pad[3]))
    return pins, end


def pair(x, y, pattern):
    """One row of the input pair from its pattern, with a dummy on its own diffusion at each end.

    A drain strip lies between two fingers of one device and a tail strip between each other
    pair, so the row begins and ends on a drain. Returns the pins and the right edge.
    """
    strips = []
    for index in range(len(pattern) + 1):
        if index % 2:
            strips.append("tail")
            continue
        sides = {pattern[finger] for finger in (index - 1, index) if 0 <= finger < len(pattern)}
        if len(sides) > 1:
            raise ValueError(f"{pattern}: the drain strip {index} lies between two devices")
        strips.append(PAIR_NETS[sides.pop()][0])
    gates = [PAIR_NETS[unit][1] for unit in pattern]

    # draw the dummies and the row, and close the implant over the gaps
    dummy = 2 * SD + PAIR_L
    pins, _ = gated(x, y, ["VSS", "VSS"], ["VSS"])
    row, end = gated(x + dummy + 0.3, y, strips, gates)
    last, right = gated(end + 0.3, y, ["VSS", "VSS"], ["VSS"])
    rect("nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + PAIR_W + IMPLANT)
    fingers_x = [x + dummy + 0.3 + SD + PAIR_L / 2 + index * (SD + PAIR_L) for index in range(len(pattern))]
    centroids.append((y, [("xin1" if unit == "A" else "xin2", at) for unit, at in zip(pattern, fingers_x)]))
    return pins + row + last, right


def clamp(x, y):
    """xclampd as ten PA fingers, its drain strips tied down to the gate bar."""
    strips, bar = fingers(x, y, 10, 2.0)
    pins = [("GATE", x - 0.465, bar[1])]
    rect("met1", x - 0.61, bar[1], bar[0], bar[3])
    for index, strip in enumerate(strips):
        if index % 2:
            rect("met1", strip[0], bar[1], strip[2], strip[1])
        else:
            pins.append(("clamp0", centre(strip)[0], strip[3]))
    return pins, strips[-1][2]


def row(name, x, y, kind, devices, rail):
    """Place a row from x and take every terminal up to its channel; returns the right edge and the channel's top."""
    pins = []
    for device in devices:
        x += 0.95
        if device[0] == "pair":
            placed, x = pair(x, y, device[1])
        elif device[0] == "xclampd":
            placed, x = clamp(x, y)
        elif device[0] == "dummy":
            placed, x = standard(x, y, kind, [rail, rail], rail, *device[1:])
        else:
            placed, x = standard(x, y, kind, device[1].split(), *device[2:])
            if " " in device[0]:
                first = x - len(device[1].split()) * SD - (len(device[1].split()) - 1) * device[4]
                centroids.append((y, interleaved(device[0], device[1], first, device[4])))
        pins += placed
    top = max(end for _, _, end in pins)
    tracks[name] = stack(top + 0.45, CHANNELS[name])
    spans[name] = {}
    for net, px, end in pins:
        land(name, net, px, end)
    print(f"  {name}: {len(devices)} devices to x = {x:.2f}, channel {tracks[name][CHANNELS[name].split()[0]]:.2f}"
          f" to {max(tracks[name].values()):.2f}")
    return x, max(tracks[name].values()) + TRACK / 2


def stack_rows(rows, x, y, kind, rail):
    """Place rows up from a tap edge at y, with a tap strip under each row after the first.

    The strips keep every diffusion within 15 um of a tap (LU.2, LU.3). Returns the right edge,
    the top of the last channel and the bottom of each strip.
    """
    right, strips = 0.0, []
    for index, (name, devices) in enumerate(rows.items()):
        if index:
            strips.append(y + 0.25)
            y += 0.25 + 0.5 + 0.9
        else:
            y += 1.0 + BAR_GAP + BAR
        edge, y = row(name, x, y, kind, devices, rail)
        right = max(right, edge)
    return right, y, strips


def interleaved(names, strips, x, l):
    """The device of each finger of a matched pair drawn on one diffusion, from its drain strips."""
    first, second = names.split()
    nets = strips.split()
    drains = {nets[0]: first, **{net: second for net in nets if net != nets[0] and net != nets[1]}}
    labels = []
    for index in range(len(nets) - 1):
        drain = nets[index] if nets[index] in drains else nets[index + 1]
        labels.append((drains[drain], x + SD + l / 2 + index * (SD + l)))
    return labels


def print_centroids():
    """Print each matched device's centroid against the middle of its rows."""
    devices = {}
    for y, labels in centroids:
        for name, x in labels:
            devices.setdefault(name, []).append((x, y))
    for first, second in (("xin1", "xin2"), ("xsrc1", "xsrc2"), ("xmir1", "xmir2")):
        points = devices[first] + devices[second]
        middle = sum(x for x, _ in points) / len(points)
        for name in (first, second):
            x = sum(x for x, _ in devices[name]) / len(devices[name]) - middle
            y = sum(y for _, y in devices[name]) / len(devices[name]) - min(y for _, y in points)
            print(f"    {name}: {len(devices[name])} fingers, x {x:+.3f} um, y {y:.2f} um")


def resistors(x, y):
    """xrdelay and xrhold as four segments each from x, bodies from y; returns the top end of EN_B, delay and hold."""
    ends = [res_high_po(x + index * SEGMENT_PITCH, y, 0.35, SEGMENT_L) for index in range(8)]

    # join the segments alternately at the bottom and at the top
    for index in range(7):
        first, second = ends[index][index % 2], ends[index + 1][index % 2]
        middle = centre(first)[1]
        rect("met1", first[2], middle - 0.25, second[0], middle + 0.25)
    return {"EN_B": ends[0][1], "delay": ends[3][1], "hold": ends[7][1]}


def mim(x, y, side):
    """A square cap_mim_m3_1 from (x, y), its top plate contacted by a comb of met4; returns the comb's spine."""
    rect("capm", x, y, x + side, y + side)
    count = int(side // 5) + 1
    pitch = (side - 1.3) / (count - 1)
    for index in range(count):
        left = x + 0.15 + index * pitch
        rect("met4", left, y + 0.15, left + 1.0, y + side - 0.15)
        cuts("via3", left + 0.15, y + 0.3, left + 0.85, y + side - 0.3, space=(0.8, 0.8))
    middle = y + side / 2
    return rect("met4", x + 0.15, middle - 0.5, x + side - 0.15, middle + 0.5)


def draw_amp():
    start("bias_amp")

    # stack the nfet rows in the substrate ring
    right, y, strips = stack_rows(NFET_ROWS, 0.6, 0.6, "n", "VSS")
    column = right + 0.6
    band = y + 0.3
    tap(0.6, band, column + 0.6, band + 0.6)
    tap(column, 0.6, column + 0.6, band)
    for low in strips:
        tap(0.6, low, column, low + 0.5)
    for name in NFET_ROWS:
        land(name, "VSS", 0.3)
        land(name, "VSS", column + 0.3)

    # stack the pfet rows in an n-well with an n-tap ring, 0.5 um from the substrate taps
    box = [1.28, band + 0.6 + 0.68, 0.0, 0.0]
    right, y, strips = stack_rows(PFET_ROWS, box[0] + 0.6, box[1] + 0.6, "p", "VDD")
    box[2:] = [max(right + 1.1, column + 0.6), y + 0.3 + 0.6]
    ring(*box, kind="n")
    for low in strips:
        tap(box[0] + 0.6, low, box[2] - 0.6, low + 0.5, kind="n")
    rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    for name in PFET_ROWS:
        land(name, "VDD", box[0] + 0.3)
        land(name, "VDD", box[2] - 0.3)
    top = box[3] + 0.18 + 0.5 + 0.6
    print_centroids()

    # join the channels
    for net, x, names in RISERS:
        riser(net, x, names.split())

    # Stack the capacitors up a column on one VSS bottom plate. Each top plate leaves on met4 to a
    # riser that stays 1.34 um clear of every capm, as Magic wants of other met3 (capm.11).
    left = column + 0.6 + 0.6
    cap_x = left + 3 * 0.8 + 0.19 + 1.7
    spare = (top - 1.2 - 1.0 - sum(side for _, _, side in CAPS)) / (len(CAPS) - 1)
    y = 1.1
    for index, (name, net, side) in enumerate(CAPS):
        plate = mim(cap_x, y, side)
        lead = y + side / 2
        x = left + index * 0.8
        wire("met4", x, lead, plate[0], lead, 0.5)
        riser(net, x, ["upper"], leads=[lead])
        print(f"  {name}: {side} x {side} um on {net}, lead at y = {lead:.2f}")
        y += side + spare
    right = cap_x + CAPS[0][2] + 1.1
    rect("met3", cap_x - 0.5, 0.6, right, top - 0.6)

    # tie the bottom plate down to the ring on its right
    y = 1.0
    while y < top - 1.0:
        via(right - 0.3, y)
        via2(right - 0.3, y)
        y += 1.0

    # put the kick resistors under the compensation and take their ends up to the channel
    ends = resistors(cap_x + 1.0, 3.5)
    for net, end in ends.items():
        land("upper", net, centre(end)[0], end[3])

    # bring the ports out and close the substrate ring
    for net, name in PORTS:
        spans[name][net].append(0.5)
        y = tracks[name][net]
        port("met2", net, 0, y - 0.15, 1.0, y + 0.15)
    ring(0, 0, right, top)
    port("met1", "VSS", 0, 1.0, 0.6, 2.0)
    port("met1", "VDD", box[0], box[1] + 1.0, box[0] + 0.6, box[1] + 2.0)
    draw_tracks()


if __name__ == "__main__":
    print("drawing bias_amp")
    draw_amp()
    save("bias_amp")
