"""Band switch and fixed tank capacitance"""

import gdstk

from devices import (
    ENDCAP, Mos, head_to_met1, mim, rect, resistor, resistor_implants, snap, tap_ring, via,
)


# Switch row
SWITCH_BASE = 87.5
HALF_FINGERS = 25
FINGER = 2.0
LENGTH = 0.15
PITCH = LENGTH + 0.33
HALF = HALF_FINGERS * PITCH + 0.33
HALF_GAP = 0.6
DUMMY_GAP = (HALF_GAP - LENGTH) / 2
BUS = (2.5, 4.2)

# Capacitors and rails
SWITCHED = 13.8
FIXED = 7.6
SWITCHED_Y = SWITCH_BASE + (2 * HALF + HALF_GAP) / 2 - SWITCHED / 2
FIXED_Y = 75.0
RAIL = (10.0, 14.0)

# Gate decoupling above the switch row
DECAP = 12.0
DECAP_COUNT = 3
DECAP_Y = 116.5
DECAP_PITCH = 13.5

# End feeds
FEED_LENGTH = 19.0
FEED_X = 20.85
FEED_Y = 78.3
FEED_LINE = (77.3, 78.0)


def draw_switch(cell):
    """Draw the switch as two halves of 25 fingers, its row turned along y so sp leaves left and sn right."""

    # Draw the halves and dummy poly flat, then turn them a quarter: Mos x runs up y, Mos y toward -x
    scratch = gdstk.Cell("scratch")
    halves = [Mos(scratch, origin, 0, FINGER, LENGTH, HALF_FINGERS, "n", bars=("top", "bottom"))
              for origin in (0.0, HALF + HALF_GAP)]
    for u in (-DUMMY_GAP - LENGTH, HALF + DUMMY_GAP, 2 * HALF + HALF_GAP + DUMMY_GAP):
        rect(scratch, "poly", u, -ENDCAP, u + LENGTH, FINGER + ENDCAP)

    # Bridge nsdm over the gap between halves, which is narrower than its spacing rule
    rect(scratch, "nsdm", HALF, -0.125, HALF + HALF_GAP, FINGER + 0.125)

    # Place the turned row
    for polygon in scratch.polygons:
        points = [(snap(FINGER / 2 - v), snap(SWITCH_BASE + u)) for u, v in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))

    def turned(box):
        u0, v0, u1, v1 = box
        return (FINGER / 2 - v1, SWITCH_BASE + u0, FINGER / 2 - v0, SWITCH_BASE + u1)

    # Strap sp columns left and sn columns right
    # The upper half mirrors the lower one, so each net gets 26 columns.
    for index, device in enumerate(halves):
        for column, u in enumerate(device.columns):
            y = SWITCH_BASE + u
            if column % 2 == index:
                via(cell, -0.9, y - 0.145, -0.25, y + 0.145, "met1", "met2")
                rect(cell, "met2", -BUS[0] - 0.1, y - 0.35, -0.25, y + 0.35)
            else:
                via(cell, 0.25, y - 0.145, 0.9, y + 0.145, "met1", "met2")
                rect(cell, "met2", 0.25, y - 0.35, BUS[0] + 0.1, y + 0.35)

    # Run the buses on met2 and met3
    top = SWITCH_BASE + 2 * HALF + HALF_GAP
    via(cell, -BUS[1], SWITCH_BASE - 0.3, -BUS[0], top + 0.3, "met2", "met3")
    via(cell, BUS[0], SWITCH_BASE - 0.3, BUS[1], top + 0.3, "met2", "met3")

    # Join the gate bars and bring them to a gsw strap below the row
    strap = (-1.5, SWITCH_BASE - 1.35, 1.5, SWITCH_BASE - 0.75)
    for side in ("top", "bottom"):
        lower = turned(halves[0].bars[side])
        upper = turned(halves[1].bars[side])
        rect(cell, "met1", lower[0], strap[1], lower[2], lower[1] + 0.1)
        rect(cell, "met1", lower[0], lower[3] - 0.1, lower[2], upper[1] + 0.1)
        via(cell, lower[0], strap[1], lower[2], strap[3], "met1", "met2")
    rect(cell, "met2", *strap)

    # Surround the row with the substrate tap ring
    ring = tap_ring(cell, -1.85, SWITCH_BASE - 1.75, 1.85, top + 0.8, "p")
    return turned(halves[1].bars["bottom"]), ring


