"""The plate drivers' launch: each of the 84 lines' 50% crossing after the clock edge, on transistors.

The logic and the cdac into held summing nodes (the array bench's circuit) step every line both
ways: the code swings from 0 to 1023 and back, which moves every MSB unit and LSB bit, and level 31
holds the trim word 31, so the six trim bits flip against level 0's mid-scale word. Each line's
crossings are taken at its refsw3 inputs, behind its routed wire.
"""

import numpy as np

import bench
import launch_delays
import measure

WORD = 31
CODES = [0, 0, 0, 0, 1023, 0, 1023, 0]
GROUPS = {"msb": range(31), "lsb": range(31, 36), "trim": range(36, 42)}


def crossings(time, value, level):
    """Times where the value crosses level, linearly between samples, with their direction."""
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


def launches(time, columns, level, edges):
    """{line: {"rise": [...], "fall": [...]}} of each crossing's delay after the clock edge before it,
    for the crossings after the first code's edge."""
    found = {}
    for line, value in columns.items():
        delays = {"rise": [], "fall": []}
        for when, edge in crossings(time, value, level):
            before = [clock for clock in edges if clock <= when]
            if before:
                delays[edge].append(when - before[-1])
        found[line] = delays
    return found


def main():
    corner = bench.Corner()
    # the word is written while the macro idles at code 0, the period before the first swing
    writes = [(bench.RESET_PERIODS + 3, WORD, WORD)]
    periods = bench.RESET_PERIODS + len(CODES) + 1
    lines = [f"{side}{k}" for side in ("up", "dn") for k in range(42)]
    vectors = " ".join(f"v({line})" for line in lines)
    control = f"save {vectors}\n{bench.transient(periods * bench.PERIOD)}wrdata lines.txt {vectors}\nquit\n"
    bench.run_deck(corner, "held", bench.held_deck(corner, "plate drivers", CODES, periods, control, writes))
    time, columns = measure.read_wrdata(corner.folder / "lines.txt", lines)

    # the swings' edges only: reset and the exit from the park move the lines too
    first = CODES.index(1023)
    edges = [bench.edge_time(bench.RESET_PERIODS + index) for index in range(first, len(CODES))]
    found = launches(time, columns, corner.vdd / 2, edges)
    for line, delays in found.items():
        if len(delays["rise"]) != 2 or len(delays["fall"]) != 2:
            raise bench.BenchError(f"line {line} crossed {len(delays['rise'])} times rising and "
                                   f"{len(delays['fall'])} times falling, not 2 and 2")

    every = np.array([delay for delays in found.values() for edge in ("rise", "fall") for delay in delays[edge]])
    print(f"launch_min_ns = {every.min() * 1e9:.4f}")
    print(f"launch_max_ns = {every.max() * 1e9:.4f}")
    print(f"launch_spread_ns = {np.ptp(every) * 1e9:.4f}")
    for edge in ("rise", "fall"):
        print(f"launch_{edge}_ns = {np.mean([found[line][edge] for line in lines]) * 1e9:.4f}")
    for group, indices in GROUPS.items():
        delays = [found[f"{side}{k}"][edge] for side in ("up", "dn") for k in indices for edge in ("rise", "fall")]
        print(f"launch_{group}_ns = {np.mean(delays) * 1e9:.4f}")
        print(f"launch_{group}_spread_ns = {np.ptp(delays) * 1e9:.4f}")

    # against the routed clock-to-output that the timer gives the same lines at this corner
    table = launch_delays.read_table()[launch_delays.CORNER_SETS[corner.name]]
    timer = np.array([delay for output in launch_delays.PLATES for delay in table[output]])
    print(f"timer_mean_ns = {timer.mean():.4f}")
    print(f"timer_gap_ns = {every.mean() * 1e9 - timer.mean():.4f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "drivers")
