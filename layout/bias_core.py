# Bias core hard macro
from devices import BAR, BAR_GAP, IMPLANT, SD, centre, mos, port, rect, res_high_po, ring, save, start, tap, via, via2, wire

# core nets kept on wide metal
WIDE = {"vbp": 1.0, "vbn": 1.0, "vcn": 1.0, "IARR": 1.0}
tracks, spans, bars, stubs, placed = {}, {}, set(), {}, {}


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


def land(name, net, x, end=None):
    """A via from met1 at x onto the net's track, with a stub from end when the track is away from it."""
    y = tracks[name][net]
    low, high = (min(end, y), max(end, y)) if end is not None else (y, y)
    if high > low:
        rect("met1", x - 0.145, low, x + 0.145, high)
    via(x, y)
    spans[name][net].append(x)
    stubs.setdefault(name, []).append((x, low, high, net))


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


def check_stubs():
    """Stop on met1 stubs of two nets that come closer than the met1 spacing in one channel."""
    for name, items in stubs.items():
        items.sort()
        for index, (x, low, high, net) in enumerate(items):
            for other in items[index + 1:]:
                if other[0] - x >= 0.46:
                    break
                if other[3] != net and other[1] - 0.46 < high and low < other[2] + 0.46:
                    raise ValueError(f"{name}: stubs of {net} and {other[3]} meet at x = {x:.2f}")


# matched pfets: unit fingers of 18/5 in pairs about a drain strip
LEG_W, LEG_L = 18.0, 5.0
FINGER = SD + LEG_L
LEGS = {"xp1": "p1c", "xp2": "p2c", "xla": "IARR", "xlc": "ICAS", "xld": "IAMP", "xpb": "vcn"}

# Each row lists its pairs left to right, and a name in parentheses is a lone finger on the drain
# strip at that end. Row B is set half a finger off row A, which puts the middle of its 21 fingers
# over the middle of row A's 22, where xp1, xp2 and xla have their centroids.
ROW_A = "(xld) xla xp1 xp2 xp2 xla xla xp1 xla xp2 xp1 (xlc)"
ROW_B = "xp1 xla xlc xld xp2 xpb xp2 xp1 xla xld (xla)"

# Trim fingers of 1.5/4.5, written like the legs. One row of all 82 would be 400 um long, so they
# take four rows of 20 or 21 in the legs' n-well.
TRIM_W, TRIM_L = 1.5, 4.5
TRIM_PITCH = SD + TRIM_L
TRIM = {"xta": "IARR", "xia": "ICAS"}
TRIM.update({f"xt{bit}": f"td{bit}" for bit in range(3)})
TRIM.update({f"xg{segment}": f"gd{segment}" for segment in range(1, 8)})
TRIM.update({f"xh{segment}": f"hd{segment}" for segment in range(1, 8)})

# Every segment xg has one pair in each row, and its four offsets from the middle cancel. The
# shift in fingers moves rows that share a channel half a finger apart, so that their stubs
# alternate, and the shifts cancel over the four rows.
TRIM_ROWS = [
    ("(xt0) xg1 xg2 xg3 xg4 xh1 xh2 xg5 xg6 xt2 xg7", -0.25),
    ("xg4 xg7 xg2 xg6 xh3 xh4 xg3 xt1 xg1 xg5", 0.25),
    ("xg5 xt2 xg7 xg1 xh5 xh6 xg2 xg4 xg6 xg3", 0.25),
    ("xg6 xg3 xta xg5 xh7 xia xg7 xg1 xg4 xg2 (xta)", -0.25),
]

# M1 (1) in the middle of the eight M2 units (2), in a ring of dummies (d)
ARRAY = ["ddddd", "d222d", "d212d", "d222d", "ddddd"]
CORE_UNIT_W, CORE_UNIT_L = 17.0, 7.0
ARRAY_GAPS = [0.7, 1.3, 1.3, 0.7]
ARRAY_PITCH = 18.2

