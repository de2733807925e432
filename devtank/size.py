"""Tank ledger and Andronov-Hopf sizing"""

import argparse
import math
import sys
import time
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq, fsolve

from devtank import hopf
from devtank.corners import corner, corners
from devtank.tank import (amplitude_at, BANDS, BUFFER_CURRENT, BUFFER_GM_ID, BUFFER_LENGTH, Design,
                          fixed_parts, INDUCTOR_Q, Kit, operating_source, pair_current, PAIR_LENGTH,
                          Q_FREQUENCY, SWITCH_LENGTH, switch_parts, switch_resistance, tank, TUNING_POINTS,
                          varactor_capacitance, varactor_gate_peak, VARACTOR_LENGTH, varactor_resistance,
                          VVAR)

# Frequency plan at typical (Hz)
TOP_FREQUENCY = 2.81e9
BOTTOM_FREQUENCY = 2.15e9
OVERLAP = 120e6

PLAN_INDUCTANCE = 6.0e-9

# None lets the inductor follow the ledger with no padding. A value holds it and closes the
# ledger with a differential MIM across the tank instead.
HELD_INDUCTANCE = 6.0e-9


# Varactor
COUPLING_RATIO = 10.0

# Band switch (Ohm)
SWITCH_RESISTANCE = 11.0

# Pair
PAIR_MULTIPLE = 3
HOPF_CORNER = "ss_hot"
HOPF_VTUNE = 0.4
SWITCH_CORNER = "ss_hot"

# Kit grid and MIM limits (um)
GRID = 0.005
MIM_SIDE = 30.0

# Amplitude window (V)
KVCO_POINTS = np.round(np.arange(0.4, 1.601, 0.1), 3)
AMPLITUDE_FLOOR = 0.5
KVCO_AMPLITUDE = 1.0
STRESS_CEILING = 1.7
LOWEST_TAIL = 0.3e-3


# MIM geometry

def mim_geometry(kit, capacitance, exact=False):
    """Fewest equal square cap_mim_m3_1 units of at most MIM_SIDE that give a capacitance."""
    if capacitance <= 0.0:
        return (0, 0.0, 0.0)
    largest = kit.mim((1, MIM_SIDE, MIM_SIDE))
    count = max(1, math.ceil(capacitance / largest - 1e-9))
    side = math.sqrt(capacitance / (count * kit.mim_area)) - kit.mim_bias
    if not exact:
        side = round(side / GRID) * GRID
    return (count, side, side)


def mim_text(geometry):
    count, width, length = geometry
    return f"{count} x cap_mim_m3_1 w={width:.3f} l={length:.3f}"



# Pair

def feasible_width(kit, tail):
    """Narrowest pair that can carry the tail current with its source at vss."""
    return tail / (2 * float(kit.short.current(kit.vdd, kit.vdd, 0.0)))



# Buffer

def buffer_width(kit):
    return BUFFER_CURRENT / kit.short.density_at(BUFFER_GM_ID)



# Ledger

