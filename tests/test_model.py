import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params.txt"
CODES = CASES / "model_codes.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "hebsplit_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "hebsplit_model.sv")], check=True)
    return image


def run(model, *plusargs):
    return subprocess.run(["vvp", "-n", str(model), *plusargs], capture_output=True, text=True)


def rows(text):
    return [line.split() for line in text.splitlines() if line and line[0].isdigit()]


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        name, value = line.split("=")
        params[name.strip()] = float(value)
    return params


# REFERENCE CHARGE
def charge(params, code, words):
    level, lsb = divmod(code, 32)
    word = words.get(level, 32)
    side = (sum(params[f"q_lsb{b}"] for b in range(5) if lsb >> b & 1)
            + sum(params[f"q_trim{b}"] for b in range(6) if word >> b & 1))
    return sum(params[f"q_msb{k}"] for k in range(level)) + params["bank_ratio"] * side


def delivered(params, step):
    lsb = params["bank_ratio"] * sum(params[f"q_lsb{b}"] for b in range(5)) / 31
    return step * (1 - params["k_step"] * (step / lsb) ** 2)


def test_steps(model):
    params = read_params(PARAMS)
    done = run(model, f"+params={PARAMS}", f"+codes={CODES}", "+period_ns=50")
    assert done.returncode == 0, done.stdout + done.stderr
    steps = rows(done.stdout)
    assert len(steps) == 6

    # launch times
    assert [float(step[1]) for step in steps] == pytest.approx([n * 50 + params["d_ns"] for n in range(6)])

    q = [float(step[2]) for step in steps]
    # level 3 to 4 is MSB unit 3 alone
    assert q[1] == pytest.approx(delivered(params, params["q_msb3"]), rel=1e-5)
    # lsb 31 to 32 is the first MSB unit against the whole LSB bank
    assert q[3] == pytest.approx(delivered(params, charge(params, 32, {}) - charge(params, 31, {})), rel=1e-5)
    # word 40 at level 1 adds trim bit 3 to LSB bit 1
    assert q[4] == pytest.approx(delivered(params, params["bank_ratio"] * (params["q_lsb1"] + params["q_trim3"])), rel=1e-5)
    # the last step, against the equations with word 40 at level 1
    assert q[5] == pytest.approx(delivered(params, charge(params, 1023, {1: 40}) - charge(params, 33, {1: 40})), rel=1e-5)


def test_table(model):
    params = read_params(PARAMS)
    done = run(model, f"+params={PARAMS}", "+table")
    assert done.returncode == 0, done.stdout + done.stderr
    table = rows(done.stdout)
    assert [int(row[0]) for row in table] == list(range(1024))
    for code in (0, 1, 31, 32, 33, 511, 512, 1023):
        assert float(table[code][1]) == pytest.approx(charge(params, code, {}), rel=1e-5)


@pytest.mark.parametrize("fault", ["missing", "garbled", "unknown", "absent"])
def test_bad_params(model, tmp_path, fault):
    lines = PARAMS.read_text().splitlines()
    if fault == "missing":
        lines = [line for line in lines if not line.startswith("q_lsb3 ")]
    elif fault == "garbled":
        lines[5] = lines[5].replace("=", "")
    elif fault == "unknown":
        lines.append("q_bridge = 1e-15")
    path = tmp_path / "params.txt"
    if fault != "absent":
        path.write_text("\n".join(lines) + "\n")
    done = run(model, f"+params={path}", "+table")
    assert done.returncode != 0


def test_bad_code(model, tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n1024\n")
    done = run(model, f"+params={PARAMS}", f"+codes={path}")
    assert done.returncode != 0


def test_compression_of_a_large_step(model, tmp_path):
    # codes 512, 640, 512, 528: steps of +128, -128 and +16 LSB on an ideal array with k = 1e-6
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith(("q_", "bank_ratio"))]
    lines.append("bank_ratio = 1.0")
    lines += [f"q_msb{k} = 8.96e-14" for k in range(31)]
    lines += [f"q_lsb{b} = {2.8e-15 * (1 << b):.6e}" for b in range(5)]
    lines += [f"q_trim{b} = {0.35e-15 * (1 << b):.6e}" for b in range(6)]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    codes = tmp_path / "codes.txt"
    codes.write_text("512\n640\n512\n528\n")
    done = run(model, f"+params={params}", f"+codes={codes}")
    assert done.returncode == 0, done.stdout + done.stderr
    q = [float(step[2]) for step in rows(done.stdout)]
    assert q[1] == pytest.approx(128 * 2.8e-15 * (1 - 1e-6 * 128 ** 2), rel=1e-6)
    assert q[2] == pytest.approx(-q[1], rel=1e-9)
    # loss of the 128-LSB step against the 16-LSB one: k (128^2 - 16^2), 1.6%
    loss = 1 - (q[1] / 128) / (q[3] / 16)
    assert loss == pytest.approx(1e-6 * (128 ** 2 - 16 ** 2) / (1 - 1e-6 * 16 ** 2), rel=1e-4)


@pytest.mark.parametrize("name", ["k_step", "bank_ratio", "d_ns"])
def test_every_block_run_figure_is_needed(model, tmp_path, name):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in PARAMS.read_text().splitlines()
                              if not line.startswith(name)) + "\n")
    assert run(model, f"+params={path}", "+table").returncode != 0
    assert run(model, f"+params={path}", f"+codes={CODES}").returncode != 0


