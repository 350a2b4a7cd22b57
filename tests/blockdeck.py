import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)


def kit_models(corner="tt"):
    """The kit's device models at one corner, for decks whose bench holds devices of its own."""
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    if not os.environ.get("PDK_ROOT") or not library.is_file():
        raise FileNotFoundError(f"the kit's ngspice library is missing: {library}")
    return f'.lib "{library}" {corner}'


def deck_with(deck, standins, params, folder, models=False):
    """A copy of a block deck whose block includes are swapped for stand-ins of known behaviour.

    The deck's own .control section is kept as it is, so its measurements are what is tested.
    """
    text = (BENCHES / deck).read_text()
    title, _, body = text.partition("\n")

    def swap(found):
        name = Path(found.group(1)).name
        target = CASES / standins[name] if name in standins else (BENCHES / found.group(1)).resolve()
        if not target.is_file():
            raise FileNotFoundError(target)
        return f'.include "{target}"'

    body = INCLUDE.sub(swap, body)
    values = " ".join(f"{name}={value}" for name, value in params.items())
    path = folder / deck
    head = f"{kit_models()}\n" if models else ""
    path.write_text(f"{title}\n{head}.param {values}\n{body}")
    return path


def run(deck, standins, folder, models=False, **params):
    """ngspice's output for the swapped deck, with the figures it printed as 'name = number'."""
    path = deck_with(deck, standins, {"vdd": 1.8, **params}, folder, models)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*((at|from)=.*)?$", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return done.returncode, output, figures
