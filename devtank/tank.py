"""Tank equations shared by the sizing and the model"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from devtank import hopf
from devtank.tables import OUTPUT

# Currents (A)
# The tail was cut from 2.5 and 2.9 mA because the fast corners put 2.13 V across core devices.
TAIL_HIGH_BAND = 2.2e-3
TAIL_LOW_BAND = 2.6e-3
BUFFER_CURRENT = 0.6e-3

# Device lengths (um)
PAIR_LENGTH = 0.15
TAIL_LENGTH = 0.5
SWITCH_LENGTH = 0.15
BUFFER_LENGTH = 0.15
VARACTOR_LENGTH = 0.5

# Inductor network as in circuits/inductor.spice (H, Ohm, F, Hz)
INDUCTOR_HALF = 3.0e-9
INDUCTOR_HALF_RESISTANCE = 4.125
WINDING_CAPACITANCE = 8e-15
OXIDE_CAPACITANCE = 40e-15
SUBSTRATE_RESISTANCE = 600.0
SUBSTRATE_CAPACITANCE = 60e-15
Q_FREQUENCY = 2.4e9

# Wiring and buffer loads (F per tank node, S/A)
# The top cell's estimated wire load on each tank line.
WIRING_PER_NODE = 10e-15
BUFFER_GM_ID = 8.0
FOLLOWER_GAIN = 0.8

# Varactor (V, Ohm per square, Ohm)
VVAR = 1.55
POLY_SHEET = 48.0
VARACTOR_FEED = 2e6

# Band switch (Ohm, V)
SWITCH_FEED = 20e3
VMID = 1.0

# Tuning points and amplitude range (V)
TUNING_POINTS = (0.4, 1.0, 1.6)
AMPLITUDE_TOP = 3.0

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
    """Tank sizes in um, MIMs as (count, w, l), and the drawn core's wiring loads in F.

    The loads stay at zero for the schematic. line_load is differential across the tank,
    gate_load and switch_end_load sit on each varactor gate and switch end to AC ground,
    and the shunts lie across each coupling column and each band-switch MIM.
    """
    inductance: float
    varactor_width: float
    coupling: tuple
    switch_mim: tuple
    switch_width: float
    pair_width: float
    buffer_width: float
    padding: tuple = (0, 0.0, 0.0)
    line_load: float = 0.0
    gate_load: float = 0.0
    coupling_shunt: float = 0.0
    switch_end_load: float = 0.0
    switch_shunt: float = 0.0


# Committed sizes as drawn in circuits/ (um, MIMs as count, w, l)
PAIR = (27.58, 14)
VARACTOR = (190.0, 38)
COUPLING = (5, 27.9, 27.9)
SWITCH_MIM = (1, 13.8, 13.8)
SWITCH = (100.0, 50)
FIXED_PLATES = (2, 7.6, 7.6)
BUFFER = (16.0, 4)

# Drawn core's wiring, from the Magic extraction of vco_core with each MIM's own plate overlap removed (F)
# Each tank line has about 60 fF to nets at AC ground, the tail included, and 5 fF to the other
# line. Each varactor gate has 118 fF to vss and vtune, mostly the coupling plates' met3 bottom
# plate. Each switch end has 19 fF to ground and 21.5 fF across the switch, which counts twice
# against the virtual ground. What is left across each coupling column (22 fF) is the met4 over
# met3 between its plates.
DRAWN_LINE_LOAD = 35e-15
DRAWN_GATE_LOAD = 118e-15
DRAWN_COUPLING_SHUNT = 22e-15
DRAWN_SWITCH_END_LOAD = 62e-15
DRAWN_SWITCH_SHUNT = 0.7e-15

# Committed tank, as the schematic and as drawn
SCHEMATIC = Design(inductance=2 * INDUCTOR_HALF, varactor_width=VARACTOR[0], coupling=COUPLING,
                   switch_mim=SWITCH_MIM, switch_width=SWITCH[0], pair_width=PAIR[0], buffer_width=BUFFER[0],
                   padding=FIXED_PLATES)
DRAWN = replace(SCHEMATIC, line_load=DRAWN_LINE_LOAD, gate_load=DRAWN_GATE_LOAD,
                coupling_shunt=DRAWN_COUPLING_SHUNT, switch_end_load=DRAWN_SWITCH_END_LOAD,
                switch_shunt=DRAWN_SWITCH_SHUNT)


def committed_design(drawn=True):
    """The tank as committed in circuits/, with the drawn core's wiring unless drawn is False."""
    return DRAWN if drawn else SCHEMATIC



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
    series = kit.mim(design.switch_mim) + design.switch_shunt
    end = switch_off_capacitance(kit, design.switch_width) + design.switch_end_load
    return series / 2, series * end / (series + end) / 2, series, end


