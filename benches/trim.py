"""Production trim of one mismatch sample and its check in normal mode, in one ngspice run.

python3 benches/trim.py                    under signoff (its corner and seed)
python3 benches/trim.py --seed 7 --out F   stand-alone at tt, writing the words to F
python3 benches/trim.py --nominal --out F  stand-alone at tt without mismatch
python3 benches/trim.py compare A B        the largest change of any word from file A to file B
python3 benches/trim.py words FOLDER       called by ngspice while it is stopped
"""

import argparse
import json
import pathlib
import shutil
import sys

import numpy as np

import bench
import measure

LEAD = 4      # the first two codes fall in the reset synchroniser
NULLS = 2     # normal mode at a held code before a pass
ENTRY = 2     # trim mode at a held code: the second period is the first null step
HOLD = 1
LOADING = 3   # the shell finds the file at a falling edge, then writes one word a period
SETTLE = 2
SEQUENCE = measure.TRIM_SEQUENCE
STEPS = len(SEQUENCE) - 1
IMAGE = "build/logic/hebsplit_trim.vvp"
SAMPLE = 20e-9        # after the rising edge, ahead of the falling edge at 25 ns
RESET_LEVEL = 1e-9    # before the rising edge, while Cf is still held in reset


class Timeline:
    """Codes and trim mode of every period, and where each pass starts.

    The normal-mode pass reads the untrimmed array as it runs, and the trim-mode pass after it
    reads the same transitions as production does, from the charge held on Cf. Each starts after
    two null steps at code 31, and the trim mode is entered from code 31 in normal mode, because
    the step down from 992 with Rf out would leave its charge in the first null step. ngspice
    stops after them while both readouts' words are worked out, and the normal-mode pass with the
    words loaded gives the row. The shell writes the words one a period, each ahead of the level
    that uses it.
    """

    def __init__(self):
        idle = SEQUENCE[0]
        self.codes = [idle] * LEAD
        self.mode = [0] * LEAD
        self.codes += [idle] * NULLS + SEQUENCE
        self.mode += [0] * (NULLS + len(SEQUENCE))
        self.raw = LEAD + NULLS
        self.codes += [idle] * SETTLE + [idle] * ENTRY + SEQUENCE
        self.mode += [0] * SETTLE + [1] * (ENTRY + len(SEQUENCE))
        self.first = len(self.codes) - len(SEQUENCE)
        self.codes += [idle] * HOLD
        self.mode += [0] * HOLD
        self.stop = len(self.codes)
        self.codes += [idle] * LOADING + SEQUENCE + [idle] * SETTLE
        self.mode += [0] * (LOADING + len(SEQUENCE) + SETTLE)
        self.check = self.stop + LOADING


def step_edges(first):
    """Clock edges of the sequence's steps, the step into SEQUENCE[k + 1] at index k."""
    return np.array([bench.edge_time(bench.RESET_PERIODS + first + k + 1) for k in range(STEPS)])


def null_edges(first):
    """Edges of the two periods before a pass, where the code does not change."""
    return np.array([bench.edge_time(bench.RESET_PERIODS + first - 1 + k) for k in range(2)])


def differential(path):
    time, columns = measure.read_wrdata(path, ["p", "n"])
    return time, columns["p"] - columns["n"]


# MEASUREMENT

def _level(time, output, when):
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise measure.MeasureError("a sample time lies outside the waveform")
    keep = np.append(np.diff(time) > 0, True)
    return np.interp(when, time[keep], output[keep])


def sampled_steps(time, output, edges, sample=SAMPLE, reset=RESET_LEVEL):
    """Output a fixed time after each edge, less its reset level just before the edge."""
    edges = np.asarray(edges, dtype=float)
    return _level(time, output, edges + sample) - _level(time, output, edges - reset)


def held_steps(time, output, edges, nulls):
    """Sampled steps less the mean null step, which holds the reset kick and the offset drift."""
    steps = sampled_steps(time, output, edges)
    if len(nulls) == 0:
        raise measure.MeasureError("no null step to subtract")
    return steps - np.mean(sampled_steps(time, output, nulls))


def integrated_steps(time, output, edges, nulls):
    """Each step as the output's area over its period, less the mean area of the null periods.

    In normal mode the output returns to its offset within the period, so the area is the
    charge through Rf. The null periods carry the same offset and clock feedthrough.
    """
    if len(nulls) == 0:
        raise measure.MeasureError("no null step to subtract")
    areas, _ = measure.step_charges(time, output, np.concatenate((nulls, edges)), bench.PERIOD)
    return areas[len(nulls):] - np.mean(areas[:len(nulls)])


def normal_steps(time, output, first):
    return integrated_steps(time, output, step_edges(first), null_edges(first))


def pass_steps(time, output, first):
    return held_steps(time, output, step_edges(first), null_edges(first))


def sequence_inl(steps):
    """Worst INL over the codes of the sequence, end points at codes 31 and 992."""
    steps = np.asarray(steps, dtype=float)
    levels = np.concatenate(([0.0], np.cumsum(steps)))
    codes = np.array(SEQUENCE, dtype=float) - SEQUENCE[0]
    lsb = levels[-1] / codes[-1]
    if lsb == 0:
        raise measure.MeasureError("the steps add up to zero")
    return float(np.max(np.abs(levels / lsb - codes)))


# WORDS, WHILE NGSPICE IS STOPPED
# Both readouts give words, and the trim-mode ones are loaded, as in production. With the mean taken
# out, the two agree within a few hundredths of an LSB a transition, and the held samples move
# less with the drivers' timing than the normal-mode areas (design notes, Production trim).

def centred(errors):
    return errors - np.mean(errors)


