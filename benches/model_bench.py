"""The real-number model alone: fitted from block runs at the corner, then start-up, ringing and
least core current."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import model  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None
    params = fit.fit(folder / "fit", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]), temp, os.environ.get("SIGNOFF_CORNER", ""))
    out, _ = model.run(params, folder / "model")
    model.report(out)


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, model.ModelError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
