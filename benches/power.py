"""Supply power of the macro while it replays a full-scale tone."""


import numpy as np

import bench
import measure

PERIODS = 40


def main():
    corner = bench.Corner()
    nominal = np.arange(1024, dtype=float)
    amplitude = bench.tone_amplitude(nominal)
    codes = bench.compensated_codes(nominal, amplitude, 0.0, PERIODS, first_period=bench.RESET_PERIODS)
    total = bench.RESET_PERIODS + PERIODS
    control = (f"save i(vdd)\n{bench.transient(total * bench.PERIOD)}"
               "wrdata supply.txt i(vdd)\nquit\n")
    bench.run_deck(corner, "power", bench.macro_deck(corner, "full-scale codes", codes, total,
                                                    control=control))
    time, columns = measure.read_wrdata(corner.folder / "supply.txt", ["i"])

    # the last 20 periods, well after the park is left; the source's current flows out of vpwr
    mean = -measure.window_mean(time, columns["i"], (total - 20) * bench.PERIOD, total * bench.PERIOD)
    print(f"supply_ma = {mean * 1e3:.4f}")
    print(f"power_mw = {mean * corner.vdd * 1e3:.4f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "power")