# Keep the width of the untrimmed core, which leaves the side ports where they were.
CORE_RIGHT = 154.15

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
    ("xcfs", "VSS VSS", "fs", 3, 2),
    ("xfin", "fb VSS", "fs", 0.5, 0.5),
    ("xfd", "VSS fs VSS", "vbn", 2.43, 4),
    ("xf2", "frs fg frs fg frs", "vbn", 9.715, 4),
]

# xf2 stands at the right end of the sense row and reaches up into the channel, where only the
# VSS track passes over it. The channel is held 4.84 um above the row, so that the rows and side
# ports above keep their places.
SENSE_FLOOR = 4.84

SWITCHES = [
    ("xsw1n", "vbn p1c vbn", "EN", 5, 0.5),
    ("xsw2", "vbp p2c vbp", "EN", 5, 0.5),
    ("xtn1", "n1d VSS", "EN_B", 0.42, 0.5),
    ("xtn2", "n2d VSS", "EN_B", 0.42, 0.5),
    ("xcbn", "vbn VSS", "EN_B", 0.42, 2),
    ("xccn", "vcn VSS", "EN_B", 0.42, 3),
    ("xcia", "IAMP VSS", "EN_B", 1, 0.5),
    ("xma", "nb vcn nb vcn nb", "vcn", 5, 1),
    ("xfa", "vbp VSS", "slew", 1, 2),
    ("xfw", "vbp VSS", "start", 0.42, 10),
    ("xgn", "start VSS", "fb", 0.5, 0.35),
    ("xgc", "start VSS", "EN_B", 0.5, 0.35),
    ("xgin", "start_b VSS", "start", 0.5, 0.35),
    ("xhn", "slew VSS", "ks", 0.5, 0.35),
    ("xhc", "slew VSS", "start_b", 0.5, 0.35),
    ("xrbn", "RUN_B VSS", "fb", 1, 1),
    ("xrn", "RUN VSS", "RUN_B", 2, 0.35),
    ("xcrn", "VSS VSS", "RUN", 2, 2),
    ("xfv", "vbp kw", "vbn", 2, 2),
    ("xfvs", "kw VSS", "start", 2, 0.5),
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
    ("xft", "fsup VDD", "fb", 4, 0.35),
    ("xfm xfu", "fg fsup fs fsup fg", "fg", 4, 1),
    ("xfip", "fb VDD", "fs", 1, 0.35),
    ("xrbp", "RUN_B VDD", "fb", 2, 0.35),
    ("xrp", "RUN VDD", "RUN_B", 4, 0.35),
    ("xcrp", "VDD VDD", "RUN", 4, 2),
    ("xgp", "start EN", "fb", 2, 0.35),
    ("xgip", "start_b VDD", "start", 1, 0.35),
    ("xhp", "slew start", "ks", 1, 0.35),
    ("xfc", "vcn VDD", "start_b", 0.42, 4),
    ("xfj", "ICAS VDD", "start_b", 0.42, 2),
    ("xig", "ig VDD", "start_b", 0.42, 1),
    ("xfn", " ".join(["vbn", "start"] * 6 + ["vbn"]), "vbp", 4, 1),
    ("xkp", " ".join(["VDD", "ks"] * 4 + ["VDD"]), "vbp", 4, 1),
]

