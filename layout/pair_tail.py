"""Cross-coupled pair and tail"""

from devices import (
    BAR, BAR_GAP, LICON_END, LICON_SIDE, NPC_END, NPC_SIDE, SD, TAP, Mos, cut_array, gate_bar, head_to_met1, rect,
    resistor, resistor_implants, strap, tap_ring, tap_strip, via,
)

RING_GAP = 0.35     # diffusion or poly to the inner edge of a tap ring
PAIR_BAR_GAP = 0.35  # clears the endcaps of the gates that stay off a bar

# Current rows: net, fingers, first column, end dummy
# The middle row is point-symmetric and the outer rows are each other's mirror, so both legs
# share the array's centre. Each leg has its own source net, so the legs meet across a break.
ROWS = [
    [("main", 6, "source", "left"), ("extra", 2, "source", None), ("main", 5, "drain", "right")],
    [("extra", 1, "source", "left"), ("main", 11, "source", None), ("extra", 1, "drain", "right")],
    [("main", 5, "source", "left"), ("extra", 2, "source", None), ("main", 6, "source", "right")],
]
CURRENT_LENGTH = 1.5
CURRENT_WIDTH = 10.0
BREAK_GAP = 0.2     # diffusion to the break's poly stripe
ARRAY_TOP = 27.5

# Straps over each row (from the diffusion's bottom) and the met3 spines that join them
STRAPS = {"main_source": (0.3, 2.3), "extra_source": (2.7, 3.7), "extra": (4.1, 5.1), "main": (5.5, 9.7)}
SPINES = {"main_source": (-13.0, 13.0), "extra_source": (-2.2, 2.2), "extra": (-7.6,), "main": (0.0,)}
SPINE_HALF = {"main_source": 0.5, "extra_source": 0.5, "extra": 1.0, "main": 0.6}

# Degeneration row, main units around the two low-band ones
DEGEN = "mmmmmememmmmm"
DEGEN_WIDTH = 1.41
DEGEN_LENGTH = 3.1
DEGEN_PITCH = 2.2

# Routing tracks beside the array
VBC_TRACK = (-23.9, -22.9)
BAND_DROP = (-25.3, -24.3)
SELECT_DROP = (-27.0, -26.0)
VBN_TRACK = (17.6, 18.6)


def dummy_gate(cell, device, index, outer, y):
    """Tie a dummy gate to its outer column on li, through a poly pad between y and y + BAR."""
    gate = device.gates[index]
    spread = max(0.0, (0.17 + 2 * LICON_SIDE - device.length) / 2)  # a pad of 0.33 um or the gate
    low, high = (y, device.y) if y < device.y else (device.y1, y + BAR)
    rect(cell, "poly", gate, low, gate + device.length, high)
    pad = rect(cell, "poly", gate - spread, y, gate + device.length + spread, y + BAR)
    rect(cell, "npc", pad[0] - NPC_SIDE, pad[1] - NPC_END, pad[2] + NPC_SIDE, pad[3] + NPC_END)
    middle = gate + device.length / 2
    rect(cell, "licon", middle - 0.085, y + LICON_END, middle + 0.085, y + BAR - LICON_END)
    column = device.columns[outer]
    rect(cell, "li", min(column - 0.085, middle - 0.165), y + LICON_END,
         max(column + 0.085, middle + 0.165), y + BAR - LICON_END)
    rect(cell, "li", column - 0.085, min(y + LICON_END, device.y), column + 0.085, max(y + BAR - LICON_END, device.y1))


def open_ring(cell, x0, y0, x1, y1):
    """A substrate tap ring with no bottom side, standing on the top side of the ring below."""
    for box in ((x0 - TAP, y1, x1 + TAP, y1 + TAP), (x0 - TAP, y0, x0, y1), (x1, y0, x1 + TAP, y1)):
        tap_strip(cell, *box)
    return (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)


