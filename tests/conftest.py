"""Shared test fixtures"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "make_cases.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@pytest.fixture(scope="session")
def make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_module(module, *arguments, env=None):
    """Run a devtank command line and return its result and the figures it printed."""
    if env is None:
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=env, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done, figures
