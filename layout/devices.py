# Device helpers for the drawn macros
from pathlib import Path

import klayout.db as db

GRID = 5  # nm

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
PIN = 16

# cut sizes and spacings
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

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


def fingers(x, y, count, w, l=0.15):
    """count fingers of a short nfet on one diffusion from (x, y), gates joined by a bar below.

    A 0.15 um gate has no room for a contact of its own, so the bar runs the length of the
    diffusion and is contacted along it. Returns the met1 of every strip and of the bar.
    """
    end = x + (count + 1) * SD + count * l
    rect("diff", x, y, end, y + w)
    rect("nsdm", x - IMPLANT, y - IMPLANT, end + IMPLANT, y + w + IMPLANT)
    strips = [sd_strip(x + index * (SD + l), y, x + index * (SD + l) + SD, y + w) for index in range(count + 1)]
    bar = (y - BAR_GAP - BAR, y - BAR_GAP)
    for index in range(count):
        left = x + SD + index * (SD + l)
        rect("poly", left, bar[0], left + l, y + w + 0.13)
    rect("poly", x, bar[0], end, bar[1])
    return strips, poly_contacts(x + 0.1, end - 0.1, bar[0] + 0.08)


def tap(x1, y1, x2, y2, kind="p", metal=True):
    """A substrate (p) or n-well (n) tie, contacted up to li and, with metal, to met1."""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    rect("li", x1, y1, x2, y2)
    if metal:
        cuts("mcon", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
        return rect("met1", x1, y1, x2, y2)


def ring(x1, y1, x2, y2, width=0.6, kind="p", bare=()):
    """A guard ring of taps whose outer edge is the given box; the sides named in bare stop at li."""
    tap(x1, y1, x2, y1 + width, kind, "bottom" not in bare)
    tap(x1, y2 - width, x2, y2, kind, "top" not in bare)
    tap(x1, y1 + width, x1 + width, y2 - width, kind, "left" not in bare)
    tap(x2 - width, y1 + width, x2, y2 - width, kind, "right" not in bare)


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


def start(name):
    """Make name the cell that the helpers draw into."""
    global cell
    cell = layout.create_cell(name)
    return cell


def save(name):
    """Write the cell to build/gds/NAME.gds and print its size."""
    out = Path(__file__).resolve().parents[1] / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    layout.cell(name).write(str(path))
    box = layout.cell(name).dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
