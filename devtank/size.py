"""Tank ledger and Andronov-Hopf sizing"""

import argparse
import math
import re
import sys
import time
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq, fsolve

from devtank import hopf
from devtank.corners import corner, corners, ROOT
from devtank.tank import (amplitude_at, BANDS, BUFFER, buffer_capacitance, BUFFER_CURRENT, BUFFER_GM_ID,
                          BUFFER_LENGTH, COUPLING, Design, DRAWN, fixed_parts, FIXED_PLATES, inductor_admittance,
                          INDUCTOR_HALF, INDUCTOR_HALF_RESISTANCE, inductor_quality, Kit, operating_source,
                          OXIDE_CAPACITANCE, PAIR, pair_current, PAIR_LENGTH, Q_FREQUENCY, SCHEMATIC,
                          SUBSTRATE_CAPACITANCE, SUBSTRATE_RESISTANCE, SWITCH, SWITCH_LENGTH, SWITCH_MIM,
                          switch_parts, switch_resistance, tank, TUNING_POINTS, VARACTOR, varactor_capacitance,
                          varactor_gate_peak, VARACTOR_LENGTH, varactor_loss, varactor_resistance, VVAR,
                          WINDING_CAPACITANCE)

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
KVCO_POINTS = tuple(round(0.4 + 0.1 * index, 3) for index in range(13))
AMPLITUDE_FLOOR = 0.5
KVCO_AMPLITUDE = 1.0
STRESS_CEILING = 1.7
LOWEST_TAIL = 0.3e-3

# Tune bench logs of the last sign-off run, for the pair's stress on the transistors
TUNE_LOGS = ROOT / "build" / "signoff" / "devtank" / "spec" / "tune"
PAIR_STRESS = re.compile(r"^stress_pair_v = (\S+)\s*$", re.M)

# Why each committed size stands where it does
REASONS = {
    "pair": "three times the 9.18 um Andronov-Hopf minimum at ss_hot that the first sizing found with a "
            "series-loss inductor of Q = 10, in 14 fingers on the kit grid",
    "varactor": "widened from the ledger's 170 um so that the bands cover the 4% MIM corner spread "
                "of the first corner runs",
    "coupling MIM": "five plates for the wider varactor, about ten times its largest capacitance",
    "band-switch MIM": "widened from the ledger's 13.3 um to 13.8 um, which puts the low band's bottom about "
                       "33 MHz inside its limit on the extracted core",
    "band switch": f"as sized, at most {SWITCH_RESISTANCE:g} Ohm on at {SWITCH_CORNER}",
    "fixed MIM": "two plates of opposite orientation, cut from 8.6 um to 7.6 um because the drawn core's "
                 "wiring adds about 0.1 pF; 7.6 um puts the high band's top about 37 MHz inside its limit",
    "buffer follower": "the sizing's width rounded up to four 4 um fingers",
}

# Frequencies of the inductor table (Hz)
INDUCTOR_FREQUENCIES = (2.2e9, 2.4e9, 2.7e9)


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
    return f"{count} x w={width:g} l={length:g}"


def fet_text(width, fingers=None):
    return f"w={width:g}" + (f" nf={fingers}" if fingers else "")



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
            parts["fixed MIM"] = kit.mim(candidate.padding)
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

def device_rows(kits, sized):
    """Device sizes as sized and as committed, one row a part."""
    typical = kits["tt"]
    _, pair_fingers = pair_layout(typical, sized.pair_width)
    varactor_fingers = round(sized.varactor_width / typical.varactor.finger)
    switch_fingers = round(sized.switch_width / kits[SWITCH_CORNER].short.finger)
    return [("pair", fet_text(sized.pair_width, pair_fingers), fet_text(*PAIR),
             f"nfet_01v8 l={PAIR_LENGTH:g}, each of two"),
            ("varactor", fet_text(sized.varactor_width, varactor_fingers), fet_text(*VARACTOR),
             f"nfet_01v8 l={VARACTOR_LENGTH:g}, each side"),
            ("coupling MIM", mim_text(sized.coupling), mim_text(COUPLING), "cap_mim_m3_1, each side"),
            ("band-switch MIM", mim_text(sized.switch_mim), mim_text(SWITCH_MIM), "cap_mim_m3_1, each side"),
            ("band switch", fet_text(sized.switch_width, switch_fingers), fet_text(*SWITCH),
             f"nfet_01v8 l={SWITCH_LENGTH:g}"),
            ("fixed MIM", mim_text(sized.padding), mim_text(FIXED_PLATES), "cap_mim_m3_1 across the tank"),
            ("buffer follower", fet_text(round(sized.buffer_width, 1)), fet_text(*BUFFER),
             f"nfet_01v8 l={BUFFER_LENGTH:g}, each side")]


