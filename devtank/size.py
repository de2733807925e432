"""Tank ledger and Andronov-Hopf sizing"""

import argparse
import math
import sys
import time
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq, fsolve

from devtank import hopf
from devtank.corners import corner, corners
from devtank.tables import OUTPUT

# Currents (A)
TAIL_HIGH_BAND = 2.2e-3
TAIL_LOW_BAND = 2.6e-3
BUFFER_CURRENT = 0.6e-3

# Device lengths (um)
PAIR_LENGTH = 0.15
TAIL_LENGTH = 0.5
SWITCH_LENGTH = 0.15
BUFFER_LENGTH = 0.15
VARACTOR_LENGTH = 0.5

# Frequency plan at typical (Hz)
TOP_FREQUENCY = 2.81e9
BOTTOM_FREQUENCY = 2.15e9
OVERLAP = 120e6

# Inductor, differential (H, F)
PLAN_INDUCTANCE = 6.0e-9

# None lets the inductor follow the ledger with no padding. A value holds it and closes the
# ledger with a differential MIM across the tank instead.
HELD_INDUCTANCE = 6.0e-9

INDUCTOR_Q = 10.0
Q_FREQUENCY = 2.4e9
INDUCTOR_CAPACITANCE = 25e-15

# Wiring and buffer loads (F per tank node, S/A)
WIRING_PER_NODE = 20e-15
BUFFER_GM_ID = 8.0
FOLLOWER_GAIN = 0.8

# Varactor (V, Ohm per square, Ohm)
COUPLING_RATIO = 10.0
VVAR = 1.55
POLY_SHEET = 48.0
VARACTOR_FEED = 2e6

# Band switch (Ohm, V)
SWITCH_RESISTANCE = 11.0
SWITCH_FEED = 20e3
VMID = 1.0

# Pair
PAIR_MULTIPLE = 3
HOPF_CORNER = "ss_hot"
HOPF_VTUNE = 0.4
SWITCH_CORNER = "ss_hot"

# Kit grid and MIM limits (um)
GRID = 0.005
MIM_SIDE = 30.0

# Amplitude window (V)
TUNING_POINTS = (0.4, 1.0, 1.6)
KVCO_POINTS = np.round(np.arange(0.4, 1.601, 0.1), 3)
AMPLITUDE_FLOOR = 0.5
KVCO_AMPLITUDE = 1.0
STRESS_CEILING = 1.7
AMPLITUDE_TOP = 3.0
LOWEST_TAIL = 0.3e-3

BANDS = {"high": TAIL_HIGH_BAND, "low": TAIL_LOW_BAND}