def draw_decap(cell, bar, ring):
    """Draw the gsw decoupling plates above the switch row, bottom plates on gsw and top plates on vss."""
    plates = [mim(cell, -DECAP / 2, DECAP_Y + index * DECAP_PITCH, DECAP, DECAP, "bottom")
              for index in range(DECAP_COUNT)]

    # Join the top plates
    for (lower, _, _), (upper, _, _) in zip(plates, plates[1:]):
        rect(cell, "met4", -1.0, lower[3] - 0.5, 1.0, upper[1] + 0.5)

    # Carry gsw from the upper end of a gate bar across the tap ring on met3
    # The bar's met1 stops 0.2 short of the ring, and the via lands clear of the sp and sn straps.
    x0, _, x1, y1 = bar
    rect(cell, "met1", x0, y1 - 0.1, x1, y1 + 0.92)
    via(cell, x0, y1 + 0.22, x1, y1 + 0.92, "met1", "met3")
    rect(cell, "met3", x0 - 0.015, y1 + 0.22, x1 + 0.015, plates[0][1][3])

    # Drop vss from the first top plate to the ring's top side
    via(cell, -2.0, ring[3] - 0.41, -0.6, ring[3], "met1", "met4")
    rect(cell, "met4", -2.0, ring[3] - 0.41, -0.6, plates[0][0][1] + 0.5)


def draw_drivers(cell):
    """Draw the band inverter and feed driver, pfets on the left and nfets on the right."""
    feedp = Mos(cell, -2.4, 74.6, 4.0, LENGTH, 1, "p")
    invp = Mos(cell, -2.4, 79.7, 2.0, LENGTH, 1, "p")
    feedn = Mos(cell, 1.6, 76.6, 2.0, LENGTH, 1, "n")
    invn = Mos(cell, 1.6, 80.7, 1.0, LENGTH, 1, "n")
    nring = tap_ring(cell, -3.0, 73.8, -1.0, 82.8, "n")
    pring = tap_ring(cell, 1.0, 73.8, 3.0, 82.8, "p")

    # Tie vdd and vss sources to their rings
    column = invp.column_box(0)
    rect(cell, "met1", -3.0, 80.3, column[2], 81.1)
    column = invn.column_box(1)
    rect(cell, "met1", column[0], 80.9, 3.0, 81.5)
    column = feedn.column_box(1)
    rect(cell, "met1", column[0], 77.0, 3.0, 78.2)

    # Tie the p ring to the switch ring
    rect(cell, "met1", 1.6, pring[3] - 0.2, 2.2, SWITCH_BASE - 1.95)

    # Join the gate of the feed driver and output of the inverter, both gsw
    for device in (feedp, feedn):
        via(cell, *device.bars["top"], "met1", "met2")
    rect(cell, "met2", feedp.bars["top"][0], 78.765, feedn.bars["top"][2], 79.085)
    for device, index in ((invp, 1), (invn, 0)):
        column = device.column_box(index)
        via(cell, column[0], 80.8, column[2], 81.6, "met1", "met2")
    rect(cell, "met2", invp.column_box(1)[0], 80.8, invn.column_box(0)[2], 81.6)
    rect(cell, "met2", -0.2, 78.765, 0.2, SWITCH_BASE - 1.3)

    # Drop gsw to met3 for the tail's select
    # The landing stays under the fixed plates' met4 strips, so the core can take it down on met4.
    via(cell, -1.4, 78.765, -0.4, 79.085, "met2", "met3")
    rect(cell, "met3", -1.4, 73.4, -0.4, 79.085)
    gsw = (-1.4, 73.4, -0.4, 74.4)

    # Run the feed line out to both resistors
    for device, index in ((feedp, 1), (feedn, 0)):
        column = device.column_box(index)
        via(cell, column[0], FEED_LINE[0], column[2], FEED_LINE[1], "met1", "met2")
    rect(cell, "met2", -FEED_X - 0.35, FEED_LINE[0], FEED_X + 0.35, FEED_LINE[1])

    # Bring band in on met3 from the bottom edge
    for device in (invp, invn):
        via(cell, *device.bars["top"], "met1", "met3")
    rect(cell, "met3", invp.bars["top"][0], 81.8, invn.bars["top"][2], 82.25)
    rect(cell, "met3", 0.3, 72.0, 0.9, 82.25)
    band = rect(cell, "met3", 0.1, 72.0, 1.1, 73.0)

    # Bring vmid, vdd and vss out to the bottom edge
    column = feedp.column_box(0)
    via(cell, column[0], 74.8, column[2], 75.6, "met1", "met2")
    rect(cell, "met2", -2.45, 72.0, -2.02, 75.6)
    vmid = rect(cell, "met2", -2.835, 72.0, -1.635, 73.0)
    via(cell, -1.3, nring[1], -0.75, nring[1] + 0.41, "met1", "met2")
    vdd = rect(cell, "met2", -1.4, 72.0, -0.4, nring[1] + 0.41)
    via(cell, 1.4, pring[1], 2.8, pring[1] + 0.41, "met1", "met2")
    vss = rect(cell, "met2", 1.2, 72.0, 3.4, pring[1] + 0.41)
    return {"band": band, "gsw": gsw, "vmid": vmid, "vdd": vdd, "vss": vss}