# Trim logic in two rows that share one channel: nfets facing up, pfets facing down. Each nfet sits
# under the pfet with its gate, in the same order and size, so that their stubs meet only on one net.
BITS = range(6)
SEGMENTS = (1, 2, 3, 5, 6, 7)
TRIM_NFETS = [device for bit in BITS for device in (
    (f"xbn{bit}", f"tb{bit} VSS", f"TRIM{bit}", 1, 0.5),
    (f"xcn{bit}", f"t{bit} VSS", f"tb{bit}", 1, 0.5))] + [
    ("xd1n3", "gb1 VSS", "t3", 1, 0.5),
    ("xd1n4", "gb1 VSS", "t4", 1, 0.5),
    ("xd1n5", "gb1 VSS", "t5", 1, 0.5),
    ("xd2n4", "gb2 VSS", "t4", 1, 0.5),
    ("xd2n5", "gb2 VSS", "t5", 1, 0.5),
    ("xd3n5", "gb3 VSS", "t5", 1, 0.5),
    ("xd3n4", "gb3 d3a", "t4", 1, 0.5),
    ("xd3n3", "d3a VSS", "t3", 1, 0.5),
    ("xd5n5", "gb5 d5a", "t5", 1, 0.5),
    ("xd5n4", "d5a VSS", "t4", 1, 0.5),
    ("xd5n3", "d5a VSS", "t3", 1, 0.5),
    ("xd6n5", "gb6 d6a", "t5", 1, 0.5),
    ("xd6n4", "d6a VSS", "t4", 1, 0.5),
    ("xd7n5", "gb7 d7a", "t5", 1, 0.5),
    ("xd7n4", "d7a d7b", "t4", 1, 0.5),
    ("xd7n3", "d7b VSS", "t3", 1, 0.5),
] + [(f"xen{segment}", f"g{segment} VSS", f"gb{segment}", 1, 0.5) for segment in SEGMENTS]
TRIM_PFETS = [device for bit in BITS for device in (
    (f"xbp{bit}", f"tb{bit} VDD", f"TRIM{bit}", 2, 0.5),
    (f"xcp{bit}", f"t{bit} VDD", f"tb{bit}", 2, 0.5))] + [
    ("xd1p3", "gb1 d1b", "t3", 2, 0.5),
    ("xd1p4", "d1b d1a", "t4", 2, 0.5),
    ("xd1p5", "d1a VDD", "t5", 2, 0.5),
    ("xd2p4", "gb2 d2a", "t4", 2, 0.5),
    ("xd2p5", "d2a VDD", "t5", 2, 0.5),
    ("xd3p5", "d3b VDD", "t5", 2, 0.5),
    ("xd3p4", "gb3 d3b", "t4", 2, 0.5),
    ("xd3p3", "gb3 d3b", "t3", 2, 0.5),
    ("xd5p5", "gb5 VDD", "t5", 2, 0.5),
    ("xd5p4", "gb5 d5b", "t4", 2, 0.5),
    ("xd5p3", "d5b VDD", "t3", 2, 0.5),
    ("xd6p5", "gb6 VDD", "t5", 2, 0.5),
    ("xd6p4", "gb6 VDD", "t4", 2, 0.5),
    ("xd7p5", "gb7 VDD", "t5", 2, 0.5),
    ("xd7p4", "gb7 VDD", "t4", 2, 0.5),
    ("xd7p3", "gb7 VDD", "t3", 2, 0.5),
] + [(f"xep{segment}", f"g{segment} VDD", f"gb{segment}", 2, 0.5) for segment in SEGMENTS]

# steering switches at the right end of the pfet row: name, drain, gate to the output, gate to the
# dump, output; segment 4 follows bit 5 itself
STEERING = [
    ("xs0", "td0", "tb0", "t0", "IARR"),
    ("xs1", "td1", "tb1", "t1", "IARR"),
    ("xs2", "td2", "tb2", "t2", "IARR"),
    ("xsg1", "gd1", "gb1", "g1", "IARR"),
    ("xsh1", "hd1", "gb1", "g1", "ICAS"),
    ("xsg2", "gd2", "gb2", "g2", "IARR"),
    ("xsh2", "hd2", "gb2", "g2", "ICAS"),
    ("xsg3", "gd3", "gb3", "g3", "IARR"),
    ("xsh3", "hd3", "gb3", "g3", "ICAS"),
    ("xsg4", "gd4", "tb5", "t5", "IARR"),
    ("xsh4", "hd4", "tb5", "t5", "ICAS"),
    ("xsg5", "gd5", "gb5", "g5", "IARR"),
    ("xsh5", "hd5", "gb5", "g5", "ICAS"),
    ("xsg6", "gd6", "gb6", "g6", "IARR"),
    ("xsh6", "hd6", "gb6", "g6", "ICAS"),
    ("xsg7", "gd7", "gb7", "g7", "IARR"),
    ("xsh7", "hd7", "gb7", "g7", "ICAS"),
]
STEER = [device for name, drain, on, off, out in STEERING for device in (
    (f"{name}a", f"{out} {drain}", on, 2, 0.35),
    (f"{name}b", f"{drain} dump", off, 2, 0.35))]
