import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# ahead of any installed copy of ringsize, which lacks the benches and the measure
sys.path.insert(0, str(ROOT))
FIGURE = re.compile(r"^([a-z_]+) = (\S*)\s*$")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def run_deck(ngspice, folder, text):
    """Run a deck in its own folder on one thread; return the 'name = value' lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.spice").write_text(text)
    result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return result, figures
