"""Charge compression of the whole macro: steps of 16 to 128 LSB around mid-scale."""

import numpy as np

import bench


def main():
    corner = bench.Corner()
    params = bench.characterise(corner)
    found = bench.compression(corner, params)
    sizes, gains = found["sizes"], found["gains"]

    # the LSB side's ratio is taken out of every gain, so a 16-LSB step of the bank compares
    small = np.mean(gains[sizes == bench.COMPRESSION_SIZES[0]])
    for size in bench.COMPRESSION_SIZES[1:]:
        print(f"loss_{size}_pct = {100 * np.max(np.abs(1 - gains[sizes == size] / small)):.4f}")
    print(f"k_step = {found['k_step']:.4e}")
    print(f"bank_ratio_err_pct = {100 * (found['bank_ratio'] - 1):.4f}")
    print(f"model_step_err_pct = {100 * np.max(np.abs(found['residual'])):.4f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "linearity")
