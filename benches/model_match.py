"""The model's replica against the transistors' at the tone, with uncompensated codes."""

import math

import numpy as np

import bench

# The reset synchroniser and the exit from park fill the first 3 periods. From 4 on, the replica's
# bin in 16-period runs at tt and ss moved by less than -109 dB of its size as its window slid a
# period at a time.
WARMUP = 4


def main():
    corner = bench.Corner()
    params = bench.characterise(corner)
    params.update({key: value for key, value in bench.compression(corner, params).items()
                   if key in ("k_step", "bank_ratio")})
    table = bench.model_table(corner, params)

    # codes for an ideal array and no delay, so the comparison sees every error of both
    ideal = np.linspace(table[0], table[1023], 1024)
    amplitude = bench.tone_amplitude(ideal)
    periods = WARMUP + bench.WINDOW + 1
    codes = bench.compensated_codes(ideal, amplitude, 0.0, periods, first_period=bench.RESET_PERIODS)
    start = (bench.RESET_PERIODS + WARMUP) * bench.PERIOD
    total = bench.RESET_PERIODS + periods
    control = (f"save v(outp) v(outn)\n{bench.transient(total * bench.PERIOD)}"
               "wrdata out.txt v(outp) v(outn)\nquit\n")
    bench.run_deck(corner, "replica", bench.macro_deck(corner, "replica alone", codes, total, 0.0,
                                                      control=control))
    transimpedance = 1j * bench.tone_reference(corner)
    transistors = bench.output_bin(corner, start) / transimpedance

    launch, charge = bench.model_steps(corner, params, codes)
    launch = launch + bench.edge_time(bench.RESET_PERIODS)
    model = bench.impulse_bin(launch, charge, start)

    ratio = transistors / model
    # the same model launched on the clock edge itself, without the measured delay
    undelayed = transistors / bench.impulse_bin(launch - params["d_ns"] * 1e-9, charge, start)
    print(f"replica_na = {abs(transistors) * 1e9:.4f}")
    print(f"gain_err_pct = {100 * abs(abs(ratio) - 1):.4f}")
    print(f"phase_err_deg = {abs(math.degrees(np.angle(ratio))):.4f}")
    print(f"phase_err_zero_delay_deg = {abs(math.degrees(np.angle(undelayed))):.4f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "model_match")
