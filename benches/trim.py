"""Production trim of one mismatch sample and its recheck, in one ngspice run.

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

    The trim pass and the recheck run in trim mode, each after two null steps at code 31. The
    normal-mode pass between them is the cross-check; it runs while the shell writes the words,
    which land one a period ahead of the level that uses them.
    """

    def __init__(self):
        idle = SEQUENCE[0]
        self.codes = [idle] * LEAD
        self.mode = [0] * LEAD
        self.codes += [idle] * ENTRY + SEQUENCE
        self.mode += [1] * (ENTRY + len(SEQUENCE))
        self.first = LEAD + ENTRY
        self.codes += [idle] * HOLD
        self.mode += [0] * HOLD
        self.stop = len(self.codes)
        self.codes += [idle] * LOADING + SEQUENCE + [idle] * SETTLE
        self.mode += [0] * (LOADING + len(SEQUENCE) + SETTLE)
        self.check = self.stop + LOADING
        self.codes += [idle] * ENTRY + SEQUENCE + [idle]
        self.mode += [1] * (ENTRY + len(SEQUENCE) + 1)
        self.recheck = len(self.codes) - len(SEQUENCE) - 1


def step_edges(first):
    """Clock edges of the sequence's steps, the step into SEQUENCE[k + 1] at index k."""
    return np.array([bench.edge_time(bench.RESET_PERIODS + first + k + 1) for k in range(STEPS)])


def null_edges(first):
    """Edges of the two periods before a trim-mode pass, where the code does not change."""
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


def integrated_steps(time, output, edges):
    """Each step as charge: the output, less its level before the edge, over one period."""
    result = []
    for edge in edges:
        grid = np.linspace(edge, edge + bench.PERIOD, 4001)
        baseline = _level(time, output, edge - 1e-9)
        result.append(np.trapezoid(_level(time, output, grid) - baseline, grid))
    return np.array(result)


def pass_steps(path, first):
    time, output = differential(path)
    return held_steps(time, output, step_edges(first), null_edges(first))


# WORDS, WHILE NGSPICE IS STOPPED

def words(folder):
    folder = pathlib.Path(folder)
    steps = pass_steps(folder / "part1.txt", Timeline().first)
    errors = measure.transition_errors(steps)
    found = measure.trim_words(errors)
    measure.write_hex(folder / "trim_words.hex", found)
    (folder / "trim_words.json").write_text(json.dumps(
        {"steps_v": steps.tolist(), "errors_lsb": errors.tolist(), "words": found.tolist()}))


def read_words(folder):
    """Words that the stopped run wrote, checked against their hex file."""
    folder = pathlib.Path(folder)
    try:
        found = json.loads((folder / "trim_words.json").read_text())["words"]
        written = [int(line, 16) for line in (folder / "trim_words.hex").read_text().split()]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise bench.BenchError(f"the words were not computed while ngspice was stopped: {error}") from error
    if len(found) != 31 or found != written or any(not 0 <= word <= 63 for word in found):
        raise bench.BenchError("the word files disagree or do not hold 31 six-bit words")
    return found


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
    deck = bench.macro_deck(corner, "production trim and recheck", plan.codes, total, control=control,
                            image=IMAGE, trim_mode=plan.mode)
    bench.run_deck(corner, "trim", deck)
    found = read_words(corner.folder)

    time, output = differential(corner.folder / "out.txt")
    before = measure.transition_dnl(held_steps(time, output, step_edges(plan.first), null_edges(plan.first)))
    check = measure.transition_dnl(integrated_steps(time, output, step_edges(plan.check)))
    after = measure.transition_dnl(held_steps(time, output, step_edges(plan.recheck), null_edges(plan.recheck)))
    if out:
        shutil.copy(corner.folder / "trim_words.hex", out)

    print(f"words_min = {min(found)}")
    print(f"words_max = {max(found)}")
    print(f"saturated = {sum(word in (0, 63) for word in found)}")
    print(f"raw_dnl_lsb = {abs(measure.worst(before)):.4f}")
    print(f"integral_dnl_lsb = {abs(measure.worst(check)):.4f}")
    print(f"msb_dnl_lsb = {abs(measure.worst(after)):.4f}")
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