def solve_ledger(kit, design, amplitudes, held=None):
    """Inductor, varactor width and switch MIM that place the band edges at typical.

    With the inductor held, a differential MIM across the tank takes its place.
    """
    fixed = {band: fixed_parts(kit, replace(design, padding=(0, 0.0, 0.0)), band) for band in BANDS}

    def trial(values):
        width, switch = values[1] * 100.0, values[2] * 1e-12
        coupling = COUPLING_RATIO * width * kit.varactor.largest()
        if held:
            padding, inductance = mim_geometry(kit, values[0] * 1e-12, exact=True), held
        else:
            padding, inductance = (0, 0.0, 0.0), values[0] * 1e-9
        candidate = replace(design, inductance=inductance, varactor_width=width, padding=padding,
                            coupling=mim_geometry(kit, coupling, exact=True),
                            switch_mim=mim_geometry(kit, switch, exact=True))
        return candidate

    def with_padding(candidate, band):
        parts = dict(fixed[band])
        if candidate.padding[0]:
            parts["padding"] = kit.mim(candidate.padding)
        return parts

    def edges(candidate):
        found = {}
        for band in BANDS:
            for vtune in (TUNING_POINTS[0], TUNING_POINTS[-1]):
                amplitude = amplitudes[(band, vtune)]
                found[(band, vtune)] = tank(kit, candidate, band, vtune, amplitude,
                                           with_padding(candidate, band))["frequency"]
        return found

    def residual(values):
        if np.any(np.asarray(values) <= 0):
            return [1.0, 1.0, 1.0]
        found = edges(trial(values))
        overlap = found[("low", 1.6)] - found[("high", 0.4)]
        return [found[("high", 1.6)] / TOP_FREQUENCY - 1, found[("low", 0.4)] / BOTTOM_FREQUENCY - 1,
                (overlap - OVERLAP) / 1e9]

    first = kit.mim(design.padding) * 1e12 if held else design.inductance * 1e9
    start = [first if first > 0 else 0.3, design.varactor_width / 100.0, kit.mim(design.switch_mim) * 1e12]
    values, info, status, message = fsolve(residual, start, full_output=True, xtol=1e-10)
    if status != 1 or max(abs(value) for value in info["fvec"]) > 1e-6:
        raise RuntimeError(f"ledger did not close: {message}")
    return trial(values)


def hopf_width(kit, design, band="low", vtune=HOPF_VTUNE):
    """Smallest pair width at which the tank's equilibrium loses stability.

    Returns the width, the angular frequency and whether the width is only the
    narrowest pair that can carry the tail current, because the equilibrium is
    already unstable there and no Hopf point exists on the constant-current branch.
    """
    tail = BANDS[band]
    narrowest = 1.05 * feasible_width(kit, tail)

    def model(width):
        candidate = replace(design, pair_width=width)
        state = tank(kit, candidate, band, vtune, 0.0)
        current = pair_current(kit, width, tail, span=0.01, points=21)
        return current, state["resistance"], state["capacitance"], state["inductance"]

    try:
        width, omega = hopf.hopf_point(model, narrowest, 500.0)
        return width, omega, False
    except hopf.AlreadyUnstable:
        current, resistance, capacitance, inductance = model(narrowest)
        return narrowest, 1.0 / np.sqrt(capacitance * inductance), True


def pair_layout(kit, width):
    """Even finger count near the table's finger width, each finger on the kit grid."""
    fingers = max(2, 2 * round(width / (2 * kit.short.finger)))
    finger = round(width / fingers / GRID) * GRID
    return fingers * finger, fingers


def initial_design(kit_typical, kit_switch):
    switch = 1.0 / (SWITCH_RESISTANCE * kit_switch.short.triode_conductance(kit_switch.vdd, 0.0))
    fingers = math.ceil(switch / kit_switch.short.finger)
    width = 100.0
    return Design(inductance=6e-9, varactor_width=width,
                  coupling=mim_geometry(kit_typical, COUPLING_RATIO * width * kit_typical.varactor.largest(), True),
                  switch_mim=mim_geometry(kit_typical, 0.3e-12, True),
                  switch_width=fingers * kit_switch.short.finger, pair_width=20.0,
                  buffer_width=buffer_width(kit_typical))


def edge_amplitudes(kit, design):
    return {(band, vtune): amplitude_at(kit, design, band, vtune)["amplitude"]
            for band in BANDS for vtune in (TUNING_POINTS[0], TUNING_POINTS[-1])}


