import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402

LSB = 2.8e-15  # differential charge of one LSB


def replica_against_tone(table, delay, launch_delay=None, periods=256, k_codes=0.0, k_replica=0.0):
    amplitude, codes = bench.full_scale_codes(table, delay, periods, first_period=0, k_step=k_codes)
    launch = np.array([bench.edge_time(n) for n in range(periods)]) + (delay if launch_delay is None else launch_delay)
    charges = np.diff(np.concatenate(([table[codes[0]]], table[codes])))
    charges = charges * (1 - k_replica * (charges / LSB) ** 2)
    start = launch[128] - 1e-9
    time = np.sort(np.concatenate((np.linspace(start - 1e-9, start + 128 * bench.PERIOD + 1e-9, 400001), launch[128:])))
    # the replica's charge as a running sum (its current integrated), the tone likewise
    cumulative = np.concatenate(([0.0], np.cumsum(charges)))
    replica = cumulative[np.searchsorted(launch, time, side="right")]
    tone = -2 * amplitude * np.cos(2 * np.pi * bench.TONE * time) / (2 * np.pi * bench.TONE)
    alone = measure.tone_bin(time, tone, start=start, period=bench.PERIOD)
    together = measure.tone_bin(time, tone + replica, start=start, period=bench.PERIOD)
    return codes, measure.cancellation_db(alone, together)


def test_codes_stay_within_10_and_1013():
    table = np.arange(1024) * LSB
    codes, _ = replica_against_tone(table, delay=2e-9)
    assert codes.min() >= 10 and codes.max() <= 1013
    assert codes.max() - codes.min() > 990


def test_compensated_codes_cancel_an_ideal_replica():
    table = np.arange(1024) * LSB
    _, depth = replica_against_tone(table, delay=2e-9)
    assert depth > 60


def test_a_nonlinear_table_is_followed():
    table = np.arange(1024) * LSB
    table[512:] += 3 * LSB   # a large MSB transition error
    _, depth = replica_against_tone(table, delay=2e-9)
    assert depth > 55


def test_codes_make_good_a_compressing_replica():
    table = np.arange(1024) * LSB
    _, blind = replica_against_tone(table, delay=2e-9, k_replica=6e-7)
    _, depth = replica_against_tone(table, delay=2e-9, k_codes=6e-7, k_replica=6e-7)
    assert blind < 45
    assert depth > 55


def test_compression_at_zero_keeps_the_nearest_codes():
    table = np.arange(1024) * LSB + 0.3 * LSB * np.sin(np.arange(1024))
    amplitude = bench.tone_amplitude(table)
    codes = bench.compensated_codes(table, amplitude, 1e-9, 160, first_period=0)
    launch = np.array([bench.edge_time(n) for n in range(160)]) + 1e-9
    running = np.cumsum(-bench.PERIOD * 2 * amplitude * np.sin(2 * np.pi * bench.TONE * launch))
    target = running - (running.max() + running.min()) / 2 + (table.max() + table.min()) / 2
    nearest = np.argmin(np.abs(table[None, :] - target[:, None]), axis=1)
    assert np.array_equal(codes, nearest)


def test_delay_left_out_of_the_codes_costs_depth():
    table = np.arange(1024) * LSB
    _, depth = replica_against_tone(table, delay=0.0, launch_delay=2e-9)
    assert depth < 45


def test_a_tone_too_large_fails():
    table = np.arange(1024) * LSB
    amplitude = 1.01 * bench.tone_amplitude(table)
    with pytest.raises(bench.BenchError, match="outside 10 to 1013"):
        bench.compensated_codes(table, amplitude, 2e-9, 160, first_period=0)


def test_full_scale_codes_cut_the_tone_into_the_range():
    table = np.arange(1024) * LSB
    with pytest.raises(bench.BenchError):
        bench.compensated_codes(table, bench.tone_amplitude(table), 2e-9, 160, first_period=0, k_step=6e-7)
    amplitude, codes = bench.full_scale_codes(table, 2e-9, 160, first_period=0, k_step=6e-7)
    assert codes.min() >= 10 and codes.max() <= 1013
    assert 0.95 < amplitude / bench.tone_amplitude(table) < 1


def test_full_scale_codes_leave_a_tone_that_fits():
    table = np.arange(1024) * LSB
    amplitude, codes = bench.full_scale_codes(table, 2e-9, 160, first_period=0)
    assert amplitude == bench.tone_amplitude(table)
    assert codes.max() - codes.min() > 990


