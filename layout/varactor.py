"""Varactor pair layout"""

import gdstk

from devices import BAR, BAR_GAP, Mos, head_to_met1, mim, rect, resistor, resistor_implants, strap, tap_ring, via

# Varactor rows
FINGER_WIDTH = 5.0
FINGER_LENGTH = 0.5
ROW_FINGERS = 19
DEVICE_X = 1.41        # the two tap rings share their inner side on x = 0
RING_BOTTOM = 50.0
RING_CLEARANCE = 0.4

# Side column
PLATE = 27.9
PLATE_GAP = 2.0
PLATES = 5
PLATE_X = 31.0
PLATE_Y = 62.0
BYPASS = 30.0
BYPASS_X = 31.6
BYPASS_Y = 6.0
COLUMN_X = 63.0
COLUMN_Y = 52.0
COLUMN_PLATES = 4
LANDING_HEIGHT = 6.0
LANDING_Y = (120.0, 160.0, 200.0)

# Gate feed
SEGMENTS = 12
SEGMENT_LENGTH = 200.0
SEGMENT_PITCH = 1.4
FEED_X = 96.0
FEED_Y = 9.0

# Routing tracks
VVAR_TRACK = (48.3, 49.5)
VVAR_SPINE = (113.5, 114.7)
VTUNE_SPINE = (28.3, 29.8)
VSS_SPINE = (32.5, 34.0)
VSS_BUS = (38.5, 40.0)
VSS_PAD = (40.0, 43.0)


def dummy_poly(cell, x, y0, y1):
    """Draw a gate-length poly stripe beside a row.

    The stripe stays off the diffusion, because a dummy finger there would be an extra device that LVS keeps."""
    rect(cell, "poly", x, y0, x + FINGER_LENGTH, y1)


def varactor_half(cell):
    """The right-hand varactor (gate gn) in its substrate ring. Returns the boxes its routing starts from."""
    x0 = DEVICE_X
    bar_low = RING_BOTTOM + 0.41 + RING_CLEARANCE
    low_y = bar_low + BAR_GAP + BAR
    high_y = low_y + FINGER_WIDTH + 2 * BAR_GAP + BAR

    # Place two rows whose facing bars coincide, so every finger is fed from both ends
    low = Mos(cell, x0, low_y, FINGER_WIDTH, FINGER_LENGTH, ROW_FINGERS, "n", bars=("bottom", "top"))
    high = Mos(cell, x0, high_y, FINGER_WIDTH, FINGER_LENGTH, ROW_FINGERS, "n", bars=("bottom", "top"))

    # Add dummy stripes at the row ends
    for row in (low, high):
        dummy_poly(cell, row.x - 0.2 - FINGER_LENGTH, row.y - 0.13, row.y1 + 0.13)
        dummy_poly(cell, row.x1 + 0.2, row.y - 0.13, row.y1 + 0.13)

    # Ring the device with substrate taps
    inner = (x0 - 1.0, bar_low - RING_CLEARANCE, low.x1 + 1.0, high.bars["top"][3] + 0.03 + RING_CLEARANCE)
    ring = tap_ring(cell, *inner, "p")

    # Strap drains and sources on vtune, with spines at both ends
    every = range(ROW_FINGERS + 1)
    straps = [strap(cell, row, every, row.y + 1.0, row.y1 - 1.0) for row in (low, high)]
    spine_bottom, spine_top = straps[0][1], straps[1][3]
    rect(cell, "met2", x0 - 0.9, spine_bottom, straps[0][0] + 0.3, spine_top)
    rect(cell, "met2", straps[0][2] - 0.3, spine_bottom, low.x1 + 0.9, spine_top)
    centre = rect(cell, "met2", 0.0, straps[0][1] + 0.5, x0, straps[0][3] - 0.5)

    # Lift the gate bars to met3
    # The vias stop short of the bar ends to clear the vtune spines, which cross the shared bar on met2.
    gate_right = ring[2] + 0.6
    middles = []
    for bar in (low.bars["bottom"], low.bars["top"], high.bars["top"]):
        via(cell, bar[0] + 0.6, bar[1], bar[2] - 0.6, bar[3], "met1", "met3")
        middle = (bar[1] + bar[3]) / 2
        rect(cell, "met3", bar[0] + 0.6, middle - 0.6, gate_right, middle + 0.6)
        middles.append(middle)
    rect(cell, "met3", gate_right - 1.5, middles[0] - 0.6, gate_right, middles[-1] + 0.6)
    return {"ring": ring, "straps": straps, "centre": centre, "gate_right": gate_right, "gate_top": middles[-1] + 0.6}


