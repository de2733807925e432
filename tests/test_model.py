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


# Made-up transistor Kpush over the tuning points (Hz/A), 10 to 70 MHz/mA in the low band, 0 to 120 in the high
KPUSH = {0: np.linspace(-10e9, -70e9, len(model.TUNING)), 1: np.linspace(0.0, -120e9, len(model.TUNING))}


def blocks(cgg=1e-15, tail=2.6e-3, sharpness=None, conductance=LOSS, varactor=None, kpush=KPUSH):
    """Block results of an ideal tank: constant capacitance, inductance and loss, and a pair of tail/2 steps.

    The tail is stepped by 1% for the pushing runs, the transistor Kpush is KPUSH, and the tail noise
    is 1 nA per root Hz from one device."""
    omega = 2 * np.pi * FREQUENCIES
    row = conductance + 1j * (omega * REST - 1 / (omega * INDUCTANCE))
    voltage = np.linspace(-2.2, 2.2, 8801)
    shape = np.sign(voltage) if sharpness is None else np.tanh(sharpness * voltage)
    current = 0.5 * tail * shape
    step = tail / 100
    pushed = {band: (0.5 * (tail + step) * shape, 0.5 * (tail - step) * shape) for band in model.BANDS}
    slope = hopf.small_signal_conductance(lambda v: np.interp(v, voltage, current))

    # The admittance holds the pair's negative conductance as the whole-VCO .ac does
    admittance = {band: np.tile(row - slope, (len(model.TUNING), 1)) for band in model.BANDS}
    noise = {band: np.ones((len(model.TUNING), 3)) * 1e-11 for band in model.BANDS}
    tail_frequency = np.array([1e3, 1e6, 1e8])
    tail_noise = {band: np.full(3, 1e-9) for band in model.BANDS}
    sources = {band: {"xbias.xref": np.full(3, 1e-9)} for band in model.BANDS}
    return model.Blocks("test", 27.0, 1.55, {0: voltage, 1: voltage}, {0: current, 1: current}, FREQUENCIES,
                        admittance, np.array([1e9, 2.5e9, 4e9]), noise, np.array([1e3, 1e6, 1e8]),
                        noise, varactor or varactor_table(cgg), {0: step, 1: step}, pushed, tail_frequency,
                        tail_noise, sources, kpush=kpush)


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


def test_pushing_hand_value():
    # Kpush 61.8 MHz/mA is 6.18e10 Hz/A; with 0.94 nA per root Hz of tail current the frequency
    # noise is 6.18e10 * 0.94e-9 = 58.09 Hz per root Hz, and 58.09^2 / (2 * (1e6)^2) = 1.6873e-9,
    # which is 10 log10(1.6873e-9) = -87.73 dBc/Hz at 1 MHz
    assert 10 * math.log10(model.pushing(6.18e10, 0.94e-9, 1e6)) == pytest.approx(-87.73, abs=0.01)

    # The same term falls 20 dB a decade against a flat tail noise
    assert 10 * math.log10(model.pushing(6.18e10, 0.94e-9, 1e7)) == pytest.approx(-107.73, abs=0.01)


def test_estimate_is_the_sum_of_its_terms():
    # Tank -121.545 dBc/Hz (the Leeson hand value) and pushing -87.73 dBc/Hz add to -87.728
    amplitude = math.sqrt(2 * 1e-3 / 1.5e-3)
    arguments = (2.25e9, amplitude, 1.5e-3, 6.7, 3.0, 300.0, 1e6)
    tank_part, gate_part, push_part = model.noise_terms(*arguments, kpush=6.18e10, tail_noise=0.94e-9)
    assert 10 * math.log10(tank_part) == pytest.approx(-121.545, abs=0.002)
    assert gate_part == 0.0
    total = model.phase_noise(*arguments, kpush=6.18e10, tail_noise=0.94e-9)
    print(f"tank {10 * math.log10(tank_part):.3f}, pushing {10 * math.log10(push_part):.3f}, sum {total:.3f} dBc/Hz")
    assert total == pytest.approx(10 * math.log10(10 ** -12.1545 + 1.6873e-9), abs=0.002)


def test_constant_capacitance_does_not_push():
    vco = model.Model(blocks(sharpness=20.0), tank.committed_design(drawn=False))
    found = vco.model_kpush(1, 1.0)
    print(f"Kpush {found / 1e9:.4f} MHz/mA")
    assert abs(found) < 1e8


