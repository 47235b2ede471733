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
    errors = np.zeros(31)
    errors[[3, 17]] = [0.4, -0.6]
    first = trim.Timeline().first
    write_wrdata(tmp_path / "part1.txt", *held_pass(sequence_steps(errors), first))
    trim.words(tmp_path)
    assert trim.read_words(tmp_path) == rule(errors)
    written = [int(line, 16) for line in (tmp_path / "trim_words.hex").read_text().split()]
    assert written == rule(errors)
    assert json.loads((tmp_path / "trim_words.json").read_text())["errors_lsb"] == pytest.approx(errors, abs=1e-6)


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
    (tmp_path / "trim_words.json").write_text(json.dumps({"words": [32] * 30 + [33]}))
    with pytest.raises(bench.BenchError):
        trim.read_words(tmp_path)


# TIMELINE

def test_trim_passes_run_in_trim_mode_and_the_cross_check_does_not():
    plan = trim.Timeline()
    for first in (plan.first, plan.recheck):
        assert plan.codes[first - 2:first + len(trim.SEQUENCE)] == [31, 31] + trim.SEQUENCE
        assert all(plan.mode[first - 2:first + len(trim.SEQUENCE)])
    assert plan.codes[plan.check:plan.check + len(trim.SEQUENCE)] == trim.SEQUENCE
    assert not any(plan.mode[plan.check - 1:plan.check + len(trim.SEQUENCE)])


def test_every_word_lands_before_its_level_is_stepped():
    plan = trim.Timeline()
    # the shell finds the file at the first falling edge after the pause and writes word k
    # at the rising edge k + 1 periods after that
    landed = {level: plan.stop + 1 + level for level in range(1, 32)}
    for level in range(1, 32):
        first_use = plan.check + trim.SEQUENCE.index(32 * level)
        assert landed[level] < first_use
    assert max(landed.values()) < plan.recheck - trim.ENTRY
