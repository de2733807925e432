"""Tests of the split of the tune bench over workers"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from devtank import sim  # noqa: E402

DECK = "title\n.control\nlet run = 0\nwhile run < 28\n  tran 1p 1n\n  let run = run + 1\nend\n.endc\n"


def shares(decks):
    found = []
    for text in decks:
        start = int(re.search(r"^let run = (\d+)$", text, re.M).group(1))
        stop = int(re.search(r"^while run < (\d+)$", text, re.M).group(1))
        found.append((start, stop))
    return found


@pytest.mark.parametrize("workers, expected", [
    (8, [(0, 4), (4, 7), (7, 10), (10, 14), (14, 18), (18, 21), (21, 24), (24, 28)]),
    (3, [(0, 9), (9, 19), (19, 28)]),
    (1, [(0, 28)]),
    (40, [(run, run + 1) for run in range(28)]),
])
def test_every_run_once(workers, expected):
    decks = sim.split_runs(DECK, workers)
    assert shares(decks) == expected
    assert all("let run = run + 1" in text for text in decks)


def test_the_real_tune_deck_splits():
    text = (ROOT / "benches" / "tune.sp").read_text()
    found = shares(sim.split_runs(text, 8))
    assert found[0][0] == 0 and all(a[1] == b[0] for a, b in zip(found, found[1:]))
    assert found[-1][1] == int(re.search(r"^while run < (\d+)$", text, re.M).group(1))


def test_deck_without_its_loop_is_refused():
    with pytest.raises(ValueError, match="loop"):
        sim.split_runs(DECK.replace("let run = 0", "let run = 1"), 4)
    with pytest.raises(ValueError, match="loop"):
        sim.split_runs(DECK + "while run < 5\n", 4)