class Transistor:
    """Per-micron nfet_01v8 tables at one length."""

    def __init__(self, data, kind):
        self.length = float(data[f"{kind}_length"])
        self.finger = float(data[f"{kind}_finger"])
        self.vgs = data[f"{kind}_vgs"]
        self.vsb = data[f"{kind}_vsb"]
        self.step = float(self.vgs[1] - self.vgs[0])
        self.top = float(self.vgs[-1])
        self.vsb_top = float(self.vsb[-1])
        self.table = RegularGridInterpolator((self.vsb, self.vgs, data[f"{kind}_vds"]), data[f"{kind}_id"])
        axes = (data[f"{kind}_cap_vsb"], data[f"{kind}_cap_vgs"], data[f"{kind}_cap_vds"])
        self.capacitances = {name: RegularGridInterpolator(axes, data[f"{kind}_{name}"])
                             for name in ("cgg", "cgd", "cdg", "cdd")}
        self.saturation_gm_id = data[f"{kind}_gm_id"]
        self.saturation_density = data[f"{kind}_density"]

    def current(self, vgs, vds, vsb):
        """Drain current per micron; a negative vds swaps source and drain."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        reverse = vds < 0.0
        gate = np.where(reverse, vgs - vds, vgs)
        body = np.where(reverse, vsb + vds, vsb)
        points = np.stack([np.clip(body, 0.0, self.vsb_top), np.clip(gate, 0.0, self.top),
                           np.clip(np.abs(vds), 0.0, self.top)], axis=-1)
        value = self.table(points.reshape(-1, 3)).reshape(vgs.shape)
        return np.where(reverse, -value, value)

    def capacitance(self, name, vgs, vds, vsb):
        return float(self.capacitances[name]([[vsb, vgs, vds]])[0])

    def triode_conductance(self, vgs, vsb):
        """Channel conductance per micron at vds = 0."""
        return float(self.current(vgs, self.step, vsb)) / self.step

    def density_at(self, gm_id):
        """Current density at a gm/ID in saturation, on the strong-inversion side of the peak."""
        peak = int(np.nanargmax(self.saturation_gm_id))
        ratio = self.saturation_gm_id[peak:][::-1]
        density = self.saturation_density[peak:][::-1]
        return float(np.interp(gm_id, ratio, density))


class Varactor:
    """Per-micron gate capacitance and charge of the varactor as wired."""

    def __init__(self, data):
        self.length = float(data["varactor_length"])
        self.finger = float(data["varactor_finger"])
        self.vg = data["varactor_vg"]
        self.vtune = data["varactor_vtune"]
        self.cgg = data["varactor_cgg"]
        self.qg = data["varactor_qg"]

    def _column(self, table, vtune):
        if not self.vtune[0] <= vtune <= self.vtune[-1]:
            raise ValueError(f"vtune {vtune} V is outside the varactor table")
        return np.array([np.interp(vtune, self.vtune, table[:, index]) for index in range(table.shape[1])])

    def charge(self, vtune):
        return self._column(self.qg, vtune)

    def capacitance(self, vg, vtune):
        return float(np.interp(vg, self.vg, self._column(self.cgg, vtune)))

    def largest(self, low=TUNING_POINTS[0], high=TUNING_POINTS[-1]):
        inside = (self.vtune >= low - 1e-9) & (self.vtune <= high + 1e-9)
        return float(self.cgg[inside].max())

    def floor(self, vg):
        return float(min(np.interp(vg, self.vg, row) for row in self.cgg))


class Kit:
    """Tables of one corner."""

    def __init__(self, name):
        path = OUTPUT / f"{name}.npz"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run python -m devtank.tables first")
        data = np.load(path)
        self.name = name
        self.vdd = float(data["vdd"])
        self.temp = float(data["temp"])
        self.short = Transistor(data, "short")
        self.long = Transistor(data, "long")
        self.varactor = Varactor(data)
        self.mim_area = float(data["mim_area_cap"])
        self.mim_bias = float(data["mim_bias"])
        lengths = [(self.short.length, PAIR_LENGTH), (self.short.length, SWITCH_LENGTH),
                   (self.short.length, BUFFER_LENGTH), (self.long.length, TAIL_LENGTH),
                   (self.long.length, VARACTOR_LENGTH), (self.varactor.length, VARACTOR_LENGTH)]
        if any(abs(found - wanted) > 1e-9 for found, wanted in lengths):
            raise ValueError(f"{path}: device lengths differ from the sizing constants")

    def mim(self, geometry):
        count, width, length = geometry
        return count * self.mim_area * (width + self.mim_bias) * (length + self.mim_bias)


@dataclass(frozen=True)
class Design:
    inductance: float
    varactor_width: float
    coupling: tuple
    switch_mim: tuple
    switch_width: float
    pair_width: float
    buffer_width: float
    padding: tuple = (0, 0.0, 0.0)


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

def operating_source(kit, width, tail):
    """Common-source voltage of the pair at the equilibrium."""
    vdd = kit.vdd
    return brentq(lambda vs: 2 * width * float(kit.short.current(vdd - vs, vdd - vs, vs)) - tail, 0.0, vdd)


def pair_current(kit, width, tail, span=AMPLITUDE_TOP + 0.1, points=1041):
    """Differential current that the pair delivers into the tank against the tank voltage.

    The drains sit at vdd +/- v/2 with the gates crossed, and the common source is
    solved at every v so that the two drain currents add up to the tail current.
    """
    vdd = kit.vdd
    voltage = np.linspace(-span, span, points)
    low = np.zeros_like(voltage)
    high = np.full_like(voltage, vdd)

    def currents(source):
        first = kit.short.current(vdd - voltage / 2 - source, vdd + voltage / 2 - source, source)
        second = kit.short.current(vdd + voltage / 2 - source, vdd - voltage / 2 - source, source)
        return width * first, width * second

    # Bisect the common source point by point
    first, second = currents(high)
    valid = first + second <= tail
    first, second = currents(low)
    valid &= first + second >= tail
    for _ in range(50):
        middle = 0.5 * (low + high)
        first, second = currents(middle)
        above = first + second > tail
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    source = 0.5 * (low + high)
    first, second = currents(source)
    if np.any(source[valid] > kit.short.vsb_top):
        raise ValueError(f"{kit.name}: pair source above the table's body range")
    delivered = np.where(valid, 0.5 * (second - first), np.nan)

    def current(samples):
        samples = np.asarray(samples, dtype=float)
        values = np.interp(samples, voltage, delivered, left=np.nan, right=np.nan)
        if np.any(np.isnan(values)):
            raise ValueError(f"{kit.name}: pair current asked outside its solved range")
        return values

    # Largest amplitude over which the tail current can flow at every phase
    broken = np.abs(voltage[~valid])
    current.limit = float(min(broken.min() - (voltage[1] - voltage[0]), span)) if broken.size else span
    current.source = lambda amplitude: float(source[np.abs(voltage) <= amplitude].min())
    return current


def feasible_width(kit, tail):
    """Narrowest pair that can carry the tail current with its source at vss."""
    return tail / (2 * float(kit.short.current(kit.vdd, kit.vdd, 0.0)))


def pair_capacitance(kit, width, tail):
    """Differential capacitance of the cross-coupled pair at the equilibrium.

    With the gates crossed, each node carries one drain and the other device's gate,
    so the pair loads the tank with (Cdd + Cdg + Cgg + Cgd)/2 of one device. This is
    equation 12 of "Bifurcation Analysis of an LC Tank VCO Including the Variable
    Capacitance", Section 2.3, written with the full terminal capacitances.
    """
    source = operating_source(kit, width, tail)
    bias = (kit.vdd - source, kit.vdd - source, source)
    total = sum(kit.short.capacitance(name, *bias) for name in ("cdd", "cdg", "cgg", "cgd"))
    return width * total / 2


# Buffer, switch and varactor parts

def buffer_width(kit):
    return BUFFER_CURRENT / kit.short.density_at(BUFFER_GM_ID)


def buffer_capacitance(kit, width):
    """Differential input capacitance of the two source followers."""
    vdd = kit.vdd
    vgs = brentq(lambda v: width * float(kit.short.current(v, v, vdd - v)) - BUFFER_CURRENT, 0.0, vdd)
    bias = (vgs, vgs, vdd - vgs)
    cgg = kit.short.capacitance("cgg", *bias)
    cgd = kit.short.capacitance("cgd", *bias)
    return width * (cgd + (cgg - cgd) * (1.0 - FOLLOWER_GAIN)) / 2


def switch_resistance(kit, width):
    return 1.0 / (width * kit.short.triode_conductance(kit.vdd, 0.0))


def switch_off_capacitance(kit, width):
    """Capacitance at each end of the open switch, gate at vss and ends at vmid."""
    return width * kit.short.capacitance("cdd", -VMID, 0.0, VMID)


def switch_parts(kit, design):
    """Differential on and off capacitance of the band-switch branch."""
    series = kit.mim(design.switch_mim)
    end = switch_off_capacitance(kit, design.switch_width)
    return series / 2, series * end / (series + end) / 2, series, end


def varactor_half(kit, design, vtune):
    """Charge into one varactor half (Cc then the varactor) against its node swing.

    The gate feed holds the mean gate voltage at vvar, so the constant of the
    charge balance is found by setting the mean of the gate swing to zero.
    """
    coupling = kit.mim(design.coupling)
    width = design.varactor_width
    charge = width * kit.varactor.charge(vtune)
    gate = kit.varactor.vg

    # Extend the charge linearly above the table, where the channel is fully inverted
    slope = (charge[-1] - charge[-2]) / (gate[-1] - gate[-2])
    gate = np.append(gate, gate[-1] + 2.0)
    charge = np.append(charge, charge[-1] + 2.0 * slope)
    swing = gate - VVAR
    balance = charge - np.interp(VVAR, gate, charge) + coupling * swing

    def half(node):
        node = np.asarray(node, dtype=float)

        def gate_swing(constant):
            return np.interp(coupling * node - constant, balance, swing)

        def mean(constant):
            return float(np.mean(gate_swing(constant)))

        low = coupling * node.max() - balance[0]
        high = coupling * node.min() - balance[-1]
        constant = brentq(mean, high, low, xtol=1e-22)
        values = gate_swing(constant)
        if values.max() >= swing[-1] - 1e-6 or values.min() <= swing[0] + 1e-6:
            raise ValueError(f"{kit.name}: varactor gate swing leaves the table at vtune {vtune}")
        half.gate = values
        return coupling * (node - values)

    return half


def varactor_capacitance(kit, design, vtune, amplitude):
    """Differential large-signal capacitance of the coupled varactor pair."""
    return hopf.series_pair_capacitance(varactor_half(kit, design, vtune), max(amplitude, 1e-3))


def varactor_gate_peak(kit, design, vtune, amplitude):
    half = varactor_half(kit, design, vtune)
    half(0.5 * amplitude * np.cos(hopf.phases()))
    return VVAR + float(half.gate.max())


def varactor_resistance(kit, design, vtune):
    """Channel and gate parts of one varactor's series resistance.

    Equation 3 of "Bifurcation Analysis of an LC Tank VCO Including the Variable
    Capacitance", Section 2.2, with the channel sheet resistance taken from the
    triode conductance of the L = 0.5 um table at the varactor's own bias.
    """
    fingers = design.varactor_width / kit.varactor.finger
    finger = kit.varactor.finger
    length = kit.varactor.length
    conductance = kit.long.triode_conductance(VVAR - vtune, vtune)
    channel = 1.0 / (12 * fingers * finger * conductance)
    gate = POLY_SHEET * finger / (12 * fingers * length)
    return channel, gate


def varactor_loss(kit, design, vtune, omega):
    """Differential parallel resistance of the varactor branch.

    Only the inversion part of the capacitance (above the depletion floor) is fed
    through the channel, so one half is Cc, the gate resistance and the floor in
    parallel with the inversion part behind the channel resistance. The exact
    branch admittance bounds the loss where the channel is weak.
    """
    coupling = kit.mim(design.coupling)
    device = design.varactor_width * kit.varactor.capacitance(VVAR, vtune)
    floor = min(design.varactor_width * kit.varactor.floor(VVAR), device)
    channel, gate = varactor_resistance(kit, design, vtune)
    inversion = 1.0 / (channel + 1.0 / (1j * omega * max(device - floor, 1e-21)))
    impedance = 1.0 / (1j * omega * coupling) + gate + 1.0 / (1j * omega * floor + inversion)
    ratio = coupling / (coupling + device)
    conductance = (1.0 / impedance).real + ratio ** 2 / VARACTOR_FEED
    return 2.0 / conductance


# Tank

def inductor_parts(design, frequency):
    """Parallel loss and inductance of the series-loss inductor model."""
    series = 2 * np.pi * Q_FREQUENCY * design.inductance / INDUCTOR_Q
    quality = 2 * np.pi * frequency * design.inductance / series
    return series * (1 + quality ** 2), design.inductance * (1 + 1 / quality ** 2)


def fixed_parts(kit, design, band):
    """Differential capacitance of everything but the varactor and the switch branch."""
    parts = {"pair": pair_capacitance(kit, design.pair_width, BANDS[band]),
             "buffer input": buffer_capacitance(kit, design.buffer_width),
             "wiring": WIRING_PER_NODE / 2,
             "inductor self-capacitance": INDUCTOR_CAPACITANCE}
    if design.padding[0]:
        parts["padding"] = kit.mim(design.padding)
    return parts


def tank(kit, design, band, vtune, amplitude, fixed=None):
    """Capacitance, frequency and parallel loss of the tank at one setting."""
    fixed = fixed if fixed is not None else fixed_parts(kit, design, band)
    on, off, series, end = switch_parts(kit, design)
    switch = on if band == "low" else off
    capacitance = sum(fixed.values()) + switch + varactor_capacitance(kit, design, vtune, amplitude)
    frequency = 1.0 / (2 * np.pi * np.sqrt(design.inductance * capacitance))
    for _ in range(4):
        inductor_loss, inductance = inductor_parts(design, frequency)
        frequency = 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))
    omega = 2 * np.pi * frequency
    losses = {"inductor": inductor_loss, "varactor": varactor_loss(kit, design, vtune, omega)}
    if band == "low":
        resistance = switch_resistance(kit, design.switch_width)
        quality = 1.0 / (omega * resistance * on)
        losses["switch"] = resistance * (1 + quality ** 2)
    else:
        ratio = series / (series + end)
        losses["switch"] = 2 * SWITCH_FEED / ratio ** 2
    total = 1.0 / sum(1.0 / value for value in losses.values())
    return {"capacitance": capacitance, "frequency": frequency, "inductance": inductance,
            "resistance": total, "losses": losses}


def amplitude_at(kit, design, band, vtune, tail=None, current=None, fixed=None):
    """Amplitude by first-order averaging, iterated with the amplitude-dependent capacitance."""
    tail = BANDS[band] if tail is None else tail
    current = current or pair_current(kit, design.pair_width, tail)
    fixed = fixed if fixed is not None else fixed_parts(kit, design, band)
    amplitude, clipped = 1.0, False
    for _ in range(30):
        state = tank(kit, design, band, vtune, amplitude, fixed)

        # Stop where the tables or the tail give out and mark the amplitude as a lower bound
        top = min(AMPLITUDE_TOP, current.limit)
        clipped = hopf.describing_conductance(current, top) > 1.0 / state["resistance"]
        if clipped:
            updated = top
        else:
            updated = hopf.averaged_amplitude(current, state["resistance"], top)
        if abs(updated - amplitude) < 1e-5:
            break
        amplitude = updated
    state = tank(kit, design, band, vtune, amplitude, fixed)
    state["amplitude"] = amplitude
    state["clipped"] = clipped
    state["source"] = current.source(amplitude) if amplitude > 0 else None
    return state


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