DUMP_W, DUMP_L = 10.8, 5.8

# the TRIM pins leave the top edge on met3 risers from the trim channel
TRIM_PINS = {f"TRIM{bit}": 4.0 + 4.0 * bit for bit in BITS}

# one track per net in each row's channel, bottom to top
CHANNELS = {
    "chains": "VSS sn0 EN sz VDD",
    # frs runs low, over xf2, and meets its strips without stubs
    "sense": "VSS frs ks start EN_B VDD ig start_b IARR IAMP vbn kn0 fg fs fb",
    "switches": "VSS vbn p1c EN vbp p2c EN_B n1d n2d vcn IAMP nb slew start RUN_B RUN fb start_b ks sz",
    # fs and fg run out to the replica between tracks that end before it
    "pfets": "p1c vbn EN_B VDD EN p2c vbp sz fs fsup fg fb RUN_B RUN start start_b slew ks vcn ICAS ig",
    "spine": "n1d n2d vbn vcn vbp",
    "TA": "VDD td0 td1 td2 gd1 gd2 gd3 gd4 gd5 gd6 gd7 hd1 hd2 hd3 hd4",
    "TB": "VDD td2 gd1 gd2 gd3 gd4 gd5 gd6 gd7 hd5 hd6 hd7 ICAS IARR",
    # Nets that only the trim nfets use lie below the shared ones, and nets that only its pfets use
    # above them, so a stub up and a stub down at one x never meet.
    "trim": "VSS d3a d5a d6a d7a d7b TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tb0 tb1 tb2 tb3 tb4 tb5 "
            "t0 t1 t2 t3 t4 t5 gb1 gb2 gb3 gb5 gb6 gb7 g1 g2 g3 g5 g6 g7 d1a d1b d2a d3b d5b "
            "td0 td1 td2 gd1 gd2 gd3 gd4 gd5 gd6 gd7 hd1 hd2 hd3 hd4 hd5 hd6 hd7 dump ICAS IARR VDD",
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
    ("VDD", 47.8, "chains sense pfets A trim"),
    ("p2c", 49.2, "switches pfets A B"),
    ("vbn", 50.6, "sense switches pfets spine"),
    ("vbp", 52.2, "switches pfets spine vbp T1 T2 T3 T4"),
    ("n1d", 53.6, "switches spine"),
    ("n2d", 54.6, "switches spine"),
    ("sz", 57.0, "chains switches pfets"),
    ("IAMP", 62.0, "sense switches A B"),
    ("vcn", 70.0, "switches pfets spine B"),
    ("start", 74.0, "sense switches pfets"),
    ("slew", 77.9, "switches pfets"),
    ("fb", 80.2, "sense switches pfets"),
    ("EN_B", 85.0, "sense switches pfets"),
    ("ICAS", 86.5, "pfets A B TB trim"),
    ("start_b", 88.0, "sense switches pfets"),
    ("ks", 90.5, "sense switches pfets"),
    ("ig", 92.0, "sense pfets"),
    ("RUN_B", 94.5, "switches pfets"),
    ("RUN", 96.0, "switches pfets"),
    ("IARR", 99.0, "sense A B TB trim"),
    ("td0", 101.0, "TA trim"),
    ("td1", 102.2, "TA trim"),
    ("td2", 103.4, "TA TB trim"),
    ("gd1", 104.6, "TA TB trim"),
    ("gd2", 105.8, "TA TB trim"),
    ("gd3", 107.0, "TA TB trim"),
    ("gd4", 108.2, "TA TB trim"),
    ("gd5", 109.4, "TA TB trim"),
    ("gd6", 110.6, "TA TB trim"),
    ("gd7", 111.8, "TA TB trim"),
    ("hd1", 113.0, "TA trim"),
    ("hd2", 114.2, "TA trim"),
    ("hd3", 115.4, "TA trim"),
    ("hd4", 116.6, "TA trim"),
    ("hd5", 117.8, "TB trim"),
    ("hd6", 119.0, "TB trim"),
    ("hd7", 120.2, "TB trim"),
]