def feed(cell):
    """Twelve res_high_po strips joined head to head, gn at the inner strip's top and vvar at the outer one's."""
    xs = [FEED_X + index * SEGMENT_PITCH for index in range(SEGMENTS)]
    heads = [resistor(cell, x, FEED_Y, SEGMENT_LENGTH) for x in xs]
    resistor_implants(cell, xs[0], FEED_Y - 2.08, xs[-1] + 0.35, FEED_Y + SEGMENT_LENGTH + 2.08)

    # Join the heads on li
    for index in range(SEGMENTS - 1):
        end = 0 if index % 2 == 0 else 1
        left, right = heads[index][end], heads[index + 1][end]
        y0, y1 = (left[1], left[1] + 0.8) if end == 0 else (left[3] - 0.8, left[3])
        rect(cell, "li", left[0], y0, right[2], y1)

    # Lift the chain ends to met3
    ends = []
    for index in (0, SEGMENTS - 1):
        box = head_to_met1(cell, heads[index][1])
        via(cell, box[0], box[1] + 0.2, box[2], box[3] - 0.2, "met1", "met3")
        ends.append((box[0] - 0.06, box[1] + 0.2, box[2] + 0.06, box[3] - 0.2))

    # Ring the strips with substrate taps
    ring = tap_ring(cell, xs[0] - 1.5, FEED_Y - 3.5, xs[-1] + 0.35 + 1.5, FEED_Y + SEGMENT_LENGTH + 3.5, "p")
    return ends, ring