def device_lines(kits, sized):
    lines = ["Device sizes (um), as sized and as committed in circuits/",
             f"  {'part':16s}  {'sizing':22s}  {'committed':22s}  device"]
    rows = device_rows(kits, sized)
    lines += [f"  {part:16s}  {sizing:22s}  {committed:22s}  {device}" for part, sizing, committed, device in rows]
    lines.append("Reasons for the committed sizes")
    lines += [f"  {part}: {REASONS[part]}" for part, _, _, _ in rows]
    return lines


def committed_lines(kits, design):
    typical, switch_kit = kits["tt"], kits[SWITCH_CORNER]
    largest = design.varactor_width * typical.varactor.largest()
    coupling = typical.mim(design.coupling)
    on, off, series, end = switch_parts(typical, design)
    channel, gate = varactor_resistance(typical, design, TUNING_POINTS[0])
    off_state = end - design.switch_end_load
    return ["Committed design at tt",
            f"  varactor: largest {largest * 1e15:.0f} fF per side, series resistance {channel + gate:.2f} Ohm "
            f"at vtune {TUNING_POINTS[0]:g} V",
            f"  coupling MIM: {coupling * 1e12:.3f} pF per side, {coupling / largest:.2f} times the largest "
            f"varactor capacitance, where k = Cc/(Cc + Cv) is {coupling / (coupling + largest):.3f}",
            f"  band-switch MIM: {typical.mim(design.switch_mim) * 1e12:.3f} pF per side",
            f"  fixed MIM: {typical.mim(design.padding) * 1e12:.3f} pF across the tank",
            f"  band switch: on-resistance {switch_resistance(switch_kit, design.switch_width):.2f} Ohm at "
            f"{SWITCH_CORNER} (limit {SWITCH_RESISTANCE:g}), off-state {off_state * 1e15:.1f} fF per end",
            f"  buffer follower: {buffer_capacitance(typical, design.buffer_width) * 1e15:.1f} fF differential "
            f"input at gm/ID {BUFFER_GM_ID:g}",
            f"  drawn core wiring: {design.line_load * 1e15:.0f} fF across the tank, "
            f"{design.gate_load * 1e15:.0f} fF on each varactor gate, {design.coupling_shunt * 1e15:.0f} fF "
            f"across each coupling column, {design.switch_end_load * 1e15:.0f} fF on each switch end, "
            f"{design.switch_shunt * 1e15:.0f} fF across each band-switch MIM"]


def inductor_lines(inductance):
    quality = inductor_quality(inductance, Q_FREQUENCY)
    lines = [f"Inductor network (circuits/inductor.spice): {INDUCTOR_HALF * 1e9:.1f} nH and "
             f"{INDUCTOR_HALF_RESISTANCE:g} Ohm each half, {WINDING_CAPACITANCE * 1e15:g} fF across, "
             f"{OXIDE_CAPACITANCE * 1e15:g} fF of oxide to {SUBSTRATE_RESISTANCE:g} Ohm and "
             f"{SUBSTRATE_CAPACITANCE * 1e15:g} fF at each terminal",
             f"  Q {quality:.2f} at {Q_FREQUENCY / 1e9:g} GHz",
             f"  {'f GHz':>7s} {'Rp Ohm':>8s} {'L nH':>7s} {'Q':>6s}"]
    for frequency in INDUCTOR_FREQUENCIES:
        admittance = inductor_admittance(inductance, frequency)
        effective = -1.0 / (2 * np.pi * frequency * admittance.imag)
        lines.append(f"  {frequency / 1e9:7.2f} {1.0 / admittance.real:8.0f} {effective * 1e9:7.3f} "
                     f"{-admittance.imag / admittance.real:6.2f}")
    return lines


