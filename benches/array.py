"""One MSB unit against 32 LSBs, and the clock-to-charge delay, into a held virtual ground."""

import bench


def main():
    corner = bench.Corner()
    params = bench.characterise(corner, trim=True)
    lsb = sum(params[f"q_lsb{bit}"] for bit in range(5)) / 31
    trim = sum(params[f"q_trim{bit}"] for bit in range(6)) / 63

    print(f"q_lsb_fc = {lsb * 1e15:.5f}")
    print(f"unit_spread_pct = {100 * params['unit_spread']:.4f}")
    print(f"first_unit_err_pct = {100 * params['first_unit_err']:.4f}")
    print(f"trim_step_lsb = {trim / lsb:.5f}")
    print(f"d_ns = {params['d_ns']:.4f}")
    print(f"d_up_ns = {params['d_up_ns']:.4f}")
    print(f"d_down_ns = {params['d_down_ns']:.4f}")
    print(f"ratio_err_pct = {100 * (params['q_msb0'] / (32 * lsb) - 1):.4f}")
    wires = bench.array_wiring(corner.netlist)
    for side in "PN":
        print(f"lsbn_{side.lower()}_wiring_ff = {1e15 * bench.net_wiring(wires, 'LSBN_' + side):.2f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "array")