def size(kits, hopf_corner=HOPF_CORNER, report=print, held=None):
    """Close the ledger at typical and the Hopf condition at the sizing corner together."""
    typical, sizing = kits["tt"], kits[hopf_corner]
    design = initial_design(typical, kits[SWITCH_CORNER])
    if held:
        design = replace(design, inductance=held, padding=mim_geometry(typical, 0.3e-12, exact=True))
    amplitudes = {(band, vtune): 1.0 for band in BANDS for vtune in (TUNING_POINTS[0], TUNING_POINTS[-1])}

    # Iterate ledger, Hopf width and amplitudes
    for step in range(12):
        design = solve_ledger(typical, design, amplitudes, held)
        minimum, _, bounded = hopf_width(sizing, design)
        previous = design.pair_width
        design = replace(design, pair_width=PAIR_MULTIPLE * minimum)
        amplitudes = edge_amplitudes(typical, design)
        report(f"  pass {step + 1}: L {design.inductance * 1e9:.3f} nH, padding "
               f"{typical.mim(design.padding) * 1e15:.0f} fF, varactor {design.varactor_width:.1f} um, "
               f"pair minimum {minimum:.3f} um{' (tail-bound)' if bounded else ''}")
        if abs(design.pair_width - previous) < 1e-3 * previous:
            break
    else:
        raise RuntimeError("ledger and Hopf width did not converge")

    # Round to the kit and let the inductor follow
    fingers = max(2, round(design.varactor_width / typical.varactor.finger))
    width = fingers * typical.varactor.finger
    design = replace(design, varactor_width=width,
                     coupling=mim_geometry(typical, COUPLING_RATIO * width * typical.varactor.largest()),
                     switch_mim=mim_geometry(typical, typical.mim(design.switch_mim)),
                     padding=mim_geometry(typical, typical.mim(design.padding)))
    for step in range(8):
        design = follow_inductor(typical, design, amplitudes, held)
        minimum, omega, bounded = hopf_width(sizing, design)
        chosen, _ = pair_layout(typical, PAIR_MULTIPLE * minimum)
        settled = abs(chosen - design.pair_width) < GRID / 2
        design = replace(design, pair_width=chosen)
        amplitudes = edge_amplitudes(typical, design)
        if settled:
            break
    else:
        raise RuntimeError("rounded pair width did not settle")
    return design, minimum, omega, bounded


def follow_inductor(kit, design, amplitudes, held=None):
    """Inductor, or with the inductor held the padding, that puts the top of the high band on target."""
    amplitude = amplitudes[("high", 1.6)]
    if held:
        def error(capacitance):
            candidate = replace(design, padding=mim_geometry(kit, capacitance, exact=True))
            return TOP_FREQUENCY - tank(kit, candidate, "high", 1.6, amplitude)["frequency"]
        found = brentq(error, 1e-15, 5e-12, xtol=1e-19)
        return replace(design, padding=mim_geometry(kit, found))

    def error(inductance):
        candidate = replace(design, inductance=inductance)
        return tank(kit, candidate, "high", 1.6, amplitude)["frequency"] - TOP_FREQUENCY
    return replace(design, inductance=brentq(error, 0.5e-9, 100e-9, xtol=1e-15))


# Report