def column_to_ring(cell, device, index, ring_x, y0, y1):
    """Join an outer column to the ring beside it on li and met1."""
    column = device.columns[index]
    for layer in ("li", "met1"):
        rect(cell, layer, ring_x, y0, column, y1)


def finger(cell, x, y0, y1, cut0, cut1):
    """A narrow met2 finger over a column, with via cuts between cut0 and cut1."""
    rect(cell, "met2", x - 0.13, y0, x + 0.13, y1)
    cut_array(cell, "via", 0.15, 0.17, x - 0.075, cut0, x + 0.075, cut1)


def source_stack(cell, x, y0, y1):
    """via, a narrow met2 island and via2 on a column, under a met3 strap."""
    rect(cell, "met2", x - 0.14, y0, x + 0.14, y1)
    cut_array(cell, "via", 0.15, 0.17, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)
    cut_array(cell, "via2", 0.2, 0.2, x - 0.1, y0 + 0.085, x + 0.1, y1 - 0.085)


def current_row(cell, x, y, islands):
    """One row of current fingers in islands split by poly stripes on vbn.

    Returns the column centres by net, the gate stripes that reach the bar and the end dummies."""
    columns = {net: [] for net in STRAPS}
    gates, pads = [], []
    for index, (leg, fingers, first, dummy) in enumerate(islands):
        if index:
            rect(cell, "poly", x + BREAK_GAP, y - 0.13, x + BREAK_GAP + CURRENT_LENGTH, y + CURRENT_WIDTH + 0.5)
            gates.append(x + BREAK_GAP)
            x += 2 * BREAK_GAP + CURRENT_LENGTH
        device = Mos(cell, x, y, CURRENT_WIDTH, CURRENT_LENGTH, fingers + (1 if dummy else 0), "n", bars=())
        active = list(range(device.fingers))
        offset = 0
        if dummy == "left":
            active, offset = active[1:], 1
            pads.append((device, 0, 0))
        elif dummy == "right":
            active = active[:-1]
            pads.append((device, device.fingers - 1, device.fingers))
        for gate in active:
            gates.append(device.gates[gate])
        for column, centre in enumerate(device.columns):
            role = first if (column - offset) % 2 == 0 else ("drain" if first == "source" else "source")
            if column < offset or column > fingers + offset:
                role = "source"
            columns[f"{leg}_source" if role == "source" else leg].append(centre)
        x = device.x1
    return columns, gates, pads