def test_tone_bin_of_current_agrees_with_the_measurement():
    amplitude = 2e-6
    start = 37e-9
    time = np.linspace(0, 129 * bench.PERIOD, 200001)
    current = 2 * amplitude * np.sin(2 * np.pi * bench.TONE * time)
    measured = measure.tone_bin(time, current, start=start, period=bench.PERIOD)
    assert abs(measured - bench.tone_bin_of_current(amplitude, start)) < 1e-6 * abs(measured)


def test_characterisation_steps_every_group():
    codes, writes, steps = bench.characterisation_plan(trim=True)
    names = set(steps)
    assert {f"q_lsb{bit}" for bit in range(5)} <= names
    assert {f"q_trim{bit}" for bit in range(6)} <= names
    assert codes[:3] == [0, 0, 0]
    assert all(0 <= code <= 1023 for code in codes)
    assert len(writes) == 7 and writes[-1][2] == 32


def test_group_charges_sign_and_base():
    codes, writes, steps = bench.characterisation_plan(trim=True)
    truth = {name: (index + 1) * 1e-15 for index, name in enumerate(sorted(steps))}
    charges = np.zeros(len(codes))
    for name, (index, base, sign) in steps.items():
        charges[index] = sign * truth[name] + (truth[base] if base else 0.0)
    measured = bench.group_charges(steps, charges)
    assert measured == pytest.approx(truth, rel=1e-12)
    # a down step read as it is would come out negative
    assert all(steps[f"down{unit}"][2] == -1 for unit in range(bench.MEASURED_UNITS))


# SETTLING REFERENCE

def test_ideal_response_of_a_current_step():
    import settle
    rf, cf = 2.5e3, 1.2e-12
    time = np.array([0.0, 10e-9, 10.001e-9, 60e-9])
    current = np.array([0.0, 0.0, 20e-6, 20e-6])
    grid, output = settle.ideal_response(time, current, rf, cf)
    tau = rf * cf
    at = np.interp(10e-9 + tau, grid, output)
    assert at == pytest.approx(-20e-6 * rf * (1 - np.exp(-1)), rel=2e-3)
    assert output[-1] == pytest.approx(-20e-6 * rf, rel=1e-4)


# START-UP SETTINGS OF STAND-ALONE RUNS

def test_a_standalone_run_reads_the_start_up_file_of_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    corner = bench.standalone("tt", 7, tmp_path / "run")
    deck = ("Start-up settings\nv1 a 0 1\nr1 a 0 1k\n.control\n"
            "echo \"behaviour = $ngbehavior\"\necho \"threads = $num_threads\"\nquit\n.endc\n.end\n")
    log = bench.run_deck(corner, "startup", deck)
    assert "behaviour = hsa" in log
    assert "threads = 1" in log


