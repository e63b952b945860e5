import argparse
import itertools
import math
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS numbers from sky130A.lyp and sky130A.map. Coordinates are kept in nm on the 5 nm grid.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),  # POLYRES, the res_high_po body
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 5

# RULES
# Conductors: minimum width, spacing and area (nm, nm2).
METALS = {
    "li": (170, 170, 56100),
    "met1": (140, 140, 83000),
    "met2": (140, 140, 67600),
    "met3": (300, 300, 240000),
    "met4": (300, 300, 240000),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
# Cuts between neighbours in STACK: layer, size, spacing, and the enclosure kept on every side.
# The enclosures are the larger one-direction values (m1.5, via.5a, m2.5, via2.5, via3.5), applied all round.
CUTS = {
    "li": ("mcon", 170, 190, 60),
    "met1": ("via1", 150, 170, 85),
    "met2": ("via2", 200, 200, 85),
    "met3": ("via3", 200, 200, 90),
}

LICON = 170
LICON_SPACE = 170
MCON = 170
MCON_SPACE = 190
SD = 290  # source/drain stripe: licon with 60 nm to each gate, as the project's ad = 0.29 w
ENDCAP = 130  # poly past diff (poly.8)
IMPLANT = 125  # nsdm/psdm past diff and tap
HALF_SPACE = 70  # half the met1 spacing, kept between metal and the footprint's edge
SIDE = 135  # nfet diff to the footprint's side, half the diff spacing, so that neighbours abut
WELL = 180  # nwell past pdiff and ntap
TAP = 410  # tap stripe: licon with 120 nm of tap on each side (licon.7)
BAR = 320  # metal1 bars, tall enough for a via1 with 85 nm ends
STRIP = 230  # metal1 over a licon column: mcon with 30 nm sides
GATE_GAP = 200  # diff to gate poly bar
GATE_BAR = 330  # poly bar: licon with 80 nm above and below (licon.8a)
NPC = 100  # npc past a poly licon
RING_GAP = 600  # default clearance between a guard ring and the box it surrounds

# res_high_po
RES_LENGTH_MIN = 510  # the implant-only body, l less 0.16 um, must be 0.35 um long
RES_HEAD = 2160  # poly head past the body, the 2.0 um slot with 80 nm each end
RES_SLOT = (190, 2000)
RES_RPM = 200
RES_RPM_MIN = 1270
RES_PSDM = 110
RES_NPC = 95

# cap_mim_m3_1
MIM_MIN = 1000  # capm width (capm.1)
MIM_PLATE = 140  # met3 past capm (capm.3)
MIM_VIA = 200  # capm past via3, above the 140 nm of capm.4
MIM_TOP = 75  # capm past met4
MIM_SPACE = 1000  # capm to capm on one bottom plate, above the 840 nm of capm.2a


# LEAF RULES
MAX_HEIGHT = 91.0  # um, the row of leaves in the floorplan
PIN_PITCH = 1.0  # um, least distance between pins on an edge
WELL_GAP = 1.27  # um, nwells on different nets
RES_SPACE = 0.48  # um, poly resistor to any other poly (poly.9), which sets the pitch inside one rpm
RPM_SPACE = 0.84  # um, rpm to rpm; closer resistors in one column get rpm across the gap
END_SPACE = 0.52  # um, poly end to poly end of resistors in one column
PAD = 0.32  # um, a via1 with its met1 and met2 pads
TRACK = 0.3  # um, met2 track width
TRACK_PITCH = 0.5  # um, met2 tracks of different nets
METAL_SPACE = 0.14  # um, met1 and met2 spacing
LABEL_INSET = 0.15  # um, pin label below the top edge

# widest fingers
FINGER_MAX = 5.0  # um, widest finger before a device is split
TALL_FINGER = 16.0  # um, widest finger where a leaf must stay narrow
PAIR_FINGER = 4.0  # um, widest finger of an input pair device
TAIL_FINGER = 10.0  # um, widest finger of a tail
CAP_FINGER = 5.0  # um, widest finger of a filter capacitor
MIRROR_FINGER = 4.0  # um, widest finger of a mirror device
SWITCH_FINGER = 2.0  # um, widest finger of a bottom-plate switch


# GEOMETRY
def nm(value):
    """um to nm, refusing values off the 5 nm grid."""
    result = int(round(value * 1000))
    if abs(result - value * 1000) > 0.01 or result % GRID:
        raise ValueError(f"{value} um is not on the {GRID} nm grid")
    return result


def um(box):
    return box.to_dtype(0.001)


def to_nm(box):
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


def floor_grid(value):
    return value // GRID * GRID


def ceil_grid(value):
    return -(-value // GRID) * GRID


def snap(value):
    return round(round(value * 1000 / GRID) * GRID / 1000, 3)


def snap_up(value):
    return round(-(-round(value * 1000, 3) // GRID) * GRID / 1000, 3)


def rect(cell, layer, left, bottom, right, top):
    box = db.Box(left, bottom, right, top)
    if any(value % GRID for value in (left, bottom, right, top)):
        raise ValueError(f"{layer} box {box} is off the {GRID} nm grid")
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{layer} box {box} is empty")
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def draw(cell, layer, box):
    return rect(cell, layer, box.left, box.bottom, box.right, box.top)


def shape(cell, layer, left, bottom, right, top):
    return um(rect(cell, layer, nm(snap(min(left, right))), nm(snap(min(bottom, top))),
                   nm(snap(max(left, right))), nm(snap(max(bottom, top)))))


def count(span, size, space):
    return max(0, (span + space) // (size + space))


def cuts(cell, layer, area, size, space):
    """Fill area with a centred array of square cuts and return the array's bounding box."""
    columns = count(area.width(), size, space)
    rows = count(area.height(), size, space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} fits in {area}")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = area.left + floor_grid((area.width() - width) // 2)
    bottom = area.bottom + floor_grid((area.height() - height) // 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, layer, x, y, x + size, y + size)
    return db.Box(left, bottom, left + width, bottom + height)


def grown(box, dx, dy=None):
    return box.enlarged(dx, dx if dy is None else dy)


def at_least(box, width, height):
    """Grow box about its centre, on the grid, to at least width by height."""
    dx = ceil_grid(max(0, width - box.width()) / 2)
    dy = ceil_grid(max(0, height - box.height()) / 2)
    return box.enlarged(int(dx), int(dy))


def metal_pad(box, layer):
    """Grow box to the width and area that layer needs."""
    width, _, area = METALS[layer]
    box = at_least(box, width, width)
    if box.width() * box.height() < area:
        if box.width() >= box.height():
            box = at_least(box, 0, area / box.width())
        else:
            box = at_least(box, area / box.height(), 0)
    return box


# CONNECTIONS
def via_stack(cell, box, bottom, top):
    """Cuts and pads from layer bottom up to layer top over box (um); returns the pad on each layer (um)."""
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high:
        raise ValueError(f"no stack from {bottom} to {top}")
    core = to_nm(box)
    for layer in STACK[low:high]:
        _, size, _, enclosure = CUTS[layer]
        core = at_least(core, size + 2 * enclosure, size + 2 * enclosure)
    pads = {}
    for layer in STACK[low:high + 1]:
        pads[layer] = um(draw(cell, layer, metal_pad(core, layer)))
    for layer in STACK[low:high]:
        cut, size, space, enclosure = CUTS[layer]
        cuts(cell, cut, grown(core, -enclosure), size, space)
    return pads


def via(cell, x, y, bottom="met1", top="met2"):
    """A via stack centred at (x, y) um, by default a via1 with its met1 and met2 pads; returns the pads."""
    point = db.DBox(snap(x) - 0.005, snap(y) - 0.005, snap(x) + 0.005, snap(y) + 0.005)
    return via_stack(cell, point, bottom, top)


def wire(cell, layer, points, width):
    """Manhattan wire through points (um), square ends half a width past each point."""
    half = nm(width) // 2
    if 2 * half != nm(width) or half % GRID:
        raise ValueError(f"wire width {width} must be a multiple of {2 * GRID / 1000} um")
    if nm(width) < METALS[layer][0]:
        raise ValueError(f"{layer} wire of {width} um is below the minimum width")
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        x0, y0, x1, y1 = nm(x0), nm(y0), nm(x1), nm(y1)
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment ({x0},{y0})-({x1},{y1}) is not straight")
        box = rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        boxes.append(um(box))
    return boxes


def label(cell, layer, x, y, text):
    """A net label on the text type of a metal, which Magic and signoff take as the net's name."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def label_box(cell, layer, box, text):
    centre = to_nm(box).center()
    label(cell, layer, floor_grid(centre.x) / 1000, floor_grid(centre.y) / 1000, text)


# TAPS AND GUARD RINGS
def _tap_stripe(cell, area, kind, side=IMPLANT):
    """Contacted tap over area (nm), its implant side nm past its ends; returns the met1 box (nm)."""
    draw(cell, "tap", area)
    draw(cell, "psdm" if kind == "ptap" else "nsdm", grown(area, side, IMPLANT))
    licons = cuts(cell, "licon", grown(area, -120), LICON, LICON_SPACE)
    horizontal = area.width() >= area.height()
    li = draw(cell, "li", grown(licons, 80, 0) if horizontal else grown(licons, 0, 80))
    mcons = cuts(cell, "mcon", li, MCON, MCON_SPACE)
    met1 = grown(mcons, 60, (BAR - MCON) // 2) if horizontal else grown(mcons, (BAR - MCON) // 2, 60)
    return draw(cell, "met1", metal_pad(met1, "met1"))


def guard_ring(cell, box, kind, gap=RING_GAP / 1000, side=TAP / 1000):
    """A closed tap ring (kind "ptap" or "ntap") around box (um), gap um outside it.
    The bottom and top sides are the 0.41 um tap. The left and right sides are side um wide, down to one licon
    column with 40 nm of tap beside it (SLIM_TAP), as the 0.12 um enclosure along the column is enough (licon.7).
    An ntap ring's nwell covers the inside too. Returns the four met1 sides and the outer box, implants and
    well included (um)."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind}")
    inner = grown(to_nm(box), nm(gap))
    width = nm(side)
    outer = db.Box(inner.left - width, inner.bottom - TAP, inner.right + width, inner.top + TAP)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    implant = "psdm" if kind == "ptap" else "nsdm"
    for name, stripe in sides.items():
        draw(cell, "tap", stripe)
        draw(cell, implant, grown(stripe, IMPLANT, IMPLANT if name in ("bottom", "top") else 0))

    # contacts along each side
    # The left and right columns stop 120 nm short of the top and bottom stripes, so that their cuts keep clear
    # of the corners.
    met1 = {}
    for name, stripe in sides.items():
        if name in ("bottom", "top"):
            li = db.Box(stripe.left + 120, stripe.bottom + 120, stripe.right - 120, stripe.top - 120)
            draw(cell, "li", li)
            cuts(cell, "licon", grown(li, -80, 0), LICON, LICON_SPACE)
            cuts(cell, "mcon", grown(li, -60, 0), MCON, MCON_SPACE)
            met1[name] = draw(cell, "met1", db.Box(stripe.left + 45, stripe.bottom + 45, stripe.right - 45,
                                                   stripe.top - 45))
        else:
            centre = stripe.center().x
            li = draw(cell, "li", db.Box(centre - LICON // 2, stripe.bottom - 290, centre + LICON // 2,
                                         stripe.top + 290))
            column = db.Box(li.left, stripe.bottom + 120, li.right, stripe.top - 120)
            cuts(cell, "licon", column, LICON, LICON_SPACE)
            cuts(cell, "mcon", column, MCON, MCON_SPACE)
            half = max(stripe.width() - 90, STRIP) // 2
            met1[name] = draw(cell, "met1", db.Box(centre - half, stripe.bottom - 45, centre + half, stripe.top + 45))

    footprint = grown(outer, IMPLANT)
    if kind == "ntap":
        footprint = grown(outer, WELL)
        draw(cell, "nwell", footprint)
    result = {name: um(box) for name, box in met1.items()}
    result["box"] = um(footprint)
    return result


def ring_lines(ring, *sides):
    """Centre lines of a ring's tap sides by name, as psdm_fill takes its edges."""
    return {side: ring[side].center().x if side in ("left", "right") else ring[side].center().y for side in sides}


# MOSFETS
def stripe_geometry(finger):
    """Contact rows, li extent, mcon span (contacts), the via1 level (middle) and the met1 strip of a matched row's
    source or drain stripe (nm)."""
    licon_rows = count(finger - 120, LICON, LICON_SPACE)
    licon_height = licon_rows * LICON + (licon_rows - 1) * LICON_SPACE
    licon_bottom = 60 + floor_grid((finger - 120 - licon_height) // 2)
    mcon_rows = count(finger - 120, MCON, MCON_SPACE)
    mcon_height = mcon_rows * MCON + (mcon_rows - 1) * MCON_SPACE
    mcon_bottom = 60 + floor_grid((finger - 120 - mcon_height) // 2)
    li_bottom = min(licon_bottom - 80, mcon_bottom)
    li_top = max(licon_bottom + licon_height + 80, mcon_bottom + mcon_height, li_bottom + 340)
    contacts = (mcon_bottom - 60, mcon_bottom + mcon_height + 60)
    middle = floor_grid(finger // 2)
    strip = (min(contacts[0], middle - 160), max(contacts[1], middle + 160))
    return {"licon_rows": licon_rows, "licon_bottom": licon_bottom, "mcon_rows": mcon_rows,
            "mcon_bottom": mcon_bottom, "li": (li_bottom, li_top), "contacts": contacts, "middle": middle,
            "strip": strip}


def _mosfet(cell, x, y, w, l, fingers, kind, body_tap, body):
    """Draw a multi-finger MOSFET with its lower-left footprint corner at (x, y); see nfet and pfet."""
    width, length = nm(w), nm(l)
    if width % fingers:
        raise ValueError(f"w = {w} does not split into {fingers} fingers")
    finger = width // fingers
    if finger % GRID or finger < 420:
        raise ValueError(f"a finger of {finger / 1000} um is off the grid or below 0.42 um")
    if length < 150:
        raise ValueError("l is below 0.15 um")
    if body not in (None, "source"):
        raise ValueError(f"body is None or \"source\", not {body}")
    if body == "source" and not body_tap:
        raise ValueError("a body tied to the source needs the tap")
    pitch = SD + length

    # local frame: diff from (0, 0) to (diff_length, finger), moved at the end
    shapes = []

    def box(layer, left, bottom, right, top):
        shapes.append((layer, db.Box(left, bottom, right, top)))
        return shapes[-1][1]

    diff_length = (fingers + 1) * SD + fingers * length
    box("diff", 0, 0, diff_length, finger)
    # Implants reach the footprint's sides, so side by side neighbours of one type merge them.
    side = SIDE if kind == "nfet" else WELL
    box("nsdm" if kind == "nfet" else "psdm", -side, -IMPLANT, diff_length + side, finger + IMPLANT)

    # stripe columns
    stripe = stripe_geometry(finger)
    strip_bottom, strip_top = stripe["contacts"]

    gate_bar_bottom = finger + GATE_GAP
    gate_bar_top = gate_bar_bottom + GATE_BAR
    gate_licon = (gate_bar_bottom + 80, gate_bar_bottom + 80 + LICON)
    gate_pad = (gate_licon[0] - 75, gate_licon[1] + 75)
    drain_bar = (gate_pad[1] + 145, gate_pad[1] + 145 + BAR)
    source_bar = (-200 - BAR, -200)

    sources, drains = [], []
    for region in range(fingers + 1):
        centre = region * pitch + SD // 2
        column = (centre - LICON // 2, centre + LICON // 2)
        for row in range(stripe["licon_rows"]):
            bottom = stripe["licon_bottom"] + row * (LICON + LICON_SPACE)
            box("licon", column[0], bottom, column[1], bottom + LICON)
        box("li", column[0], stripe["li"][0], column[1], stripe["li"][1])
        for row in range(stripe["mcon_rows"]):
            bottom = stripe["mcon_bottom"] + row * (MCON + MCON_SPACE)
            box("mcon", column[0], bottom, column[1], bottom + MCON)
        strip = (centre - STRIP // 2, centre + STRIP // 2)
        if region % 2 == 0:
            sources.append(box("met1", strip[0], source_bar[0], strip[1], strip_top))
        else:
            drains.append(box("met1", strip[0], strip_bottom, strip[1], drain_bar[1]))

    # gates
    first = SD
    last = (fingers - 1) * pitch + SD + length
    for index in range(fingers):
        left = index * pitch + SD
        box("poly", left, -ENDCAP, left + length, gate_bar_top)
    extend = ceil_grid(max(0, LICON + 100 - (last - first)) / 2)  # room for one licon with 50 nm of poly
    bar = box("poly", first - extend, gate_bar_bottom, last + extend, gate_bar_top)
    licons = count(bar.width() - 100, LICON, LICON_SPACE)
    span = licons * LICON + (licons - 1) * LICON_SPACE
    start = bar.left + 50 + floor_grid((bar.width() - 100 - span) // 2)
    for index in range(licons):
        left = start + index * (LICON + LICON_SPACE)
        box("licon", left, gate_licon[0], left + LICON, gate_licon[1])
    box("npc", start - NPC, gate_licon[0] - NPC, start + span + NPC, gate_licon[1] + NPC)
    pad_centre = SD // 2
    box("li", pad_centre - MCON // 2, gate_licon[0], start + span + 80, gate_licon[1])
    box("mcon", pad_centre - MCON // 2, gate_licon[0], pad_centre + MCON // 2, gate_licon[1])
    gate = box("met1", pad_centre - 150, gate_pad[0], pad_centre + 150, gate_pad[1])

    # bars
    source = box("met1", sources[0].left, source_bar[0], sources[-1].right, source_bar[1])
    drain = box("met1", drains[0].left, drain_bar[0], drains[-1].right, drain_bar[1])

    # footprint
    # Half the met1 spacing is kept above the drain bar and below the source bar, so rows of devices can abut.
    if body_tap:
        centre = source_bar[0] - 140 - BAR // 2
        body_stripe = db.Box(0, centre - TAP // 2, diff_length, centre + TAP // 2)
        bottom = body_stripe.bottom - (WELL if kind == "pfet" else IMPLANT)
    else:
        bottom = source_bar[0] - HALF_SPACE
    left, right = -side, diff_length + side
    top = drain_bar[1] + HALF_SPACE

    # move into place and draw
    dx, dy = nm(x) - left, nm(y) - bottom
    shift = db.Trans(dx, dy)
    for layer, shape in shapes:
        draw(cell, layer, shape.transformed(shift))
    footprint = db.Box(left, bottom, right, top).transformed(shift)
    result = {
        "gate": um(gate.transformed(shift)),
        "source": um(source.transformed(shift)),
        "drain": um(drain.transformed(shift)),
        "sources": [um(strip.transformed(shift)) for strip in sources],
        "drains": [um(strip.transformed(shift)) for strip in drains],
        "box": um(footprint),
    }
    if body_tap:
        tie = _tap_stripe(cell, body_stripe.transformed(shift), "ntap" if kind == "pfet" else "ptap", side)
        if body == "source":
            strip = sources[0].transformed(shift)
            draw(cell, "met1", db.Box(min(strip.left, tie.left), tie.bottom, tie.right, tie.top))
            draw(cell, "met1", db.Box(strip.left, tie.bottom, strip.right, strip.bottom))
        result["body"] = um(tie)
    if kind == "pfet":
        draw(cell, "nwell", footprint)
    return result


def nfet(cell, x, y, w, l, fingers=1, tap=False, body=None):
    """sky130_fd_pr__nfet_01v8 of total width w and length l (um) in parallel fingers, footprint corner at (x, y).

    Returns met1 boxes (um): "gate" (a pad at the left end of the gate strap), "source" (the bar below),
    "drain" (the bar above), the stripes "sources" and "drains", and "box", the footprint.
    tap=True adds a ptap below the source bar, returned as "body"; body="source" ties it to the source bar.
    """
    return _mosfet(cell, x, y, w, l, fingers, "nfet", tap, body)


def pfet(cell, x, y, w, l, fingers=1, body=None):
    """sky130_fd_pr__pfet_01v8 as nfet, in an nwell of its own that the footprint "box" outlines.
    The well's ntap is the terminal "body", for vdd or any other net; body="source" ties it to the source bar.
    Wells that touch are one net."""
    return _mosfet(cell, x, y, w, l, fingers, "pfet", True, body)


def finger_counts(width, widest=FINGER_MAX, multiple=1):
    """Finger counts, multiples of multiple, that split width on the grid into fingers of at most widest um,
    fewest first."""
    total = nm(width)
    for count in range(multiple, total // 420 + 1, multiple):
        if total % count == 0 and (total // count) % GRID == 0 and total // count <= nm(widest):
            yield count


def fingers(width, widest=FINGER_MAX, multiple=1):
    """The fewest of finger_counts."""
    for count in finger_counts(width, widest, multiple):
        return count
    raise ValueError(f"w = {width} cannot be split into fingers of at most {widest} um")


def kind_of(model):
    for kind in ("nfet", "pfet"):
        if model.endswith(f"{kind}_01v8"):
            return kind
    if model.endswith("res_high_po"):
        return "res"
    raise ValueError(f"no layout for {model}")


_scratch = itertools.count()


class Mos:
    """A library nfet or pfet of one instance, drawn in a scratch cell and copied into place.
    Terminals are met1 boxes in um; nets holds the instance's drain, gate, source and body nets."""

    def __init__(self, cell, parts, name, widest=FINGER_MAX, multiple=1, width=None):
        model, nodes, sizes = parts[name]
        sizes = dict(sizes, w=width) if width else sizes
        self.cell, self.name, self.kind = cell, name, kind_of(model)
        self.nets = dict(zip("dgsb", nodes))
        self.count = fingers(sizes["w"], widest, multiple)
        layout = cell.layout()
        self.scratch = layout.create_cell(f"scratch{next(_scratch)}")
        if self.kind == "nfet":
            if self.nets["b"] != "vss":
                raise ValueError(f"{name}: every nfet body is vss")
            self.terminals = nfet(self.scratch, 0, 0, sizes["w"], sizes["l"], fingers=self.count)
        else:
            body = "source" if self.nets["b"] == self.nets["s"] else None
            self.terminals = pfet(self.scratch, 0, 0, sizes["w"], sizes["l"], fingers=self.count, body=body)
        self.width = self.terminals["box"].width()
        self.height = self.terminals["box"].height()

    def at(self, x, mirror=False):
        """Plan the footprint's left edge and whether the gate pad goes to the right end."""
        self.x, self.mirrored = snap(x), mirror
        return self

    def planned(self, key, index=None):
        """x of a terminal's centre once placed as planned; index picks a stripe of "drains" or "sources"."""
        box = self.terminals[key] if index is None else self.terminals[key][index]
        offset = box.center().x - self.terminals["box"].left
        return snap(self.x + (self.width - offset if self.mirrored else offset))

    def place(self, x=None, y=0.0, mirror=None):
        """Footprint's lower-left corner to (x, y), x and mirror as planned unless given."""
        if x is not None:
            self.at(x, bool(mirror))
        if self.mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector(snap(self.x + self.width), snap(y)))
        else:
            trans = db.DTrans(db.DVector(self.x, snap(y)))
        self.scratch.transform(trans)
        self.cell.copy_shapes(self.scratch)
        self.cell.layout().delete_cell(self.scratch.cell_index())
        for key, value in self.terminals.items():
            moved = [box.transformed(trans) for box in value] if isinstance(value, list) else value.transformed(trans)
            setattr(self, key, moved)
        return self

    def pad(self):
        """Via point on the gate pad."""
        return snap(self.gate.center().x), snap(self.gate.center().y)

    def edge_drain(self):
        """x of the drain stripe farthest from the gate pad."""
        drains = sorted(strip.center().x for strip in self.drains)
        return snap(drains[0] if self.mirrored else drains[-1])

    def tie_gate(self):
        """Join the gate pad to the drain bar, for a diode."""
        gate, drain = self.gate, self.drain
        shape(self.cell, "met1", gate.left, gate.bottom, gate.right, drain.top)
        shape(self.cell, "met1", min(gate.left, drain.left), drain.bottom, max(gate.right, drain.right), drain.top)


def drain_to_gate(cell, bar, device):
    """Stretch a drain bar along its own height over another device's gate pad, then drop to the pad."""
    gate = device.gate
    shape(cell, "met1", min(bar.left, gate.left), bar.bottom, max(bar.right, gate.right), bar.top)
    shape(cell, "met1", gate.left, gate.bottom, gate.right, bar.top)


def strap(cell, bar, side):
    """Run a met1 bar sideways into a ring side."""
    shape(cell, "met1", min(bar.left, side.left), bar.bottom, max(bar.right, side.right), bar.top)


def bridge(cell, ring, devices):
    """nsdm from the body stripe of each pfet to the ntap ring's sides, and from the lowest ones down to the
    ring, wherever no other device stands in between. The implants would otherwise sit closer than the
    0.38 um nsdm spacing."""
    half = (TAP / 2 + IMPLANT) / 1000
    lines = ring_lines(ring, "left", "bottom", "right")
    for device in devices:
        box, y = device.box, device.body.center().y
        others = [other.box for other in devices if other is not device]
        beside = [other for other in others if other.top > y - half and other.bottom < y + half]
        left = max([lines["left"]] + [other.right for other in beside if other.right <= box.left + 0.001])
        right = min([lines["right"]] + [other.left for other in beside if other.left >= box.right - 0.001])
        below = [other for other in others if other.top <= box.bottom + 0.001 and other.right > box.left
                 and other.left < box.right]
        bottom = y - half if below else lines["bottom"]
        shape(cell, "nsdm", left, bottom, right, y + half)


# RESISTORS
def res_high_po(cell, x, y, w, l, vertical=True):
    """One straight sky130_fd_pr__res_high_po of width w (0.35, 0.69 or a wider kit width) and length l (um), with its
    rpm box's lower-left corner at (x, y). Returns the met1 heads "a" (bottom or left) and "b", and "box"."""
    width, length = nm(w), nm(l)
    if width not in (350, 690, 1410, 2850, 5730):
        raise ValueError(f"res_high_po width {w} is not one of the kit's")
    if length < RES_LENGTH_MIN:
        raise ValueError(f"res_high_po l = {l} is below {RES_LENGTH_MIN / 1000} um")
    rpm_width = max(width + 2 * RES_RPM, RES_RPM_MIN)
    side = (rpm_width - width) // 2
    poly_length = length + 2 * (RES_HEAD - 80)

    # u runs along the body, v across it
    def box(layer, u0, v0, u1, v1):
        if vertical:
            return draw(cell, layer, db.Box(nm(x) + v0, nm(y) + u0, nm(x) + v1, nm(y) + u1))
        return draw(cell, layer, db.Box(nm(x) + u0, nm(y) + v0, nm(x) + u1, nm(y) + v1))

    poly = (RES_RPM, RES_RPM + poly_length)
    across = (side, side + width)
    box("poly", poly[0], across[0], poly[1], across[1])
    box("psdm", poly[0] - RES_PSDM, across[0] - RES_PSDM, poly[1] + RES_PSDM, across[1] + RES_PSDM)
    box("npc", poly[0] - RES_NPC, across[0] - RES_NPC, poly[1] + RES_NPC, across[1] + RES_NPC)
    # Magic reads l between the two slots, where POLYRES ends.
    box("poly_res", poly[0] + 80 + RES_SLOT[1], across[0], poly[1] - 80 - RES_SLOT[1], across[1])

    centre = side + width // 2
    li_across = (min(across[0], centre - 175), max(across[1], centre + 175))
    rows = count(RES_HEAD - 120, MCON, MCON_SPACE)
    span = rows * MCON + (rows - 1) * MCON_SPACE
    heads = []
    for start, end in ((poly[0], poly[0] + RES_HEAD), (poly[1] - RES_HEAD, poly[1])):
        box("licon", start + 80, centre - RES_SLOT[0] // 2, start + 80 + RES_SLOT[1], centre + RES_SLOT[0] // 2)
        box("li", start, li_across[0], end, li_across[1])
        first = start + 60 + floor_grid((RES_HEAD - 120 - span) // 2)
        for index in range(rows):
            u = first + index * (MCON + MCON_SPACE)
            box("mcon", u, centre - MCON // 2, u + MCON, centre + MCON // 2)
        heads.append(um(box("met1", start, li_across[0], end, li_across[1])))
    footprint = um(box("rpm", 0, 0, poly[1] + RES_RPM, rpm_width))
    return {"a": heads[0], "b": heads[1], "box": footprint}


def res_width(w):
    """Width of the rpm box of a res_high_po of width w."""
    return max(nm(w) + 2 * RES_RPM, RES_RPM_MIN) / 1000


def res_height(l):
    """Height of the rpm box of a vertical res_high_po of length l."""
    return (nm(l) + 2 * (RES_RPM + RES_HEAD - 80)) / 1000


def res_pitch(first, second):
    """Centre to centre distance of two res_high_po of widths first and second that share one rpm."""
    return ceil_grid(nm((first + second) / 2 + RES_SPACE)) / 1000


def res_centres(x, widths):
    """Centre lines of resistors side by side at the poly.9 pitch, the first one's rpm from x."""
    centres = [snap(x + res_width(widths[0]) / 2)]
    for previous, width in zip(widths, widths[1:]):
        centres.append(snap(centres[-1] + res_pitch(previous, width)))
    return centres


def res_column(cell, x, y, w, l):
    """A vertical res_high_po centred on x with its rpm box from y up."""
    return res_high_po(cell, snap(x - res_width(w) / 2), y, w, l)


def resistors(cell, parts, names, left, bottom, tops=None):
    """The instances names side by side at the poly.9 pitch, the first poly's left edge at x = left and every
    rpm's bottom at y = bottom (or every rpm's top at y = tops). Returns {"a", "b", "box", "poly"} of each."""
    widths = [parts[name][2]["w"] for name in names]
    placed = []
    for name, centre in zip(names, res_centres(left - (res_width(widths[0]) - widths[0]) / 2, widths)):
        width, length = parts[name][2]["w"], parts[name][2]["l"]
        drawn = res_column(cell, centre, bottom if tops is None else snap(tops - res_height(length)), width, length)
        drawn["poly"] = db.DBox(snap(centre - width / 2), drawn["box"].bottom, snap(centre + width / 2),
                                drawn["box"].top)
        placed.append(drawn)
    return placed


def serpentine(cell, segments, start="a"):
    """Join side-by-side segments head to head, the first two at their start heads ("a" at the bottom, "b" at
    the top). Returns the free heads of the first and the last segment."""
    flip = {"a": "b", "b": "a"}
    end = start
    for one, other in zip(segments, segments[1:]):
        join_heads(cell, one[end], other[end])
        end = flip[end]
    return segments[0][flip[start]], segments[-1][end]


def stacked(l):
    """Pitch of two resistors stacked in one column, the lower of length l, poly ends END_SPACE apart."""
    return snap(res_height(l) + END_SPACE - 2 * RES_RPM / 1000)


def rpm_gap(cell, lower, upper):
    """rpm across the gap between two resistors in one column when it is narrower than the rpm spacing."""
    below, above = lower["box"], upper["box"]
    if above.bottom - below.top < RPM_SPACE:
        shape(cell, "rpm", max(below.left, above.left), below.top, min(below.right, above.right), above.bottom)


def res_stack(cell, x, y, sizes):
    """Resistors of sizes (w, l) stacked up one column from y, poly ends END_SPACE apart."""
    drawn = []
    for w, l in sizes:
        resistor = res_column(cell, x, y, w, l)
        if drawn:
            rpm_gap(cell, drawn[-1], resistor)
        drawn.append(resistor)
        y = stacked(l) + y
    return drawn


def join_heads(cell, one, other):
    """Join two resistor heads side by side in met1 over their common height."""
    bottom, top = max(one.bottom, other.bottom), min(one.top, other.top)
    if top - bottom < PAD:
        raise ValueError("heads to be joined do not overlap")
    shape(cell, "met1", min(one.left, other.left), bottom, max(one.right, other.right), top)


def join_column(cell, lower, upper):
    """Join the top head of a resistor to the bottom head of the one stacked on it."""
    head, foot = lower["b"], upper["a"]
    shape(cell, "met1", max(head.left, foot.left), head.bottom, min(head.right, foot.right), foot.top)


def head_to_bar(cell, head, bar):
    """Join a resistor head to a met1 bar above it, up from the head and then along the bar."""
    shape(cell, "met1", head.left, head.top - PAD, head.right, bar.top)
    shape(cell, "met1", min(head.left, bar.left), bar.bottom, max(head.right, bar.right), bar.top)


def tie_head(cell, head, box, sides):
    """Tie a vss head to the ring: a bottom head straight down, a top head sideways to the right side."""
    if head.center().y < box.center().y:
        shape(cell, "met1", head.left, sides["bottom"].top - 0.1, head.right, head.top)
    else:
        strap(cell, head, sides["right"])


def implant(resistor):
    """The psdm box of a res_high_po, 0.11 um past its poly, which its two heads span."""
    reach = RES_PSDM / 1000
    poly = resistor["a"] + resistor["b"]
    return db.DBox(poly.left - reach, poly.bottom - reach, poly.right + reach, poly.top + reach)


def psdm_fill(cell, placed, left=None, bottom=None, right=None, top=None):
    """psdm over a block of resistors, out to any edge given, where it must merge with a ring's.
    Side by side resistors at the poly.9 pitch keep only 0.26 um between their own implants."""
    block = implant(placed[0])
    for resistor in placed:
        block = block + implant(resistor)
    edges = [block.left if left is None else left, block.bottom if bottom is None else bottom,
             block.right if right is None else right, block.top if top is None else top]
    return shape(cell, "psdm", *edges)


# CAPACITORS
def mim(cell, left, bottom, width, length):
    """One sky130_fd_pr__cap_mim_m3_1 capm with its lower-left corner at (left, bottom) (nm), its via3 and the
    met4 of its top plate, which is returned (nm). The met3 bottom plate is left to the caller."""
    if min(width, length) < MIM_MIN:
        raise ValueError(f"a MIM side is below {MIM_MIN / 1000} um")
    capm = rect(cell, "capm", left, bottom, left + width, bottom + length)
    _, size, space, _ = CUTS["met3"]
    cuts(cell, "via3", grown(capm, -MIM_VIA), size, space)
    return draw(cell, "met4", grown(capm, -MIM_TOP))


# ROWS
# Matched devices in one diffusion (matched_row) or in separate runs with taps of their own (split_row).
def strap_rows(side, finger, gap):
    """Poly strap, licon row and met1 bar (bottom, top) of a side, in the row's local frame (nm)."""
    if side == "below":
        poly = (-gap - GATE_BAR, -gap)
    else:
        poly = (finger + gap, finger + gap + GATE_BAR)
    licon = (poly[0] + 80, poly[0] + 80 + LICON)
    middle = (licon[0] + licon[1]) // 2
    return poly, licon, (middle - 160, middle + 160)


def draw_stripe(box, centre, stripe):
    """licon and mcon columns, the met1 strip and its via1 at one stripe centre."""
    for row in range(stripe["licon_rows"]):
        bottom = stripe["licon_bottom"] + row * (LICON + LICON_SPACE)
        box("licon", centre - 85, bottom, centre + 85, bottom + LICON)
    for row in range(stripe["mcon_rows"]):
        bottom = stripe["mcon_bottom"] + row * (MCON + MCON_SPACE)
        box("mcon", centre - 85, bottom, centre + 85, bottom + MCON)
    box("met1", centre - 130, stripe["strip"][0], centre + 130, stripe["strip"][1])
    middle = stripe["middle"]
    box("via1", centre - 75, middle - 75, centre + 75, middle + 75)


def stack_bars(box, bars, gate_sides, below, above, stripe, finger, gap, left, right):
    """met1 bars of the nets not yet in bars, outward from the strap on a gated side or from the stripes."""
    for side, nets in (("below", below), ("above", above)):
        if side in gate_sides:
            met1 = strap_rows(side, finger, gap)[2]
            cursor = met1[0] if side == "below" else met1[1]
        else:
            cursor = stripe["strip"][0] if side == "below" else stripe["strip"][1]
        for net in nets:
            if net in bars:
                continue
            if side == "below":
                bars[net] = box("met1", left, cursor - 160 - BAR, right, cursor - 160)
                cursor -= 160 + BAR
            else:
                bars[net] = box("met1", left, cursor + 160, right, cursor + 160 + BAR)
                cursor += 160 + BAR


def split_row(cell, x, y, kind, length, finger, runs, below, above, gap=WELL_GAP):
    """One row of separate diffusions (runs), each with a dummy at both ends and a tap of its own at the
    bottom, tied to its outer stripes. A pfet run gets its own nwell, gap um from the next run's.

    runs lists (gate net, regions), regions naming the net of every source or drain stripe, one more than
    the run's fingers, with the outer stripe on the net of the one inside it (the run's body). below and
    above list the met1 bars that run the full row under and over the diffusions, innermost first, as in
    matched_row, and a gate net is innermost on its side. A dummy is tied on the side away from its run's
    strap, so that its tie keeps clear of the strap at any l. Returns {"box", "taps", "wells", net: bar} in um.
    """
    length, finger = nm(length), nm(finger)
    sides = {net: "below" for net in below}
    sides.update({net: "above" for net in above})
    gate_sides = {}
    for gate, regions in runs:
        side = sides.get(gate)
        if side is None or (below if side == "below" else above)[0] != gate:
            raise ValueError(f"gate net {gate} must be first on its side")
        gate_sides[side] = gate
        if any(net not in sides for net in regions):
            raise ValueError("every region net needs a side")
        if regions[0] != regions[1] or regions[-1] != regions[-2]:
            raise ValueError("an outer stripe must carry the net of the stripe inside it")

    pitch = SD + length
    side_margin = SIDE if kind == "nfet" else WELL
    strap_gap = 340 if len(gate_sides) == 2 else GATE_GAP
    shapes = []

    def box(layer, left, bottom, right, top):
        shapes.append((layer, db.Box(left, bottom, right, top)))
        return shapes[-1][1]

    def straps(side):
        return strap_rows(side, finger, strap_gap)

    # stripe geometry, shared by every run
    stripe = stripe_geometry(finger)
    li_bottom, li_top = stripe["li"]
    middle = stripe["middle"]

    stripes, extents, left = [], [], 0
    for gate, regions in runs:
        count = len(regions) - 1
        if count < 3:
            raise ValueError("a run needs a real gate between its dummies")
        diff_length = (count + 1) * SD + count * length
        box("diff", left, 0, left + diff_length, finger)
        box("nsdm" if kind == "nfet" else "psdm", left - side_margin, -IMPLANT,
            left + diff_length + side_margin, finger + IMPLANT)
        centres = [left + index * pitch + SD // 2 for index in range(count + 1)]
        columns = {index: [li_bottom, li_top] for index in range(count + 1)}
        for centre in centres:
            draw_stripe(box, centre, stripe)

        # real gates on their strap, dummies tied on the other side
        side = sides[gate]
        away = "above" if side == "below" else "below"
        positions = []
        for index in range(count):
            gate_left = left + index * pitch + SD
            centre = gate_left + length // 2
            dummy = index in (0, count - 1)
            poly, licon, _ = straps(away if dummy else side)
            if (away if dummy else side) == "below":
                box("poly", gate_left, poly[0], gate_left + length, finger + ENDCAP)
            else:
                box("poly", gate_left, -ENDCAP, gate_left + length, poly[1])
            if not dummy:
                box("licon", centre - 85, licon[0], centre + 85, licon[1])
                box("mcon", centre - 85, licon[0], centre + 85, licon[1])
                positions.append(centre)
                continue
            half = max(length // 2, 135)
            box("poly", centre - half, poly[0], centre + half, poly[1])
            box("licon", centre - 85, licon[0], centre + 85, licon[1])
            box("npc", centre - 85 - NPC, licon[0] - NPC, centre + 85 + NPC, licon[1] + NPC)
            outer = 0 if index == 0 else count
            edges = sorted((centres[outer], centre))
            box("li", edges[0] - 85, poly[0], edges[1] + 85, poly[1])
            column = columns[outer]
            column[0], column[1] = min(column[0], poly[0]), max(column[1], poly[1])
        for index, (bottom, top) in columns.items():
            box("li", centres[index] - 85, bottom, centres[index] + 85, top)
        poly, licon, _ = straps(side)
        extend = max(0, 135 - length // 2)
        box("poly", positions[0] - length // 2 - extend, poly[0], positions[-1] + length // 2 + extend, poly[1])
        box("li", positions[0] - 85, poly[0], positions[-1] + 85, poly[1])
        box("npc", positions[0] - 85 - NPC, licon[0] - NPC, positions[-1] + 85 + NPC,
            licon[1] + NPC)

        stripes += list(zip(centres, regions, [index in (0, count) for index in range(count + 1)]))
        extents.append((left - side_margin, left + diff_length + side_margin))
        left += diff_length + 2 * side_margin + nm(gap)

    # bars, outward from the diffusion or the strap
    row_left, row_right = extents[0][0], extents[-1][1]
    bars = {}
    for side, net in gate_sides.items():
        bottom, top = straps(side)[2]
        bars[net] = box("met1", row_left, bottom, row_right, top)
    stack_bars(box, bars, gate_sides, below, above, stripe, finger, strap_gap, row_left, row_right)

    # taps under everything, each tied to its run's outer stripes
    metal_bottom = min(shape.bottom for layer, shape in shapes if layer == "met1")
    other_bottom = min(shape.bottom for layer, shape in shapes if layer in ("li", "poly"))
    tap_centre = floor_grid(min(metal_bottom - 140 - BAR // 2, other_bottom - 260))
    tap_areas = []
    for left_edge, right_edge in extents:
        area = db.Box(left_edge + side_margin, tap_centre - TAP // 2, right_edge - side_margin,
                      tap_centre + TAP // 2)
        tap_areas.append(area)

    # stubs from the stripes to their bars, the outer ones on to the tap
    for centre, net, outer in stripes:
        level = (bars[net].bottom + bars[net].top) // 2
        low, high = sorted((middle, level))
        if outer:
            low = min(low, tap_centre)
            box("via1", centre - 75, tap_centre - 75, centre + 75, tap_centre + 75)
            box("met1", centre - 160, tap_centre - 160, centre + 160, tap_centre + 160)
        box("met2", centre - 130, low - 160, centre + 130, high + 160)
        box("via1", centre - 75, level - 75, centre + 75, level + 75)

    # footprint, moved into place
    tap_bottom = tap_centre - TAP // 2 - (WELL if kind == "pfet" else IMPLANT)
    lowest = min([shape.bottom for _, shape in shapes] + [tap_bottom]) - HALF_SPACE
    highest = max(shape.top for _, shape in shapes) + HALF_SPACE
    shift = db.Trans(nm(x) - row_left, nm(y) - lowest)
    for layer, shape in shapes:
        draw(cell, layer, shape.transformed(shift))
    taps = [um(_tap_stripe(cell, area.transformed(shift), "ntap" if kind == "pfet" else "ptap"))
            for area in tap_areas]
    wells = []
    if kind == "pfet":
        for left_edge, right_edge in extents:
            well = db.Box(left_edge, tap_bottom, right_edge, finger + WELL).transformed(shift)
            wells.append(um(draw(cell, "nwell", well)))
    footprint = db.Box(row_left, lowest, row_right, highest).transformed(shift)
    result = {net: um(bar.transformed(shift)) for net, bar in bars.items()}
    result.update(box=um(footprint), taps=taps, wells=wells)
    return result


def run_regions(source, drain, count):
    """Stripe nets of a run of count fingers (an even count) with its sources outside and a dummy at each end."""
    regions = [source, source]
    for index in range(count):
        regions.append(drain if index % 2 == 0 else source)
    return regions + [source]


def common_centroid(first, second, units):
    """Gate nets of two devices of 2 units fingers each, in finger pairs that share a drain: A B B A for
    units = 2, A B B A A B B A for 4. Returns the gate list and the unit order."""
    order = []
    for index in range(units):
        order += [first, second] if index % 2 == 0 else [second, first]
    return [net for net in order for _ in range(2)], order


def centroid_row(first, second, units, drains, common):
    """Gates (dummies at both ends) and stripe nets of a common-centroid row of two devices."""
    gates, order = common_centroid(first, second, units)
    regions = [common, common]
    for unit in order:
        regions += [drains[unit], common]
    return [None] + gates + [None], regions + [common]


def matched_row(cell, x, y, kind, length, finger, gates, regions, below, above):
    """One diffusion row of gates, each on the net given in gates (None for a dummy at either end).

    regions names the net of every source or drain stripe, one more than gates. below and above list the nets
    whose met1 bars run below and above the diffusion, innermost first. A gate net, if any, is the innermost
    on its side and its bar lies over the poly strap; a diffusion net with the same name shares that bar.
    Each stripe reaches its bar by a met2 stub, so bars of any order can be stacked. Dummies are tied by li to
    the outer stripe, which must carry the inner stripe's net. Returns {"box": footprint, net: met1 bar} in um.
    """
    length, finger = nm(length), nm(finger)
    count = len(gates)
    if len(regions) != count + 1:
        raise ValueError("regions must number one more than gates")
    sides = {net: "below" for net in below}
    sides.update({net: "above" for net in above})
    gate_sides = {}
    for net in gates:
        if net is None:
            continue
        side = sides.get(net)
        if side is None or (below if side == "below" else above)[0] != net:
            raise ValueError(f"gate net {net} must be first on its side")
        gate_sides[side] = net
    if any(net not in sides for net in regions):
        raise ValueError("every region net needs a side")
    dummies = [index for index, net in enumerate(gates) if net is None]
    if any(index not in (0, count - 1) for index in dummies):
        raise ValueError("dummies sit only at the ends")
    if dummies and length < 190:
        raise ValueError("dummies need l of at least 0.19 um to keep their ties off the strap")
    for index in dummies:
        outer, inner = (0, 1) if index == 0 else (count, count - 1)
        if regions[outer] != regions[inner]:
            raise ValueError("a dummy's outer stripe must carry its inner stripe's net")

    pitch = SD + length
    diff_length = (count + 1) * SD + count * length
    side_margin = SIDE if kind == "nfet" else WELL
    gap = 340 if len(gate_sides) == 2 else GATE_GAP  # the other side's end caps need 0.21 um of poly space
    shapes = []

    def box(layer, left, bottom, right, top):
        shapes.append((layer, db.Box(left, bottom, right, top)))
        return shapes[-1][1]

    def straps(side):
        return strap_rows(side, finger, gap)

    box("diff", 0, 0, diff_length, finger)
    box("nsdm" if kind == "nfet" else "psdm", -side_margin, -IMPLANT, diff_length + side_margin,
        finger + IMPLANT)

    # stripes
    stripe = stripe_geometry(finger)
    li_bottom, li_top = stripe["li"]
    middle = stripe["middle"]
    centres = [index * pitch + SD // 2 for index in range(count + 1)]
    for centre in centres:
        draw_stripe(box, centre, stripe)
    li_columns = {index: [li_bottom, li_top] for index in range(count + 1)}

    # gates and their straps
    licon_x = {"below": [], "above": []}
    for index, net in enumerate(gates):
        left = index * pitch + SD
        centre = left + length // 2
        if net is None:
            side = "below" if "below" in gate_sides else "above"
            poly, licon, _ = straps(side)
            half = max(length // 2, 135)
            if side == "below":
                box("poly", left, poly[0], left + length, finger + ENDCAP)
            else:
                box("poly", left, -ENDCAP, left + length, poly[1])
            box("poly", centre - half, poly[0], centre + half, poly[1])
            box("licon", centre - 85, licon[0], centre + 85, licon[1])
            licon_x[side].append(centre)
            outer = 0 if index == 0 else count
            edges = sorted((centres[outer], centre))
            box("li", edges[0] - 85, poly[0], edges[1] + 85, poly[1])
            column = li_columns[outer]
            column[0], column[1] = min(column[0], poly[0]), max(column[1], poly[1])
            continue
        side = sides[net]
        poly, licon, _ = straps(side)
        if side == "below":
            box("poly", left, poly[0], left + length, finger + ENDCAP)
        else:
            box("poly", left, -ENDCAP, left + length, poly[1])
        box("licon", centre - 85, licon[0], centre + 85, licon[1])
        box("mcon", centre - 85, licon[0], centre + 85, licon[1])
        licon_x[side].append(centre)
    for index, (bottom, top) in li_columns.items():
        box("li", centres[index] - 85, bottom, centres[index] + 85, top)

    bars = {}
    for side, net in gate_sides.items():
        poly, licon, met1 = straps(side)
        positions = [index * pitch + SD + length // 2 for index, gate in enumerate(gates) if gate == net]
        extend = max(0, 135 - length // 2)
        left = positions[0] - length // 2 - extend
        right = positions[-1] + length // 2 + extend
        box("poly", left, poly[0], right, poly[1])
        box("li", positions[0] - 85, poly[0], positions[-1] + 85, poly[1])
        bars[net] = box("met1", -side_margin, met1[0], diff_length + side_margin, met1[1])
    for side, positions in licon_x.items():
        if positions:
            _, licon, _ = straps(side)
            box("npc", min(positions) - 85 - NPC, licon[0] - NPC, max(positions) + 85 + NPC,
                licon[1] + NPC)

    # bars, outward from the diffusion or the strap
    stack_bars(box, bars, gate_sides, below, above, stripe, finger, gap, -side_margin, diff_length + side_margin)

    # stubs from the stripes to their bars
    for centre, net in zip(centres, regions):
        level = (bars[net].bottom + bars[net].top) // 2
        low, high = sorted((middle, level))
        box("met2", centre - 130, low - 160, centre + 130, high + 160)
        box("via1", centre - 75, level - 75, centre + 75, level + 75)

    # footprint, moved into place
    lowest = min(shape.bottom for _, shape in shapes) - HALF_SPACE
    highest = max(shape.top for _, shape in shapes) + HALF_SPACE
    shift = db.Trans(nm(x) + side_margin, nm(y) - lowest)
    for layer, shape in shapes:
        draw(cell, layer, shape.transformed(shift))
    footprint = db.Box(-side_margin, lowest, diff_length + side_margin, highest).transformed(shift)
    if kind == "pfet":
        draw(cell, "nwell", footprint)
    result = {net: um(bar.transformed(shift)) for net, bar in bars.items()}
    result["box"] = um(footprint)
    return result


def matched_height(kind, length, finger, gates, regions, below, above):
    """Height of a matched row, drawn in a throwaway layout."""
    _, scratch = new_cell("probe")
    return matched_row(scratch, 0, 0, kind, length, finger, gates, regions, below, above)["box"].height()


def row_width(count, length, kind="nfet"):
    """Footprint width of a row of count gates."""
    side = SIDE if kind == "nfet" else WELL
    return ((count + 1) * SD + count * nm(length) + 2 * side) / 1000


# WIRING
def reach(cell, bar, x):
    """Stretch a met1 bar along its own height to hold a via at x; returns the via point."""
    shape(cell, "met1", min(bar.left, x - PAD / 2), bar.bottom, max(bar.right, x + PAD / 2), bar.top)
    return snap(x), snap(bar.center().y)


def free_x(taken, low, high, prefer, pitches=(PIN_PITCH, TRACK_PITCH)):
    """The x in low..high nearest to prefer that keeps the first possible of pitches from every x in taken."""
    for pitch in pitches:
        candidates = [low, high, prefer] + [x + side * pitch for x in taken for side in (-1, 1)]
        good = [snap(x) for x in candidates
                if low - 0.001 <= x <= high + 0.001 and all(abs(x - other) >= pitch - 0.001 for other in taken)]
        if good:
            return min(good, key=lambda x: abs(x - prefer))
    raise ValueError(f"no free track between {low:.3f} and {high:.3f}")


def spread_left(xs):
    """Pin positions in order, each moved left as far as needed to keep PIN_PITCH from the next one."""
    result = list(xs)
    for index in range(len(result) - 2, -1, -1):
        result[index] = snap(min(result[index], result[index + 1] - PIN_PITCH))
    return result


class Wiring:
    """met2 tracks, jogs and pins of a leaf, checked against each other before they are drawn."""

    def __init__(self, cell):
        self.cell = cell
        self.boxes = []  # (net, box)

    def add(self, net, box):
        for other, placed in self.boxes:
            if other == net:
                continue
            apart = max(placed.left - box.right, box.left - placed.right, placed.bottom - box.top,
                        box.bottom - placed.top)
            if apart < METAL_SPACE - 0.001:
                raise ValueError(f"met2 of {net} at {box} is {apart:.3f} um from {other} at {placed}")
        self.boxes.append((net, box))
        return shape(self.cell, "met2", box.left, box.bottom, box.right, box.top)

    def track(self, net, x, heights, vias=None):
        """A vertical track at x spanning heights, with a via at each height in vias (all of them by default)."""
        low, high = min(heights), max(heights)
        self.add(net, db.DBox(x - TRACK / 2, low - PAD / 2, x + TRACK / 2, high + PAD / 2))
        for y in heights if vias is None else vias:
            via(self.cell, x, y)
            self.add(net, db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))

    def bars(self, net, x, bars, low=None, high=None):
        """A track at x with a via on every met1 bar, stretched to low and high. Returns its span."""
        heights = [snap(bar.center().y) for bar in bars]
        low = min(heights + ([] if low is None else [low]))
        high = max(heights + ([] if high is None else [high]))
        self.track(net, x, [low, high], vias=heights)
        return low, high

    def drop(self, net, x, y):
        """A via at (x, y) whose met2 pad joins net."""
        via(self.cell, x, y)
        self.add(net, db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        return x, y

    def head(self, net, head, x=None, y=None):
        """A via on a resistor head, at its middle unless told."""
        return self.drop(net, snap(head.center().x if x is None else x), snap(head.center().y if y is None else y))

    def land(self, net, x, head, y=None):
        """End a track at x on a resistor head, by a jog when the head lies to one side. Returns the height."""
        y = snap(head.center().y if y is None else y)
        if abs(head.center().x - x) > 0.001:
            self.jog(net, y, x, head.center().x, end=PAD / 2)
        self.head(net, head, y=y)
        return y

    def jog(self, net, y, x0, x1, end=TRACK / 2):
        """A horizontal run as tall as a via pad, end um past x0 and x1. The default leaves no notch beside a
        track, and the forward path's jogs reach half a pad past their ends."""
        self.add(net, db.DBox(min(x0, x1) - end, y - PAD / 2, max(x0, x1) + end, y + PAD / 2))

    def pin(self, net, x, y, top):
        """A pin from (x, y) straight up to the top edge, labelled just inside it."""
        self.add(net, db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, top))
        label(self.cell, "met2", snap(x), snap(top - LABEL_INSET), net)

    @staticmethod
    def spread(ends, left, right):
        """Pin places along the top edge for {net: (x, y)} track ends, PIN_PITCH apart within left..right and
        as near their tracks as that allows. Returns {net: x} and {net: jog row}, rows counted from 0."""
        nets = sorted(ends, key=lambda net: ends[net][0])
        tracks = [ends[net][0] for net in nets]
        last = len(nets) - 1
        if nets and right - left < last * PIN_PITCH:
            raise ValueError(f"{len(nets)} pins do not fit between {left} and {right}")

        # least squares under the pitch
        blocks = []
        for index, x in enumerate(tracks):
            blocks.append([index, index, x - index * PIN_PITCH])
            while len(blocks) > 1 and blocks[-2][2] > blocks[-1][2]:
                second = blocks.pop()
                first = blocks[-1]
                size_first, size_second = first[1] - first[0] + 1, second[1] - second[0] + 1
                first[2] = (first[2] * size_first + second[2] * size_second) / (size_first + size_second)
                first[1] = second[1]
        places = []
        for low, high, value in blocks:
            value = snap(min(max(value, left), right - last * PIN_PITCH))
            places += [value + index * PIN_PITCH for index in range(low, high + 1)]

        # one pin per block on its track
        for low, high, _ in blocks:
            nearest = min(range(low, high + 1), key=lambda index: abs(tracks[index] - places[index]))
            delta = tracks[nearest] - places[nearest]
            first, final = places[low] + delta, places[high] + delta
            if (first >= left and final <= right and (low == 0 or first - places[low - 1] >= PIN_PITCH - 1e-6)
                    and (high == last or places[high + 1] - final >= PIN_PITCH - 1e-6)):
                for index in range(low, high + 1):
                    places[index] += delta
        places = [snap(place) for place in places]
        places = dict(zip(nets, places))
        leftward = [net for net in nets if places[net] < ends[net][0] - 0.001]
        rightward = [net for net in nets if places[net] > ends[net][0] + 0.001][::-1]
        rows = {}
        for movers in (leftward, rightward):
            rows.update({net: row for row, net in enumerate(movers)})
        return places, rows

    @classmethod
    def headroom(cls, ends, left, right, floor):
        """The lowest top edge that leaves room for the pin jogs above y = floor."""
        _, rows = cls.spread(ends, left, right)
        return floor + max(rows.values(), default=0) * TRACK_PITCH + PAD / 2

    def pins(self, ends, left, right, top, floor):
        """Carry each pin net from its track end (x, y) up to the top edge at its spread place. Tracks that
        must move jog sideways on met2, in rows from y = floor up."""
        places, rows = self.spread(ends, left, right)
        for net, place in places.items():
            x, y = ends[net]
            if net in rows:
                turn = snap(floor + rows[net] * TRACK_PITCH)
                if turn + PAD / 2 > top + 0.001:
                    raise ValueError(f"no room for the jog of {net} below the top edge")
                self.add(net, db.DBox(x - TRACK / 2, min(y, turn) - TRACK / 2, x + TRACK / 2, turn + TRACK / 2))
                self.jog(net, turn, x, place)
                y = turn
            self.pin(net, place, y, top)
        return places


# SCHEMATIC SIZES
# Device sizes are read from the leaf's own subcircuit, so that the layout
# follows every change of the schematic.
CELLS = Path(__file__).resolve().parent.parent / "cells"


def subcircuit(name):
    """Instances of cells/NAME.spice as {instance: (model, nodes, sizes)}."""
    text = (CELLS / f"{name}.spice").read_text()
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    values, devices = {}, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".param":
            for word in words[1:]:
                key, value = word.split("=")
                values[key] = float(value)
        elif words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            sizes = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=")
                    value = value.strip("{}")
                    sizes[key] = values[value] if value in values else float(value)
            devices[words[0]] = (nodes[-1], nodes[:-1], sizes)
    return devices


def ports(name):
    for line in (CELLS / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise ValueError(f"{name} has no .subckt line")


def chain(parts, start, end):
    """The res_high_po instances in series from net start to net end, in order."""
    pool = {name: nodes[:2] for name, (model, nodes, _) in parts.items() if model.endswith("res_high_po")}
    order, node = [], start
    while node != end:
        name = next(name for name, nodes in pool.items() if name not in order and node in nodes)
        order.append(name)
        first, second = pool[name]
        node = second if first == node else first
    return order


def other_resistors(parts, used):
    """The res_high_po instances that are not in used."""
    return [name for name, (model, _, _) in parts.items() if model.endswith("res_high_po") and name not in used]


def other_end(parts, instance, net):
    """The net at the other end of a two-terminal instance from net."""
    first, second = parts[instance][1][:2]
    if net not in (first, second):
        raise ValueError(f"{instance} does not reach {net}")
    return second if first == net else first


def matching(parts, *pairs):
    for one, other in pairs:
        if parts[one][2] != parts[other][2]:
            raise ValueError(f"{one} and {other} must match")


# CELLS AND FILES
def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def labels(cell):
    """Every label of a cell and its children: [(net, layer name, DPoint)]."""
    layout = cell.layout()
    found = []
    for name, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, name, db.DPoint(text.x * layout.dbu, text.y * layout.dbu)))
            shapes.next()
    return found


def save(layout, cell, folder):
    layout.write(str(folder / f"{cell.name}.gds"))


def finish(layout, cell, folder, frame):
    """Move the frame's corner to the origin and write folder/CELL.gds."""
    if frame.height() > MAX_HEIGHT + 0.001:
        raise ValueError(f"{cell.name} is {frame.height():.2f} um tall, above the {MAX_HEIGHT} um of the floorplan")
    xs = sorted(point.x for _, layer, point in labels(cell) if layer == "met2")
    if any(right - left < PIN_PITCH - 0.001 for left, right in zip(xs, xs[1:])):
        raise ValueError(f"{cell.name} has pins closer than {PIN_PITCH} um")
    shift = db.DTrans(-frame.left, -frame.bottom)
    cell.transform(shift)
    frame = frame.transformed(shift)
    folder.mkdir(parents=True, exist_ok=True)
    save(layout, cell, folder)
    return frame


# LEAF CELLS: FORWARD PATH
FORWARD_RING_GAP = 0.3  # um, guard ring to the devices inside
OUTER = 0.835  # um, an outer ptap ring side with its gap and implant
WELL_CLEAR = 0.4  # um, an nwell footprint to a ptap or nfet footprint
RES_CLEAR = 0.3  # um, rpm box to any diffusion footprint
FORWARD_TRACK = 0.46  # um, met2 track pitch, 0.32 pads 0.14 apart
SLOT = 0.5  # um, track pitch in the well gap of a pair


# STAGE PIECES
def cross_pair(cell, parts, first, second, x, y, finger=PAIR_FINGER):
    """Two pfets, each body on its source, cross-coupled in two split rows: first then second in the
    lower row, second then first in the upper. Returns the rows, the nets by role and the x of the gap
    between the runs."""
    matching(parts, (first, second))
    size = parts[first][2]
    count = fingers(size["w"], finger, multiple=4)
    (drain_a, gate_a, source_a, body_a), (drain_b, gate_b, source_b, body_b) = parts[first][1], parts[second][1]
    if body_a != source_a or body_b != source_b:
        raise ValueError("each pair device has its body on its source")
    run_a = (gate_a, run_regions(source_a, drain_a, count // 2))
    run_b = (gate_b, run_regions(source_b, drain_b, count // 2))
    below, above = [gate_a, source_a, source_b], [gate_b, drain_a, drain_b]
    rows = []
    for runs in ((run_a, run_b), (run_b, run_a)):
        rows.append(split_row(cell, x, y, "pfet", size["l"], size["w"] / count, runs, below, above))
        y = rows[-1]["box"].top
    wells = rows[0]["wells"]
    gap = snap((wells[0].right + wells[1].left) / 2)
    nets = {"gates": (gate_a, gate_b), "sources": (source_a, source_b), "drains": (drain_a, drain_b)}
    return rows, nets, gap


def pair_width(parts, first, finger=PAIR_FINGER):
    """Width of the rows of cross_pair: two runs, each with a dummy at both ends, WELL_GAP apart."""
    size = parts[first][2]
    gates = fingers(size["w"], finger, multiple=4) // 2 + 2
    return snap(2 * row_width(gates, size["l"], "pfet") + WELL_GAP)


def ring_width(parts, first, count):
    """Width of the ring of tail_stack with count fingers a row."""
    return snap(row_width(count, parts[first][2]["l"], "pfet") + 2 * (FORWARD_RING_GAP + (TAP + WELL) / 1000))


def tail_stack(cell, parts, first, second, x, y, count):
    """The two tails in rows A B B A of count fingers, with the filter capacitor on top, left aligned in one
    ntap ring whose footprint starts at (x, y). Bodies, and the capacitor's source and drain, are tied to the
    ring. Returns the rows, the capacitor and the ring."""
    matching(parts, (first, second))
    half = parts[first][2]["w"] / 2
    if not parts["xcbias"][1][0] == parts["xcbias"][1][2] == parts["xcbias"][1][3] == "vdd":
        raise ValueError("xcbias must have drain, source and body on vdd")
    margin = FORWARD_RING_GAP + (TAP + WELL) / 1000
    left, y = snap(x + margin), snap(y + margin)
    rows = []
    for instance in (first, second, second, first):
        if parts[instance][1][3] != "vdd":
            raise ValueError(f"{instance}: the tails sit in the vdd well")
        rows.append(Mos(cell, parts, instance, widest=half / count, width=half).place(left, y))
        y = rows[-1].box.top
    capacitor = Mos(cell, parts, "xcbias", widest=CAP_FINGER).place(left, y)
    inner = capacitor.box
    for row in rows:
        inner = inner + row.box
    ring = guard_ring(cell, inner, "ntap", gap=FORWARD_RING_GAP)
    bridge(cell, ring, rows + [capacitor])
    for bar in [row.body for row in rows] + [capacitor.body, capacitor.drain]:
        strap(cell, bar, ring["right"])
    return rows, capacitor, ring


def stack_height(parts, first, count):
    """Height of the ring of tail_stack."""
    scratch_layout, scratch = new_cell("scratch")
    return tail_stack(scratch, parts, first, first, 0, 0, count)[2]["box"].height()


def tail_tracks(tails, gap):
    """x of the met2 tracks over the tails, which draw no met2 of their own: pbias on the gate pads, the two
    ws nets beside it, then the second and the first drain net under the pair's gap slots."""
    gate = snap(tails[0].gate.center().x)
    xs = [gate, snap(gate + FORWARD_TRACK), snap(gate + 2 * FORWARD_TRACK), snap(gap - SLOT), gap]
    drain = tails[0].drain
    if xs[2] + FORWARD_TRACK > xs[3] or xs[4] + PAD / 2 > drain.right or xs[3] - PAD / 2 < drain.left:
        raise ValueError("the tail tracks do not fit over the drain bars")
    return xs


def rw_pair(wiring, parts, names, x, tails, xs, ring):
    """The Rw pair lying one over the other at the foot of the device column, rpm from x, ws heads on the left.
    Each ws net drops from its track over the tails to its head, the first track to the upper resistor, and the
    vdd heads on the right join the tails ring. Returns the two resistors."""
    matching(parts, names)
    cell = wiring.cell
    w, l = parts[names[0]][2]["w"], parts[names[0]][2]["l"]
    drawn = []
    for name, y, track_x in zip(names, (res_pitch(w, w), 0), xs):
        ws = other_end(parts, name, "vdd")
        resistor = res_high_po(cell, x, y, w, l, vertical=False)
        head = resistor["a"]
        if not head.left + PAD / 2 <= track_x <= head.right - PAD / 2:
            raise ValueError(f"the {ws} track misses its head")
        wiring.bars(ws, track_x, [mos.source for mos in tails if mos.nets["s"] == ws], low=snap(head.center().y))
        wiring.head(ws, head, x=track_x)
        drawn.append(resistor)
    heads = drawn[0]["b"] + drawn[1]["b"]
    shape(cell, "met1", heads.left, heads.bottom, heads.right, ring["bottom"].center().y)
    return drawn


def pbias_exit(wiring, tails, capacitor, gate_x, head):
    """The pbias track over the gate pads, and its exit to the left at the bias resistor's head."""
    net, y = tails[0].nets["g"], snap(head.center().y)
    wiring.bars(net, gate_x, [mos.gate for mos in tails] + [capacitor.gate], low=y, high=y)
    return wiring.land(net, gate_x, head, y)


def join_upper(wiring, rows, net, x):
    """The upper pair row's bar of net joined to the lower one's by a track at x beside the pair."""
    for row in rows:
        reach(wiring.cell, row[net], x)
    wiring.bars(net, x, [row[net] for row in rows])


def gate_ends(wiring, rows, nets, gap):
    """Tracks for the pair's gate nets up the well gap either side of its middle slot; returns their top ends."""
    ends = {}
    for net, x in zip(nets, (snap(gap - SLOT), snap(gap + SLOT))):
        ends[net] = (x, wiring.bars(net, x, [row[net] for row in rows])[1])
    return ends


def vdd_pin(wiring, nring, frame, x):
    """vdd from the tails ring's top right corner to a pin at x."""
    corner = (snap(nring["right"].center().x), snap(nring["top"].center().y))
    wiring.drop("vdd", *corner)
    wiring.jog("vdd", corner[1], corner[0], x, end=PAD / 2)
    wiring.pin("vdd", x, corner[1], frame.top)


# DIFFERENTIATOR
def draw_iso_differentiator(folder):
    name = "iso_differentiator"
    parts = subcircuit(name)
    layout, cell = new_cell(name)
    order = chain(parts, "in", "dif")
    others = other_resistors(parts, order)
    if len(others) != 1:
        raise ValueError(f"{name}: expected one resistor besides the chain, found {others}")
    vcm = other_end(parts, others[0], "dif")

    # serpentine from in at the bottom left, Rd last beside the dif head
    segments = resistors(cell, parts, order, 0, 0)
    in_head, dif_head = serpentine(cell, segments, start="b")
    low = dif_head.center().y < segments[-1]["box"].center().y
    rd = resistors(cell, parts, others, snap(segments[-1]["poly"].right + RES_SPACE), 0,
                   tops=None if low else segments[-1]["box"].top)[0]
    join_heads(cell, dif_head, rd["a" if low else "b"])
    vcm_head = rd["b" if low else "a"]

    drawn = segments + [rd]
    inner = drawn[0]["box"]
    for resistor in drawn:
        inner = inner + resistor["box"]
    ring = guard_ring(cell, inner, "ptap", gap=FORWARD_RING_GAP)
    psdm_fill(cell, drawn, **ring_lines(ring, "left", "bottom", "right", "top"))
    label_box(cell, "met1", ring["top"], "vss")
    frame = ring["box"]

    # pins on the top edge
    heads = [("in", in_head), ("dif", dif_head), (vcm, vcm_head)]
    wiring = Wiring(cell)
    for (net, head), x in zip(heads, spread_left([head.center().x for _, head in heads])):
        wiring.pin(net, x, wiring.land(net, x, head), frame.top)
    return finish(layout, cell, folder, frame)


# INPUT PAIR
def draw_iso_input_pair(folder):
    name = "iso_input_pair"
    parts = subcircuit(name)
    layout, cell = new_cell(name)
    size = {instance: parts[instance][2] for instance in parts}
    matching(parts, ("xrs_dif", "xrs_ref"), ("xrw_dif", "xrw_ref"))
    loads = {net: chain(parts, net, "vss") for net in ("pdif", "pref")}
    if len(loads["pdif"]) != len(loads["pref"]):
        raise ValueError("the two loads must have the same segments")
    matching(parts, *zip(loads["pdif"], loads["pref"]))
    ibp = [net for net in parts["xrbias"][1][:2] if net in ports(name)][0]
    if other_end(parts, "xrbias", ibp) != parts["xtail_dif"][1][1]:
        raise ValueError("the bias resistor feeds the tails' gates")
    bias_w, bias_l = size["xrbias"]["w"], size["xrbias"]["l"]
    load_w = size[loads["pdif"][0]]["w"]
    stacks = {net: [(size[part]["w"], size[part]["l"]) for part in loads[net][::-1]] for net in loads}
    load_height = max(sum(stacked(l) for _, l in stack[:-1]) + res_height(stack[-1][1]) for stack in stacks.values())

    # pair over the tails, whose drains must pass under the loads' top heads
    scratch_layout, scratch = new_cell("scratch")
    trial, nets, _ = cross_pair(scratch, parts, "xm_dif", "xm_ref", 0, 0)
    gate_a, gate_b = nets["gates"]
    source_a, source_b = nets["sources"]
    drain_a, drain_b = nets["drains"]
    well_bottom = trial[0]["wells"][0].bottom
    drain_top = max(row[drain_a].top for row in trial)
    head = (RES_RPM + RES_HEAD) / 1000

    def top_of(count):
        pair_y = snap(WELL_CLEAR + stack_height(parts, "xtail_dif", count) + WELL_GAP - well_bottom)
        return pair_y, snap_up(max(pair_y + trial[1]["box"].top, pair_y + drain_top + METAL_SPACE + head))

    # Tall tail fingers keep the tails' ring as narrow as the pair, as the leaf row has no width to spare.
    for count in finger_counts(size["xtail_dif"]["w"] / 2, TALL_FINGER):
        pair_y, height = top_of(count)
        if height + 2 * OUTER <= MAX_HEIGHT:
            break
    else:
        raise ValueError("the tails and the pair do not fit the floorplan's height")

    # column positions
    ca = snap(res_width(bias_w) / 2)
    device = snap(res_width(bias_w) + RES_CLEAR)
    pair = pair_width(parts, "xm_dif")
    column = max(pair, ring_width(parts, "xtail_dif", count))
    pair_left = snap(device + (column - pair) / 2)
    gap = snap(pair_left + pair / 2)
    near = snap(device + column + RES_CLEAR + res_width(load_w) / 2)
    far = snap(near + res_pitch(load_w, load_w))

    # loads from the top, Rw and Rs pairs from the foot of the same two columns
    feet = {near: ("xrw_dif", "xrs_ref"), far: ("xrw_ref", "xrs_dif")}
    drawn, foot = {}, {}
    for net, x in (("pref", near), ("pdif", far)):
        drawn[net] = res_stack(cell, x, snap(height - load_height), stacks[net])
        for lower, upper in zip(drawn[net], drawn[net][1:]):
            join_column(cell, lower, upper)
        foot[x] = res_stack(cell, x, 0, [(size[part]["w"], size[part]["l"]) for part in feet[x]])
        if drawn[net][0]["box"].bottom - foot[x][-1]["box"].top < RPM_SPACE:
            raise ValueError("the loads run into the Rs pair")
    ring = guard_ring(cell, db.DBox(0, 0, snap(far + res_width(load_w) / 2), height), "ptap", gap=FORWARD_RING_GAP)
    frame = ring["box"]
    label_box(cell, "met1", ring["top"], "vss")
    join_heads(cell, drawn["pref"][0]["a"], drawn["pdif"][0]["a"])
    strap(cell, drawn["pdif"][0]["a"], ring["right"])
    placed = [part for stack in list(drawn.values()) + list(foot.values()) for part in stack]
    psdm_fill(cell, placed, **ring_lines(ring, "bottom", "top", "right"))

    # bias resistor down from the top left corner
    bias = res_column(cell, ca, snap(height - res_height(bias_l)), bias_w, bias_l)
    psdm_fill(cell, [bias], **ring_lines(ring, "left", "bottom", "top"))

    # tails and pair
    tails, capacitor, nring = tail_stack(cell, parts, "xtail_dif", "xtail_ref", device, WELL_CLEAR, count)
    label_box(cell, "met1", nring["top"], "vdd")
    rows, _, pair_gap = cross_pair(cell, parts, "xm_dif", "xm_ref", pair_left, pair_y)
    xs = tail_tracks(tails, gap)
    if abs(pair_gap - gap) > 0.001:
        raise ValueError("pair misplaced")

    # Rw pair: vdd heads to the tails ring, ws heads to their tracks
    wiring = Wiring(cell)
    join_heads(cell, foot[near][0]["a"], foot[far][0]["a"])
    strap(cell, foot[near][0]["a"], nring["right"])

    # Every track over the tails spans them, so each jogs out below the tracks right of it: the ws nets on
    # the Rw heads at the top, then the source nets on the Rs heads at the bottom, left track lowest.
    footing = {part: resistor for x in feet for part, resistor in zip(feet[x], foot[x])}

    def jogs(names, tracks, end, bars):
        for index, (part, x) in enumerate(zip(names, tracks)):
            net = next(net for net in parts[part][1][:2] if net in bars)
            y = snap(footing[part][end].bottom + PAD / 2 + index * TRACK_PITCH)
            wiring.bars(net, x, bars[net], low=y)
            wiring.land(net, x, footing[part][end], y)

    ws = {mos.nets["s"]: [other.source for other in tails if other.nets["s"] == mos.nets["s"]] for mos in tails}
    jogs(("xrw_dif", "xrw_ref"), xs[1:3], "b", ws)
    mid = other_end(parts, "xrs_ref", source_b)
    if other_end(parts, "xrs_dif", mid) != source_a:
        raise ValueError("the Rs pair joins the two sources at mid")
    join_heads(cell, foot[near][1]["b"], foot[far][1]["b"])

    # source nets from the Rs heads up through the tails to the pair, then on to their pins
    drains = {net: [mos.drain for mos in tails if mos.nets["d"] == net] for net in (source_a, source_b)}
    drains[source_a] += [row[source_a] for row in rows]
    drains[source_b] += [rows[0][source_b]]
    jogs(("xrs_ref", "xrs_dif"), xs[3:5], "a", drains)
    join_upper(wiring, rows, source_b, snap(pair_left - RES_CLEAR))
    pbias_exit(wiring, tails, capacitor, xs[0], bias["a"])

    # drains out to the loads, which take their pins
    for net, x in ((drain_b, near), (drain_a, far)):
        bars = [row[net] for row in rows]
        for bar in bars:
            reach(cell, bar, x)
        low, _ = wiring.bars(net, x, bars)
        wiring.head(net, drawn[net][-1]["b"])
        wiring.pin(net, x, low, frame.top)

    # gate, source and bias pins spread along the top edge left of the loads
    ends = {ibp: wiring.head(ibp, bias["b"]),
            source_b: (snap(pair_left - RES_CLEAR), snap(rows[1][source_b].center().y)),
            source_a: (gap, snap(rows[1][source_a].center().y))}
    for net, x in zip((gate_a, gate_b), (snap(gap - SLOT), snap(gap + SLOT))):
        ends[net] = (x, wiring.bars(net, x, [row[net] for row in rows])[1])
    floor = snap(max(y for _, y in ends.values()) + PAD + METAL_SPACE)
    floor = max(floor, snap(rows[1]["box"].top + PAD / 2))
    wiring.pins(ends, TRACK, snap(near - PIN_PITCH), frame.top, floor)
    vdd_pin(wiring, nring, frame, snap(ring["right"].center().x))
    return finish(layout, cell, folder, frame)


# OUTPUT STAGE
def mirror_rows(cell, parts, diode, other, x, y):
    """The nmos mirror in rows of two fingers on one drain, a dummy at each end, one device a row in the order
    A B B A, and the diode's drain on the gate bar. Returns the rows, bottom up, and the nets (source, gate,
    other drain)."""
    matching(parts, (diode, other))
    size = parts[diode][2]
    (drain_a, gate, source, body_a), (drain_b, gate_b, source_b, body_b) = parts[diode][1], parts[other][1]
    if drain_a != gate or gate_b != gate or source_b != source or not body_a == body_b == source == "vss":
        raise ValueError("the mirror shares its gate, on the diode's drain, and has its sources on vss")
    count = fingers(size["w"], MIRROR_FINGER, multiple=4)
    _, order = common_centroid(drain_a, drain_b, count // 2)
    rows = []
    for drain in order:
        above = [gate] if drain == gate else [gate, drain]
        rows.append(matched_row(cell, x, y, "nfet", size["l"], size["w"] / count, [None, gate, gate, None],
                                [source, source, drain, source, source], below=[source], above=above))
        y = rows[-1]["box"].top
    return rows, (source, gate, drain_b)


def mirror_place(device, column, pair, width, stripe):
    """Right edge of the device column, left edge of the pair and left edge of the mirror, such that the two
    source tracks at the pair's gap pass between two of the mirror's stripes. The pair moves left from the
    right edge, and the column widens, only as far as that needs."""
    step = GRID / 1000
    for widen in range(int(round(stripe / step)) + 1):
        right = snap(device + column + widen * step)
        for shift in range(int(round(stripe / step)) + 1):
            pair_left = snap(right - pair - shift * step)
            if pair_left < device:
                break
            slot = pair_left + pair / 2 - SLOT / 2
            start = snap(slot - stripe / 2 - (SIDE + SD / 2) / 1000)
            left = snap(start - int((start - device) // stripe) * stripe)
            if left + width <= right + 0.001:
                return right, pair_left, left
    raise ValueError("no place for the mirror under the pair")


def draw_iso_output_stage(folder):
    name = "iso_output_stage"
    parts = subcircuit(name)
    layout, cell = new_cell(name)
    size = {instance: parts[instance][2] for instance in parts}
    pins = ports(name)
    ibp = next(net for part in parts if part.startswith("xrbias") for net in parts[part][1][:2] if net in pins)
    out = [net for net in parts["xrf"][1][:2] if net in pins][0]
    filter_chain = chain(parts, ibp, parts["xtail_ref"][1][1])
    if len(filter_chain) != 3 or len({size[part]["w"] for part in filter_chain} | {size["xrf"]["w"]}) != 1:
        raise ValueError("the bias filter must be three segments as wide as Rf")
    bias_w, rf_w = size[filter_chain[0]]["w"], size["xrf"]["w"]
    rw_w, rs_w = size["xrw_ref"]["w"], size["xrs"]["w"]

    # heights up the device column
    scratch_layout, scratch = new_cell("scratch")
    trial, _ = mirror_rows(scratch, parts, "xn_mir", "xn_out", 0, 0)
    mirror_width, mirror_height = trial[0]["box"].width(), trial[-1]["box"].top
    trial, _, _ = cross_pair(scratch, parts, "xm_ref", "xm_dif", 0, 0)
    pair_height = trial[1]["box"].top
    foot = snap(res_pitch(rw_w, rw_w) + res_width(rw_w) + RES_CLEAR)
    upper = 2 * WELL_CLEAR + mirror_height + pair_height
    for count in finger_counts(size["xtail_ref"]["w"] / 2, TAIL_FINGER):
        if foot + stack_height(parts, "xtail_ref", count) + upper + 2 * OUTER <= MAX_HEIGHT:
            break
    else:
        raise ValueError("the output stage does not fit the floorplan's height")

    # column positions, Rs right of the devices
    ca, cb = res_centres(0, [bias_w, rf_w])
    device = snap(cb + res_width(rf_w) / 2 + RES_CLEAR)
    pair = pair_width(parts, "xm_ref")
    column = max(pair, ring_width(parts, "xtail_ref", count), mirror_width)
    stripe = SD / 1000 + size["xn_mir"]["l"]
    if stripe / 2 - 0.13 - 0.14 < SLOT / 2 + PAD / 2:
        raise ValueError("the source tracks do not fit between the mirror's stripes")
    right, pair_left, mirror_left = mirror_place(device, column, pair, mirror_width, stripe)
    gap = snap(pair_left + pair / 2)
    rs_x = snap(right + RES_CLEAR + res_width(rs_w) / 2)

    # tails, mirror and pair stacked up the device column
    tails, capacitor, nring = tail_stack(cell, parts, "xtail_ref", "xtail_dif", device, foot, count)
    label_box(cell, "met1", nring["top"], "vdd")
    xs = tail_tracks(tails, gap)
    mirror, (source, gate, drain) = mirror_rows(cell, parts, "xn_mir", "xn_out", mirror_left,
                                                snap(nring["box"].top + WELL_CLEAR))
    rows, nets, pair_gap = cross_pair(cell, parts, "xm_ref", "xm_dif", pair_left,
                                      snap(mirror[-1]["box"].top + WELL_CLEAR))
    if abs(pair_gap - gap) > 0.001:
        raise ValueError("pair misplaced")
    gate_a, gate_b = nets["gates"]
    source_a, source_b = nets["sources"]
    drain_a, drain_b = nets["drains"]
    if drain_b != out or drain_a != gate or other_end(parts, "xrf", out) != gate:
        raise ValueError("the pair drives the mirror's diode and out, which Rf joins")

    # bias filter down the first column and up under Rf, whose foot the last segment must clear
    upper, lower, last = (size[part]["l"] for part in filter_chain)
    height = max(rows[-1]["box"].top, snap(res_height(upper) + stacked(lower)))
    base = snap(height - res_height(upper) - stacked(lower))
    rf = res_column(cell, cb, snap(height - res_height(size["xrf"]["l"])), rf_w, size["xrf"]["l"])
    if base + stacked(last) > rf["box"].bottom:
        raise ValueError("the bias filter's segments are too long for the columns")
    first = res_stack(cell, ca, base, [(bias_w, lower), (bias_w, upper)])
    join_column(cell, *first)
    bias = res_column(cell, cb, base, bias_w, last)
    rpm_gap(cell, bias, rf)
    join_heads(cell, first[0]["a"], bias["a"])
    filters = first + [bias]

    # outer ring and implants
    ring = guard_ring(cell, db.DBox(0, 0, snap(rs_x + res_width(rs_w) / 2), height), "ptap", gap=FORWARD_RING_GAP)
    frame = ring["box"]
    label_box(cell, "met1", ring["top"], "vss")
    psdm_fill(cell, filters + [rf], **ring_lines(ring, "left", "bottom", "top"))
    for row in mirror:
        strap(cell, row[source], ring["right"])

    # Rw pair at the foot under its tracks, clear of the filter column's rpm
    wiring = Wiring(cell)
    rw = rw_pair(wiring, parts, ("xrw_ref", "xrw_dif"), snap(device - RES_CLEAR + RPM_SPACE), tails, xs[1:3], nring)
    psdm_fill(cell, rw, **ring_lines(ring, "bottom"))

    # Rs upright beside the tails
    # Both source nets jog right to it, so the second one takes its foot, under the end of the first one's track.
    rs = res_column(cell, rs_x, snap(rw[0]["box"].top + RPM_SPACE), rs_w, size["xrs"]["l"])
    psdm_fill(cell, [rs], **ring_lines(ring, "right"))
    lowest = min(mos.drain.center().y for mos in tails if mos.nets["d"] == source_a)
    if rs["a"].center().y + PAD + METAL_SPACE > lowest:
        raise ValueError("the foot of Rs must lie below the first source track")

    # source nets from the Rs heads up through the tails and the mirror to the pair
    ends = {}
    for x, net, end in ((xs[3], source_b, "a"), (xs[4], source_a, "b")):
        if net not in parts["xrs"][1][:2]:
            raise ValueError(f"Rs must join {net}")
        bars = [mos.drain for mos in tails if mos.nets["d"] == net]
        bars += [rows[0][net]] if net == source_b else [row[net] for row in rows]
        _, high = wiring.bars(net, x, bars, low=snap(rs[end].center().y))
        wiring.land(net, x, rs[end])
        ends[net] = (x, high)
    join_x = snap(rows[0]["box"].right + RES_CLEAR)
    join_upper(wiring, rows, source_b, join_x)
    ends[source_b] = (join_x, snap(rows[1][source_b].center().y))
    pbias = pbias_exit(wiring, tails, capacitor, xs[0], bias["b"])

    # diode net on a track right of Rf
    mir_x = snap(device - 0.25)
    head = rf["a"]
    y = snap(head.center().y)
    shape(cell, "met1", head.right - 0.1, y - PAD / 2, mir_x, y + PAD / 2)
    wiring.drop(gate, mir_x, y)
    bars = [row[gate] for row in mirror] + [row[drain_a] for row in rows]
    for bar in bars:
        reach(cell, bar, mir_x)
    low, _ = wiring.bars(gate, mir_x, bars, low=y)
    if low - PAD / 2 < pbias + PAD / 2 + 0.14:
        raise ValueError("the diode track runs into the pbias exit")

    # out pin over Rf, joined at its top head
    out_x = snap(cb)
    if mir_x - out_x < FORWARD_TRACK:
        raise ValueError("no room for the diode track beside the out track")
    bars = [row[drain] for row in mirror if drain in row] + [row[drain_b] for row in rows]
    for bar in bars:
        if bar.bottom < rf["a"].top + 0.14 and bar.top > rf["a"].bottom - 0.14:
            raise ValueError("an out join runs into the foot of Rf")
        reach(cell, bar, out_x)
    low, _ = wiring.bars(out, out_x, bars)
    wiring.head(out, rf["b"], x=out_x)
    wiring.pin(out, out_x, low, frame.top)

    # pins, pair and sources between out and vdd
    ends.update(gate_ends(wiring, rows, (gate_a, gate_b), gap))
    floor = max(snap(max(y for _, y in ends.values()) + PAD + METAL_SPACE), snap(rows[1]["box"].top + PAD / 2))
    vdd_x = snap(ring["right"].center().x)
    wiring.pins(ends, snap(out_x + PIN_PITCH), snap(vdd_x - PIN_PITCH), frame.top, floor)
    ibp_x = min(first[1]["b"].center().x, snap(out_x - PIN_PITCH))
    wiring.pin(ibp, ibp_x, wiring.land(ibp, ibp_x, first[1]["b"]), frame.top)
    vdd_pin(wiring, nring, frame, vdd_x)
    return finish(layout, cell, folder, frame)


# LEAF CELLS: RESTORER
STUB = 0.26  # um, met2 stub from a matched row's stripe to its bar
RES_END_GAP = 0.28  # um, rpm end to a tap, which keeps RES_SPACE from the poly
NFET_GAP = 0.135  # um, ptap ring to an nfet footprint, 0.27 um from diffusion to tap
PFET_GAP = 0.125  # um, ntap ring to a pfet footprint, so that nsdm and psdm never overlap
SLIM_TAP = 0.25  # um, tap of a ring's left and right sides, one licon column with 40 nm beside it
ROW_GAP = 0.135  # um, slim ring side to a matched row, whose met1 bars reach its footprint's sides
TAP_SIDE = 0.375  # um, left or right side of a ptap ring with its implant
TAP_END = 0.535  # um, bottom or top side of a ptap ring with its implant
WELL_SIDE = 0.43  # um, left or right side of an ntap ring with its well
WELL_END = 0.59  # um, bottom or top side of an ntap ring with its well
RING_CLEAR = 0.1  # um, ptap ring footprint to an ntap ring footprint
NFET_EXTRA = 1.65  # um, a library nfet's height beyond its finger
FET_GAP = 0.4  # um, nfet to pfet footprints, for the nsdm spacing to the pfet's body tap
ISLAND_GAP = 0.505  # um, ptap ring to a pfet footprint inside it, for the 0.38 um psdm spacing


# LEVEL SHIFTER
def draw_iso_level_shift(folder):
    parts = subcircuit("iso_level_shift")
    layout, cell = new_cell("iso_level_shift")
    wiring = Wiring(cell)
    # One tall finger keeps the cell narrow, as the leaf row under the MIM array has no width to spare.
    follower = Mos(cell, parts, "xfollow", widest=TALL_FINGER)
    segments = chain(parts, follower.nets["s"], "vss")

    # sink segments
    span = sum(parts[name][2]["w"] for name in segments) + RES_SPACE * (len(segments) - 1)
    inner_width = max(follower.width + 2 * NFET_GAP, span + 2 * RES_SPACE)
    inner_left = TAP_SIDE
    placed = resistors(cell, parts, segments, snap(inner_left + (inner_width - span) / 2),
                       snap(TAP_END + RES_END_GAP))
    head, vss_head = serpentine(cell, placed)
    res_top = max(resistor["box"].top for resistor in placed)

    # follower over the heads
    follower.place(snap(inner_left + (inner_width - follower.width) / 2), res_top)
    source = follower.source
    head_to_bar(cell, head, source)

    # gate, source and drain tracks
    gate_x, gate_y = follower.pad()
    drain_x = follower.edge_drain()
    drain_y = follower.drain.center().y
    source_x, source_y = reach(cell, source, snap((gate_x + drain_x) / 2))
    ends = {follower.nets["g"]: wiring.drop(follower.nets["g"], gate_x, gate_y),
            follower.nets["s"]: wiring.drop(follower.nets["s"], source_x, source_y),
            follower.nets["d"]: wiring.drop(follower.nets["d"], drain_x, drain_y)}

    # ring and pins
    floor = snap(drain_y + PAD + METAL_SPACE)
    right = inner_left + inner_width + TAP_SIDE
    inner_top = max(follower.box.top + NFET_GAP, Wiring.headroom(ends, TRACK, right - TRACK, floor) - TAP_END)
    pring = guard_ring(cell, db.DBox(inner_left, TAP_END, inner_left + inner_width, inner_top),
                       "ptap", gap=0, side=SLIM_TAP)
    psdm_fill(cell, placed, top=res_top, **ring_lines(pring, "left", "bottom", "right"))
    tie_head(cell, vss_head, placed[-1]["box"], pring)
    label_box(cell, "met1", pring["bottom"], "vss")
    frame = pring["box"]
    wiring.pins(ends, frame.left + TRACK, frame.right - TRACK, frame.top, floor)
    return finish(layout, cell, folder, frame)


# SUPPLY FILTER
def filter_column(cell, outer, left, bottom):
    """The supply filter's two equal segments stacked in one column inside a ptap ring whose footprint starts at
    (left, bottom). The outer heads take net outer. Returns the two segments, the ring and the other net."""
    parts = subcircuit("iso_supply")
    names = sorted(parts)
    if len(names) != 2 or len({tuple(parts[name][1][:2]) for name in names}) != 1:
        raise ValueError("the filter must be two equal segments in parallel")
    matching(parts, tuple(names))
    width, length = parts[names[0]][2]["w"], parts[names[0]][2]["l"]
    inner = other_end(parts, names[0], outer)

    lower, upper = res_stack(cell, snap(left + OUTER + res_width(width) / 2), snap(bottom + OUTER),
                             [(width, length)] * 2)
    join_column(cell, lower, upper)
    ring = guard_ring(cell, lower["box"] + upper["box"], "ptap", gap=FORWARD_RING_GAP)
    psdm_fill(cell, [lower, upper], **ring_lines(ring, "left", "bottom", "right", "top"))
    return lower, upper, ring, inner


def draw_iso_supply(folder):
    layout, cell = new_cell("iso_supply")
    wiring = Wiring(cell)
    lower, upper, ring, inner = filter_column(cell, "vdd", 0, 0)
    label_box(cell, "met1", ring["bottom"], "vss")
    frame = ring["box"]

    # outer heads on a track up the right, the joined inner heads straight up the left
    centre = lower["a"].center().x
    right, left = snap(centre + PIN_PITCH / 2), snap(centre - PIN_PITCH / 2)
    wiring.track("vdd", right, [snap(lower["a"].center().y), snap(upper["b"].center().y)])
    wiring.pin("vdd", right, snap(upper["b"].center().y), frame.top)
    wiring.head(inner, lower["b"], x=left, y=snap(lower["b"].top - PAD / 2))
    wiring.pin(inner, left, snap(lower["b"].top - PAD / 2), frame.top)
    return finish(layout, cell, folder, frame)


# BIAS REFERENCES
def draw_iso_bias(folder):
    parts = subcircuit("iso_bias")
    layout, cell = new_cell("iso_bias")
    wiring = Wiring(cell)
    wide, narrow, sink = (Mos(cell, parts, name) for name in ("xp_ref", "xl_ref", "xn_ref"))
    # One tall finger keeps the cell narrow, as the leaf row under the MIM array has no width to spare.
    bypass = Mos(cell, parts, "xc_ibl", widest=TALL_FINGER)

    # pmos drains planned first, so that the nmos drain below can rise clear of them
    well_left = WELL_SIDE + PFET_GAP
    wide.at(well_left)
    narrow.at(well_left)
    bypass.at(well_left, mirror=True)
    taken = [wide.planned("drains", -1), narrow.planned("drains", -1)]

    # nmos diode at the bottom, so that the bottom edge is the vss ring
    sink.at(0)
    offset = sink.planned("drains", -1)
    low = TAP_SIDE + NFET_GAP + offset
    drain_x = free_x(taken, low, max(low, max(taken) + PIN_PITCH), low)
    sink.place(drain_x - offset, TAP_END + NFET_GAP)
    sink.tie_gate()
    pring = guard_ring(cell, db.DBox(TAP_SIDE, TAP_END, sink.box.right + NFET_GAP, sink.box.top + NFET_GAP),
                       "ptap", gap=0, side=SLIM_TAP)
    strap(cell, sink.source, pring["left"])
    label_box(cell, "met1", pring["bottom"], "vss")

    # pmos diodes above
    base = snap(pring["box"].top + RING_CLEAR)
    riser = sink.edge_drain()
    wide.place(y=base + WELL_END + PFET_GAP)
    narrow.place(y=wide.box.top)
    bypass.place(y=narrow.box.top)
    column = wide.box + narrow.box + bypass.box

    # drains straight up
    ends = {}
    for device in (wide, narrow, sink):
        net = device.nets["d"]
        ends[net] = wiring.drop(net, device.edge_drain(), device.drain.center().y)

    # bypass gate onto the ibl riser, which passes over it
    gate_x, gate_y = bypass.pad()
    riser_x = ends[narrow.nets["d"]][0]
    via(cell, gate_x, gate_y)
    wiring.jog(narrow.nets["d"], gate_y, gate_x, riser_x)

    # ntap ring around the pmos
    right = max(column.right + PFET_GAP, sink.box.right + NFET_GAP, riser + PAD)
    nring = guard_ring(cell, db.DBox(WELL_SIDE, base + WELL_END, right, column.top + PFET_GAP), "ntap", gap=0,
                       side=SLIM_TAP)
    bridge(cell, nring, (wide, narrow, bypass))
    for device in (wide, narrow):
        device.tie_gate()
        strap(cell, device.body, nring["left"])
    strap(cell, bypass.body, nring["left"])
    for bar in (bypass.source, bypass.drain):
        strap(cell, bar, nring["left"])
    quiet = wide.nets["s"]
    label_box(cell, "met1", nring["top"], quiet)

    # supply filter on top, its outer heads on the quiet rail
    # The rail's track drops onto the ntap ring left of the bias drains, and the raw supply's track rises
    # from the joined heads between the first two drains, so the drains pass the filter untouched.
    lower, upper, fring, raw = filter_column(cell, quiet, 0, snap(nring["box"].top + RING_CLEAR))
    drains = sorted(x for x, _ in ends.values())
    rail_x = snap(max(lower["a"].left + PAD / 2, drains[0] - PIN_PITCH))
    raw_x = snap((drains[0] + drains[1]) / 2)
    rail_top = snap(upper["b"].center().y)
    wiring.track(quiet, rail_x, [snap(nring["top"].center().y), snap(lower["a"].center().y), rail_top])
    raw_y = wiring.head(raw, lower["b"], x=raw_x, y=snap(lower["b"].top - PAD / 2))[1]
    ends.update({quiet: (rail_x, rail_top), raw: (raw_x, raw_y)})
    frame = nring["box"] + pring["box"] + fring["box"]
    floor = snap(rail_top + PAD + METAL_SPACE)
    frame.top = max(frame.top, snap(Wiring.headroom(ends, frame.left + TRACK, frame.right - TRACK, floor)))
    wiring.pins(ends, frame.left + TRACK, frame.right - TRACK, frame.top, floor)
    return finish(layout, cell, folder, frame)


# LOWPASS FOLLOWER
class Follower:
    """The lowpass follower with its init switch and inverter, as iso_lowpass and iso_replica both hold it.

    The nmos inverter, the run switch and the follower (in its own well, pad on the right) form one row in a
    ptap ring; the pmos inverter, the init switch and the current source (pad on the right) form one row in
    an ntap ring above. The inverters' pads line up, so that one track carries init through both rows."""

    def __init__(self, cell, parts, names):
        self.cell = cell
        source, follower, run, inverter_p, inverter_n, init = names
        self.inverter_p, self.init, self.source = (Mos(cell, parts, name) for name in (inverter_p, init, source))
        self.inverter_n, self.run = Mos(cell, parts, inverter_n), Mos(cell, parts, run)
        self.follower = Mos(cell, parts, follower, multiple=2)  # sources at both ends

        # columns
        left = WELL_SIDE + PFET_GAP
        self.inverter_p.at(left)
        self.init.at(self.inverter_p.x + self.inverter_p.width)
        self.source.at(self.init.x + self.init.width, mirror=True)
        self.inverter_n.at(0)
        self.inverter_n.at(self.inverter_p.planned("gate") - self.inverter_n.planned("gate"))
        if self.inverter_n.x < TAP_SIDE + NFET_GAP:
            raise ValueError("the nmos inverter does not fit under the pmos one")
        self.run.at(self.inverter_n.x + self.inverter_n.width)
        self.follower.at(self.run.x + self.run.width + FET_GAP, mirror=True)
        self.right = self.source.x + self.source.width
        self.inner_right = self.follower.x + self.follower.width + ISLAND_GAP

        # tracks
        self.init_x = self.inverter_p.planned("gate")
        self.invert_x = snap(max(self.inverter_n.planned("drains", -1), self.init_x + TRACK_PITCH))
        self.output_x = self.source.planned("drains", -1)
        self.gate_x = self.follower.planned("gate")
        self.bias_x = self.source.planned("gate")
        self.height = max(self.inverter_n.height, self.run.height, self.follower.height)

    def place_row(self, bottom):
        """The nmos row with the follower, tops aligned, the tallest starting at y = bottom."""
        top = snap(bottom + self.height)
        for device in (self.inverter_n, self.run, self.follower):
            device.place(y=top - device.height)
        cell = self.cell
        drain_to_gate(cell, self.inverter_n.drain, self.run)
        drain, other = self.run.drain, self.follower.drain
        shape(cell, "met1", drain.left, drain.bottom, other.right, other.top)
        return top

    def tie_sources(self, side, down=True):
        """Sources to a ring side, each straight down to the bottom side, or together sideways to the left one."""
        if down:
            for device in (self.inverter_n, self.run):
                bar = device.source
                shape(self.cell, "met1", bar.left, side.top - 0.1, bar.right, bar.top)
        else:
            bars = self.inverter_n.source + self.run.source
            shape(self.cell, "met1", side.left, bars.bottom, self.run.source.right, self.inverter_n.source.top)

    def place_pmos(self, y):
        for device in (self.inverter_p, self.init, self.source):
            device.place(y=y)
        cell = self.cell
        drain_to_gate(cell, self.inverter_p.drain, self.init)
        drain, other = self.init.drain, self.source.drain
        shape(cell, "met1", drain.left, drain.bottom, other.right, other.top)
        self.body = self.inverter_p.body + self.source.body
        shape(cell, "met1", self.body.left, self.body.bottom, self.body.right, self.body.top)
        return max(device.box.top for device in (self.inverter_p, self.init, self.source))

    def route(self, wiring, output_low):
        """init and initb tracks, the output track from y = output_low (a via already there) up to the
        source's drain, and vias on both gate pads."""
        cell = self.cell
        wiring.track(self.inverter_p.nets["g"], self.init_x, [self.inverter_n.pad()[1], self.inverter_p.pad()[1]])
        wiring.track(self.inverter_p.nets["d"], self.invert_x, [reach(cell, self.inverter_n.drain, self.invert_x)[1],
                                                                reach(cell, self.inverter_p.drain, self.invert_x)[1]])
        top = reach(cell, self.source.drain, self.output_x)[1]
        wiring.track(self.source.nets["d"], self.output_x, [output_low, top], vias=[top])
        wiring.drop(self.follower.nets["g"], *self.follower.pad())
        wiring.drop(self.source.nets["g"], *self.source.pad())
        return {self.inverter_p.nets["g"]: self.inverter_p.pad(), self.source.nets["d"]: (self.output_x, top),
                self.source.nets["g"]: self.source.pad()}

    def tie_body(self, ring_sides):
        strap(self.cell, self.body, ring_sides["left"])
        strap(self.cell, self.body, ring_sides["right"])


def draw_iso_lowpass(folder):
    parts = subcircuit("iso_lowpass")
    layout, cell = new_cell("iso_lowpass")
    wiring = Wiring(cell)
    core = Follower(cell, parts, ("xsource", "xm_fol", "xrun", "xinv_p", "xinv_n", "xinit"))

    # nmos row
    top = core.place_row(TAP_END + NFET_GAP)
    pring = guard_ring(cell, db.DBox(TAP_SIDE, TAP_END, core.inner_right, top + NFET_GAP), "ptap", gap=0, side=SLIM_TAP)
    core.tie_sources(pring["bottom"])
    label_box(cell, "met1", pring["bottom"], "vss")
    follower = core.follower
    low = wiring.drop(follower.nets["s"], *reach(cell, follower.source, core.output_x))[1]

    # pmos row
    base = max(pring["box"].top + RING_CLEAR, follower.box.top + WELL_GAP)
    row_top = core.place_pmos(snap(base + WELL_END + PFET_GAP))
    ends = core.route(wiring, low)
    ends[follower.nets["g"]] = follower.pad()

    # ring and pins
    output_y = ends[core.source.nets["d"]][1]
    floor = snap(output_y + PAD + METAL_SPACE)
    right = core.right + PFET_GAP + WELL_SIDE
    inner_top = max(row_top + PFET_GAP, Wiring.headroom(ends, TRACK, right - TRACK, floor) - WELL_END)
    nring = guard_ring(cell, db.DBox(WELL_SIDE, base + WELL_END, core.right + PFET_GAP, inner_top),
                       "ntap", gap=0, side=SLIM_TAP)
    bridge(cell, nring, (core.inverter_p, core.init, core.source))
    core.tie_body(nring)
    label_box(cell, "met1", nring["top"], "vdd")
    frame = pring["box"] + nring["box"]
    wiring.pins(ends, frame.left + TRACK, frame.right - TRACK, frame.top, floor)
    return finish(layout, cell, folder, frame)


# REPLICA
def draw_iso_replica(folder):
    parts = subcircuit("iso_replica")
    layout, cell = new_cell("iso_replica")
    wiring = Wiring(cell)
    core = Follower(cell, parts, ("xfol_source", "xfol", "xrun", "xinv_p", "xinv_n", "xinit"))
    load, shunt = (Mos(cell, parts, name) for name in ("xload", "xshunt"))
    # One tall finger keeps the cell narrow, as in the level shifter.
    follow = Mos(cell, parts, "xfollow", widest=TALL_FINGER)
    fvf_source, bias = Mos(cell, parts, "xsource_fvf"), Mos(cell, parts, "xsource")
    segments = chain(parts, load.nets["s"], "vss")
    isolation = other_resistors(parts, segments)[0]

    # columns and tracks
    # The fvf source is mirrored so that its pad meets the bias source's pad.
    left = WELL_SIDE + PFET_GAP
    fvf_source.at(left, mirror=True)
    bias.at(fvf_source.x + fvf_source.width)
    pads = (fvf_source.planned("gate"), bias.planned("gate"))
    ibp_x = free_x([core.init_x, core.output_x, core.gate_x, core.bias_x], *pads, pads[0])
    taken = [core.init_x, core.invert_x, core.output_x, core.gate_x, core.bias_x, ibp_x]
    fvf_x = free_x(taken, core.invert_x, core.gate_x, (core.invert_x + core.output_x) / 2, (TRACK_PITCH,))
    vcm_x = free_x(taken + [fvf_x], core.gate_x, core.right, (core.gate_x + core.bias_x) / 2)
    follow.at(0)
    follow.at(core.output_x - follow.planned("gate"))
    shunt.at(0)
    shunt.at(fvf_x - shunt.planned("gate"))
    load.at(0)
    load.at(core.gate_x - load.planned("drains", -1))

    # isolation resistor and load chain
    bottom = snap(TAP_END + RES_END_GAP)
    chained = resistors(cell, parts, segments, snap(TAP_SIDE + RES_SPACE + parts[isolation][2]["w"] + RES_SPACE),
                        bottom)
    head, vss_head = serpentine(cell, chained)
    res_top = max(resistor["box"].top for resistor in chained)
    resistor = resistors(cell, parts, [isolation], snap(TAP_SIDE + RES_SPACE), 0, tops=res_top)[0]
    held_x = snap(resistor["poly"].center().x)

    # nmos column
    load.place(y=res_top)
    shunt.place(y=load.box.top)
    follow.place(y=shunt.box.top)
    load.tie_gate()
    head_to_bar(cell, head, load.source)
    held = [shunt.drain, follow.source]
    shape(cell, "met1", min(held_x - PAD / 2, *(bar.left for bar in held)), shunt.drain.bottom,
          max(bar.right for bar in held), follow.source.top)
    row_top = core.place_row(follow.box.top)
    inner_right = max(core.inner_right, *(device.box.right + NFET_GAP for device in (load, shunt, follow)),
                      vcm_x + TRACK_PITCH)
    pring = guard_ring(cell, db.DBox(TAP_SIDE, TAP_END, inner_right, row_top + NFET_GAP), "ptap", gap=0, side=SLIM_TAP)
    psdm_fill(cell, chained, top=res_top, **ring_lines(pring, "left", "bottom", "right"))
    tie_head(cell, vss_head, chained[-1]["box"], pring)
    strap(cell, shunt.source, pring["left"])
    core.tie_sources(pring["left"], down=False)
    label_box(cell, "met1", pring["bottom"], "vss")

    # pmos rows
    # The upper row is aligned at the top, so that its pads and drains share their bands.
    base = max(pring["box"].top + RING_CLEAR, core.follower.box.top + WELL_GAP)
    lower_top = core.place_pmos(snap(base + WELL_END + PFET_GAP))
    upper_top = snap(lower_top + max(fvf_source.height, bias.height))
    for device in (fvf_source, bias):
        device.place(y=upper_top - device.height)
    gates = fvf_source.gate + bias.gate
    shape(cell, "met1", gates.left, gates.bottom, gates.right, gates.top)

    # tracks
    ends = core.route(wiring, follow.pad()[1])
    wiring.drop(follow.nets["g"], *follow.pad())
    wiring.drop(core.follower.nets["s"], *reach(cell, core.follower.source, core.output_x))
    wiring.track(load.nets["d"], core.gate_x, [reach(cell, load.drain, core.gate_x)[1],
                                               reach(cell, bias.drain, core.gate_x)[1]])
    wiring.track(shunt.nets["g"], fvf_x, [shunt.pad()[1], reach(cell, follow.drain, fvf_x)[1],
                                          reach(cell, fvf_source.drain, fvf_x)[1]])
    wiring.track(follow.nets["s"], held_x, [resistor["b"].center().y, shunt.drain.center().y])
    vcm = other_end(parts, isolation, follow.nets["s"])
    low = snap(resistor["a"].center().y)
    wiring.drop(vcm, held_x, low)
    wiring.jog(vcm, low, held_x, vcm_x)
    ends[vcm] = (vcm_x, low)
    ends[bias.nets["g"]] = wiring.drop(bias.nets["g"], ibp_x, fvf_source.pad()[1])

    # ring and pins
    floor = snap(bias.drain.center().y + PAD + METAL_SPACE)
    right = core.right + PFET_GAP + WELL_SIDE
    inner_top = max(upper_top + PFET_GAP, Wiring.headroom(ends, TRACK, right - TRACK, floor) - WELL_END)
    nring = guard_ring(cell, db.DBox(WELL_SIDE, base + WELL_END, core.right + PFET_GAP, inner_top),
                       "ntap", gap=0, side=SLIM_TAP)
    bridge(cell, nring, (core.inverter_p, core.init, core.source, fvf_source, bias))
    core.tie_body(nring)
    strap(cell, fvf_source.body, nring["left"])
    strap(cell, bias.body, nring["right"])
    label_box(cell, "met1", nring["top"], "vdd")
    frame = pring["box"] + nring["box"]
    wiring.pins(ends, frame.left + TRACK, frame.right - TRACK, frame.top, floor)
    return finish(layout, cell, folder, frame)


# BLR OTA
def draw_iso_blr_ota(folder):
    parts = subcircuit("iso_blr_ota")
    layout, cell = new_cell("iso_blr_ota")
    wiring = Wiring(cell)
    size = {name: parts[name][2] for name in parts}
    matching(parts, ("xm_ref", "xm_out"), ("xp_ref", "xp_out"))
    mir, vref, tail = parts["xm_ref"][1][:3]
    ota, out = parts["xm_out"][1][:2]
    bias, degeneration = parts["xtail"][1][1:3]
    segments = chain(parts, ota, mir)
    if len(segments) % 2:
        raise ValueError("Rg needs an even number of segments, so that both of its ends are at the top")
    extras = other_resistors(parts, segments)
    if len(extras) != 1 or set(parts[extras[0]][1][:2]) != {degeneration, "vss"}:
        raise ValueError("expected one tail resistor from the tail source to vss")
    degenerate = extras[0]
    pair, mirror = size["xm_ref"], size["xp_ref"]

    # matched rows, planned
    pair_units = fingers(pair["w"], multiple=4) // 2
    pair_gates, pair_regions = centroid_row(vref, out, pair_units, {vref: mir, out: ota}, tail)
    mirror_units = fingers(mirror["w"], multiple=4) // 2
    mirror_gates, mirror_regions = centroid_row(mir, ota, mirror_units, {mir: mir, ota: ota}, "vdd")
    mirror_gates = [None] + [mir] * (len(mirror_gates) - 2) + [None]
    pair_left, mirror_left = TAP_SIDE + ROW_GAP, WELL_SIDE + ROW_GAP
    pair_right = pair_left + row_width(len(pair_gates), pair["l"])
    mirror_right = mirror_left + row_width(len(mirror_gates), mirror["l"], "pfet")

    # tracks beside the rows
    last_stripe = max(pair_right - (SIDE + SD / 2) / 1000, mirror_right - (WELL + SD / 2) / 1000)
    ota_x = snap_up(last_stripe + STUB / 2 + METAL_SPACE + PAD / 2)
    mir_x, out_x, vref_x = (snap(ota_x + step * TRACK_PITCH) for step in (1, 2, 3))
    tail_x = snap(ota_x - 2 * TRACK_PITCH)

    # Rg and tail resistor
    bottom = snap(TAP_END + RES_END_GAP)
    placed = resistors(cell, parts, segments, snap(TAP_SIDE + RES_SPACE), bottom)
    first, last = serpentine(cell, placed)
    res_top = max(resistor["box"].top for resistor in placed)
    pad_offset = (SIDE + SD / 2) / 1000  # gate pad centre from a mirrored row's right edge
    inner_right = max(max(resistor["poly"].right for resistor in placed) + RES_SPACE + size[degenerate]["w"]
                      + RES_SPACE, vref_x + TRACK_PITCH + pad_offset + NFET_GAP)
    other = resistors(cell, parts, [degenerate], snap(inner_right - RES_SPACE - size[degenerate]["w"]), 0,
                      tops=res_top)[0]
    gap = other["box"].left - placed[-1]["box"].right
    if 0 < gap < RPM_SPACE:
        shape(cell, "rpm", placed[-1]["box"].right, other["box"].bottom, other["box"].left, other["box"].top)
    head = other["b"]  # the tail source end; vss takes the bottom head

    # tail rows
    # The rows are mirrored, so that their gate pads line up at the right end. They are no wider than the
    # resistors unless that would make the leaf taller than the floorplan allows.
    tail_width, tail_length = size["xtail"]["w"], size["xtail"]["l"]
    count = fingers(tail_width)
    finger = tail_width / count
    room = inner_right - TAP_SIDE - 2 * NFET_GAP
    above = (matched_height("nfet", pair["l"], pair["w"] / pair_units / 2, pair_gates, pair_regions, [out, tail],
                            [vref, mir, ota])
             + matched_height("pfet", mirror["l"], mirror["w"] / mirror_units / 2, mirror_gates, mirror_regions,
                              [mir, ota], ["vdd"])
             + NFET_GAP + TAP_END + RING_CLEAR + 2 * (WELL_END + PFET_GAP) + PIN_PITCH)
    rows_fit = int((MAX_HEIGHT - res_top - above) // (finger + NFET_EXTRA))
    divisors = [d for d in range(1, count + 1) if count % d == 0]
    per_row = max([d for d in divisors if row_width(d, tail_length) <= room] or [1])
    per_row = min([d for d in divisors if d >= per_row and count // d <= max(rows_fit, 1)] or [count])
    rows, y = [], res_top
    for _ in range(count // per_row):
        row = Mos(cell, parts, "xtail", widest=finger, width=snap(finger * per_row))  # the tail's own finger
        row.place(max(inner_right - NFET_GAP - row.width, pair_left), y, mirror=True)
        inner_right = max(inner_right, row.box.right + NFET_GAP)
        rows.append(row)
        y = row.box.top
    bias_x = rows[0].pad()[0]
    wso_x = snap(min(head.center().x, bias_x - TRACK_PITCH))
    if wso_x < mir_x + TRACK_PITCH or vref_x > bias_x - TRACK_PITCH:
        raise ValueError("the tracks beside the matched rows do not fit")

    # input pair
    pair_row = matched_row(cell, pair_left, y, "nfet", pair["l"], pair["w"] / pair_units / 2, pair_gates,
                           pair_regions, below=[out, tail], above=[vref, mir, ota])
    lower, upper = rows[-1].drain, pair_row[tail]
    shape(cell, "met1", max(lower.left, upper.left), lower.bottom, min(lower.right, upper.right), upper.top)
    pring = guard_ring(cell, db.DBox(TAP_SIDE, TAP_END, inner_right, pair_row["box"].top + NFET_GAP),
                       "ptap", gap=0, side=SLIM_TAP)
    psdm_fill(cell, placed, top=res_top, **ring_lines(pring, "left", "bottom", "right"))
    tie_head(cell, other["a"], other["box"], pring)
    label_box(cell, "met1", pring["bottom"], "vss")

    # pmos mirror
    base = pring["box"].top + RING_CLEAR
    mirror_row = matched_row(cell, mirror_left, base + WELL_END + PFET_GAP, "pfet", mirror["l"],
                             mirror["w"] / mirror_units / 2, mirror_gates, mirror_regions, below=[mir, ota],
                             above=["vdd"])
    floor = snap(mirror_row["box"].top + METAL_SPACE + PAD / 2)
    columns = {ota: (ota_x, 0), out: (out_x, 0), vref: (vref_x, 0), bias: (bias_x, 0)}
    headroom = Wiring.headroom(columns, TRACK, pring["box"].right - TRACK, floor)
    inner_top = max(mirror_row["box"].top + PFET_GAP, headroom - WELL_END)
    inner_right = max(mirror_row["box"].right + PFET_GAP,
                      mir_x + PAD / 2 + METAL_SPACE - (SLIM_TAP - STRIP / 1000) / 2)
    nring = guard_ring(cell, db.DBox(WELL_SIDE, base + WELL_END, inner_right, inner_top), "ntap", gap=0, side=SLIM_TAP)
    strap(cell, mirror_row["vdd"], nring["left"])
    label_box(cell, "met1", nring["top"], "vdd")

    # tracks
    # The ota track turns at the upper end of its head and the mir track at the lower end, so that neither
    # run crosses the other track when both heads lie to the left.
    for net, x, end, turn in ((ota, ota_x, first, first.top - PAD / 2), (mir, mir_x, last, last.bottom + PAD / 2)):
        heights = [reach(cell, pair_row[net], x)[1], reach(cell, mirror_row[net], x)[1]]
        turn = snap(turn)
        wiring.track(net, x, [turn] + heights, vias=heights)
        wiring.jog(net, turn, x, end.center().x)
        wiring.drop(net, snap(end.center().x), turn)
    for row in rows:
        reach(cell, row.drain, tail_x)
        reach(cell, row.source, wso_x)
    wiring.track(tail, tail_x, [row.drain.center().y for row in rows])
    wiring.track(degeneration, wso_x, [reach(cell, head, wso_x)[1]] + [row.source.center().y for row in rows])
    wiring.track(bias, bias_x, [row.pad()[1] for row in rows])
    ends = {ota: (ota_x, mirror_row[ota].center().y), bias: rows[-1].pad()}
    for net, x in ((out, out_x), (vref, vref_x)):
        ends[net] = wiring.drop(net, *reach(cell, pair_row[net], x))
    frame = pring["box"] + nring["box"]
    wiring.pins(ends, frame.left + TRACK, frame.right - TRACK, frame.top, floor)
    return finish(layout, cell, folder, frame)


# SLEW STAGE
def draw_iso_slew_stage(folder):
    parts = subcircuit("iso_slew_stage")
    layout, cell = new_cell("iso_slew_stage")
    wiring = Wiring(cell)
    limit, stage, load = (Mos(cell, parts, name) for name in ("xlimit", "xm_cs", "xload"))
    segments = chain(parts, load.nets["s"], "vss")

    # load resistors
    inner_left = TAP_SIDE
    placed = resistors(cell, parts, segments, snap(inner_left + RES_SPACE), snap(TAP_END + RES_END_GAP))
    head, vss_head = serpentine(cell, placed)
    res_top = max(resistor["box"].top for resistor in placed)

    # pmos columns
    # The stage is aligned right over the limiter, its pad at least a track pitch from the limiter's.
    well_left = WELL_SIDE + PFET_GAP
    limit.at(well_left)
    stage.at(well_left + max(limit.width - stage.width, TRACK_PITCH))
    output_x = stage.planned("drains", -1)

    # diode under the output track
    load.at(0)
    load.at(max(output_x - load.planned("drains", -1), inner_left + NFET_GAP))
    load.place(y=res_top)
    load.tie_gate()
    head_to_bar(cell, head, load.source)
    inner_right = max(load.box.right + NFET_GAP, placed[-1]["poly"].right + RES_SPACE)
    pring = guard_ring(cell, db.DBox(inner_left, TAP_END, inner_right, load.box.top + NFET_GAP),
                       "ptap", gap=0, side=SLIM_TAP)
    psdm_fill(cell, placed, top=res_top, **ring_lines(pring, "left", "bottom", "right"))
    tie_head(cell, vss_head, placed[-1]["box"], pring)
    label_box(cell, "met1", pring["bottom"], "vss")

    # pmos
    base = pring["box"].top + RING_CLEAR
    limit.place(y=snap(base + WELL_END + PFET_GAP))
    stage.place(y=limit.box.top)
    column = limit.box + stage.box
    gate_x, gate_y = limit.pad()
    stage_gate_x, stage_gate_y = stage.pad()
    drain_y = stage.drain.center().y
    ends = {limit.nets["g"]: (gate_x, gate_y), stage.nets["g"]: (stage_gate_x, stage_gate_y),
            stage.nets["d"]: (output_x, drain_y)}
    floor = snap(drain_y + PAD + METAL_SPACE)
    right = max(pring["box"].right, column.right + PFET_GAP + WELL_SIDE)
    inner_top = max(column.top + PFET_GAP, Wiring.headroom(ends, TRACK, right - TRACK, floor) - WELL_END)
    nring = guard_ring(cell, db.DBox(WELL_SIDE, base + WELL_END, column.right + PFET_GAP, inner_top),
                       "ntap", gap=0, side=SLIM_TAP)
    bridge(cell, nring, (limit, stage))
    for device in (limit, stage):
        strap(cell, device.body, nring["left" if device.nets["s"] == "vdd" else "right"])
    label_box(cell, "met1", nring["top"], "vdd")

    # tracks
    lim_low = reach(cell, limit.drain, stage_gate_x)
    lim_high = reach(cell, stage.source, stage_gate_x)
    wiring.track(limit.nets["d"], stage_gate_x, [lim_low[1], lim_high[1]])
    wiring.track(load.nets["d"], output_x, [load.drain.center().y, drain_y])
    wiring.drop(limit.nets["g"], gate_x, gate_y)
    wiring.drop(stage.nets["g"], stage_gate_x, stage_gate_y)
    frame = pring["box"] + nring["box"]
    wiring.pins(ends, frame.left + TRACK, frame.right - TRACK, frame.top, floor)
    return finish(layout, cell, folder, frame)


# MIM ARRAY
# Lengths in nm. The array is planned on a grid of unit sites, core columns 0 to C-1 and rows 0 to R-1,
# with the ring on columns -1 and C and rows -1 and R. The supply's decoupling units and the bypass units
# that face both ways between two nets fill the ring, and the other units fill the core.
GROUND = "vss"
SUPPLY = "vdd"
RISER = 0.2  # um, met2 from a switch's drain to its via2
PTAP_INSET = (RING_GAP + TAP + IMPLANT) / 1000  # um, ptap ring footprint to the box it surrounds
CROSS_PLATE = 1480  # capm to capm on two plates, for 1.2 um between plates (capm.2b)
CLEAR = 1340  # capm to unrelated met3 (Magic capm.11)
MET4_WIDE = 400  # met4 beside a wide met4
BAND = 500  # frame past a ring side without lanes
RAIL = 1000  # vss rail along the bottom, over the switch rings
LEAD = 2000  # met3 lead from a plate to its pin or switch
SIGNAL_INSET = 500  # signal lead and strap from the edges of their unit
TIE = 1000  # met4 tab from a unit to its via3, lane or bus
ARRAY_STUB = 640  # met3 pin
LANE = 300  # met4 lane beside a ring side
LANE_CLEAR = MET4_WIDE - MIM_TOP  # capm to a lane
LANE_PITCH = 680  # lanes whose via3 pads, nudged to one side, keep 0.3 um apart
LANE_STUB = 300  # met3 pin of a lane
EXT_INSET = 600  # plate extension from the side of its unit
TOP_ROOM = 150  # frame past the highest bus, as much as mim_array_area allows


def ring_sites(columns, rows, doors):
    """The ring from above the left door up, over the top, down the right side and back along the bottom."""
    chain = ([(-1, row) for row in range(rows + 1)] + [(column, rows) for column in range(columns + 1)]
             + [(columns, row) for row in range(rows - 1, -2, -1)]
             + [(column, -1) for column in range(columns - 1, -2, -1)])
    return [site for site in chain if site not in doors]


def beside(site, doors):
    """The next site to the right, past the doors of the bottom ring row."""
    column, row = site
    column += 1
    while row == -1 and (column, row) in doors:
        column += 1
    return column, row


def linked(sites, rows, first, second):
    """Whether a met4 bridge joins two neighbouring units. Units side by side in the top ring row meet on
    their bus above the array instead, so that the core's straps pass between any two of them."""
    if first not in sites or second not in sites:
        return False
    (top, _, dummy), (other, _, other_dummy) = sites[first], sites[second]
    return not dummy and not other_dummy and top == other and not first[1] == second[1] == rows


def spare_ties(sites, plates, columns, rows):
    """The gap that each spare site ties into: {site: (direction, line)}, on a side it shares with its own plate."""
    ties = {}
    for (column, row), (_, _, dummy) in sites.items():
        if not dummy:
            continue
        for direction, neighbour, line in (("down", (column, row - 1), ("row", row - 1, column)),
                                           ("up", (column, row + 1), ("row", row, column)),
                                           ("left", (column - 1, row), ("column", column - 1, row)),
                                           ("right", (column + 1, row), ("column", column, row))):
            if plates.get(neighbour) == GROUND:
                ties[(column, row)] = (direction, line)
                break
        else:
            raise ValueError(f"spare site {(column, row)} has no neighbour on its plate")
    return ties


def top_exits(sites, ties, columns, rows, signal):
    """A strap for every top net of the core but the signal units', up one gap line between columns to the top
    edge. It may pass any site, but never a bridge of another net or a dummy tie on its line.
    Returns {net: (line, row, column)}, or None when some net finds no free line."""
    core = {site: unit for site, unit in sites.items() if 0 <= site[0] < columns and 0 <= site[1] < rows}
    candidates = {}
    for (column, row), (top, bottom, dummy) in core.items():
        if dummy or (top, bottom) in signal:
            continue
        options = candidates.setdefault(top, [])
        for line in (column - 1, column):
            if all(not (linked(sites, rows, (line, r), (line + 1, r)) and sites[(line, r)][0] != top)
                   and ("column", line, r) not in ties for r in range(row + 1, rows + 1)):
                options.append((line, row, column))
    # Nets with the fewest lines choose first, each the line that the others want least.
    lines = {net: {option[0] for option in options} for net, options in candidates.items()}
    chosen = {}
    for net in sorted(candidates, key=lambda net: (len(lines[net]), net)):
        free = [option for option in candidates[net] if all(option[0] != other[0] for other in chosen.values())]
        if not free:
            return None
        chosen[net] = min(free, key=lambda option: (
            sum(option[0] in lines[other] for other in lines if other not in chosen and other != net),
            rows - option[1], option))
    return chosen


def runs_along(sites, line):
    """Runs of equal real units along a list of sites: [(top, bottom, [sites])]."""
    runs, previous = [], None
    for site in line:
        unit = sites.get(site)
        if unit is None or unit[2]:
            previous = None
            continue
        if previous is not None and runs[-1][:2] == unit[:2]:
            runs[-1][2].append(site)
        else:
            runs.append((unit[0], unit[1], [site]))
        previous = site
    return runs


def away_runs(sites, rows, column):
    """The runs of a ring side whose top plate does not reach the top ring row."""
    runs = runs_along(sites, [(column, row) for row in range(rows)])
    return [run for run in runs if not linked(sites, rows, run[2][-1], (column, rows))]


def mim_plan(devices):
    """Sites of every unit and dummy, the doors in the ring, the core's exits and the gaps between columns and rows."""
    caps, switches = [], {}
    for name, (model, nodes, sizes) in devices.items():
        if model.endswith("cap_mim_m3_1"):
            caps.append((nodes[0], nodes[1], nm(sizes["w"]), nm(sizes["l"])))
        elif model.endswith("nfet_01v8"):
            switches[nodes[0]] = name
    units = {(w, l) for _, _, w, l in caps}
    if len(units) != 1:
        raise ValueError(f"the array needs one unit size, not {sorted(units)}")
    width, length = units.pop()

    faces = {(top, bottom) for top, bottom, _, _ in caps}

    def ringed(top, bottom):
        return (top, bottom) == (SUPPLY, GROUND) or (bottom, top) in faces and GROUND not in (top, bottom)
    ring = [(top, bottom) for top, bottom, _, _ in caps if ringed(top, bottom)]
    caps = [cap for cap in caps if not ringed(cap[0], cap[1])]

    signal = [(top, bottom) for top, bottom, _, _ in caps if bottom != GROUND and bottom not in switches]
    coded, fixed = {}, {}
    for top, bottom, _, _ in caps:
        if bottom in switches:
            coded.setdefault(bottom, []).append(top)
        elif bottom == GROUND:
            fixed[top] = fixed.get(top, 0) + 1

    # coded bits, one block of whole columns each in the bottom rows
    side = math.isqrt(len(caps) - 1) + 1
    rows_coded = math.gcd(*(len(tops) for tops in coded.values())) if coded else 1
    while rows_coded > side:
        rows_coded = max(divisor for divisor in range(1, rows_coded) if rows_coded % divisor == 0)
    rows_coded = max(rows_coded, len(signal))
    widths = {bottom: -(-len(tops) // rows_coded) for bottom, tops in coded.items()}
    used = sum(widths.values())

    # The bit order with the smallest spread of the bit centroids about the middle of the block.
    def spread(order):
        left, worst = 0, 0.0
        for bottom in order:
            worst = max(worst, abs(left + (widths[bottom] - used) / 2))
            left += widths[bottom]
        return worst
    bits = min(itertools.permutations(sorted(coded)), key=spread) if coded else ()

    # The array is kept a little taller than wide, as the shaper's outline is 100 by 110 um.
    columns = max(1 + used, math.isqrt(len(caps) * 100 // 110))
    extra = columns - 1 - used
    rows = rows_coded
    while (rows_coded - len(signal)) + extra * rows_coded + columns * (rows - rows_coded) < sum(fixed.values()):
        rows += 1

    placed, blocks, holes = {}, {}, {}
    for row, (top, bottom) in enumerate(signal):
        placed[(0, row)] = (top, bottom, False)
    column = 1 + extra
    for bottom in bits:
        tops = coded[bottom]
        blocks[bottom] = list(range(column, column + widths[bottom]))
        for index, top in enumerate(tops):
            placed[(column + index // rows_coded, index % rows_coded)] = (top, bottom, False)
        # A block that its bit does not fill keeps its plate over the empty sites.
        for index in range(len(tops), widths[bottom] * rows_coded):
            holes[(column + index // rows_coded, index % rows_coded)] = bottom
        column += widths[bottom]

    # doors
    doors = {}
    for bottom in bits:
        doors[(blocks[bottom][len(blocks[bottom]) // 2], -1)] = bottom
    for row, (_, bottom) in enumerate(signal):
        doors[(-1, row)] = bottom

    # Bypass units run clockwise from the left door, smaller groups first and each direction in one run;
    # decoupling units run back from the bottom-left corner, where their plate meets the vss rail.
    chain = ring_sites(columns, rows, doors)
    decoupling = [unit for unit in ring if unit[1] == GROUND]
    bypass = sorted((unit for unit in ring if unit[1] != GROUND),
                    key=lambda unit: (sum(set(other) == set(unit) for other in ring), sorted(unit), unit))
    if len(ring) > len(chain):
        raise ValueError(f"{len(ring)} ring units for {len(chain)} ring sites")
    for site, (top, bottom) in zip(chain, bypass):
        placed[site] = (top, bottom, False)
    for site, (top, bottom) in zip(chain[::-1], decoupling):
        placed[site] = (top, bottom, False)
    for site in chain:
        placed.setdefault(site, (GROUND, GROUND, True))

    # The fixed units follow one serpentine through the free sites, so that every top net stays one
    # connected patch. Below the first full row only the columns left of the coded bits are free, and the
    # last of those rows runs right to left to meet the full rows at column 0.
    order = []
    for row in range(rows):
        span = [column for column in range(columns if row >= rows_coded else 1 + extra)
                if (column, row) not in placed]
        if (row - rows_coded) % 2:
            span.reverse()
        order += [(column, row) for column in span]

    # The shared bank comes first. The other banks take the first order, smaller ones first, in which every
    # core net finds a line of its own, as a full top row of one bank leaves only the two outer lines free.
    shared = {top for tops in coded.values() for top in tops}
    nets = sorted(fixed, key=lambda top: (top not in shared, fixed[top], top))
    first = [top for top in nets if top in shared]
    for rest in itertools.permutations([top for top in nets if top not in shared]):
        queue = [top for top in first + list(rest) for _ in range(fixed[top])]
        sites = dict(placed)
        for site in order:
            sites[site] = (queue.pop(0), GROUND, False) if queue else (GROUND, GROUND, True)
        plates = {site: bottom for site, (_, bottom, _) in sites.items()}
        plates.update(holes)
        ties = spare_ties(sites, plates, columns, rows)
        exits = top_exits(sites, {line for _, line in ties.values()}, columns, rows, signal)
        if exits is not None:
            break
    else:
        raise ValueError("no order of the banks gives every core net a free way out")

    # gaps
    column_gap = {column: MIM_SPACE for column in range(-1, columns)}
    row_gap = {row: MIM_SPACE for row in range(-1, rows)}
    for (column, row), here in plates.items():
        right, up = plates.get((column + 1, row)), plates.get((column, row + 1))
        if right is not None and right != here:
            column_gap[column] = CROSS_PLATE
        if up is not None and up != here:
            row_gap[row] = CROSS_PLATE
    for (column, row), here in plates.items():
        for step in (1, -1):
            other = plates.get((column + 1, row + step))
            if other is not None and other != here and \
                    column_gap[column] == MIM_SPACE and row_gap[row if step == 1 else row - 1] == MIM_SPACE:
                column_gap[column] = CROSS_PLATE

    # Nets of side runs whose top plate stays below the top ring row climb met4 lanes beside the ring.
    lanes = {"left": away_runs(sites, rows, -1), "right": away_runs(sites, rows, columns)}
    margins = {side: LANE_CLEAR + LANE + (len(runs) - 1) * LANE_PITCH if runs else BAND
               for side, runs in lanes.items()}
    x = {-1: margins["left"]}
    for column in range(-1, columns):
        x[column + 1] = x[column] + width + column_gap[column]
    y = {-1: RAIL + MIM_PLATE}
    for row in range(-1, rows):
        y[row + 1] = y[row] + length + row_gap[row]
    return {
        "width": width, "length": length, "columns": columns, "rows": rows, "sites": sites, "holes": holes,
        "plates": plates, "doors": doors, "signal": signal, "switches": switches, "x": x, "y": y,
        "column_gap": column_gap, "row_gap": row_gap, "ties": ties, "exits": exits, "lanes": lanes,
        "margins": margins,
    }


def check_connected(sites, rows, doors):
    """Every top net of the real units must be one patch of bridged met4, the top ring row's bus included."""
    parent = {site: site for site, (_, _, dummy) in sites.items() if not dummy}

    def root(site):
        while parent[site] != site:
            parent[site] = parent[parent[site]]
            site = parent[site]
        return site
    top_row = {}
    for site in parent:
        if site[1] == rows:
            top_row.setdefault(sites[site][0], []).append(site)
        for neighbour in (beside(site, doors), (site[0], site[1] + 1)):
            if linked(sites, rows, site, neighbour):
                parent[root(neighbour)] = root(site)
    for group in top_row.values():
        for site in group[1:]:
            parent[root(site)] = root(group[0])
    patches = {}
    for site in parent:
        patches.setdefault(sites[site][0], set()).add(root(site))
    broken = [net for net, roots in patches.items() if len(roots) > 1]
    if broken:
        raise ValueError(f"top nets {broken} fall apart into separate patches")


def dummy_tie(cell, capm, direction, gap):
    """via3 from a dummy's met4 down to its own plate, in the middle of a gap on one side."""
    centre_x, centre_y = capm.center().x // GRID * GRID, capm.center().y // GRID * GRID
    near, far = gap // 2 - 100, gap // 2 + 100
    if direction == "down":
        via3 = db.Box(centre_x - 100, capm.bottom - far, centre_x + 100, capm.bottom - near)
        tab = db.Box(centre_x - TIE // 2, via3.bottom - 65, centre_x + TIE // 2, capm.bottom + MIM_TOP + 10)
    elif direction == "up":
        via3 = db.Box(centre_x - 100, capm.top + near, centre_x + 100, capm.top + far)
        tab = db.Box(centre_x - TIE // 2, capm.top - MIM_TOP - 10, centre_x + TIE // 2, via3.top + 65)
    elif direction == "left":
        via3 = db.Box(capm.left - far, centre_y - 100, capm.left - near, centre_y + 100)
        tab = db.Box(via3.left - 65, centre_y - TIE // 2, capm.left + MIM_TOP + 10, centre_y + TIE // 2)
    else:
        via3 = db.Box(capm.right + near, centre_y - 100, capm.right + far, centre_y + 100)
        tab = db.Box(capm.right - MIM_TOP - 10, centre_y - TIE // 2, via3.right + 65, centre_y + TIE // 2)
    draw(cell, "via3", via3)
    draw(cell, "met4", tab)


def via3(cell, x, y):
    """One via3 centred at (x, y) nm with bare enclosures, for wires whose own metal gives the area."""
    _, size, _, enclosure = CUTS["met3"]
    hole = draw(cell, "via3", db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    for layer in ("met3", "met4"):
        draw(cell, layer, hole.enlarged(enclosure, enclosure))


def draw_mim_array(folder, name, devices):
    plan = mim_plan(devices)
    sites, doors, x, y = plan["sites"], plan["doors"], plan["x"], plan["y"]
    plates = plan["plates"]
    columns, rows = plan["columns"], plan["rows"]
    check_connected(sites, rows, doors)
    layout, cell = new_cell(name)
    width, length = plan["width"], plan["length"]

    def capm(site):
        column, row = site
        return db.Box(x[column], y[row], x[column] + width, y[row] + length)

    # units
    for site in sites:
        box = capm(site)
        mim(cell, box.left, box.bottom, width, length)

    # plates
    for (column, row), bottom in plates.items():
        here = capm((column, row))
        right, up = (column + 1, row), (column, row + 1)
        draw(cell, "met3", here.enlarged(MIM_PLATE, MIM_PLATE))
        if plates.get(right) == bottom:
            draw(cell, "met3", db.Box(here.right, here.bottom - MIM_PLATE, capm(right).left, here.top + MIM_PLATE))
        if plates.get(up) == bottom:
            draw(cell, "met3", db.Box(here.left - MIM_PLATE, here.top, here.right + MIM_PLATE, capm(up).bottom))

    # An inner corner is filled when three or four sites around it share one plate, as KLayout's capm.2b
    # reads the open notch of an L-shaped plate as two plates 1 um apart.
    for column in range(-1, columns):
        for row in range(-1, rows):
            square = [(column, row), (column + 1, row), (column, row + 1), (column + 1, row + 1)]
            present = {plates[site] for site in square if site in plates}
            if sum(site in plates for site in square) >= 3 and len(present) == 1:
                draw(cell, "met3", db.Box(x[column] + width, y[row] + length, x[column + 1], y[row + 1]))

    # top bridges, over the doors of the bottom ring row
    for site in sites:
        here = capm(site).enlarged(-MIM_TOP, -MIM_TOP)
        right, up = beside(site, doors), (site[0], site[1] + 1)
        corner = (site[0] + 1, site[1] + 1)
        if linked(sites, rows, site, right):
            draw(cell, "met4", db.Box(here.right, here.bottom, capm(right).left + MIM_TOP, here.top))
        if linked(sites, rows, site, up):
            draw(cell, "met4", db.Box(here.left, here.top, here.right, capm(up).bottom + MIM_TOP))
        if right == (site[0] + 1, site[1]) and all(linked(sites, rows, site, other) for other in (right, up)) \
                and linked(sites, rows, right, corner):
            draw(cell, "met4", db.Box(here.right, here.top, capm(corner).left + MIM_TOP,
                                      capm(corner).bottom + MIM_TOP))

    # dummy ties
    for site, (direction, line) in plan["ties"].items():
        gap = plan["row_gap" if line[0] == "row" else "column_gap"][line[1]]
        dummy_tie(cell, capm(site), direction, gap)

    # The core's straps end on via3 at pin_y, where their met3 keeps CLEAR from the top ring row, and the
    # buses of that row run above them. Every top pin is a met3 stub up to the top edge.
    _, cut, _, enclosure = CUTS["met3"]
    pad = cut + 2 * enclosure
    nudge = (pad - LANE) // 2
    space = METALS["met4"][1]
    ring_top = y[rows] + length
    pin_y = ring_top + CLEAR + pad // 2
    tops = runs_along(sites, [(column, rows) for column in range(-1, columns + 1)])
    bus_base = pin_y + pad // 2 + space
    outer_top = bus_base + len(tops) * (pad + space) - space + TOP_ROOM
    outer_left = x[-1] - plan["margins"]["left"]
    outer_right = x[columns] + width + plan["margins"]["right"]
    pins = {}

    def stub(net, box):
        pins[net] = db.Box(box.left, outer_top - ARRAY_STUB, box.right, outer_top)
        return draw(cell, "met3", box)

    # core straps
    for net, (line, start, unit) in plan["exits"].items():
        gap = plan["column_gap"][line]
        half = min(1000, gap + 2 * MIM_TOP - 2 * MET4_WIDE) // 20 * 10
        centre = x[line] + width + gap // 2
        inner = capm((unit, start)).enlarged(-MIM_TOP, -MIM_TOP)
        low, high = (inner.right - 10, centre + half) if unit == line else (centre - half, inner.left + 10)
        draw(cell, "met4", db.Box(low, inner.top - TIE, high, inner.top))
        draw(cell, "met4", db.Box(centre - half, inner.top - TIE, centre + half, pin_y + pad // 2))
        via3(cell, centre, pin_y)
        stub(net, db.Box(centre - ARRAY_STUB // 2, pin_y - pad // 2, centre + ARRAY_STUB // 2, outer_top))

    # Each run of the top ring row carries its bottom net up as a plate extension on the side that faces
    # the run of its reverse units, and joins its top plates on a bus that ends on that run's extension.
    extensions = {}
    for index, (top, bottom, span) in enumerate(tops):
        partners = [other for other, run in enumerate(tops) if run[:2] == (bottom, top)]
        if not partners:
            raise ValueError(f"the {top} and {bottom} run of the top ring row has no reverse run")
        box = capm(span[-1] if partners[0] > index else span[0])
        left = box.right - EXT_INSET - ARRAY_STUB if partners[0] > index else box.left + EXT_INSET
        extensions[bottom] = stub(bottom, db.Box(left, box.top + MIM_PLATE - 10, left + ARRAY_STUB, outer_top))
    buses, tabs = [], []
    for level, (top, _, span) in enumerate(tops):
        low = bus_base + level * (pad + space)
        end = extensions[top].center().x // GRID * GRID
        via3(cell, end, low + pad // 2)
        centres = [capm(site).center().x // GRID * GRID for site in span]
        for centre in centres:
            tabs.append((db.Box(centre - TIE // 2, ring_top - MIM_TOP - 10, centre + TIE // 2, low + pad), level))
            draw(cell, "met4", tabs[-1][0])
        bus = db.Box(min(centres) - TIE // 2, low, max(centres) + TIE // 2, low + pad) + \
            db.Box(end - pad // 2, low, end + pad // 2, low + pad)
        buses.append((draw(cell, "met4", bus), level))
    for tab, level in tabs:
        for bus, other in buses:
            if other < level and tab.left < bus.right + space and bus.left < tab.right + space:
                raise ValueError(f"a tab of the top ring row at {tab} crosses a lower bus")

    # Left lanes: the inner one joins the upper run's top plate to the lower run's plate, the outer one the
    # lower run's top plate to the upper run's plate, passing under the inner lane's foot. A via3 pad beside
    # a top plate of another net is nudged outward, the others toward the array.
    def climb(net, centre, plate_site, plate_nudge, top_site):
        plate, head = capm(plate_site), capm(top_site)
        plate_y = plate.top + MIM_PLATE - pad // 2
        via3(cell, centre + plate_nudge, plate_y)
        draw(cell, "met3", db.Box(centre + plate_nudge - pad // 2, plate_y - pad // 2, plate.left,
                                  plate.top + MIM_PLATE))
        draw(cell, "met4", db.Box(centre - LANE // 2, head.bottom + MIM_TOP, head.left + MIM_TOP + 10,
                                  head.bottom + MIM_TOP + TIE))
        draw(cell, "met4", db.Box(centre - LANE // 2, min(plate_y - pad // 2, head.bottom + MIM_TOP),
                                  centre + LANE // 2, pin_y + pad // 2))
        via3(cell, centre + nudge, pin_y)
        stub(net, db.Box(centre + nudge - LANE_STUB // 2, pin_y - pad // 2, centre + nudge + LANE_STUB // 2,
                         outer_top))

    runs = plan["lanes"]["left"]
    if runs:
        if len(runs) != 2 or runs[0][:2] != runs[1][:2][::-1]:
            raise ValueError("the left lanes need one run of each direction of a bypass group")
        (lower_top, _, lower), (upper_top, _, upper) = runs
        inner = x[-1] - LANE_CLEAR - LANE // 2
        climb(upper_top, inner, lower[-1], -nudge, upper[0])
        climb(lower_top, inner - LANE_PITCH, upper[-1], nudge, lower[0])

    # right lane: the decoupling run's top plate, whose plate reaches the rail through the corner
    for top, bottom, span in plan["lanes"]["right"]:
        if bottom != GROUND or span[0] != (columns, 0) or len(plan["lanes"]["right"]) > 1:
            raise ValueError(f"the {top} run on the right side has no way to the rail")
        summit = capm(span[-1])
        centre = summit.right + LANE_CLEAR + LANE // 2
        draw(cell, "met4", db.Box(summit.right - MIM_TOP - 10, summit.top - MIM_TOP - TIE, centre + LANE // 2,
                                  summit.top - MIM_TOP))
        draw(cell, "met4", db.Box(centre - LANE // 2, summit.top - MIM_TOP - TIE, centre + LANE // 2,
                                  pin_y + pad // 2))
        via3(cell, centre - nudge, pin_y)
        stub(top, db.Box(centre - nudge - LANE_STUB // 2, pin_y - pad // 2, centre - nudge + LANE_STUB // 2,
                         outer_top))

    # signal units out through the left doors
    for row, (top, bottom) in enumerate(plan["signal"]):
        here = capm((0, row))
        lead = db.Box(outer_left, here.bottom + SIGNAL_INSET, here.left, here.bottom + SIGNAL_INSET + LEAD)
        centre = here.top - SIGNAL_INSET - LEAD // 2
        pin = db.Box(outer_left, centre - ARRAY_STUB // 2, outer_left + 390, centre + ARRAY_STUB // 2)
        below = capm((-1, row - 1)).top if (-1, row - 1) in sites else None
        above = capm((-1, row + 1)).bottom if (-1, row + 1) in sites else None
        if (below is not None and lead.bottom < below + CLEAR) or (above is not None and pin.top > above - CLEAR):
            raise ValueError(f"the {bottom} and {top} pins are too close to the ring")
        pins[bottom] = draw(cell, "met3", lead)
        draw(cell, "met4", db.Box(outer_left + 10, centre - LEAD // 2, here.left + MIM_TOP + 10,
                                  centre + LEAD // 2))
        via(cell, (outer_left + 200) / 1000, centre / 1000, "met3", "met4")
        pins[top] = draw(cell, "met3", pin)

    rail = draw(cell, "met3", db.Box(outer_left, 0, outer_right, y[-1]))

    # bottom-plate switches in the doors of the bottom ring
    for (column, row), bottom in doors.items():
        if row != -1:
            continue
        switch = Mos(cell, devices, plan["switches"][bottom], widest=SWITCH_FINGER)
        door = capm((column, row))
        switch.place(snap(door.center().x / 1000 - switch.width / 2), PTAP_INSET)
        ring = guard_ring(cell, switch.box, "ptap")
        box = to_nm(ring["box"])
        if box.left < door.left - plan["column_gap"][column - 1] // 2 or \
                box.right > door.right + plan["column_gap"][column] // 2:
            raise ValueError(f"switch {switch.name} does not fit its door")

        source = switch.source
        shape(cell, "met1", source.left, ring["bottom"].top - 0.01, source.right, source.bottom + 0.01)
        via(cell, snap(ring["bottom"].right - 0.3), snap(ring["bottom"].center().y), "met1", "met3")

        # The drain via1 lands on the bar, and via2 0.6 um higher, where its wider pad clears the gate pad.
        drain_x, drain_y = switch.edge_drain(), snap(switch.drain.center().y)
        via(cell, drain_x, drain_y)
        wire(cell, "met2", [(drain_x, drain_y), (drain_x, drain_y + 0.6)], RISER)
        via(cell, drain_x, snap(drain_y + 0.6), "met2", "met3")
        lead = db.Box(nm(drain_x) - LEAD // 2, nm(drain_y + 0.6) - 200, nm(drain_x) + LEAD // 2,
                      capm((column, 0)).bottom - MIM_PLATE + 10)
        if lead.left < capm((column - 1, -1)).right + CLEAR or lead.right > capm((column + 1, -1)).left - CLEAR:
            raise ValueError(f"the lead of {bottom} is too close to the ring")
        if lead.bottom < rail.top + MET4_WIDE:
            raise ValueError(f"the lead of {bottom} is too close to the rail")
        draw(cell, "met3", lead)

        gate_x, gate_y = switch.pad()
        via(cell, gate_x, gate_y)
        wire(cell, "met2", [(gate_x, gate_y), (gate_x, 0.15)], 0.3)
        label_box(cell, "met2", db.DBox(gate_x - 0.15, 0, gate_x + 0.15, 0.3), switch.nets["g"])

    # The assembly drops a via2 under every top pin.
    places = sorted(pin.center().x for pin in pins.values() if pin.top == outer_top)
    if any(right - left < nm(DROP_PITCH) for left, right in zip(places, places[1:])):
        raise ValueError(f"top pins closer than {DROP_PITCH} um")
    for net, pin in pins.items():
        label_box(cell, "met3", pin.to_dtype(0.001), net)
    label_box(cell, "met3", db.DBox(outer_left / 1000, 0, outer_left / 1000 + 1, rail.top / 1000), GROUND)
    draw(cell, "boundary", db.Box(outer_left, 0, outer_right, outer_top))
    save(layout, cell, folder)


def draw_iso_mim_array(folder):
    draw_mim_array(folder, "iso_mim_array", subcircuit("iso_mim_array"))


# TOP ASSEMBLY
# The leaves stand in one row on a vss rail, pins on their top edges. A channel
# of met1 tracks runs above the row and met2 drops join pins to tracks. The MIM
# array lies over everything: its top pins drop straight into the channel, its
# side pins climb met2 gutters beside the row, and its vss rail ties to the row's.
ROW = ("iso_differentiator", "iso_input_pair", "iso_output_stage", "iso_blr_ota", "iso_slew_stage", "iso_bias",
       "iso_level_shift", "iso_lowpass", "iso_replica")
QUIET = "vddq"  # the filtered rail, which every leaf's ring but the filter's own takes
PORTS = ("in", "out", "vref", "init", "ibp", "ibn", "ibl")
GUTTER = 1.5  # met2 gutter beside the array, two tracks
LEAF_GAP = 0.15
ROW_BOTTOM = 6.6  # above the array's switch doors, which reach 5.92 um
TOP_RAIL = 0.4
TOP_TRACK_WIDTH = 0.3
TOP_TRACK_PITCH = 0.6
POWER_WIDTH = 0.8
DROP_WIDTH = 0.3
DROP_PITCH = 0.6
IMPLANTS = {"nwell": 1.27, "psdm": 0.38, "nsdm": 0.38}  # um, spacing across a joint


def leaf_nets(name="iso_baseline", outer=None):
    """{leaf: {port: net of iso_baseline}} for every drawn leaf, through the levels between."""
    found = {}
    for model, nodes, _ in subcircuit(name).values():
        if not (CELLS / f"{model}.spice").exists():
            continue
        nets = dict(zip(ports(model), [outer.get(node, node) if outer else node for node in nodes]))
        found.update({model: nets} if model in LEAVES else leaf_nets(model, nets))
    return found


def load(layout, path):
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    return cell


def facing(layout, cell, side, reach):
    """{layer: [(distance from the edge, bottom, top)]} of the implant pieces within reach of the cell's side.
    A piece at the edge is cut into the stretches where it touches the edge."""
    frame = cell.bbox()
    band = 60
    found = {}
    for name in IMPLANTS:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if side == "left":
            strip = db.Box(frame.left, frame.bottom, frame.left + band, frame.top)
            near = db.Box(frame.left, frame.bottom, frame.left + round(reach * 1000), frame.top)
        else:
            strip = db.Box(frame.right - band, frame.bottom, frame.right, frame.top)
            near = db.Box(frame.right - round(reach * 1000), frame.bottom, frame.right, frame.top)
        pieces = found.setdefault(name, [])
        for polygon in (region & db.Region(strip)).merged().each():
            box = polygon.bbox()
            pieces.append((0.0, box.bottom * layout.dbu, box.top * layout.dbu))
        for polygon in (region & db.Region(near)).merged().each():
            box = polygon.bbox()
            distance = (box.left - frame.left if side == "left" else frame.right - box.right) * layout.dbu
            if distance > band * layout.dbu:
                pieces.append((distance, box.bottom * layout.dbu, box.top * layout.dbu))
    return found


def joint(layout, left, right):
    """The gap between two neighbours, and the implant fills that merge their edge implants across it."""
    gap, fills = LEAF_GAP, []
    one, other = facing(layout, left, "right", 1.3), facing(layout, right, "left", 1.3)
    for name, space in IMPLANTS.items():
        for distance, bottom, top in one.get(name, []):
            for other_distance, other_bottom, other_top in other.get(name, []):
                if other_bottom > top + space or other_top < bottom - space:
                    continue
                if distance > 0 or other_distance > 0:
                    gap = max(gap, space - distance - other_distance)
                elif other_bottom < top and other_top > bottom:
                    fills.append((name, max(bottom, other_bottom), min(top, other_top)))
                else:
                    gap = max(gap, space)
    return snap(gap + 0.004), fills


def edges(layout, cell):
    """Top-edge met2 pins {net: [x]}, and the supply net of the met1 ring side along the top and bottom edges."""
    frame = cell.dbbox()
    found = labels(cell)
    pins = {}
    for net, layer, point in found:
        if layer == "met2" and frame.top - point.y < 0.5:
            pins.setdefault(net, []).append(point.x)
    region = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["met1"]))).merged()
    supply = {}
    for polygon in region.each():
        side = polygon.bbox().to_dtype(layout.dbu)
        if side.width() < 0.5 * frame.width():
            continue
        for edge, touches in (("top", frame.top - side.top < 0.3), ("bottom", side.bottom - frame.bottom < 0.3)):
            if not touches:
                continue
            for net, layer, point in found:
                if layer == "met1" and net in ("vdd", QUIET, "vss") and polygon.inside(
                        db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))):
                    supply[edge] = net
    if supply.get("bottom") != "vss":
        raise ValueError(f"{cell.name}: the bottom edge must be the vss ring")
    return pins, supply, frame


class TopChannel:
    """Horizontal met1 tracks above the row; every end is a met2 drop onto its net's track."""

    def __init__(self, cell):
        self.cell = cell
        self.ends = {}
        self.reach = {}  # net: [x] that its track must span without a drop there
        self.columns = []

    def extend(self, net, x):
        self.reach.setdefault(net, []).append(snap(x))

    def join(self, net, x, y):
        self.ends.setdefault(net, []).append((snap(x), snap(y)))

    def claim(self, x, low, high):
        for other, other_low, other_high in self.columns:
            if abs(other - x) < DROP_PITCH - 0.001 and low < other_high + 0.4 and high > other_low - 0.4:
                raise ValueError(f"met2 drops at x = {x:.3f} and {other:.3f} collide")
        self.columns.append((x, low, high))

    def free(self, near, low, high):
        """The x nearest near for a met2 column from low to high."""
        for step in range(2000):
            for x in (near + step * 0.05, near - step * 0.05):
                x = snap(x)
                if all(abs(other - x) >= DROP_PITCH or high < other_low - 0.4 or low > other_high + 0.4
                       for other, other_low, other_high in self.columns):
                    return x
        raise ValueError(f"no free column near x = {near:.3f}")

    def route(self, bottom, power):
        """Give every net a track, power first and lowest, and draw tracks, drops and vias. Returns {net: y}."""
        spans = {}
        for net, ends in self.ends.items():
            xs = [x for x, _ in ends] + self.reach.get(net, [])
            spans[net] = (min(xs), max(xs))
        levels, y = {}, bottom
        for net in power:
            levels[net] = snap(y + POWER_WIDTH / 2)
            y += POWER_WIDTH + TOP_TRACK_PITCH - TOP_TRACK_WIDTH
        # Nets that also come down from above take the upper tracks, so that their drops from above never
        # share a column's height with the drops that rise from the row.
        above = {net for net, ends in self.ends.items() if any(end_y > bottom for _, end_y in ends)}
        rows, first = [], 0
        for group in ([net for net in spans if net not in power and net not in above],
                      [net for net in spans if net not in power and net in above]):
            for net in sorted(group, key=lambda net: spans[net]):
                low, high = spans[net]
                for index in range(first, len(rows)):
                    if all(high + TOP_TRACK_PITCH < other_low or low - TOP_TRACK_PITCH > other_high
                           for other_low, other_high in rows[index]):
                        break
                else:
                    index = len(rows)
                    rows.append([])
                rows[index].append((low, high))
                levels[net] = snap(y + TOP_TRACK_WIDTH / 2 + index * TOP_TRACK_PITCH)
            first = len(rows)
        for net, level in levels.items():
            low, high = spans[net]
            half = (POWER_WIDTH if net in power else TOP_TRACK_WIDTH) / 2
            shape(self.cell, "met1", low - 0.2, level - half, high + 0.2, level + half)
            for x, y in self.ends[net]:
                lower, upper = sorted((y, level))
                self.claim(x, lower, upper)
                shape(self.cell, "met2", x - DROP_WIDTH / 2, lower - (0.16 if y > level else 0),
                      x + DROP_WIDTH / 2, upper + (0.16 if y < level else 0))
                via(self.cell, x, level, "met1", "met2")
        self.top = max(levels.values()) + POWER_WIDTH / 2
        return levels


def assemble(folder, leaves, array):
    """Draw iso_baseline from the leaves' GDS files ({name: path}) and the array's. Writes folder/iso_baseline.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("iso_baseline")
    channel = TopChannel(top)
    nets_of = leaf_nets()

    # array, a gutter to each side
    array_cell = load(layout, array)
    array_frame = array_cell.dbbox()
    array_left = GUTTER
    array_right = array_left + array_frame.width()
    top.insert(db.DCellInstArray(array_cell.cell_index(), db.DTrans(array_left, 0)))

    # row of leaves on the rail
    x = array_left
    row_top, supplies, previous = 0.0, {}, None
    placed, pins_of = {}, {}
    for name in [name for name in ROW if name in leaves]:
        cell = load(layout, leaves[name])
        pins, supply, frame = edges(layout, cell)
        if previous:
            gap, fills = joint(layout, previous[0], cell)
            x = snap(previous[1] + gap)
            for layer, bottom, top_y in fills:
                shape(top, layer, previous[1] - 0.1, ROW_BOTTOM + bottom - previous[2], x + 0.1,
                      ROW_BOTTOM + top_y - previous[2])
        origin = db.DPoint(snap(x - frame.left), snap(ROW_BOTTOM - frame.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin.x, origin.y)))
        placed[name], pins_of[name] = origin.x, pins
        for net, xs in pins.items():
            for pin_x in xs:
                channel.join(nets_of[name].get(net, net), origin.x + pin_x, origin.y + frame.top)
        supplies[name] = ({edge: nets_of[name].get(net, net) for edge, net in supply.items()},
                          frame.moved(origin.x, origin.y))
        row_top = max(row_top, origin.y + frame.top)
        previous = (cell, snap(x + frame.width()), frame.bottom)
        x = previous[1]
    row_right = x
    if row_right > array_right + 0.2:
        raise ValueError(f"the row ends at {row_right:.3f} um, into the gutter past {array_right:.3f} um")

    # vss rail under the row, tied to the array's vss rail between the switch doors
    shape(top, "met1", array_left, ROW_BOTTOM - TOP_RAIL, row_right, ROW_BOTTOM + 0.3)
    doors = [(point.x - 2.5, point.x + 2.5) for net, layer, point in labels(array_cell)
             if layer == "met2" and net.startswith("code")]
    array_rail = next(point for net, layer, point in labels(array_cell) if net == "vss" and layer == "met3")
    for tie in (10.0, 25.0, 55.0, 85.0):
        if any(low - 1.0 < tie < high + 1.0 for low, high in doors):
            raise ValueError(f"vss tie at {tie} um falls in a switch door")
        tie_x = array_left + tie
        via(top, tie_x, array_rail.y, "met2", "met3")
        shape(top, "met2", tie_x - 0.15, array_rail.y, tie_x + 0.15, ROW_BOTTOM - TOP_RAIL / 2)
        via(top, tie_x, ROW_BOTTOM - TOP_RAIL / 2, "met1", "met2")

    # array pins: top ones drop into the channel, side ones climb the gutters
    # A higher pin takes the gutter track nearer the array, so that no lead crosses another's climb.
    gutters = {"left": [array_left - 0.45, array_left - 1.05], "right": [array_right + 0.45, array_right + 1.05]}
    climbs = {"left": [], "right": []}
    # A top pin level with a leaf pin jogs along the top edge on met2 to the nearest clear column, as its
    # drop would share heights with the leaf pin's rise.
    array_nets = nets_of["iso_mim_array"]
    rising = [end_x for ends in channel.ends.values() for end_x, _ in ends]
    found = [(array_nets.get(net, net), array_left + point.x, point.y) for net, layer, point in labels(array_cell)
             if layer == "met3" and net != "vss"]
    stubs = [px for _, px, py in found if array_frame.top - py < 1.0]
    jogs = []
    for net, px, py in found:
        if array_frame.top - py < 1.0:
            via(top, px, py, "met2", "met3")
            x = px
            for step in range(200):
                x = snap(px + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1)) if step else px
                if all(abs(x - other) >= DROP_PITCH for other in rising + [end for _, end in jogs]):
                    break
            else:
                raise ValueError(f"no clear column for the array's {net} pin")
            if any(min(x, px) - DROP_PITCH < other < max(x, px) + DROP_PITCH for other in stubs if other != px):
                raise ValueError(f"the jog of the array's {net} pin passes another pin")
            if x != px:
                # as tall as the via's met2 pad, so that the pad and the drop leave no notch between them
                shape(top, "met2", min(x, px) - 0.185, py - 0.185, max(x, px) + 0.185, py + 0.185)
            jogs.append((px, x))
            channel.join(net, x, py)
        else:
            climbs["left" if px - array_left < array_frame.width() / 2 else "right"].append((py, net))
    # in: the differentiator's in pin is a met2 track down its left side, level with the array's in lead
    for py, net in [pin for pin in climbs["left"] if pin[1] == "in"]:
        climbs["left"].remove((py, net))
        track_x = placed["iso_differentiator"] + min(pins_of["iso_differentiator"]["in"])
        inner = array_left + 0.2
        via(top, inner, py, "met2", "met3")
        shape(top, "met2", inner - 0.15, py - 0.15, track_x + 0.15, py + 0.15)
    for side, pins in climbs.items():
        if len(pins) > len(gutters[side]):
            raise ValueError(f"{len(pins)} array pins on the {side} edge, but {len(gutters[side])} gutter tracks")
        for (py, net), gx in zip(sorted(pins, reverse=True), gutters[side]):
            gx = snap(gx)
            inner = array_left + 0.2 if side == "left" else array_right - 0.2
            via(top, inner, py, "met2", "met3")
            shape(top, "met2", min(inner, gx) - 0.15, py - 0.15, max(inner, gx) + 0.15, py + 0.15)
            channel.join(net, gx, py)

    # ports on the top edge, each in a column near its net's other ends and clear of every other drop
    block_top = snap(array_frame.top + 0.3)
    taken = [end_x for ends in channel.ends.values() for end_x, _ in ends]
    taken += [snap(low + index * 0.3) for start, end in jogs for low, high in [sorted((start, end))]
              for index in range(int((high - low) / 0.3) + 1)]
    for net in PORTS:
        ends = [end_x for end_x, _ in channel.ends[net]]
        near = sum(ends) / len(ends)
        for step in range(4000):
            x = snap(near + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1)) if step else snap(near)
            if all(abs(x - other) >= DROP_PITCH for other in taken):
                break
        else:
            raise ValueError(f"no free column for port {net}")
        taken.append(x)
        channel.join(net, x, block_top)
        label(top, "met2", x, snap(block_top - 0.15), net)

    # ring tops to the quiet rail's track, which is the lowest, and the supply's track beside it
    # The vdd track spans the row as the quiet one does, so that the port is one long rail as before.
    channel_bottom = snap(row_top + 0.6)
    # One jumper from the middle of each ring's top side, clear of the ring's corners.
    jumpers = []
    for name, (supply, frame) in supplies.items():
        if supply.get("top") == QUIET:
            jumpers.append((snap(frame.center().x), frame.top - 0.35))
            channel.extend(QUIET, snap(frame.center().x))
    for jumper_x in (min(jumpers)[0], max(jumpers)[0]):
        channel.extend("vdd", jumper_x)
    levels = channel.route(channel_bottom, (QUIET, "vdd"))
    if channel.top + 0.5 > block_top:
        raise ValueError(f"the channel reaches {channel.top:.3f} um, too close to the top edge at {block_top:.3f}")
    for jumper_x, jumper_y in jumpers:
        shape(top, "met1", jumper_x - 0.15, jumper_y, jumper_x + 0.15, levels[QUIET])
    label(top, "met1", snap(array_left + 1.0), snap(ROW_BOTTOM - TOP_RAIL / 2), "vss")
    label(top, "met1", min(end_x for end_x, _ in channel.ends["vdd"]), levels["vdd"], "vdd")
    for net, layer, point in labels(array_cell):
        if layer == "met2" and net.startswith("code"):
            label(top, "met2", snap(array_left + point.x), snap(point.y), net)

    # inner nets that the benches read
    for net in ("ota", "ref", "vcm", "lpf", "dif", QUIET, "tail_a", "tail_b", "cs_ref", "cs_dif"):
        label(top, "met1", snap(channel.ends[net][0][0]), levels[net], net)

    frame = db.DBox(0, 0, snap(array_right + GUTTER), block_top)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "iso_baseline.gds"))
    return frame


# ENTRY
LEAVES = {
    "iso_differentiator": draw_iso_differentiator,
    "iso_input_pair": draw_iso_input_pair,
    "iso_output_stage": draw_iso_output_stage,
    "iso_blr_ota": draw_iso_blr_ota,
    "iso_slew_stage": draw_iso_slew_stage,
    "iso_lowpass": draw_iso_lowpass,
    "iso_level_shift": draw_iso_level_shift,
    "iso_replica": draw_iso_replica,
    "iso_supply": draw_iso_supply,
    "iso_bias": draw_iso_bias,
    "iso_mim_array": draw_iso_mim_array,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the iso-baseline leaves and assemble iso_baseline.")
    parser.add_argument("folder", type=Path, help="where the GDS files are written")
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name, draw_leaf in LEAVES.items():
        draw_leaf(arguments.folder)
    frame = assemble(arguments.folder, {name: arguments.folder / f"{name}.gds" for name in ROW},
                     arguments.folder / "iso_mim_array.gds")
    print(f"iso_baseline {frame.width():.3f} x {frame.height():.3f} um")


if __name__ == "__main__":
    main()