def hopf_lines(kits, sized, minimum, omega, bounded, hopf_corner):
    typical, sizing = kits["tt"], kits[hopf_corner]
    tail = BANDS["low"]
    state = tank(sizing, replace(sized, pair_width=minimum), "low", HOPF_VTUNE, 0.0)
    width, fingers = pair_layout(typical, PAIR_MULTIPLE * minimum)
    probe = pair_current(sizing, minimum, tail, span=0.1, points=201)
    critical = hopf.small_signal_conductance(probe)
    cubic = hopf.cubic_coefficient(probe)
    if bounded:
        found = (f"  NO Hopf point: the equilibrium is already unstable at {minimum:.3f} um, the narrowest pair "
                 f"that carries {tail * 1e3:.1f} mA (source near vss); that width stands as the minimum")
    else:
        found = (f"  minimum pair width {minimum:.3f} um (l={PAIR_LENGTH:g}), supercritical: "
                 f"{'yes' if cubic < 0 else 'NO'} (cubic term {cubic * 1e3:.3g} mA/V^3)")
    lines = [f"Andronov-Hopf point, {hopf_corner} ({sizing.vdd:g} V, {sizing.temp:g} C), low band, "
             f"vtune {HOPF_VTUNE:g} V, tail {tail * 1e3:.1f} mA",
             f"  sized tank {state['capacitance'] * 1e15:.1f} fF, {omega / 2 / np.pi / 1e9:.3f} GHz, "
             f"Rt {state['resistance']:.0f} Ohm (loss conductance {2e3 / state['resistance']:.3f} mS "
             f"against the pair's gm - gds, {2 * critical * 1e3:.3f} mS at this width)",
             found,
             f"  multiple {PAIR_MULTIPLE}, sized w={width:g} nf={fingers} ({width / fingers:g} um fingers)"]

    # Check the committed pair on the committed tanks
    chosen = pair_current(sizing, PAIR[0], tail, span=0.01, points=21)
    source = operating_source(sizing, PAIR[0], tail)
    for label, design in (("schematic", SCHEMATIC), ("drawn", DRAWN)):
        own, _, own_bounded = hopf_width(sizing, design)
        resistance = tank(sizing, design, "low", HOPF_VTUNE, 0.0)["resistance"]
        lines.append(f"  committed, {label}: minimum {own:.3f} um{' (tail-bound)' if own_bounded else ''}, "
                     f"w={PAIR[0]:g} is {PAIR[0] / own:.2f} times it, start-up ratio "
                     f"{hopf.small_signal_conductance(chosen) * resistance:.2f}, common source {source:.3f} V")
    return lines


def ledger_lines(kit, designs):
    """Capacitance ledger at tt, one column a design."""
    columns = {}
    for label, design in designs.items():
        amplitudes = edge_amplitudes(kit, design)
        fixed = fixed_parts(kit, design, "high")
        on, off, series, end = switch_parts(kit, design)
        varactor = {key: varactor_capacitance(kit, design, key[1], value) for key, value in amplitudes.items()}
        parts = {"pair": fixed["pair"], "buffer input": fixed["buffer input"],
                 "varactor minimum through Cc": varactor[("high", 1.6)], "switch off-state": off,
                 "wiring, top cell": fixed["wiring"], "drawn core wiring": fixed.get("drawn core wiring", 0.0),
                 "fixed MIM": fixed.get("fixed MIM", 0.0)}
        parts["fixed part"] = sum(parts.values())
        parts["varactor range, high band"] = varactor[("high", 0.4)] - varactor[("high", 1.6)]
        parts["varactor range, low band"] = varactor[("low", 0.4)] - varactor[("low", 1.6)]
        parts["switch step (on minus off)"] = on - off
        edges = {key: tank(kit, design, key[0], key[1], value)["frequency"] for key, value in amplitudes.items()}
        columns[label] = (parts, edges)

    labels = list(designs)
    lines = ["Capacitance ledger, differential, tt, in fF (large signal at the averaged amplitude)",
             f"  {'part':30s}" + "".join(f"{label:>11s}" for label in labels)]
    for name in columns[labels[0]][0]:
        lines.append(f"  {name:30s}" + "".join(f"{columns[label][0][name] * 1e15:11.1f}" for label in labels))
    lines.append("  The drawn core's gate load and coupling shunt are counted in the varactor rows, "
                 "and its switch loads in the switch rows.")
    inductances = sorted({design.inductance for design in designs.values()})
    lines.append("  inductor " + ", ".join(f"{value * 1e9:.3f} nH" for value in inductances)
                 + " differential, the network above (plan: 0.567 pF and 6.0 nH)")
    for label in labels:
        edges = columns[label][1]
        lines.append(f"  {label:10s} high band {edges[('high', 0.4)] / 1e9:.3f} to {edges[('high', 1.6)] / 1e9:.3f} "
                     f"GHz, low band {edges[('low', 0.4)] / 1e9:.3f} to {edges[('low', 1.6)] / 1e9:.3f} GHz, "
                     f"overlap {(edges[('low', 1.6)] - edges[('high', 0.4)]) / 1e6:.0f} MHz")
    return lines