def right_half(cell):
    """Everything on x >= 0; the left half is its mirror image."""
    ports = {}
    device = varactor_half(cell)

    # Stack the coupling plates, bottoms on gn and tops on tn
    bottoms = [PLATE_Y + index * (PLATE + PLATE_GAP) for index in range(PLATES)]
    for y in bottoms:
        mim(cell, PLATE_X, y, PLATE, PLATE, "right")
    column_top = bottoms[-1] + PLATE
    plate_met4 = rect(cell, "met4", PLATE_X + 0.195, PLATE_Y + 0.195, PLATE_X + PLATE - 0.195, column_top - 0.195)
    plate_met3 = rect(cell, "met3", PLATE_X - 0.14, PLATE_Y - 0.14, PLATE_X + PLATE + 1.7, column_top + 0.14)
    for index, y in enumerate(LANDING_Y):
        box = rect(cell, "met4", 28.0, y, plate_met4[0] + 1.0, y + LANDING_HEIGHT)
        ports["tn" if index == 0 else f"tn.{index + 1}"] = ("met4", box)

    # Run the gate net from the bars into the plate column
    rect(cell, "met3", device["gate_right"] - 1.5, device["gate_top"] - 3.0, PLATE_X + 1.0, device["gate_top"])
    ports["gn"] = ("met3", (PLATE_X + 2.0, PLATE_Y + 2.0, PLATE_X + 4.0, PLATE_Y + 4.0))

    # Place the vtune bypass with its bottom plate tab on top
    bypass_top, bypass_tab, _ = mim(cell, BYPASS_X, BYPASS_Y, BYPASS, BYPASS, "top")

    # Route vtune from the straps to its pad and the bypass top plate
    low_strap = device["straps"][0]
    exit_y = (low_strap[1] + 0.5, low_strap[3] - 0.5)
    rect(cell, "met2", low_strap[2], exit_y[0], VTUNE_SPINE[1], exit_y[1])
    rect(cell, "met2", VTUNE_SPINE[0], 0.0, VTUNE_SPINE[1], exit_y[1])
    ports["vtune"] = ("met2", rect(cell, "met2", VTUNE_SPINE[0], 0.0, VTUNE_SPINE[0] + 2.0, 2.0))
    stack = (VTUNE_SPINE[0], BYPASS_Y + BYPASS - 6.0, VTUNE_SPINE[1], BYPASS_Y + BYPASS - 2.0)
    via(cell, *stack, "met2", "met4")
    rect(cell, "met4", stack[0], stack[1], bypass_top[0] + 1.0, stack[3])

    # Tie vss from the varactor ring to the bypass and the feed ring
    ring = device["ring"]
    exit_low = ring[1] + 1.0
    rect(cell, "met1", ring[2] - 0.41, exit_low, VSS_SPINE[1], exit_low + 1.5)
    rect(cell, "met1", VSS_SPINE[0], bypass_tab[1], VSS_SPINE[1], exit_low + 1.5)
    via(cell, VSS_SPINE[0], bypass_tab[1] + 0.1, VSS_SPINE[1], bypass_tab[3] - 0.1, "met1", "met3")
    ends, feed_ring = feed(cell)
    rect(cell, "met1", VSS_SPINE[0], VSS_BUS[0], feed_ring[0] + 0.41, VSS_BUS[1])
    rect(cell, "met3", VSS_PAD[0], 0.0, VSS_PAD[1], BYPASS_Y)
    via(cell, VSS_PAD[0], 0.0, VSS_PAD[1], 2.0, "met2", "met3")
    ports["vss"] = ("met2", (VSS_PAD[0], 0.0, VSS_PAD[1], 2.0))

    # Connect the feed ends to the plate column (gn) and the vvar spine
    gate_end, vvar_end = ends
    rect(cell, "met3", plate_met3[2] - 1.0, gate_end[1], gate_end[2], gate_end[3])
    rect(cell, "met3", vvar_end[0], vvar_end[1], VVAR_SPINE[1], vvar_end[3])
    rect(cell, "met3", VVAR_SPINE[0], 0.0, VVAR_SPINE[1], vvar_end[3])
    ports["vvar"] = ("met3", rect(cell, "met3", VVAR_SPINE[1] - 2.0, 0.0, VVAR_SPINE[1], 2.0))
    rect(cell, "met3", 0.0, VVAR_TRACK[0], VVAR_SPINE[1], VVAR_TRACK[1])

    # Stack the rest of the bypass between the coupling plates and the feed
    # The plates start above the vvar track and keep 1.2 um of met3 from it and from the coupling column.
    tops, tabs = [], []
    for index in range(COLUMN_PLATES):
        top, tab, _ = mim(cell, COLUMN_X, COLUMN_Y + index * (BYPASS + PLATE_GAP), BYPASS, BYPASS, "right")
        tops.append(top)
        tabs.append(tab)

    # Join their tops to the first bypass on met4, and their bottoms to the feed ring
    rect(cell, "met4", bypass_top[2] - 2.0, bypass_top[3] - 12.0, tops[0][0] + 1.0, bypass_top[3] - 2.0)
    rect(cell, "met4", tops[0][0], bypass_top[3] - 12.0, tops[0][0] + 1.0, tops[-1][3])
    rect(cell, "met3", tabs[0][0], tabs[0][1], tabs[0][2], tabs[-1][3])
    for tab in tabs:
        via(cell, tab[0] + 0.05, tab[1] + 2.0, tab[2] + 0.05, tab[1] + 4.0, "met1", "met3")
    return ports


def mirrored(name):
    """Name the left-hand copy of a landing."""
    head, dot, tail = name.partition(".")
    partner = {"tn": "tp", "gn": "gp"}
    return partner[head] + dot + tail if head in partner else head + ".left"


def draw(cell):
    """Draw the varactors, plates, feeds and bypass into cell in core coordinates and return the landings."""
    half = gdstk.Cell("varactor_half")
    ports = right_half(half)
    for polygon in half.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((0, 0), (0, 1)))
    landings = dict(ports)
    for name, (layer, (x0, y0, x1, y1)) in ports.items():
        landings[mirrored(name)] = (layer, (-x1, y0, -x0, y1))
    return landings