def draw_current(cell, ports):
    """Three rows of current fingers over the degeneration row, in one substrate ring."""
    islands = ROWS[0]
    fingers = sum(count + (1 if dummy else 0) for _, count, _, dummy in islands)
    breaks = len(islands) - 1
    width = fingers * (CURRENT_LENGTH + SD) + SD * len(islands) + breaks * (2 * BREAK_GAP + CURRENT_LENGTH)
    left = -width / 2
    inner = (left - RING_GAP, -left + RING_GAP)

    # Stack the rows down from the top strip
    strips = [(ARRAY_TOP - TAP, ARRAY_TOP)]
    bars = []
    rows_y = []
    for index in reversed(range(len(ROWS))):
        y = strips[-1][0] - RING_GAP - BAR - BAR_GAP - CURRENT_WIDTH
        rows_y.append((index, y))
        strips.append((y - RING_GAP - TAP, y - RING_GAP))
    for index, y in rows_y:
        columns, gates, pads = current_row(cell, left, y, ROWS[index])
        top = y + CURRENT_WIDTH
        for gate in gates:
            rect(cell, "poly", gate, top, gate + CURRENT_LENGTH, top + 0.5)
        bars.append(gate_bar(cell, gates[0], gates[-1] + CURRENT_LENGTH, top + BAR_GAP))
        for device, gate, outer in pads:
            dummy_gate(cell, device, gate, outer, top + BAR_GAP)

        # Strap each net across the row and drop it onto its spines
        for net, (low, high) in STRAPS.items():
            xs = columns[net]
            reach = [x - SPINE_HALF[net] for x in SPINES[net]] + [x + SPINE_HALF[net] for x in SPINES[net]]
            rect(cell, "met2", min(xs + reach) - 0.145, y + low, max(xs + reach) + 0.145, y + high)
            for x in xs:
                via(cell, x - 0.145, y + low, x + 0.145, y + high, "met1", "met2")
            for x in SPINES[net]:
                via(cell, x - SPINE_HALF[net], y + low + 0.05, x + SPINE_HALF[net], y + high - 0.05, "met2", "met3")

    # Lay the degeneration row under the array
    body = strips[-1][0] - 6.5
    units = []
    for index, kind in enumerate(DEGEN):
        x = (index - (len(DEGEN) - 1) / 2) * DEGEN_PITCH - DEGEN_WIDTH / 2
        lower, upper = resistor(cell, x, body, DEGEN_LENGTH, DEGEN_WIDTH)
        units.append((kind, x, head_to_met1(cell, lower), head_to_met1(cell, upper)))
    span = (units[0][1], units[-1][1] + DEGEN_WIDTH)
    resistor_implants(cell, span[0], body - 2.08, span[1], body + DEGEN_LENGTH + 2.08)
    bus = (body + DEGEN_LENGTH + 2.4, body + DEGEN_LENGTH + 3.1)

    # Join main tops on a met2 bus above the heads and lift the low-band tops to their spines
    rect(cell, "met2", span[0], bus[0], span[1], bus[1])
    for kind, x, lower, upper in units:
        if kind == "m":
            rect(cell, "met1", upper[0], upper[1], upper[2], bus[1])
            via(cell, upper[0], bus[0], upper[2], bus[1], "met1", "met2")
        else:
            via(cell, upper[0], upper[1] + 0.2, upper[2], upper[3] - 0.2, "met1", "met3")
    for x in SPINES["main_source"]:
        via(cell, x - 0.5, bus[0], x + 0.5, bus[1], "met2", "met3")

    # Run the spines from their lowest landing up to the top row
    top_row = rows_y[0][1]
    bottom_row = rows_y[-1][1]
    for net, xs in SPINES.items():
        low = {"main_source": bus[0], "extra_source": body + DEGEN_LENGTH + 0.2}.get(net, bottom_row + STRAPS[net][0])
        high = top_row + STRAPS[net][1]
        for x in xs:
            rect(cell, "met3", x - SPINE_HALF[net], low, x + SPINE_HALF[net], high)

    # Tie every lower head to a bottom strip
    strips.append((body - 2.08 - 1.22 - TAP, body - 2.08 - 1.22))
    rect(cell, "met1", span[0], strips[-1][0], span[1], body - 1.3)

    # Ring the rows and the degeneration row with substrate taps
    outer = (inner[0] - TAP, inner[1] + TAP)
    for low, high in strips:
        tap_strip(cell, outer[0], low, outer[1], high)
    for (_, top), (bottom, _) in zip(strips[1:], strips):
        tap_strip(cell, outer[0], top, inner[0], bottom)
        tap_strip(cell, inner[1], top, outer[1], bottom)

    # Bring the row bars out to the vbn track on the right
    for box in bars:
        via(cell, box[2] - 0.6, box[1], box[2], box[3], "met1", "met2")
        rect(cell, "met2", box[2] - 0.6, box[1] - 0.05, VBN_TRACK[1], box[3] + 0.05)
    bottom = strips[-1][0] - 1.5
    rect(cell, "met2", VBN_TRACK[0], bottom, VBN_TRACK[1], bars[0][3] + 0.05)
    ports["vbn"] = ("met2", (VBN_TRACK[0], bottom, VBN_TRACK[1], bottom + 1.0))

    # Pad vss on the bottom strip
    rect(cell, "met2", -1.0, bottom, 1.0, strips[-1][1])
    via(cell, -1.0, strips[-1][0], 1.0, strips[-1][1], "met1", "met2")
    ports["vss"] = ("met2", (-1.0, bottom, 1.0, strips[-1][1]))
    return {"top": ARRAY_TOP, "left": outer[0], "bottom": bottom, "top_row": top_row}