def sweep(kits, design, names, points=KVCO_POINTS, tails=None, varactor_estimate=True):
    """Averaged state at every corner, band and tuning point."""
    tails = tails or BANDS
    found = {}
    for name in names:
        kit = kits[name]
        fixed = {band: fixed_parts(kit, design, band) for band in BANDS}
        for band, tail in tails.items():
            current = pair_current(kit, design.pair_width, tail)
            for vtune in points:
                found[(name, band, vtune)] = amplitude_at(kit, design, band, vtune, tail, current, fixed[band],
                                                          varactor_estimate)
    return found


def amplitude_lines(found, names, tails):
    lines = [f"Amplitude by first-order averaging, committed design as drawn (tail {tails['high'] * 1e3:.1f} mA "
             f"high band, {tails['low'] * 1e3:.1f} mA low band)",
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
    lines = ["Band edges over corners, committed design as drawn (GHz, at each point's averaged amplitude)",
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
    lines = ["Amplitude window over all corners, committed design as drawn"]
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

        # Find the current that puts the worst corner on each limit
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
            if label == "ceiling":
                lines.append(f"    {label} {limit:g} V, a proxy for device_stress: {'holds' if holds else 'exceeded'} "
                             f"({needed}); {transistor_stress()}")
            else:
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


def transistor_stress():
    """The pair's largest stress over the corners of the last sign-off run's tune bench, as text."""
    found = {}
    for path in sorted(TUNE_LOGS.glob("*/*.log")):
        values = PAIR_STRESS.findall(path.read_text(errors="replace"))
        if values:
            found[path.parent.name] = max(float(value) for value in values)
    if not found:
        return f"no tune bench log under {TUNE_LOGS.relative_to(ROOT)} to compare (make signoff)"
    worst = max(found, key=found.get)
    return (f"the tune bench puts the pair at {found[worst]:.3f} V at most ({worst}, {len(found)} corners of the "
            f"last sign-off run), against the 2.0 V row")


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


def kvco_curves(found, names, band):
    """Kvco between neighbouring tuning points and the mean amplitude of each pair of points."""
    curves, amplitudes = {}, {}
    for name in names:
        frequencies = np.array([found[(name, band, vtune)]["frequency"] for vtune in KVCO_POINTS])
        levels = np.array([found[(name, band, vtune)]["amplitude"] for vtune in KVCO_POINTS])
        curves[name] = np.diff(frequencies) / np.diff(KVCO_POINTS) / 1e6
        amplitudes[name] = 0.5 * (levels[1:] + levels[:-1])
    return curves, amplitudes


def kvco_lines(plain, estimated, names):
    lines = ["Large-signal Kvco in MHz/V, committed design as drawn, each tuning point at its own averaged "
             "amplitude"]
    middles = [0.5 * (low + high) for low, high in zip(KVCO_POINTS[:-1], KVCO_POINTS[1:])]
    worst = {}
    for band in BANDS:
        lines.append(f"  {band} band, without the varactor loss estimate (as in the transistor simulation)")
        lines.append("    vtune " + "".join(f"{name:>9s}" for name in names))
        curves, _ = kvco_curves(plain, names, band)
        for index, middle in enumerate(middles):
            lines.append(f"    {middle:5.2f} " + "".join(f"{curves[name][index]:9.0f}" for name in names))

        # Peak of each corner, without and with the estimate
        for label, found in (("without", plain), ("with", estimated)):
            curves, amplitudes = kvco_curves(found, names, band)
            peaks = {name: int(np.argmax(curves[name])) for name in names}
            if label == "with":
                lines.append(f"  {band} band, with the varactor loss estimate")
            lines.append("    peak  " + "".join(f"{curves[name][peaks[name]]:9.0f}" for name in names))
            lines.append("    at V  " + "".join(f"{middles[peaks[name]]:9.2f}" for name in names))
            lines.append("    A V   " + "".join(f"{amplitudes[name][peaks[name]]:9.3f}" for name in names))
            for name in names:
                index = peaks[name]
                candidate = (curves[name][index], f"{band} band, {name}, {middles[index]:.2f} V, "
                                                  f"{amplitudes[name][index]:.3f} V amplitude")
                worst[label] = max(worst.get(label, candidate), candidate)
    for label in ("without", "with"):
        lines.append(f"  largest {label} the estimate {worst[label][0]:.0f} MHz/V ({worst[label][1]}), limit 600")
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


def loss_lines(kits, estimated, plain, name="tt"):
    """Averaged amplitude with and without the varactor's channel and gate loss estimate."""
    kit = kits[name]
    schematic = {estimate: sweep(kits, SCHEMATIC, [name], TUNING_POINTS, varactor_estimate=estimate)
                 for estimate in (True, False)}
    lines = [f"Varactor channel and gate loss, a silicon estimate that the nfet_01v8 model does not show "
             f"(rgatemod = 0, trnqsmod = 0), {name}, averaged amplitude in V without and with it",
             f"  {'':11s} {'as drawn':>32s} {'schematic':>32s}",
             f"  {'band':5s} {'vtune':>5s}" + f" {'Rv kOhm':>8s} {'without':>8s} {'with':>7s} {'drop':>6s}" * 2]
    for band in BANDS:
        for vtune in TUNING_POINTS:
            row = f"  {band:5s} {vtune:5.1f}"
            for design, with_loss, without in ((DRAWN, estimated, plain), (SCHEMATIC, *schematic.values())):
                state = with_loss[(name, band, vtune)]
                loss = varactor_loss(kit, design, vtune, 2 * np.pi * state["frequency"])
                level = without[(name, band, vtune)]["amplitude"]
                row += (f" {loss / 1e3:8.1f} {level:8.3f} {state['amplitude']:7.3f} "
                        f"{(level - state['amplitude']) / level * 100:5.1f}%")
            lines.append(row)

    # Find the tuning point of heaviest varactor loss, between the printed points
    for band in BANDS:
        losses = {vtune: varactor_loss(kit, DRAWN, vtune, 2 * np.pi * estimated[(name, band, vtune)]["frequency"])
                  for vtune in KVCO_POINTS}
        vtune = min(losses, key=losses.get)
        without = plain[(name, band, vtune)]["amplitude"]
        amplitude = estimated[(name, band, vtune)]["amplitude"]
        lines.append(f"  {band} band as drawn, least {losses[vtune] / 1e3:.1f} kOhm at {vtune:g} V: {without:.3f} V "
                     f"without the estimate, {amplitude:.3f} V with it ({(without - amplitude) / without * 100:.0f}% "
                     f"less)")
    return lines


def load(names):
    return {name: Kit(name) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.size", description=__doc__)
    parser.add_argument("--corner", default=HOPF_CORNER, help="corner of the Andronov-Hopf sizing")
    parser.add_argument("--inductance", type=float, metavar="NH",
                        help="hold the inductor and close the ledger with a differential MIM instead")
    parser.add_argument("--devices", action="store_true",
                        help="stop after the device sizes, the sizing's and the committed ones")
    options = parser.parse_args(argv)
    held = options.inductance * 1e-9 if options.inductance else HELD_INDUCTANCE
    corner(options.corner)
    started = time.monotonic()
    names = ["tt"] + [each.name for each in corners() if each.name != "tt"]
    kits = load(names)

    # Size
    print(f"size: ledger at tt, Andronov-Hopf at {options.corner}"
          + (f", inductor held at {held * 1e9:g} nH" if held else ""), flush=True)
    sized, minimum, omega, bounded = size(kits, options.corner, held=held)
    for line in device_lines(kits, sized):
        print(line, flush=True)
    if options.devices:
        print(f"size: {time.monotonic() - started:.0f} s", flush=True)
        return 0
    for line in committed_lines(kits, DRAWN) + inductor_lines(DRAWN.inductance) + \
            hopf_lines(kits, sized, minimum, omega, bounded, options.corner):
        print(line, flush=True)
    for line in ledger_lines(kits["tt"], {"sizing": sized, "schematic": SCHEMATIC, "drawn": DRAWN}):
        print(line, flush=True)

    # Amplitude, window, Kvco, stress and loss of the committed design
    found = sweep(kits, DRAWN, names)
    plain = sweep(kits, DRAWN, names, varactor_estimate=False)
    shown = [name for name in ("ss_hot", "tt") if name in kits]
    for line in amplitude_lines(found, shown, BANDS) + edge_lines(found, names):
        print(line, flush=True)
    for line in window_checks(kits, DRAWN, found) + kvco_lines(plain, found, names) + \
            stress_lines(kits, DRAWN, found) + loss_lines(kits, found, plain):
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