def row(name, x, y, kind, devices, facing="up", floor=None):
    """Place a row and take every terminal to the channel above it, or with facing down to the one below.

    The gate bars sit on the far side from the channel, and each device keeps a lane on its left
    for the stub from its gate bar. A row facing up makes its channel and returns the channel's top;
    a row facing down lands on a channel made before and returns the top of its gate bars. With
    floor, the channel starts that far above y, and taller devices stand in it.
    """
    up = facing == "up"
    pins = []
    for device_name, strips, gate, w, l in devices:
        x += 0.95
        device = mos(x, y, w, l, len(strips.split()) - 1, kind, gate="bottom" if up else "top")
        placed[device_name] = device
        bar = device["gate"]
        rect("met1", x - 0.61, bar[1], bar[0], bar[3])
        pins.append((gate, x - 0.465, bar[1] if up else bar[3]))
        for net, strip in zip(strips.split(), device["strips"]):
            pins.append((net, centre(strip)[0], strip[3] if up else strip[1]))
        x = device["strips"][-1][2]
    if up:
        top = y + floor if floor is not None else max(pin[2] for pin in pins)
        channel(name, stack(top + 0.45, CHANNELS[name]))
    for net, px, end in pins:
        if net in tracks[name]:
            land(name, net, px, end)
    print(f"  {name}: {len(devices)} {kind}fets to x = {x:.2f}")
    if up:
        return max(tracks[name][net] + width(net) / 2 for net in tracks[name])
    return max(pin[2] for pin in pins)


def dummy(x, y, w, l, gate, outer):
    """A dummy finger with its gate tied to the outer strip; returns its strips."""
    device = mos(x, y, w, l, kind="p", gate=gate, pad=1.0)
    bar = device["gate"]
    strip = device["strips"][0 if outer == "left" else 1]
    low, high = (strip[3], bar[3]) if gate == "top" else (bar[1], strip[1])
    rect("met1", min(strip[0], bar[0]), low, max(strip[2], bar[2]), high)
    return device["strips"]


def matched(pattern, nets, x, y, w, l, gate):
    """A row of unit pfet fingers from its pattern, with a dummy finger at each end.

    x is the left edge of the first source strip of the pairs. A dummy shares the source strip at
    that end of the row, or stands on its own diffusion beside a lone finger's drain.
    Returns every strip with its net, the gate bar, and the centre of each finger with its device.
    """
    units = pattern.split()
    left = units.pop(0)[1:-1] if units[0].startswith("(") else None
    right = units.pop()[1:-1] if units[-1].startswith("(") else None
    ends = ([left] if left else [], [right] if right else [])
    names = ends[0] + [unit for unit in units for _ in "ab"] + ends[1]
    strips = [nets[name] for name in ends[0]] + ["VDD"] + [net for unit in units for net in (nets[unit], "VDD")]
    strips += [nets[name] for name in ends[1]]

    # draw the fingers, then a dummy at each end
    pitch = SD + l
    begin = x - pitch * bool(left)
    active = mos(begin, y, w, l, len(strips) - 1, "p", gate=gate)
    end = active["strips"][-1][2]
    first = dummy(begin - 0.3 - 2 * SD - l if left else begin - pitch, y, w, l, gate, "left")
    last = dummy(end + 0.3 if right else end - SD, y, w, l, gate, "right")
    rect("psdm", first[0][0] - IMPLANT, y - IMPLANT, last[1][2] + IMPLANT, y + w + IMPLANT)

    pins = list(zip(strips, active["strips"]))
    pins += [("VDD", strip) for strip in (first if left else first[:1]) + (last if right else last[1:])]
    fingers = [(name, strip[2] + l / 2) for name, strip in zip(names, active["strips"])]
    return {"pins": pins, "gate": active["gate"], "fingers": fingers, "span": (first[0][0], last[1][2])}


