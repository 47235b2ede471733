import math
import pathlib
import shutil
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402
import model_inl  # noqa: E402

UNIT = 64e-15
SQUARE = 8e-15
# 44 units and 68 squares on each LSB-side node; the large square makes the node 64C
LARGE = 64 * UNIT - 44 * UNIT - 68 * SQUARE
BY_SIZE = {(5.5, 5.5): UNIT, (1.85, 1.85): SQUARE, (16.8, 16.8): LARGE}
LSB = 2.8e-15


def array_text(wiring="", skip=None, extra=""):
    """A cdac_array as Magic writes it: every unit its own MIM, the dummy ring on VSS."""
    lines = [".subckt cdac_array TOP_P TOP_N LSBN_P LSBN_N DUMB VSS"]
    number = 0

    def mim(first, second, size):
        nonlocal number
        if (first, second) != skip:
            lines.append(f"X{number} {first} {second} sky130_fd_pr__cap_mim_m3_1 l={size} w={size}")
        number += 1

    for side in "PN":
        for unit in range(31):
            mim(f"TOP_{side}", f"MSB_{side}[{unit}]", 5.5)
        for _ in range(2):
            mim(f"LSBN_{side}", f"TOP_{side}", 5.5)
        for bit in range(5):
            for _ in range(1 << bit):
                mim(f"LSBN_{side}", f"LSB_{side}[{bit}]", 5.5)
        for bit in range(6):
            for _ in range(1 << bit):
                mim(f"LSBN_{side}", f"TRIM_{side}[{bit}]", 1.85)
        for _ in range(11):
            mim(f"LSBN_{side}", "DUMB", 5.5)
        for _ in range(5):
            mim(f"LSBN_{side}", "DUMB", 1.85)
        mim(f"LSBN_{side}", "DUMB", 16.8)
        mim("VSS", "VSS", 5.5)
    lines += [wiring, extra, ".ends"]
    return "\n".join(lines) + "\n"


def array_of(tmp_path, **kwargs):
    path = tmp_path / "cdac_array.spice"
    path.write_text(array_text(**kwargs))
    return model_inl.Array(path)


# DRAW SIGMA

@pytest.mark.parametrize("size, sigma", [(5.5, 0.0047 / 5.65), (1.85, 0.0047 / 2.0), (16.8, 0.0047 / 16.95)])
def test_sigma_of_a_square_on_its_widened_area(size, sigma):
    assert model_inl.mim_sigma(size, size) == pytest.approx(sigma, rel=1e-12)


def test_sigma_of_a_rectangle():
    assert model_inl.mim_sigma(5.5, 1.85) == pytest.approx(0.0047 / math.sqrt(5.65 * 2.0), rel=1e-12)


def test_draws_follow_the_sigma_of_each_size(tmp_path):
    array = array_of(tmp_path)
    nominal = model_inl.nominal_capacitance(array, BY_SIZE)
    relative = np.array([model_inl.drawn_capacitance(array, nominal, draw) / nominal - 1 for draw in range(400)])
    units = np.concatenate([array.msb[side] for side in "PN"])
    squares = np.concatenate([np.concatenate(array.trim[side]) for side in "PN"])
    assert np.std(relative[:, units]) == pytest.approx(0.0047 / 5.65, rel=0.03)
    assert np.std(relative[:, squares]) == pytest.approx(0.0047 / 2.0, rel=0.03)
    # every unit its own draw
    assert abs(np.corrcoef(relative[:, units[0]], relative[:, units[1]])[0, 1]) < 0.15


def test_draws_repeat_by_seed(tmp_path):
    array = array_of(tmp_path)
    nominal = model_inl.nominal_capacitance(array, BY_SIZE)
    first = model_inl.drawn_capacitance(array, nominal, 3)
    assert np.array_equal(first, model_inl.drawn_capacitance(array, nominal, 3))
    assert not np.array_equal(first, model_inl.drawn_capacitance(array, nominal, 4))


def test_bridge_sigma_is_a_units_over_root_two(tmp_path):
    array = array_of(tmp_path)
    nominal = model_inl.nominal_capacitance(array, BY_SIZE)
    assert array.bridge_sigma(nominal, "P") == pytest.approx(0.0047 / 5.65 / math.sqrt(2), rel=1e-9)


# BRIDGE DIVIDER

