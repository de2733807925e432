"""Tests of the raw reader and the waveform measurements"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from devtank import devices, measure, raw  # noqa: E402
from conftest import run_module  # noqa: E402


# Tuning points of the tune_points deck, by band and vtune from 0.4 to 1.6 V
VTUNES = [round(0.4 + 0.1 * k, 2) for k in range(13)]
TABLE = {
    0: {"f_ghz": [2.205, 2.198, 2.226, 2.253, 2.281, 2.307, 2.333, 2.357, 2.380, 2.401, 2.355, 2.378, 2.392],
        "amp": [0.90, 0.95, 1.00, 1.10, 1.20, 1.15, 1.05, 0.98, 0.92, 0.85, 0.80, 0.75, 0.72],
        "out": [0.40, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.26, 0.47, 0.48, 0.49, 0.50, 0.51],
        "idd_ma": [4.00, 4.05, 4.10, 4.15, 4.20, 4.25, 4.30, 4.35, 4.40, 4.45, 4.50, 4.55, 4.60]},
    1: {"f_ghz": [2.352, 2.331, 2.365, 2.400, 2.436, 2.474, 2.505, 2.534, 2.562, 2.590, 2.619, 2.655, 2.648],
        "amp": [0.70, 0.75, 0.80, 0.85, 0.90, 0.88, 0.62, 0.81, 0.79, 0.77, 0.74, 0.71, 0.68],
        "out": [0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37, 0.38, 0.39, 0.40, 0.41, 0.42, 0.43],
        "idd_ma": [3.60, 3.65, 3.70, 3.75, 4.93, 3.85, 3.90, 3.95, 4.00, 4.05, 4.10, 4.15, 4.20]},
}

# Figures of the tune case, each with its tolerance
TUNE_FIGURES = {
    "f_low_ghz": (2.198, 2.198e-3),          # low band at 0.5 V, not an end point
    "f_high_ghz": (2.655, 2.655e-3),         # high band at 1.5 V, not an end point
    "overlap_mhz": (2401 - 2331, 0.5),       # low band at 1.3 V less high band at 0.5 V
    "kvco_mhz_v": (460, 2),                  # the 46 MHz fall from 1.3 to 1.4 V in the low band
    "amp_min_v": (0.62, 0.0062),
    "amp_max_v": (1.20, 0.012),
    "stress_max_v": (1.93, 1e-4),            # the band switch in the enable-edge run, above every tuning point
    "stress_pair_v": (1.82, 1e-4),           # the pair at one tuning point, under the band switch's peak
    "stress_varactor_v": (1.65, 1e-4),
    "stress_switch_v": (1.93, 1e-4),
    "stress_tail_v": (1.10, 1e-4),           # the tuning points, above the 1.0 V of the other runs
    "out_amp_min_v": (0.26, 0.0026),
    "idd_ma": (4.93, 1e-3),
    "band_change_error_pct": (0.4, 0.02),    # high to low, the worse of the two changes
    "band_change_down_pct": (0.4, 0.02),
    "band_change_up_pct": (0.2, 0.02),
    "band_change_down_amp_v": (0.8, 0.008),
    "band_change_up_amp_v": (0.5, 0.005),     # the dip 10 to 20 ns after the edge
    "gate_offset_mv": (7.5, 0.01),           # gn 7.5 mV below vvar outweighs gp 5 mV above
    "vtune_ripple_mv": (6.0, 0.05),          # 6 mV peak to peak at 4.8 GHz on the low band at 1.4 V
}
T90_NS = 8 * math.log(10)
STRESS_CORE = ROOT / "tests" / "cases" / "stress_core.spice"
DEVICES = devices.mos_devices(path=STRESS_CORE)


@pytest.fixture(scope="session")
def cases(tmp_path_factory, make_cases):
    return make_cases.make(tmp_path_factory.mktemp("cases"))


@pytest.fixture(scope="session")
def tune_plots(cases):
    return raw.read(cases["tune"] / "tune.raw")


def run_measure(*arguments, env=None):
    return run_module("devtank.measure", *arguments, env=env)


# Reader

def test_reader_binary_and_ascii_agree(cases):
    binary = raw.read(cases["formats"] / "tran_binary.raw")
    text = raw.read(cases["formats"] / "tran_ascii.raw")
    assert len(binary) == len(text) == 1
    assert binary[0].names == text[0].names == ["time", "v(in)", "v(out)"]
    for name in binary[0].names:
        np.testing.assert_allclose(binary[0][name], text[0][name], rtol=1e-12, atol=1e-15)


def test_reader_complex(cases):
    for name in ("ac_binary.raw", "ac_ascii.raw"):
        plot = raw.read(cases["formats"] / name)[0]
        assert "complex" in plot.flags
        frequency = np.real(plot["frequency"])
        np.testing.assert_allclose(frequency, [0.5e6, 1e6, 1.5e6], rtol=1e-9)
        corner = plot["out"][1]
        assert abs(abs(corner) - 1 / math.sqrt(2)) < 1e-3
        assert abs(math.degrees(np.angle(corner)) + 45) < 0.1


def test_reader_appended_plots(tune_plots):
    assert len(tune_plots) == 29
    for plot in tune_plots:
        for name in measure.TUNE_VECTORS:
            assert name in plot
            assert len(plot[name]) == plot.points


def cut_bytes(source, target):
    data = source.read_bytes()
    target.write_bytes(data[:-8])


def cut_half(source, target):
    data = source.read_bytes()
    target.write_bytes(data[:len(data) // 2])


def cut_header(source, target):
    target.write_bytes(source.read_bytes()[:120])


def garble_points(source, target):
    target.write_bytes(source.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))


def garble_count(source, target):
    target.write_bytes(source.read_bytes().replace(b"No. Variables: 22", b"No. Variables: 2Z", 1))


def garble_variable(source, target):
    target.write_bytes(source.read_bytes().replace(b"\t1\tv(tp)\tvoltage", b"\t1 v(tp)", 1))


def garble_flags(source, target):
    target.write_bytes(source.read_bytes().replace(b"Flags: real", b"Flags: rael", 1))


def garble_value(source, target):
    lines = source.read_bytes().split(b"\n")
    start = lines.index(b"Values:")
    lines[start + 5] = b"\t7.0O0e-01"
    target.write_bytes(b"\n".join(lines))


def cut_text(source, target):
    data = source.read_bytes()
    target.write_bytes(data[:len(data) * 2 // 3])


BAD_FILES = [
    ("tune", "tune.raw", cut_bytes),
    ("tune", "tune.raw", cut_half),
    ("tune", "tune.raw", cut_header),
    ("tune", "tune.raw", garble_points),
    ("tune", "tune.raw", garble_count),
    ("tune", "tune.raw", garble_variable),
    ("tune", "tune.raw", garble_flags),
    ("startup", "startup.raw", garble_value),
    ("startup", "startup.raw", cut_text),
]


@pytest.mark.parametrize("bench, name, damage", BAD_FILES, ids=[case[2].__name__ for case in BAD_FILES])
def test_bad_file_is_refused(cases, tmp_path, bench, name, damage):
    source = cases[bench] / name if bench == "tune" else cases[bench] / "settled" / name
    damage(source, tmp_path / name)
    with pytest.raises(raw.RawError, match=re.escape(str(tmp_path / name))):
        raw.read(tmp_path / name)
    done, figures = run_measure(bench, tmp_path)
    assert done.returncode == 1
    assert figures == {}
    assert str(tmp_path / name) in done.stderr


@pytest.mark.parametrize("bench", ["tune", "startup", "spectrum"])
def test_missing_file_is_refused(tmp_path, bench):
    with pytest.raises(raw.RawError, match="not found"):
        raw.read(tmp_path / f"{bench}.raw")
    done, figures = run_measure(bench, tmp_path)
    assert done.returncode == 1
    assert figures == {}
    assert f"{bench}.raw" in done.stderr


def test_no_folder_is_refused(cases):
    done, figures = run_measure("tune")
    assert done.returncode == 1
    assert figures == {}
    assert "SIGNOFF_DIR" in done.stderr
    done, figures = run_measure("tune", "--core", STRESS_CORE, env={**os.environ, "SIGNOFF_DIR": str(cases["tune"])})
    assert done.returncode == 0
    assert set(figures) == set(TUNE_FIGURES)


# Worst-case picks, each fed in both orders

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks(reverse):
    def order(values):
        return list(reversed(values)) if reverse else list(values)

    assert measure.lowest(order([2.31, 2.25, 2.40])) == 2.25
    assert measure.highest(order([2.58, 2.66, 2.61])) == 2.66
    assert measure.largest_magnitude(order([0.004, -0.009, 0.007])) == 0.009
    assert measure.band_overlap(order([2.25, 2.45, 2.40]), order([2.40, 2.33, 2.60])) == pytest.approx(0.12)
    vtunes, frequencies = order([0.4, 0.5, 0.6, 0.7]), order([2.30, 2.33, 2.29, 2.32])
    assert measure.steepest_slope(vtunes, frequencies) == pytest.approx(0.4)
    assert measure.relative_error_pct(2.424, 2.4) == pytest.approx(1.0)
    assert measure.relative_error_pct(2.376, 2.4) == pytest.approx(1.0)


def test_worst_picks_refuse_bad_input():
    with pytest.raises(ValueError):
        measure.lowest([])
    with pytest.raises(ValueError):
        measure.steepest_slope([0.4, 0.6], [2.3, 2.4])


# Tune bench

def test_sine_at_2g4(tune_plots, cases):
    points, _, _, _ = measure.classify(tune_plots, cases["tune"] / "tune.raw", DEVICES)
    point = next(point for point in points if point.key == (1, 70))
    assert point.frequency == pytest.approx(2.4e9, rel=1e-3)
    assert point.amplitude == pytest.approx(0.85, rel=1e-2)


def test_every_tuning_point(tune_plots, cases):
    points, enables, changes, stress = measure.classify(tune_plots, cases["tune"] / "tune.raw", DEVICES)
    assert len(points) == 26 and len(enables) == 1 and len(changes) == 2 and len(stress) == 29
    assert sorted(change.direction for change in changes) == ["down", "up"]
    for point in points:
        index = VTUNES.index(point.vtune)
        expected = TABLE[point.band]
        print(f"band {point.band} {point.vtune:.2f} V: {point.frequency / 1e9:.5f} GHz, {point.amplitude:.4f} V")
        assert point.frequency / 1e9 == pytest.approx(expected["f_ghz"][index], rel=1e-3)
        assert point.amplitude == pytest.approx(expected["amp"][index], rel=1e-2)
        assert point.output_amplitude == pytest.approx(expected["out"][index], rel=1e-2)
        assert point.current * 1e3 == pytest.approx(expected["idd_ma"][index], rel=1e-3)


def test_tune_figures(cases):
    done, figures = run_measure("tune", cases["tune"], "--core", STRESS_CORE)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert set(figures) == set(TUNE_FIGURES)
    for name, (value, tolerance) in TUNE_FIGURES.items():
        assert abs(figures[name] - value) <= tolerance, f"{name} = {figures[name]}, expected {value}"


def test_tune_table_prints_no_extra_figures(cases):
    done, figures = run_measure("tune", cases["tune"], "--table", "--core", STRESS_CORE)
    assert done.returncode == 0, done.stderr
    assert set(figures) == set(TUNE_FIGURES)
    rows = [line for line in done.stdout.splitlines() if re.match(r"^\s+[01]\s+\d\.\d\d\s", line)]
    assert len(rows) == 26


def tuning_plot_index(plots, band, vtune):
    for index, plot in enumerate(plots):
        if plot["en"][0] > 0.9 and np.all(plot["band"] == 1.8 * band) and abs(plot["vtune"][0] - vtune) < 1e-6:
            return index
    raise LookupError(f"no tuning point for band {band} at {vtune} V")


def test_missing_and_repeated_points_are_refused(tune_plots):
    index = tuning_plot_index(tune_plots, 0, 0.9)
    with pytest.raises(measure.MeasureError, match="missing band 0 at 0.90 V"):
        measure.classify(tune_plots[:index] + tune_plots[index + 1:], "tune.raw", DEVICES)
    with pytest.raises(measure.MeasureError, match="repeated band 0 at 0.90 V"):
        measure.classify(tune_plots + [tune_plots[index]], "tune.raw", DEVICES)


def test_dead_point_leaves_its_band_figures_out(tune_plots):
    plots = list(tune_plots)
    index = tuning_plot_index(plots, 1, 1.2)
    dead = raw.Plot(plots[index].title, plots[index].name, plots[index].flags, plots[index].names,
                    plots[index].types, dict(plots[index].vectors))
    for name, middle in (("v(tp)", 0.9), ("v(tn)", 0.9)):
        dead.vectors[name] = middle + (dead.vectors[name] - middle) * 0.01
    plots[index] = dead
    points, _, changes, stress = measure.classify(plots, "tune.raw", DEVICES)
    figures, problems = measure.tune_figures(points, changes, stress)
    assert figures["amp_min_v"] == pytest.approx(0.0079, rel=1e-2)
    assert set(problems) == {"f_high_ghz", "overlap_mhz", "kvco_mhz_v"}
    assert "band 1 at 1.20 V" in problems["kvco_mhz_v"]
    assert figures["f_low_ghz"] == pytest.approx(2.198, rel=1e-3)


def test_band_change_run_is_required(tune_plots):
    plots = [plot for plot in tune_plots if plot["time"][-1] < 50e-9]
    assert len(plots) == 27
    points, _, changes, stress = measure.classify(plots, "tune.raw", DEVICES)
    figures, problems = measure.tune_figures(points, changes, stress)
    assert "band_change_error_pct" in problems
    assert "band_change_error_pct" not in figures


def test_band_change_needs_both_directions(tune_plots):
    plots = [plot for plot in tune_plots if not (plot["time"][-1] > 50e-9 and plot["band"][0] < 0.9)]
    assert len(plots) == 28
    points, _, changes, stress = measure.classify(plots, "tune.raw", DEVICES)
    figures, problems = measure.tune_figures(points, changes, stress)
    assert "one band change each way" in problems["band_change_error_pct"]
    assert "band_change_down_pct" in figures and "band_change_up_pct" not in figures


# Device stress

def stress_wave(**nets):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time, **{f"core_{net}": np.asarray(value, dtype=float) for net, value in nets.items()}}


@pytest.mark.parametrize("reverse", [False, True])
def test_device_stress_takes_each_terminal_pair_by_magnitude(reverse):
    # gate-drain peaks at 2.1 V with the drain above the gate; drain-source only at 1.9 V
    drain = [0.2, 2.1, 0.4, 1.9, 0.9]
    gate = [0.0, 0.0, 0.0, 0.0, 0.0]
    source = [0.1, 0.0, 0.3, 0.0, 0.0]
    if reverse:
        drain, gate, source = drain[::-1], gate[::-1], source[::-1]
    device = devices.Device("x1.xm", "pair", "d", "g", "s")
    found = measure.device_stress(stress_wave(d=drain, g=gate, s=source), [device],
                                  measure.probed_nets([device]))
    assert found[("pair", "x1.xm", "gate-drain")] == pytest.approx(2.1)
    assert found[("pair", "x1.xm", "drain-source")] == pytest.approx(2.1)
    assert found[("pair", "x1.xm", "gate-source")] == pytest.approx(0.3)


def test_device_stress_reads_vss_as_ground():
    device = devices.Device("xm", "switch", "d", "band", "vss")
    names = measure.probed_nets([device])
    assert "vss" not in names
    found = measure.device_stress(stress_wave(d=[0.1, -0.2, 0, 0, 0], band=[1.95, 1.9, 0, 0, 0]), [device], names)
    assert found[("switch", "xm", "gate-source")] == pytest.approx(1.95)
    assert found[("switch", "xm", "gate-drain")] == pytest.approx(2.1)


def test_stress_worst_group_in_both_orders():
    runs = [{("pair", "a", "drain-source"): 1.5, ("switch", "b", "gate-source"): 1.9},
            {("pair", "a", "drain-source"): 1.8, ("switch", "b", "gate-source"): 1.2}]
    for order in (runs, runs[::-1]):
        line = measure.worst_stress(order)
        assert "1.9000 V" in line and "b (switch) gate-source" in line


def test_device_inside_a_block_is_refused(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(".subckt inner a vss\nxm a hidden vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends inner\n"
                         ".subckt vco_core a vss\nxblock a vss inner\n.ends vco_core\n")
    found = devices.mos_devices(path=schematic)
    assert found == [devices.Device("xblock.xm", "inner", "a", "xblock.hidden", "vss")]
    with pytest.raises(measure.MeasureError, match="xblock.hidden"):
        measure.probed_nets(found)


def test_missing_core_vector_is_refused(tune_plots):
    more = DEVICES + [devices.Device("xextra", "extra", "tp", "vbn", "vss")]
    with pytest.raises(measure.MeasureError, match="core_vbn"):
        measure.classify(tune_plots, "tune.raw", more)


def test_tune_bench_probes_every_core_device():
    found = devices.mos_devices()
    assert len(found) == sum(1 for path in (ROOT / "circuits").glob("*.spice") if path.name != "bias.spice" and
                             path.name != "buffer.spice" for line in path.read_text().splitlines()
                             if re.match(r"^x\S+ .*sky130_fd_pr__[np]fet", line))
    written = next(line.split() for line in (ROOT / "benches" / "tune.sp").read_text().splitlines()
                   if line.strip().startswith("write tune.raw"))
    assert set(measure.probed_nets(found).values()) <= set(written)


# Startup bench

def test_startup_settled(cases):
    done, figures = run_measure("startup", cases["startup"] / "settled")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert abs(figures["t90_ns"] - T90_NS) < 1.0
    assert figures["final_amp_v"] == pytest.approx(0.5, rel=1e-2)


@pytest.mark.parametrize("case, reason", [
    ("decaying", "not within 2%"),
    ("rising", "not within 2%"),
    ("dead", "under 0.2 V"),
    ("short", "before 100 ns"),
])
def test_startup_refused(cases, case, reason):
    done, figures = run_measure("startup", cases["startup"] / case)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "t90_ns" not in figures
    assert "final_amp_v" in figures
    assert reason in done.stderr


# Spectrum bench

def test_spectrum(cases):
    done, figures = run_measure("spectrum", cases["spectrum"])
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert abs(figures["hd3_low_dbc"] + 36) < 0.5
    assert abs(figures["hd3_high_dbc"] + 30) < 0.5
    assert abs(figures["hd3_dbc"] + 30) < 0.5


def test_spectrum_needs_two_plots(cases, tmp_path):
    data = (cases["spectrum"] / "spectrum.raw").read_bytes()
    second = data.index(b"Title:", 1)
    (tmp_path / "spectrum.raw").write_bytes(data[:second])
    done, figures = run_measure("spectrum", tmp_path)
    assert done.returncode == 1
    assert figures == {}


def test_cases_are_outside_the_repository(cases):
    for folder in cases.values():
        assert ROOT not in Path(folder).resolve().parents
    assert not list((ROOT / "tests" / "cases").glob("*.raw"))