def test_a_deck_elsewhere_does_not_read_it(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    bench.standalone("tt", 7, tmp_path / "run")
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    corner = bench.Corner(folder=tmp_path / "other", header=str(tmp_path / "run" / "header.spice"),
                          netlist=str(tmp_path / "run" / "cells.spice"))
    deck = "No start-up file\nv1 a 0 1\nr1 a 0 1k\n.control\necho \"behaviour = $ngbehavior\"\nquit\n.endc\n.end\n"
    # ngspice reports the unset variable as an error, which voids the run
    with pytest.raises(bench.BenchError):
        bench.run_deck(corner, "plain", deck)
    assert "behaviour = hsa" not in (corner.folder / "plain.log").read_text()


def test_the_wiring_of_one_net_is_summed_from_the_extracted_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota A B\nC1 A B 1p\n.ends\n"
                       ".subckt cdac_array TOP_P LSBN_P VSS\n"
                       "X0 TOP_P LSBN_P sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5\n"
                       "Cw0 LSBN_P VSS 3e-14\nCw1 TOP_P LSBN_P 2f\nCw2 TOP_P VSS 5e-14\n.ends\n")
    assert bench.net_wiring(bench.array_wiring(str(netlist)), "LSBN_P") == pytest.approx(32e-15)
    assert bench.spice_value("1.2p") == pytest.approx(1.2e-12)
    with pytest.raises(bench.BenchError):
        bench.spice_value("x1")
    (tmp_path / "other.spice").write_text(".subckt ota A B\nC1 A B 1p\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.array_wiring(str(tmp_path / "other.spice"))


def test_each_unit_takes_its_own_wiring_into_the_summing_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cdac_array TOP_P TOP_N LSBN_P LSBN_N\n"
                       "X0 TOP_P MSB_P[0] sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5\n"
                       "Cw0 MSB_P[0] TOP_P 3f\nCw1 TOP_N MSB_N[0] 3.2f\nCw2 MSB_P[0] TOP_N 0.2f\n"
                       "Cw3 MSB_N[1] LSBN_N 3.2f\nCw4 MSB_P[1] VSS 9f\n.ends\n")
    wiring = bench.unit_wiring(str(netlist))
    assert wiring[0] == pytest.approx(6.0e-15)
    assert wiring[1] == pytest.approx(0.1e-15)
    assert wiring[2:] == pytest.approx(0.0)
    (tmp_path / "other.spice").write_text(".subckt ota A B\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.unit_wiring(str(tmp_path / "other.spice"))


def test_the_loop_figures_go_to_the_model_all_or_none(tmp_path):
    corner = bench.standalone("tt", 7, tmp_path / "run")
    params = {key: 1e-15 for key in bench.MODEL_KEYS}
    params.update(k_step=1e-6, bank_ratio=1.0)
    assert "a0" not in bench.write_params(corner, params).read_text()
    tia = {"a0": 9400.0, "wu": 1.7e9, "rf": 2554.0, "cf": 1.19e-12, "csum": 3.4e-12, "rmix": 5e3, "cmix": 5e-13}
    text = bench.write_params(corner, dict(params, **tia)).read_text()
    assert all(f"{key} = " in text for key in tia)
    with pytest.raises(bench.BenchError):
        bench.write_params(corner, dict(params, a0=9400.0, wu=1.7e9))


def test_the_macro_testbench_runs_on_the_bench_timing():
    clock = bench.macro_section("CLOCK").split()
    assert clock[3:5] == ["pulse(0", "{vdd}"]
    pulse = [bench.spice_value(word.strip("()")) for word in clock[5:10]]
    assert pulse == pytest.approx([bench.CLOCK_RISE, bench.EDGE, bench.EDGE, bench.PERIOD / 2 - bench.EDGE,
                                       bench.PERIOD])
    tone = [line.split()[5] for line in bench.macro_section("MIXER").splitlines() if line.startswith("itone")]
    assert tone == ["{tone_frequency}"] * 2
    for node, volts in bench.REFERENCES.items():
        assert f"v{node} {node}_src 0 {volts:g}\n" in bench.supplies()
        assert f"r{node} {node}_src {node} 20\n" in bench.supplies()


def test_a_missing_section_of_the_macro_testbench_fails():
    with pytest.raises(bench.BenchError):
        bench.macro_section("NO SUCH SECTION")


def test_the_macro_run_writes_its_sources_beside_the_testbench(tmp_path):
    corner = bench.standalone("tt", 7, tmp_path / "run")
    deck = bench.macro_deck(corner, "sources only", [0, 32, 64], 8, amplitude=1e-6,
                            control="tran 1n 10n\nquit\n")
    assert deck == bench.MACRO_DECK.read_text()
    assert ".param tone_amplitude=1.000000e-06 tone_frequency=7.812500e+05\n" in (
        corner.folder / "macro_sources.spice").read_text()
    assert "vcode5 code5_src" in (corner.folder / "macro_sources.spice").read_text()
    assert "rusage all\nquit" in (corner.folder / "macro_control.spice").read_text()
    assert f".include {corner.header}" in (corner.folder / "macro_cells.spice").read_text()


def test_the_loop_deck_takes_the_node_at_the_tone():
    assert bench.loop_tone((bench.ROOT / "benches" / "loop.sp").read_text()) == bench.TONE
    assert bench.TONE == 781250.0


def test_a_loop_deck_at_another_frequency_is_caught():
    assert bench.loop_tone(".csparam tone_frequency=1.5625e6\n") != bench.TONE
    assert bench.loop_tone(".csparam tone_frequency=390.625k\n") == pytest.approx(bench.TONE / 2)
    with pytest.raises(bench.BenchError):
        bench.loop_tone("ac lin 1 781.25k 781.25k\n")
    with pytest.raises(bench.BenchError):
        bench.loop_tone(".csparam tone_frequency=781.25k\n.csparam tone_frequency=781.25k\n")
