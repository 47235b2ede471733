import pathlib
import subprocess
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bench  # noqa: E402

DECK = "title\nv1 a 0 1\n.control\ntran 1n 10n\nwrdata out.txt v(a)\nquit\n.endc\n.end\n"


def fake_ngspice(monkeypatch, log_text, code=0):
    def run(command, cwd, stdout, stderr, env):
        stdout.write(log_text)
        return types.SimpleNamespace(returncode=code)
    monkeypatch.setattr(subprocess, "run", run)


def test_the_deck_asks_for_the_account_before_quitting(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Transient timepoints = 120\n")
    corner = types.SimpleNamespace(folder=tmp_path)
    bench.run_deck(corner, "short", DECK)
    written = (tmp_path / "short.sp").read_text()
    assert "wrdata out.txt v(a)\nrusage all\nquit\n.endc" in written
    assert written.count("rusage all") == 1


def test_a_deck_without_quit_is_left_alone(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "done\n")
    corner = types.SimpleNamespace(folder=tmp_path)
    text = DECK.replace("quit\n", "")
    bench.run_deck(corner, "open", text)
    assert (tmp_path / "open.sp").read_text() == text


def test_a_failed_step_voids_the_run(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 5e-12\n")
    corner = types.SimpleNamespace(folder=tmp_path)
    with pytest.raises(bench.BenchError):
        bench.run_deck(corner, "short", DECK)


def test_a_nonzero_exit_voids_the_run(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Transient timepoints = 120\n", code=1)
    corner = types.SimpleNamespace(folder=tmp_path)
    with pytest.raises(bench.BenchError):
        bench.run_deck(corner, "short", DECK)