def test_kpush_follows_the_amplitude():
    # With the gates biased below a step in the C-V curve, the large-signal capacitance grows with
    # the swing, so more tail current lowers the frequency. A hard-switching pair gives
    # A = (2/pi) Itail / G, so Kpush is the frequency's slope against amplitude times 2 / (pi G).
    vg = np.round(np.arange(0.0, 2.6001, 0.02), 4)
    table = varactor_table(np.where(vg < 1.0, 0.3e-15, 1.2e-15), vg)
    tail = 2.6e-3
    vco = model.Model(blocks(tail=tail, varactor=table), tank.committed_design(drawn=False))
    vco.vvar = 0.8
    amplitude = vco.operating(1, 1.0).amplitude
    step = 0.01
    slope = (vco.frequency(1, 1.0, amplitude + step) - vco.frequency(1, 1.0, amplitude - step)) / (2 * step)
    expected = slope * 2 / (np.pi * LOSS)
    found = vco.model_kpush(1, 1.0)
    print(f"amplitude {amplitude:.4f} V, Kpush {found / 1e9:.2f} MHz/mA, expected {expected / 1e9:.2f} MHz/mA")
    assert found < 0
    assert found == pytest.approx(expected, rel=0.03)


def test_estimate_carries_the_pushing_term():
    vg = np.round(np.arange(0.0, 2.6001, 0.02), 4)
    table = varactor_table(np.where(vg < 1.0, 0.3e-15, 1.2e-15), vg)
    vco = model.Model(blocks(varactor=table), tank.committed_design(drawn=False))
    vco.vvar = 0.8
    point = vco.estimate(1, 1.0)[0]
    parts = [10 ** (term / 10) for term in (point.tank_term, point.gate_term, point.push_term)]
    print(f"tank {point.tank_term:.1f}, gate {point.gate_term:.1f}, pushing {point.push_term:.1f}, "
          f"sum {point.phase_noise:.1f} dBc/Hz")
    assert point.tail_noise == pytest.approx(1e-9)
    assert point.push_term == pytest.approx(10 * math.log10(model.pushing(point.kpush, 1e-9, 1e6)), abs=1e-6)
    assert point.phase_noise == pytest.approx(10 * math.log10(sum(parts)), abs=1e-6)

    # The term takes the transistor Kpush, and the model's own stands beside it
    assert point.kpush == pytest.approx(KPUSH[1][6])
    assert point.kpush_model == pytest.approx(vco.model_kpush(1, 1.0))
    assert point.kpush_model < 0
    assert abs(point.kpush_model - point.kpush) > 1e9


def test_transistor_kpush_is_linear_between_points():
    vco = model.Model(blocks(sharpness=20.0), tank.committed_design(drawn=False))
    for vtune, expected in ((0.4, -10e9), (1.0, -40e9), (1.05, -42.5e9), (1.6, -70e9)):
        found = vco.kpush(0, vtune)
        print(f"low band {vtune:.2f} V: Kpush {found / 1e9:.2f} MHz/mA")
        assert found == pytest.approx(expected)
    assert vco.estimate(1, 0.45)[0].kpush == pytest.approx(-5e9)


def test_estimate_needs_the_transistor_kpush():
    vco = model.Model(blocks(sharpness=20.0, kpush=None), tank.committed_design(drawn=False))
    with pytest.raises(model.ModelError, match="no transistor Kpush"):
        vco.estimate(1, 1.0)


# Readers of the pushing and tail noise decks

def write_raw(path, plots):
    """An ngspice ASCII raw file of real plots, each a name and its vectors, the scale first."""
    lines = []
    for name, vectors in plots:
        length = len(next(iter(vectors.values())))
        lines += ["Title: made up", "Date: none", f"Plotname: {name}", "Flags: real",
                  f"No. Variables: {len(vectors)}", f"No. Points: {length}", "Variables:"]
        lines += [f"\t{index}\t{key}\t{'frequency' if index == 0 else 'voltage'}" for index, key in enumerate(vectors)]
        lines.append("Values:")
        for point in range(length):
            for index, values in enumerate(vectors.values()):
                lines.append(f"{point if index == 0 else ''}\t{values[point]:.12e}")
    path.write_text("\n".join(lines) + "\n")


NOISE_FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6])
REFERENCE = 1e-9 / np.sqrt(NOISE_FREQUENCY / 1e3)
DIODE = 0.4 * REFERENCE