def draw_select(cell, ports, gate_y, array_left):
    """The low-band transmission gate and the gate pull-down, left of the cascodes."""
    # Share one diffusion: vbc, gsw gate, extra_gate, band gate, vss
    x, y = -21.5, 29.0
    switch = Mos(cell, x, y, 1.0, 0.15, 2, "n", bars=())
    rect(cell, "poly", switch.gates[0], switch.y1, switch.gates[0] + 0.15, switch.y1 + 0.5)
    rect(cell, "poly", switch.gates[1], switch.y - 0.5, switch.gates[1] + 0.15, switch.y)
    select_pad = gate_bar(cell, x - 0.05, x + 0.55, switch.y1 + BAR_GAP)
    band_pad = gate_bar(cell, x + 0.74, x + 1.34, switch.y - BAR_GAP - BAR)
    ring = tap_ring(cell, x - RING_GAP, switch.y - 0.5 - RING_GAP, switch.x1 + RING_GAP, switch.y1 + 0.5 + RING_GAP)
    column_to_ring(cell, switch, 2, switch.x1 + RING_GAP, switch.y + 0.04, switch.y1 - 0.04)

    # Place the pfet in an n-well of its own on vbc
    pfet = Mos(cell, x, 33.3, 4.0, 0.15, 1, "p", bars=("top",))
    well = tap_ring(cell, x - RING_GAP, pfet.y - RING_GAP, pfet.x1 + RING_GAP, pfet.y1 + 0.5 + RING_GAP, "n")
    column_to_ring(cell, pfet, 1, pfet.x1 + RING_GAP, pfet.y + 0.5, pfet.y + 1.5)

    # Tie the substrate ring down to the array's top strip
    rect(cell, "met1", ring[2] - TAP, ARRAY_TOP - TAP, ring[2], ring[1] + TAP)
    rect(cell, "met1", ring[2] - 0.41, ARRAY_TOP - TAP, array_left + TAP, ARRAY_TOP)

    # Join vbc from the track to the nfet and the well
    column = switch.column_box(0)
    via(cell, column[0], column[1], column[2], column[3], "met1", "met2")
    rect(cell, "met2", VBC_TRACK[0], column[1], column[2], column[3])
    via(cell, VBC_TRACK[0], column[1], VBC_TRACK[1], column[3], "met2", "met3")
    rect(cell, "met3", VBC_TRACK[0], 34.5, well[0] + TAP, 35.5)
    via(cell, well[0], 34.5, well[0] + TAP, 35.5, "met1", "met3")

    # Join extra_gate from both devices and run it to the low-band cascode's bar
    gate_x = (-18.6, -18.1)
    for device, index in ((switch, 1), (pfet, 0)):
        column = device.column_box(index)
        low, high = (column[1], column[3]) if device is switch else (pfet.y + 2.5, pfet.y + 3.5)
        via(cell, column[0], low, column[2], high, "met1", "met2")
        rect(cell, "met2", column[0], low, gate_x[1], high)
    rect(cell, "met2", gate_x[0], switch.column_box(1)[1], gate_x[1], gate_y[1])

    # Drop gsw and band from their tracks onto the gate pads
    via(cell, *select_pad, "met1", "met2")
    rect(cell, "met2", SELECT_DROP[0], select_pad[1] - 0.02, select_pad[2], select_pad[3] + 0.02)
    via(cell, SELECT_DROP[0], select_pad[1] - 0.02, SELECT_DROP[1], select_pad[3] + 0.02, "met2", "met3")
    rect(cell, "met3", SELECT_DROP[0], select_pad[1] - 0.02, SELECT_DROP[1], 46.4)
    ports["select"] = ("met3", (SELECT_DROP[0], 45.4, SELECT_DROP[1], 46.4))
    via(cell, *band_pad, "met1", "met2")
    rect(cell, "met2", BAND_DROP[0], band_pad[1] - 0.02, band_pad[2], band_pad[3] + 0.02)
    band_bar = pfet.bars["top"]
    via(cell, *band_bar, "met1", "met2")
    rect(cell, "met2", BAND_DROP[0], band_bar[1] - 0.02, band_bar[2], band_bar[3] + 0.02)
    for low, high in ((band_pad[1] - 0.02, band_pad[3] + 0.02), (band_bar[1] - 0.02, band_bar[3] + 0.02)):
        via(cell, BAND_DROP[0], low, BAND_DROP[1], high, "met2", "met3")
    rect(cell, "met3", BAND_DROP[0], band_pad[1] - 0.02, BAND_DROP[1], 44.0)
    ports["band"] = ("met3", (BAND_DROP[0], 43.0, BAND_DROP[1], 44.0))


