import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LSB = -2.2e-3        # differential output of one LSB held on Cf
RESET = 3e-3         # reset level, the amplifier's offset
KICK = 0.4e-3        # reset switch's charge at release
DRIFT = 0.3e-3 / 1e-9  # offset current into Cf with Rf switched out


def held_pass(values, first, reset=RESET, kick=KICK, drift=DRIFT):
    """Trim-mode output around each null and step edge: reset level, then the held step and drift."""
    edges = np.concatenate((trim.null_edges(first), trim.step_edges(first)))
    held = np.concatenate(([0.0, 0.0], values))
    time, output = [edges[0] - 20e-9], [reset]
    for edge, value in zip(edges, held):
        time += [edge - 3e-9, edge - 0.2e-9, edge + 1e-9, edge + 24e-9]
        top = reset + kick + value
        output += [reset, reset, top, top + drift * 23e-9]
    return np.array(time), np.array(output)


def sequence_steps(errors):
    """Steps of 31, 32, 63, 64 ... with transition k off by errors[k] LSB and an ideal bank."""
    steps = np.full(trim.STEPS, 31 * LSB)
    steps[0::2] = (1 + np.asarray(errors)) * LSB
    return steps


def rule(errors):
    """word[k] = 32 - round(8 x sum over i <= k of (e_i - e)), saturating at 0 and 63."""
    mean = sum(errors) / len(errors)
    words, running = [], 0.0
    for error in errors:
        running += error - mean
        words.append(min(63, max(0, 32 - int(np.round(8 * running)))))
    return words


AREA = -2.2e-12     # normal-mode output area of one LSB, V s
FEEDTHROUGH = 0.05e-12  # area that every period carries, step or not


def normal_pass(steps, first, offset=RESET, feedthrough=FEEDTHROUGH):
    """Normal-mode output: the offset, and after each edge a 10 ns pulse of the step's area."""
    edges = np.concatenate((trim.null_edges(first), trim.step_edges(first)))
    areas = np.concatenate(([0.0, 0.0], steps)) + feedthrough
    time, output = [edges[0] - 20e-9], [offset]
    for edge, area in zip(edges, areas):
        time += [edge + 1e-9, edge + 2e-9, edge + 11e-9, edge + 12e-9]
        output += [offset, offset + area / 10e-9, offset + area / 10e-9, offset]
    time.append(edges[-1] + trim.bench.PERIOD)
    output.append(offset)
    return np.array(time), np.array(output)


def both_passes(normal_errors, held_errors):
    """The part of the trim run before the stop: the normal-mode pass, then the trim-mode one."""
    plan = trim.Timeline()
    normal = normal_pass(sequence_steps(normal_errors) / LSB * AREA, plan.raw)
    held = held_pass(sequence_steps(held_errors), plan.first)
    return np.concatenate((normal[0], held[0])), np.concatenate((normal[1], held[1]))


def write_wrdata(path, time, output):
    rows = np.column_stack((time, 0.9 + output / 2, time, 0.9 - output / 2))
    np.savetxt(path, rows)


# RESET-LEVEL SUBTRACTION

def test_sampled_step_is_sample_less_reset_level():
    first = trim.Timeline().first
    time, output = held_pass(sequence_steps(np.zeros(31)), first)
    steps = trim.sampled_steps(time, output, trim.step_edges(first))
    expected = sequence_steps(np.zeros(31)) + KICK + DRIFT * 19e-9
    assert steps == pytest.approx(expected, rel=1e-9, abs=1e-12)


def test_null_steps_take_out_the_kick_and_the_drift():
    first = trim.Timeline().first
    values = sequence_steps(np.linspace(-0.5, 0.5, 31))
    time, output = held_pass(values, first)
    steps = trim.held_steps(time, output, trim.step_edges(first), trim.null_edges(first))
    assert steps == pytest.approx(values, rel=1e-9, abs=1e-12)


def test_reset_level_does_not_reach_the_steps():
    first = trim.Timeline().first
    values = sequence_steps(np.zeros(31))
    low = trim.held_steps(*held_pass(values, first, reset=-5e-3), trim.step_edges(first), trim.null_edges(first))
    high = trim.held_steps(*held_pass(values, first, reset=5e-3), trim.step_edges(first), trim.null_edges(first))
    assert low == pytest.approx(high, abs=1e-12)


def test_sample_outside_the_record_fails():
    first = trim.Timeline().first
    time, output = held_pass(sequence_steps(np.zeros(31)), first)
    with pytest.raises(measure.MeasureError):
        trim.sampled_steps(time[:-10], output[:-10], trim.step_edges(first))