def test_an_even_array_weighs_one_unit_as_32_lsbs(tmp_path):
    array = array_of(tmp_path)
    msb, lsb, trim = array.weights(model_inl.nominal_capacitance(array, BY_SIZE))
    # 2C against 64C: an LSB-side unit counts 1/32, P and N added
    assert msb == pytest.approx(np.full(31, 2 * UNIT), rel=1e-12)
    assert lsb == pytest.approx(2 * UNIT / 32 * 2.0 ** np.arange(5), rel=1e-12)
    assert trim == pytest.approx(2 * SQUARE / 32 * 2.0 ** np.arange(6), rel=1e-12)


def test_wiring_on_lsbn_loads_the_divider(tmp_path):
    # 1% of the node on one side, to VSS
    array = array_of(tmp_path, wiring=f"Cw0 LSBN_P VSS {0.01 * 64 * UNIT:.6e}")
    _, lsb, _ = array.weights(model_inl.nominal_capacitance(array, BY_SIZE))
    assert lsb[0] == pytest.approx(UNIT / 32 / 1.01 + UNIT / 32, rel=1e-12)


def test_wiring_to_top_joins_the_bridge(tmp_path):
    array = array_of(tmp_path, wiring=f"Cw0 LSBN_P TOP_P {0.2 * UNIT:.6e}")
    _, lsb, _ = array.weights(model_inl.nominal_capacitance(array, BY_SIZE))
    assert lsb[4] == pytest.approx(16 * UNIT * (2.2 / 64.2) + 16 * UNIT / 32, rel=1e-12)


def test_plate_wiring_counts_with_its_bit(tmp_path):
    array = array_of(tmp_path, wiring=f"Cw0 LSBN_N LSB_N[2] {UNIT:.6e}")
    _, lsb, _ = array.weights(model_inl.nominal_capacitance(array, BY_SIZE))
    # the wire is part of the node as well as of bit 2
    assert lsb[2] == pytest.approx(4 * UNIT / 32 + 5 * UNIT * 2 / 65, rel=1e-12)


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_lsbn_offset_scales_the_lsb_side_only(tmp_path, scale):
    array = array_of(tmp_path)
    nominal = model_inl.nominal_capacitance(array, BY_SIZE)
    msb, lsb, trim = array.weights(nominal)
    moved = array.weights(nominal, lsbn_scale=scale)
    assert moved[0] == pytest.approx(msb, rel=1e-12)
    assert moved[1] == pytest.approx(lsb / scale, rel=1e-12)
    assert moved[2] == pytest.approx(trim / scale, rel=1e-12)


def test_drawn_params_move_by_their_own_units(tmp_path):
    array = array_of(tmp_path)
    nominal = model_inl.nominal_capacitance(array, BY_SIZE)
    params = {f"q_msb{k}": 9e-14 for k in range(31)}
    params.update({f"q_lsb{b}": LSB * (1 << b) for b in range(5)})
    params.update({f"q_trim{b}": LSB * (1 << b) / 8 for b in range(6)})
    assert model_inl.drawn_params(params, array, nominal, nominal) == pytest.approx(params, rel=1e-12)

    drawn = nominal.copy()
    drawn[array.msb["P"][7]] *= 1.01
    found = model_inl.drawn_params(params, array, nominal, drawn)
    assert found["q_msb7"] == pytest.approx(9e-14 * 1.005, rel=1e-12)
    assert found["q_msb6"] == params["q_msb6"] and found["q_lsb0"] == pytest.approx(params["q_lsb0"], rel=1e-12)

    # a wider bank unit of bit 0 also loads LSBN, so every other bit falls a little
    drawn = nominal.copy()
    drawn[array.lsb["N"][0]] *= 1.01
    found = model_inl.drawn_params(params, array, nominal, drawn)
    load = 64 / (64 + 0.01)
    assert found["q_lsb0"] == pytest.approx(LSB * (1 + 1.01 * load) / 2, rel=1e-12)
    assert found["q_lsb3"] == pytest.approx(8 * LSB * (1 + load) / 2, rel=1e-12)


# READING THE ARRAY

@pytest.mark.parametrize("damage", ["missing_unit", "multiplier", "top_to_vss", "no_array"])
def test_a_damaged_array_fails(tmp_path, damage):
    path = tmp_path / "cdac_array.spice"
    if damage == "missing_unit":
        text = array_text(skip=("LSBN_P", "LSB_P[3]"))
    elif damage == "multiplier":
        text = array_text(extra="Xm LSBN_N LSB_N[0] sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5 m=2")
    elif damage == "top_to_vss":
        text = array_text(extra="Xt TOP_P VSS sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5")
    else:
        text = array_text().replace("cdac_array", "other_cell")
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        model_inl.Array(path)