def centroids(title, rows, middle):
    """Print each device's centroid against the middle of its rows."""
    print(f"  {title} centroids, x from the middle and y from the lowest row:")
    devices = {}
    for y, fingers in rows:
        for name, x in fingers:
            devices.setdefault(name, []).append((x, y))
    low = min(y for y, _ in rows)
    for name, points in sorted(devices.items(), key=lambda item: (len(item[0]), item[0])):
        x = sum(point[0] for point in points) / len(points) - middle
        y = sum(point[1] for point in points) / len(points) - low
        print(f"    {name}: {len(points)} fingers, x {x:+.2f} um, y {y:.2f} um")


def draw_legs(x, y):
    """The legs in two rows with gate bars facing, and the trim fingers in four rows above them.

    All six rows stand in one n-well with an n-tap ring, and the box of the ring is returned.
    """
    row_a, row_b = y, y + LEG_W + 2.19
    channel("A", {"VDD": row_a + 1.5, "p1c": row_a + 4.0, "p2c": row_a + 6.5, "IARR": row_a + 9.5,
                  "ICAS": row_a + 12.5, "IAMP": row_a + 15.0})
    channel("B", {"vcn": row_b + 3.5, "IAMP": row_b + 5.5, "IARR": row_b + 7.5, "ICAS": row_b + 9.5,
                  "p2c": row_b + 11.5, "p1c": row_b + 13.5, "VDD": row_b + 16.5})

    # place row A after its lone drain and dummy, and row B half a finger to its left
    first = x + 2 * SD + LEG_L + 0.3 + FINGER
    a = matched(ROW_A, LEGS, first, row_a, LEG_W, LEG_L, "top")
    b = matched(ROW_B, LEGS, first - FINGER / 2, row_b, LEG_W, LEG_L, "bottom")
    for name, side in (("A", a), ("B", b)):
        for net, strip in side["pins"]:
            land(name, net, centre(strip)[0])
    middle = first + 10 * FINGER + SD / 2
    centroids("leg", [(row_a, a["fingers"]), (row_b, b["fingers"])], middle)

    # join both gate bars on a wide met2 bus
    bus = (centre(a["gate"])[1], centre(b["gate"])[1])
    rect("met2", a["gate"][0], bus[0] - 0.16, a["gate"][2], bus[1] + 0.16)
    for height, side in zip(bus, (a, b)):
        for _, gate in side["fingers"][::2]:
            via(gate, height)
    channel("vbp", {"vbp": sum(bus) / 2})

    # stack the trim rows in pairs about their channels, with the gate bars outside
    taps = [row_b + LEG_W + 0.4]
    bottom = taps[0] + 0.9 + BAR_GAP + BAR
    trim = []
    for index, (pattern, shift) in enumerate(TRIM_ROWS):
        up = index % 2 == 0
        name = "TA" if index < 2 else "TB"

        # Snap the row to the 5 nm grid, which a quarter finger misses.
        start = round((middle - SD / 2 + (shift - 10) * TRIM_PITCH) / 0.005) * 0.005
        side = matched(pattern, TRIM, start, bottom, TRIM_W, TRIM_L, "bottom" if up else "top")
        trim.append((bottom, side))
        channel(f"T{index + 1}", {"vbp": centre(side["gate"])[1]}, bar=True)
        if up:
            channel(name, stack(bottom + TRIM_W + 0.45, CHANNELS[name]))
        for net, strip in side["pins"]:
            land(name, net, centre(strip)[0], strip[3] if up else strip[1])
        if up:
            bottom = max(tracks[name][net] + width(net) / 2 for net in tracks[name]) + 0.45
        else:
            taps.append(bottom + TRIM_W + BAR_GAP + BAR + 0.4)
            bottom = taps[-1] + 0.9 + BAR_GAP + BAR
    centroids("trim", [(y, side["fingers"]) for y, side in trim], middle)

    # close the n-tap ring, whose top side takes the place of the last tap, and tie the well between the rows
    *taps, top = taps
    right = max(side["span"][1] for side in [a, b] + [side for _, side in trim])
    box = (x - 1.0, row_a - 1.0, right + 1.0, top + 0.6)
    ring(*box, kind="n")
    for low in [bus[0] + 0.575] + taps:
        tap(box[0] + 0.6, low, box[2] - 0.6, low + 0.5, kind="n", metal=False)
    rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    for name in ("A", "B", "TA", "TB"):
        land(name, "VDD", box[0] + 0.3)
        land(name, "VDD", box[2] - 0.3)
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