def noise_plot(scale=1.0, total=None):
    """A noise1 plot of the tail deck: two devices, each with its total and its generators."""
    reference, diode = scale * REFERENCE, scale * DIODE
    spectrum = np.sqrt(reference ** 2 + diode ** 2) if total is None else total
    return ("Noise Spectral Density Curves", {
        "frequency": NOISE_FREQUENCY,
        "inoise_spectrum": spectrum,
        "onoise_spectrum": spectrum,
        "onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8": reference,
        "onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(0.99) * reference,
        "onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8.id": 0.1 * reference,
        "onoise.m.xcore.x10.msky130_fd_pr__nfet_01v8": diode,
        "onoise.m.xcore.x10.msky130_fd_pr__nfet_01v8.id": diode,
        "onoise_r.xbias.xmtop.rbody": np.zeros(4),
        "onoise_r.xbias.xmtop.rbody_thermal": np.zeros(4),
        "onoise_r.xbias.xmtop.rhead": np.zeros(4),
        "onoise_r.xbias.xmtop.rhead_thermal": np.zeros(4),
    })


def test_tail_spectra_sum_each_device(tmp_path):
    path = tmp_path / "tail.raw"
    write_raw(path, [noise_plot(), noise_plot(scale=2.0)])
    frequency, noise, sources = model.tail_spectra(path)
    print({name: values[-1] for name, values in sources[1].items()})
    assert np.allclose(frequency, NOISE_FREQUENCY)
    assert np.allclose(noise[1], 2 * np.sqrt(REFERENCE ** 2 + DIODE ** 2))
    assert set(sources[0]) == {"xbias.xref", "xcore.x10", "xbias.xmtop.rbody", "xbias.xmtop.rhead"}
    assert np.allclose(sources[0]["xbias.xref"], REFERENCE)
    assert np.allclose(sources[1]["xcore.x10"], 2 * DIODE)


def test_elements_gather_under_their_device():
    parts = {"xbias.xmtop.rbody": np.array([3.0]), "xbias.xmtop.rhead": np.array([4.0]),
             "xcore.x0.x0.rbody": np.array([1.0]), "xcore.rfloat0": np.array([2.0])}
    gathered = model.by_instance(parts, ["xbias.xmtop", "xcore.x0", "xcore.x03"])
    assert set(gathered) == {"xbias.xmtop", "xcore.x0", "xcore.rfloat0"}
    assert gathered["xbias.xmtop"][0] == pytest.approx(5.0)


def test_tail_spectra_refuse_parts_that_miss_the_total(tmp_path):
    path = tmp_path / "tail.raw"
    write_raw(path, [noise_plot(), noise_plot(total=2 * REFERENCE)])
    with pytest.raises(model.ModelError, match="device parts add to"):
        model.tail_spectra(path)


def test_tail_spectra_need_both_bands(tmp_path):
    path = tmp_path / "tail.raw"
    write_raw(path, [noise_plot()])
    with pytest.raises(model.ModelError, match="1 plots, expected 2"):
        model.tail_spectra(path)


def pair_plot(scale, span=1.1, count=9):
    voltage = np.linspace(-span, span, count)
    return ("DC transfer characteristic", {"v(v-sweep)": voltage, "differential": voltage,
                                           "delivered": scale * 1.1e-3 * voltage / span})


def test_pushed_reads_both_steps_onto_the_pair_sweep(tmp_path):
    write_raw(tmp_path / "push.raw", [pair_plot(1.01), pair_plot(0.99)])
    log = "tail_current = 2.200000e-03\ntail_step = 2.200000e-05\n"
    voltage = np.linspace(-1.1, 1.1, 33)
    step, (up, down) = model.pushed(tmp_path, log, voltage)
    assert step == pytest.approx(2.2e-5)
    assert up.shape == voltage.shape
    assert np.allclose(up, 1.01e-3 * voltage)
    assert np.allclose(down, 0.99e-3 * voltage)


def test_pushed_refuses_a_shorter_sweep(tmp_path):
    write_raw(tmp_path / "push.raw", [pair_plot(1.01, span=1.0), pair_plot(0.99, span=1.0)])
    log = "tail_current = 2.200000e-03\ntail_step = 2.200000e-05\n"
    with pytest.raises(model.ModelError, match="does not span"):
        model.pushed(tmp_path, log, np.linspace(-1.1, 1.1, 9))


def test_pushed_refuses_a_step_far_from_one_percent(tmp_path):
    write_raw(tmp_path / "push.raw", [pair_plot(1.1), pair_plot(0.9)])
    log = "tail_current = 2.200000e-03\ntail_step = 2.200000e-04\n"
    with pytest.raises(model.ModelError, match="not about 1%"):
        model.pushed(tmp_path, log, np.linspace(-1.1, 1.1, 9))


