"""Tests of the band search run's figures"""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from devtank import cosim  # noqa: E402
from devtank.measure import MeasureError  # noqa: E402
from conftest import run_module  # noqa: E402

PERIOD = 31.25e-9
SUPPLY = 1.8

# Figures of the made-up run, each with its tolerance
GOOD_FIGURES = {
    "failures": (0, 0),
    "measure_done": (1, 0),
    "measure_cycles": (136, 0),
    "measure_band": (0, 0),
    "measure_error": (0, 0),
    "select_done": (1, 0),
    "select_cycles": (0, 0),
    "select_band": (1, 0),
    "select_error": (0, 0),
    "count_low": (14, 0),
    "run_count_low": (14.4375, 1 / 32),
    "count_low_difference": (-0.4375, 1 / 32),
    "window_low_mhz": (231, 0.5),
    "count_high": (17, 0),
    "run_count_high": (16.375, 1 / 32),
    "count_high_difference": (0.625, 1 / 32),
    "window_high_mhz": (262, 0.5),
}
DECK = ROOT / "benches" / "cosim.sp"
WRAPPER = ROOT / "logic" / "cosim" / "band_search_cosim.sv"

# Delay and edge parameters that each XSPICE model must be given
TIMING = {
    "adc_bridge": ("rise_delay", "fall_delay"),
    "dac_bridge": ("t_rise", "t_fall"),
    "d_fdiv": ("rise_delay", "fall_delay"),
    "d_cosim": ("delay",),
}


@pytest.fixture(scope="session")
def cases(tmp_path_factory, make_cases):
    return make_cases.make_cosim(tmp_path_factory.mktemp("cases"))


@pytest.fixture(scope="session")
def case(cases):
    return cases["good"]


@pytest.fixture(scope="session")
def good_wave(case):
    return cosim.read(case)


@pytest.fixture
def wave(good_wave):
    return {name: values.copy() for name, values in good_wave.items()}


def run_cosim(*arguments, env=None):
    return run_module("devtank.cosim", *arguments, env=env)


def after(wave, cycles):
    return wave["time"] > cycles * PERIOD


# Command line

def test_good_run(case):
    done, figures = run_cosim(case)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert set(figures) == set(GOOD_FIGURES)
    for name, (value, tolerance) in GOOD_FIGURES.items():
        assert abs(figures[name] - value) <= tolerance, name


def test_run_folder_from_environment(case):
    done, figures = run_cosim(env={**os.environ, "SIGNOFF_DIR": str(case)})
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == 0


def test_no_folder_is_refused():
    done, figures = run_cosim()
    assert done.returncode == 1
    assert figures == {}
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_file_is_refused(tmp_path):
    done, figures = run_cosim(tmp_path)
    assert done.returncode == 1
    assert figures == {}
    assert "cosim.raw" in done.stderr


@pytest.mark.parametrize("name", ["done", "count_high", "outn"])
def test_missing_signal_is_refused(case, tmp_path, name):
    data = (case / "cosim.raw").read_bytes()
    written = f"\tv({name})\t".encode()
    assert data.count(written) == 1
    (tmp_path / "cosim.raw").write_bytes(data.replace(written, f"\tv({name[:-1]}_)\t".encode()))
    done, figures = run_cosim(tmp_path)
    assert done.returncode == 1
    assert figures == {}
    assert f"no vector '{name}'" in done.stderr


