"""Charge compression of the whole macro: steps of 16, 64 and 128 LSB around mid-scale."""

import numpy as np

import bench


def main():
    corner = bench.Corner()
    params = bench.characterise(corner)
    table = bench.model_table(corner, params)
    found = bench.compression(corner, table)
    sizes, loss, residual = found["sizes"], found["loss"], found["residual"]

    for size in bench.COMPRESSION_SIZES[1:]:
        print(f"loss_{size}_pct = {100 * np.max(np.abs(loss[sizes == size])):.4f}")
    print(f"k_step = {found['k_step']:.4e}")
    print(f"model_step_err_pct = {100 * np.max(np.abs(residual)):.4f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "linearity")
