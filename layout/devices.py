"""Kit devices and wiring drawn with gdstk"""

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "rmark": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Cuts between routing layers: size, spacing, enclosure below, enclosure above
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
CUT_ABOVE = dict(zip(METALS, CUTS))

# Finger geometry of a MOS device
SD = 0.33          # source or drain column between gates: licon 0.17 and 0.08 to each gate
ENDCAP = 0.13      # poly past the diffusion
BAR_GAP = 0.15     # diffusion to the gate bar
BAR = 0.35         # gate bar height
LICON_SIDE = 0.08  # a contacted poly's licons from its sides (licon.8a)
LICON_END = (BAR - 0.17) / 2  # a bar's licons from its long edges: 0.09
NPC_LICON = 0.1    # npc around a poly licon (licon.15)
NPC_SIDE = NPC_LICON - LICON_SIDE  # npc past a contacted poly's sides
NPC_END = NPC_LICON - LICON_END    # npc past a bar's long edges
IMPLANT = 0.125    # select layers around diffusion
TAP = 0.41         # tap width, licon 0.17 and 0.12 on each side


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle on a named layer, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    return (x0, y0, x1, y1)


def cut_array(cell, layer, size, space, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit, centred, and return how many."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def via(cell, x0, y0, x1, y1, bottom, top):
    """Join two routing layers over a box, with every metal in between and cuts filling it."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high):
        cut = CUT_ABOVE[METALS[index]]
        size, space, below, above = CUTS[cut]
        margin = max(below, above)
        width, height = x1 - x0, y1 - y0
        grow_x = max(0.0, (size + 2 * margin - width) / 2)
        grow_y = max(0.0, (size + 2 * margin - height) / 2)
        box = (x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)
        rect(cell, METALS[index], *box)
        rect(cell, METALS[index + 1], *box)
        cut_array(cell, cut, size, space, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)


def label(cell, name, layer, x0, y0, x1, y1):
    """Mark a port: a pin shape and its text on the pin purpose of a metal."""
    number, kind = PINS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=kind))


def contact_column(cell, x_centre, y0, y1, metal=True):
    """licon, li, and optionally mcon and met1, up a source or drain column."""
    rect(cell, "li", x_centre - 0.085, y0 - 0.02, x_centre + 0.085, y1 + 0.02)
    cut_array(cell, "licon", 0.17, 0.17, x_centre - 0.085, y0 + 0.06, x_centre + 0.085, y1 - 0.06)
    if metal:
        cut_array(cell, "mcon", 0.17, 0.19, x_centre - 0.085, y0 + 0.1, x_centre + 0.085, y1 - 0.1)
        rect(cell, "met1", x_centre - 0.145, y0 + 0.04, x_centre + 0.145, y1 - 0.04)


def gate_bar(cell, x0, x1, y):
    """A poly gate bar from x0 to x1 and y to y + BAR, with contacts up to met1; returns its met1 box."""
    rect(cell, "poly", x0, y, x1, y + BAR)
    rect(cell, "npc", x0 - NPC_SIDE, y - NPC_END, x1 + NPC_SIDE, y + BAR + NPC_END)
    cut_array(cell, "licon", 0.17, 0.17, x0 + LICON_SIDE, y + LICON_END, x1 - LICON_SIDE, y + BAR - LICON_END)
    rect(cell, "li", x0, y + LICON_END, x1, y + BAR - LICON_END)
    cut_array(cell, "mcon", 0.17, 0.19, x0 + LICON_SIDE, y + LICON_END, x1 - LICON_SIDE, y + BAR - LICON_END)
    return rect(cell, "met1", x0, y + 0.03, x1, y + BAR - 0.03)


class Mos:
    """A multi-finger MOS device with columns of contacts and one gate bar on each end."""

    def __init__(self, cell, x, y, width, length, fingers, kind="n", bars=("top",)):
        self.x, self.y, self.width, self.length, self.fingers = x, y, width, length, fingers
        self.pitch = length + SD
        self.columns = [x + SD / 2 + index * self.pitch for index in range(fingers + 1)]
        self.gates = [x + SD + index * self.pitch for index in range(fingers)]
        self.x1 = x + fingers * self.pitch + SD
        self.y1 = y + width
        rect(cell, "diff", x, y, self.x1, self.y1)
        rect(cell, "nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if kind == "p":
            rect(cell, "nwell", x - 0.18, y - 0.18, self.x1 + 0.18, self.y1 + 0.18)

        # Gates and bars
        low = y - (BAR_GAP + BAR if "bottom" in bars else ENDCAP)
        high = self.y1 + (BAR_GAP + BAR if "top" in bars else ENDCAP)
        for gate in self.gates:
            rect(cell, "poly", gate, low, gate + length, high)
        self.bars = {}
        for side in bars:
            inner = self.y1 + BAR_GAP if side == "top" else y - BAR_GAP - BAR
            left, right = self.gates[0], self.gates[-1] + length
            spread = max(0.0, (0.6 - (right - left)) / 2)
            self.bars[side] = gate_bar(cell, left - spread, right + spread, inner)

        # Source and drain columns
        for column in self.columns:
            contact_column(cell, column, y, self.y1)

    def column_box(self, index):
        """The met1 of one source or drain column."""
        column = self.columns[index]
        return (column - 0.145, self.y + 0.04, column + 0.145, self.y1 - 0.04)


def strap(cell, device, indices, y0, y1, layer="met2"):
    """Tie some columns of a device on a horizontal strap of met2 (or higher) between y0 and y1."""
    xs = [device.columns[index] for index in indices]
    box = rect(cell, layer, min(xs) - 0.145, y0, max(xs) + 0.145, y1)
    for x in xs:
        via(cell, x - 0.145, y0, x + 0.145, y1, "met1", layer)
    return box


def tap_ring(cell, x0, y0, x1, y1, kind="p"):
    """A substrate (p) or well (n) tap ring whose inner edge is the given box, on li and met1."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (x0 - TAP, y0 - TAP, x1 + TAP, y0), (x0 - TAP, y1, x1 + TAP, y1 + TAP),
        (x0 - TAP, y0, x0, y1), (x1, y0, x1 + TAP, y1),
    ]
    for box in sides:
        rect(cell, "tap", *box)
        rect(cell, implant, box[0] - IMPLANT, box[1] - IMPLANT, box[2] + IMPLANT, box[3] + IMPLANT)
        rect(cell, "li", *box)
        rect(cell, "met1", *box)
        inner = (box[0] + 0.12, box[1] + 0.12, box[2] - 0.12, box[3] - 0.12)
        cut_array(cell, "licon", 0.17, 0.17, *inner)
        cut_array(cell, "mcon", 0.17, 0.19, *inner)
    if kind == "n":
        rect(cell, "nwell", x0 - TAP - 0.18, y0 - TAP - 0.18, x1 + TAP + 0.18, y1 + TAP + 0.18)
    return (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)


