"""Model equations against known answers"""

import math

import numpy as np
import pytest

from devtank import hopf, model, tank

INDUCTANCE = 6e-9
REST = 0.6e-12
LOSS = 1.5e-3
FREQUENCIES = np.linspace(1.8e9, 3.0e9, 221)


def varactor_table(cgg, vg=np.round(np.arange(0.0, 2.6001, 0.02), 4), vtune=np.round(np.arange(0.3, 1.7001, 0.05), 4)):
    """A C-V table in the form that devtank.tables writes, per micron of width."""
    cgg = np.broadcast_to(np.asarray(cgg, dtype=float), (len(vtune), len(vg))).copy()
    charge = np.concatenate([np.zeros((len(vtune), 1)),
                             np.cumsum((cgg[:, 1:] + cgg[:, :-1]) / 2 * np.diff(vg), axis=1)], axis=1)
    return {"varactor_length": 0.5, "varactor_finger": 5.0, "varactor_width": 10.0, "varactor_vg": vg,
            "varactor_vtune": vtune, "varactor_cgg": cgg, "varactor_qg": charge,
            "mim_area_cap": 2e-15, "mim_bias": 0.15}


def blocks(cgg=1e-15, tail=2.6e-3, sharpness=None, conductance=LOSS):
    """Block results of an ideal tank: constant capacitance, inductance and loss, and a pair of tail/2 steps."""
    omega = 2 * np.pi * FREQUENCIES
    row = conductance + 1j * (omega * REST - 1 / (omega * INDUCTANCE))
    voltage = np.linspace(-2.2, 2.2, 8801)
    current = 0.5 * tail * (np.sign(voltage) if sharpness is None else np.tanh(sharpness * voltage))
    slope = hopf.small_signal_conductance(lambda v: np.interp(v, voltage, current))

    # The admittance holds the pair's negative conductance as the whole-VCO .ac does
    admittance = {band: np.tile(row - slope, (len(model.TUNING), 1)) for band in model.BANDS}
    noise = {band: np.ones((len(model.TUNING), 3)) * 1e-11 for band in model.BANDS}
    return model.Blocks("test", 27.0, 1.55, {0: voltage, 1: voltage}, {0: current, 1: current}, FREQUENCIES,
                        admittance, np.array([1e9, 2.5e9, 4e9]), noise, np.array([1e3, 1e6, 1e8]),
                        noise, varactor_table(cgg))


def test_constant_capacitance_resonates_at_one_over_root_lc():
    vco = model.Model(blocks(sharpness=20.0), tank.committed_design(drawn=False))
    expected = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * REST))
    for vtune in (0.4, 1.03, 1.6):
        for amplitude in (0.0, 0.8, 1.6):
            found = vco.frequency(0, vtune, amplitude)
            print(f"vtune {vtune} V, amplitude {amplitude} V: {found / 1e9:.6f} GHz, expected {expected / 1e9:.6f}")
            assert found == pytest.approx(expected, rel=1e-5)


def test_constant_varactor_capacitance_is_the_series_value():
    vco = model.Model(blocks(sharpness=20.0), tank.committed_design(drawn=False))
    design = tank.committed_design(drawn=False)
    coupling = vco.plates.mim(design.coupling)
    device = design.varactor_width * 1e-15
    expected = coupling * device / (coupling + device) / 2
    for amplitude in (0.01, 1.0, 1.8):
        assert vco.varactor_capacitance(0.8, amplitude) == pytest.approx(expected, rel=1e-6)


def test_hard_switching_pair_gives_two_over_pi_ir():
    tail = 2.6e-3
    vco = model.Model(blocks(tail=tail), tank.committed_design(drawn=False))
    point = vco.operating(0, 1.0)
    expected = 2 / np.pi * tail / LOSS
    print(f"amplitude {point.amplitude:.4f} V, expected {expected:.4f} V")
    assert point.amplitude == pytest.approx(expected, rel=0.01)
    assert point.conductance == pytest.approx(LOSS, rel=1e-6)