def ledger_lines(kit, design):
    amplitudes = edge_amplitudes(kit, design)
    fixed = fixed_parts(kit, design, "high")
    on, off, series, end = switch_parts(kit, design)
    varactor = {key: varactor_capacitance(kit, design, key[1], value) for key, value in amplitudes.items()}
    parts = [("pair", fixed["pair"]), ("buffer input", fixed["buffer input"]),
             ("varactor minimum through Cc", varactor[("high", 1.6)]), ("switch off-state", off),
             ("wiring", fixed["wiring"]), ("inductor self-capacitance", fixed["inductor self-capacitance"])]
    if "padding" in fixed:
        parts.append(("padding, differential MIM", fixed["padding"]))
    total = sum(value for _, value in parts)
    lines = ["Capacitance ledger, differential, tt (large signal at the averaged amplitude)",
             f"  {'part':34s} {'fF':>8s}"]
    lines += [f"  {name:34s} {value * 1e15:8.1f}" for name, value in parts]
    lines += [f"  {'fixed part':34s} {total * 1e15:8.1f}",
              f"  {'varactor range, high band':34s} {(varactor[('high', 0.4)] - varactor[('high', 1.6)]) * 1e15:8.1f}",
              f"  {'varactor range, low band':34s} {(varactor[('low', 0.4)] - varactor[('low', 1.6)]) * 1e15:8.1f}",
              f"  {'switch step (on minus off)':34s} {(on - off) * 1e15:8.1f}",
              f"  inductor {design.inductance * 1e9:.3f} nH differential, Q = {INDUCTOR_Q:g} at "
              f"{Q_FREQUENCY / 1e9:g} GHz (plan: 0.567 pF and 6.0 nH)"]
    edges = {}
    for band in BANDS:
        for vtune in (TUNING_POINTS[0], TUNING_POINTS[-1]):
            edges[(band, vtune)] = tank(kit, design, band, vtune, amplitudes[(band, vtune)])["frequency"]
    lines += [f"  high band {edges[('high', 0.4)] / 1e9:.3f} to {edges[('high', 1.6)] / 1e9:.3f} GHz, "
              f"low band {edges[('low', 0.4)] / 1e9:.3f} to {edges[('low', 1.6)] / 1e9:.3f} GHz, "
              f"overlap {(edges[('low', 1.6)] - edges[('high', 0.4)]) / 1e6:.0f} MHz"]
    return lines


def size_lines(kits, design, minimum, omega, bounded, hopf_corner):
    typical, sizing = kits["tt"], kits[hopf_corner]
    varactor_fingers = round(design.varactor_width / typical.varactor.finger)
    coupling = typical.mim(design.coupling)
    largest = design.varactor_width * typical.varactor.largest()
    ratio = coupling / (coupling + largest)
    switch_fingers = round(design.switch_width / sizing.short.finger)
    on, off, series, end = switch_parts(typical, design)
    channel, gate = varactor_resistance(typical, design, TUNING_POINTS[0])
    lines = ["Device sizes",
             f"  varactor: nfet_01v8 l={VARACTOR_LENGTH:g} w={design.varactor_width:g} nf={varactor_fingers} "
             f"per side ({typical.varactor.finger:g} um fingers), largest {largest * 1e15:.0f} fF, "
             f"series resistance {channel + gate:.2f} Ohm at vtune 0.4 V",
             f"  Cc: {coupling * 1e12:.3f} pF per side, {COUPLING_RATIO:g} times the largest varactor "
             f"capacitance ({mim_text(design.coupling)})",
             f"      reason: k = Cc/(Cc + Cv) is {ratio:.3f} at the largest capacitance, as the stress budget "
             f"assumes, and a larger ratio adds MIM area for little range",
             f"  band-switch MIM: {series * 1e12:.3f} pF per side ({mim_text(design.switch_mim)})",
             *([f"  padding: differential MIM {typical.mim(design.padding) * 1e12:.3f} pF "
                f"({mim_text(design.padding)})"] if design.padding[0] else []),
             f"  band switch: nfet_01v8 l={SWITCH_LENGTH:g} w={design.switch_width:g} nf={switch_fingers}, "
             f"on-resistance {switch_resistance(kits[SWITCH_CORNER], design.switch_width):.2f} Ohm at "
             f"{SWITCH_CORNER} "
             f"(limit {SWITCH_RESISTANCE:g}), off-state {end * 1e15:.1f} fF per end at tt",
             f"  buffer follower (assumed for its load): l={BUFFER_LENGTH:g} w={design.buffer_width:.1f} "
             f"at gm/ID {BUFFER_GM_ID:g}"]

    # Hopf point at the sizing corner
    tail = BANDS["low"]
    state = tank(sizing, replace(design, pair_width=minimum), "low", HOPF_VTUNE, 0.0)
    width, fingers = pair_layout(typical, PAIR_MULTIPLE * minimum)
    chosen = pair_current(sizing, width, tail, span=0.01, points=21)
    critical = hopf.small_signal_conductance(pair_current(sizing, minimum, tail, span=0.1, points=201))
    cubic = hopf.cubic_coefficient(pair_current(sizing, minimum, tail, span=0.1, points=201))
    source = operating_source(sizing, width, tail)
    if bounded:
        found = (f"  NO Hopf point: the equilibrium is already unstable at {minimum:.3f} um, the narrowest pair "
                 f"that carries {tail * 1e3:.1f} mA (source near vss); that width stands as the minimum")
    else:
        found = (f"  minimum pair width {minimum:.3f} um (l={PAIR_LENGTH:g}), supercritical: "
                 f"{'yes' if cubic < 0 else 'NO'} (cubic term {cubic * 1e3:.3g} mA/V^3)")
    lines += [f"Andronov-Hopf point, {hopf_corner} ({sizing.vdd:g} V, {sizing.temp:g} C), low band, "
              f"vtune {HOPF_VTUNE:g} V, tail {tail * 1e3:.1f} mA",
              f"  tank {state['capacitance'] * 1e15:.1f} fF, {omega / 2 / np.pi / 1e9:.3f} GHz, "
              f"Rt {state['resistance']:.0f} Ohm (loss conductance {2e3 / state['resistance']:.3f} mS "
              f"against the pair's gm - gds, {2 * critical * 1e3:.3f} mS at this width)",
              found,
              f"  multiple {PAIR_MULTIPLE}, chosen w={width:g} nf={fingers} "
              f"({width / fingers:g} um fingers), start-up ratio "
              f"{hopf.small_signal_conductance(chosen) * state['resistance']:.2f}, common source "
              f"{source:.3f} V"]
    return lines


