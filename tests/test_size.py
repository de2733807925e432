"""Sizing mathematics and the pair width"""

import re
from pathlib import Path

import numpy as np
import pytest

from devtank import hopf

ROOT = Path(__file__).resolve().parent.parent
PAIR_NETLIST = ROOT / "circuits" / "xcpair.spice"


def test_hopf_point_of_linear_negative_conductance():
    resistance, capacitance, inductance = 600.0, 0.8e-12, 6e-9
    per_unit = 1e-4

    # Model a conductance that grows with the parameter
    def tank(parameter):
        return (lambda voltage: parameter * per_unit * np.asarray(voltage)), resistance, capacitance, inductance

    parameter, omega = hopf.hopf_point(tank, 1.0, 1000.0)
    print(f"critical parameter {parameter:.6f}, expected {1 / (resistance * per_unit):.6f}")
    assert parameter == pytest.approx(1 / (resistance * per_unit), rel=1e-6)
    assert omega == pytest.approx(1 / np.sqrt(inductance * capacitance), rel=1e-6)


def test_hopf_point_refuses_a_range_without_crossing():
    def tank(parameter):
        return (lambda voltage: 1e-6 * np.asarray(voltage)), 600.0, 1e-12, 6e-9

    with pytest.raises(ValueError):
        hopf.hopf_point(tank, 1.0, 10.0)


def test_averaged_amplitude_of_hard_switching_pair():
    tail, resistance = 2.5e-3, 650.0

    # Switch the whole tail from one side to the other
    def current(voltage):
        return 0.5 * tail * np.sign(voltage)

    amplitude = hopf.averaged_amplitude(current, resistance, 5.0)
    expected = 2 / np.pi * tail * resistance
    print(f"amplitude {amplitude:.4f} V, expected {expected:.4f} V")
    assert amplitude == pytest.approx(expected, rel=0.01)


def test_averaged_amplitude_is_zero_below_the_hopf_point():
    amplitude = hopf.averaged_amplitude(lambda voltage: 1e-3 * np.tanh(np.asarray(voltage)), 500.0, 5.0)
    assert amplitude == 0.0


def test_effective_capacitance_of_constant_capacitance():
    capacitance = 0.75e-12
    for amplitude in (0.01, 0.5, 1.7):
        value = hopf.effective_capacitance(lambda voltage: capacitance * np.asarray(voltage), amplitude)
        assert value == pytest.approx(capacitance, rel=1e-9)

    # Two equal halves in series give half of one
    pair = hopf.series_pair_capacitance(lambda swing: capacitance * np.asarray(swing), 1.0)
    assert pair == pytest.approx(capacitance / 2, rel=1e-9)


def test_state_equations_settle_at_the_averaged_amplitude():
    resistance, capacitance, inductance = 20.0, 1.0, 1.0

    # Saturating pair in normalised units, loaded Q of 20
    def current(voltage):
        return 0.05 * np.tanh(5.0 * np.asarray(voltage))

    averaged = hopf.averaged_amplitude(current, resistance, 10.0)
    simulated = hopf.simulate_amplitude(current, resistance, capacitance, inductance, start=0.1, periods=150)
    print(f"averaged {averaged:.4f}, simulated {simulated:.4f}")
    assert simulated == pytest.approx(averaged, rel=0.03)


def pair_devices(path):
    """w and nf of the two cross-coupled nfet_01v8 in a netlist."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or not re.search(r"\bsky130_fd_pr__nfet_01v8\b", line):
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        devices.append((fields[1], fields[2], parameters))
    pair = [(drain, gate, parameters) for drain, gate, parameters in devices
            if any(other_drain == gate and other_gate == drain and other_drain != drain
                   for other_drain, other_gate, _ in devices)]
    if len(pair) != 2:
        raise AssertionError(f"{path}: expected two cross-coupled nfet_01v8, found {len(pair)}")
    try:
        return [(float(parameters["w"]), int(parameters["nf"])) for _, _, parameters in pair]
    except (KeyError, ValueError) as error:
        raise AssertionError(f"{path}: pair w and nf must be plain numbers ({error})")


def test_pair_width_is_the_multiple_of_the_hopf_minimum():
    from devtank import size
    from devtank.corners import corners

    names = ["tt"] + [each.name for each in corners() if each.name != "tt"]
    kits = size.load(names)
    design, minimum, _, _ = size.size(kits, report=print, held=size.HELD_INDUCTANCE)
    width, fingers = size.pair_layout(kits["tt"], size.PAIR_MULTIPLE * minimum)
    print(f"Hopf minimum {minimum:.3f} um, expected w={width:g} nf={fingers}")
    for netlist_width, netlist_fingers in pair_devices(PAIR_NETLIST):
        assert netlist_width == pytest.approx(width, abs=1e-6)
        assert netlist_fingers == fingers
