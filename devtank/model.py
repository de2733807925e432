"""VCO model from block simulations"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from devtank import devices, hopf, measure, raw, sim, tables, tank
from devtank.corners import ROOT, corner
from devtank.spice import SimulationError, header, run

BOLTZMANN = 1.380649e-23
DECKS = ROOT / "benches" / "model"
WORK = ROOT / "build" / "model"

# Tuning points of the block decks and of the transistor comparison (V)
TUNING = np.round(np.arange(0.4, 1.6001, 0.1), 2)
COMPARED = (0.4, 1.0, 1.6)
FINE_STEP = 0.01

# Band pin: low then high band
BANDS = (0, 1)
BAND_NAMES = {0: "low", 1: "high"}

# Offsets of the phase-noise record (Hz)
OFFSET = 1e6
OFFSETS = np.logspace(4, 7, 31)

SHORT_NAMES = {"ss": "ss_hot", "ff": "ff_hot"}
TRANSIENT_VECTORS = ("time", "tp", "tn", "outp", "outn", "vtune", "band", "en", "idd", "gp", "gn", "vvar")

# The tail current's noise at 1 MHz that keeps the pushing term at -114 dBc/Hz where Kpush is 100 MHz/mA
TAIL_BUDGET = 28e-12

# Top instances of the tail deck, and the tail noise sources printed per band
TAIL_TOP = {"xcore": "vco_core", "xbias": "bias"}
SOURCES_SHOWN = 6


class ModelError(RuntimeError):
    pass


# Block simulations

def deck(name, models, cells, parameters=None):
    """A deck of benches/model with the corner's models and the leaf cells ahead of its body."""
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    lines = [title, models.rstrip("\n")]
    lines += [f".include {path}" for path in cells]
    lines += [f".param {key}={value}" for key, value in (parameters or {}).items()]
    return "\n".join(lines) + "\n" + body


def plots(path, count, names):
    found = raw.read(path)
    if len(found) != count:
        raise ModelError(f"{path}: {len(found)} plots, expected {count}")
    for plot in found:
        for name in names:
            if name not in plot:
                raise ModelError(f"{path}: no vector {name!r}")
    return found


def finite(values, what):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: empty or not finite")
    return values


@dataclass
class Blocks:
    """What the block simulations of one corner give the model.

    kpush holds the whole VCO's Kpush per band at the tuning points (Hz/A) once the push deck
    has run (transistor_kpush)."""
    corner: str
    temp: float
    vvar: float
    pair_voltage: dict
    pair_current: dict
    frequency: np.ndarray
    admittance: dict
    carrier_frequency: np.ndarray
    carrier_noise: dict
    offset_frequency: np.ndarray
    gate_noise: dict
    varactor: dict = field(repr=False)
    tail_step: dict
    pushed_current: dict = field(repr=False)
    tail_frequency: np.ndarray = field(repr=False)
    tail_noise: dict = field(repr=False)
    tail_sources: dict = field(repr=False)
    cells: tuple = ()
    kpush: dict = field(default=None, repr=False)


def simulate_blocks(name, temp, models, cells, folder, varactor=None):
    """Run the block decks in folder and read them.

    varactor is the C-V table of the corner when it is already at hand (make tables);
    otherwise it is swept here with the same deck."""
    folder = Path(folder)
    pair_voltage, pair_current = {}, {}
    tail_step, pushed_current = {}, {}

    # Pair current over the tank voltage, each band's tail as built and stepped by 1%
    for band in BANDS:
        where = folder / f"pair{band}"
        level = "{vdd}" if band else "0"
        log = run(deck("pair", models, cells, {"bandlevel": level, "tune": 0.4}), where, "pair")
        plot = plots(where / "pair.raw", 1, ("differential", "delivered"))[0]
        pair_voltage[band] = finite(np.real(plot["differential"]), f"{where}: pair voltage").astype(float)
        pair_current[band] = finite(np.real(plot["delivered"]), f"{where}: pair current").astype(float)
        tail_step[band], pushed_current[band] = pushed(where, log, pair_voltage[band])

    # Tank admittance and the varactor bias
    where = folder / "tank"
    log = run(deck("tank", models, cells), where, "tank")
    found = plots(where / "tank.raw", 2 * len(TUNING), ("frequency", "z"))
    frequency = finite(np.real(found[0]["frequency"]), "tank frequency").astype(float)
    admittance = {band: np.array([1.0 / finite(found[band * len(TUNING) + k]["z"], f"{where}: z")
                                  for k in range(len(TUNING))]) for band in BANDS}
    vvar = printed(log, "vvar", where)

    # Noise at the carrier and at the offsets
    where = folder / "noise"
    run(deck("noise", models, cells), where, "noise")
    carrier = plots(where / "carrier.raw", 2 * len(TUNING), ("frequency", "inoise_spectrum"))
    offset = plots(where / "offset.raw", 2 * len(TUNING), ("frequency", "onoise_spectrum"))
    carrier_noise = {band: np.array([finite(np.real(carrier[band * len(TUNING) + k]["inoise_spectrum"]),
                                            f"{where}: carrier noise") for k in range(len(TUNING))])
                     for band in BANDS}
    gate_noise = {band: np.array([finite(np.real(offset[band * len(TUNING) + k]["onoise_spectrum"]),
                                         f"{where}: gate noise") for k in range(len(TUNING))])
                  for band in BANDS}

    # Tail current noise and its sources
    where = folder / "tail"
    run(deck("tail", models, cells), where, "tail")
    tail_frequency, tail_noise, tail_sources = tail_spectra(where / "tail.raw")

    # Varactor C-V and MIM capacitance
    if varactor is None:
        varactor = tables.varactor(None, folder / "varactor", models)
    return Blocks(name, temp, vvar, pair_voltage, pair_current, frequency, admittance,
                  np.real(carrier[0]["frequency"]).astype(float), carrier_noise,
                  np.real(offset[0]["frequency"]).astype(float), gate_noise, varactor,
                  tail_step, pushed_current, tail_frequency, tail_noise, tail_sources, tuple(cells))