def amplitude_table(kits, design, names, tails=None):
    tails = tails or BANDS
    found = {}
    for name in names:
        kit = kits[name]
        fixed = {band: fixed_parts(kit, design, band) for band in BANDS}
        for band, tail in tails.items():
            current = pair_current(kit, design.pair_width, tail)
            for vtune in TUNING_POINTS:
                found[(name, band, vtune)] = amplitude_at(kit, design, band, vtune, tail, current, fixed[band])
    return found


def amplitude_lines(found, names, tails):
    lines = [f"Amplitude by first-order averaging (tail {tails['high'] * 1e3:.1f} mA high band, "
             f"{tails['low'] * 1e3:.1f} mA low band)",
             f"  {'corner':8s} {'band':5s} {'vtune':>5s} {'f GHz':>7s} {'Rt Ohm':>7s} {'A V':>6s} {'vs min':>6s}"]
    for name in names:
        for band in BANDS:
            for vtune in TUNING_POINTS:
                state = found[(name, band, vtune)]
                shown = (">" if state["clipped"] else "") + f"{state['amplitude']:.3f}"
                source = "-" if state["source"] is None else f"{state['source']:.3f}"
                lines.append(f"  {name:8s} {band:5s} {vtune:5.1f} {state['frequency'] / 1e9:7.3f} "
                             f"{state['resistance']:7.0f} {shown:>6s} {source:>6s}")
    return lines


def edge_lines(found, names):
    lines = ["Band edges over corners (GHz, at each point's averaged amplitude)",
             f"  {'corner':8s} {'high band':>15s} {'low band':>15s} {'overlap MHz':>12s}"]
    for name in names:
        edges = {(band, vtune): found[(name, band, vtune)]["frequency"] / 1e9
                 for band in BANDS for vtune in (TUNING_POINTS[0], TUNING_POINTS[-1])}
        overlap = (edges[("low", 1.6)] - edges[("high", 0.4)]) * 1e3
        lines.append(f"  {name:8s} {edges[('high', 0.4)]:7.3f}-{edges[('high', 1.6)]:.3f} "
                     f"{edges[('low', 0.4)]:7.3f}-{edges[('low', 1.6)]:.3f} {overlap:12.0f}")
    bottom = max(found[(name, "low", TUNING_POINTS[0])]["frequency"] for name in names) / 1e9
    top = min(found[(name, "high", TUNING_POINTS[-1])]["frequency"] for name in names) / 1e9
    lines.append(f"  worst bottom {bottom:.3f} GHz (limit 2.25), worst top {top:.3f} GHz (limit 2.65)")
    return lines