def test_the_extracted_array_reads_if_built():
    path = ROOT / "build" / "extracted" / "cdac_array.spice"
    if not path.is_file():
        pytest.skip("no extracted array: run make layout")
    array = model_inl.Array(path)
    for side in "PN":
        assert len(array.lsbn[side]) == 2 + 31 + 63 + 17
        assert 0 < array.lsbn_wiring[side] < 64 * UNIT


# DNL AND INL

def test_an_ideal_table_has_no_error():
    table = LSB * (5.0 + np.arange(1024))
    dnl, inl = model_inl.endpoint_linearity(table)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-6


def test_one_wide_transition():
    table = np.arange(1024) + 0.5 * (np.arange(1024) >= 512)
    dnl, inl = model_inl.endpoint_linearity(table)
    lsb = 1023.5 / 1023
    assert dnl.shape == (1023,) and inl.shape == (1024,)
    assert dnl[511] == pytest.approx(1.5 / lsb - 1, rel=1e-12)
    assert dnl[510] == pytest.approx(1 / lsb - 1, rel=1e-12)
    assert inl[511] == pytest.approx(511 / lsb - 511, rel=1e-12)
    assert inl[512] == pytest.approx(512.5 / lsb - 512, rel=1e-12)
    assert inl[0] == 0 and inl[1023] == pytest.approx(0, abs=1e-9)


def test_sign_and_scale_of_the_table_do_not_matter():
    table = np.arange(1024) + 0.3 * np.sin(np.arange(1024) / 40)
    dnl, inl = model_inl.endpoint_linearity(table)
    for other in (-table, 2e-15 * table):
        found = model_inl.endpoint_linearity(other)
        assert found[0] == pytest.approx(dnl, abs=1e-12)
        assert found[1] == pytest.approx(inl, abs=1e-9)


def test_the_running_sum_of_dnl_is_inl():
    table = np.cumsum(1 + 0.2 * np.cos(np.arange(1024)))
    dnl, inl = model_inl.endpoint_linearity(table)
    assert inl[1:] == pytest.approx(np.cumsum(dnl), abs=1e-9)


def test_best_fit_of_a_bow_takes_a_third_off():
    # against its least-squares line a parabola leaves 2/3 of its bow, against its endpoints all of it
    codes = np.arange(1024)
    table = codes + 1e-5 * (codes - 511.5) ** 2
    endpoint = np.abs(model_inl.endpoint_linearity(table)[1]).max()
    fit = np.abs(model_inl.best_fit_inl(table)).max()
    assert fit / endpoint == pytest.approx(2 / 3, rel=0.01)
    assert np.abs(model_inl.best_fit_inl(3 + 2 * codes)).max() < 1e-9


@pytest.mark.parametrize("table", [np.ones(1024), np.append(np.arange(1023.0), np.nan), np.arange(2.0)])
def test_a_table_without_span_or_finite_values_fails(table):
    with pytest.raises(measure.MeasureError):
        model_inl.endpoint_linearity(table)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_draw_in_either_order(order):
    def draw(scale, words):
        return types.SimpleNamespace(dnl=np.array([0.1, -scale]), inl=np.array([scale / 2, 0.0]),
                                     inl_raw=np.array([-scale]), dnl_raw=np.array([scale]),
                                     inl_fit=np.array([scale]), msb_dnl=np.array([scale]), words=np.array(words),
                                     mean_error=scale)

    draws = [draw(0.2, [32, 63]), draw(0.45, [0, 31])][::order]
    found = model_inl.figures(draws)
    assert found["dnl_lsb"] == pytest.approx(0.45)
    assert found["inl_lsb"] == pytest.approx(0.225)
    assert found["inl_raw_lsb"] == pytest.approx(0.45)
    assert found["saturated_words"] == 2
    assert (found["words_min"], found["words_max"]) == (0, 63)
    assert found["mean_transition_lsb"] == pytest.approx(0.325)


# MODEL OUTPUT

def model_output(steps=2, codes=1024):
    lines = ["# period launch_ns step_c"] + [f"{n} {50 * n + 1.2:.6f} 2.8e-15" for n in range(steps)]
    lines += ["# code charge_c"] + [f"{code} {code * 2.8e-15:.6e}" for code in range(codes)]
    return "\n".join(lines) + "\n"


def test_model_output_is_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(model_output())
    steps, table = model_inl.read_model_output(path, 2)
    assert steps == pytest.approx([2.8e-15] * 2)
    assert table[1023] == pytest.approx(1023 * 2.8e-15)


