"""Sizing mathematics, the inductor network and the committed sizes"""

import contextlib
import io
import re
from pathlib import Path

import numpy as np
import pytest

from devtank import hopf, tank

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
PAIR_NETLIST = CIRCUITS / "xcpair.spice"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise AssertionError(f"not a SPICE number: {text}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def instances(path):
    """Elements of a netlist as (name, nodes, model, parameters), continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*." or fields[0][0].lower() not in "xrlc":
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        positional = [field for field in fields if "=" not in field]
        if fields[0][0] in "xX":
            found.append((fields[0], positional[1:-1], positional[-1], parameters))
        else:
            found.append((fields[0], positional[1:3], fields[0][0].lower(), {"value": positional[3]}))
    return found


def pair_devices(path):
    """w and nf of the two cross-coupled nfet_01v8 in a netlist."""
    devices = [(nodes[0], nodes[1], parameters) for _, nodes, model, parameters in instances(path)
               if model == "sky130_fd_pr__nfet_01v8"]
    pair = [(drain, gate, parameters) for drain, gate, parameters in devices
            if any(other_drain == gate and other_gate == drain and other_drain != drain
                   for other_drain, other_gate, _ in devices)]
    if len(pair) != 2:
        raise AssertionError(f"{path}: expected two cross-coupled nfet_01v8, found {len(pair)}")
    try:
        return [(float(parameters["w"]), int(parameters["nf"])) for _, _, parameters in pair]
    except (KeyError, ValueError) as error:
        raise AssertionError(f"{path}: pair w and nf must be plain numbers ({error})")


def one_size(path, sizes, what):
    """The single size that every device of a group shares."""
    if not sizes or len(set(sizes)) != 1:
        raise AssertionError(f"{path}: {what} should be one size on every side, found {sorted(set(sizes))}")
    return sizes[0]


def transistor_sizes(path, select):
    return [(float(parameters["w"]), int(parameters["nf"])) for _, nodes, model, parameters in instances(path)
            if model == "sky130_fd_pr__nfet_01v8" and select(nodes)]


def mim_sizes(path, select):
    """(count, w, l) of the MIMs that select picks, counted on each side."""
    sides = {}
    for _, nodes, model, parameters in instances(path):
        if model == "sky130_fd_pr__cap_mim_m3_1" and select(nodes):
            side = "tn" if "tn" in nodes and "tp" not in nodes else "tp"
            sides.setdefault(side, []).append((float(parameters["w"]), float(parameters["l"])))
    groups = [(len(plates), *one_size(path, plates, "MIM plate")) for plates in sides.values()]
    return one_size(path, groups, "MIM group")


def touches_tank(nodes):
    return bool({"tp", "tn"} & set(nodes))


def netlist_sizes():
    """Device sizes of the tank as the netlists in circuits/ draw them."""
    varactor = CIRCUITS / "varactor.spice"
    switch = CIRCUITS / "band_switch.spice"
    fixed = CIRCUITS / "tank_cap.spice"
    buffer = CIRCUITS / "buffer.spice"

    # Pick varactors by drain on source, the switch by its ends and the followers by their gates
    varactors = transistor_sizes(varactor, lambda nodes: nodes[0] == nodes[2])
    switches = transistor_sizes(switch, lambda nodes: {nodes[0], nodes[2]} == {"sp", "sn"})
    followers = transistor_sizes(buffer, lambda nodes: nodes[1] in ("tp", "tn"))
    return {"pair": one_size(PAIR_NETLIST, pair_devices(PAIR_NETLIST), "pair"),
            "varactor": one_size(varactor, varactors, "varactor"),
            "coupling MIM": mim_sizes(varactor, touches_tank),
            "band-switch MIM": mim_sizes(switch, touches_tank),
            "band switch": one_size(switch, switches, "switch"),
            "fixed MIM": mim_sizes(fixed, lambda nodes: set(nodes) == {"tp", "tn"}),
            "buffer follower": one_size(buffer, followers, "follower")}


def printed_sizes(lines):
    """Committed column of the device table that size prints, parsed back into numbers."""
    header = next(index for index, line in enumerate(lines) if line.startswith("Device sizes"))
    found = {}
    for line in lines[header + 2:]:
        if not line.startswith("  "):
            break
        part, _, committed, _ = re.split(r"\s{2,}", line.strip())
        mim = re.fullmatch(r"(\d+) x w=(\S+) l=(\S+)", committed)
        device = re.fullmatch(r"w=(\S+) nf=(\d+)", committed)
        if mim:
            found[part] = (int(mim.group(1)), float(mim.group(2)), float(mim.group(3)))
        elif device:
            found[part] = (float(device.group(1)), int(device.group(2)))
        else:
            raise AssertionError(f"size printed an unreadable size for {part}: {committed}")
    return found


@pytest.fixture(scope="module")
def device_report():
    from devtank import size

    # Run the sizing as make size does and keep what it prints
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        size.main(["--devices"])
    print(output.getvalue())
    return output.getvalue().splitlines()


def test_committed_sizes_match_the_netlists(device_report):
    printed = printed_sizes(device_report)
    drawn = netlist_sizes()
    for part, value in drawn.items():
        print(f"{part}: netlist {value}, size prints {printed.get(part)}")
    assert set(printed) == set(drawn)
    for part, value in drawn.items():
        assert printed[part] == pytest.approx(value, abs=1e-9), f"{part} differs from the netlist"


def test_pair_width_is_the_multiple_of_the_hopf_minimum():
    from devtank import size

    # Take the minimum on the committed tank as drawn, at the sizing corner
    kit = size.load([size.HOPF_CORNER])[size.HOPF_CORNER]
    minimum, _, bounded = size.hopf_width(kit, size.DRAWN)
    for netlist_width, netlist_fingers in pair_devices(PAIR_NETLIST):
        ratio = netlist_width / minimum
        print(f"Hopf minimum {minimum:.3f} um, netlist w={netlist_width:g} nf={netlist_fingers}, {ratio:.2f} times")
        assert not bounded
        assert ratio == pytest.approx(size.PAIR_MULTIPLE, rel=0.05)
        assert (netlist_width, netlist_fingers) == size.PAIR


def test_inductor_constants_match_the_netlist():
    path = CIRCUITS / "inductor.spice"
    elements = instances(path)
    quiet = {"ct", "vss"}

    # Sort the elements by where they sit in the network
    roles = {"half inductance": [], "half resistance": [], "winding capacitance": [], "oxide capacitance": [],
             "substrate resistance": [], "substrate capacitance": []}
    for name, nodes, kind, parameters in elements:
        value = spice_number(parameters["value"])
        ends = set(nodes)
        if kind == "l":
            roles["half inductance"].append(value)
        elif kind == "r":
            roles["half resistance" if "ct" in ends else "substrate resistance"].append(value)
        elif ends == {"tp", "tn"}:
            roles["winding capacitance"].append(value)
        elif ends & {"tp", "tn"}:
            roles["oxide capacitance"].append(value)
        elif ends & quiet:
            roles["substrate capacitance"].append(value)
    expected = {"half inductance": (tank.INDUCTOR_HALF, 2), "half resistance": (tank.INDUCTOR_HALF_RESISTANCE, 2),
                "winding capacitance": (tank.WINDING_CAPACITANCE, 1), "oxide capacitance": (tank.OXIDE_CAPACITANCE, 2),
                "substrate resistance": (tank.SUBSTRATE_RESISTANCE, 2),
                "substrate capacitance": (tank.SUBSTRATE_CAPACITANCE, 2)}
    for role, (value, count) in expected.items():
        print(f"{role}: netlist {roles[role]}, constant {value:g}")
        assert len(roles[role]) == count, f"{path}: {role} should appear {count} times"
        assert roles[role] == pytest.approx([value] * count, rel=1e-9)


def test_inductor_admittance_solves_the_netlist():
    path = CIRCUITS / "inductor.spice"
    elements = instances(path)
    nodes = sorted({node for _, ends, _, _ in elements for node in ends} - {"ct", "vss"})
    index = {node: position for position, node in enumerate(nodes)}
    for frequency in (2.2e9, 2.4e9, 2.7e9):
        omega = 2 * np.pi * frequency

        # Stamp every element, with ct and vss at AC ground
        matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for _, ends, kind, parameters in elements:
            value = spice_number(parameters["value"])
            admittance = {"r": 1 / value, "l": 1 / (1j * omega * value), "c": 1j * omega * value}[kind]
            places = [index.get(node) for node in ends]
            for first in places:
                if first is None:
                    continue
                for second in places:
                    if second is not None:
                        matrix[first, second] += admittance if first == second else -admittance
        drive = np.zeros(len(nodes), dtype=complex)
        drive[index["tp"]], drive[index["tn"]] = 1.0, -1.0
        voltages = np.linalg.solve(matrix, drive)
        solved = 1.0 / (voltages[index["tp"]] - voltages[index["tn"]])
        computed = tank.inductor_admittance(2 * tank.INDUCTOR_HALF, frequency)
        print(f"{frequency / 1e9:g} GHz: solved {solved:.6g} S, tank {computed:.6g} S")
        assert computed == pytest.approx(solved, rel=1e-9)


def test_inductor_network_has_the_quoted_q():
    inductance = 2 * tank.INDUCTOR_HALF
    quality = tank.inductor_quality(inductance, tank.Q_FREQUENCY)
    loss = 1.0 / tank.inductor_admittance(inductance, tank.Q_FREQUENCY).real
    print(f"Q {quality:.3f} and {loss:.0f} Ohm parallel at {tank.Q_FREQUENCY / 1e9:g} GHz")
    assert quality == pytest.approx(10.0, abs=0.2)


def test_varactor_loss_estimate_only_lowers_the_amplitude():
    from devtank import size

    kit = size.load(["tt"])["tt"]
    for band in tank.BANDS:
        with_loss = tank.amplitude_at(kit, size.DRAWN, band, 0.4)
        without = tank.amplitude_at(kit, size.DRAWN, band, 0.4, varactor_estimate=False)
        print(f"{band} band at 0.4 V: {without['amplitude']:.3f} V without the estimate, "
              f"{with_loss['amplitude']:.3f} V with it")
        assert "varactor" not in without["losses"] and "varactor feed" in without["losses"]
        assert without["amplitude"] > with_loss["amplitude"]