def coupling_capacitance(kit, design):
    return kit.mim(design.coupling) + design.coupling_shunt


def varactor_half(kit, design, vtune, vvar=VVAR):
    """Charge into one varactor half (Cc then the varactor) against its node swing.

    The gate feed holds the mean gate voltage at vvar, so the constant of the
    charge balance is found by setting the mean of the gate swing to zero.
    """
    coupling = coupling_capacitance(kit, design)
    width = design.varactor_width
    charge = width * kit.varactor.charge(vtune)
    gate = kit.varactor.vg

    # Extend the charge linearly above the table, where the channel is fully inverted
    slope = (charge[-1] - charge[-2]) / (gate[-1] - gate[-2])
    gate = np.append(gate, gate[-1] + 2.0)
    charge = np.append(charge, charge[-1] + 2.0 * slope)
    swing = gate - vvar
    balance = charge - np.interp(vvar, gate, charge) + (coupling + design.gate_load) * swing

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


def varactor_capacitance(kit, design, vtune, amplitude, vvar=VVAR):
    """Differential large-signal capacitance of the coupled varactor pair."""
    return hopf.series_pair_capacitance(varactor_half(kit, design, vtune, vvar), max(amplitude, 1e-3))


def varactor_gate_peak(kit, design, vtune, amplitude, vvar=VVAR):
    half = varactor_half(kit, design, vtune, vvar)
    half(0.5 * amplitude * np.cos(hopf.phases()))
    return vvar + float(half.gate.max())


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


def varactor_feed_loss(kit, design, vtune):
    """Differential parallel resistance of the gate feeds alone, seen through Cc."""
    coupling = coupling_capacitance(kit, design)
    device = design.varactor_width * kit.varactor.capacitance(VVAR, vtune)
    ratio = coupling / (coupling + device + design.gate_load)
    return 2.0 * VARACTOR_FEED / ratio ** 2


def varactor_loss(kit, design, vtune, omega):
    """Differential parallel resistance of the varactor branch.

    Only the inversion part of the capacitance (above the depletion floor) is fed
    through the channel, so one half is Cc, the gate resistance and the floor in
    parallel with the inversion part behind the channel resistance. The exact
    branch admittance bounds the loss where the channel is weak. A wiring load on
    the gate sits ahead of the gate resistance.
    """
    coupling = coupling_capacitance(kit, design)
    device = design.varactor_width * kit.varactor.capacitance(VVAR, vtune)
    floor = min(design.varactor_width * kit.varactor.floor(VVAR), device)
    channel, gate = varactor_resistance(kit, design, vtune)
    inversion = 1.0 / (channel + 1.0 / (1j * omega * max(device - floor, 1e-21)))
    branch = gate + 1.0 / (1j * omega * floor + inversion)
    impedance = 1.0 / (1j * omega * coupling) + 1.0 / (1j * omega * design.gate_load + 1.0 / branch)
    ratio = coupling / (coupling + device + design.gate_load)
    conductance = (1.0 / impedance).real + ratio ** 2 / VARACTOR_FEED
    return 2.0 / conductance


# Tank