def draw_resistors(x, y, vss_low, vss_high, replica):
    """R in six segments between dummies, xrb folded, and xfrr at x = replica; returns the ends that leave."""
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

    # fold xrb into five segments, entered at the top of the first
    left = x + 8 * WIDE_PITCH + (NARROW_PITCH - 0.84) / 2
    narrow = [res_high_po(left + index * NARROW_PITCH, y, 0.35, 30.4) for index in range(5)]
    for index in range(4):
        end = 0 if index % 2 == 0 else 1
        join(narrow[index][end], narrow[index + 1][end], 0.5)
    to_vss(narrow[4][0], False)

    # stand xfrr under the replica, its top level with xrb's
    frs = res_high_po(replica, y + 30.4 - 28.5, 0.35, 28.5)
    to_vss(frs[0], False)
    return {"ns": wide[1][1], "nb": narrow[0][1], "frs": frs[1]}


def draw_dump(x, y):
    """xdump as a diode, its source tied to the outer ring on the right; returns its drain strip."""
    device = mos(x, y, DUMP_W, DUMP_L, gate="top", pad=2.0)
    drain, source = device["strips"]
    bar = device["gate"]
    rect("met1", drain[0], drain[3], bar[2], bar[3])
    rect("met1", source[2], y + 2.0, CORE_RIGHT - 0.3, y + 4.0)
    return drain


def draw_logic(y):
    """The trim logic above a p-tap at y, its pfets in an n-well; returns the n-well's top."""
    tap(0.6, y, CORE_RIGHT - 0.6, y + 0.6)
    floor = row("trim", 1.88, y + 1.5, "n", TRIM_NFETS) + 0.3
    ceiling = row("trim", 1.88, floor + 1.0, "p", TRIM_PFETS + STEER, facing="down")

    # The pfet stubs cross the bottom of the ring, which therefore stops at li.
    box = (1.28, floor, CORE_RIGHT - 1.28, ceiling + 1.0)
    ring(*box, kind="n", bare=("bottom",))
    rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    land("trim", "VDD", box[0] + 0.3, box[1] + 0.8)
    land("trim", "VDD", box[2] - 0.3, box[1] + 0.8)
    land("trim", "VSS", 0.3)
    return box[3] + 0.18