def window_checks(kits, design, found):
    """Floor, Kvco floor and ceiling over every corner, and the tail current window that meets all of them."""
    lines = ["Amplitude window over all corners"]
    names = list(kits)
    for band, tail in BANDS.items():
        values = [found[(name, band, vtune)]["amplitude"] for name in names for vtune in TUNING_POINTS]
        low, high = min(values), max(values)
        below = ">" if all(found[(name, band, vtune)]["clipped"] for name in names for vtune in TUNING_POINTS) else ""
        above = ">" if any(found[(name, band, vtune)]["clipped"] for name in names for vtune in TUNING_POINTS) else ""
        checks = [("floor", AMPLITUDE_FLOOR, low >= AMPLITUDE_FLOOR)]
        if band == "high":
            middle = min(found[(name, band, 1.0)]["amplitude"] for name in names)
            checks.append(("Kvco floor", KVCO_AMPLITUDE, middle >= KVCO_AMPLITUDE))
        checks.append(("ceiling", STRESS_CEILING, high <= STRESS_CEILING))
        lines.append(f"  {band} band at {tail * 1e3:.1f} mA: {below}{low:.3f} to {above}{high:.3f} V"
                     + (f", {middle:.3f} V least at vtune 1.0" if band == "high" else ""))

        # Current that puts the worst corner on each limit
        bounds = {}
        for label, limit, holds in checks:
            bounds[label] = needed_current(kits, design, band, label, limit)
            if bounds[label] is None:
                needed = "no tail current reaches it"
            elif bounds[label] == LOWEST_TAIL:
                needed = f"met from {LOWEST_TAIL * 1e3:.2f} mA or less"
            else:
                needed = f"reached at {bounds[label] * 1e3:.2f} mA"
            where = " at vtune 1.0" if label == "Kvco floor" else ""
            lines.append(f"    {label} {limit:g} V{where}: {'holds' if holds else 'FAILS'} ({needed})")
        floors = [value for label, value in bounds.items() if label != "ceiling"]
        if None in floors or bounds["ceiling"] is None:
            lines.append("    no tail current window found")
        elif max(floors) <= bounds["ceiling"]:
            lines.append(f"    tail current window {max(floors) * 1e3:.2f} to {bounds['ceiling'] * 1e3:.2f} mA")
        else:
            lines.append(f"    NO tail current meets every limit: floors need {max(floors) * 1e3:.2f} mA, "
                         f"the ceiling allows {bounds['ceiling'] * 1e3:.2f} mA")
    return lines


def needed_current(kits, design, band, label, limit):
    """Tail current that puts the worst corner exactly on a limit."""
    points = (1.0,) if label.startswith("Kvco") else TUNING_POINTS
    pick = max if label == "ceiling" else min

    def worst(tail):
        values = []
        for name, kit in kits.items():
            current = pair_current(kit, design.pair_width, tail)
            values += [amplitude_at(kit, design, band, vtune, tail, current)["amplitude"] for vtune in points]
        return pick(values) - limit

    # Search up to the largest tail that the pair can carry at every corner
    highest = 0.9 * min(2 * design.pair_width * float(kit.short.current(kit.vdd, kit.vdd, 0.0))
                        for kit in kits.values())
    lowest = LOWEST_TAIL
    if pick is min and worst(lowest) >= 0.0:
        return lowest
    try:
        return brentq(worst, lowest, highest, xtol=1e-6)
    except ValueError:
        return None