def pushed(where, log, voltage):
    """Tail step of the pair deck and the pair current with the tail stepped up, then down.

    The stepped sweeps are coarser than the pair's own and are brought onto its voltages."""
    step = printed(log, "tail_step", where)
    balanced = printed(log, "tail_current", where)
    if not 0.005 * balanced < step < 0.02 * balanced:
        raise ModelError(f"{where}: tail step {step * 1e6:.2f} uA is not about 1% of {balanced * 1e3:.3f} mA")
    found = plots(where / "push.raw", 2, ("differential", "delivered"))
    currents = []
    for index, plot in enumerate(found):
        what = f"{where}: pushed pair plot {index + 1}"
        swept = finite(np.real(plot["differential"]), what).astype(float)
        delivered = finite(np.real(plot["delivered"]), what).astype(float)
        if (len(swept) < 3 or np.any(np.diff(swept) <= 0) or abs(swept[0] - voltage[0]) > 1e-6
                or abs(swept[-1] - voltage[-1]) > 1e-6):
            raise ModelError(f"{what}: the sweep does not span the pair's own {voltage[0]:g} to {voltage[-1]:g} V")
        currents.append(np.interp(voltage, swept, delivered))
    return step, tuple(currents)


def tail_spectra(path):
    """Frequency, tail current noise per band and each device's part of it (A per root Hz).

    The plots are the noise1 plots of the tail deck, low band then high band, written with
    every device's output noise. A device's parts (thermal, flicker, resistors) are summed
    in power under the device's own instance path."""
    found = plots(path, len(BANDS), ("frequency", "onoise_spectrum"))
    frequency = finite(np.real(found[0]["frequency"]), f"{path}: frequency").astype(float)
    noise, sources = {}, {}
    for band, plot in zip(BANDS, found):
        where = f"{path} plot {band + 1}"
        if not np.allclose(np.real(plot["frequency"]), frequency):
            raise ModelError(f"{where}: frequencies differ from the first plot's")
        noise[band] = finite(np.real(plot["onoise_spectrum"]), f"{where}: tail noise").astype(float)
        sources[band] = device_parts(plot, where)
        total = np.sqrt(sum(values ** 2 for values in sources[band].values()))
        if not np.allclose(total, noise[band], rtol=0.02, atol=0):
            raise ModelError(f"{where}: device parts add to {total[0]:.3g}, not the total {noise[band][0]:.3g} A/rtHz")
    return frequency, noise, sources