def test_pass_without_null_steps_fails():
    first = trim.Timeline().first
    time, output = held_pass(sequence_steps(np.zeros(31)), first)
    with pytest.raises(measure.MeasureError):
        trim.held_steps(time, output, trim.step_edges(first), [])


# WORD RULE

@pytest.mark.parametrize("level, error", [(4, 0.5), (20, -0.75)])
def test_one_wide_transition_gives_the_rule_words(level, error):
    errors = np.zeros(31)
    errors[level] = error
    first = trim.Timeline().first
    time, output = held_pass(sequence_steps(errors), first)
    steps = trim.held_steps(time, output, trim.step_edges(first), trim.null_edges(first))
    words = measure.trim_words(measure.transition_errors(steps))
    assert list(words) == rule(errors)
    # a wide transition k is cut back from level k on, so its word drops against level k - 1
    assert np.sign(words[level] - words[level - 1]) == -np.sign(error)


def test_ratio_error_is_a_segment_gain_not_a_ramp():
    errors = np.full(31, 0.3)
    first = trim.Timeline().first
    time, output = held_pass(sequence_steps(errors), first)
    steps = trim.held_steps(time, output, trim.step_edges(first), trim.null_edges(first))
    assert list(measure.trim_words(measure.transition_errors(steps))) == [32] * 31


# READOUT

def test_words_are_read_from_the_stopped_run(tmp_path):
    normal_errors, held_errors = np.zeros(31), np.zeros(31)
    normal_errors[[3, 17]] = [0.4, -0.6]
    held_errors[[5, 20]] = [0.3, 0.5]
    write_wrdata(tmp_path / "part1.txt", *both_passes(normal_errors, held_errors))
    trim.words(tmp_path)
    assert trim.read_words(tmp_path) == (rule(held_errors), rule(normal_errors))
    written = [int(line, 16) for line in (tmp_path / "trim_words.hex").read_text().split()]
    assert written == rule(held_errors)
    stored = json.loads((tmp_path / "trim_words.json").read_text())
    assert stored["normal_errors_lsb"] == pytest.approx(normal_errors, abs=1e-6)
    assert stored["held_errors_lsb"] == pytest.approx(held_errors, abs=1e-6)


def test_normal_steps_lose_the_offset_and_the_feedthrough():
    first = trim.Timeline().raw
    steps = sequence_steps(np.zeros(31)) / LSB * AREA
    time, output = normal_pass(steps, first, offset=7e-3, feedthrough=0.3e-12)
    assert trim.normal_steps(time, output, first) == pytest.approx(steps, rel=1e-9)


def test_sequence_inl_of_one_wide_transition():
    errors = np.zeros(31)
    errors[15] = 0.62
    steps = sequence_steps(errors)
    assert trim.sequence_inl(steps) == pytest.approx(0.62 * (1 - 16 / 31), rel=0.05)
    assert trim.sequence_inl(sequence_steps(np.zeros(31))) == pytest.approx(0, abs=1e-9)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "part1.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        trim.words(tmp_path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.words(tmp_path)


def test_missing_words_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        trim.read_words(tmp_path)


def test_words_that_disagree_with_their_hex_fail(tmp_path):
    measure.write_hex(tmp_path / "trim_words.hex", [32] * 31)
    (tmp_path / "trim_words.json").write_text(json.dumps({"words": [32] * 30 + [33], "normal_mode_words": [32] * 31}))
    with pytest.raises(bench.BenchError):
        trim.read_words(tmp_path)


# TIMELINE

def test_only_the_middle_pass_runs_in_trim_mode():
    plan = trim.Timeline()
    for first in (plan.raw, plan.first, plan.check):
        assert plan.codes[first - 2:first + len(trim.SEQUENCE)] == [31, 31] + trim.SEQUENCE
    assert all(plan.mode[plan.first - 2:plan.first + len(trim.SEQUENCE)])
    for first in (plan.raw, plan.check):
        assert not any(plan.mode[first - 2:first + len(trim.SEQUENCE)])
    assert plan.raw + len(trim.SEQUENCE) < plan.first < plan.stop < plan.check


def test_trim_mode_is_entered_from_code_31_in_normal_mode():
    plan = trim.Timeline()
    entry = plan.mode.index(1)
    assert plan.codes[entry - 2:entry] == [31, 31] and plan.mode[entry - 2:entry] == [0, 0]


def test_every_word_lands_before_its_level_is_stepped():
    plan = trim.Timeline()
    # the shell finds the file at the first falling edge after the pause and writes word k
    # at the rising edge k + 1 periods after that
    landed = {level: plan.stop + 1 + level for level in range(1, 32)}
    for level in range(1, 32):
        first_use = plan.check + trim.SEQUENCE.index(32 * level)
        assert landed[level] < first_use
    assert max(landed.values()) < len(plan.codes)