def draw(cell):
    ports = {}
    array = draw_current(cell, ports)

    # Place the cascodes above, low band on the left
    cascode_base = array["top"] + RING_GAP
    main = Mos(cell, -5.445, cascode_base, 10.0, 0.15, 22, "n", bars=("top",))
    extra = Mos(cell, -8.695, cascode_base, 10.0, 0.15, 4, "n", bars=("top",))
    cascode_ring = open_ring(cell, extra.x - RING_GAP, array["top"], -extra.x + RING_GAP, main.y1 + 0.85)
    strap(cell, main, range(0, 23, 2), cascode_base + 0.3, cascode_base + 4.3)
    strap(cell, extra, range(0, 5, 2), cascode_base + 0.3, cascode_base + 4.3)
    strap(cell, main, range(1, 22, 2), cascode_base + 4.8, main.y1 - 0.3)
    strap(cell, extra, [1, 3], cascode_base + 4.8, main.y1 - 0.3)
    tail_box = (extra.columns[1] - 0.145, cascode_base + 4.8, main.columns[21] + 0.145, main.y1 - 0.4)
    rect(cell, "met2", *tail_box)
    via(cell, *tail_box, "met2", "met3")

    # Carry main and low-band drains up to the cascodes
    rect(cell, "met3", -0.6, array["top_row"], 0.6, cascode_base + 4.2)
    via(cell, -0.6, cascode_base + 0.4, 0.6, cascode_base + 4.2, "met2", "met3")
    rect(cell, "met3", -8.6, array["top_row"], -6.6, cascode_base + 4.2)
    via(cell, -8.6, cascode_base + 0.4, -6.6, cascode_base + 4.2, "met2", "met3")

    # Draw the pair row, tail on the odd and end columns, tp on 2, 6, .. 26 and tn on 4, 8, .. 28
    # The end dummies sit wholly on tail, so no dummy spans a tank node and tp and tn get seven
    # drain columns each.
    pair_base = cascode_ring[3] + RING_GAP + 2 * BAR
    pair = Mos(cell, -7.365, pair_base, 1.97, 0.15, 30, "n", bars=())
    top_gates = [j for j in range(3, 29) if j % 4 in (3, 0)]
    bottom_gates = [j for j in range(1, 27) if j % 4 in (1, 2)]
    for j in top_gates:
        rect(cell, "poly", pair.gates[j], pair.y1, pair.gates[j] + 0.15, pair.y1 + PAIR_BAR_GAP + BAR)
    for j in bottom_gates:
        rect(cell, "poly", pair.gates[j], pair.y - PAIR_BAR_GAP - BAR, pair.gates[j] + 0.15, pair.y)
    tp_bar = gate_bar(cell, pair.gates[3], pair.gates[28] + 0.15, pair.y1 + PAIR_BAR_GAP)
    tn_bar = gate_bar(cell, pair.gates[1], pair.gates[26] + 0.15, pair.y - PAIR_BAR_GAP - BAR)
    dummy_gate(cell, pair, 0, 0, pair.y1 + PAIR_BAR_GAP)
    dummy_gate(cell, pair, 29, 30, pair.y - PAIR_BAR_GAP - BAR)
    open_ring(cell, pair.x - RING_GAP, cascode_ring[3], pair.x1 + RING_GAP, pair.y1 + PAIR_BAR_GAP + BAR + RING_GAP)

    # Strap each drain net beside the bar of the gates it drives
    tp_strap = rect(cell, "met2", -13.5, pair.y1 + 0.2, pair.columns[26] + 0.13, pair.y1 + 1.6)
    tn_strap = rect(cell, "met2", pair.columns[4] - 0.13, pair.y - 1.6, 13.5, pair.y - 0.2)
    for column in range(2, 27, 4):
        finger(cell, pair.columns[column], pair.y + 0.3, tp_strap[1], pair.y + 0.385, pair.y1 - 0.13)
    for column in range(4, 29, 4):
        finger(cell, pair.columns[column], tn_strap[3], pair.y1 - 0.3, pair.y + 0.13, pair.y1 - 0.385)
    cut_array(cell, "via", 0.15, 0.17, tp_bar[0] + 0.1, tp_bar[1] + 0.07, min(tp_bar[2], tp_strap[2]) - 0.1, tp_bar[3] - 0.07)
    cut_array(cell, "via", 0.15, 0.17, tn_strap[0] + 0.1, tn_bar[1] + 0.07, tn_bar[2] - 0.1, tn_bar[3] - 0.07)

    # Run the tail on met3 over the sources and down to the cascodes
    for column in [0, *range(1, 30, 2), 30]:
        source_stack(cell, pair.columns[column], pair.y + 0.5, pair.y1 - 0.5)
    rect(cell, "met3", pair.columns[0] - 0.2, pair.y + 0.3, pair.columns[30] + 0.2, pair.y1 - 0.3)
    rect(cell, "met3", -1.5, tail_box[1], 1.5, pair.y1 - 0.3)

    # Land tp and tn point-symmetric about the pair's centre
    centre = (pair.y + pair.y1) / 2
    rect(cell, "met2", -13.5, centre - 1.0, -10.5, tp_strap[3])
    rect(cell, "met2", 10.5, tn_strap[1], 13.5, centre + 1.0)
    via(cell, -13.5, centre - 1.0, -10.5, centre + 1.0, "met2", "met4")
    via(cell, 10.5, centre - 1.0, 13.5, centre + 1.0, "met2", "met4")
    ports["tp"] = ("met4", (-13.5, centre - 1.0, -10.5, centre + 1.0))
    ports["tn"] = ("met4", (10.5, centre - 1.0, 13.5, centre + 1.0))

    # Bring vbc up the left edge and across to the main cascode's bar
    vbc_bar = main.bars["top"]
    bottom = array["bottom"]
    via(cell, vbc_bar[0], vbc_bar[1], vbc_bar[0] + 0.5, vbc_bar[3], "met1", "met3")
    rect(cell, "met3", VBC_TRACK[0], bottom, VBC_TRACK[1], vbc_bar[3] + 0.1)
    rect(cell, "met3", VBC_TRACK[0], vbc_bar[1] - 0.1, vbc_bar[0] + 0.5, vbc_bar[3] + 0.1)
    ports["vbc"] = ("met3", (VBC_TRACK[0], bottom, VBC_TRACK[1], bottom + 1.0))

    # Feed the low-band cascode's gate from the switch
    extra_bar = extra.bars["top"]
    gate_y = (extra_bar[1] - 0.1, extra_bar[3] + 0.1)
    via(cell, *extra_bar, "met1", "met2")
    draw_select(cell, ports, gate_y, array["left"])
    rect(cell, "met2", -18.6, gate_y[0], extra_bar[2], gate_y[1])
    return {name: (layer, tuple(round(value, 3) for value in box)) for name, (layer, box) in ports.items()}
