import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# make targets that simulate the whole macro on the extracted blocks
SIMULATING = ["run", "startup"]


def clean_copy(folder):
    """The committed and staged files of the project, without build/."""
    listed = subprocess.run(["git", "ls-files", "--cached"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in listed.stdout.splitlines():
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def dry_run(folder, target):
    done = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def first(lines, word):
    for number, line in enumerate(lines):
        if word in line:
            return number
    return None


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    if shutil.which("make") is None or not (ROOT / ".git").exists():
        pytest.fail("make and the project's git checkout are needed for this test")
    return clean_copy(tmp_path_factory.mktemp("clone"))


@pytest.mark.parametrize("target", SIMULATING)
def test_layouts_built_before_the_first_simulation(fresh, target):
    lines = dry_run(fresh, target)
    simulation = first(lines, "signoff sim")
    assert simulation is not None, f"make -n {target} runs no simulation"
    for cell in ("xo_core", "xo_mirror", "xo_detector"):
        drawn = first(lines, f"layout/{cell}.py")
        assert drawn is not None and drawn < simulation, f"make {target} simulates before it draws {cell}"


def test_dry_run_of_a_missing_target_fails(fresh):
    done = subprocess.run(["make", "-n", "nokit_target"], cwd=fresh, capture_output=True, text=True)
    assert done.returncode != 0