def draw_core():
    start("bias_core")

    # place the array on the outer ring's corner and the cascodes above it, in p-tap rings
    array_right, array_top = draw_array(1.1, 1.1)
    column = array_right + 0.45
    cascodes = array_top + 1.51
    tap(column, 0.6, column + 0.6, cascodes + 10.9)
    tap(0.6, array_top + 0.41, column, array_top + 1.01)
    draw_cascodes((1.1 + array_right) / 2, cascodes)
    tap(0.6, cascodes + 10.9, column + 0.6, cascodes + 11.5)
    left_top = cascodes + 11.5

    # stack three nfet rows in a p-tap ring to the right of the array
    logic = column + 0.6
    y = 38.3
    for name, devices in (("chains", CHAINS), ("sense", SENSE), ("switches", SWITCHES)):
        base = 0.6 if name == "chains" else 0.5
        tap(logic, y, CORE_RIGHT - 0.6, y + base)
        floor = SENSE_FLOOR if name == "sense" else None
        y = row(name, logic + 0.4, y + base + 0.9, "n", devices, floor=floor) + 0.45
    tap(logic, y, CORE_RIGHT - 0.6, y + 0.6)

    # join kw from xfv to xfvs on li, which passes under the gate lane of xfvs
    source, drain = placed["xfv"]["strips"][-1], placed["xfvs"]["strips"][0]
    rect("li", centre(source)[0] - 0.085, source[3] - 0.17, centre(drain)[0] + 0.085, source[3])

    # put the resistors under the rows, xfrr below the first frs strip of xf2
    ends = draw_resistors(logic + 1.0, 3.9, 0.6, 38.3, centre(placed["xf2"]["strips"][0])[0])

    # keep the n-well 0.5 um from the p-taps, with its n-tap ring 0.18 um inside it
    left, bottom = logic + 0.68, y + 1.28
    top = row("pfets", left + 0.6, bottom + 1.0 + BAR_GAP + BAR, "p", PFETS) + 1.05
    box = (left, bottom, CORE_RIGHT - 1.28, top)
    ring(*box, kind="n")
    rect("nwell", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    land("pfets", "VDD", box[0] + 0.3)
    land("pfets", "VDD", box[2] - 0.3)

    # run the spine of the core nets across, then put the legs and trim fingers above it
    channel("spine", stack(max(left_top, box[3] + 0.18) + 0.5, CHANNELS["spine"]))
    legs = draw_legs(2.28, tracks["spine"]["vbp"] + 0.5 + 0.5 + 0.18 + 1.0)

    # place xdump beside the trim rows, on the outer ring
    drain = draw_dump(CORE_RIGHT - 1.2 - 2 * SD - DUMP_L, legs[3] - 12.0)

    # put the trim logic on top, under the outer ring
    top = draw_logic(legs[3] + 0.18 + 0.5) + 0.5 + 0.6
    ring(0, 0, CORE_RIGHT, top)

    # join the blocks with risers
    channel("heads", {"ns": centre(ends["ns"])[1]})
    land("heads", "ns", centre(ends["ns"])[0])
    riser("nb", centre(ends["nb"])[0], ["switches"], heads=[centre(ends["nb"])[1]])
    riser("frs", centre(ends["frs"])[0], ["sense"], heads=[centre(ends["frs"])[1]])
    riser("dump", centre(drain)[0], ["trim"], heads=[centre(drain)[1]])
    for net, x, names in RISERS:
        riser(net, x, names.split())
    for name in ("chains", "sense", "switches"):
        land(name, "VSS", CORE_RIGHT - 0.3)

    # Take fs and fg up from the replica's own strips. Their long runs then lie in the pfet channel,
    # where few tracks reach that far right.
    riser("fs", centre(placed["xfd"]["strips"][1])[0], ["sense", "pfets"])
    riser("fg", centre(placed["xf2"]["strips"][1])[0], ["sense", "pfets"])

    # bring the ports out
    for net in ("IARR", "ICAS", "IAMP"):
        spans["A"][net].append(0.5)
        y = tracks["A"][net]
        port("met2", net, 0, y - 0.15, 1.0, y + 0.15)
    for net in ("EN", "EN_B", "RUN", "RUN_B"):
        spans["pfets"][net].append(CORE_RIGHT - 0.5)
        y = tracks["pfets"][net]
        port("met2", net, CORE_RIGHT - 1.0, y - 0.15, CORE_RIGHT, y + 0.15)
    for net, x in TRIM_PINS.items():
        y = tracks["trim"][net]
        via2(x, y)
        spans["trim"][net].append(x)
        wire("met3", x, y, x, top, width(net))
        port("met3", net, x - 0.19, top - 0.6, x + 0.19, top)
    port("met1", "VSS", 0, 2.0, 0.6, 3.0)
    port("met1", "VDD", legs[0], legs[1] + 2.0, legs[0] + 0.6, legs[1] + 3.0)
    draw_tracks()
    check_stubs()


if __name__ == "__main__":
    print("drawing bias_core")
    draw_core()
    save("bias_core")