def test_pushed_refuses_a_missing_step(tmp_path):
    write_raw(tmp_path / "push.raw", [pair_plot(1.01), pair_plot(0.99)])
    with pytest.raises(model.ModelError, match="printed no tail_step"):
        model.pushed(tmp_path, "tail_current = 2.2e-03\n", np.linspace(-1.1, 1.1, 9))


PUSH_TUNING = np.array([0.4, 0.5])
PUSH_STEPS = {0: 26e-6, 1: 22e-6}


def push_plot(band, vtune, frequency, amplitude=0.7):
    """One run of the push deck: 12 ns of the tank and pins at a made-up frequency."""
    time = np.linspace(0.0, 12e-9, 1201)
    wave = amplitude * np.sin(2 * np.pi * frequency * time)
    flat = np.ones_like(time)
    return ("Transient Analysis", {"time": time, "tp": 1.2 + wave / 2, "tn": 1.2 - wave / 2, "outp": 0.8 + wave / 4,
                                   "outn": 0.8 - wave / 4, "vtune": vtune * flat, "band": 1.8 * band * flat,
                                   "en": 1.8 * flat, "idd": -4e-3 * flat, "gp": 1.55 * flat, "gn": 1.55 * flat,
                                   "vvar": 1.55 * flat})


def push_plots(slopes, order=None):
    """Both runs of every point, low band first, each from 1 GHz plus its slope times the step."""
    found = []
    for band in model.BANDS:
        for column, vtune in enumerate(PUSH_TUNING if order is None else order):
            for sign in (1, -1):
                frequency = 1e9 + 0.2e9 * band + 0.1e9 * column + sign * slopes[band][column] * PUSH_STEPS[band]
                found.append(push_plot(band, vtune, frequency))
    return found


def test_push_slopes_read_every_point(tmp_path):
    slopes = {0: [-20e9, -45e9], 1: [5e9, -90e9]}
    write_raw(tmp_path / "push.raw", push_plots(slopes))
    found = model.push_slopes(tmp_path / "push.raw", PUSH_STEPS, PUSH_TUNING)
    print({band: list(np.round(values / 1e9, 3)) for band, values in found.items()})
    for band in model.BANDS:
        assert found[band] == pytest.approx(slopes[band], rel=0.01)


def test_push_slopes_refuse_a_missing_run(tmp_path):
    write_raw(tmp_path / "push.raw", push_plots({0: [-20e9, -45e9], 1: [5e9, -90e9]})[:-1])
    with pytest.raises(model.ModelError, match="7 plots, expected 8"):
        model.push_slopes(tmp_path / "push.raw", PUSH_STEPS, PUSH_TUNING)


def test_push_slopes_refuse_points_out_of_order(tmp_path):
    write_raw(tmp_path / "push.raw", push_plots({0: [-20e9, -45e9], 1: [5e9, -90e9]}, order=PUSH_TUNING[::-1]))
    with pytest.raises(model.ModelError, match="expected band 0 at 0.4 V"):
        model.push_slopes(tmp_path / "push.raw", PUSH_STEPS, PUSH_TUNING)


def test_push_slopes_refuse_a_run_that_does_not_oscillate(tmp_path):
    found = push_plots({0: [-20e9, -45e9], 1: [5e9, -90e9]})
    found[5] = push_plot(1, 0.4, 1.2e9, amplitude=0.001)
    write_raw(tmp_path / "push.raw", found)
    with pytest.raises(model.ModelError, match="plot 6: no oscillation"):
        model.push_slopes(tmp_path / "push.raw", PUSH_STEPS, PUSH_TUNING)


def test_device_labels_follow_includes(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf drain vbn vss\n"
                                         "xmain drain vbn vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22\n"
                                         ".ends leaf\n")
    (tmp_path / "core.spice").write_text("* core\n.include leaf.spice\n.subckt vco_core tail vbn vss\n"
                                         "xtail tail vbn vss leaf\n"
                                         "X3 tail vbn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=27.58\n"
                                         ".ends\n")
    (tmp_path / "bias.spice").write_text(".subckt bias iref vss\n"
                                         "xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n"
                                         "xmtop iref vss vss sky130_fd_pr__res_high_po w=0.35 l=6\n"
                                         ".ends bias\n")
    labels = model.device_labels([tmp_path / "core.spice", tmp_path / "bias.spice"])
    print(labels)
    assert labels == {"xcore.xtail.xmain": "nfet_01v8 220/0.5, gate vbn", "xcore.x3": "nfet_01v8 27.58/0.15, gate vbn",
                      "xbias.xref": "nfet_01v8 4/1, gate iref", "xbias.xmtop": "res_high_po 0.35/6"}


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