@pytest.mark.parametrize("damage", ["garbled", "short_table", "few_steps", "no_header", "missing", "nan"])
def test_damaged_model_output_fails(tmp_path, damage):
    path = tmp_path / "out.txt"
    text = model_output()
    if damage == "garbled":
        text = text.replace("512 ", "512 x", 1)
    elif damage == "short_table":
        text = model_output(codes=1000)
    elif damage == "few_steps":
        text = model_output(steps=1)
    elif damage == "no_header":
        text = text.replace("# period launch_ns step_c\n", "")
    elif damage == "nan":
        text = text.replace("\n7 1.960000e-14\n", "\n7 nan\n")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(bench.BenchError):
        model_inl.read_model_output(path, 2)


# THE TRIM RULE ON THE MODEL

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("Icarus Verilog is not installed")
    path = tmp_path_factory.mktemp("model") / "hebsplit_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model" / "hebsplit_model.sv")], check=True)
    return path


def ideal_params():
    params = {f"q_msb{k}": 32 * LSB for k in range(31)}
    params.update({f"q_lsb{b}": LSB * (1 << b) for b in range(5)})
    params.update({f"q_trim{b}": LSB * (1 << b) / 8 for b in range(6)})
    params.update({"d_ns": 1.2, "k_step": 0.0, "bank_ratio": 1.0})
    return params


def test_an_ideal_array_needs_no_trim(image, tmp_path, monkeypatch):
    monkeypatch.setattr(model_inl, "IMAGE", image)
    draw = model_inl.Draw(types.SimpleNamespace(folder=tmp_path), ideal_params())
    assert list(draw.words) == [32] * 31
    assert np.abs(draw.dnl_raw).max() < 1e-4 and np.abs(draw.inl).max() < 1e-3


@pytest.mark.parametrize("unit, error", [(10, 0.5), (25, -0.75)])
def test_trim_takes_out_a_wide_unit(image, tmp_path, monkeypatch, unit, error):
    monkeypatch.setattr(model_inl, "IMAGE", image)
    params = ideal_params()
    params[f"q_msb{unit}"] += error * LSB
    draw = model_inl.Draw(types.SimpleNamespace(folder=tmp_path), params)
    # the transition into level unit + 1 is wide by the error, less the small segment gain
    code = 32 * (unit + 1) - 1
    assert draw.dnl_raw[code] == pytest.approx((1 + error) * 1023 / (1023 + error) - 1, abs=2e-3)
    mean = error / 31
    expected = [32 - round(8 * ((error if level > unit else 0) - level * mean)) for level in range(1, 32)]
    assert list(draw.words) == expected
    # after trim only the mean and the words' rounding, 1/16 LSB either way, are left
    assert np.abs(draw.dnl).max() < 1 / 8 + abs(mean) + 2e-3
    assert np.abs(draw.msb_dnl).max() < 1 / 8 + abs(mean) + 2e-3
    assert np.abs(draw.dnl_raw).max() > abs(error) * 0.9


def test_the_trimmed_table_carries_the_words(image, tmp_path, monkeypatch):
    monkeypatch.setattr(model_inl, "IMAGE", image)
    params = ideal_params()
    params["q_msb3"] += 2 * LSB
    draw = model_inl.Draw(types.SimpleNamespace(folder=tmp_path), params)
    level = 6
    word = draw.words[level - 1]
    assert word < 20
    assert draw.trimmed[32 * level] - draw.raw[32 * level] == pytest.approx((word - 32) * LSB / 8, rel=1e-4)
    assert draw.trimmed[31] == pytest.approx(draw.raw[31], rel=1e-6)


def test_a_failed_model_run_fails_the_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(model_inl, "IMAGE", tmp_path / "absent.vvp")
    with pytest.raises(bench.BenchError):
        model_inl.Draw(types.SimpleNamespace(folder=tmp_path), ideal_params())


def test_a_draw_without_a_block_run_figure_fails(tmp_path):
    params = ideal_params()
    del params["bank_ratio"]
    with pytest.raises(bench.BenchError):
        model_inl.Draw(types.SimpleNamespace(folder=tmp_path), params)


def test_a_draw_with_a_value_that_is_not_finite_fails(tmp_path):
    params = ideal_params()
    params["q_lsb2"] = float("nan")
    with pytest.raises(bench.BenchError):
        model_inl.Draw(types.SimpleNamespace(folder=tmp_path), params)