def kvco_lines(kits, design, found):
    lines = ["Large-signal Kvco in MHz/V at the smallest corner amplitude of each band"]
    names = list(kits)
    for band in BANDS:
        amplitude = min(found[(name, band, vtune)]["amplitude"] for name in names for vtune in TUNING_POINTS)
        curves = {}
        for name in names:
            kit = kits[name]
            fixed = fixed_parts(kit, design, band)
            frequencies = np.array([tank(kit, design, band, vtune, amplitude, fixed)["frequency"]
                                    for vtune in KVCO_POINTS])
            curves[name] = np.diff(frequencies) / np.diff(KVCO_POINTS) / 1e6
        lines.append(f"  {band} band at {amplitude:.3f} V")
        lines.append("    vtune " + "".join(f"{name:>9s}" for name in names))
        middles = 0.5 * (KVCO_POINTS[1:] + KVCO_POINTS[:-1])
        for index, middle in enumerate(middles):
            lines.append(f"    {middle:5.2f} " + "".join(f"{curves[name][index]:9.0f}" for name in names))
        peak = max(names, key=lambda name: curves[name].max())
        index = int(np.argmax(curves[peak]))
        lines.append(f"    peak {curves[peak][index]:.0f} MHz/V at {middles[index]:.2f} V, {peak} (limit 600)")
    return lines


def stress_lines(kits, design, found):
    """Varactor gate-source peak at the largest amplitude of each corner."""
    worst = (0.0, None)
    for name, kit in kits.items():
        for band in BANDS:
            state = found[(name, band, TUNING_POINTS[0])]
            peak = varactor_gate_peak(kit, design, TUNING_POINTS[0], state["amplitude"]) - TUNING_POINTS[0]
            worst = max(worst, (peak, f"{name} {band} band"))
    return [f"Varactor gate-source peak {worst[0]:.3f} V ({worst[1]}, vtune 0.4 V, vvar {VVAR:g} V)"]


def load(names):
    return {name: Kit(name) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.size", description=__doc__)
    parser.add_argument("--corner", default=HOPF_CORNER, help="corner of the Andronov-Hopf sizing")
    parser.add_argument("--inductance", type=float, metavar="NH",
                        help="hold the inductor and close the ledger with a differential MIM instead")
    options = parser.parse_args(argv)
    held = options.inductance * 1e-9 if options.inductance else HELD_INDUCTANCE
    corner(options.corner)
    started = time.monotonic()
    names = ["tt"] + [each.name for each in corners() if each.name != "tt"]
    kits = load(names)

    # Size
    print(f"size: ledger at tt, Andronov-Hopf at {options.corner}"
          + (f", inductor held at {held * 1e9:g} nH" if held else ""), flush=True)
    design, minimum, omega, bounded = size(kits, options.corner, held=held)
    for line in ledger_lines(kits["tt"], design) + \
            size_lines(kits, design, minimum, omega, bounded, options.corner):
        print(line, flush=True)

    # Amplitude, window, Kvco and stress
    found = amplitude_table(kits, design, names)
    shown = [name for name in ("ss_hot", "tt") if name in kits]
    for line in amplitude_lines(found, shown, BANDS) + edge_lines(found, names):
        print(line, flush=True)
    for line in window_checks(kits, design, found) + kvco_lines(kits, design, found) + \
            stress_lines(kits, design, found):
        print(line, flush=True)

    # Compare with the plan's inductor
    if not held:
        compared, _, _, _ = size(kits, options.corner, report=lambda line: None, held=PLAN_INDUCTANCE)
        print(f"Holding the inductor at {PLAN_INDUCTANCE * 1e9:g} nH (--inductance "
              f"{PLAN_INDUCTANCE * 1e9:g}) closes the ledger only with "
              f"{kits['tt'].mim(compared.padding) * 1e12:.3f} pF of differential MIM padding", flush=True)
    print(f"size: {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
