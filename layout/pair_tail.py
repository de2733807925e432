"""Cross-coupled pair and tail"""

from devices import BAR, TAP, Mos, cut_array, mim, rect, resistor, resistor_implants, strap, tap_ring, tap_strip, via

RING_GAP = 0.35     # diffusion or poly to the inner edge of a tap ring
PAIR_BAR_GAP = 0.35  # clears the endcaps of the gates that stay off a bar


def bar(cell, x0, x1, y):
    """A poly gate bar from x0 to x1 with contacts up to met1; returns its met1 box."""
    rect(cell, "poly", x0, y, x1, y + BAR)
    rect(cell, "npc", x0 - 0.01, y - 0.01, x1 + 0.01, y + BAR + 0.01)
    cut_array(cell, "licon", 0.17, 0.17, x0 + 0.08, y + 0.09, x1 - 0.08, y + BAR - 0.09)
    rect(cell, "li", x0, y + 0.09, x1, y + BAR - 0.09)
    cut_array(cell, "mcon", 0.17, 0.19, x0 + 0.08, y + 0.09, x1 - 0.08, y + BAR - 0.09)
    return rect(cell, "met1", x0, y + 0.03, x1, y + BAR - 0.03)


def dummy_gate(cell, device, index, outer, y):
    """Tie a dummy gate to its outer column on li, through a poly pad between y and y + BAR."""
    gate = device.gates[index]
    spread = max(0.0, (0.33 - device.length) / 2)
    low, high = (y, device.y) if y < device.y else (device.y1, y + BAR)
    rect(cell, "poly", gate, low, gate + device.length, high)
    rect(cell, "poly", gate - spread, y, gate + device.length + spread, y + BAR)
    rect(cell, "npc", gate - spread - 0.01, y - 0.01, gate + device.length + spread + 0.01, y + BAR + 0.01)
    middle = gate + device.length / 2
    rect(cell, "licon", middle - 0.085, y + 0.09, middle + 0.085, y + BAR - 0.09)
    column = device.columns[outer]
    rect(cell, "li", min(column - 0.085, middle - 0.165), y + 0.09, max(column + 0.085, middle + 0.165), y + BAR - 0.09)
    rect(cell, "li", column - 0.085, min(y + 0.09, device.y), column + 0.085, max(y + BAR - 0.09, device.y1))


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