def device_parts(plot, where):
    """Each noisy element's output noise in a noise1 plot, by its path in the deck.

    With a summary at every point, ngspice-45 writes an element's total beside its generators:
    onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8 with .id, .1overf and the rest for a MOSFET,
    onoise_r.xbias.xmtop.rbody with _thermal and _1overf for a resistor. Only the totals are kept."""
    names = [name for name in plot.names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {name for name in names if any(other.startswith((name + ".", name + "_")) for other in names)}
    parts = {}
    for name in names:
        if name not in totals and any(name.startswith((total + ".", total + "_")) for total in totals):
            continue
        element = instance_path(name)
        values = finite(np.real(plot[name]), f"{where}: {name}").astype(float)
        parts[element] = np.sqrt(parts.get(element, 0.0) ** 2 + values ** 2)
    if not parts:
        raise ModelError(f"{where}: no device noise vectors")
    return parts


def instance_path(name):
    """Path of a noisy element as the deck names it (xbias.xref) from ngspice's vector name."""
    words = name.split(".", 1)[-1] if name.startswith("onoise.") else name[len("onoise_"):]
    words = words.split(".")
    if len(words) > 1 and len(words[0]) == 1:
        words = words[1:]
    if len(words) > 1 and words[-1].startswith(("msky130_fd_pr__", "xsky130_fd_pr__")):
        words = words[:-1]
    return ".".join(words)


def by_instance(parts, holders):
    """Noise of the elements gathered under the kit devices that hold them, in power."""
    gathered = {}
    for name, values in parts.items():
        owners = [device for device in holders if name == device or name.startswith(device + ".")]
        owner = max(owners, key=len) if owners else name
        gathered[owner] = np.sqrt(gathered.get(owner, 0.0) ** 2 + values ** 2)
    return gathered


def printed(log, name, where):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise ModelError(f"{where}: the deck printed no {name}")


# Tank equations with the block parameters

class SmoothVaractor(tank.Varactor):
    """The varactor table with a cubic spline along vtune, so Kvco has no kinks at the table's grid."""

    def _column(self, table, vtune):
        if not self.vtune[0] <= vtune <= self.vtune[-1]:
            raise ValueError(f"vtune {vtune} V is outside the varactor table")
        return CubicSpline(self.vtune, table, axis=0)(vtune)


class Plates:
    """MIM capacitance and the varactor table of one corner, as the tank equations read a kit."""

    def __init__(self, name, data):
        self.name = name
        self.varactor = SmoothVaractor(data)
        self.mim_area = float(data["mim_area_cap"])
        self.mim_bias = float(data["mim_bias"])

    def mim(self, geometry):
        count, width, length = geometry
        return count * self.mim_area * (width + self.mim_bias) * (length + self.mim_bias)


@dataclass
class Operating:
    band: int
    vtune: float
    frequency: float
    amplitude: float
    conductance: float
    margin: float
    quality: float
    noise_factor: float
    gate_noise: float = math.nan
    kvco: float = math.nan
    phase_noise: float = math.nan
    kpush: float = math.nan
    kpush_model: float = math.nan
    tail_noise: float = math.nan
    tank_term: float = math.nan
    gate_term: float = math.nan
    push_term: float = math.nan


class Model:
    """The tank as the second-order system, with the parameters of one corner.

    The admittance of the whole VCO at its operating point gives the tank's loss and
    susceptance as the transistors and the inductor network carry them. The pair's own
    small-signal conductance, the slope of its swept current at zero, is added back to the
    loss. The varactor's large-signal capacitance then shifts the susceptance with amplitude.
    """

    def __init__(self, blocks, design=None, vvar=None):
        self.blocks = blocks
        self.design = design or tank.committed_design()
        self.plates = Plates(blocks.corner, blocks.varactor)
        self.vvar = blocks.vvar if vvar is None else vvar
        self.temperature = blocks.temp + 273.15
        self.current = {band: self._pair(band, blocks.pair_current[band]) for band in BANDS}
        self.pushed = {band: tuple(self._pair(band, values) for values in blocks.pushed_current[band])
                       for band in BANDS}
        self.pair_conductance = {band: hopf.small_signal_conductance(self.current[band]) for band in BANDS}
        omega = 2 * np.pi * blocks.frequency
        self.rest = {}
        self.loss = {}
        for band in BANDS:
            small = np.array([self.varactor_capacitance(vtune, 0.0) for vtune in TUNING])
            self.rest[band] = blocks.admittance[band].imag - np.outer(small, omega)
            self.loss[band] = blocks.admittance[band].real + self.pair_conductance[band]
        if any(np.any(self.loss[band] <= 0) for band in BANDS):
            raise ModelError(f"{blocks.corner}: tank loss is not positive over the admittance sweep")
        self.splines = {id(table): CubicSpline(TUNING, table, axis=0)
                        for tables in (self.rest, self.loss) for table in tables.values()}

    def _pair(self, band, delivered):
        voltage = self.blocks.pair_voltage[band]

        def current(samples):
            samples = np.asarray(samples, dtype=float)
            if np.any(np.abs(samples) > voltage[-1] + 1e-12):
                raise ModelError(f"pair current asked outside its sweep of {voltage[-1]:.2f} V")
            return np.interp(samples, voltage, delivered)
        return current

    def _between(self, table, vtune, frequency):
        """A table over TUNING and the sweep frequency, cubic in both.

        Linear steps in vtune would put a kink in Kvco at every 0.1 V point, because the
        varactor's part is taken out of the table and evaluated at the exact vtune."""
        if not TUNING[0] - 1e-9 <= vtune <= TUNING[-1] + 1e-9:
            raise ModelError(f"vtune {vtune:g} V is outside 0.4 to 1.6 V")
        row = self.splines[id(table)](vtune)
        return float(CubicSpline(self.blocks.frequency, row)(frequency))

    # Varactor pair

    def varactor_capacitance(self, vtune, amplitude):
        """Differential large-signal capacitance of the coupled varactor pair."""
        return tank.varactor_capacitance(self.plates, self.design, vtune, amplitude, vvar=self.vvar)

    # Tank

    def susceptance(self, band, vtune, amplitude, frequency, capacitance=None):
        if capacitance is None:
            capacitance = self.varactor_capacitance(vtune, amplitude)
        return self._between(self.rest[band], vtune, frequency) + 2 * np.pi * frequency * capacitance

    def frequency(self, band, vtune, amplitude):
        """Frequency at which the tank's susceptance is zero at this amplitude."""
        capacitance = self.varactor_capacitance(vtune, amplitude)
        grid = self.blocks.frequency
        values = [self.susceptance(band, vtune, amplitude, value, capacitance) for value in grid[::10]]
        signs = np.flatnonzero(np.diff(np.sign(values)) > 0)
        if not len(signs):
            raise ModelError(f"band {band}, {vtune:g} V: no resonance between {grid[0] / 1e9:.2f} and "
                             f"{grid[-1] / 1e9:.2f} GHz")
        low, high = grid[::10][signs[0]], grid[::10][signs[0] + 1]
        return brentq(lambda value: self.susceptance(band, vtune, amplitude, value, capacitance), low, high,
                      xtol=1.0)

    def conductance(self, band, vtune, frequency):
        """Tank loss without the pair's small-signal conductance."""
        return self._between(self.loss[band], vtune, frequency)

    def quality(self, band, vtune, amplitude, frequency):
        """Loaded Q from the slope of the susceptance, omega/(2 G) dB/domega."""
        step = 1e6
        slope = (self.susceptance(band, vtune, amplitude, frequency + step)
                 - self.susceptance(band, vtune, amplitude, frequency - step)) / (2 * 2 * np.pi * step)
        return 2 * np.pi * frequency * slope / (2 * self.conductance(band, vtune, frequency))

    # Operating point

    def operating(self, band, vtune, extra_loss=None, current=None):
        """Amplitude by first-order averaging, iterated with the amplitude-dependent frequency.

        extra_loss(band, vtune, frequency) adds a parallel conductance that the transistors do not
        carry, such as the silicon varactor loss estimate. current replaces the pair's current
        against tank voltage, as the pushing runs do."""
        current = current or self.current[band]
        top = float(self.blocks.pair_voltage[band][-1]) - 0.01

        def loss(frequency):
            value = self.conductance(band, vtune, frequency)
            return value + (extra_loss(band, vtune, frequency) if extra_loss else 0.0)

        small = self.frequency(band, vtune, 0.0)
        margin = self.pair_conductance[band] / loss(small)
        amplitude, frequency = 1.0, small
        for _ in range(40):
            frequency = self.frequency(band, vtune, amplitude)
            if hopf.describing_conductance(current, top) > loss(frequency):
                raise ModelError(f"band {band}, {vtune:g} V: amplitude above the pair sweep's {top:.2f} V")
            updated = hopf.averaged_amplitude(current, 1.0 / loss(frequency), top)
            if abs(updated - amplitude) < 1e-5:
                amplitude = updated
                break
            amplitude = updated
            if amplitude == 0.0:
                break
        else:
            raise ModelError(f"band {band}, {vtune:g} V: the averaged amplitude does not settle")
        if amplitude > 0.0:
            frequency = self.frequency(band, vtune, amplitude)
        return Operating(band, vtune, frequency, amplitude, loss(frequency), margin,
                         self.quality(band, vtune, amplitude, frequency) if amplitude > 0 else math.nan,
                         self.noise_factor(band, vtune, frequency))

    # Noise

    def noise_factor(self, band, vtune, frequency):
        """Device noise referred to a current into the tank, over the tank loss's own thermal noise."""
        spectrum = self._noise_between(self.blocks.carrier_noise[band], vtune)
        density = float(np.interp(frequency, self.blocks.carrier_frequency, spectrum)) ** 2
        return density / (4 * BOLTZMANN * self.temperature * self.conductance(band, vtune, frequency))

    def _noise_between(self, table, vtune):
        index = min(int(np.searchsorted(TUNING, vtune, side="right")) - 1, len(TUNING) - 2)
        weight = (vtune - TUNING[index]) / (TUNING[index + 1] - TUNING[index])
        return (1 - weight) * table[index] + weight * table[index + 1]

    def gate_noise(self, band, vtune, offset):
        """Noise of the varactor gates' mean against vtune at an offset (V per root Hz)."""
        spectrum = self._noise_between(self.blocks.gate_noise[band], vtune)
        return float(np.exp(np.interp(np.log(offset), np.log(self.blocks.offset_frequency), np.log(spectrum))))

    def kvco(self, band, vtune, step=FINE_STEP):
        """Local slope of the frequency, each side at its own averaged amplitude (Hz/V)."""
        low = max(TUNING[0], vtune - step)
        high = min(TUNING[-1], vtune + step)
        return (self.operating(band, high).frequency - self.operating(band, low).frequency) / (high - low)

    def kpush(self, band, vtune):
        """Frequency step per ampere of tail current on the transistors, linear between tuning points (Hz/A).

        The pushing term takes this figure rather than the model's own. The model moves only the
        varactor's large-signal capacitance with amplitude and misses that of the pair and the band
        switch, so its Kpush falls well short of the transistors' (at most three quarters of it, and
        positive below 0.9 V)."""
        if self.blocks.kpush is None:
            raise ModelError(f"{self.blocks.corner}: no transistor Kpush, the push deck has not run")
        return float(np.interp(vtune, TUNING, self.blocks.kpush[band]))

    def model_kpush(self, band, vtune):
        """The model's own Kpush, each side at its own averaged amplitude (Hz/A)."""
        up, down = (self.operating(band, vtune, current=current).frequency for current in self.pushed[band])
        return (up - down) / (2 * self.blocks.tail_step[band])

    def tail_noise(self, band, offset):
        """Tail current noise at an offset (A per root Hz)."""
        spectrum = self.blocks.tail_noise[band]
        return float(np.exp(np.interp(np.log(offset), np.log(self.blocks.tail_frequency), np.log(spectrum))))

    def estimate(self, band, vtune, offsets=(OFFSET,)):
        """Operating point with Kvco, Kpush and the phase-noise estimate at the offsets."""
        point = self.operating(band, vtune)
        point.kvco = self.kvco(band, vtune)
        point.kpush = self.kpush(band, vtune)
        point.kpush_model = self.model_kpush(band, vtune)

        def terms(offset):
            return noise_terms(point.frequency, point.amplitude, point.conductance, point.quality,
                               point.noise_factor, self.temperature, offset, point.kvco,
                               self.gate_noise(band, vtune, offset), point.kpush, self.tail_noise(band, offset))

        point.gate_noise = self.gate_noise(band, vtune, OFFSET)
        point.tail_noise = self.tail_noise(band, OFFSET)
        parts = terms(OFFSET)
        point.tank_term, point.gate_term, point.push_term = (decibels(part) for part in parts)
        point.phase_noise = decibels(sum(parts))
        return point, np.array([decibels(sum(terms(offset))) for offset in offsets])


def leeson(frequency, power, quality, noise_factor, temperature, offset):
    """Leeson's phase noise in dBc/Hz, without the flicker corner."""
    ratio = 2 * noise_factor * BOLTZMANN * temperature / power
    return 10 * math.log10(ratio * (1 + (frequency / (2 * quality * offset)) ** 2))


def pushing(kpush, tail_noise, offset):
    """Frequency modulation by the tail current's noise as a power ratio (1/Hz).

    The tail current moves the frequency by Kpush per ampere, which gives Kpush^2 S / (2 fm^2)."""
    return (kpush * tail_noise) ** 2 / (2 * offset ** 2)


def noise_terms(frequency, amplitude, conductance, quality, noise_factor, temperature, offset, kvco=0.0,
                gate_noise=0.0, kpush=0.0, tail_noise=0.0):
    """Tank, gate-feed and pushing parts of the phase noise as power ratios (1/Hz).

    The tank power is (A^2 / 2) G for a differential peak amplitude A. The gates' mean noise
    moves the frequency by Kvco per volt, which gives Kvco^2 S / (2 fm^2).
    """
    power = amplitude ** 2 / 2 * conductance
    tank_part = 10 ** (leeson(frequency, power, quality, noise_factor, temperature, offset) / 10)
    gate_part = (kvco * gate_noise) ** 2 / (2 * offset ** 2)
    return tank_part, gate_part, pushing(kpush, tail_noise, offset)


def phase_noise(*arguments, **keywords):
    """Leeson's tank noise plus the frequency modulation by the gates' and the tail's noise, dBc/Hz."""
    return decibels(sum(noise_terms(*arguments, **keywords)))


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


# Whole-band records

def sweep(model, band, step=FINE_STEP):
    """Frequency and amplitude at every step of the tuning range, with Kvco between steps."""
    count = int(round((TUNING[-1] - TUNING[0]) / step)) + 1
    vtunes = np.round(TUNING[0] + step * np.arange(count), 4)
    points = [model.operating(band, vtune) for vtune in vtunes]
    frequencies = np.array([point.frequency for point in points])
    return vtunes, frequencies, np.array([point.amplitude for point in points]), np.diff(frequencies) / step


def transistor_points(folder):
    """Frequency and amplitude of the transient deck's points, measured as the tune bench does."""
    path = folder / "transient.raw"
    found = raw.read(path)
    if len(found) != 2 * len(COMPARED):
        raise ModelError(f"{path}: {len(found)} plots, expected {2 * len(COMPARED)}")
    points = {}
    for index, plot in enumerate(found):
        where = f"{path} plot {index + 1}"
        point = measure.measure_point(measure.vectors(plot, TRANSIENT_VECTORS, where), where)
        expected = (BANDS[index // len(COMPARED)], COMPARED[index % len(COMPARED)])
        if (point.band, point.vtune) != expected:
            raise ModelError(f"{where}: band {point.band} at {point.vtune:g} V, expected {expected}")
        if point.frequency is None:
            raise ModelError(f"{where}: no oscillation")
        wave = measure.vectors(plot, ("time", "outp", "outn"), where)
        window = measure.last_window(wave["time"])
        point.output_common = measure.time_mean(wave["time"][window], ((wave["outp"] + wave["outn"]) / 2)[window])
        points[expected] = point
    return points


def transistor_kpush(models, cells, steps, folder):
    """Kpush of the whole VCO at every tuning point of both bands (Hz/A per band).

    steps holds each band's tail step (A), drawn from the tail node and then pushed into it."""
    steps = {band: float(f"{steps[band]:.6g}") for band in BANDS}
    run(deck("push", models, cells, {"steplow": steps[0], "stephigh": steps[1]}), folder, "push", timeout=1800)
    return push_slopes(folder / "push.raw", steps)


def push_slopes(path, steps, tuning=TUNING):
    """Frequency step per ampere of tail current at each tuning point, from the push deck's plots.

    The plots run low band then high band and point by point, each point with the tail step
    drawn from the tail node, then pushed in. measure_point takes each run to its 0.1 V tuning
    point."""
    found = raw.read(path)
    expected = 2 * len(BANDS) * len(tuning)
    if len(found) != expected:
        raise ModelError(f"{path}: {len(found)} plots, expected {expected}")
    slopes = {band: np.empty(len(tuning)) for band in BANDS}
    for index in range(0, expected, 2):
        band, column = divmod(index // 2, len(tuning))
        vtune = round(float(tuning[column]), 2)
        frequencies = []
        for side in (0, 1):
            where = f"{path} plot {index + side + 1}"
            point = measure.measure_point(measure.vectors(found[index + side], TRANSIENT_VECTORS, where), where)
            if point.band != band or point.vtune != vtune:
                raise ModelError(f"{where}: band {point.band} at {point.vtune:g} V, expected band {band} at "
                                 f"{vtune:g} V")
            if point.frequency is None:
                raise ModelError(f"{where}: no oscillation")
            frequencies.append(point.frequency)
        slopes[band][column] = (frequencies[0] - frequencies[1]) / (2 * steps[band])
    return slopes


def label(band, vtune):
    return f"{BAND_NAMES[band]}_{int(round(vtune * 100)):03d}"


def table_lines(estimates):
    lines = [f"{'band':>4}  {'vtune_V':>7}  {'f_GHz':>7}  {'Kvco_MHz/V':>10}  {'tank_V':>6}  {'margin':>6}  "
             f"{'Q':>5}  {'F':>5}  {'PN_dBc/Hz':>9}  {'Kpush_MHz/mA':>12}  {'model_Kpush':>11}  {'tail_pA/rtHz':>12}  "
             f"{'tank_dBc':>8}  {'gate_dBc':>8}  {'push_dBc':>8}"]
    for point in estimates:
        lines.append(f"{point.band:>4}  {point.vtune:7.2f}  {point.frequency / 1e9:7.4f}  {point.kvco / 1e6:10.0f}  "
                     f"{point.amplitude:6.3f}  {point.margin:6.2f}  {point.quality:5.2f}  {point.noise_factor:5.2f}  "
                     f"{point.phase_noise:9.1f}  {point.kpush / 1e9:12.1f}  {point.kpush_model / 1e9:11.1f}  "
                     f"{point.tail_noise * 1e12:12.0f}  {point.tank_term:8.1f}  {point.gate_term:8.1f}  "
                     f"{point.push_term:8.1f}")
    return lines


def subcircuits(paths):
    """Instance lines of each subcircuit in netlists, following their includes, in lower case as
    ngspice names its noise vectors."""
    found = {}
    for path in paths:
        for name, (_, body) in devices.subcircuits(path).items():
            found[name.lower()] = {words[0].lower(): [word.lower() for word in words[1:]]
                                   for words in body if words[0].lower().startswith("x")}
    return found


def device_labels(cells):
    """Kit model, size and gate net of every device under the tail deck's top instances."""
    found = subcircuits(cells)
    labels = {}

    def walk(path, name):
        for instance, words in found.get(name, {}).items():
            nodes = [word for word in words if "=" not in word]
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if nodes[-1] in found:
                walk(f"{path}.{instance}", nodes[-1])
                continue
            kind = nodes[-1].replace("sky130_fd_pr__", "")
            size = "/".join(sizes[key] for key in ("w", "l") if key in sizes)
            gate = f", gate {nodes[1]}" if "fet" in kind else ""
            labels[f"{path}.{instance}"] = f"{kind} {size}{gate}"

    for instance, name in TAIL_TOP.items():
        walk(instance, name)
    return labels


def source_lines(cells, frequency, sources, count=SOURCES_SHOWN, offset=OFFSET):
    """The tail current noise of each band at an offset and its largest device sources."""
    labels = device_labels(cells)
    lines = []
    for band in BANDS:
        parts = {name: float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(values))))
                 for name, values in by_instance(sources[band], labels).items() if np.all(values > 0)}
        total = float(np.sqrt(sum(value ** 2 for value in parts.values())))
        lines.append(f"tail current noise, {BAND_NAMES[band]} band, at {offset / 1e6:g} MHz: "
                     f"{total * 1e12:.0f} pA/rtHz, largest sources:")
        for name, value in sorted(parts.items(), key=lambda item: -item[1])[:count]:
            label = labels.get(name, "")
            lines.append(f"  {name:<28}  {value * 1e12:8.1f} pA/rtHz  {100 * value ** 2 / total ** 2:5.1f}%  {label}")
    return lines


def push_line(blocks):
    steps = ", ".join(f"{blocks.tail_step[band] * 1e6:.1f} uA in the {BAND_NAMES[band]} band" for band in BANDS)
    return (f"model: {blocks.corner}, whole VCO at {len(BANDS) * len(TUNING)} tuning points with the tail "
            f"stepped by {steps}")


# Tail current noise alone

def tail_check(name, budget):
    """The tail deck at one corner on the extracted core, failing when a band's noise at 1 MHz
    passes the budget. It runs in seconds, so a planted fault in the bias filter is caught without
    the whole model bench."""
    each = corner(SHORT_NAMES.get(name, name))
    try:
        cells = sim.leaves(extracted=True)
        where = WORK / each.name / "tail"
        print(f"model: tail current noise at {each.name}, extracted core, in {where}", flush=True)
        run(deck("tail", header(each), cells), where, "tail")
        frequency, noise, sources = tail_spectra(where / "tail.raw")
    except (SimulationError, ModelError, raw.RawError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in source_lines(tuple(cells), frequency, sources):
        print(line)
    worst = max(float(np.interp(OFFSET, frequency, noise[band])) for band in BANDS)
    print(f"tail_noise_1mhz_pa = {worst * 1e12:.6g}")
    if worst > budget:
        print(f"model: tail current noise over its budget, {worst * 1e12:.1f} against {budget * 1e12:.1f} pA/rtHz")
        return 1
    return 0


# Command bench

def bench():
    """The model against the whole VCO in transient, at one corner of a sign-off run."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        models = f".include {os.environ['SIGNOFF_HEADER']}\n"
        cells = [os.environ["SIGNOFF_NETLIST"]]
        name = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: the sign-off environment lacks {error}", file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        # Parameters from the block decks
        blocks = simulate_blocks(name, temp, models, cells, folder)
        model = Model(blocks)
        print(f"model: {name}, block simulations done in {time.monotonic() - started:.0f} s, "
              f"vvar {blocks.vvar:.3f} V", flush=True)

        # Transistor Kpush at every tuning point
        print(push_line(blocks), flush=True)
        blocks.kpush = transistor_kpush(models, cells, blocks.tail_step, folder / "push")
        print(f"model: Kpush runs done in {time.monotonic() - started:.0f} s", flush=True)

        # Model at every tuning point
        estimates = [model.estimate(band, vtune)[0] for band in BANDS for vtune in TUNING]
        print("model estimates (Kpush_MHz/mA is the transistors' and carries the push_dBc term, every other "
              "figure is the model's)")
        for line in table_lines(estimates):
            print(line)
        for line in source_lines(blocks.cells, blocks.tail_frequency, blocks.tail_sources):
            print(line)
        print(f"model: estimates done in {time.monotonic() - started:.0f} s", flush=True)

        # Transistors at the compared points
        run(deck("transient", models, cells), folder / "transient", "transient", timeout=1800)
        measured = transistor_points(folder / "transient")

    except (SimulationError, ModelError, measure.MeasureError, raw.RawError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Compare the amplitude
    errors = []
    by_key = {(point.band, round(point.vtune, 2)): point for point in estimates}
    for (band, vtune), point in measured.items():
        estimate = by_key[(band, vtune)]
        error = measure.relative_error_pct(estimate.amplitude, point.amplitude)
        errors.append(error)
        key = label(band, vtune)
        print(f"model_amp_{key}_v = {estimate.amplitude:.6g}")
        print(f"tran_amp_{key}_v = {point.amplitude:.6g}")
        print(f"model_f_{key}_ghz = {estimate.frequency / 1e9:.6g}")
        print(f"tran_f_{key}_ghz = {point.frequency / 1e9:.6g}")
        print(f"tran_out_amp_{key}_v = {point.output_amplitude:.6g}")
        print(f"tran_out_cm_{key}_v = {point.output_common:.6g}")
    print(f"amp_error_pct = {measure.highest(errors):.6g}")
    print(f"pn_1mhz_dbc = {measure.highest(point.phase_noise for point in estimates):.6g}")
    print(f"pn_tank_1mhz_dbc = {measure.highest(point.tank_term for point in estimates):.6g}")
    print(f"pn_gate_1mhz_dbc = {measure.highest(point.gate_term for point in estimates):.6g}")
    print(f"pn_push_1mhz_dbc = {measure.highest(point.push_term for point in estimates):.6g}")
    worst = max(estimates, key=lambda point: point.phase_noise)
    print(f"pn_worst_band = {worst.band}")
    print(f"pn_worst_vtune_v = {worst.vtune:.6g}")
    print(f"pn_worst_tank_dbc = {worst.tank_term:.6g}")
    print(f"pn_worst_gate_dbc = {worst.gate_term:.6g}")
    print(f"pn_worst_push_dbc = {worst.push_term:.6g}")
    print(f"pn_worst_kpush_mhz_ma = {worst.kpush / 1e9:.6g}")
    print(f"kpush_max_mhz_ma = {measure.largest_magnitude(point.kpush for point in estimates) / 1e9:.6g}")
    print(f"kpush_model_max_mhz_ma = {measure.largest_magnitude(point.kpush_model for point in estimates) / 1e9:.6g}")
    for band in BANDS:
        print(f"tail_noise_{BAND_NAMES[band]}_1mhz_pa = {model.tail_noise(band, OFFSET) * 1e12:.6g}")
    print(f"tail_noise_1mhz_pa = {measure.highest(model.tail_noise(band, OFFSET) for band in BANDS) * 1e12:.6g}")
    print(f"margin_min = {measure.lowest(point.margin for point in estimates):.6g}")
    print(f"noise_factor_max = {measure.highest(point.noise_factor for point in estimates):.6g}")
    print(f"model: done in {time.monotonic() - started:.0f} s")
    return 0


# Command line

def load_corner(name, schematic=False, report=print):
    """Block simulations of a corner for the command line, with the C-V table of make tables and the
    whole VCO's Kpush."""
    each = corner(SHORT_NAMES.get(name, name))
    path = tables.OUTPUT / f"{each.name}.npz"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run make tables first")
    data = np.load(path)
    varactor = {key: data[key] for key in data.files if key.startswith(("varactor_", "mim_"))}
    extracted = not schematic
    try:
        cells = sim.leaves(extracted=extracted)
    except OSError as error:
        report(f"model: {error}; the schematic core is used")
        extracted = False
        cells = sim.leaves()
    view = "extracted core" if extracted else "schematic core"
    folder = WORK / each.name
    report(f"model: {each.name} ({each.process}, {each.vdd:g} V, {each.temp:g} C), {view}, block simulations in "
           f"{folder}")
    blocks = simulate_blocks(each.name, each.temp, header(each), cells, folder, varactor)

    # Transistor Kpush at every tuning point
    report(push_line(blocks))
    blocks.kpush = transistor_kpush(header(each), cells, blocks.tail_step, folder / "push")
    return blocks, each, view, extracted


def tuning(value):
    vtune = float(value)
    if not TUNING[0] <= vtune <= TUNING[-1]:
        raise argparse.ArgumentTypeError(f"vtune {value} V is outside the tuning range 0.4 to 1.6 V")
    return vtune


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.model", description="Print the VCO model's "
                                     "frequency, amplitude, start-up margin and phase-noise estimate.")
    parser.add_argument("--corner", default="tt", help="tt, ss (ss_hot), ff (ff_hot) or any corner name")
    parser.add_argument("--band", type=int, choices=BANDS, help="band pin: 0 low band, 1 high band")
    parser.add_argument("--vtune", type=tuning, help="tuning voltage, 0.4 to 1.6 V")
    parser.add_argument("--schematic", action="store_true", help="use the core's schematic, not its extraction")
    parser.add_argument("--budget", type=float, default=TAIL_BUDGET * 1e12,
                        help="tail: the tail current's noise at 1 MHz that fails the check, pA/rtHz")
    parser.add_argument("command", nargs="?", choices=("bench", "tail"),
                        help="bench: the sign-off command bench; tail: the tail current's noise alone")
    options = parser.parse_args(argv)
    if options.command == "bench":
        return bench()
    if options.command == "tail":
        return tail_check(options.corner, options.budget * 1e-12)
    if (options.band is None) != (options.vtune is None):
        parser.error("give --band and --vtune together, or neither for both bands over the tuning range")
    try:
        corner(SHORT_NAMES.get(options.corner, options.corner))
    except KeyError as error:
        parser.error(str(error.args[0]))

    try:
        blocks, each, view, extracted = load_corner(options.corner, options.schematic)
        model = Model(blocks, tank.committed_design(drawn=extracted))
        if options.band is None:
            estimates = [model.estimate(band, vtune)[0] for band in BANDS for vtune in TUNING]
            print(f"model estimates at {each.name}, {view} (Kpush_MHz/mA is the transistors' and carries the "
                  f"push_dBc term, every other figure is the model's)")
            for line in table_lines(estimates):
                print(line)
            for line in source_lines(blocks.cells, blocks.tail_frequency, blocks.tail_sources):
                print(line)
            return 0
        point = model.estimate(options.band, options.vtune)[0]
    except (FileNotFoundError, SimulationError, ModelError, measure.MeasureError, raw.RawError, ValueError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: band {options.band} ({BAND_NAMES[options.band]} band), vtune {options.vtune:g} V, {each.name}, "
          f"{view}")
    print(f"frequency        {point.frequency / 1e9:.4f} GHz (model)")
    print(f"amplitude        {point.amplitude:.3f} V differential peak (model)")
    print(f"start-up margin  {point.margin:.2f} (model: pair small-signal conductance over tank loss)")
    print(f"phase noise      {point.phase_noise:.1f} dBc/Hz at 1 MHz (model estimate from .noise at the "
          f"operating point)")
    print(f"  tank           {point.tank_term:.1f} dBc/Hz")
    print(f"  gate feeds     {point.gate_term:.1f} dBc/Hz (Kvco {point.kvco / 1e6:.0f} MHz/V, "
          f"{point.gate_noise * 1e9:.2f} nV/rtHz)")
    print(f"  pushing        {point.push_term:.1f} dBc/Hz (Kpush {point.kpush / 1e9:.1f} MHz/mA on the transistors, "
          f"{point.tail_noise * 1e12:.0f} pA/rtHz of tail current)")
    print(f"Kpush, model     {point.kpush_model / 1e9:.1f} MHz/mA (model figure, not used in the estimate)")
    for line in source_lines(blocks.cells, blocks.tail_frequency, blocks.tail_sources):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
