import math
import pathlib
import re
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "lsbrst.sp"


def control_lines(*prefixes):
    """The bench's own .control lines that start with one of the prefixes, in order."""
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    lines = [line for line in control.splitlines() if line.startswith(prefixes)]
    assert lines, f"no line of {prefixes} in the bench"
    return "\n".join(lines) + "\n"


def run(tmp_path, circuit, control):
    deck = tmp_path / "case.sp"
    deck.write_text("case\n" + circuit + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures


# An RC of 1 kOhm and 4 pF from both rails to 0.9 V, closed by an ideal switch at 1 us
SETTLE_CIRCUIT = """vdd vdd 0 1.8
vcm vcm 0 0.9
vrst rst_set 0 PWL(0 0 1u 0 1.0001u 1.8)
.model closer sw vt=0.9 vh=0 ron=1 roff=1e15
sp vcm mid_p rst_set 0 closer
sn vcm mid_n rst_set 0 closer
rp mid_p set_p 999
rn mid_n set_n 999
cp set_p 0 4p
cn set_n 0 4p
.ic v(set_p)=0 v(set_n)=1.8
"""

SETTLE = control_lines("optran", "tran 20p", "let edge", "let final_", "let error", "let settle_ns") + "print settle_ns\n"


def test_settling_of_a_known_rc(tmp_path):
    code, figures = run(tmp_path, SETTLE_CIRCUIT, SETTLE)
    assert code == 0
    expected = 1e9 * 1e3 * 4e-12 * math.log(0.9 / 0.7e-3)
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.03)


def test_settling_without_the_n_side_fails(tmp_path):
    circuit = SETTLE_CIRCUIT.replace("cn set_n 0 4p\n", "").replace(" v(set_n)=1.8", "")
    circuit = circuit.replace("rn mid_n set_n 999", "rn mid_n 0 999")
    code, figures = run(tmp_path, circuit, SETTLE)
    assert "settle_ns" not in figures


# 40 pA out of the P side and 20 pA into the N side, on 4 pF each
DRIFT_CIRCUIT = """vcm vcm 0 0.9
ip hold_p 0 40p
in 0 hold_n 20p
cp hold_p 0 4p
cn hold_n 0 4p
.ic v(hold_p)=0.9 v(hold_n)=0.9
"""

DRIFT = control_lines("optran", "tran 10n", "meas tran hold_", "let drift_", "let reset_") + (
    "print drift_mv_per_100us reset_step_mv\n")


def test_drift_of_a_known_leakage(tmp_path):
    code, figures = run(tmp_path, DRIFT_CIRCUIT, DRIFT)
    assert code == 0
    assert figures["drift_mv_per_100us"] == pytest.approx(1.0, rel=0.01)
    assert figures["reset_step_mv"] == pytest.approx(0.02, abs=2e-3)


def test_an_operating_point_that_fails_stops_the_run(tmp_path):
    circuit = "i1 0 float 1\nc1 float 0 1n\n"
    code, figures = run(tmp_path, circuit, control_lines("optran") + "op\nlet level = v(float)\nprint level\n")
    assert code != 0
    assert "level" not in figures