def draw(cell):
    ports = {}

    # Draw the current row as dummy, main 6, low band 2, main 10, low band 2, main 6, dummy
    base = 2.2
    current = Mos(cell, -11.785, base, 10.0, 0.5, 28, "n", bars=())
    for gate in current.gates[1:-1]:
        rect(cell, "poly", gate, current.y1, gate + 0.5, current.y1 + 0.5)
    vbn_bar = bar(cell, current.gates[1], current.gates[26] + 0.5, current.y1 + 0.15)
    dummy_gate(cell, current, 0, 0, base - 0.5)
    dummy_gate(cell, current, 27, 28, base - 0.5)
    current_ring = tap_ring(cell, current.x - RING_GAP, base - 0.8, current.x1 + RING_GAP, current.y1 + 0.85)

    # Strap sources, low-band and main drains
    main_drains = [2, 4, 6, 10, 12, 14, 16, 18, 22, 24, 26]
    extra_drains = [8, 20]
    sources = list(range(1, 28, 2)) + [0, 28]
    strap(cell, current, sources, base + 0.3, base + 2.7)
    rect(cell, "met2", current_ring[0], base + 0.3, current_ring[2], base + 2.7)
    for side in (current_ring[0], current_ring[2] - 0.41):
        via(cell, side, base + 0.3, side + 0.41, base + 2.7, "met1", "met2")
    strap(cell, current, extra_drains, base + 3.1, base + 5.1)
    rect(cell, "met2", -8.7, base + 3.1, current.columns[20], base + 5.1)
    strap(cell, current, main_drains, base + 5.5, base + 9.7)

    # Place the cascodes above, low band on the left
    cascode_base = current_ring[3] + RING_GAP
    main = Mos(cell, -5.445, cascode_base, 10.0, 0.15, 22, "n", bars=("top",))
    extra = Mos(cell, -8.695, cascode_base, 10.0, 0.15, 4, "n", bars=("top",))
    cascode_ring = open_ring(cell, extra.x - RING_GAP, current_ring[3], -extra.x + RING_GAP, main.y1 + 0.85)
    strap(cell, main, range(0, 23, 2), cascode_base + 0.3, cascode_base + 4.3)
    strap(cell, extra, range(0, 5, 2), cascode_base + 0.3, cascode_base + 4.3)
    strap(cell, main, range(1, 22, 2), cascode_base + 4.8, main.y1 - 0.3)
    strap(cell, extra, [1, 3], cascode_base + 4.8, main.y1 - 0.3)
    tail_box = (extra.columns[1] - 0.145, cascode_base + 4.8, main.columns[21] + 0.145, main.y1 - 0.4)
    rect(cell, "met2", *tail_box)
    via(cell, *tail_box, "met2", "met3")

    # Carry main and low-band drains up to the cascodes
    rect(cell, "met2", -4.0, base + 5.5, 4.0, cascode_base + 4.3)
    via(cell, -8.6, base + 3.2, -6.6, base + 5.0, "met2", "met3")
    via(cell, -8.6, cascode_base + 0.4, -6.6, cascode_base + 4.2, "met2", "met3")
    rect(cell, "met3", -8.6, base + 3.2, -6.6, cascode_base + 4.2)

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
    tp_bar = bar(cell, pair.gates[3], pair.gates[28] + 0.15, pair.y1 + PAIR_BAR_GAP)
    tn_bar = bar(cell, pair.gates[1], pair.gates[26] + 0.15, pair.y - PAIR_BAR_GAP - BAR)
    dummy_gate(cell, pair, 0, 0, pair.y1 + PAIR_BAR_GAP)
    dummy_gate(cell, pair, 29, 30, pair.y - PAIR_BAR_GAP - BAR)
    pair_ring = open_ring(cell, pair.x - RING_GAP, cascode_ring[3], pair.x1 + RING_GAP, pair.y1 + PAIR_BAR_GAP + BAR + RING_GAP)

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

    # Fold the feed resistor into eight 25 um segments, both ends at the bottom
    pitch, body = 1.2, 2.5
    heads = [resistor(cell, -23.5 + pitch * index, body, 25.0) for index in range(8)]
    resistor_implants(cell, -23.5, heads[0][0][1], -23.5 + pitch * 7 + 0.35, heads[0][1][3])
    for index in range(7):
        end = 1 if index % 2 == 0 else 0
        left, right = heads[index][end], heads[index + 1][end]
        if end:
            rect(cell, "li", left[0], right[3] - 0.58, right[2], right[3])
        else:
            rect(cell, "li", left[0], left[1], right[2], left[1] + 0.58)
    for index in (0, 7):
        x0, y0, x1, y1 = heads[index][0]
        cut_array(cell, "mcon", 0.17, 0.19, x0 + 0.09, y0 + 0.18, x1 - 0.09, y1 - 0.1)
        rect(cell, "met1", x0 - 0.05, y0 + 0.18, x1 + 0.05, y1 - 0.03)
    via(cell, -23.55, 0.65, -23.1, 2.4, "met1", "met3")
    via(cell, heads[7][0][0] - 0.05, 0.65, heads[7][0][2] + 0.05, 2.4, "met1", "met2")

    # Bring vbc down the left edge and across to the main cascode's bar
    vbc_bar = main.bars["top"]
    via(cell, vbc_bar[0], vbc_bar[1], vbc_bar[0] + 0.5, vbc_bar[3], "met1", "met3")
    rect(cell, "met3", -23.9, 0.0, -22.9, vbc_bar[3] + 0.1)
    rect(cell, "met3", -23.9, vbc_bar[1] - 0.1, vbc_bar[0] + 0.5, vbc_bar[3] + 0.1)
    ports["vbc"] = ("met3", (-23.9, 0.0, -22.9, 1.0))

    # Route the low-band cascode's gate up the resistor's right side
    gate_x0, gate_x1 = -15.3, -14.5
    extra_bar = extra.bars["top"]
    via(cell, *extra_bar, "met1", "met2")
    rect(cell, "met2", gate_x0, 0.65, gate_x1, 35.3)
    rect(cell, "met2", gate_x0, extra_bar[1] - 0.1, extra_bar[2], extra_bar[3] + 0.1)

    # Add the gate capacitor
    top, bottom, _ = mim(cell, -23.5, 31.5, 8.0, 8.0, "top")
    # The via to the top plate keeps 1.2 um of met3 clear of the bottom plate.
    rect(cell, "met4", -16.2, 29.4, -15.8, top[1] + 0.2)
    via(cell, -16.2, 29.4, gate_x1, 30.1, "met2", "met4")

    # Add the band switch in its own ring
    switch = Mos(cell, -12.6, 34.5, 1.0, 0.15, 1, "n", bars=("top",))
    switch_ring = tap_ring(cell, switch.x - RING_GAP, switch.y - RING_GAP, switch.x1 + RING_GAP, switch.y1 + 0.5 + RING_GAP)
    via(cell, switch.columns[0] - 0.145, 34.6, switch.columns[0] + 0.145, 35.2, "met1", "met2")
    rect(cell, "met2", gate_x0, 34.7, switch.columns[0] + 0.145, 35.3)
    column_to_ring(cell, switch, 1, switch.x1 + RING_GAP, 34.7, 35.3)
    band_bar = switch.bars["top"]
    via(cell, *band_bar, "met1", "met3")
    rect(cell, "met3", band_bar[0], band_bar[1], band_bar[2], 43.5)
    rect(cell, "met3", -24.0, 42.5, band_bar[2], 43.5)
    ports["band"] = ("met3", (-24.0, 42.5, -23.0, 43.5))

    # Tie the switch ring and the capacitor's bottom plate to the rings below
    rect(cell, "met1", -11.6, pair_ring[3] - 0.41, -11.1, switch_ring[1] + 0.41)
    rect(cell, "met1", -11.6, pair_ring[3] - 0.41, pair_ring[0] + 0.41, pair_ring[3])
    via(cell, -16.6, bottom[1] + 0.1, -15.5, bottom[3] - 0.1, "met2", "met3")
    rect(cell, "met2", -16.6, bottom[1] + 0.1, -11.1, bottom[3] - 0.1)
    rect(cell, "met2", -11.6, switch_ring[3] - 0.41, -11.1, bottom[3] - 0.1)
    via(cell, -11.6, switch_ring[3] - 0.41, -11.1, switch_ring[3], "met1", "met2")

    # Bring vbn from the bar's right end to the bottom edge, clear of the tn rail
    via(cell, vbn_bar[2] - 0.6, vbn_bar[1], vbn_bar[2], vbn_bar[3], "met1", "met2")
    rect(cell, "met2", vbn_bar[2] - 0.6, vbn_bar[1] - 0.05, 15.5, vbn_bar[3] + 0.05)
    rect(cell, "met2", 14.5, 0.0, 15.5, vbn_bar[3] + 0.05)
    ports["vbn"] = ("met2", (14.5, 0.0, 15.5, 1.0))

    # Pad vss on the current ring's bottom side
    rect(cell, "met2", -1.0, 0.0, 1.0, current_ring[1] + 0.41)
    via(cell, -1.0, current_ring[1], 1.0, current_ring[1] + 0.41, "met1", "met2")
    ports["vss"] = ("met2", (-1.0, 0.0, 1.0, current_ring[1] + 0.41))
    return {name: (layer, tuple(round(value, 3) for value in box)) for name, (layer, box) in ports.items()}