def inductor_admittance(inductance, frequency):
    """Differential admittance of the inductor network with the centre tap at AC ground.

    Each half is its inductance in series with its winding loss, the winding capacitance
    sits across the terminals, and each terminal reaches vss through its oxide and the
    substrate branch. An inductance other than the drawn one scales the winding loss
    with it and keeps the parasitic capacitances.
    """
    omega = 2 * np.pi * frequency
    half = inductance / 2
    winding = 1j * omega * half + INDUCTOR_HALF_RESISTANCE * half / INDUCTOR_HALF
    substrate = 1.0 / (1.0 / (1j * omega * OXIDE_CAPACITANCE)
                       + 1.0 / (1.0 / SUBSTRATE_RESISTANCE + 1j * omega * SUBSTRATE_CAPACITANCE))
    return 1.0 / (2 * winding) + 1j * omega * WINDING_CAPACITANCE + substrate / 2


def inductor_parts(design, frequency):
    """Parallel loss and effective inductance of the inductor network at a frequency.

    The network's own capacitance is folded into the effective inductance, so the
    tank's capacitance holds no inductor part.
    """
    admittance = inductor_admittance(design.inductance, frequency)
    omega = 2 * np.pi * frequency
    return 1.0 / admittance.real, -1.0 / (omega * admittance.imag)


def inductor_quality(inductance, frequency=Q_FREQUENCY):
    admittance = inductor_admittance(inductance, frequency)
    return -admittance.imag / admittance.real


def fixed_parts(kit, design, band):
    """Differential capacitance of everything but the varactor and the switch branch."""
    parts = {"pair": pair_capacitance(kit, design.pair_width, BANDS[band]),
             "buffer input": buffer_capacitance(kit, design.buffer_width),
             "wiring": WIRING_PER_NODE / 2}
    if design.padding[0]:
        parts["fixed MIM"] = kit.mim(design.padding)
    if design.line_load:
        parts["drawn core wiring"] = design.line_load
    return parts


def tank(kit, design, band, vtune, amplitude, fixed=None, varactor_estimate=True):
    """Capacitance, frequency and parallel loss of the tank at one setting.

    varactor_estimate=False leaves out the varactor's channel and gate loss, which the
    kit's nfet_01v8 model does not show, and keeps only its gate feeds.
    """
    fixed = fixed if fixed is not None else fixed_parts(kit, design, band)
    on, off, series, end = switch_parts(kit, design)
    switch = on if band == "low" else off
    capacitance = sum(fixed.values()) + switch + varactor_capacitance(kit, design, vtune, amplitude)
    frequency = 1.0 / (2 * np.pi * np.sqrt(design.inductance * capacitance))
    for _ in range(6):
        inductor_loss, inductance = inductor_parts(design, frequency)
        frequency = 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))
    inductor_loss, inductance = inductor_parts(design, frequency)
    omega = 2 * np.pi * frequency
    losses = {"inductor": inductor_loss}
    if varactor_estimate:
        losses["varactor"] = varactor_loss(kit, design, vtune, omega)
    else:
        losses["varactor feed"] = varactor_feed_loss(kit, design, vtune)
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


def amplitude_at(kit, design, band, vtune, tail=None, current=None, fixed=None, varactor_estimate=True):
    """Amplitude by first-order averaging, iterated with the amplitude-dependent capacitance.

    varactor_estimate=False averages without the varactor's channel and gate loss, as the
    transistor simulation sees the tank.
    """
    tail = BANDS[band] if tail is None else tail
    current = current or pair_current(kit, design.pair_width, tail)
    fixed = fixed if fixed is not None else fixed_parts(kit, design, band)
    amplitude, clipped = 1.0, False
    for _ in range(30):
        state = tank(kit, design, band, vtune, amplitude, fixed, varactor_estimate)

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
    state = tank(kit, design, band, vtune, amplitude, fixed, varactor_estimate)
    state["amplitude"] = amplitude
    state["clipped"] = clipped
    state["source"] = current.source(amplitude) if amplitude > 0 else None
    return state


