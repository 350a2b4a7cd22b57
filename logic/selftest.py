"""Self-checking benches and the reset test of xo26_selftest, in Icarus."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "xo26_selftest.sv"
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402

# the model's clock runs from the typed-in sample parameters at typical
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
WEAK_RN_OHM = 50.0

# testbench, its summary lines, and the one that is printed as the figure
BENCHES = [
    ("tb_selftest", ("checks", "failures"), "failures"),
    ("tb_reset", ("unknown_outputs",), "unknown_outputs"),
]

SUMMARY = re.compile(r"\s*(\w+)\s*=(.*)")
RUNTIME_ERROR = re.compile(r"(?m)^(ERROR|FATAL)\b")


class BenchError(Exception):
    pass


def summary(text, names):
    """The values of the lines 'name = N' in a testbench's log, N a whole number.

    Every name must be printed exactly once; a name followed by anything but a whole
    number is an error, never a zero.
    """
    found = {}
    for line in text.splitlines():
        match = SUMMARY.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"garbled summary line: {line.strip()!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no summary line for " + ", ".join(missing))
    return found


def simulate(bench, folder, sources=(), plusargs=(), tag=None):
    """Compiles and runs one testbench; its log is kept in folder."""
    tag = tag or bench
    image = folder / f"{bench}.vvp"
    source = ROOT / "logic" / f"{bench}.sv"
    if not image.exists():
        build = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image), str(RTL),
                                *[str(extra) for extra in sources], str(source)], capture_output=True, text=True)
        (folder / f"{bench}.compile.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise BenchError(f"{bench} does not compile, see {folder / bench}.compile.log")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{tag}.log").write_text(log)
    if run.returncode != 0 or RUNTIME_ERROR.search(log):
        raise BenchError(f"{tag} failed to run, see {folder / tag}.log")
    return log


def model_cases(folder):
    """Checks and failures of the self-test on the model's clock: a good start, and a weak die in test mode."""
    try:
        params = json.loads(MODEL_PARAMS.read_text())
        (folder / "model_params.txt").write_text(model.parameter_text(params))
        weak = WEAK_RN_OHM / model.test_mode_rn(params)
    except (OSError, ValueError, model.ModelError) as error:
        raise BenchError(f"model parameters: {error}")
    total = {"checks": 0, "failures": 0}
    for case, tm, scale, stop_us in (("start", 0, 1.0, 1500.0), ("weak", 1, weak, 3000.0)):
        plusargs = [f"+params={folder / 'model_params.txt'}", f"+case={case}", f"+tm={tm}",
                    f"+rn_scale={scale:.9g}", f"+stop_us={stop_us}"]
        log = simulate("tb_model_clock", folder, [ROOT / "model" / "xo26_model.sv"], plusargs, f"tb_model_clock_{case}")
        values = summary(log, ("checks", "failures"))
        for name in total:
            total[name] += values[name]
    return total


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("selftest: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for bench, names, figure in BENCHES:
            values = summary(simulate(bench, folder), names)
            if "checks" in values and values["checks"] == 0:
                raise BenchError(f"{bench} made no checks")
            if "checks" in values:
                print(f"{bench}: {values['checks']} checks", file=sys.stderr)
            if bench == "tb_selftest":
                clocked = model_cases(folder)
                print(f"tb_model_clock: {clocked['checks']} checks", file=sys.stderr)
                values["failures"] += clocked["failures"]
            figures.append((figure, values[figure]))
    except (BenchError, OSError) as error:
        sys.exit(f"selftest: {error}")

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
