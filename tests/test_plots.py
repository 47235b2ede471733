import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bench  # noqa: E402
import plots  # noqa: E402


def write_loop_gain(path, frequency, gain_db, phase):
    np.savetxt(path, np.column_stack((frequency, gain_db, frequency, phase)))
    return path


def one_pole_loop(frequency, gain=1e4, pole=1e4, second=3e8):
    value = gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))
    return 20 * np.log10(np.abs(value)), np.degrees(np.unwrap(np.angle(value)))


FREQUENCY = np.logspace(3, 10, 141)


# LOOP GAIN

def test_loop_gain_gives_the_margin_of_the_curve(tmp_path):
    gain_db, phase = one_pole_loop(FREQUENCY)
    path = write_loop_gain(tmp_path / "loop_gain.txt", FREQUENCY, gain_db, phase)
    frequency, read_gain, read_phase = plots.read_loop_gain(path)
    unity, margin = plots.crossover(frequency, read_gain, read_phase)
    assert unity == pytest.approx(1e8, rel=0.05)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 3e8)), abs=0.5)


def test_phase_is_taken_back_by_whole_turns_at_1_khz(tmp_path):
    gain_db, phase = one_pole_loop(FREQUENCY)
    path = write_loop_gain(tmp_path / "loop_gain.txt", FREQUENCY, gain_db, phase + 720)
    _, _, read_phase = plots.read_loop_gain(path)
    assert read_phase == pytest.approx(phase)


def test_phase_near_180_at_1_khz_keeps_its_turn(tmp_path):
    gain_db, phase = one_pole_loop(FREQUENCY)
    path = write_loop_gain(tmp_path / "loop_gain.txt", FREQUENCY, gain_db, phase - 170)
    _, _, read_phase = plots.read_loop_gain(path)
    assert read_phase == pytest.approx(phase - 170)


def test_short_loop_gain_file_fails(tmp_path):
    gain_db, phase = one_pole_loop(FREQUENCY[:5])
    path = write_loop_gain(tmp_path / "loop_gain.txt", FREQUENCY[:5], gain_db, phase)
    with pytest.raises(plots.PlotError, match="20 rows"):
        plots.read_loop_gain(path)


def test_unreadable_loop_gain_file_fails(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text("1e3 80 1e3 -4\nfrequency gain frequency phase\n")
    with pytest.raises(plots.PlotError):
        plots.read_loop_gain(path)
    with pytest.raises(plots.PlotError):
        plots.read_loop_gain(tmp_path / "absent.txt")


def test_loop_gain_with_two_vectors_fails(tmp_path):
    gain_db, _ = one_pole_loop(FREQUENCY)
    path = tmp_path / "loop_gain.txt"
    np.savetxt(path, np.column_stack((FREQUENCY, gain_db)))
    with pytest.raises(plots.PlotError, match="4 columns"):
        plots.read_loop_gain(path)


def test_loop_gain_with_unequal_frequencies_fails(tmp_path):
    gain_db, phase = one_pole_loop(FREQUENCY)
    path = tmp_path / "loop_gain.txt"
    np.savetxt(path, np.column_stack((FREQUENCY, gain_db, FREQUENCY * 1.01, phase)))
    with pytest.raises(plots.PlotError, match="frequency"):
        plots.read_loop_gain(path)


def test_loop_that_never_crosses_fails():
    gain_db, phase = one_pole_loop(FREQUENCY, gain=1e8, second=1e12)
    with pytest.raises(plots.PlotError, match="0 dB"):
        plots.crossover(FREQUENCY, gain_db, phase)


# PRINTED FIGURES

def test_figures_are_read_by_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("pm_deg = 6.1816100000e+01\npm_maxload_deg = 6.1816100000e+01\nsettle_ns = 33.600\n")
    assert plots.read_figures(path, ["pm_maxload_deg", "settle_ns"]) == {"pm_maxload_deg": 61.8161,
                                                                         "settle_ns": 33.6}


def test_missing_or_bad_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("pm_deg = 61.8\nsettle_ns = nan\nstep_mv = many\n")
    with pytest.raises(plots.PlotError, match="no pm_maxload_deg"):
        plots.read_figures(path, ["pm_maxload_deg"])
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_figures(path, ["settle_ns"])
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_figures(path, ["step_mv"])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="make plots"):
        plots.run_file(tmp_path, "loop", "tt", "loop_gain.txt")


# STEP

def test_step_file_is_read_and_a_short_one_fails(tmp_path):
    time = np.linspace(0, 50e-9, 500)
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack((time, np.exp(-time / 3e-9), np.exp(-time / 3e-9))), header="time")
    assert plots.read_step(path)[0] == pytest.approx(time)
    np.savetxt(path, np.column_stack((time, time, time))[:10])
    with pytest.raises(plots.PlotError, match="100 rows"):
        plots.read_step(path)


# SPECTRUM

def bins_text(periods=bench.WINDOW, tone_bin=bench.TONE_BIN):
    return (f"window_start_s = 3e-07\nwindow_periods = {periods}\ntone_bin = {tone_bin}\n"
            "alone_re = 0.01\nalone_im = -0.02\ntogether_re = 1e-6\ntogether_im = 2e-6\n")


def test_bins_are_read(tmp_path):
    path = tmp_path / "bins.txt"
    path.write_text(bins_text())
    assert plots.read_bins(path) == (3e-7, complex(0.01, -0.02), complex(1e-6, 2e-6))


def test_bins_of_another_window_fail(tmp_path):
    path = tmp_path / "bins.txt"
    path.write_text(bins_text(periods=64))
    with pytest.raises(plots.PlotError, match="64 periods"):
        plots.read_bins(path)
    path.write_text(bins_text().replace("alone_re = 0.01", "alone_re = np.float64(0.01)"))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_bins(path)
    path.write_text(bins_text().replace("together_im = 2e-6\n", ""))
    with pytest.raises(plots.PlotError, match="together_im"):
        plots.read_bins(path)


def test_spectrum_puts_a_cosine_in_its_bin():
    start = 4 * bench.PERIOD
    time = np.linspace(0, start + (bench.WINDOW + 1) * bench.PERIOD, 200001)
    value = 0.3 * np.cos(2 * np.pi * 7 / (bench.WINDOW * bench.PERIOD) * (time - start))
    frequency, bins = plots.spectrum(time, value, start, top=2e6)
    assert frequency[6] == pytest.approx(7 / (bench.WINDOW * bench.PERIOD))
    assert abs(bins[6]) == pytest.approx(0.3, rel=1e-6)
    assert np.max(np.abs(np.delete(bins, 6))) < 1e-6
