import os
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import logic  # noqa: E402


def test_figure_reads_its_own_line():
    log = "mismatch at 5.0 ns: high UP 0, expected 1\nreset_failures = 3\nfailures = 12\nchecks = 40\n"
    assert logic.figure(log, "failures") == 12
    assert logic.figure(log, "checks") == 40


@pytest.mark.parametrize("log", ["checks = 40\n", "failures = 0\nfailures = 0\n", "failures = x\n",
                                 "failures = -1\n", "failures = 1.5\n", "failures =\n"])
def test_figure_rejects_missing_repeated_or_garbled(log):
    with pytest.raises(logic.LogicError):
        logic.figure(log, "failures")


def test_bench_without_icarus_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(BENCHES / "logic.py")], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout
