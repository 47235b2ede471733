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
    params.update(bench.tia_params(corner))
    table = bench.model_table(corner, params)

    # codes for an ideal array and no delay, so the comparison sees every error of both
    ideal = np.linspace(table[0], table[1023], 1024)
    amplitude = bench.tone_amplitude(ideal)
    periods = WARMUP + bench.WINDOW + 1
    codes = bench.compensated_codes(ideal, amplitude, 0.0, periods, first_period=bench.RESET_PERIODS)
    start = (bench.RESET_PERIODS + WARMUP) * bench.PERIOD
    total = bench.RESET_PERIODS + periods

    # TRANSISTORS
    control = (f"save v(outp) v(outn)\n{bench.transient(total * bench.PERIOD)}"
               "wrdata out.txt v(outp) v(outn)\nquit\n")
    before = bench.cpu_children()
    bench.run_deck(corner, "replica", bench.macro_deck(corner, "replica alone", codes, total, 0.0,
                                                      control=control))
    transistor_cpu = bench.cpu_children() - before
    transistors = bench.output_bin(corner, start)

    # MODEL
    model, model_cpu = bench.model_replica(corner, params, codes, start)
    ratio = transistors / model

    # the same model launched on the clock edge itself, without the measured delay
    undelayed, _ = bench.model_replica(corner, dict(params, d_ns=0.0), codes, start, name="model_undelayed")

    print(f"replica_uv = {abs(transistors) * 1e6:.4f}")
    print(f"gain_err_pct = {100 * abs(abs(ratio) - 1):.4f}")
    print(f"phase_err_deg = {abs(math.degrees(np.angle(ratio))):.4f}")
    print(f"phase_err_zero_delay_deg = {abs(math.degrees(np.angle(transistors / undelayed))):.4f}")
    print(f"a0_db = {20 * math.log10(params['a0']):.3f}")
    print(f"gbw_mhz = {params['wu'] / (2 * math.pi) / 1e6:.2f}")
    print(f"rf_ohm = {params['rf']:.2f}")
    print(f"cf_pf = {params['cf'] * 1e12:.4f}")
    print(f"csum_pf = {params['csum'] * 1e12:.4f}")
    print(f"transistor_cpu_s = {transistor_cpu:.2f}")
    print(f"model_cpu_s = {model_cpu:.3f}")
    print(f"model_speedup = {transistor_cpu / max(model_cpu, 1e-3):.0f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "model_match")