def test_start_up_margin_is_pair_over_tank_conductance():
    sharpness = 3.0
    vco = model.Model(blocks(sharpness=sharpness), tank.committed_design(drawn=False))
    expected = 0.5 * 2.6e-3 * sharpness / LOSS
    assert vco.operating(1, 0.4).margin == pytest.approx(expected, rel=1e-3)


def test_loaded_q_of_ideal_tank():
    vco = model.Model(blocks(sharpness=20.0), tank.committed_design(drawn=False))
    frequency = vco.frequency(0, 1.0, 0.0)
    expected = 2 * np.pi * frequency * REST / LOSS
    assert vco.quality(0, 1.0, 0.0, frequency) == pytest.approx(expected, rel=1e-3)


def test_leeson_hand_value():
    # 2 F k T / P = 2 * 3 * 1.380649e-23 * 300 / 1e-3 = 2.4852e-17
    # (f / (2 Q fm))^2 = (2.25e9 / (2 * 6.7 * 1e6))^2 = 28193.9, so 10 log10(2.4852e-17 * 28194.9) = -121.545
    assert model.leeson(2.25e9, 1e-3, 6.7, 3.0, 300.0, 1e6) == pytest.approx(-121.545, abs=0.002)

    # Tank power from the differential peak amplitude, and no gate noise
    amplitude = math.sqrt(2 * 1e-3 / 1.5e-3)
    assert model.phase_noise(2.25e9, amplitude, 1.5e-3, 6.7, 3.0, 300.0, 1e6) == pytest.approx(-121.545, abs=0.002)


def test_gate_noise_adds_frequency_modulation():
    # Kvco 500 MHz/V and 2 nV per root Hz give (1 Hz)^2 / (2 * (1 MHz)^2), -123.01 dBc/Hz, on top of the tank part
    tank_only = model.phase_noise(2.4e9, 1.2, 1.5e-3, 8.0, 4.0, 300.0, 1e6)
    both = model.phase_noise(2.4e9, 1.2, 1.5e-3, 8.0, 4.0, 300.0, 1e6, kvco=5e8, gate_noise=2e-9)
    assert 10 * math.log10(10 ** (both / 10) - 10 ** (tank_only / 10)) == pytest.approx(-123.01, abs=0.01)


def test_step_capacitance_at_zero_amplitude_is_its_value_at_the_bias():
    low, high, step = 0.3e-15, 1.2e-15, 1.0
    vg = np.round(np.arange(0.0, 2.6001, 0.02), 4)
    cgg = np.where(vg < step, low, high)
    table = varactor_table(cgg, vg)
    plates = model.Plates("test", table)
    design = tank.committed_design(drawn=False)
    coupling = plates.mim(design.coupling)

    def series(value):
        device = design.varactor_width * value
        return coupling * device / (coupling + device) / 2

    # Gate bias above and below the step
    assert tank.varactor_capacitance(plates, design, 1.0, 1e-4, vvar=1.55) == pytest.approx(series(high), rel=1e-3)
    assert tank.varactor_capacitance(plates, design, 1.0, 1e-4, vvar=0.6) == pytest.approx(series(low), rel=1e-3)

    # A swing across the step lands between the two
    middle = tank.varactor_capacitance(plates, design, 1.0, 1.6, vvar=1.2)
    assert series(low) < middle < series(high)


@pytest.mark.parametrize("arguments", [
    ["--band", "2", "--vtune", "0.8"],
    ["--band", "1", "--vtune", "1.7"],
    ["--band", "1", "--vtune", "0.3"],
    ["--band", "1", "--vtune", "high"],
    ["--band", "1"],
    ["--band", "1", "--vtune", "0.8", "--corner", "nocorner"],
])
def test_bad_command_line_is_refused(arguments, capsys):
    with pytest.raises(SystemExit) as refused:
        model.main(arguments)
    assert refused.value.code != 0
    print(capsys.readouterr().err.strip().splitlines()[-1])


def test_missing_table_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model.tables, "OUTPUT", tmp_path)
    assert model.main(["--band", "1", "--vtune", "0.8", "--corner", "ff"]) == 1
    message = capsys.readouterr().err
    print(message.strip())
    assert "ff_hot.npz is missing" in message


def test_bench_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