def test_the_lsb_side_follows_its_ratio(model, tmp_path):
    # code 31 is the whole bank with word 32 at level 0, so its charge scales with bank_ratio
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("bank_ratio")]
    tables = []
    for ratio in (1.0, 1.01):
        path = tmp_path / f"params{ratio}.txt"
        path.write_text("\n".join(lines + [f"bank_ratio = {ratio}"]) + "\n")
        done = run(model, f"+params={path}", "+table")
        assert done.returncode == 0, done.stdout + done.stderr
        tables.append({int(row[0]): float(row[1]) for row in rows(done.stdout)})
    assert tables[1][31] == pytest.approx(1.01 * tables[0][31], rel=1e-6)
    assert tables[1][32] - tables[1][0] == pytest.approx(tables[0][32] - tables[0][0], rel=1e-3)


# OUTPUT AT THE TONE
TIA = {"a0": 9400.0, "wu": 1.73e9, "rf": 2554.0, "cf": 1.19e-12, "csum": 3.36e-12, "rmix": 5e3, "cmix": 0.5e-12}
PERIOD_NS = 50.0
WINDOW = 128
TONE_BIN = 5


def tone_run(model, tmp_path, tia, codes, first_edge_ns=100.0, start_ns=250.0):
    params = tmp_path / "params.txt"
    params.write_text(PARAMS.read_text() + "".join(f"{key} = {value:.9e}\n" for key, value in tia.items()))
    code_file = tmp_path / "codes.txt"
    code_file.write_text("".join(f"{code}\n" for code in codes))
    tone = tmp_path / "tone.txt"
    done = run(model, f"+params={params}", f"+codes={code_file}", f"+period_ns={PERIOD_NS}", f"+tone={tone}",
               f"+first_edge_ns={first_edge_ns}", f"+window_start_ns={start_ns}",
               f"+window_periods={WINDOW}", f"+tone_bin={TONE_BIN}")
    return done, tone


def read_tone(path):
    found = dict(line.split(" = ") for line in path.read_text().splitlines())
    return {key[:-3]: complex(float(found[key]), float(found[key[:-2] + "im"]))
            for key in found if key.endswith("_re")}


def test_tone_output_solves_the_summing_node(model, tmp_path):
    codes = [int(512 + 300 * math.sin(2 * math.pi * TONE_BIN * n / WINDOW)) for n in range(140)]
    done, tone = tone_run(model, tmp_path, TIA, codes)
    assert done.returncode == 0, done.stdout + done.stderr
    found = read_tone(tone)

    # the bin of the step train launched inside the window
    params = read_params(PARAMS)
    omega = 2 * math.pi * TONE_BIN / (WINDOW * PERIOD_NS * 1e-9)
    current = 0
    previous = 0
    for period, code in enumerate(codes):
        step = delivered(params, charge(params, code, {}) - charge(params, previous, {}))
        launch = (100.0 + period * PERIOD_NS + params["d_ns"] - 250.0) * 1e-9
        if 0 <= launch < WINDOW * PERIOD_NS * 1e-9:
            current += 2 * step * cmath.exp(-1j * omega * launch) / (WINDOW * PERIOD_NS * 1e-9)
        previous = code
    assert found["current"] == pytest.approx(current, rel=1e-6)

    # the node equation solved as a linear system: v_x and v_out from KCL and v_out = -A v_x
    s = 1j * omega
    gain = TIA["a0"] / (1 + s * TIA["a0"] / TIA["wu"])
    feedback = 1 / TIA["rf"] + s * TIA["cf"]
    node = 1 / TIA["rmix"] + s * (TIA["cmix"] + TIA["csum"])
    system = np.array([[feedback + node, -feedback], [gain, 1]])
    v_x, v_out = np.linalg.solve(system, np.array([1, 0]))
    assert found["transimpedance"] == pytest.approx(v_out, rel=1e-6)
    assert found["output"] == pytest.approx(v_out * current, rel=1e-6)


def test_tone_output_tends_to_the_network_alone(model, tmp_path):
    # with a vast amplifier and no node load, v_out / i is -Rf / (1 + s Rf Cf)
    tia = dict(TIA, a0=1e12, wu=1e20)
    done, tone = tone_run(model, tmp_path, tia, [0, 32, 64])
    assert done.returncode == 0, done.stdout + done.stderr
    omega = 2 * math.pi * TONE_BIN / (WINDOW * PERIOD_NS * 1e-9)
    expected = -TIA["rf"] / (1 + 1j * omega * TIA["rf"] * TIA["cf"])
    assert read_tone(tone)["transimpedance"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", list(TIA))
def test_every_loop_figure_is_needed_at_the_tone(model, tmp_path, name):
    tia = {key: value for key, value in TIA.items() if key != name}
    done, tone = tone_run(model, tmp_path, tia, [0, 32])
    assert done.returncode != 0
    assert not tone.exists()


def test_tone_output_needs_its_window(model, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(PARAMS.read_text() + "".join(f"{key} = {value}\n" for key, value in TIA.items()))
    done = run(model, f"+params={params}", f"+codes={CODES}", f"+tone={tmp_path / 'tone.txt'}")
    assert done.returncode != 0
