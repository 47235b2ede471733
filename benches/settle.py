"""Settling of a 128-LSB step against the ideal response of the feedback network."""

import re

import numpy as np

import bench
import measure

BEFORE = 512
AFTER = 640
LEAD = 6
TAIL = 2


def feedback_network(corner):
    """Rf with its closed switch, and Cf, as the kit models them at this corner, from a copy of each device."""
    deck = ("Feedback devices of the TIA\n" + bench.includes(corner, []) +
            "vpwr vpwr 0 {vdd}\nvsum sum 0 0.9\nvout out 0 0.91\n"
            "xrf rfend out 0 sky130_fd_pr__res_high_po W=2 L=14.15 mult=1 m=1\n"
            "xswitch sum rfend out 0 0 vpwr 0 fbsw\n"
            "vc b 0 dc 0 ac 1\nxcf b 0 sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 MF=1 m=1\n"
            ".control\nset num_threads=1\nop\nlet network_rf = 0.01/i(vsum)\nprint network_rf\n"
            "ac lin 1 1meg 1meg\nlet network_cf = imag(i(vc))/(2*pi*1e6)\nprint network_cf\n"
            "quit\n.endc\n.end\n")
    log = bench.run_deck(corner, "network", deck)
    values = dict(re.findall(r"^(network_rf|network_cf)\s*=\s*(\S+)", log, re.M))
    if set(values) != {"network_rf", "network_cf"}:
        raise bench.BenchError("the feedback devices printed no values")
    return float(values["network_rf"]), abs(float(values["network_cf"]))


def ideal_response(time, current, rf, cf):
    """Cf dv/dt + v / Rf = -i, solved exactly for a piecewise-linear current."""
    grid = np.arange(time[0], time[-1], 1e-12)
    drive = np.interp(grid, time, current)
    decay = np.exp(-(grid[1] - grid[0]) / (rf * cf))
    output = np.zeros_like(grid)
    for index in range(1, grid.size):
        average = 0.5 * (drive[index] + drive[index - 1])
        output[index] = output[index - 1] * decay - rf * average * (1 - decay)
    return grid, output


def main():
    corner = bench.Corner()
    codes = [BEFORE] * LEAD + [AFTER] * TAIL
    periods = bench.RESET_PERIODS + len(codes) + 1
    edge = bench.edge_time(bench.RESET_PERIODS + LEAD)
    stop = periods * bench.PERIOD

    held = (f"save i(vholdp) i(vholdn)\n{bench.transient(stop)}"
            "wrdata held.txt i(vholdp) i(vholdn)\nquit\n")
    bench.run_deck(corner, "held", bench.held_deck(corner, "settling step", codes, periods, held))
    time, columns = measure.read_wrdata(corner.folder / "held.txt", ["p", "n"])
    # the held sources take the charge that the summing nodes would
    rf, cf = feedback_network(corner)
    grid, ideal = ideal_response(time, columns["p"] - columns["n"], rf, cf)

    real = (f"save v(outp) v(outn)\n{bench.transient(stop)}"
            "wrdata out.txt v(outp) v(outn)\nquit\n")
    bench.run_deck(corner, "real", bench.macro_deck(corner, "settling step", codes, periods, control=real))
    time, columns = measure.read_wrdata(corner.folder / "out.txt", ["p", "n"])
    output = columns["p"] - columns["n"]
    output = output - np.interp(edge - 1e-9, time, output)
    common = 0.5 * (columns["p"] + columns["n"])
    out_cm = np.interp(edge - 1e-9, time, common) - bench.REFERENCES["vcm"]

    window = (grid > edge - 1e-9) & (grid < edge + bench.PERIOD - 1e-9)
    ideal_here = ideal[window] - np.interp(edge - 1e-9, grid, ideal)
    real_here = np.interp(grid[window], time, output)
    step = ideal_here[np.argmax(np.abs(ideal_here))]
    settled = measure.settle_time(grid[window], real_here, ideal_here, edge=edge, step=step)

    # the datasheet's step plot, one sample in ten of the 1 ps grid
    np.savetxt(corner.folder / "step.txt",
               np.column_stack((grid[window] - edge, real_here, ideal_here))[::10],
               header="time after the edge (s), output (V), ideal (V)")

    print(f"rf_ohm = {rf:.1f}")
    print(f"cf_pf = {cf * 1e12:.4f}")
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"settle_ns = {settled * 1e9:.3f}")
    print(f"out_cm_mv = {out_cm * 1e3:.3f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "settle")