def tap_strip(cell, x0, y0, x1, y1, kind="p"):
    """A straight tap with contacts up to met1."""
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "met1", x0, y0, x1, y1)
    cut_array(cell, "licon", 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    cut_array(cell, "mcon", 0.17, 0.19, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


def mim(cell, x, y, width, length, bottom_side="left", reach=1.2):
    """cap_mim_m3_1 with capm at (x, y); met4 top plate, met3 bottom plate carried out on one side.

    Returns (top, bottom): the top plate's met4 box and the box of the bottom plate's extension, which
    is met3 and stands at least 0.5 from capm so that a via there keeps clear of it."""
    capm = rect(cell, "capm", x, y, x + width, y + length)
    rect(cell, "met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    cut_array(cell, "via3", 0.2, 0.2, x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)
    x0, y0, x1, y1 = x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14
    if bottom_side == "left":
        extension = (x - 0.5 - reach, y0, x - 0.5, y1)
        x0 = extension[0]
    elif bottom_side == "right":
        extension = (x + width + 0.5, y0, x + width + 0.5 + reach, y1)
        x1 = extension[2]
    elif bottom_side == "bottom":
        extension = (x0, y - 0.5 - reach, x1, y - 0.5)
        y0 = extension[1]
    else:
        extension = (x0, y + length + 0.5, x1, y + length + 0.5 + reach)
        y1 = extension[3]
    rect(cell, "met3", x0, y0, x1, y1)
    return (x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195), extension, capm


def resistor(cell, x, y, length, width=0.35):
    """res_high_po with its body from y to y + length (x is the poly's left edge).

    Returns the li boxes of the two heads (lower, upper); the caller draws rpm, psdm around a group
    with implants(), so that neighbours share them."""
    head = 2.08
    rect(cell, "poly", x, y - head, x + width, y + length + head)
    rect(cell, "rmark", x, y, x + width, y + length)
    rect(cell, "npc", x - 0.095, y - head - 0.095, x + width + 0.095, y + length + head + 0.095)

    # Slot contacts 0.19 wide at 0.71 pitch, centred, as the kit's cells have them
    slots = max(1, int((width - 0.19) / 0.71 + 1e-6) + 1)
    left = x + (width - (slots - 1) * 0.71 - 0.19) / 2
    heads = []
    for bottom in (y - 2.0, y + length):
        for slot in range(slots):
            rect(cell, "licon", left + slot * 0.71, bottom, left + slot * 0.71 + 0.19, bottom + 2.0)
        heads.append(rect(cell, "li", x, bottom - 0.08 if bottom < y else bottom, x + width, bottom + 2.0 + (0.08 if bottom >= y else 0)))
    return heads


def resistor_implants(cell, x0, y0, x1, y1):
    """rpm and psdm over a group of resistors whose poly spans the box."""
    rect(cell, "rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    rect(cell, "psdm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)


def head_to_met1(cell, box):
    """mcons and met1 over a resistor head."""
    x0, y0, x1, y1 = box
    cut_array(cell, "mcon", 0.17, 0.19, x0 + 0.09, y0 + 0.1, x1 - 0.09, y1 - 0.1)
    return rect(cell, "met1", x0 + 0.05, y0 + 0.03, x1 - 0.05, y1 - 0.03)