def words(folder):
    folder = pathlib.Path(folder)
    plan = Timeline()
    time, output = differential(folder / "part1.txt")
    normal = normal_steps(time, output, plan.raw)
    held = pass_steps(time, output, plan.first)
    normal_errors = measure.transition_errors(normal)
    held_errors = measure.transition_errors(held)
    found = measure.trim_words(held_errors)
    measure.write_hex(folder / "trim_words.hex", found)
    (folder / "trim_words.json").write_text(json.dumps(
        {"held_steps_v": held.tolist(), "held_errors_lsb": held_errors.tolist(),
         "normal_steps": normal.tolist(), "normal_errors_lsb": normal_errors.tolist(),
         "words": found.tolist(), "normal_mode_words": measure.trim_words(normal_errors).tolist()}))


def read_words(folder):
    """Both readouts' words that the stopped run wrote, the loaded ones checked against their hex file."""
    folder = pathlib.Path(folder)
    try:
        stored = json.loads((folder / "trim_words.json").read_text())
        found, other = stored["words"], stored["normal_mode_words"]
        written = [int(line, 16) for line in (folder / "trim_words.hex").read_text().split()]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise bench.BenchError(f"the words were not computed while ngspice was stopped: {error}") from error
    for words_found in (found, other):
        if len(words_found) != 31 or any(not 0 <= word <= 63 for word in words_found):
            raise bench.BenchError("the word files do not hold 31 six-bit words")
    if found != written:
        raise bench.BenchError("the loaded words disagree with their hex file")
    return found, other


# WHOLE RUN

def standalone_corner(seed):
    if seed is None:
        return bench.standalone("tt", 0, bench.ROOT / "build" / "trim" / "nominal", mismatch=False)
    return bench.standalone("tt", seed, bench.ROOT / "build" / "trim" / f"seed{seed}")


def compare(first, second):
    """Prints the largest change of a word between two word files, level by level."""
    words = []
    for path in (first, second):
        try:
            found = [int(line, 16) for line in pathlib.Path(path).read_text().split()]
        except (OSError, ValueError) as error:
            raise bench.BenchError(f"{path}: {error}") from error
        if len(found) != 31:
            raise bench.BenchError(f"{path}: {len(found)} words, not 31")
        words.append(found)
    changes = [b - a for a, b in zip(*words)]
    print("word_changes = " + " ".join(str(change) for change in changes))
    print(f"max_word_change = {max(abs(change) for change in changes)}")


def run(corner, out=None):
    plan = Timeline()
    total = bench.RESET_PERIODS + len(plan.codes) + 1
    # early in a low clock phase, so the shell reads the file at the next falling edge
    pause = bench.edge_time(bench.RESET_PERIODS + plan.stop) - 20e-9
    for stale in ("trim_words.hex", "trim_words.json", "part1.txt", "out.txt"):
        (corner.folder / stale).unlink(missing_ok=True)
    control = ("save v(outp) v(outn)\n"
               f"stop when time > {pause:.6e}\n"
               f"{bench.transient(total * bench.PERIOD)}"
               "wrdata part1.txt v(outp) v(outn)\n"
               f"shell {sys.executable} {bench.ROOT / 'benches' / 'trim.py'} words {corner.folder}\n"
               "delete all\nresume\n"
               "wrdata out.txt v(outp) v(outn)\nquit\n")
    deck = bench.macro_deck(corner, "production trim and normal-mode check", plan.codes, total, control=control,
                            image=IMAGE, trim_mode=plan.mode)
    bench.run_deck(corner, "trim", deck)
    found, other = read_words(corner.folder)

    time, output = differential(corner.folder / "out.txt")
    raw = normal_steps(time, output, plan.raw)
    held = pass_steps(time, output, plan.first)
    after = normal_steps(time, output, plan.check)
    if out:
        shutil.copy(corner.folder / "trim_words.hex", out)

    print("words: " + " ".join(str(word) for word in found), file=sys.stderr)
    print("normal-mode words: " + " ".join(str(word) for word in other), file=sys.stderr)
    print(f"words_min = {min(found)}")
    print(f"words_max = {max(found)}")
    print(f"saturated = {sum(word in (0, 63) for word in found)}")
    print(f"normal_mode_words_min = {min(other)}")
    print(f"normal_mode_words_max = {max(other)}")
    print(f"readout_word_change = {max(abs(a - b) for a, b in zip(found, other))}")
    change = centred(measure.transition_errors(raw)) - centred(measure.transition_errors(held))
    print(f"readout_error_change_lsb = {np.max(np.abs(change)):.4f}")
    print(f"raw_dnl_lsb = {abs(measure.worst(measure.transition_dnl(raw))):.4f}")
    print(f"trim_mode_dnl_lsb = {abs(measure.worst(measure.transition_dnl(held))):.4f}")
    print(f"inl_before_lsb = {sequence_inl(raw):.4f}")
    print(f"inl_after_lsb = {sequence_inl(after):.4f}")
    print(f"msb_dnl_lsb = {abs(measure.worst(measure.transition_dnl(after))):.4f}")
    bench.print_cpu()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", nargs="?", choices=["words", "compare"])
    parser.add_argument("folder", nargs="?")
    parser.add_argument("other", nargs="?")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--nominal", action="store_true")
    parser.add_argument("--out")
    args = parser.parse_args()
    if args.action == "words":
        words(args.folder)
        return
    if args.action == "compare":
        compare(args.folder, args.other)
        return
    if args.nominal:
        corner = standalone_corner(None)
    else:
        corner = standalone_corner(args.seed) if args.seed is not None else bench.Corner()
    run(corner, args.out)


if __name__ == "__main__":
    bench.command(main, "trim")