def draw_feeds(cell):
    """Draw the two end feeds, from the feed line up to sp and sn."""
    for x, plate in ((-FEED_X - 0.35, -5.0 - SWITCHED), (FEED_X, 5.0 + SWITCHED)):
        lower, upper = resistor(cell, x, FEED_Y, FEED_LENGTH)
        resistor_implants(cell, x, FEED_Y - 2.08, x + 0.35, FEED_Y + FEED_LENGTH + 2.08)
        lower = head_to_met1(cell, lower)
        upper = head_to_met1(cell, upper)
        via(cell, lower[0], FEED_LINE[0], lower[2], FEED_LINE[1], "met1", "met2")
        via(cell, upper[0], upper[1] + 0.2, upper[2], upper[3] - 0.2, "met1", "met3")

        # Reach the bottom plate of the switched capacitor
        rect(cell, "met3", x - 0.01, upper[1] + 0.2, plate, upper[3] - 0.2)


def draw_capacitors(cell):
    """Draw the switched and fixed MIMs, each top plate under the rail of its own net."""
    # Place the switched pair
    tp_switched, _, _ = mim(cell, -5.0 - SWITCHED, SWITCHED_Y, SWITCHED, SWITCHED, "right")
    tn_switched, _, _ = mim(cell, 5.0, SWITCHED_Y, SWITCHED, SWITCHED, "left")

    # Place the fixed pair, xcfixa (top tp) on the left and xcfixb (top tn) on the right
    left = -12.0 - FIXED / 2
    tp_fixed, tn_plate, _ = mim(cell, left, FIXED_Y, FIXED, FIXED, "right")
    tn_fixed, tp_plate, _ = mim(cell, -left - FIXED, FIXED_Y, FIXED, FIXED, "left")

    # Cross each fixed bottom plate to the other node on met4
    # The strips pass over the drivers, so they are kept narrow and off the feed and band lines.
    rect(cell, "met4", tp_fixed[2] - 0.3, tp_fixed[3] - 1.0, tp_plate[2], tp_fixed[3])
    via(cell, tp_plate[0], tp_fixed[3] - 1.0, tp_plate[2], tp_fixed[3], "met3", "met4")
    rect(cell, "met4", tn_plate[0], tn_fixed[1], tn_fixed[0] + 0.3, tn_fixed[1] + 1.0)
    via(cell, tn_plate[0], tn_fixed[1], tn_plate[2], tn_fixed[1] + 1.0, "met3", "met4")

    # Join the top plates with pieces of the rails
    tp = rect(cell, "met4", -RAIL[1], tp_fixed[1], -RAIL[0], tp_switched[3])
    tn = rect(cell, "met4", RAIL[0], tn_fixed[1], RAIL[1], tn_switched[3])
    return {"tp": tp, "tn": tn}


def draw(cell):
    """Draw the band switch and fixed capacitance into cell in core coordinates and return the landings."""
    draw_decap(cell, *draw_switch(cell))
    pads = draw_drivers(cell)
    draw_feeds(cell)
    rails = draw_capacitors(cell)
    landings = {name: ("met4", box) for name, box in rails.items()}
    for name in ("band", "gsw"):
        landings[name] = ("met3", pads[name])
    for name in ("vmid", "vdd", "vss"):
        landings[name] = ("met2", pads[name])
    return landings