def test_cut_file_is_refused(case, tmp_path):
    data = (case / "cosim.raw").read_bytes()
    (tmp_path / "cosim.raw").write_bytes(data[:len(data) // 2])
    done, figures = run_cosim(tmp_path)
    assert done.returncode == 1
    assert figures == {}
    assert "truncated" in done.stderr


# Failures

GENERATED_FAILURES = [
    ("wrong_band", "band is 0 after the select search"),
    ("count_two_over", "count_low is 16"),
    ("done_missing", "0 done pulses after the measure start"),
    ("error_set", "error is set after the select search"),
]


@pytest.mark.parametrize("name, reason", GENERATED_FAILURES, ids=[name for name, _ in GENERATED_FAILURES])
def test_failing_run_is_counted(cases, name, reason):
    done, figures = run_cosim(cases[name])
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    timed = {"measure_cycles", "select_cycles"}
    assert set(figures) == set(GOOD_FIGURES) - (timed if name == "done_missing" else set())
    assert figures["failures"] == (2 if name == "done_missing" else 1)
    assert f"cosim: failure: {reason}" in done.stdout


def wrong_measure_band(wave):
    wave["band"][after(wave, 141.5) & ~after(wave, 143)] = SUPPLY


def high_count_two_under(wave):
    wave["count_high"][after(wave, 141.2)] -= 2


def select_done_missing(wave):
    wave["done"][after(wave, 142.5)] = 0.0


FAILURES = [
    (wrong_measure_band, 1, "band is 1 after the measure search"),
    (high_count_two_under, 1, "count_high is 15"),
    (select_done_missing, 1, "0 done pulses after the select start"),
]


@pytest.mark.parametrize("damage, count, reason", FAILURES, ids=[case[0].__name__ for case in FAILURES])
def test_failure_is_counted(wave, damage, count, reason):
    damage(wave)
    figures, reasons = cosim.judge(wave)
    print(reasons)
    assert figures["failures"] == count
    assert any(reason in text for text in reasons)


def test_count_within_one_passes(wave):
    wave["count_low"][after(wave, 73)] += 1
    wave["count_high"][after(wave, 141.2)] -= 1
    figures, reasons = cosim.judge(wave)
    assert figures["failures"] == 0, reasons
    assert figures["count_low_difference"] == pytest.approx(0.5625, abs=1 / 32)
    assert figures["count_high_difference"] == pytest.approx(-0.375, abs=1 / 32)


# Refusals

def one_start(wave):
    wave["start"][after(wave, 100)] = 0.0


def band_halfway(wave):
    wave["band"][after(wave, 144)] = SUPPLY / 2


def count_between(wave):
    wave["count_low"][after(wave, 73)] += 0.5


def run_cut_short(wave):
    keep = ~after(wave, 143)
    for name in wave:
        wave[name] = wave[name][keep]


REFUSALS = [
    (one_start, "two one-cycle start pulses"),
    (band_halfway, "neither low nor high"),
    (count_between, "not a whole count"),
    (run_cut_short, "less than two cycles"),
]


@pytest.mark.parametrize("damage, reason", REFUSALS, ids=[case[0].__name__ for case in REFUSALS])
def test_unreadable_run_is_refused(wave, damage, reason):
    damage(wave)
    with pytest.raises(MeasureError, match=reason):
        cosim.judge(wave)


# Deck

def deck_lines():
    """The deck's lines with continuations joined and comments dropped."""
    lines = []
    for line in DECK.read_text().splitlines()[1:]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def models():
    found = {}
    for line in deck_lines():
        words = line.split()
        if words[0].lower() == ".model":
            found[words[1].lower()] = (words[2].lower(), line)
    return found


def test_deck_writes_what_the_post_reads():
    written = next(line.split() for line in deck_lines() if line.startswith("write cosim.raw"))
    assert set(cosim.VECTORS) - {"time"} <= set(written)


def test_deck_holds_the_whole_vco():
    lines = deck_lines()
    tune = (ROOT / "benches" / "tune.sp").read_text().splitlines()
    parts = r"(\.include|xdut|iref|rref|renable|rband|rtune|cloadp|cloadn|ikick)\b"
    shared = [line.strip() for line in tune if re.match(parts, line)]
    assert len(shared) == 10
    for line in shared:
        assert line in lines, line
    assert "vtuning tuning 0 dc 1.0" in lines


def test_deck_runs_one_thread_with_gear():
    lines = [line.lower() for line in deck_lines()]
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert "set num_threads=1" in control
    assert ".option method=gear" in lines
    run = next(line.split() for line in control if line.startswith("tran "))
    assert run[1] == "5p" and run[4] == "5p"


def test_every_digital_model_has_its_timing():
    instances = [line for line in deck_lines() if line[0].lower() == "a"]
    found = models()
    print(f"checking {len(instances)} XSPICE instances", flush=True)
    assert len(instances) >= 5
    for line in instances:
        kind, card = found[line.split()[-1].lower()]
        assert kind in TIMING, line
        for parameter in TIMING[kind]:
            assert re.search(rf"\b{parameter}\s*=\s*\S", card), f"{card}: no {parameter}"


def test_band_reaches_its_pin_through_an_edge():
    lines = deck_lines()
    bridge = next(line for line in lines if line.lower().startswith("aoutputs"))
    kind, card = models()[bridge.split()[-1].lower()]
    assert kind == "dac_bridge"
    assert re.search(r"\bt_rise\s*=\s*100p\b", card) and re.search(r"\bt_fall\s*=\s*100p\b", card)
    assert re.search(r"\]\s*\[\s*bandsel\b", bridge)
    assert any(re.fullmatch(r"rband\s+bandsel\s+band\s+1k", line, re.I) for line in lines)


def test_search_runs_in_icarus_through_two_vectors():
    lines = deck_lines()
    instance = next(line for line in lines if line.lower().startswith("asearch"))
    kind, card = models()[instance.split()[-1].lower()]
    assert kind == "d_cosim"
    assert 'simulation="ivlng"' in card
    assert '"$ROOT/build/cosim/band_search_cosim.vvp"' in card
    vectors = re.findall(r"\[([^\]]*)\]", instance)
    assert [len(vector.split()) for vector in vectors] == [17, 28]


def test_wrapper_sets_the_short_window():
    text = WRAPPER.read_text()
    assert re.search(r"`timescale", text)
    assert re.search(r"\.W\s*\(\s*64\s*\)", text)
    assert re.search(r"\.SETTLE\s*\(\s*4\s*\)", text)


def test_cases_are_outside_the_repository(cases):
    for folder in cases.values():
        assert ROOT not in Path(folder).resolve().parents
    assert not list((ROOT / "tests" / "cases").glob("*.raw"))
