"""Charge compression and launch delay of the whole macro over steps of 16 to 512 LSB."""

import numpy as np

import bench


def main():
    corner = bench.Corner()
    params = bench.characterise(corner)
    found = bench.compression(corner, params, centroids=True)
    sizes, gains = found["sizes"], found["gains"]

    # the LSB side's ratio is taken out of every gain, so a 16-LSB step of the bank compares
    small = np.mean(gains[sizes == bench.COMPRESSION_SIZES[0]])
    for size in bench.COMPRESSION_SIZES[1:]:
        print(f"loss_{size}_pct = {100 * np.max(np.abs(1 - gains[sizes == size] / small)):.4f}")
    print(f"k_step = {found['k_step']:.4e}")
    print(f"k_step4 = {found['k_step4']:.4e}")
    print(f"bank_ratio_err_pct = {100 * (found['bank_ratio'] - 1):.4f}")
    print(f"model_step_err_pct = {100 * np.max(np.abs(found['residual'])):.4f}")
    print(f"model_step_err_128_pct = {100 * np.max(np.abs(found['residual'][sizes <= 128])):.4f}")
    print(f"square_step_err_pct = {100 * np.max(np.abs(found['residual_square'])):.4f}")
    for size, gain, residual, square in zip(sizes, gains, found["residual"], found["residual_square"]):
        print(f"# step {size:3d} LSB: gain {gain:.6e}, fit leaves {100 * residual:+.4f}%, "
              f"square alone {100 * square:+.4f}%")

    # OUTPUT SWING
    every = found["step_sizes"]
    for side in ("p", "n"):
        peaks = found[f"peak_{side}"]
        print(f"peak_{side}_512_mv = {1e3 * np.max(np.abs(peaks[every == 512])):.1f}")
        low, high = found["levels"][side]
        print(f"out{side}_min_v = {low:.4f}")
        print(f"out{side}_max_v = {high:.4f}")

    # DELAY AGAINST STEP SIZE
    delays = {size: 1e9 * float(np.mean(found["centroids"][every == size])) for size in bench.COMPRESSION_SIZES}
    for size, delay in delays.items():
        print(f"d_{size}_ns = {delay:.4f}")
    print(f"d_spread_ns = {max(delays.values()) - min(delays.values()):.4f}")
    print(f"d_ns = {params['d_ns']:.4f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "linearity")
