"""Tests of the summary lines that logic/selftest.py reads from the testbenches' logs."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "logic"))

import selftest  # noqa: E402

BENCH = ("checks", "failures")
RESET = ("unknown_outputs",)


def read(name):
    return (CASES / name).read_text()


def test_passing_bench():
    assert selftest.summary(read("selftest_pass.log"), BENCH) == {"checks": 79, "failures": 0}


def test_failed_checks_are_counted():
    assert selftest.summary(read("selftest_failed.log"), BENCH) == {"checks": 79, "failures": 2}


def test_reset_figures():
    assert selftest.summary(read("reset_pass.log"), RESET) == {"unknown_outputs": 0}
    assert selftest.summary(read("reset_unknown.log"), RESET) == {"unknown_outputs": 3}


def test_bench_cut_short_fails():
    with pytest.raises(selftest.BenchError, match="no summary line for checks, failures"):
        selftest.summary(read("selftest_cut.log"), BENCH)


def test_missing_reset_summary_fails():
    with pytest.raises(selftest.BenchError, match="no summary line for unknown_outputs"):
        selftest.summary(read("selftest_pass.log"), RESET)


def test_garbled_number_fails():
    with pytest.raises(selftest.BenchError, match="garbled"):
        selftest.summary(read("selftest_garbled.log"), BENCH)


@pytest.mark.parametrize("line", ["failures = ", "failures = -1", "failures = 2.5", "failures = 2 of 79",
                                  "failures = 1e3"])
def test_other_garbled_lines_fail(line):
    with pytest.raises(selftest.BenchError, match="garbled"):
        selftest.summary(f"checks = 79\n{line}\n", BENCH)


def test_summary_printed_twice_fails():
    with pytest.raises(selftest.BenchError, match="twice"):
        selftest.summary("checks = 79\nfailures = 0\nfailures = 3\n", BENCH)


def test_other_names_are_ignored():
    text = "failed_checks = 4\nFAIL good: failures = 9 here\nchecks = 12\nfailures = 1\n"
    assert selftest.summary(text, BENCH) == {"checks": 12, "failures": 1}


def test_run_folder_required():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "logic" / "selftest.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def fake_tree(folder, bench_text):
    (folder / "logic").mkdir(parents=True)
    (folder / "logic" / "xo26_selftest.sv").write_text("module xo26_selftest; endmodule\n")
    (folder / "logic" / "tb_selftest.sv").write_text(bench_text)
    return folder


@pytest.mark.parametrize("bench_text, message", [
    ("module tb_selftest; initial begin $display(\"failures = 0\"); $fatal(1); end endmodule\n", "failed to run"),
    ("module tb_selftest; initial begin $display(\"failures = 0\"); $error(\"x\"); $finish; end endmodule\n",
     "failed to run"),
    ("module tb_selftest; initial $display(\"failures = 0\") endmodule\n", "does not compile"),
])
def test_failed_run_or_compile_fails(tmp_path, monkeypatch, bench_text, message):
    tree = fake_tree(tmp_path / "tree", bench_text)
    monkeypatch.setattr(selftest, "ROOT", tree)
    monkeypatch.setattr(selftest, "RTL", tree / "logic" / "xo26_selftest.sv")
    (tmp_path / "run").mkdir()
    with pytest.raises(selftest.BenchError, match=message):
        selftest.simulate("tb_selftest", tmp_path / "run")
