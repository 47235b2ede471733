import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

PERIOD = 50e-9
TONE = 5 / (128 * PERIOD)
OMEGA = 2 * math.pi * TONE
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def uneven_grid(start, stop, seed=3):
    """Time points like a simulator's: uneven, with some as close as 1 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 40e-12, int((stop - start) / 20e-12) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# TONE BIN

def test_cosine_gives_its_amplitude_and_phase():
    time = uneven_grid(0, 130 * PERIOD)
    value = 0.7 * np.cos(OMEGA * time + 0.4)
    result = measure.tone_bin(time, value, start=PERIOD, period=PERIOD)
    shifted = 0.7 * np.exp(1j * (0.4 + OMEGA * PERIOD))
    assert abs(result - shifted) < 1e-6


def test_sine_lags_cosine_by_a_quarter_turn():
    time = uneven_grid(0, 128 * PERIOD)
    result = measure.tone_bin(time, np.sin(OMEGA * time), start=0, period=PERIOD)
    assert abs(result - (-1j)) < 1e-6


def test_other_bins_and_clock_images_drop_out():
    time = uneven_grid(0, 128 * PERIOD)
    image = 2 * math.pi * (1 / PERIOD - TONE)
    value = np.cos(2 * OMEGA * time) + np.cos(image * time) + 0.3
    assert abs(measure.tone_bin(time, value, start=0, period=PERIOD)) < 1e-5


def one_pole_record(charges, launch, tau, start, stop, points_per_period=2000):
    """Exact output of a one-pole filter (unit DC gain) to charge impulses, as a simulator
    writes it: each jump at its own time twice, with dense points between jumps."""
    pieces = []
    for index, moment in enumerate(launch):
        end = launch[index + 1] if index + 1 < len(launch) else stop
        if end <= start or moment >= stop:
            continue
        pieces.append(np.linspace(moment, end, points_per_period, endpoint=False))
    time = np.append(np.concatenate(pieces), stop)
    time = np.sort(np.concatenate((time, launch[(launch >= start) & (launch < stop)])))
    value = np.zeros_like(time)
    for charge, moment in zip(charges, launch):
        after = time >= moment
        value[after] += charge / tau * np.exp(-(time[after] - moment) / tau)
    # the second copy of each jump time holds the value before the jump
    for moment in launch[(launch >= start) & (launch < stop)]:
        spots = np.nonzero(time == moment)[0]
        if spots.size == 2:
            before = sum(c / tau * np.exp(-(moment - m) / tau) for c, m in zip(charges, launch) if m < moment)
            value[spots[0]] = before
    return time, value


def replica_case(delay_error=0.0, sign=1.0, tau=3e-9, launch_delay=2.1e-9):
    amplitude = 3e-6
    periods = 256
    launch = np.arange(periods) * PERIOD + launch_delay
    charges = -sign * PERIOD * amplitude * np.sin(OMEGA * launch)
    start, stop = 128 * PERIOD, 256 * PERIOD
    time, replica = one_pole_record(charges, launch + delay_error, tau, start - PERIOD, stop)
    tone = np.imag(amplitude * np.exp(1j * OMEGA * time) / (1 + 1j * OMEGA * tau))
    alone = measure.tone_bin(time, tone, start=start, period=PERIOD)
    together = measure.tone_bin(time, tone + replica, start=start, period=PERIOD)
    return measure.cancellation_db(alone, together)


def test_exact_impulse_replica_cancels_by_80_db():
    assert replica_case() > 80


def test_one_ns_of_unmodelled_delay_is_seen():
    depth = replica_case(delay_error=1e-9)
    expected = -20 * math.log10(abs(1 - np.exp(-1j * OMEGA * 1e-9)))
    assert abs(depth - expected) < 0.5


def test_swapped_sign_doubles_the_tone():
    assert abs(replica_case(sign=-1.0) - (-6.02)) < 0.1


def test_window_outside_the_record_fails():
    time = np.linspace(0, 100 * PERIOD, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone_bin(time, np.sin(OMEGA * time), start=0, period=PERIOD)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_garbled_record_fails(damage):
    time = np.linspace(0, 130 * PERIOD, 5000)
    value = np.sin(OMEGA * time)
    if damage == "nan":
        value[100] = np.nan
    elif damage == "backwards":
        time[200], time[201] = time[201], time[200]
    else:
        value = value[:-1]
    with pytest.raises(measure.MeasureError):
        measure.tone_bin(time, value, start=0, period=PERIOD)


def test_residual_and_image_levels_of_known_tones():
    # a tone of 1 at bin 5, 0.01 at bin 9 and 0.001 at bin 30; an image of 0.5 at bin 123
    time = np.linspace(0, 130 * PERIOD, 200001)
    window = 128 * PERIOD
    tone = np.sin(2 * np.pi * 5 * time / window)
    rest = 0.01 * np.cos(2 * np.pi * 9 * time / window) + 0.001 * np.sin(2 * np.pi * 30 * time / window)
    image = 0.5 * np.sin(2 * np.pi * 123 * time / window)
    value = tone + rest + image
    reference = measure.tone_bin(time, tone, start=0, period=PERIOD)
    bins = [measure.tone_bin(time, value, start=0, period=PERIOD, bin_index=index)
            for index in range(1, 64) if index != 5]
    expected = 10 * math.log10(0.01 ** 2 + 0.001 ** 2)
    assert measure.level_dbc(reference, bins) == pytest.approx(expected, abs=0.01)
    assert max(measure.level_dbc(reference, [value]) for value in bins) == pytest.approx(-40, abs=0.01)
    image_bin = measure.tone_bin(time, value, start=0, period=PERIOD, bin_index=123)
    assert measure.level_dbc(reference, [image_bin]) == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_levels_against_a_zero_reference_or_of_no_power_fail():
    with pytest.raises(measure.MeasureError):
        measure.level_dbc(0, [1e-3])
    with pytest.raises(measure.MeasureError):
        measure.level_dbc(1.0, [0, 0])


def test_cancellation_of_a_zero_reference_fails():
    with pytest.raises(measure.MeasureError):
        measure.cancellation_db(0, 1e-3)


# WAVEFORM FILES

def test_wrdata_file_is_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, columns = measure.read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(columns["b"]) == [2, 2.5]


def test_garbled_wrdata_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["a", "b"])


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


# SETTLING

def settling_record(early, late):
    time = np.linspace(0, 100e-9, 20001)
    ideal = np.where(time > 10e-9, -0.15 * np.exp(-(time - 10e-9) / 3e-9), 0.0)
    error = early * np.exp(-(time - 10e-9) / 2e-9) * (time > 10e-9)
    error += late * np.exp(-((time - 40e-9) / 1e-9) ** 2)
    return time, ideal + error, ideal


def test_settling_of_a_decaying_error():
    time, real, ideal = settling_record(early=0.015, late=0.0)
    expected = 2e-9 * math.log(0.015 / (1e-3 * 0.15))
    assert abs(measure.settle_time(time, real, ideal, edge=10e-9, step=-0.15) - expected) < 0.02e-9


@pytest.mark.parametrize("early, late", [(0.015, 0.0003), (0.0003, 0.015)])
def test_settling_takes_the_last_excursion(early, late):
    time, real, ideal = settling_record(early, late)
    settled = measure.settle_time(time, real, ideal, edge=10e-9, step=0.15)
    assert settled > 30e-9


def test_unsettled_record_fails():
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.ones_like(time), np.zeros_like(time), edge=0, step=1)


# STEP CHARGE

def test_charge_and_centroid_of_a_triangle():
    time = np.linspace(0, 120e-9, 120001)
    peak = 1e-3
    current = np.interp(time, [0, 12e-9, 13e-9, 15e-9, 120e-9], [0, 0, peak, 0, 0])
    charge, centroid = measure.step_charges(time, current, [10e-9, 60e-9], 50e-9)
    assert abs(charge[0] - peak * 3e-9 / 2) < 1e-15
    assert abs(charge[1]) < 1e-18
    assert abs(centroid[0] - (12e-9 + 13e-9 + 15e-9) / 3 + 10e-9) < 1e-12


def test_a_short_pulse_counts_alike_wherever_it_falls():
    # 60 ps pulses on a simulator's uneven time points, each at its own offset from the edge
    charges = []
    for offset in np.linspace(1.3e-9, 1.4e-9, 11):
        corners = [0, 10e-9 + offset, 10e-9 + offset + 20e-12, 10e-9 + offset + 60e-12, 70e-9]
        time = np.union1d(uneven_grid(0, 70e-9), corners)
        current = np.interp(time, corners, [0, 0, 1e-3, 0, 0])
        charge, centroid = measure.step_charges(time, current, [10e-9], 50e-9)
        assert abs(centroid[0] - (3 * offset + 80e-12) / 3) < 1e-15
        charges.append(charge[0])
    assert np.ptp(charges) / np.mean(charges) < 1e-9


# TRIM

def steps_for(errors, lsb=1.4e-15):
    steps = []
    for level, error in enumerate(errors, start=1):
        steps.append((1 + error) * lsb)
        if level < 31:
            steps.append(31 * lsb)
    return np.array(steps)


def test_transition_errors_come_back():
    errors = np.linspace(-0.3, 0.2, 31)
    assert np.allclose(measure.transition_errors(steps_for(errors)), errors)


def test_trim_words_take_out_the_mean():
    errors = np.full(31, 0.25)
    assert list(measure.trim_words(errors)) == [32] * 31


def test_trim_words_correct_a_single_transition():
    errors = np.zeros(31)
    errors[4] = 0.5
    words = measure.trim_words(errors)
    assert words[3] in (32, 33)
    assert abs((words[4] - words[3]) + 8 * 0.5 * 30 / 31) <= 1


def test_trim_words_saturate_both_ways():
    up = np.zeros(31)
    up[0] = -20
    down = -up
    assert measure.trim_words(up).max() == 63
    assert measure.trim_words(down).min() == 0


def test_transition_dnl_against_the_mean_lsb():
    errors = np.zeros(31)
    errors[10] = 0.4
    dnl = measure.transition_dnl(steps_for(errors))
    assert abs(dnl[10] - 0.4) < 0.01
    assert abs(dnl[0]) < 0.01


def test_level_inl_builds_up_over_the_inner_units():
    inner, outer = 1 + 15e-4, 1 - 16e-4
    units = np.array([inner] * 16 + [outer] * 15)
    inl = measure.level_inl(units)
    assert inl[16] == pytest.approx(16 * 15e-4 * 32)
    assert [inl[0], inl[31]] == pytest.approx([0.0, 0.0], abs=1e-9)
    alternating = measure.level_inl(np.where(np.arange(31) % 2 == 0, inner, outer))
    assert np.max(np.abs(alternating)) == pytest.approx(15e-4 * 32)
    assert measure.level_inl(-units)[16] == pytest.approx(inl[16])
    with pytest.raises(measure.MeasureError):
        measure.level_inl(units[:30])
    with pytest.raises(measure.MeasureError):
        measure.level_inl(np.full(31, np.nan))


@pytest.mark.parametrize("values, expected", [([0.3, -0.45, 0.1], -0.45), ([-0.1, 0.45, -0.3], 0.45)])
def test_worst_picks_the_largest_magnitude(values, expected):
    assert measure.worst(values) == expected


def test_wrong_number_of_steps_fails():
    with pytest.raises(measure.MeasureError):
        measure.transition_errors(np.ones(60))


def test_hex_file_has_31_words(tmp_path):
    path = tmp_path / "trim.hex"
    measure.write_hex(path, [32] * 30 + [63])
    assert path.read_text().splitlines()[-1] == "3f"
    with pytest.raises(measure.MeasureError):
        measure.write_hex(path, [64] * 31)


# STEP AREAS AND COMPRESSION

def test_step_areas_of_decaying_steps():
    tau, period = 3e-9, 50e-9
    edges = np.array([10e-9, 60e-9])
    time = np.linspace(0, 120e-9, 240001)
    value = np.full_like(time, 0.3)
    for edge, height in zip(edges, (0.2, -0.05)):
        value += np.where(time >= edge, height * np.exp(-(time - edge) / tau), 0.0)
    areas = measure.step_areas(time, value, edges, period)
    tail = 1 - np.exp(-period / tau)
    assert areas[0] == pytest.approx(0.2 * tau * tail, rel=1e-3)
    assert areas[1] == pytest.approx(-0.05 * tau * tail, rel=2e-3)


def test_step_areas_outside_the_waveform_fail():
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.step_areas(time, np.zeros_like(time), [10e-9], 50e-9)


SIZES = np.array([16, 16, 32, 32, 64, 64, 128, 128, 16, 16, 32, 32, 64, 64, 128, 128])
LSB_CHARGE = 2.8e-15


def plan_charges():
    """Unit and LSB-side charges of the compression plan's steps (the 16-LSB steps down are one
    unit against bank bit 4)."""
    sign = np.array([1, -1] * 4 + [-1, 1] * 4)
    units = np.where(SIZES == 16, 0.0, SIZES * LSB_CHARGE)
    units[8:10] = 32 * LSB_CHARGE
    bank = np.where(SIZES == 16, 16 * LSB_CHARGE, 0.0)
    bank[8:10] = -16 * LSB_CHARGE
    return sign * units, sign * bank


@pytest.mark.parametrize("k, b", [(5e-7, 1.0), (-2e-7, 1.003), (6e-8, 0.997)])
def test_compression_fit_recovers_k_and_the_bank_ratio(k, b):
    units, bank = plan_charges()
    areas = -2500 * (units + b * bank) * (1 - k * SIZES**2)
    fitted_k, fitted_b, residual = measure.compression_fit(SIZES, areas, units, bank)
    assert fitted_k == pytest.approx(k, rel=2e-3, abs=1e-10)
    assert fitted_b == pytest.approx(b, abs=2e-5)
    assert np.max(np.abs(residual)) < 5e-5


def test_compression_fit_in_either_order():
    units, bank = plan_charges()
    areas = (units + 1.002 * bank) * (1 - 6e-7 * SIZES**2)
    forward = measure.compression_fit(SIZES, areas, units, bank)
    backward = measure.compression_fit(SIZES[::-1], areas[::-1], units[::-1], bank[::-1])
    # the least-squares solve rounds differently in each order: 1.4e-12 apart with numpy 2.4
    assert forward[0] == pytest.approx(backward[0], rel=1e-9)
    assert forward[1] == pytest.approx(backward[1], rel=1e-12)
    assert forward[2][0] == pytest.approx(backward[2][-1], abs=1e-9)


def test_compression_fit_leaves_what_the_square_does_not_explain():
    units, bank = plan_charges()
    areas = units + bank
    areas[6] *= 1.01  # one 128-LSB step off the square law
    _, _, residual = measure.compression_fit(SIZES, areas, units, bank)
    assert np.max(np.abs(residual)) > 3e-3


def test_compression_fit_refuses_bad_input():
    units, bank = plan_charges()
    areas = units + bank
    with pytest.raises(measure.MeasureError):
        measure.compression_fit(SIZES[:3], areas[:3], units[:3], bank[:3])      # too few
    garbled = areas.copy()
    garbled[2] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.compression_fit(SIZES, garbled, units, bank)
    with pytest.raises(measure.MeasureError):
        measure.compression_fit(SIZES, areas, units, np.zeros_like(bank))       # no LSB side


def test_step_charges_outside_the_window_fail():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(measure.MeasureError):
        measure.step_charges(time, np.zeros_like(time), [20e-9], 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_charges(time, np.zeros_like(time), [-1e-9], 50e-9)


# MEAN OVER A WINDOW

def test_window_mean_of_a_pulse_train():
    # 2 mA for 10 ns of every 50 ns, 1 mA otherwise: 1.2 mA on average
    time = np.linspace(0, 200e-9, 200001)
    value = 1e-3 + 1e-3 * ((time % 50e-9) < 10e-9)
    assert measure.window_mean(time, value, 50e-9, 150e-9) == pytest.approx(1.2e-3, rel=1e-3)
    assert measure.window_mean(time, -value, 50e-9, 150e-9) == pytest.approx(-1.2e-3, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(150e-9, 50e-9), (-1e-9, 50e-9), (50e-9, 250e-9)])
def test_window_mean_outside_or_reversed_fails(start, stop):
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, np.ones_like(time), start, stop)


def test_step_areas_against_a_fixed_level():
    # a 5 uV blip just before the edge would move a 100 ns area by 5e-13 if read as the level
    time = np.linspace(0, 200e-9, 200001)
    edge = 50e-9
    value = 1e-3 + np.where(time >= edge, 0.1 * np.exp(-(time - edge) / 3e-9), 0.0)
    value += np.where(np.abs(time - (edge - 1e-9)) < 0.2e-9, 5e-6, 0.0)
    fixed = measure.step_areas(time, value, [edge], 100e-9, level=1e-3)[0]
    assert fixed == pytest.approx(0.1 * 3e-9, rel=1e-4)
    read = measure.step_areas(time, value, [edge], 100e-9)[0]
    assert read - fixed == pytest.approx(-5e-6 * 100e-9, rel=1e-2)
